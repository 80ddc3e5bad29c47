# Oscillator design notes

The dual-core class-C oscillator (`ip/coil.sp`, `ip/vco_core.sp`, `ip/vco.sp`) keeps the
first loop's pair, amplitude loop and bank. Its varactor was rebuilt as three sections with
staggered C-V steps, so that the local Kvco is flat over vtune 0.4-0.8 V, and core A
carries a load dummy. Every figure here comes from the schematic (hand-written SPICE on the
kit's PSP models, estimated wire loads, the coil a model with estimated values) and names
its run, except that sections 2 and 3 take quad_div from its drawn layout's extracted
netlist where they say so. Runs under `runs/` are not committed, and those marked
"scratch" used decks written in the run folder. No phase noise or jitter was simulated.

## 1. Varactor

Each section is an inversion-mode `sg13_lv_nmos` (rfmode=1) with source and drain on vtune,
so its capacitance falls as vtune rises. A section's step lies where vtune is about its gate
bias less Vth, and the tank swing smears it over about +-0.25 V. The top section's gate is
on the tank (dc vdd), which places its step as high as any passive bias can. The other two
are AC-coupled through cap_cmim and biased through 40 kOhm rppd from taps of a 150 kOhm
ladder, which en switches off in standby.

The sections are listed in the table below (per side of each core).

| section | device | gate bias | coupling | step near vtune (tt) |
|---|---|---|---|---|
| top | 1.8 um x 0.3 um, 2 fingers | tank, vdd | none | 0.75 V |
| upper | 2.0 um x 0.2 um, 2 fingers | 0.72 vdd (0.865 V at tt) | 35 fF | 0.45 V |
| lower | 2.4 um x 0.2 um, 2 fingers | 0.60 vdd (0.711 V at tt) | 43 fF | 0.3 V |

The top section uses L = 0.3 um because its Vth is about 40 mV lower than at 0.2 um in this
kit (AC C-V tables at 8 GHz, scratch runs in `runs/scratch/cv`), which moves the step up by
0.05 V. The AC-coupled sections use 0.2 um for Q (about 13 at the middle of the step
against 6 at 0.3 um and 3 at the first loop's 0.5 um). The widths and taps were fitted to
the measured slope profile of each section type (single core, one section at a time,
`runs/scratch/basis`), because a table of single-finger devices overstated the multi-finger
sections' swing by about a quarter.

The fixed MIM is 5.6 um square (about 48 fF differential), which centres the range between
the ss top and the ff bottom with the real loads (section 3).

## 2. Loads and the dummy

The quadrature divider loads core B more than the detector buffer and the /2 load core A,
so core A carries a dummy that makes up the difference in both capacitance and loss. The
dummy copies the divider's clock input. On each side a 7.2 um cap_cmim feeds a gate node
that carries a 16 um x 0.18 um `sg13_lv_nmos` gate (source and drain on vss) and is held
near threshold from ib_a through a 3.5 kOhm rppd. A 1 um x 2.3 um rsil (about 25 Ohm)
lies in series with the MIM. Core B carries no pad. The dummy is matched to the drawn
divider, which the product and the configured benches use.

`benches/yload.py` (`make yload`) measures each load on the oscillating tank. It runs the
dual core with the vco bench's loads and the bias block's legs at one corner, band and
vtune, with a 0 V source ahead of each load's input and of the dummy. After 10 ns from the
preset and kick it divides the first harmonic of each current by that of its tank node
over the whole cycles of the next 2 ns. Each admittance is given as C and G in parallel,
a side, the mean of the two sides. `tests/test_yload.py` holds its known answers.

The figures at the band nearest 8 GHz, vtune 0.6 V, are listed below (commit 86efa40 with
the extracted netlist of the drawn quad_div at its resized sizes, commit 46e1bf3, the
commands of `make yload`, run folders `runs/yload/<corner>`).

| load, a side | tt, band 13 | ss, band 8 | ff, band 20 |
|---|---|---|---|
| sspd buffer | 26.70 fF, -63.1 uS | 26.95 fF, -55.8 uS | 26.35 fF, -67.7 uS |
| div_cml | 11.61 fF, +45.1 uS | 11.72 fF, +50.0 uS | 11.35 fF, +42.9 uS |
| dummy | 22.90 fF, +184.2 uS | 23.43 fF, +191.5 uS | 22.31 fF, +181.7 uS |
| core A in all | 61.21 fF, +166.3 uS | 62.11 fF, +185.4 uS | 60.01 fF, +156.9 uS |
| quad_div, core B in all | 61.23 fF, +166.1 uS | 62.37 fF, +187.6 uS | 60.38 fF, +159.6 uS |
| core A less core B | -0.04 %, +0.09 % | -0.41 %, -1.18 % | -0.62 %, -1.68 % |
| frequency (GHz) | 8.017 | 8.046 | 7.967 |

The cores agree within 1 % in C at every corner and in G at tt. At ss and ff core A's
loss is 2.2 and 2.7 uS a side below core B's (1.2 % and 1.7 %), where the previous 9 fF pad
left 0.23 mS. The divider's loss rises 13 % at ss and falls 4 % at ff with its clock bias,
which its own leg sets, and the dummy's gate sees only the core's flat leg. The loss of
the rsil in series with the MIM rises at ss and falls at ff, and gives the dummy that
trend (section 6, item 14). Over the bands at tt the capacitance holds within 0.2 %, and
the loss within 4.2 %, because the divider's loss grows with frequency faster than the
dummy's (band 0 at 8.478 GHz reads +0.06 % and -3.63 %, band 31 at 7.489 GHz -0.18 % and
+4.15 %, run folders `runs/yload/tt_b0` and `tt_b31`).

The divider's schematic has 22 % more loss than the drawn divider at tt (203.2 against
166.1 uS a side) and 0.6 fF more capacitance, so against the schematic the same dummy
reads -1.0 % and -18.3 % at tt, -1.35 % and -23.1 % at ss, and -1.8 % and -16.0 % at ff
(`benches/yload.py` without `--quad-netlist`, run folders `runs/yload/<corner>_sch`,
section 6, item 16).

