# Loop filter and bias reference: design notes

Blocks `ip/lpf.sp` (loop filter, T-switch hold with a follower, presets, vtune window
comparators) and `ip/bias.sp` (self-biased beta-multiplier reference with 18 switched legs);
benches `benches/lpf_tb.sp`, `benches/hold_tb.sp`, `benches/bias_tb.sp`. They answer findings
R3, R4, R5 and R7 of the SUMLOC plan review.

Every figure below comes from the **schematic** (hand-written SPICE with estimated wire
loads, no layout, no extraction), simulated with ngspice 45 and the kit's PSP models. Each
table names its runs; the exact commands are listed under it. Runs at the three locked
corners use `benches/spicerun.py`; runs at the crossings (X1-X4, outside CI) use a script
kept in the run folder (`runs/lpf/tools/cross.py`, not committed) that renders the deck
exactly as `spicerun.py` does and writes the same header with the corner's fields replaced:

| crossing | MOS | temp | vdd | rppd, cmim |
|---|---|---|---|---|
| X1 slow and cold | ss | -40 C | 1.14 V | wcs |
| X2 fast and hot at low supply | ff | 125 C | 1.14 V | bcs |
| X3 passives against transistors | ss | 125 C | 1.14 V | bcs |
| X4 passives against transistors | ff | -40 C | 1.26 V | wcs |

Not run: mismatch (no Monte Carlo of the legs, the follower or the comparators), `.noise`
of the filter and follower, the comparators' response time, the filter inside a closed
loop with the real pumps and VCO, and any layout. The jitter and spur consequences of these
blocks are therefore not estimated here.

## Final values

| element | value | made of |
|---|---|---|
| R | 2.64 kOhm at tt (2.36-3.06 kOhm over tt/ss/ff; run L-*) | rppd w 2u l 19.6u (~2.58 kOhm at tt) plus the two T-switch gates |
| C1 | 50 pF drawn; 51.2 pF at the node at tt (run L-tt) | 6 cap_cmim 74.5u x 74.5u; the follower's input gates add ~1.2 pF |
| C2 | 1.6 pF drawn; 3.21 pF in all at `in` at tt (run L-tt) | cap_cmim 32.7u x 32.7u; the varactor gates (1.5 pF stand-in, through R3), pump junctions and wires make the rest |
| R3 (ripple) | ~0.5 kOhm | rppd w 1u l 1.66u, between `in` and `vtune` |
| ladder | 24 units of ~0.6 kOhm, 14.4 kOhm | six rppd segments 5:1:6:6:1:5, switched at the top |

C1 and C2 take ~34,400 um^2 of MIM (6 x 74.5u x 74.5u plus 32.7u x 32.7u).
C2 is sized for ~3.3 pF *including* 1-2 pF of varactor gates: below ~200 MHz they sit in
parallel with C2 through R3. With 3.33 pF drawn the total would be ~4.8 pF, the pole near
14.5 MHz and the phase margin ~57 deg (closed-form check, not simulated).

## lpf: impedance and model loop gain (schematic)

Kpd = 1.33e-5 A/rad, Kvco = 2 pi 150 MHz/V, no divider in the locked path. The lpf is biased
by the bias block; pump stand-ins (two off PMOS and two off NMOS, 4u/0.13u each) on `in`;
1.5 pF cap_cmim stand-in for the varactors on `vtune`; `vop` is vtune's DC level.

