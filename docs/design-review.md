# SUMLOC review table

The project's record of the plan review's findings R1-R11 (SUMLOC plan review, one round
held before any circuit was designed), and of the cases C1-C4 of a second reading of the
plan and the specification, each with the test or run that covers it and its status.
Every figure names the run that made it and comes from the **schematic** (hand-written
SPICE with estimated wire loads; nothing is drawn or extracted yet). Runs marked "by hand"
are not in CI; `make review` repeats the review runs (R3, R4, R8, R9, R11).

Status words: **covered** (a run exists and the finding's case holds on it), **open** (a
run exists and misses, or only part is run), **not built** (the part that answers it comes
later; the rule is in the plan and the case is on `signoff/pending`).

## Findings of the plan review

| # | finding | run or test that covers it | figures | status |
|---|---|---|---|---|
| R1 | the armed FLL fights the sampling loop at handoff | the logic turns `dz_pump` off at handoff (`en_fll` = 0); the lock bench runs with the FLL pump off from the start; the logic bench comes with the logic | lock bench: FLL off throughout; `dz_pump` with en low passes 0 fC a cycle and leaks 0.51 nA at tt (`benches/pfd_tb.sp --corner tt`) | not built (logic) |
| R2 | at wake the dividers restart at a random phase | the model's relock run and a logic-bench case from a random divider phase | none yet | not built (model, logic) |
| R3 | hold switch leakage at 125 °C | `benches/hold_tb.sp` at ss (125 °C): the first-cut hold path (bias, lpf with T-switch and follower, off pump stand-ins of the pumps' output size, varactor stand-ins), 100 µs of hold, then reconnection (by hand: `python3 benches/spicerun.py benches/hold_tb.sp --corner ss --dir runs/lpf/hold_tb.ss`) | at vtune 0.6 V: C1 droop 1.13 mV, step at reconnection 1.73 mV (0.26 MHz at 150 MHz/V), vtune after less before the hold -0.64 mV; over vtune 0.3-0.9 V at ss, \|droop\| + \|step\| at most 9.8 mV against the plan's 16 mV | covered (first cut; the pumps' own output devices and the real varactors come with the whole-path standby bench) |
| R4 | standby power misses blocks without enables | `benches/standby.py` (signoff bench `standby`, row `standby_power`): the whole transistor IP in standby at tt, every enable low but the filter's, hold on, reference running, the /4 running | 53.6 µW at tt (`signoff sim signoff/sumloc.toml standby --corner tt`), against 100 µW | covered |
| R5 | loss of lock never leaves the held band | `lpf` window comparators at 0.3 and 0.9 V (`benches/lpf_tb.sp`: 0.299 / 0.900 V at tt); the search and loss-of-lock rules come with the logic | thresholds within 2 mV of their taps at tt, ss, ff | not built (logic) |
| R6 | no reference stops the logic's clock | the watchdog in the /64 domain comes with the logic | none yet | not built (logic) |
| R7 | cold lock overruns; presets | `lpf` presets 0.25 / 0.6 / 0.95 V from one rppd ladder (`benches/lpf_tb.sp`): 50 pF settles within 6.1 mV in 1 µs at tt, ss, ff; the search windows come with the logic | see `docs/blocks/lpf.md` | presets covered; search not built (logic) |
| R8 | dividers checked below the frequencies they must count | `benches/div_tb.sp` at tt with the input at and above the VCO's top band (8.55 GHz at tt, `benches/vco_tune.sp` band 0 at 0.95 V), by hand: `python3 benches/spicerun.py benches/div_tb.sp --corner tt --dir runs/review/r8_86 --set fin_ghz=8.6` and the sweep in `docs/blocks/div.md` | counts /32 and /64 exactly from 7.4 to 12.5 GHz at tt (first TSPC at 6.25 GHz); 7.4-9.5 GHz at ss; 9.2 GHz at the slow crossing (ss MOS, fast passives, 125 °C, 1.14 V) | covered at tt; the `vco` bench's `div_margin_ghz` at every corner is not built |
| R9 | quadrature budget at the planned buffer power | `benches/quad_tb.sp` at tt: quad_div, 2 pre_buf, 8 clk_buf with wire loads and 30 fF a side (by hand: `python3 benches/spicerun.py benches/quad_tb.sp --corner tt --dir runs/quad/quad_tb_tt`) | err_ps -0.012 ps with no mismatch; lane-buffer input slope 8.0 mV/ps (plan ≥ 10); clk_buf pair W·L = 4.0 µm²; 30 fixed-seed mismatch samples outside signoff: σ 2.34 ps, mean ± 3σ = -6.8 / +7.2 ps | open: `quadrature_mismatch` and `lane_slope` on the pending list |
| R10 | the CI time budget | the lock bench at tt, timed | 47.2 minutes at tt on one core, 39.1 of them the closed-loop transient of 211 ns at 2.5 ps steps (`signoff run` in `.ci/run`, commit 6727cc2); the first full run, on commit a2b7d71, took 50.4 | open: above 25 minutes a corner, so the corners will use the specification's two-run form; the full settle at tt stays in CI for now |
| R11 | class-C swing on thin-oxide devices | `benches/vco_tune.sp` prints `stress_v`, the largest voltage between any two terminals of any MOS of both cores over a cycle (by hand: bands 0, 11, 31 at tt and ff, `python3 benches/spicerun.py benches/vco_tune.sp --corner ff --dir runs/review/r11_ff_31 --set band=31 --set vt=0.25`) | at commit 6727cc2, bands 0, 11, 31: 1.506 V at tt (tank to vss), 1.619 V at ff (1.26 V, -40 °C), 1.402 V at ss; over every band at both vtune ends (`docs/blocks/vco.md`): 1.508 / 1.403 / 1.629 V, and 1.630 V during a wake from standby at ff (`benches/vco_stress.sp`); limit 1.65 V | covered at tt, ss and ff by hand; the signoff row waits for the `vco` bench (`vco_stress` pending) |

## Cases from a second reading of the plan

Each was found by reading the plan and the specification, not by simulation. The shortest
run that shows it was made where the part exists.

| # | case | run | status |
|---|---|---|---|
| C1 | no bench starts the transistor VCO from standby, so relock and cold start rest on an assumed start time | `benches/vco_start.py` (deck `benches/vco_start.sp`): both cores from en low (integrators at vss, no current) to en high, vtune held, a 20 aC differential seed standing for noise; fails if either core does not start; tests in `tests/test_vco_start.py` | both cores start at every corner (band 11, vtune 0.6 V, commit 6727cc2, `make vco-start`): amplitude within 90 % of its final value 48.9 ns after en at tt, 67.8 ns at ss, 38.9 ns at ff; frequency within 1 MHz after 50, 70 and 42 ns; against the plan's 0.4 µs. Noiseless runs: the start is that of the bench's seed. Into the model's cold-start and relock runs when the model is built (`vco_cold_start` pending) |
| C2 | the lock count accepts a VCO up to 62 MHz off, so lock stays high and the FLL stays off | rule for the logic: a running difference of the /64 count against the reference count, never restarted between windows, clears `lock` and re-arms the FLL when it drifts by more than one count | not built (logic): `lock_count_drift` pending |
| C3 | band overlap is measured over a wider vtune range than the logic lets the loop use | rule for the `vco` bench and the logic: range and overlap judged at the window comparators' worst trip voltages (0.282 / 0.852 V at ss, 0.317 / 0.949 V at ff from `benches/lpf_tb.sp`: the window moves with vdd), and a band accepted only if its lock point lies inside them | not built (`vco` bench, logic): `band_lock_window` pending |
| C4 | if the VCO or divider stops, the counter that should report it stops too | rule for the logic: every count window timed in clk_ctrl (f_ref/4, which runs without the VCO); no fresh result by the deadline counts as zero: `lock` cleared, or `cal_fail` during the search; both cases in the logic bench | not built (logic): `count_timeout` pending |