The benches with lumped loads (`vco_start.sp`, `vco_tune.sp`) take the tt column: 38 fF a
side on core A beside the dummy, and 61 fF with 6.0 kOhm to vdd a side on core B.

## 3. Results

The vco bench gave the figures below on commit 86efa40 with the drawn divider of section 2,
at every corner through signoff (`signoff sim signoff/sumloc.toml vco --corner tt,ss,ff`,
run folder `runs/final2/vco`). Range and overlap are judged at the window comparators'
trip voltages, which the bench measures first at the same corner.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| trip voltages (V) | 0.299 / 0.899 | 0.283 / 0.853 | 0.315 / 0.943 | |
| fmin_ghz (band 31, low trip) | 7.4342 | 7.2585 | 7.6200 | <= 7.85 |
| fmax_ghz (band 0, high trip) | 8.5302 | 8.4006 | 8.6628 | >= 8.15 |
| overlap_mhz (bands 30/31) | 62.4 | 53.3 | 73.3 | >= 1 |
| band step (MHz) | 25.9-39.7 | 27.6-42.3 | 24.3-37.9 | |
| stress_v | 1.5010 | 1.3674 | 1.6443 | <= 1.65 |
| worst pair, band | pb-vss, 8 | nb-vss, 0 | pb-vss, 25 | |
| amplitude, differential peak (V) | 0.551-0.606 | 0.353-0.460 | 0.686-0.771 | |
| core split (MHz) | 0.028 | 0.036 | 0.028 | |
| div_margin_ghz | >= 1.514 | >= 0.931 | >= 1.494 | >= 0 |
| bench minutes | 1.76 | 1.72 | 1.84 | |

The ss top has 251 MHz of margin and the ff bottom 230 MHz. Against the previous design
in the clean-clone runs, the amplitude is 0.3-0.9 % higher at tt and ff (0.546-0.603 V and
0.684-0.766 V in CI3), and the swing window at ss, 125 C reads 0.353-0.460 V against
0.360-0.464 V (CI3). The ff stress is 5.7 mV under its limit and 5.5 mV over the previous
1.6388 V (CI5).

The stress bench gave the figures below at both ends of the temperature range
(`signoff sim signoff/sumloc.toml stress --corner C --at temp=-40,125`, the same code and
divider, run folders `runs/final2/stress_<corner>`).