| run | r_kohm | c1_pf | c2_pf | fz_mhz | fp_mhz | f3_mhz | fc_mhz | pm_deg |
|---|---|---|---|---|---|---|---|---|
| L-tt | 2.64 | 51.2 | 3.21 | 1.18 | 20.0 | 202 | 4.94 | 61.3 |
| L-tt-0.3 | 2.63 | 51.2 | 3.21 | 1.18 | 20.0 | 202 | 4.93 | 61.3 |
| L-tt-0.9 | 2.65 | 51.2 | 3.21 | 1.17 | 19.9 | 203 | 4.96 | 61.3 |
| L-ss | 3.06 | 56.3 | 3.53 | 0.925 | 15.7 | 169 | 5.48 | 59.3 |
| L-ss-0.3 | 3.05 | 56.3 | 3.53 | 0.926 | 15.7 | 169 | 5.48 | 59.3 |
| L-ss-0.9 | 3.06 | 56.3 | 3.53 | 0.925 | 15.7 | 169 | 5.49 | 59.3 |
| L-ff | 2.37 | 46.3 | 2.89 | 1.45 | 24.7 | 245 | 4.58 | 60.8 |
| L-ff-0.3 | 2.36 | 46.3 | 2.89 | 1.46 | 24.8 | 245 | 4.58 | 60.8 |
| L-ff-0.9 | 2.37 | 46.3 | 2.89 | 1.45 | 24.7 | 245 | 4.59 | 60.8 |
| L-X1 | 3.38 | 56.2 | 3.54 | 0.839 | 14.2 | 170 | 5.90 | 57.3 |
| L-X2 | 2.42 | 46.3 | 2.89 | 1.42 | 24.1 | 244 | 4.67 | 61.1 |
| L-X3 | 2.55 | 46.3 | 2.90 | 1.35 | 22.9 | 245 | 4.86 | 61.4 |
| L-X4 | 2.86 | 56.3 | 3.53 | 0.989 | 16.8 | 170 | 5.21 | 60.2 |

Crossover 4.58-5.49 MHz at the locked corners (5.90 MHz at X1), phase margin >= 59.2 deg
(57.3 deg at X1); the T-switch moves R by < 1 % over vtune 0.3-0.9 V. The ripple pole f3 is
>= 169 MHz, 34 x the crossover. The known-answer network in the bench (fz 1.27324, fp
20.3720, fc 4.71816 MHz, pm 61.858 deg, f3 212.207 MHz) was read back within 0.05 % in
every run.

## lpf: window comparators, presets, power, leakage (schematic)

| run | tap_lo_v | th_lo_v | tap_hi_v | th_hi_v | p_on_uw | p_off_uw | p_hold_uw | leak_na | p01_v | p10_v | p11_v | p01_err_mv | p10_err_mv | p11_err_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| L-tt | 0.300 | 0.299 | 0.901 | 0.900 | 104 | 1.17 | 4.41 | 1.15 | 0.252 | 0.606 | 0.962 | 0.02 | 0.99 | -1.07 |
| L-ss | 0.284 | 0.282 | 0.853 | 0.852 | 84.2 | 1.31 | 3.32 | 2.94 | 0.240 | 0.575 | 0.913 | 0.54 | 3.08 | -6.05 |
| L-ff | 0.317 | 0.316 | 0.949 | 0.948 | 128 | 1.32 | 5.08 | 0.41 | 0.265 | 0.637 | 1.01 | -0.01 | 0.19 | -0.12 |
| L-X1 | 0.285 | 0.284 | 0.855 | 0.854 | 84.5 | 0.50 | 1.90 | 0.05 | 0.240 | 0.580 | 0.914 | -0.09 | 16.1 | -8.55 |
| L-X2 | 0.285 | 0.284 | 0.856 | 0.855 | 105 | 2.70 | 6.45 | 50.2 | 0.240 | 0.576 | 0.914 | 0.06 | 0.16 | -0.31 |
| L-X3 | 0.283 | 0.282 | 0.848 | 0.847 | 102 | 1.72 | 4.26 | 2.94 | 0.239 | 0.573 | 0.911 | 0.08 | 0.96 | -1.31 |
| L-X4 | 0.317 | 0.317 | 0.952 | 0.951 | 105 | 1.04 | 3.97 | 0.41 | 0.266 | 0.638 | 1.01 | 0.11 | 0.88 | -1.00 |

- Thresholds sit within 2 mV of their taps (static, DC sweep; no hysteresis is designed).
  With en = 0, and with en = 1 in hold, both outputs read <= 21 uV in every run;
  `p_hold_uw` (en = 1, hold = 1, the follower driving vtune against the 1 kOhm forcing) shows
  the ladder off in hold.
- Every level is a fixed fraction of vdd (ladder ratios): 0.25/0.3/0.6/0.9/0.95 V at 1.2 V
  become 0.24/0.28/0.57/0.85/0.90 V at 1.14 V and 0.26/0.32/0.63/0.95/1.00 V at 1.26 V. The
  window stays inside the preset ends at every supply; there is no absolute reference.
