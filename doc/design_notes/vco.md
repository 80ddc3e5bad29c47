# Oscillator design notes

The dual-core class-C oscillator (`ip/coil.sp`, `ip/vco_core.sp`, `ip/vco.sp`) keeps the
first loop's pair, amplitude loop and bank. Its varactor was rebuilt as three sections with
staggered C-V steps, so that the local Kvco is flat over vtune 0.4-0.8 V, and core B
carries a load dummy. Every figure here comes from the schematic (hand-written SPICE on the
kit's PSP models, estimated wire loads, the coil a model with estimated values) and names
its run. Runs under `runs/` are not committed; those marked "scratch" used decks written in
the run folder. No phase noise or jitter was simulated.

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

The fixed MIM is 60 fF differential, which centres the range between the ss top and the
ff bottom with the real loads (section 3).

## 2. Load dummy

The first harmonic of each load's input current on the oscillating tank (band 13 at tt,
band 8 at ss, band 20 at ff, vtune 0.6 V, scratch runs in `runs/scratch/yload`) is listed
below, per side.

| load | tt | ss | ff |
|---|---|---|---|
| sspd buffer | 26.7 fF, -63 uS | 26.9 fF, -56 uS | 26.4 fF, -67 uS |
| div_cml | 11.6 fF, +44 uS | 11.8 fF, +48 uS | 11.3 fF, +41 uS |
| quad_div | 29.3 fF, +209 uS | 29.9 fF, +213 uS | 28.8 fF, +197 uS |

Core A carries 38.3 fF a side and core B 29.3 fF, 9.0 fF apart within 0.2 fF at every
corner, so `vco.sp` pads pb and nb with 9 fF of cap_cmim each. The two cores' frequencies
agree within 20 kHz in every point of the vco bench (`core_split_mhz`). The loss differs by
about 0.23 mS a side, which the coupling resistors share.

## 3. Results

The vco bench gave the figures below on the final core (commit 2a82598): at tt through
signoff (`signoff sim signoff/sumloc.toml vco --corner tt`), at ss and ff by hand
(`python3 benches/vco.py --corner C`, run folders `runs/vco/last_<corner>`). Range and
overlap are judged at the window comparators' trip voltages, which the bench measures
first at the same corner. The bias legs are the bias block's own at the corner, measured
by the bench (10.1 uA at tt, 12.2 uA at ss, 9.2 uA at ff).

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| trip voltages (V) | 0.299 / 0.899 | 0.283 / 0.851 | 0.317 / 0.949 | |
| fmin_ghz (band 31, low trip) | 7.4265 | 7.2306 | 7.6368 | <= 7.85 |
| fmax_ghz (band 0, high trip) | 8.5178 | 8.3507 | 8.6899 | >= 8.15 |
| overlap_mhz (bands 30/31) | 62.5 | 50.7 | 76.6 | >= 1 |
| band step (MHz) | 26.0-39.7 | 27.2-41.7 | 24.4-39.4 | |
| stress_v | 1.502 | 1.408 | 1.606 | <= 1.65 |
| worst pair | na-vss, band 8 | na-vss, band 0 | pa-vss, band 25 | |
| amplitude, differential peak (V) | 0.555-0.612 | 0.414-0.543 | 0.624-0.700 | |
| div_margin_ghz | >= 2.10 | 1.15 | >= 2.07 | >= 0 |
| bench minutes, one core | 9.7 | 10.0 | 10.5 | 12 |

The bank is monotonic at every corner, and the smallest overlap stays above 50 MHz. The ff
bottom has 213 MHz of margin and the ss top 201 MHz. A divider figure marked >= is a lower
bound, since the chirp ended (fmax + 2.2 GHz) before a miscount. At ss /32 and /64 count
exactly to 9.505 GHz. The stress is always a tank node against vss, that is vdd plus the
single-ended peak.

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
Its loads are the lumped equivalents of section 2 (38 fF on core A, 29 fF and 4.8 kOhm on
core B) and its legs ideal 10 uA. The table below is for band 11, vtune 0.6 V, commit
2a82598 (`python3 benches/vco_start.py --corner C --band 11 --vt 0.6 --tstop-ns 300`, 400 at
ss, run folders `runs/vco_start/tt2`, `ss2` and `ff_cpg2`).

| corner | 90 % amplitude (ns after en) | frequency within 1 MHz (ns) | amplitude (V) | wake stress (V) | standby current (uA) |
|---|---|---|---|---|---|
| tt | 133 | 166 | 0.578 | 1.485 | 0.0072 |
| ss | 167 | 206 | 0.436 | 1.355 | 0.068 |
| ff | 104 | 128 | 0.698 | 1.605 | 0.0042 |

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
   steps through 0-31 inside the transient, each band held for a settle and a 2 ns window.
   The first band starts from a preset integrator and a 25 ps kick and settles 6 ns;
4. div64 driven by a chirp with core A's amplitude at fmax, from fmax - 0.3 GHz up by
   2.5 GHz over 80 ns, through the two cores' tank impedance from the coil model; each
   /32 and /64 period must span exactly 32 or 64 input cycles.

A band step settles 0.5 ns, plus 0.4 ns for each bank bit that turns off, because its
plates rise through their 20 kOhm. A step that switches a reference leg (b3, b4) settles
4 ns. Against runs that settled 14 ns (scratch, `runs/scratch/settle`, tt band 4 at
0.899 V) the windows read within 0.4 MHz and 0.3 % of amplitude. The time step is at most
2.5 ps, which reads frequency 0.13 % low (10 MHz at 8 GHz) against 0.5 ps (tt, band 13,
0.6 V, scratch). The error is common to neighbouring bands, so it cancels in the overlap.

Stress is taken over every pair of terminals of every MOS below the `vco` instance, which
the bench reads from the netlist itself. `tests/test_vco_bench.py` holds known answers for
the trips, ranges and overlaps, the MOS pairs and the stress, the band schedule, the Kvco
flatness and the divider count. The plot `doc/plots/vco_tuning_tt.png` is made by
`benches/vco_plot.py` from a hand run of the bench (command in the plot's title).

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

## 7. Not done, or open

- The wake stress is not in the vco bench (a wake takes 100-170 ns to settle, several
  minutes a corner); `benches/vco_start.py` prints it as a hand run (section 4).
- The specification's crossings were not run. The amplitude loop follows the bias leg,
  and the bias block gives 16.6 uA at its fast-MOS, hot, 1.14 V crossing (`bias_tb`),
  so the stress must be checked there.
- No mismatch between the cores beyond the dummy; no Monte Carlo.
- No phase noise was simulated. By estimate the 40 kOhm bias resistors of the AC-coupled
  sections put their thermal noise on the section gates up to about 90 MHz (40 kOhm
  against about 45 fF); the noise bench must include them.
- The loads behind the tank's own loads (the TSPC chain on div_cml, the pre-buffers on
  quad_div) are estimated capacitors in the bench.