| corner | stress_v at -40 C | stress_v at 125 C | band of the largest | limit |
|---|---|---|---|---|
| tt | 1.4958 | 1.4939 | 8, 8 | <= 1.65 |
| ss | 1.3750 | 1.3694 | 0, 0 | <= 1.65 |
| ff | 1.6340 | 1.6320 | 24, 8 | <= 1.65 |

The Kvco and amplitude figures that follow are from earlier cores with the previous loads,
and were not rerun with the dummy.

The local Kvco (50 mV steps over vtune 0.4-0.8 V) in every band whose window range meets
7.904-8.096 GHz is given below (`benches/vco.py --bands ... --vtune 0.4,0.45,...,0.8
--no-divider`, run folders `runs/vco/flat_<corner>`, core of commit bb7fc4f, which differs only by the
2 pF on the mirror gate).

| corner | bands | chord Kvco (MHz/V) | largest local deviation from the chord |
|---|---|---|---|
| tt | 9-17 | 174.5-191.9 | 5.1 % (band 16) |
| ss | 4-11 | 169.8-186.5 | 9.0 % (band 8) |
| ff | 15-24 | 178.0-195.9 | 7.5 % (band 24) |

The first loop had 96 MHz/V over 0.25-0.6 V and 256-273 MHz/V just above 0.6 V at tt.

The differential amplitude of the band nearest 8 GHz at mid-window is listed below, at
the two trip voltages.

| corner | band | first loop (10 uA legs, 30 fF loads) | now, 10 uA legs | now, bias block legs |
|---|---|---|---|---|
| tt | 13 | 0.58 | 0.565-0.580 | 0.579-0.593 |
| ss | 8 | 0.45 | 0.445-0.462 | 0.512-0.529 |
| ff | 19 | 0.71 | 0.689-0.704 | 0.655-0.669 |

The amplitude loop holds the pair's current to a copy of the bias leg, and the bias block's
leg is 21 % higher at ss and 9 % lower at ff than at tt. With those legs the spread of the
amplitude near 8 GHz falls from 1.58 to 1.27 (ff over ss), which the first loop's ideal
10 uA legs did not show. The core itself was not changed for the spread (the 10 uA column
is within 3 % of the first loop), so the cost is nil. The 10 uA runs are
`benches/vco.py --bands B --leg-ua 10 --no-divider` (`runs/vco/amp10_<corner>`).

## 4. Start from standby

`benches/vco_start.py` wakes the dual core from standby (en, both legs and the ladder off,
integrators at vss) with vtune held, and a 20 aC seed in each tank standing for noise.
Its loads are the lumped equivalents of section 2 and its legs ideal 10 uA. The table
below is for band 11, vtune 0.6 V (`python3 benches/vco_start.py --corner C --band 11 --vt
0.6 --tstop-ns 300`, 400 at ss). Its rows are commit 2a82598 with the previous loads
(38 fF on core A, 29 fF, 4.8 kOhm and a 9 fF pad on core B, run folders
`runs/vco_start/tt2`, `ss2` and `ff_cpg2`) unless marked otherwise. The rows of commit
86efa40 carry the loads of section 2, core A's dummy and the 21 uA reference feed (run
folders `runs/final2/start_<corner>`).

| corner | 90 % amplitude (ns after en) | frequency within 1 MHz (ns) | amplitude (V) | wake stress (V) | standby current (uA) |
|---|---|---|---|---|---|
| tt | 133 | 166 | 0.578 | 1.485 | 0.0072 |
| ss | 167 | 206 | 0.436 | 1.355 | 0.068 |
| ff | 104 | 128 | 0.698 | 1.605 | 0.0042 |
| tt, commit 86efa40 | 136 | 166 | 0.583 | 1.488 | 0.0073 |
| ss, commit 86efa40 | 169 | 208 | 0.438 | 1.356 | 0.068 |
| ff, commit 86efa40 | 107 | 128 | 0.701 | 1.607 | 0.0043 |

The wake peaks at its steady stress at every corner. The 2 pF on the mirror gate, which
makes the reference ramp slow enough for that, cost about 60-85 ns of start time against
the first loop (49, 68 and 39 ns).

## 5. The vco bench

`benches/vco.py` runs at each corner:

1. the bias block's legs into their blocks' reference diodes (one operating point);
2. `lpf`'s window comparators, DC sweeps of the filter input up and down (the inner trips
   are kept);