- Presets settle 50 pF (c1 less its tap, 1 us after selection, from the previous level or
  0 V) to within 6.1 mV at the locked corners; 16 mV for the 0.6 V tap at X1, where the
  mid-rail transmission gates are weakest.
- `p_on_uw` (en = 1) is ~0.1 mW, all but ~2 uW of it in the ladder, whose 14.4 kOhm is
  set by the 1 us settling of 50 pF (tap resistance <= 3.6 kOhm). The plan's 10 uW for the
  lpf is met only in standby: hold = 1 turns the window and the ladder off whatever en is,
  and the follower path then draws 3.5 uW at tt (below).
- `leak_na`: the DC current that holds vtune at 0.6 V with en = 1, hold = 0, i.e. what the
  pumps must supply in lock. At X2 it is 50 nA net: the off follower's NMOS output sinks
  ~0.1 uA from mid, the pump stand-ins source ~40 nA into `in` (failure 4 below).

Commands (a run label with `-0.3`/`-0.9` adds `--set vop=0.3`/`--set vop=0.9`):

```
L-tt  python3 benches/spicerun.py benches/lpf_tb.sp --corner tt --dir runs/lpf/lpf_tb.tt
L-ss  python3 benches/spicerun.py benches/lpf_tb.sp --corner ss --dir runs/lpf/lpf_tb.ss
L-ff  python3 benches/spicerun.py benches/lpf_tb.sp --corner ff --dir runs/lpf/lpf_tb.ff
L-X1  python3 runs/lpf/tools/cross.py benches/lpf_tb.sp --proc ss --temp -40 --vdd 1.14 --res wcs --cap wcs --dir runs/lpf/cross/lpf_tb.X1
L-X2  python3 runs/lpf/tools/cross.py benches/lpf_tb.sp --proc ff --temp 125 --vdd 1.14 --res bcs --cap bcs --dir runs/lpf/cross/lpf_tb.X2
L-X3  python3 runs/lpf/tools/cross.py benches/lpf_tb.sp --proc ss --temp 125 --vdd 1.14 --res bcs --cap bcs --dir runs/lpf/cross/lpf_tb.X3
L-X4  python3 runs/lpf/tools/cross.py benches/lpf_tb.sp --proc ff --temp -40 --vdd 1.26 --res wcs --cap wcs --dir runs/lpf/cross/lpf_tb.X4
```

## Hold over 100 us and reconnection (R3; schematic)

The whole hold path: bias (lpf leg on), lpf with no preset and en high (`-en0`: en low;
hold turns the window off either way), pump stand-ins on
`in` (two off PMOS, two off NMOS, 4u/0.13u each: one pair for the SSPD pump, one for the FLL
pump), two MOS varactor stand-ins (sg13_lv_nmos rfmode=1, 20u/2u, 10 fingers, gate on
vtune, source/drain on the tank node at vdd). C1 and vtune start at v0 (default 0.6 V);
hold rises at t = 0 and falls at 100 us through 1 kOhm with 1 ns edges; vtune is read
200 ns after reconnection. Kvco taken: 150 MHz/V. `total_mv` (vtune after reconnection less
vtune before hold) is the droop including the reconnection step, the figure the relock
sees; `step_mv` is the step relative to the held vtune, which the follower's error sets.

