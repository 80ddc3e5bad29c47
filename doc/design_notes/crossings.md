# Design notes: crossings

Each block's shortest bench is run once, outside CI, at the crossings X1-X5 of the
datasheet's section 6.5, and the model and lock benches at X1 and X5. `make crossings` runs
them through `benches/crossings.py`, two simulations at a time, and writes the figures with
their verdicts to `runs/crossings/results.md` and `results.json`. The figures and run
commands are in section 6.5 of the datasheet. None is jitter or phase noise.

## 1 div64 miscounts at X1 (mended)

In run XR (`make crossings` at 365ddb6) the vco bench's divider chirp stopped with two /32
edges, and div_tb failed its count at X1's fmax (8.345 GHz). Runs D1-D6 (div_tb at X1,
365ddb6) count right only with 0.375 V a side and a 10 µA leg. With the tank's 0.176 V a
side or the crossing's 6.4 µA leg they miscount, with both down to 8.0 GHz, where the
converter's output divides (1.25 V, duty cycle 0.61) and the first TSPC stage skips. Likely
cause: the 6.5 µA bias leg at -40 °C with worst-case rppd holds the tank at 0.35-0.41 V,
and the first stage fails on the converter's output at that drive. Fix: a pair with a PMOS
mirror load and two inverters, which slews rail to rail (dividers notes, section 8). At X1
it counts from 7.9 to 8.8 GHz (run DV2, 023e5dc). The crossings were not run again on it.

## 2 Schematic quad_div does not divide at X3

quad_tb at X3 stopped with a lane swing of 13.7 mV, with core B at the crossing's 0.736 V
and the crossing's 16 µA legs (run XR). Runs Q1-Q4 (365ddb6) give 0.07-0.14 mV with the ss
corner's 0.52 V clock and 99.8 mV with 0.736 V and 10 µA legs. Over 12 ns the divider's
swing falls from 0.133 V after the start kick to zero from 8 ns. Likely cause: the latches'
loop gain falls below one at ss, 125 °C with best-case (lower) rppd loads, and a larger
clock helps where a larger leg does not. The drawn divider, which every sumloc bench uses,
divides at X3 with 161.9 mV and 0.113 ps (32b016b). Latch loads of 5.8 µm divide with 193.7
mV but moved the tt mismatch bound from +2.37 to +2.41 ps and were not kept (clock chain
notes, section 19). Open as `crossing_x3_quad_div`.

## 3 Detector bench has no operating point at X1