3. the dual core with core A's detector buffer and div_cml, core B's quad_div (the blocks
   behind them are estimated loads), one transient for each trip voltage. The band code
   steps through 0-31 inside the transient, each band held for a settle and a 0.5 ns
   window. The first band starts from a preset integrator and a 25 ps kick and settles 6 ns;
4. div64 driven by a chirp with core A's amplitude at fmax, from fmax - 0.3 GHz up by
   1.9 GHz over 60.8 ns, through the two cores' tank impedance from the coil model. The
   first /32 and /64 period must span exactly 32 or 64 input cycles, and each later one
   the count of the one before within half a cycle.

A band step settles 0.75 ns, plus 0.6 ns for each bank bit that turns off, because its
plates rise through their 20 kOhm. A step that switches one reference leg (b3 or b4)
settles 4 ns, and the step from band 15 to 16, which switches both, 7 ns. The time step is
at most 2.5 ps, which reads frequency 0.13 % low (10 MHz at 8 GHz) against 0.5 ps (tt,
band 13, 0.6 V, scratch). The error is common to neighbouring bands, so it cancels in the
overlap.

The divider's counts under the chirp carry the rate times a period times the chain's
latency. At ss the /64 periods read 64.33 cycles at 8.4 GHz, rising to 64.50 at 9.30 GHz
as the latency grows, and then 87.2 at 9.51 GHz where the chain misses
(`runs/sig_ss`). A miss is a whole cycle, so each count is held to the one before it. The
rate is kept at 31.25 MHz/ns, since at 43.75 MHz/ns the first counts at ss already read
64.47.

Stress is taken over every pair of terminals of every MOS below the `vco` instance, which
the bench reads from the netlist itself. `tests/test_vco_bench.py` holds known answers for
the trips, ranges and overlaps, the MOS pairs and the stress, the band schedule, the
amplitude drift, the Kvco flatness and the divider count (with a latency that grows under
the chirp). The plot `doc/plots/vco_tuning_tt.png` is made by `benches/vco_plot.py` from a
hand run of the bench (command in the plot's title). It was made with the previous bench's
2 ns windows, and at tt the new schedule moves every band by less than 1 MHz (section 5.1),
so it was not remade.

### 5.1 Windows and settling

The windows and settles were sized from the records of the previous bench (2 ns windows,
0.5 ns settle plus 0.4 ns a bit off, 4 ns after a leg) at tt, run by
`signoff sim signoff/sumloc.toml vco --corner tt` on commit 4ee75c3 (`runs/base/tt_run`),
whose records cover every band step. Inside the settled last nanosecond of each window a
0.5 ns window reads the frequency within 0.13 MHz of the 1 ns reading (rms 0.03 MHz) at
both trips, so the measurement needs no more than four cycles. The settling after each
kind of step in those records is listed below (four-cycle averages of frequency and
peaks of amplitude, against the end of the 2 ns window, worst of both trips).

| step | bands | frequency within 0.3 MHz after (ns) | amplitude within 0.3 % after (ns) |
|---|---|---|---|
| one bit on | 1, 3, 5, ... | 1.40 | 1.25 |
| one bit on, one off | 2, 6, 10, ... | 1.75 | 2.15 |
| one bit on, two off | 4, 12, 20, 28 | 2.15 | 2.60 |
| one leg | 8, 24 | 3.45 | 4.85 |
| both legs | 16 | 4.95 | 5.20 |

The new windows lie over 0.75-1.25 ns, 1.35-1.85 ns and 1.95-2.45 ns after those steps,
where the frequency is settled to about 0.5 MHz, and 4.0-4.5 ns after a leg. Both legs
ring longer at ss. Hand runs of bands 15 and 16 with a 12 ns settle
(`runs/exp/P16_ss`, `P16_ff`, scratch bench settings) read band 16 at ss 5.4 MHz and 12 %
of amplitude low 4 ns after the step, and 0.4 MHz and 0.9 % low after 7 ns. At ff it
settles from above (+2.1 % at 4 ns). The first band relaxes from the preset with a time
constant of about 2.5 ns (band 0 at tt, `runs/exp/F0`): 0.67 % of amplitude low and
0.40 MHz high at 6 ns, within 0.05 % by 12 ns.

The schedule was compared with the previous bench on the same header and cells at tt, by
hand runs with the schedule's constants set (`runs/exp/E1`, `E2`, `--no-divider`). E1 is
the previous settles with 0.5 ns windows, and E2 the new settles with 4 ns after both legs.
Each band at each trip is compared below with the previous bench's reading.

| run | sweep (ns, per trip) | frequency, mean and worst (MHz) | amplitude (%) | stress (mV) | stress_v |
|---|---|---|---|---|---|
| previous bench | 102.4 | | | | 1.5021 |
| E1 | 54.4 | -0.62, -1.79 (band 4) | -1.25 to +0.54 | -3.6 to +1.5 | 1.5006 |
| E2 | 64.6 | -0.24, -1.10 (band 17) | -0.72 to +0.78 | -2.0 to +2.3 | 1.5007 |
| final | 67.6 | -0.12, +0.79 (band 16) | -0.67 to +0.53 | -2.0 to +1.5 | 1.5007 |

The amplitude error follows the dwell. Every reading is still on the loop's slow tail,
so the previous bench's own amplitudes were a few tenths of a percent low (drift of
0.3-1.0 % within each 2 ns window).

