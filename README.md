# SUMLOC

SUMLOC is an 8 GHz sub-sampling PLL for IHP SG13G2 CMOS at 1.2 V ±5 %, -40 to 125 °C. It is
the shared receive clock of a four-lane, 16 Gb/s quarter-rate serial receiver and gives every
lane I and Q at 4 GHz. A dual-core high-swing class-C LC oscillator is locked by a
sample-and-hold sub-sampling detector driving a pulsed transconductance pump into a passive
filter. A frequency-locked helper (/32, PFD, dead-zone pump) acquires frequency, the logic
calibrates the band with the filter's window comparators, and in standby the filter voltage
and band code are held so that the loop relocks within microseconds of waking. The
datasheet is `doc/datasheet.md`, and the logic is described in `doc/logic.md`.

## Block diagram

```
 ref 247-253 MHz ─► refbuf ─┬─► sspd ◄── vco core A ──► sspd_pump ─────────┐
   (50 Ω, 100 ps edges)     │   buffer, S/H, pulser      pulsed Gm          │
                            ├─► pfd ◄── div64 (/32) ◄── core A ─► dz_pump ──┼──► lpf ──► vtune ─► vco
                            │   tri-state  CML /2 + 5 TSPC       dead zone  │   R, C1, C2, T-switch hold,
                            └─► /4 ─► clk_ctrl (logic) ◄── d64 (/64 tap)     follower, presets, window
 vco core B ─► quad_div (CML /2, I/Q 4 GHz) ─► pre_buf ×2 ─► clk_buf ×8 ─► lanes 0-3 (I, Q)
 bias (self-biased) ─► a switched 10 µA leg to every block
```

## Sign-off

The project needs `signoff`, the sign-off command installed on these machines
(`signoff help`). CI runs `signoff run` on each configuration in `signoff/`
(`signoff/sumloc.toml`, `signoff/quad_div.toml`). Its last line is the verdict, and only
**SIGNOFF PASS** is signed off. While rows stand in `signoff/pending` the verdict is
SIGNOFF OPEN, which is not a sign-off.

## Use

The project needs ngspice, openvaf, iverilog (with vvp), yosys, Magic, netgen, KLayout (and
the klayout module of `$PYTHON_EXE`), `signoff` and the IHP SG13G2 kit under `$PDK_ROOT`. The Python packages go into a venv in `build/venv` from
`requirements.txt` (`make setup`, which every target below runs first).

- `make test` is CI's test command (`.ci/run` calls it): it draws quad_div, runs pytest,
  then `signoff run` on each configuration (quad_div's beside sumloc's), then it prints
  `signoff/pending`.
- `make layout` draws quad_div into `build/layout/quad_div.gds` (Magic, then EXTBlock
  over the rppd bodies), and `make layout-plot` draws `doc/plots/quad_div_layout.png`.
- `make lock` runs the two-run lock bench at tt on two cores
  (`signoff sim signoff/sumloc.toml lock --corner tt`).
- `make lock-full` runs the whole IP's transistor settle alone at tt on one core.
- `make model` runs the model bench at tt and draws `doc/plots/model_lock_tt.png`.
- `make logic` runs the logic's pytest (Icarus cases, reset test, synthesis) and the logic
  bench around the model.
- `make vco-curves` runs every band at eight tuning voltages at tt and draws
  `doc/plots/vco_tuning_tt.png`.
- `make vco-start` starts the oscillator from standby at tt, ss and ff.
- `make review` repeats the block runs behind `doc/design_review.rst`.
- `python3 benches/spicerun.py benches/NAME.sp --corner C --dir runs/X` runs a block
  bench at a corner with the kit's header (`--set k=v` sets a parameter).

## Layout

| folder | contents |
|---|---|
| `ip/` | leaf blocks, one hand-written SPICE subcircuit a file, and the levels above them (`vco.sp`, `div64.sp`, `sumloc.sp`) |
| `benches/` | block decks, the vco, lock, standby, model, logic, spur, quad and quad_div benches, measurements, plots |
| `model/` | phase-domain loop (Verilog-A oscillator phase, logic in d_cosim), block fits |
| `rtl/` | the logic in SystemVerilog, its unit testbench in `rtl/tb/` |
| `layout/` | the Magic script that draws quad_div, its EXTBlock post-step and its plot |
| `signoff/` | configurations, the copied limits, `pending` |
| `tests/` | pytest, and the layout fault's patch in `tests/faults/` |
| `doc/` | datasheet, logic, design notes, review table, plots |

