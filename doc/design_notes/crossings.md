# Design notes: crossings

Each block's shortest bench is run once, outside CI, at five crossings of the
specification's ranges of process, supply, temperature, passives and coil Q, and the loop
at two of them. `make crossings` runs them through `benches/crossings.py`, two
simulations at a time, and writes the figures and their verdicts to
`runs/crossings/results.md` and `results.json`. The block figures come from the schematic
(the `ip/` netlists with junction areas and estimated wire loads, quad_div as its
schematic). The loop's figures come from the model fitted to the schematic and from the
lock bench on the schematic, both with quad_div as its extracted layout. None is jitter
or phase noise. No circuit was changed for these runs.

## 1 Crossings

The five crossings are given in the following table. X1 and X2 are the slow and fast
corners with the temperature moved to the other end of the range (and for X2 the supply to
its low end), so each keeps its own corner's passives. X3 and X4 set the passives against
the transistors. X5 is the fast corner at 125 °C, where the tank's swing and stress are
largest. The coil's Q follows the temperature at X1 and X2 and the passives at X3, X4 and
X5.

| crossing | MOS | vdd | temperature | rppd, cap_cmim, hbt | coil Q |
|---|---|---|---|---|---|
| X1, slow and cold | ss | 1.14 V | -40 °C | worst case | 12 |
| X2, fast and hot at low supply | ff | 1.14 V | 125 °C | best case | 10 |
| X3, slow MOS with fast passives | ss | 1.14 V | 125 °C | best case | 12 |
| X4, fast MOS with slow passives | ff | 1.26 V | -40 °C | worst case | 10 |
| X5, fast and hot | ff | 1.26 V | 125 °C | best case | 12 |

The crossings are defined in the script's own table, not in the locked limits. Their
headers come from `spicerun.settings_header`, and `benches/spicerun.py` takes the same
settings by hand (`--process`, `--vdd`, `--temp`, `--res`, `--cap`, `--hbt`, `--param`).

## 2 Benches

The benches run at each crossing are given in the following table. Bench scripts (vco,
standby) read the crossing's header through `SIGNOFF_HEADER`. Plain decks get the header
after their title line, as spicerun gives it.

| block | bench | run at a crossing |
|---|---|---|
| bias | `bias_tb.sp` | as at a corner |
| refbuf, sspd | `sspd_tb.sp` | legs of the crossing |
| sspd_pump | `sspd_pump_tb.sp` | leg of the crossing |
| lpf | `lpf_tb.sp` | AC sweep to 10 GHz (section 4.7) |
| lpf hold path | `hold_tb.sp` | as at a corner |
| vco_core, coil | `vco.py --bands 0,31` | window trips, both band ends, divider chirp from fmax - 0.3 GHz |
| vco_core, coil | `vco_start.sp` | band 11 at 0.6 V, 400 ns (ss MOS) or 300 ns (ff MOS), core legs of the crossing |
| div_cml, div_tspc | `div_tb.sp` | at the crossing's fmin and fmax, tank amplitude and leg of the crossing |
| pfd, dz_pump | `pfd_tb.sp` | leg of the crossing |
| quad_div, pre_buf, clk_buf | `quad_tb.sp` | core B's amplitude and legs of the crossing |
| whole IP in standby | `standby.py` | as at a corner |
| loop | `model.py --jobs 1 --full` | X1 and X5, cold locks at 247, 250 and 253 MHz, crossover at each, relock |
| loop | `lock.py --band B` | X1 and X5, the two-run form from the crossing's preset band B |

The benches with ideal 10 µA legs get the crossing's legs in their place. The vco bench's
own bias run gives the legs into the receiving diodes of the core, detector, divider and
quadrature divider. The bias bench's mean beta leg stands for the pump and buffer legs,
and its mean flat leg for the FLL pump's leg in the PFD bench. bias, lpf, hold, vco and standby hold the bias block itself. At a corner the divider bench
drives a fixed 0.375 V a side and the quadrature bench picks core B's amplitude by the
coil's Q, and neither is the crossing's own amplitude. At a crossing div_tb is therefore
driven with half the vco bench's smallest differential amplitude a side (still through
140 Ω), and quad_tb with that amplitude as core B's.

The loop benches run at X1 and X5 as signoff runs a command bench at an at-point of the
slow and fast corners. Each reads a header titled as that at-point (`* ss temp=-40
coil_q=12`, `* ff temp=125`) through `SIGNOFF_HEADER` and the bench's cells through
`SIGNOFF_NETLIST`, with quad_div as its extracted layout
(`build/extracted/quad_div_merged.spice`, made by `make layout extracted`), and works in
`SIGNOFF_DIR`. Both benches take the supply and the amplitude loop's integrator preset from
the corner's name, so a loop crossing keeps its corner's process, supply and passives and
differs from it in temperature and coil Q alone. The model bench runs one simulation at a
time, and `--full` makes it run the cold locks and the relock at an at-point. The lock
bench presets the band whose lock point at 8 GHz on the model's fitted tank lies nearest
mid-vtune (0.6 V), the rule of its PRESET table at the corners, and moves one band itself
when the lock falls outside 0.45-0.75 V. Its two runs take two simulations, so it runs
alone. The run folders are in lower case, because ngspice lowers the case of the logic's
path in the co-simulation model and the model then runs without its logic (section 4.8).