The figures at tt before and after are given below (both `signoff sim signoff/sumloc.toml
vco --corner tt`, schematic, run folders `runs/base/tt_run` and `runs/sig_tt`). The minutes
are wall-clock on one core of a machine with a load average of 6-8 on 8 cores. The E2
sweep deck took 5.96 to 7.35 minutes in three runs (one by hand, two through signoff on
commits 13c82c4 and 60e8f80), so the times hold to about 10 %.

| figure | before (commit 4ee75c3) | after (commit 3fcd7db) |
|---|---|---|
| trip voltages (V) | 0.2990 / 0.8990 | 0.2990 / 0.8990 |
| fmin_ghz (band 31, low trip) | 7.4265 | 7.4262 |
| fmax_ghz (band 0, high trip) | 8.5178 | 8.5178 |
| overlap_mhz (bands 30/31) | 62.51 | 62.21 |
| band step (MHz) | 25.96-39.73 | 25.85-39.46 |
| stress_v (na-vss, band 8, high trip) | 1.5021 | 1.5007 |
| amplitude, differential peak (V) | 0.5546-0.6115 | 0.5524-0.6085 |
| core split (MHz) | 0.001 | 0.006 |
| div_margin_ghz | >= 2.103 | >= 1.523 |
| sweep minutes | 12.95 | 7.41 |
| divider minutes | 1.60 | 1.29 |
| bench minutes | 14.66 | 8.79 |

The final row of the comparison above is the `runs/sig_tt` run. The divider figure is a
lower bound in both runs, which the shorter chirp lowers. In these two runs the bench takes
60 % of its previous time. The previous bench took 9.7 minutes at tt, 10.0 at ss and 10.5
at ff in earlier runs (commit 2a82598) at a lighter load. At 60 % that would be 5.8-6.3
minutes, an estimate that was not measured.

## 6. Design failures

1. **Model overstated Kvco by half.** The varactor sections were first sized from AC C-V
   tables of single-finger 1 um devices. A 3 um, 3-finger device swings 5.7 fF where three
   single fingers swing 7.5 fF (tt, 8 GHz), and the first design tuned 60 MHz in a
   small-signal transient against 93 MHz predicted. Fix: each section type's slope profile
   was measured in transient and the sizes fitted to those (`runs/scratch/basis`).
2. **The top of the window fell off at ss.** With the top section 3 um x 0.2 um on the
   tank and taps at 0.66 and 0.52 vdd, the local Kvco at ss fell to 103 MHz/V at
   0.75-0.8 V against a 120 MHz/V chord (-14.5 %, scratch `runs/scratch/sw/ss8`).
   Cause: the top step cannot sit above vdd less Vth, and ss lowers vdd to 1.14 V. A wider
   top section (4 um) did not help (-14.8 %, `ss8c`). Fix: the top section at L = 0.3 um,
   whose lower Vth moves the step 0.05 V up.