| run | droop_mv | c1_entry_mv | c1_leak_mv | vtune_droop_mv | step_mv | step_mhz | total_mv | total_mhz | offset_mv | p_lpf_uw | p_bias_uw |
|---|---|---|---|---|---|---|---|---|---|---|---|
| H-ss | 1.13 | 1.21 | -0.08 | -2.37 | 1.73 | 0.26 | -0.64 | -0.10 | -3.51 | 3.82 | 30.4 |
| H-ss-0.3 | 1.82 | 1.66 | 0.16 | 7.29 | -6.23 | -0.93 | 1.07 | 0.16 | 5.47 | 3.71 | 30.4 |
| H-ss-0.9 | 1.04 | 1.39 | -0.35 | -10.3 | 8.75 | 1.31 | -1.57 | -0.24 | -11.4 | 2.80 | 30.4 |
| H-ss-en0 | 1.13 | 1.21 | -0.08 | -2.37 | 1.72 | 0.26 | -0.65 | -0.10 | -3.51 | 3.82 | 30.4 |
| H-tt | 1.89 | 1.84 | 0.05 | -0.45 | 0.40 | 0.06 | -0.05 | -0.01 | -2.34 | 3.54 | 27.0 |
| H-tt-0.3 | 1.96 | 1.84 | 0.12 | 6.32 | -5.25 | -0.79 | 1.07 | 0.16 | 4.36 | 3.40 | 27.0 |
| H-tt-0.9 | 1.77 | 1.80 | -0.03 | -4.16 | 3.20 | 0.48 | -0.96 | -0.15 | -5.94 | 2.65 | 27.0 |
| H-tt-en0 | 1.86 | 1.80 | 0.05 | -0.48 | 0.39 | 0.06 | -0.09 | -0.01 | -2.34 | 3.54 | 27.0 |
| H-ff | 2.54 | 2.41 | 0.13 | 1.17 | -0.78 | -0.12 | 0.39 | 0.06 | -1.37 | 3.97 | 26.5 |
| H-X1-0.3 | 1.75 | 1.73 | 0.02 | 4.91 | -3.96 | -0.59 | 0.95 | 0.14 | 3.16 | 1.40 | 16.7 |
| H-X1-0.6 | 0.63 | 0.62 | 0.01 | -1.90 | 1.06 | 0.16 | -0.84 | -0.13 | -2.53 | 1.47 | 16.7 |
| H-X1-0.9 | 1.09 | 1.07 | 0.02 | -4.16 | 3.09 | 0.46 | -1.07 | -0.16 | -5.25 | 0.98 | 16.7 |
| H-X2-0.3 | 2.96 | 2.03 | 0.93 | 9.77 | -7.59 | -1.14 | 2.19 | 0.33 | 6.77 | 6.85 | 41.0 |
| H-X2-0.6 | 2.43 | 2.34 | 0.09 | -1.16 | 0.98 | 0.15 | -0.18 | -0.03 | -3.62 | 7.03 | 41.0 |
| H-X2-0.9 | -1.29 | 2.46 | -3.75 | -14.8 | 9.49 | 1.42 | -5.34 | -0.80 | -13.6 | 5.80 | 41.0 |
| H-X3-0.3 | 2.28 | 2.09 | 0.20 | 7.65 | -6.37 | -0.96 | 1.27 | 0.19 | 5.36 | 4.84 | 40.2 |
| H-X3-0.6 | 1.43 | 1.51 | -0.09 | -1.90 | 1.18 | 0.18 | -0.72 | -0.11 | -3.33 | 5.02 | 40.2 |
| H-X3-0.9 | 1.20 | 1.64 | -0.44 | -10.7 | 8.85 | 1.33 | -1.87 | -0.28 | -11.9 | 3.64 | 40.2 |
| H-X4-0.3 | 1.96 | 1.73 | 0.23 | 5.83 | -4.62 | -0.69 | 1.22 | 0.18 | 3.88 | 2.99 | 20.3 |
| H-X4-0.6 | 2.14 | 2.04 | 0.10 | 0.68 | -0.32 | -0.05 | 0.37 | 0.06 | -1.45 | 3.11 | 20.3 |
| H-X4-0.9 | 1.92 | 1.94 | -0.02 | -3.75 | 2.99 | 0.45 | -0.76 | -0.11 | -5.67 | 2.77 | 20.3 |

- Budget 16 mV (4 MHz) for the droop including the reconnection step: `total_mv` is at most
  1.6 mV at the locked corners over vtune 0.3-0.9 V and 5.3 mV at X2, 0.9 V. Read the
  stricter way, |droop_mv| + |step_mv| is at most 9.8 mV (ss, 0.9 V) at the locked corners
  and 10.8 mV (X2, 0.9 V) at the crossings.
- The droop of C1 is mostly the kick of the switch edges at hold entry (`c1_entry_mv`,
  0.6-2.5 mV), undone in part at reconnection; leakage over 100 us (`c1_leak_mv`) is below
  0.45 mV at the locked corners and 3.75 mV at X2, 0.9 V, where the follower's error puts
  13.6 mV on SWB's junctions.
- The follower's error (`offset_mv`) grows toward the window ends: +5.5/-11.4 mV at ss,
  +6.8/-13.6 mV at X2. It sets `step_mv` and `vtune_droop_mv` (the VCO is off in standby,
  so the held vtune itself is not seen) and SWB's junction bias.