The requirements come from three sources. The oscillator's range and stress, the divider
range and the quadrature spacing are the specification's rows. The phase margin, droop
budget, dead zone (T_vco/2 at 8 GHz), wake time and lane slope are the plan's. The rest are
the blocks' own: a bias pin at or below 0.8 V, clk_ctrl at f_ref/4 in both modes, the
pump pulse over before the hold ends (ref_s high for 2 ns), at least 1 mA from the FLL pump,
and a lane swing of 100 mV, below which the quadrature bench reports no spacing. The
loop's rows are the specification's (cold_lock, loop_bandwidth_temp, relock, lock_phase,
lock_count, lock_sign, model_agreement) and its phase margin the plan's. The relock row
holds at 125 °C, and X1 is held to the same 2 µs. Power budgets and the power rows hold at
tt, so power is given as information.

## 3 Results

The block figures at X1-X4 (sections 3.1 to 3.11) come from run XR, `make crossings` at
commit 365ddb6, before the temperature-flat reference, on this machine with two
simulations at a time (52.1 minutes of wall time, the machine shared with other
work). The tables are written by `python3 benches/crossings.py --table
runs/crossings/results.json` from that run's record, under the present checks. They differ
from the run's own printout in one requirement only: clk_ctrl's two periods are held to
16 ± 0.5 ns instead of ± 0.05 ns, because the standby figure is twice the high time of
clk_ctrl and so carries its duty cycle (15.93 ns at X3), while a missed or extra count
moves it by 4 ns or more. A figure marked missing was not measured, and its verdict is a
fail. Worst names the crossing with the least margin.

The oscillator meets its range and stress rows at every crossing. Its steady stress is
highest at X2 (1.543 V), and during the wake at band 11 it peaks at 1.621 V there, 29 mV
under the limit, with the bias block's 16.5 µA core leg. The filter, hold path, bias
start-up and FLL pump current pass at every crossing. Four blocks stop working or miss a
requirement: div64 at X1, quad_div at X3, the detector bench at X1 and the dead zone at
X1, X3 and X4 (section 4). The bias bench's stand-in pin and the lane slope miss the
block's and the plan's figure. X1-X4 were not run again on the flat reference.

On the flat reference (sections 3.12 and 3.13) the blocks at X5 meet every row and miss
the plan's and the blocks' own figures in two places, the bias bench's stand-in pin and
the lane slope. The loop at X5 meets every row. At X1 the model locks and relocks in
time with phase margins of 55.1-56.5°, but its crossover lies above 6.75 MHz at 247 and
253 MHz, and the lock bench finds no operating point (sections 4.9 and 4.10).

### 3.1 bias

The figures of bias are given in the following table.

| figure (bench) | X1 | X2 | X3 | X4 | requirement | verdict |
|---|---|---|---|---|---|---|
| ileg_mean_ua (bias) | 6.508 | 16.62 | 16.31 | 7.036 | 10 µA nominal | info |
| ileg_min_ua (bias) | 6.445 | 16.21 | 15.13 | 6.988 |  | info |
| ileg_max_ua (bias) | 6.543 | 16.74 | 16.54 | 7.067 |  | info |
| ileg_spread_pct (bias) | 1.497 | 3.202 | 8.647 | 1.124 |  | info |
| vpin_max_v (bias) | 0.6287 | 0.8457 FAIL | 0.94 FAIL | 0.5332 | ≤ 0.8 V, receiving pin at the highest leg (block) | fail X2, X3, worst X3 |
| start_share (bias) | 1.001 | 1.003 | 1.008 | 1.001 | 0.9-1.1, started leg over its operating point | pass, worst X3 |
| p_standby_uw (bias) | 9.24 | 21.91 | 21.45 | 11.41 | budget ≤ 30 µW at tt | info |

### 3.2 refbuf

The figures of refbuf are given in the following table.

| figure (bench) | X1 | X2 | X3 | X4 | requirement | verdict |
|---|---|---|---|---|---|---|
| clk_ctrl_ns (sspd) | missing | 16 | 16 | 16 | 16 ± 0.5 ns, f_ref/4 | fail X1, worst X1 |
| clk_ctrl_sb_ns (sspd) | missing | 15.97 | 15.93 | 15.97 | 16 ± 0.5 ns, f_ref/4 in standby | fail X1, worst X1 |
| ref_s_rise_ps (sspd) | missing | 31.02 | 42.13 | 22.94 |  | fail X1 |
| ref_s_fall_ps (sspd) | missing | 30.3 | 40.58 | 21.92 |  | fail X1 |
| p_refbuf_mw (sspd) | missing | 0.1071 | 0.09715 | 0.1256 | budget ≤ 0.5 mW at tt | fail X1 |
| p_refbuf_sb_uw (sspd) | missing | 24.12 | 21.87 | 27.86 | budget ≤ 25 µW at tt | fail X1 |

### 3.3 sspd

The figures of sspd are given in the following table.

| figure (bench) | X1 | X2 | X3 | X4 | requirement | verdict |
|---|---|---|---|---|---|---|
| det_gain_mv_per_ps (sspd) | missing | -19.63 | -18.04 | -19.42 | negative, a late VCO raises vtune | fail X1, worst X1 |
| gm_tau_fc_per_v (sspd) | missing | 144.8 | 160.5 | 153 | input to loop_bandwidth | fail X1 |
| pulse_end_ps (sspd) | missing | 679.4 | 856 | 770.7 | ≤ 2000 ps, pulse ends inside the hold | fail X1, worst X1 |
| p_sspd_mw (sspd) | missing | 1.028 | 0.9379 | 0.7938 | budget ≤ 1 mW at tt | fail X1 |

### 3.4 sspd_pump