3. **Then the bottom fell off at ff.** With taps at 0.76 and 0.61 vdd, ff read -14.8 % at
   0.4-0.45 V (`ff20e`), and moving the lower tap up to 0.64 vdd made it -15.6 % (`ff20f`)
   because the middle rose with it. Fix: all three widths and both taps refitted on the
   measured profiles, less the previous design's residual (`runs/scratch/basis/comp3.py`),
   to 1.8/2.0/2.4 um and 0.72/0.60 vdd: within 8 % at tt, ss and ff (`tt13g`, `ss8g`,
   `ff20g`).
4. **Points after the first did not oscillate.** ngspice applied `.ic` only to the first
   transient after `alter`, so later points started from an unpreset integrator and read
   1 mV (`runs/scratch/sw/tt13`). Fix: `reset` before each transient of a session.
5. **Full copies of the other core's blocks as dummies doubled the tank load.** Frequency
   fell 5 % and the tt amplitude from 0.58 to 0.48 V, and a point took 15 s
   (`runs/vco/t1`). Fix: the measured difference, 9 fF a side, as a MIM in `vco.sp`.
6. **KLU was slower.** `option klu` took 9.6 s against 7.4 s for a 3 ns point and warned
   of a singular matrix at div_cml's tail (`runs/vco/t3`). It is not used.
7. **The kick, not the tank, set the amplitude in the window.** With a preset and kick
   before every point and 0.8-1 ns of settling, ff read 0.74-0.78 V and a stress of
   1.648 V (`runs/vco/full_ff`) where the steady amplitude is 0.64 V (20 ns run, scratch
   `runs/scratch/settle/long_ff.txt`). Presetting each point from the one before
   (integrator, tail, a scaled kick) still left +-5 % of ringing (`runs/vco/c_ff2`). The
   b3 leg was halved on the inflated reading and restored once it was found. Fix: the
   band steps inside one transient (section 5).
8. **A bank bit that turns off settles slowly.** With 0.5 ns after every band step, the
   steps from bands 3, 11, 19 and 27 read 7 MHz high at ss, so the steps alternated 25 and
   45 MHz (the first ss run of the final core, whose folder the rerun replaced). Fix: 0.4 ns
   more for each bit that turns off.
9. **The wake overshot at ff.** With the new varactor and loads the tank grows from noise
   more slowly, and the 20 ns reference ramp let the integrator reach 0.785 V against a
   final 0.721 V before the tank had grown. The amplitude peaked at 0.862 V against a
   steady 0.698 V and the wake stress read 1.685 V (`runs/vco_start/ff`, band 11, 0.6 V).
   Fix: 2 pF of cap_cmim on the mirror gate pg: 1.605 V (`runs/vco_start/ff_cpg2`).
10. **The divider's release edge was counted.** The first /64 edge after reset came 61
   input cycles after the chain's release, so ss reported a miscount at 8.16 GHz, below
   fmax (`runs/vco/f2_ss`). Fix: the first edge after the release is skipped, as
   `div_tb.sp` does. The same run shows the real limit, 9.3-9.5 GHz.

11. **A faster divider chirp read the chain's latency as a miscount.** With the chirp at
   43.75 MHz/ns (fmax - 0.5 GHz up by 2.1 GHz over 48 ns) the ss run read a /64 period
   of 64.53 cycles at 8.67 GHz and reported a margin of 0.318 GHz (`runs/first/sig_ss`).
   Cause: each count also gains the rate times a period times the latency, and every
   count was held to exactly 64. Fix: the rate is kept at 31.25 MHz/ns, and each count
   after the first is held to the one before it. That run then reads 1.234 GHz.
12. **Both legs switching rang past the window at ss.** With 4 ns after the step from
   band 15 to 16, the amplitude in band 16 rose 7.7-8.4 % within its 0.5 ns window at ss
   (`runs/second/sig_ss`). Fix: 7 ns after that step (section 5.1).
13. **The drift of a short window missed a peak.** The amplitude drift compared the
   peaks of va in the window's first and last quarter, and below 8 GHz a quarter of
   0.5 ns can hold no positive peak. Band 23 at ss printed 3.4 % (`runs/first/sig_ss`),
   where the peaks of |va| give under 1.4 % on a rerun of the same deck
   (`runs/second/sig_ss`). Fix: peaks of |va|.
