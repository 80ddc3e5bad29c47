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
(`signoff/sumloc.toml`, `signoff/quad_div.toml`, `signoff/vco_core.toml`, whose core is not drawn yet). Its last line is the verdict, and only
**SIGNOFF PASS** is signed off. While rows stand in `signoff/pending` the verdict is
SIGNOFF OPEN, which is not a sign-off.

## Use

The project needs ngspice, openvaf, iverilog (with vvp), yosys, OpenROAD with the stock
OpenROAD-flow-scripts under `$FLOW_HOME` (`/opt/orfs/flow`) and GNU time, Magic, netgen,
KLayout (and the klayout module of `$PYTHON_EXE`), `signoff` and the IHP SG13G2 kit under
`$PDK_ROOT`. The Python packages go into a venv in `build/venv` from
`requirements.txt` (`make setup`, which every target below runs first).

- `make test` is CI's test command (`.ci/run` calls it): it draws quad_div, runs pytest,
  then `signoff run` on each configuration (quad_div's beside sumloc's, vco_core's after them), then it prints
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
- `make wake` runs the hold path through a wake at 125 °C at tt, ss and ff on transistors
  (`benches/wake.py`, about 30 minutes).
- `make review` repeats the block runs behind `doc/design_review.rst`.
- `make flow` takes the logic through the stock OpenROAD flow (`flow/flow.py`) and times
  the routed layout at the slow and fast corners.
- `make rtl-tb` runs every case of the logic's own testbench under Icarus.
- `make crossings` runs each block's shortest bench at the five crossings of the
  specification's ranges, and the model and lock benches at the slow, cold and fast, hot
  ones, outside CI (the script's `--crossings` and `--only` pick a part).
- `python3 benches/spicerun.py benches/NAME.sp --corner C --dir runs/X` runs a block
  bench at a corner with the kit's header (`--set k=v` sets a parameter).

## Layout

| folder | contents |
|---|---|
| `ip/` | leaf blocks, one hand-written SPICE subcircuit a file, and the levels above them (`vco.sp`, `div64.sp`, `sumloc.sp`) |
| `benches/` | block decks, the vco, stress, lock, standby, model, logic, spur, noise, quad and quad_div benches, the crossings, measurements, plots |
| `model/` | phase-domain loop (Verilog-A oscillator phase, logic in d_cosim), block fits, noise budget |
| `rtl/` | the logic in SystemVerilog, its unit testbench in `rtl/tb/` |
| `flow/` | the logic's stock OpenROAD flow: settings, constraints, routed timing |
| `layout/` | the Magic script that draws quad_div, its EXTBlock post-step and its plot |
| `signoff/` | configurations, the copied limits, `pending` |
| `tests/` | pytest, its cases in `tests/cases/`, and the four planted faults' patches in `tests/faults/` |
| `doc/` | datasheet, logic, design notes, review table, plots |

## Results

Each row of the specification is given in the following table with its limit, its figure
at tt / ss / ff, its kind and its status. Every figure but quad_div_skew comes from run CI5
of the datasheet: `bash .ci/run` on a clean clone at commit aa6e618, with an empty HOME, on
a quiet 8-core machine (18.1 minutes, 122 CPU-minutes). Its sumloc verdict is SIGNOFF OPEN, with temp_drift (not built) and
quadrature_mismatch (unmet) the rows on `signoff/pending`; quad_div's is SIGNOFF PASS and
vco_core's SIGNOFF OPEN (its core is not drawn yet). The kinds are schematic (the
hand-written SPICE blocks with estimated wire loads), extracted (quad_div from its drawn
layout, capacitance only, with each device's fingers merged), model (the phase-domain loop
fitted to the blocks at the same point), run 1 (the two-run lock form's settling run, with
a behavioural oscillator and dividers fitted at the corner and every other loop block on
the schematic), run 2 (the whole IP started in lock) and estimate. quad_div is the
extracted layout in every bench that holds it. The spur, the jitter and the dual-core gain
are estimates. The rows at -40 / 125 °C keep each corner's process, supply and passives.
The datasheet (`doc/datasheet.md`, section 6) gives the runs, the faults, the crossings
and the bench times.

| row | limit | figure (tt / ss / ff) | kind | status |
|---|---|---|---|---|
| vco_range_low | ≤ 7.85 GHz | 7.4181 / 7.2245 / 7.6254 GHz | schematic, extracted quad_div | met |
| vco_range_high | ≥ 8.15 GHz | 8.5060 / 8.3481 / 8.6715 GHz | schematic, extracted quad_div | met |
| vco_band_overlap | ≥ 1 MHz | 62.22 / 51.88 / 73.45 MHz | schematic, extracted quad_div | met |
| vco_stress | ≤ 1.65 V | 1.4977 / 1.3686 / 1.6388 V | schematic, extracted quad_div | met |
| vco_stress_temp | ≤ 1.65 V at -40 / 125 °C | 1.4913, 1.4941 / 1.3708, 1.3685 / 1.6292, 1.6339 V | schematic, extracted quad_div | met |
| divider_range | ≥ 0 GHz | ≥ 1.519 / ≥ 0.939 / ≥ 1.492 GHz | schematic, extracted quad_div | met |
| lock_tt_phase | ≤ 10 ps at tt | 4.813 ps | run 1 | met |
| lock_tt_count | 0 slips at tt | 0 | run 1 | met |
| lock_phase | ≤ 10 ps | 4.813 / 5.348 / 4.791 ps | run 1 | met |
| lock_count | 0 slips | 0 / 0 / 0 | run 1 | met |
| lock_sign | 0 | 0 / 0 / 0 | run 2 | met |
| model_agreement | ≤ 20 % | 3.39 / 11.11 / 1.07 % | model against run 2 | met |
| power | ≤ 50 mW at tt | 33.293 mW | run 2 | met |
| standby_power | ≤ 100 µW at tt | 59.99 µW | schematic, extracted quad_div | met |
| cold_lock | ≤ 50 µs | 19.31-19.76 / 19.48-22.02 / 18.95-19.95 µs | model | met |
| loop_bandwidth | 3.25-6.75 MHz | 4.77-5.08 / 3.84-4.66 / 4.46-5.35 MHz | model | met |
| loop_bandwidth_temp | 3.25-6.75 MHz at -40 / 125 °C | 5.19-5.53, 4.18-4.36 / 5.71-6.54, 3.84-4.26 / 4.27-5.21, 3.52-5.54 MHz | model | met |
| relock | ≤ 2 µs at 125 °C | 0.601 / 0.581 / 0.677 µs (worst of 8 wakes) | model | met |
| temp_drift | ≥ 0 mV | not built | | pending |
| jitter | ≤ 1.5 ps rms | 0.115 / 0.143 / 0.108 ps | estimate | met |
| dual_core_gain | ≥ 2.5 dB, stretch | 2.33 / 2.46 / 2.22 dB | estimate | unmet, stretch, gates nothing |
| reference_spur | ≤ -40 dBc | -63.78 / -58.50 / -69.38 dBc | estimate | met |
| quadrature | ±2 ps | 0.139 / 0.066 / 0.104 ps | schematic, extracted quad_div | met |
| quadrature_mismatch | ±2 ps at 3σ | -2.128 / +2.368 ps at tt (σ 0.749 ps, 30 samples) | schematic, extracted quad_div | unmet, pending |
| logic_bench | 0 failures at tt | 0 (16 cases) | model | met |
| logic_checks | ≥ 10 at tt | 97 | model | met |
| logic_reset | 0 unknown at tt | 0 | RTL in Icarus | met |
| flow_setup | slack ≥ 0 ns | 1.560 ns (slow; 1.821 fast) | routed and extracted logic | met |
| flow_hold | slack ≥ 0 ns | 0.096 ns (fast; 0.296 slow) | routed and extracted logic | met |
| flow_routing | 0 violations | 0 | routed logic | met |
| quad_div_skew | ±0.5 ps | 0.090 / 0.128 / 0.080 ps (run RQ) | extracted | met |
| vco_core_range | ≥ 0 MHz | core not drawn | | pending |

cold_lock and both bandwidth rows span the references 247, 250 and 253 MHz. The flat
reference holds each core's swing within about 0.05 V over temperature; at ss it stays at
0.36-0.50 V, under the 0.52 V the divider and detector were sized for (`swing_window` in
`signoff/pending`). The four planted faults (the pump's tail mirror, now caught by
loop_bandwidth_temp at ss and -40 °C, quad_div's Q outputs inverted, the running count
difference restarted every window, and the ckp track drawn as a rail) are each caught
(run CI5). quadrature_mismatch is missed on the drawn divider: after AC coupling, what is
left comes from quad_div's clock devices, whose gate area is tied to core B's load (see
the datasheet, section 4.7). The loop was run at the slow, cold and fast, hot crossings
outside CI; at the slow, cold one the crossover leaves the row and the whole IP finds no
operating point (`crossing_loop`, datasheet section 6.5).