The figures of sspd_pump are given in the following table.

| figure (bench) | X1 | X2 | X3 | X4 | requirement | verdict |
|---|---|---|---|---|---|---|
| qv_fc_per_v (pump) | 80.66 | 117.3 | 110.3 | 105 |  | info |
| lin_pct (pump) | 4.844 | 1.916 | 1.649 | 1.606 |  | info |
| qv_lo_pct (pump) | 108.6 | 91.43 | 93.3 | 103.6 |  | info |
| qv_hi_pct (pump) | 105.9 | 77.11 | 84.99 | 98.88 |  | info |
| q_off_fc (pump) | 0.0001999 | 0.1558 | 0.03424 | 0.0003489 |  | info |

### 3.5 lpf

The figures of lpf are given in the following table.

| figure (bench) | X1 | X2 | X3 | X4 | requirement | verdict |
|---|---|---|---|---|---|---|
| pm_deg (lpf) | 57.76 | 61.3 | 61.59 | 60.72 | ≥ 55°, plan (bench's own Kpd, Kvco) | pass, worst X1 |
| fc_mhz (lpf) | 5.861 | 4.652 | 4.837 | 5.19 | bench's own Kpd, Kvco | info |
| r_kohm (lpf) | 3.396 | 2.43 | 2.555 | 2.873 |  | info |
| th_lo_v (lpf) | 0.2841 | 0.2843 | 0.2817 | 0.3167 |  | info |
| th_hi_v (lpf) | 0.8542 | 0.8547 | 0.8472 | 0.9512 |  | info |
| window_margin_mv (lpf) | 44.36 | 44.15 | 42.85 | 50.74 | ≥ 0, window inside the preset span | pass, worst X3 |
| leak_na (lpf) | 0.05341 | 50.19 | 2.938 | 0.4074 |  | info |
| p_on_uw (lpf) | 84.52 | 105 | 102.3 | 105.5 |  | info |
| hold_sum_mv (hold) | 1.675 | 3.36 | 2.588 | 2.438 | ≤ 16 mV, droop budget with reconnection | pass, worst X2 |
| droop_mv (hold) | 0.6456 | 2.404 | 1.443 | 2.134 |  | info |
| step_mv (hold) | 1.029 | 0.9555 | 1.145 | -0.3043 |  | info |
| offset_mv (hold) | -2.531 | -3.615 | -3.333 | -1.446 |  | info |

### 3.6 vco

The figures of vco are given in the following table.

| figure (bench) | X1 | X2 | X3 | X4 | requirement | verdict |
|---|---|---|---|---|---|---|
| fmin_ghz (vco) | 7.233 | 7.617 | 7.704 | 7.163 | ≤ 7.85 GHz, vco_range_low | pass, worst X3 |
| fmax_ghz (vco) | 8.345 | 8.652 | 8.746 | 8.294 | ≥ 8.15 GHz, vco_range_high | pass, worst X4 |
| stress_v (vco) | 1.345 | 1.543 | 1.541 | 1.462 | ≤ 1.65 V, vco_stress | pass, worst X2 |
| amp_min_v (vco) | 0.3515 | 0.7338 | 0.7357 | 0.3896 |  | info |
| amp_max_v (vco) | 0.4126 | 0.8137 | 0.8088 | 0.4094 |  | info |
| ib_vcoa_ua (vco) | 6.489 | 16.49 | 16.22 | 7.02 |  | info |
| trip_lo_v (vco) | 0.2845 | 0.285 | 0.281 | 0.317 |  | info |
| trip_hi_v (vco) | 0.855 | 0.855 | 0.847 | 0.951 |  | info |
| started (start) | 1 | 1 | 1 | 1 | 1, both cores start | pass, worst X1 |
| start_ns_worst (start) | 176.6 | 92.1 | 105 | 147.8 | ≤ 400 ns, wake budget | pass, worst X1 |
| settle_ns_worst (start) | 188 | 144 | 148 | 184 | ≤ 1000 ns, within 1 MHz | pass, worst X1 |
| wake_stress_v (start) | 1.325 | 1.621 | 1.587 | 1.462 | ≤ 1.65 V, vco_stress | pass, worst X2 |

### 3.7 div64

The figures of div64 are given in the following table.

| figure (bench) | X1 | X2 | X3 | X4 | requirement | verdict |
|---|---|---|---|---|---|---|
| div_margin_ghz (vco) | missing | 1.502 | 0.891 | 1.552 | ≥ 0 GHz, divider_range | fail X1, worst X1 |
| count_ok (div_fmax) | missing | 1 | 1 | 1 | 1 at the VCO's fmax | fail X1, worst X1 |
| count_ok (div_fmin) | 1 | 1 | 1 | 1 | 1 at the VCO's fmin | pass, worst X1 |
| p_total_mw (div_fmax) | missing | 1.886 | 1.623 | 1.539 |  | fail X1 |

### 3.8 pfd

The figures of pfd are given in the following table.

| figure (bench) | X1 | X2 | X3 | X4 | requirement | verdict |
|---|---|---|---|---|---|---|
| dz_up_ps (pfd) | 81.6 FAIL | 48.87 | 40.59 | 101.4 FAIL | ≤ 62.5 ps, T_vco/2 | fail X1, X4, worst X4 |
| dz_dn_ps (pfd) | -84.8 FAIL | -49.53 | -62.55 FAIL | -74.4 FAIL | ≥ -62.5 ps, T_vco/2 | fail X1, X3, X4, worst X1 |

### 3.9 dz_pump

The figures of dz_pump are given in the following table.

| figure (bench) | X1 | X2 | X3 | X4 | requirement | verdict |
|---|---|---|---|---|---|---|
| i_min_ma (pfd) | 1.261 | 1.57 | 1.431 | 1.164 | ≥ 1 mA at out 0.25 and 0.95 V | pass, worst X4 |
| leak_off_na (pfd) | 0.004299 | 120.9 | 3.258 | 0.08587 |  | info |

### 3.10 clock chain

The figures of clock chain are given in the following table.

| figure (bench) | X1 | X2 | X3 | X4 | requirement | verdict |
|---|---|---|---|---|---|---|
| err_ps (quad) | -0.024 | 0.007 | missing | -0.016 | ±2 ps, quadrature | fail X3, worst X3 |
| swing_mv (quad) | 177.3 | 230.5 | missing | 207 | ≥ 100 mV, dividing | fail X3, worst X3 |
| slope_mvps (quad) | 5.977 FAIL | 6.765 FAIL | missing | 5.699 FAIL | ≥ 10 mV/ps, plan (lane_slope pending) | fail X1, X2, X3, X4, worst X3 |
| power_mw (quad) | 17.46 | 34.96 | missing | 23.46 |  | fail X3 |

### 3.11 standby

The figures of standby are given in the following table.

| figure (bench) | X1 | X2 | X3 | X4 | requirement | verdict |
|---|---|---|---|---|---|---|
| power_uw (standby) | 38.17 | 145.3 | 74.65 | 49.44 | ≤ 100 µW, row at tt only | info |

### 3.12 blocks at X5

Run B3 (commit 16dc5c6, with the flat reference, the sampler's 58 fF pulser ramp and the
helper's new ramps) ran the block benches at X5. Its figures are given in the following
table.

| figure (bench) | X5 | requirement | verdict |
|---|---|---|---|
| ileg_mean_ua (bias) | 17.21 | 10 µA nominal | info |
| flat_mean_ua (bias) | 10.33 | 10 µA nominal, flat legs | info |
| flat_spread_pct (bias) | 1.372 |  | info |
| vpin_max_v (bias) | 0.8618 FAIL | ≤ 0.8 V, receiving pin at the highest leg (block) | fail |
| start_share (bias) | 1.001 | 0.9-1.1, started leg over its operating point | pass |
| flat_start_share (bias) | 1.005 | 0.9-1.1, started flat leg over its operating point | pass |
| p_standby_uw (bias) | 31.65 | budget ≤ 30 µW at tt | info |
| clk_ctrl_ns (sspd) | 16 | 16 ± 0.5 ns, f_ref/4 | pass |
| clk_ctrl_sb_ns (sspd) | 15.98 | 16 ± 0.5 ns, f_ref/4 in standby | pass |
| p_refbuf_sb_uw (sspd) | 29.92 | budget ≤ 25 µW at tt | info |
| det_gain_mv_per_ps (sspd) | -18.53 | negative, a late VCO raises vtune | pass |
| gm_tau_fc_per_v (sspd) | 128.2 | input to loop_bandwidth | info |
| pulse_end_ps (sspd) | 603.5 | ≤ 2000 ps, pulse ends inside the hold | pass |
| qv_fc_per_v (pump) | 122.9 |  | info |
| pm_deg (lpf) | 61.19 | ≥ 55°, plan (bench's own Kpd, Kvco) | pass |
| fc_mhz (lpf) | 4.621 | bench's own Kpd, Kvco | info |
| r_kohm (lpf) | 2.409 |  | info |
| window_margin_mv (lpf) | 48.55 | ≥ 0, window inside the preset span | pass |
| leak_na (lpf) | 76.61 |  | info |
| hold_sum_mv (hold) | 4.063 | ≤ 16 mV, droop budget with reconnection | pass |
| fmin_ghz (vco) | 7.665 | ≤ 7.85 GHz, vco_range_low | pass |
| fmax_ghz (vco) | 8.721 | ≥ 8.15 GHz, vco_range_high | pass |
| stress_v (vco) | 1.632 | ≤ 1.65 V, vco_stress | pass |
| amp_min_v (vco) | 0.7285 |  | info |
| amp_max_v (vco) | 0.7506 |  | info |
| ib_vcoa_ua (vco) | 10.29 |  | info |
| started (start) | 1 | 1, both cores start | pass |
| start_ns_worst (start) | 124 | ≤ 400 ns, wake budget | pass |
| settle_ns_worst (start) | 172 | ≤ 1000 ns, within 1 MHz | pass |
| wake_stress_v (start) | 1.622 | ≤ 1.65 V, vco_stress | pass |
| div_margin_ghz (vco) | 1.483 | ≥ 0 GHz, divider_range | pass |
| count_ok (div_fmax) | 1 | 1 at the VCO's fmax | pass |
| count_ok (div_fmin) | 1 | 1 at the VCO's fmin | pass |
| dz_up_ps (pfd) | 52.69 | ≤ 62.5 ps, T_vco/2 | pass |
| dz_dn_ps (pfd) | -49.88 | ≥ -62.5 ps, T_vco/2 | pass |
| i_min_ma (pfd) | 1.273 | ≥ 1 mA at out 0.25 and 0.95 V | pass |
| err_ps (quad) | 0.006 | ±2 ps, quadrature | pass |
| swing_mv (quad) | 272.7 | ≥ 100 mV, dividing | pass |
| slope_mvps (quad) | 8.045 FAIL | ≥ 10 mV/ps, plan (lane_slope pending) | fail |
| power_mw (quad) | 43.91 |  | info |
| power_uw (standby) | 176.4 | ≤ 100 µW, row at tt only | info |

The oscillator's stress is 1.632 V steady and 1.622 V in the wake, 18 mV under the row,
with the flat leg's 10.3 µA in the core against the beta leg's 17.2 µA. Before the
helper's new ramps (run B, commit 8611d97) the dead zone's UP edge was 69.75 ps.

### 3.13 loop at X1 and X5

Run L2 (commit 16dc5c6) ran the model and lock benches at X1 and X5. Its figures are given
in the following table. Three values are those at 247, 250 and 253 MHz, and the two
values of slips are the lock bench's two runs.

| figure (bench) | X1 | X5 | requirement | verdict |
|---|---|---|---|---|
| cold_lock_us (model) | 19.78 / 19.65 / 19.4 | 19.77 / 19.54 / 19.28 | ≤ 50 µs at 247, 250, 253 MHz, cold_lock | pass, worst X1 |
| bw_mhz (model) | 7.176 FAIL / 6.614 / 7.21 FAIL | 4.915 / 4.474 / 5.011 | 3.25-6.75 MHz at 247, 250, 253 MHz, loop_bandwidth_temp | fail X1 |
| pm_deg_247 (model) | 55.2 | 61.73 | ≥ 55°, plan | pass, worst X1 |
| pm_deg_250 (model) | 56.54 | 61.27 | ≥ 55°, plan | pass, worst X1 |
| pm_deg_253 (model) | 55.11 | 61.8 | ≥ 55°, plan | pass, worst X1 |
| relock_us (model) | 0.285 | 0.153 | ≤ 2 µs, relock (row at 125 °C) | pass, worst X1 |
| preset_band (model) | 8 | 20 | band nearest mid-vtune on the fitted tank | info |
| preset_vtune_v (model) | 0.66 | 0.5815 |  | info |
| band (lock) | missing | 20 |  | fail X1 |
| vtune_lock_v (lock) | missing | 0.6197 |  | fail X1 |
| err_ps (lock) | missing | 4.06 | ≤ 10 ps, lock_phase (settling run) | fail X1 |
| slips (lock) | missing | 0 / 0 | 0 in each run, lock_count | fail X1 |
| wrong_sign (lock) | missing | 0 | 0, lock_sign | fail X1 |
| agree_pct (lock) | missing | 6.1 | ≤ 20 %, model_agreement | fail X1 |
| power_mw (lock) | missing | 51.09 | ≤ 50 mW, row at tt only | info |

The model bench took 5.1-5.7 minutes at each crossing and the lock bench 8.6 minutes at
X5, with two simulations at a time (13.6 CPU-minutes of simulation). The loop at X5 meets
its rows with the tank at 0.71-0.73 V and the detector's gain at -18.7 mV/ps. Run L
(commit 2789533, before the sampler's new pulser ramp) gave 7.485 / 6.901 / 7.518 MHz and
54.4-55.9° at X1, and at X5 4.698-5.26 MHz and an err_ps of 4.549 ps.

### 3.14 loop at X5 on the beta multiplier's legs

Before the temperature-flat reference, the model bench at X5 (run T3, commit 41da1bb)
gives the figures in the following table. The bias block's leg there is 17.1 µA, the
tank's amplitude 0.97 V and the detector's gain -28.9 mV/ps, so the loop crosses over
above its range at every reference frequency.

| figure (bench) | X5 | requirement | verdict |
|---|---|---|---|
| cold_lock_us (model) | 19.74 / 19.5 / 19.02 | ≤ 50 µs at 247, 250, 253 MHz, cold_lock | pass |
| bw_mhz (model) | 6.998 FAIL / 8.035 FAIL / 8.381 FAIL | 3.25-6.75 MHz at 247, 250, 253 MHz, loop_bandwidth_temp | fail X5 |
| pm_deg_247 (model) | 61.61 | ≥ 55°, plan | pass |
| pm_deg_250 (model) | 60.76 | ≥ 55°, plan | pass |
| pm_deg_253 (model) | 60.41 | ≥ 55°, plan | pass |
| relock_us (model) | 0.244 | ≤ 2 µs, relock (row at 125 °C) | pass |
| preset_band (model) | 20 | band nearest mid-vtune on the fitted tank | info |

## 4 Failures

No circuit is mended here. Each failure is given with what was seen, its likely cause and
a proposed mend for the block's owner. The diagnostic runs are listed in section 5.

### 4.1 div64 miscounts at X1

The vco bench's divider chirp, which starts at 8.05 GHz (fmax less 0.3 GHz), stops at its
first counts with two edges of the /32 output, so no div_margin_ghz is printed. div_tb at
the crossing's fmax (8.345 GHz) fails its count and at fmin (7.233 GHz) passes. The
diagnostic runs at X1 are given in the following table.

| run | input | drive a side | leg | count |
|---|---|---|---|---|
| D1 | 8.345 GHz | 0.375 V | 6.4 µA | wrong |
| D2 | 8.345 GHz | 0.176 V | 10 µA | wrong |
| D3 | 8.0 GHz | 0.176 V | 6.4 µA | wrong |
| D4 | 8.1 GHz | 0.176 V | 6.4 µA | wrong |
| D5 | 8.345 GHz | 0.375 V | 10 µA | right (32, 64) |
| D6 | 8.0 GHz | 0.176 V | 6.4 µA | wrong |

In D6 div_cml's CML output and its CMOS output (c0) divide correctly, with c0 at 1.25 V
swing and a duty cycle of 0.61 as in D5, while the first TSPC stage skips (c1 periods of
3.6 to 9.4 input cycles). The divider therefore miscounts inside the lock range at X1.

- Likely cause: at X1 the bias block gives 6.5 µA (worst-case rppd, -40 °C) against 10 µA,
  so the amplitude loop holds the tank at 0.35-0.41 V and the divider's own leg is 6.4 µA.
  The first TSPC stage at ss and -40 °C then fails on c0 as the converter delivers it from
  that drive. Which property of c0 it fails on was not isolated.
- Consequence: the band search and the FLL count wrong at X1, so a cold lock there would
  be expected to end in cal_fail (not run).
- Proposed mend: size the converter and the first TSPC stage so that div64 counts to the
  VCO's fmax at X1 with the tank's own amplitude and the crossing's leg, and keep X1 as a
  case of the divider's bench. The bias block's spread (6.5-16.6 µA over the crossings)
  sets both the amplitude and the divider's drive, so a leg that holds better over
  temperature and the rppd corner would ease this case and 4.2 and 4.4.
- Fix: div_cml's converter became a pair with a PMOS mirror load and two inverters, which
  slews rail to rail (`doc/design_notes/dividers.md` section 8). div_tb at X1 with the
  crossing's drive and leg then counts from 7.9 to 8.8 GHz (run DV2 of the datasheet,
  commit 023e5dc). `make crossings` was not run again on it.

### 4.2 quad_div does not divide at X3

quad_tb at X3 stops with a lane swing of 13.7 mV ("the chain is not dividing"). The
diagnostic runs at X3 are given in the following table.

| run | core B amplitude | legs | result |
|---|---|---|---|
| Q1 | 0.52 V (the ss corner's drive) | 10 µA | lane swing 0.14 mV |
| Q2 | 0.52 V | crossing (16.1-16.3 µA) | lane swing 0.07 mV |
| Q3 | 0.736 V (the crossing's) | 10 µA | lane swing 99.8 mV, below 100 mV |
| XR | 0.736 V | crossing | lane swing 13.7 mV |
| Q4 | 0.736 V, 12 ns | crossing | divider's I swing 0.133 V after the kick, 0.02 V at 3 ns, 0 from 8 ns |

- Likely cause: the latches' loop gain is below one at slow MOS and 125 °C with best-case
  (lower) rppd loads, so the ring settles at its balanced point. A larger clock amplitude
  helps and a larger leg does not (Q1 to Q3). This is the failure of
  section 1 of the divider notes in the quadrature divider. At ss, with worst-case rppd, it
  divides.
- Proposed mend: raise the latch gain at X3 (pair width or load against the rppd corner),
  within the drawn block's symmetry and the mismatch row, and keep X3 as a case of the
  quad bench.
- Later runs: the drawn divider, which every sumloc bench simulates, divides at X3 with
  161.9 mV and err_ps 0.113 ps (at 32b016b). Latch loads of 5.8 µm divide on the schematic
  with 193.7 mV but moved the mismatch bound at tt from +2.37 to +2.41 ps, so they were not
  kept (`doc/design_notes/clock_chain.md` section 19). The case stands in `signoff/pending`
  as `crossing_x3_quad_div`.

### 4.3 sspd_tb has no operating point at X1

ngspice's operating point fails at X1 (gmin and source stepping fail, then the AC and
transient operating points), with the crossing's legs and with the bench's 10 µA alike
(run DS1). At ss it converges (run DS2). With the detector removed the rest converges.
The detector alone, with ref_s held low and the reference buffer, pump and flip-flop
removed, converges only after gmin and source stepping have failed, and beside the pump
it does not converge, nor with `.nodeset` of every node at the ss solution (run DS3).
A transient from zero without an operating point (`uic`) runs at X1 and settles with the
followers' outputs at 0.305 V with 10 µA legs and 0.245 V with the crossing's 6.46 µA,
against the 0.38 V near which the sampler is designed to work. With `.nodeset` at that state the operating
point converges with 10 µA legs and still fails with 6.46 µA (run DS4). refbuf and sspd are
therefore not judged at X1.

- Likely cause: a badly conditioned operating point of the detector's bias at -40 °C with
  worst-case rppd and the crossing's low leg (ngspice warns that the 40 kΩ sink-gate
  resistors exceed their model's vmax during the iterations). The circuit runs in a
  transient, but its working level follows the leg and is about a third low at X1. Whether the
  detector meets its figures there was not shown.
- Proposed mend: start the bench's analyses from a transient state (or a supply ramp)
  so that the detector is judged at X1, and set its working level from a reference that
  does not follow the leg's spread (4.1). Keep X1 as a case of the detector bench.

### 4.4 FLL dead zone beyond T_vco/2

The dead zone's edges are +81.6 / -84.8 ps at X1, -62.55 ps on the DN side at X3 and
+101.4 / -74.4 ps at X4, against ±62.5 ps.

- Likely cause: dz_pump passes the part of a pulse that outlasts a current-ramp delay, and
  the ramp follows the leg (6.5-7.0 µA at X1 and X4) and the worst-case MIM, so the zone
  widens where the leg is low. `fll_dead_zone` in `signoff/pending` already lists ss and ff.
- Proposed mend: a ramp delay that holds over the leg's spread, or a leg that holds (4.1),
  with X1 and X4 kept as cases of the PFD bench.

### 4.5 Bias pin above 0.8 V at X2 and X3

The bench's 0.6u/2u stand-in diode puts its pin at 0.846 V at X2 and 0.94 V at X3, where
that leg leaves saturation and the legs spread by 8.6 %. With the receiving diodes of the
vco bench's bias run (run BP) the highest pin is 0.678 V at X2 and 0.814 V at X3, the
latter quad_div's 0.18 µm clock reference, whose leg still carries 16.13 µA against
16.22-16.47 µA in the others.

- Proposed mend: load the bias bench's legs with the blocks' real receiving diodes and
  judge the 0.8 V pin there. quad_div's reference diode at X3 is then 14 mV over, which
  the quad_div mend of 4.2 can take up.

### 4.6 Lane slope

The slope at the lane buffer gates is 5.7-6.8 mV/ps where the chain divides, below the
plan's 10 mV/ps, as at the corners (`lane_slope` in `signoff/pending`).

### 4.7 Benches

- `lpf_tb.sp` fails at every corner as committed: the ripple pole lies near 1.8 GHz since
  its varactor stand-in became 0.1 pF, beyond the 1 GHz end of its AC sweep, so its 3 dB
  measure fails (run LT at tt). With the sweep to 10 GHz it reads f3_mhz = 1763 at tt and
  every other figure as before. The crossings run it that way. Proposed mend: end the
  sweep at 10 GHz.
- `vco.py` stops with an exception when the /32 output has fewer than three edges in the
  chirp, and prints no div_margin_ghz. The crossings keep its earlier figures and fail the
  margin as missing.

### 4.8 The model's logic lost in a folder with capitals

The model's cold and relock runs co-simulate the logic, whose compiled file ngspice passes
to Icarus through the model's `sim_args`, and ngspice lowers that path's case. In the
first trial at X5 (run T1, folder `runs/trial_x5/X5/model`) Icarus found no `ctl.vvp`, so
the logic stayed at its initial state. The bench still ran to its end and printed
relock_us = 6, the span of a run that never locked, with the error written only to the
run's `loop_model.log`. With the folder in lower case (run T2) the relock took 0.24 µs.

- Cause: a mixed-case run folder, which signoff avoids by linking the file beside the deck.
- Fix here: the crossings run in lower-case folders and refuse a folder with capitals.
- Proposed mend: the scenario fails a run whose log says that an input file could not
  be opened.

### 4.9 Loop bandwidth at X1

The model at X1 crosses over at 7.18, 6.61 and 7.21 MHz at 247, 250 and 253 MHz, so at
247 and 253 MHz above 6.75 MHz, with phase margins of 55.1-56.5° (run L2). Its fitted
blocks at X1 and X5 are given in the following table.

| fit | X1 | X5 |
|---|---|---|
| detector gain | -16.8 mV/ps | -18.7 mV/ps |
| pump gm·τ | 148 fC/V | 129 fC/V |
| pump pulse delay, width | 242 ps, 806 ps | 142 ps, 461 ps |
| filter R | 3.39 kΩ | 2.39 kΩ |
| Kvco at the cold lock (247, 250, 253 MHz) | 205, 186, 206 MHz/V | 179, 161, 183 MHz/V |
| lock vtune of the cold locks | 0.343, 0.473, 0.402 V | 0.518, 0.424, 0.475 V |

- Likely cause: the filter's R (rppd, worst case at -40 °C) is 42 % above X5's, the pump's
  charge per volt 15 % above it, and the cold locks settle at low vtune where Kvco is
  steepest. Together they raise the loop gain by about 1.65 and the crossover by 1.45
  against X5. The longer pulse delay at ss and -40 °C takes phase at the crossover.
- Note that X1 differs from the ss corner's -40 °C point of loop_bandwidth_temp in the
  coil's Q alone (12 against 10), so that row is expected to be close there as well.
- Proposed mend: a pump charge that falls as the filter's R rises (its leg or its pulse
  width set against an rppd reference), or a band choice that keeps the lock nearer
  mid-vtune.

### 4.10 The whole IP has no operating point at X1

The lock bench stops at X1 on its first fit run (band 8 at 0.45 V), whose operating point
fails gmin and source stepping and then the transient operating point (runs L and L2).
Run L's deck fails alike with KLU without noopiter (run DL2) and with ngspice's default
solver (run DL1). From its initial conditions (`uic`) it runs its 6 ns without error, but
with every node outside its `.ic` starting at zero, so that run says nothing of the lock
(run DL3). With the detector disabled (en_sspd low) its operating point converges in
dynamic gmin stepping (run DL4, and run DL5 on run L2's deck). sspd_tb at X1 with the flat leg (9.68 µA) still finds no operating point (run DS5, the
failure of section 4.3), and the vco bench there stops on singular-matrix warnings in
true gmin stepping, although its transient operating point then converges (also DS5).

- Likely cause: the detector's operating point at ss and -40 °C with worst-case rppd, as
  in section 4.3, which the flat leg has not removed. Which of its nodes fails was not
  isolated.
- Consequence: lock_phase, lock_count, lock_sign and model_agreement are not judged at X1.
- Proposed mend: as section 4.3, and the lock bench kept at X1 as a case.
- Noted in passing: the lock bench's `.ic` names `xip.xlpf.nr` and `xip.xlpf.mid`, which
  the filter no longer has, so ngspice ignores those two at every corner.

### 4.11 Misses at X5

At X5 (run B3) the bias bench's stand-in pin is at 0.862 V against 0.8 V (section 4.5)
and the lane slope is 8.0 mV/ps against 10 mV/ps (section 4.6). The dead zone, which
missed at X5 by 7.25 ps before the helper's new ramps (run B), passes there at +52.7 /
-49.9 ps.

## 5 Runs

The runs of this note are given in the following table.

| run | command | commit |
|---|---|---|
| XR | `make crossings` (`python3 benches/crossings.py --dir runs/crossings --jobs 2`), 52.1 minutes | 365ddb6 |
| XT | `python3 benches/crossings.py --table runs/crossings/results.json` | XR's record, checks of this commit |
| D1-D6 | `benches/div_tb.sp` at X1 through spicerun's render and run, with drive and leg set by `crossings.on_lines` and `with_legs`, by a script in the run folder | 365ddb6 |
| Q1-Q4 | `benches/quad_tb.sp` at X3 likewise, Q4 over 12 ns | 365ddb6 |
| DS1 | `python3 benches/spicerun.py benches/sspd_tb.sp --corner ss --temp -40 --param coil_q=12 --dir runs/diag/sspd_x1_10u` | 892b3bd |
| DS2 | `python3 benches/spicerun.py benches/sspd_tb.sp --corner ss --dir runs/diag/sspd_ss` | 892b3bd |
| DS3 | DS1's and XR's X1 netlists with an operating point alone: whole, without one block at a time, the detector alone, and with `.nodeset` at the ss solution, by hand | 892b3bd, 365ddb6 |
| DS4 | XR's X1 sspd netlist, a `uic` transient to 40 ns, then `.nodeset` at its last point, by hand (10 µA and 6.46 µA legs) | 365ddb6 |
| LT | `python3 benches/spicerun.py benches/lpf_tb.sp --corner tt`, as committed and with the sweep to 10 GHz | efc113a |
| BP | `vco.bias_deck` at X2 and X3 through `spicerun.run`, with every pin voltage printed, by hand | d7537cc |
| T1 | X5 model bench alone, `crossings.main(['--crossings', 'X5', '--only', 'model', '--dir', 'runs/trial_x5', '--jobs', '1'])` with MODEL_OPTIONS set to `--jobs 1` (the landed model bench has no `--full`), in a folder `X5` | 4f78681 with the crossings code of 7ea7ec4 before its lower-case folders |
| T2 | T1 again in a folder `x5` (3.4 minutes) | 4f78681 with the crossings code of 7ea7ec4 |
| T3 | `python3 benches/crossings.py --crossings X5 --only model --dir runs/trial_full --jobs 1` (5.0 minutes) | 41da1bb |
| L | `python3 benches/crossings.py --crossings X1,X5 --only lock --dir runs/loop --jobs 2` (the model and lock benches, 16.1 minutes) | 2789533 |
| B | `python3 benches/crossings.py --crossings X5 --only vco,start,standby,bias,lpf,hold,sspd,pump,pfd,div_fmax,div_fmin,quad --dir runs/x5 --jobs 2` (6.0 minutes) | 8611d97 |
| B2 | `python3 benches/crossings.py --crossings X5 --only lpf --dir runs/x5_lpf --jobs 1` | f935580 |
| DL1 | run L's X1 deck `fit_0p450.sp` by hand with `.options method=trap` (default solver, operating point iterations on) | 2789533 |
| DL2 | the same with `.options method=trap klu` | 2789533 |
| DL3 | the same as committed with `uic` on its `.tran` line | 2789533 |
| DL4 | the same as committed with en_sspd at 0 V and 0.2 ns of transient (6.6 s) | 2789533 |
| DS5 | `python3 benches/crossings.py --crossings X1 --only sspd --dir runs/diag/x1_sspd --jobs 1` (vco, bias and sspd benches at X1) | f935580 |
| L2 | `python3 benches/crossings.py --crossings X1,X5 --only lock --dir runs/loop2 --jobs 2` (14.7 minutes) | 16dc5c6 |
| B3 | `python3 benches/crossings.py --crossings X5 --only vco,start,standby,bias,lpf,hold,sspd,pump,pfd,div_fmax,div_fmin,quad --dir runs/x5b --jobs 2` (6.2 minutes) | 16dc5c6 |
| DL5 | run L2's X1 deck `fit_0p450.sp` by hand with en_sspd at 0 V and 0.2 ns of transient (7.6 s) | 16dc5c6 |

The wall time of each bench in run XR, with two simulations at a time on a shared machine,
is given in the following table (minutes, X1 / X2 / X3 / X4).

| bench | minutes |
|---|---|
| vco (bands 0 and 31, divider chirp) | 3.6 / 3.4 / 2.7 / 2.6 |
| vco_start | 7.9 / 6.7 / 14.2 / 10.5 |
| standby | 2.8 / 2.3 / 2.7 / 2.5 |
| sspd_tb | 4.4 / 2.8 / 3.0 / 3.2 |
| pfd_tb | 2.8 / 3.3 / 2.9 / 2.6 |
| div_tb, each of two | 1.1-1.2 |
| quad_tb | 0.6-0.7 |
| bias_tb, lpf_tb, hold_tb, sspd_pump_tb | 0.1, 0.2-0.3, 0.4, 0.5 |

## 6 Not run

- The block benches at X1-X4 on the flat reference: their tables in sections 3.1 to 3.11
  are from before it, and only the detector and oscillator benches at X1 (run DS5) were
  run on it.
- The lock bench at X1, which has no operating point (section 4.10).
- The loop at X2, X3 and X4, and the spur and noise benches at any crossing.
- All 32 bands (the overlap row): only bands 0 and 31 were run.
- The drawn quad_div in the block benches (it is in the loop benches), and any mismatch.