- Standby power of this path at tt: bias 27.0 uW (core 14.8 uW plus the 10 uA lpf leg) and
  lpf 3.5 uW (the follower; budget 6 uW).

Commands (labels `-0.3`/`-0.6`/`-0.9` add `--set v0=0.3`/`0.6`/`0.9`, `-en0` adds
`--set hen=0`):

```
H-ss  python3 benches/spicerun.py benches/hold_tb.sp --corner ss --dir runs/lpf/hold_tb.ss
H-tt  python3 benches/spicerun.py benches/hold_tb.sp --corner tt --dir runs/lpf/hold_tb.tt
H-ff  python3 benches/spicerun.py benches/hold_tb.sp --corner ff --dir runs/lpf/hold_tb.ff
H-X1  python3 runs/lpf/tools/cross.py benches/hold_tb.sp --proc ss --temp -40 --vdd 1.14 --res wcs --cap wcs --dir runs/lpf/cross/hold_tb.X1 --set v0=V
H-X2  python3 runs/lpf/tools/cross.py benches/hold_tb.sp --proc ff --temp 125 --vdd 1.14 --res bcs --cap bcs --dir runs/lpf/cross/hold_tb.X2 --set v0=V
H-X3  python3 runs/lpf/tools/cross.py benches/hold_tb.sp --proc ss --temp 125 --vdd 1.14 --res bcs --cap bcs --dir runs/lpf/cross/hold_tb.X3 --set v0=V
H-X4  python3 runs/lpf/tools/cross.py benches/hold_tb.sp --proc ff --temp -40 --vdd 1.26 --res wcs --cap wcs --dir runs/lpf/cross/hold_tb.X4 --set v0=V
```

## bias: legs, standby, start-up (schematic)

Eighteen legs into stand-in NMOS diodes through 50 fF routes: 8u/1u on ib_vcoa and ib_c0i
(pin ~0.29 V), 0.6u/2u on ib_vcob and ib_c3q (pin 0.58-0.86 V), 2u/1u on the rest.
`p_standby_uw`: every enable low (core and start-up only). `tstart_us`: ib_lpf at 90 % of
its final value after a 0 V to vdd supply ramp of 10 us, enables ramping with the supply.

| run | ileg_mean_ua | ileg_min_ua | ileg_max_ua | ileg_spread_pct | vpin_min_v | vpin_max_v | p_standby_uw | ileg_off_na | p_on_uw | tstart_us |
|---|---|---|---|---|---|---|---|---|---|---|
| B-tt | 10.2 | 10.1 | 10.2 | 1.5 | 0.294 | 0.681 | 14.8 | 0.034 | 234 | 7.62 |
| B-ss | 12.3 | 12.0 | 12.4 | 3.1 | 0.298 | 0.860 | 16.3 | 2.31 | 269 | 7.69 |
| B-ff | 9.25 | 9.18 | 9.29 | 1.2 | 0.282 | 0.577 | 14.8 | 0.034 | 225 | 7.55 |
| B-X1 | 6.51 | 6.45 | 6.54 | 1.5 | 0.350 | 0.629 | 9.24 | 0.002 | 143 | 8.98 |
| B-X2 | 16.6 | 16.2 | 16.7 | 3.2 | 0.239 | 0.846 | 21.9 | 7.75 | 363 | 7.33 |
| B-X3 | 16.3 | 15.1 | 16.5 | 8.6 | 0.323 | 0.940 | 21.5 | 2.31 | 356 | 7.92 |
| B-X4 | 7.04 | 6.99 | 7.07 | 1.1 | 0.270 | 0.533 | 11.4 | 0.034 | 171 | 7.62 |

- Legs match within 1.2-3.1 % at the locked corners; the spread is the pin voltage
  (0.28-0.86 V) through the legs' output resistance, since every leg is the same device on
  the same gate line. Over corners the mean leg is 9.25-12.3 uA (-9 %/+21 % about tt); over
  the crossings 6.5-16.6 uA. The core is a constant-gm reference: its current tracks
  1/(mu Rs^2), so gm of a receiving device, and gm times an rppd load, hold steadier than
  the current.
- A receiving diode must keep its pin at or below ~0.8 V at the highest leg current: at
  X3 the 0.6u/2u stand-in pushes the pin to 0.94 V and that leg falls 8 % short.