14. **The dummy's loss ran against the divider's over corners.** The first dummy was a
   MIM, a gate and a 2.5 kOhm rppd to ib_a. Against the resized divider's schematic it
   matched at tt (-0.2 % in C, -0.1 % in G) but read -0.5 % and -16.1 % at ss and -0.9 %
   and +11.1 % at ff (`runs/yl/f2_<corner>`). Cause: the rppd's conductance falls at ss
   and rises at ff, while the divider's loss rises at ss and falls at ff with the bias of
   its own leg. Longer dummy gates (0.35-1.2 um) moved the ratio by 3 % at most
   (fixed-drive scratch runs, `runs/scratch/fx9_<corner>`). Fix: an rsil in series with
   the MIM, whose loss rises at ss and falls at ff. Against the same schematic a 55 Ohm
   rsil gave +0.8 % at ss and -2.5 % at ff (`runs/yl/g4_<corner>`).
15. **The added loss lowered the swing by 4.5-4.7 %.** Both cores now carry about 0.2 mS a
   side, and band 13 at tt fell from 0.570 to 0.544 V, band 8 at ss from 0.436 to 0.415 V
   and band 20 at ff from 0.706 to 0.674 V (yload runs of the previous design,
   `runs/yl/o_<corner>`, against `runs/yl/d2_<corner>` on a provisional divider). Fix: the
   reference diode's feed XMN1 from 4 to 4.2 um (21 uA). With the drawn divider, whose loss
   is lower, tt and ff end 0.3-0.9 % above the previous design and ss 0.9-1.9 % below
   (section 3).
16. **The drawn divider has less loss than its schematic.** The dummy sized on the resized
   schematic read +22.6 % in G at tt against the drawn divider (166.4 against 203.0 uS a
   side, printout `runs/yload_tt_drawn.out`, whose run folder was later replaced). Cause,
   in part: the drawn wiring (14 fF on each clock gate node among others). With a fixed
   drive at tt the schematic reads 61.8 fF and 191 uS, the schematic with the kit's
   post-layout device setting 50.8 fF and 191 uS, and the drawn divider 61.2 fF and
   157 uS (scratch runs `runs/scratch/pl1`, `pl0`, `plx`), so the device setting moves
   the capacitance only. The loss was not traced further. Fix: the dummy matched to the
   drawn divider (7.2 um MIM, 25 Ohm rsil, 3.5 kOhm rppd), since the product and the
   configured benches use it. The schematic divider now reads 16-23 % more loss than core
   A (section 2).

## 7. Not done, or open

- The wake stress is not in the vco bench (a wake takes 100-170 ns to settle, several
  minutes a corner); `benches/vco_start.py` prints it as a hand run (section 4).
- The specification's crossings were not run. The amplitude loop follows the bias leg,
  and the bias block gives 16.6 uA at its fast-MOS, hot, 1.14 V crossing (`bias_tb`),
  so the stress must be checked there. The 21 uA reference feed adds about 5 % of swing
  at every point, and the crossings were not rerun with it.
- No mismatch between the cores beyond the dummy; no Monte Carlo.
- The dummy is matched to the drawn divider of commit 46e1bf3. A divider drawn again needs
  `make yload` and, if the loads move, the dummy matched again. The drawn core's own
  wiring on the dummy is not in these figures.
- The noise bench classes the oscillator's devices by instance name and knows the
  previous pad (XDPB, XDNB) only, so it must class the XD devices as loads before it runs
  on this core. Its single-core deck (core A alone) has no dummy.
- The start fit of the model (`model/fits.py`, `fit_start`) lumps 40 fF on core A and
  30 fF on core B beside the vco subcircuit, which now holds core A's dummy. Its loads
  must become those of section 2 before its start times are used.
- No phase noise was simulated. By estimate the 40 kOhm bias resistors of the AC-coupled
  sections put their thermal noise on the section gates up to about 90 MHz (40 kOhm
  against about 45 fF); the noise bench must include them.
- The loads behind the tank's own loads (the TSPC chain on div_cml, the pre-buffers on
  quad_div) are estimated capacitors in the bench.
- The amplitude loop has a slow tail of about 2.5 ns (section 5.1), so the bench's
  amplitudes and stress are read some tenths of a percent below the fully settled
  values, before this change as after it.
- The step of 2.5 ps is 47 steps a cycle at the top band (8.5 GHz at tt, 8.7 GHz at ff),
  a little under the 50 that the frequency readings assume.
