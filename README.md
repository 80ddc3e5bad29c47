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
- `make yload` measures each load's first-harmonic admittance (C and G a side) on the
  oscillating dual core at tt, ss and ff, with core A's dummy against core B's divider.
- `make quad-contrib` gives each device group's share of the quad bench's spacing error
  at its σ of mismatch, on the schematic and on the drawn quad_div.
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
| `benches/` | block decks, the vco, stress, lock, standby, model, logic, spur, noise, quad and quad_div benches, the load admittance and mismatch contributor scripts, the crossings, measurements, plots |
| `model/` | phase-domain loop (Verilog-A oscillator phase, logic in d_cosim), block fits, noise budget |
| `rtl/` | the logic in SystemVerilog, its unit testbench in `rtl/tb/` |
| `flow/` | the logic's stock OpenROAD flow: settings, constraints, routed timing |
| `layout/` | the Magic script that draws quad_div, its EXTBlock post-step and its plot |
| `signoff/` | configurations, the copied limits, `pending` |
| `tests/` | pytest, its cases in `tests/cases/`, and the five planted faults' patches in `tests/faults/` |
| `doc/` | datasheet, logic, design notes, review table, plots |

## Results

Each row of the specification is given in the following table with its limit, its figure
at tt / ss / ff, its kind and its status. Every figure comes from run CI9 of the
datasheet: `bash .ci/run` on a clean clone at commit 0709765, with an empty HOME, on a
quiet 8-core machine (26.5 minutes, 185.8 CPU-minutes). Its sumloc verdict is SIGNOFF
OPEN, with temp_drift (not built) the one row on `signoff/pending`; quad_div's is SIGNOFF
OPEN (its earlier layout fault, ckp_track_as_rail, is no longer caught and stands as a
listed miss beside the new one, which is) and vco_core's SIGNOFF OPEN (its core is not
drawn yet). The kinds are schematic (the hand-written SPICE blocks with estimated wire
loads), extracted (quad_div from its drawn layout, capacitance only, with each device's
fingers merged), model (the phase-domain loop fitted to the blocks at the same point),
run 1 (the two-run lock form's settling run, with a behavioural oscillator and dividers
fitted at the corner and every other loop block on the schematic), run 2 (the whole IP
started in lock) and estimate. quad_div is the extracted layout in every bench that
holds it. The spur, the jitter and the dual-core gain are estimates. The rows at -40 /
125 °C keep each corner's process, supply and passives. The datasheet (`doc/datasheet.md`,
section 6) gives the runs, the faults, the crossings and the bench times.

| row | limit | figure (tt / ss / ff) | kind | status |
|---|---|---|---|---|
| vco_range_low | ≤ 7.85 GHz | 7.4342 / 7.2585 / 7.6200 GHz | schematic, extracted quad_div | met |
| vco_range_high | ≥ 8.15 GHz | 8.5302 / 8.4006 / 8.6628 GHz | schematic, extracted quad_div | met |
| vco_band_overlap | ≥ 1 MHz | 62.44 / 53.31 / 73.28 MHz | schematic, extracted quad_div | met |
| vco_stress | ≤ 1.65 V | 1.5010 / 1.3674 / 1.6443 V | schematic, extracted quad_div | met |
| vco_stress_temp | ≤ 1.65 V at -40 / 125 °C | 1.4958, 1.4939 / 1.3750, 1.3694 / 1.6340, 1.6320 V | schematic, extracted quad_div | met |
| divider_range | ≥ 0 GHz | ≥ 1.514 / ≥ 0.931 / ≥ 1.494 GHz | schematic, extracted quad_div | met |
| lock_tt_phase | ≤ 10 ps at tt | 4.513 ps | run 1 | met |
| lock_tt_count | 0 slips at tt | 0 | run 1 | met |
| lock_phase | ≤ 10 ps | 4.513 / 5.132 / 4.173 ps | run 1 | met |
| lock_count | 0 slips | 0 / 0 / 0 | run 1 | met |
| lock_sign | 0 | 0 / 0 / 0 | run 2 | met |
| model_agreement | ≤ 20 % | 1.96 / 5.66 / 5.55 % | model against run 2 | met |
| power | ≤ 50 mW at tt | 33.682 mW | run 2 | met |
| standby_power | ≤ 100 µW at tt | 60.01 µW | schematic, extracted quad_div | met |
| cold_lock | ≤ 50 µs | 19.51-24.42 / 19.59-21.49 / 19.27-19.93 µs | model | met |
| loop_bandwidth | 3.25-6.75 MHz | 4.86-5.18 / 3.82-4.72 / 4.70-5.44 MHz | model | met |
| loop_bandwidth_temp | 3.25-6.75 MHz at -40 / 125 °C | 5.10-5.55, 4.54-4.82 / 5.33-6.55, 3.72-4.15 / 3.90-5.44, 3.93-4.89 MHz | model | met |
| relock | ≤ 2 µs at 125 °C | 0.457 / 0.449 / 0.553 µs (worst of 8 wakes) | model | met |
| temp_drift | ≥ 0 mV | not built |  | pending |
| jitter | ≤ 1.5 ps rms | 0.115 / 0.147 / 0.107 ps | estimate | met |
| dual_core_gain | ≥ 2.5 dB, stretch | 3.06 / 2.91 / 3.06 dB | estimate | met, stretch |
| reference_spur | ≤ -40 dBc | -63.89 / -58.58 / -69.91 dBc | estimate | met |
| quadrature | ±2 ps | 0.002 / 0.019 / -0.005 ps | schematic, extracted quad_div | met |
| quadrature_mismatch | ±2 ps at 3σ | -1.606 / +1.814 ps at tt (σ 0.570 ps, 30 samples) | schematic, extracted quad_div | met |
| logic_bench | 0 failures at tt | 0 | model | met |
| logic_checks | ≥ 10 at tt | 97 | model | met |
| logic_reset | 0 unknown at tt | 0 | RTL in Icarus | met |
| flow_setup | slack ≥ 0 ns | 1.560 ns (slow; 1.821 fast) | routed and extracted logic | met |
| flow_hold | slack ≥ 0 ns | 0.096 ns (fast; 0.296 slow) | routed and extracted logic | met |
| flow_routing | 0 violations | 0 | routed logic | met |
| quad_div_skew | ±0.5 ps | 0.088 / 0.072 / 0.043 ps | extracted | met |
| vco_core_range | ≥ 0 MHz | core not drawn |  | pending |

cold_lock and both bandwidth rows span the references 247, 250 and 253 MHz. quad_div's
clock devices were resized to twice their gate area and its couplings raised to 72 % of
core B's swing, so core B now carries 61 fF a side, and core A a dummy that matches it
(datasheet, sections 4.3 and 4.7); the quad benches are driven by core B itself. At ss
and ff, thirty samples by hand give -1.21 / +1.53 ps and -1.64 / +1.78 ps (runs QSS and
QFF). The flat reference holds each core's swing within about 0.05 V over temperature;
at ss it stays at 0.35-0.47 V, under the 0.52 V the detector was sized for
(`swing_window` in `signoff/pending`). Four of the five planted faults are caught (the
pump's tail mirror, by loop_bandwidth_temp at ss and -40 °C; quad_div's Q outputs
inverted; the running count difference restarted every window; the mi_p ring track drawn
as a rail), and the ckp track drawn as a rail, which the quad_div bench caught when it was
driven through a resistor, is a listed miss. The loop was run at the slow, cold and fast,
hot crossings outside CI; at the slow, cold one the crossover leaves the row and the whole
IP finds no operating point (`crossing_loop`, datasheet section 6.5).