- Standby (every enable low): 14.8 uW at tt, 16.3 uW at ss (core budget 30 uW).
- Start-up works from 1 us, 10 us and 200 us supply ramps at tt, ss and ff (tstart 2.1/7.6/152
  us at tt; 1.8/7.7/152 us at ss; 1.5/7.6/151 us at ff).

```
B-tt  python3 benches/spicerun.py benches/bias_tb.sp --corner tt --dir runs/lpf/bias_tb.tt
B-ss  python3 benches/spicerun.py benches/bias_tb.sp --corner ss --dir runs/lpf/bias_tb.ss
B-ff  python3 benches/spicerun.py benches/bias_tb.sp --corner ff --dir runs/lpf/bias_tb.ff
B-X1  python3 runs/lpf/tools/cross.py benches/bias_tb.sp --proc ss --temp -40 --vdd 1.14 --res wcs --cap wcs --dir runs/lpf/cross/bias_tb.X1
B-X2  python3 runs/lpf/tools/cross.py benches/bias_tb.sp --proc ff --temp 125 --vdd 1.14 --res bcs --cap bcs --dir runs/lpf/cross/bias_tb.X2
B-X3  python3 runs/lpf/tools/cross.py benches/bias_tb.sp --proc ss --temp 125 --vdd 1.14 --res bcs --cap bcs --dir runs/lpf/cross/bias_tb.X3
B-X4  python3 runs/lpf/tools/cross.py benches/bias_tb.sp --proc ff --temp -40 --vdd 1.26 --res wcs --cap wcs --dir runs/lpf/cross/bias_tb.X4
ramps python3 benches/spicerun.py benches/bias_tb.sp --corner C --dir runs/lpf/bias_tb.C.r --set tramp=1u   (and tramp=200u; C = tt, ss, ff)
```

## Measurement lines and their known answers

Each bench runs its reading lines over the product's nodes and over a reference with a known
answer, in one `foreach`, and prints an error line (which fails the run) on a miss:
lpf_tb (a) an ideal R-C1-C2 network with 30 MOhm across it and an ideal R3-Cv divider, (b)
ideal comparators of vtune at 0.4 V (falling) and 0.8 V (rising), (c) a ramp less a level;
hold_tb a PWL node falling 10 mV in 100 us and stepping +3 mV; bias_tb the spread lines on
9, 11, 10 and on 11, 9, 10, and the start-up lines on a ramp. Patched copies of the benches
(in the run folder) with a factor of 2 in the 5 MHz solve, the sign of the phase, a swapped
crossing edge, a swapped difference, the wrong read time, the old 1 kHz capacitance read,
or a missing reference source all failed.

## Interfaces for the neighbouring blocks

- `hold`: drives the PMOS gates of SWA and SWB (2 x 80u at min L) and the hold inverter;
  roughly 0.3 pF (hand estimate, not simulated). Presets are for hold = 0 only.
- `en` may stay high in standby, and may be the same signal as the bias's `en_lpf` (which
  must stay high in standby so the follower has its bias): hold = 1 turns the window
  comparators and the ladder off, their outputs low.
- `vtune` load expected: 1-2 pF of varactor gates, counted as part of C2.
- Leakage into the loop nodes in lock (`leak_na`, net of the pump stand-ins, the off
  follower and the off switches): 0.4-2.9 nA at the locked corners, 50 nA at X2 (run L-X2).
  The pumps correct it in lock; the follower holds it in standby.
- Device count: lpf 72 MOS, bias 38 MOS. Every one is evaluated in a closed-loop transient,
  on or off.

## Design failures met (cause, fix)

Each design failure of these blocks, with its cause and fix, is in
`docs/design-notes.md` under this group's heading.

## Open points

- lpf active power (~0.1 mW, the ladder) against the plan's 10 uW for the lpf; met in
  standby only. A weaker ladder trades against the 1 us preset settling.
- Mismatch runs of the legs, the follower and the comparators; `.noise` of R and of the
  follower; comparator delay; the filter in a closed loop with the real pumps.
- SWA's and SWB's PMOS sit in an n-well on mid. The well-to-substrate diode is not part of
  the MOS model, so its capacitance and leakage on mid are not in these runs; in hold the
  follower drives mid, so it does not reach C1, but it loads the follower.