sspd_tb finds no DC operating point at X1, with the crossing's legs and with 10 µA alike
(run DS1, 892b3bd), while it converges at ss (DS2). The detector alone converges only after
gmin and source stepping fail, and beside the pump not at all, nor with `.nodeset` at the
ss solution (DS3). A `uic` transient settles the followers at 0.305 V with 10 µA legs and
0.245 V with 6.46 µA, against the 0.38 V the sampler is designed for. A `.nodeset` at that
state converges with 10 µA and fails with 6.46 µA (DS4, 365ddb6). On the flat leg (9.68 µA)
it still fails (DS5, f935580). Likely cause: a badly conditioned bias point at -40 °C with
worst-case rppd, whose working level follows the leg (ngspice warns that the 40 kΩ
sink-gate resistors exceed their model's vmax). Which node fails was not isolated. Proposed
mend: start the analyses from a transient state and set the level from a reference that
does not follow the leg. Open as `crossing_x1_sspd`.

## 4 Lock bench has no operating point at X1

The lock bench stops at X1 on its first fit run (band 8 at 0.45 V): gmin and source
stepping fail, then the transient operating point (runs XL at 2789533 and XL2 at 16dc5c6).
The same deck fails with the default solver (DL1) and with KLU (DL2). A `uic` run finishes
but starts every node outside its `.ic` at zero, so it says nothing of the lock (DL3). With
en_sspd low the operating point converges (DL4 at 2789533, DL5 at 16dc5c6). In DS5 the vco
bench at X1 also stops on singular-matrix warnings in gmin stepping before its transient
operating point converges. Likely cause: the detector's operating point of section 3.
lock_phase, lock_count, lock_sign and model_agreement are therefore not judged at X1. Noted
in passing: the bench's `.ic` names `xip.xlpf.nr` and `xip.xlpf.mid`, which the filter no
longer has, so ngspice ignores them.

## 5 FLL dead zone (now met)

In run XR the dead zone's edges were +81.6 / -84.8 ps at X1, -62.55 ps on the DN side at X3
and +101.4 / -74.4 ps at X4, against T_vco/2 (62.5 ps). Likely cause: dz_pump's
current-ramp delay followed the bias leg (6.5-7.0 µA at X1 and X4) and the worst-case MIM,
so the zone widened where the leg was low. Fix: the ramps mirror the temperature-flat leg
and were widened, so every edge at the corners lies within 62.5 ps (datasheet section 4.6,
run PF2). At X5 the UP edge was 69.75 ps before the wider ramps (run XB, 8611d97) and is
now +52.69 / -49.88 ps (run XB3, 16dc5c6). X1-X4 were not run again.

## 6 Bias stand-in pin above 0.8 V at X2, X3 and X5

bias_tb's 0.6u/2u stand-in diode puts its pin at 0.8457 V at X2 and 0.94 V at X3 (run XR),
where that leg leaves saturation and the legs spread by 8.6 %, and at 0.8618 V at X5 (run
XB3). With the blocks' own receiving diodes of the vco bench's bias run (run BP, d7537cc)
the highest pin is 0.678 V at X2 and 0.814 V at X3. The latter is quad_div's 0.18 µm clock
reference, whose leg still carries 16.13 µA against 16.22-16.47 µA in the others. X5 was
not run with the real receivers. Proposed mend: load bias_tb's legs with the real receiving
diodes and judge the 0.8 V pin there. Open as `crossing_bias_pin`.

## 7 Loop bandwidth above 6.75 MHz at X1

The model at X1 crosses over at 7.176, 6.614 and 7.21 MHz at 247, 250 and 253 MHz, with
phase margins of 55.1-56.5° (run XL2, 16dc5c6). Run XL (2789533) gave 7.485 / 6.901 / 7.518
MHz and 54.4-55.9°. Against X5 the fitted filter R is 3.39 kΩ instead of 2.39 kΩ, the
pump's gm·τ 148 instead of 129 fC/V, and the cold locks settle at 0.34-0.47 V, where Kvco
is 186-206 instead of 161-183 MHz/V. Together they raise the loop gain by about 1.65 and
the crossover by 1.45. The pump's pulse delay (242 against 142 ps) takes phase at the
crossover. X1 differs from the ss corner's -40 °C point of loop_bandwidth_temp only in coil
Q (12 against 10), and that point reads 5.67-6.50 MHz in CI. Proposed mend: a pump charge
that falls as rppd rises, or a band choice nearer mid-vtune.

## 8 Loop at X5 on the beta multiplier's legs

Before the temperature-flat reference the model at X5 crossed over at 6.998, 8.035 and
8.381 MHz, all above the row, with a 17.1 µA leg, a tank of 0.97 V and a detector gain of
-28.9 mV/ps (run T3, 41da1bb). Likely cause: the detector's gain follows the tank's
amplitude, which followed the leg. Fix: the flat reference, on which X5 crosses over at
4.47-5.01 MHz with the tank at 0.71-0.73 V and a gain of -18.7 mV/ps (run XL2). Run XL
(2789533) gave 4.698-5.26 MHz there.

## 9 The model's logic lost in a folder with capitals

The model's cold and relock runs co-simulate the logic, whose compiled file ngspice passes
to Icarus through `sim_args`, and ngspice lowers that path's case. In folder `X5` (run T1,
4f78681 with the crossings code of 7ea7ec4) Icarus found no `ctl.vvp`, the logic stayed at
its initial state, and the bench still printed relock_us = 6, the span of a run that never
locked, with the error only in `loop_model.log`. In folder `x5` (run T2) the relock took
0.24 µs. Fix: the crossings run in lower-case folders and refuse a folder with capitals.
The model's ngspice run now also fails on a log line saying that it is unable to open a
file (9e54f05).

## 10 Benches

lpf_tb's AC sweep ended at 1 GHz while its ripple pole lies near 1.8 GHz, so its 3 dB
measure failed at every corner. With the sweep to 10 GHz it reads 1763 MHz at tt (lpf_tb at
tt, efc113a). The sweep now ends at 10 GHz (f935580, run B2 at X5). vco.py stops with an
exception when the /32 output has fewer than three edges in the chirp, so at X1 in run XR
it printed no div_margin_ghz, and the crossings kept its other figures and failed the
margin as missing. In the tables rebuilt from XR's record (`crossings.py --table`),
clk_ctrl is held to 16 ± 0.5 ns rather than ± 0.05 ns, because the standby figure is twice
the high time and so carries the duty cycle (15.93 ns at X3), while a missed or extra count
moves it by 4 ns or more.

## 11 Lane slope

The slope at the lane buffer gates is 5.7-6.8 mV/ps at X1, X2 and X4 (run XR) and 8.045
mV/ps at X5 (run XB3), below the plan's 10 mV/ps, as at the corners (`lane_slope`).