## Results

Each row of the specification is given in the following table with its limit, its figure
at tt / ss / ff, its kind and its status. Every figure comes from run CI: `bash .ci/run`
on a clean clone of commit 60ee1fe with an empty HOME, 8 cores, 27.6 minutes, which ended
SIGNOFF OPEN with every failure on `signoff/pending`. The kinds are schematic (the hand-written SPICE
blocks with estimated wire loads), model (the phase-domain loop fitted to the schematic at
the same corner), run 1 (the two-run lock form's settling run, with a behavioural oscillator
and dividers fitted at the corner and every other loop block on the schematic) and run 2
(the whole IP on the schematic, started in lock). No figure comes from an extracted layout
yet, and jitter and phase noise, when built, are estimates. The datasheet
(`doc/datasheet.md`, section 6) gives the runs made outside CI.

| row | limit | figure (tt / ss / ff) | kind | status |
|---|---|---|---|---|
| vco_range_low | ≤ 7.85 GHz | 7.4262 / 7.2305 / 7.6365 GHz | schematic | met |
| vco_range_high | ≥ 8.15 GHz | 8.5178 / 8.3508 / 8.6899 GHz | schematic | met |
| vco_band_overlap | ≥ 1 MHz | 62.21 / 50.70 / 76.26 MHz | schematic | met |
| vco_stress | ≤ 1.65 V | 1.5007 / 1.4068 / 1.6073 V | schematic | met |
| divider_range | ≥ 0 GHz | ≥ 1.523 / 1.154 / ≥ 1.492 GHz | schematic | met |
| lock_tt_phase | ≤ 10 ps at tt | 4.366 ps | run 1 | met |
| lock_tt_count | 0 slips at tt | 0 | run 1 | met |
| lock_phase | ≤ 10 ps | 4.366 / 4.889 / 4.288 ps | run 1 | met |
| lock_count | 0 slips | 0 / 0 / 0 | run 1 | met |
| lock_sign | 0 | 0 / 0 / 0 | run 2 | met |
| model_agreement | ≤ 20 % | 3.42 / 9.46 / 6.23 % | model against run 2 | met |
| power | ≤ 50 mW at tt | 30.109 mW | run 2 | met |
| standby_power | ≤ 100 µW at tt | 53.601 µW | schematic | met |
| cold_lock | ≤ 50 µs | 19.34-19.81 / 19.31-25.26 / 19.35-19.96 µs | model | met |
| loop_bandwidth | 3.25-6.75 MHz | 5.03-5.35 / 5.01-5.34 / 4.50-4.80 MHz | model | met |
| relock | ≤ 2 µs at 125 °C | 0.217 / 0.393 / 0.240 µs | model | met |
| jitter | ≤ 1.5 ps rms | not built | estimate | pending (noise budget) |
| dual_core_gain | ≥ 2.5 dB, stretch | not built | estimate | stretch, gates nothing |
| reference_spur | ≤ -40 dBc | not built | schematic | pending (spur bench) |
| quadrature | ±2 ps | not in CI; -0.012 / -0.017 / -0.009 ps by hand (`benches/quad_tb.sp`) | schematic | pending (bench not in the configuration) |
| quadrature_mismatch | ±2 ps at 3σ | not in CI; -6.8 / +7.2 ps at tt by hand (30 seeds) | schematic | unmet, pending (clock chain rework) |
| logic_bench | 0 failures at tt | 0 (16 cases) | model | met |
| logic_checks | ≥ 10 at tt | 97 | model | met |
| logic_reset | 0 unknown at tt | 0 | RTL in Icarus | met |
| flow_setup, flow_hold | slack ≥ 0 ns | not run | | pending (flow) |
| flow_routing | 0 violations | not run | | pending (flow) |
| quad_div_skew | ±0.5 ps | not drawn | extracted | pending (drawn quad_div) |

cold_lock and loop_bandwidth span the references 247, 250 and 253 MHz. The whole IP
settling on its own at tt (`make lock-full`, commit 4ee75c3) reads 2.012 ps rms over the
last 20 of 50 cycles, no slip, 30.096 mW. The datasheet gives each bench's minutes
(section 6.2).
