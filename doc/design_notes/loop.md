# Design notes: phase-domain model, fits and loop bandwidth

These are the failures met in building the model (`model/`), its block fits and the
`model` bench, and in setting the loop's bandwidth, each with its cause, its fix and the
run that showed it. Fit figures come from the schematic; loop figures come from the model.

## 1 A sampling switch made the model slow

The first deck held the detector's output on a capacitor behind an ngspice `sw` switch,
opened at each reference edge. A 30 µs cold lock took 1.13 million time points.

- Cause: the switch cuts the time step at every change of its control, and the hold node's
  1 ps time constant then kept the step short.
- Fix: the pump reads the detector through the pulse, with no held node. The excess phase
  moves by the offset frequency times about 0.4 ns between the edge and the middle of the
  pulse, so the result stays within 0.03 ps of the exact per-cycle equations
  (`loop.cycle_response`) after a 2 ps step (`tests/test_model.py`). The oscillator model
  places a time point either side of each pulse edge (`$bound_step`), so the trapezoidal
  rule integrates every pulse over its own width.
- Run: the deck with the stand-in logic, 30 µs at tt, in the run folder (by hand).

## 2 Digital sources ignored rows near t = 0

The logic stayed in reset for the whole run.

- Cause: `d_source` queues each row 0.1 ns ahead of its time; a row at 1 fs was queued
  before t = 0 and the source never advanced.
- Fix: changes within 1 ns of t = 0 join the first row of the file.
- Run: a two-row `d_source` deck, by hand.

## 3 Band changes inside one transient spoiled the tank fit

With every band and vtune point in one transient, the tank model missed the measured
points by 9 MHz, and the amplitude read 0.28-0.71 V where the settled values are
0.53-0.62 V.

- Cause: a band change moves the amplitude loop's reference (bits 3 and 4 add legs) and
  the bank plates' bias, which settle over several nanoseconds.
- Fix: each band is its own run from the kicked start (3 ns), then stepped up in vtune
  (0.6 ns settle, 1 ns window). The misfit is 1.7 MHz at tt.
- Run: `fits.fit_vco` at tt, by hand.

## 4 The tank polynomial's slope wiggled

Fitted to six vtune points of band 16 by a fifth-degree polynomial, the tank model read
the frequencies within 2 MHz, but its slope ran 198, 19 and 84 MHz/V at 0.24, 0.35 and
0.475 V, where the measured chords are about 50, 55 and 70 MHz/V. The bandwidth at a lock
point near 0.24 V came out 4.4 MHz instead of about 1.5 MHz.

- Cause: a polynomial through as many points as it has coefficients follows them exactly
  and swings between them.
- Fix: eleven vtune points on band 16, 0.07 V apart, and a sixth-degree least-squares
  fit. The fit also reports its largest slope error against the measured chords
  (`vco_kvco_misfit_mhz_per_v`).
- Run: `fits.fit_vco` at tt, by hand, and `benches/model.py --corner tt` with the stand-in logic.

## 5 C2 counted on varactor gates that are not there

The filter's fit with both cores' varactors on vtune gave C2 = 1.80 pF at the pump node,
not the 3.3 pF (C1/15) that the filter was drawn for.

- Cause: C2 was sized for 1-2 pF of varactor gates, a hand estimate. The cores' four
  varactors are 1.8 µm x 0.5 µm and add about 0.1 pF.
- Fix: C2 is two 1.6 pF plates; the fit now gives 3.41 pF, C1/15.
- Run: `fits.fit_lpf` at tt, by hand.

## 6 A second transient in one deck restarted the oscillator swinging

Running every band as a further `tran` in one deck gave amplitudes of 0.8-1 V in every
band after the first.

- Cause: the later transients did not start from the unstable balanced point of the
  first operating point.
- Fix: one deck a band.
- Run: `fits.fit_vco` at tt, by hand.

## 7 The detector fit took three minutes

With the filter and the bias block as transistors beside the detector and pump, the
phase sweep took 3.1 minutes at tt.

- Cause: 110 static devices evaluated at every 2.5 ps step.
- Fix: the pump's output into a source at the lock voltage (a pulse moves the filter's
  node by millivolts, and the charge is read from the source), each block's ib from a
  source at the bias block's own leg current at the corner (`fits.fit_bias`), seven phase
  points instead of eleven, and a 4 ps step (the gain moved by 0.04 % from 2.5 ps). It
  takes 0.7 minutes.
- Run: `fits.fit_sspd` at tt, by hand.

## 8 A node name used twice

The amplitude of the oscillator model decayed to zero with en high.

- Cause: the model's internal amplitude node and the logic's address bit 1 were both
  named `a1`.
- Fix: the logic's address and data nodes are `adr*` and `wdt*`.
- Run: the deck started in lock, by hand.

## 9 Bandwidth below the row at ss and ff with the first varactor

With the first varactor the crossover at the picked band's lock point was 4.37-4.58 MHz
at tt, 2.65-5.54 MHz at ss and 1.98-3.70 MHz at ff, against 3.25-6.75 MHz. The phase
margin fell to 48.9° at ff, 250 MHz.

- Cause: the slope of the tank at the lock point. The search leaves the lock point below
  0.6 V, where the first varactor's slope runs from about 50 MHz/V at 0.3 V to 220 MHz/V
  at 0.6 V (band 16 at tt); at ff, 250 MHz, the lock point fell at 0.526 V and 92 MHz/V.
  The rest of the loop gain (detector gain, Gm tau_p and R) spreads less: their product is
  4.49e6, 4.94e6 and 3.72e6 mV/ps fC/V Ohm at tt, ss and ff.
- Fix: the flattened varactor (local Kvco within 15 % over 0.4-0.8 V) comes from the
  oscillator's branch; Gm tau_p is then set for the crossover.
- Run: `signoff sim signoff/sumloc.toml model --corner C` for C = tt, ss, ff (commits
  6599464 and a3a05fa), the figures printed in each run's command log.

## 10 With the flattened varactor the crossover sat low

After the flattened varactor (three staggered sections, merged from the oscillator's
branch) the slope at the lock points was 177-190 MHz/V, but the crossover was 3.83-4.03
MHz at tt, and the loop's equations over every lock point from 0.35 to 0.62 V gave
3.21-3.75 MHz at ff, 0.04 MHz from the row's 3.25 MHz.

- Cause: Gm tau_p (106 fC/V at tt) was set for the first varactor's steep slope above
  0.6 V, and ff has the least loop gain of the three corners (detector gain, Gm tau_p and
  R multiply to 3.74e6 against 4.49e6 at tt and 4.82e6 at ss).
- Fix: note 11.
- Run: `benches/model.py --corner tt` and `fits.fit_*` at ss and ff, by hand at commit
  5fb662c; the equations by `benches/model.py`'s `loop_parameters` over those fits.

## 11 Pulse width set for the centre of the row

The spread of the loop gain over the corners (ss/ff 1.3) and over the lock points (1.1)
leaves room in a row of 2.08; the crossover was centred on the row's geometric middle
(4.7 MHz) by Gm tau_p, through the pulse and not through the pump, whose degeneration
sets its linear range.

- Cause: as note 10.
- Fix: the pulser's capacitor in `sspd` from 40 to 63 fF: the pulse from 459 to 619 ps and
  Gm tau_p from 106 to 144 fC/V at tt. The pulse still ends 1 ns after the edge at ss
  (776 ps from 253 ps), inside the hold phase.
- Run: `signoff sim signoff/sumloc.toml model --corner C` at commit 9412034, and
  `benches/model.py --corner tt` and `--corner ss` by hand for the factors below.

The factors of the crossover at each corner are given in the following table (schematic
fits, model crossover at the picked band's lock point, references 247, 250 and 253 MHz).

| corner | tank amplitude (V) | detector gain (mV/ps) | Gm tau_p (fC/V) | R (kOhm) | Kvco at lock (MHz/V) | crossover (MHz) | margin (deg) |
|---|---|---|---|---|---|---|---|
| tt | 0.586 | -16.1 | 144 | 2.65 | 177-190 | 5.02-5.36 | 61.7-61.9 |
| ss | 0.495 | -12.4 | 170 | 3.08 | 173-186 | 5.02-5.35 | 60.4-60.9 |
| ff | 0.644 | -17.0 | 129 | 2.37 | 180-194 | 4.51-4.81 | 61.2-61.5 |

Gm tau_p tracks the rppd and MIM corners through the pulser's RC and the pump's rppd
degeneration, so with R it moves the loop gain up at ss, where the amplitude and the
detector gain fall, and down at ff.

## 12 Start fit too short for the slower wake

- Cause: the 2 pF on the oscillator's reference mirror gate (XCPG), added to stop the
  wake's overshoot at ff, slows the start from standby to about 130-210 ns; the start fit
  ran 120 ns, so at ss its frequency never settled inside the run and the model bench
  stopped with "start_times: the frequency does not settle".
- Fix: the start fit runs 260 ns. At ss it then reads 140 ns to 90 % amplitude and 128 ns to
  1 MHz of the final frequency (320 ns by hand, `fits.fit_start("ss", ..., 12.2)`, 4.5
  minutes on one core).
- Run: `signoff sim signoff/sumloc.toml model --corner ss` on the merged design, which
  failed with the 120 ns run.

## 13 The model bench took too long for CI

Each point of the model bench spent about 10 minutes in the fits at ss, and the ss point
about 13.5 minutes in all, where CI allows 30 minutes for every bench on eight cores.

- Cause: the start fit ran 260 ns of both cores at a 6 ps step, and most of its cost is
  the settled swing. The oscillator starts from the solver's own noise, about 1e-12 V,
  100-120 ns after en (the seed has died away by 10 ns), and the 90 % point follows within
  15-20 ns, but the swing then creeps up with a time constant of about 27 ns, which the
  260 ns run waited out to read the final amplitude. The hold fit ran 100 µs at steps of
  20 ns, and the relock run spent 60 % of its points in the 25 µs of lock before standby,
  where the pump's pulse edges set the step.
- Fix:
  - The start run stops 60 ns after pa first passes vdd + 0.1 V (ngspice `stop when`),
    and the settled amplitude is the asymptote of an exponential fitted to the peaks from
    25 ns after they first reach half their largest value (`fits.settled_amplitude`). Run
    on the 260 ns records cut at that point, it gives 131.8 ns at tt and 138.1 ns at ss
    for the 90 % time, against 130.8 and 138.6 ns from the whole records; a 40 ns tail
    was 3-10 ns off, so 60 ns is kept.
  - The hold run takes steps up to 500 ns with time points every 10 ns for 300 ns around
    the reconnection: its four figures move by at most 5 µV. Without those points the
    step at reconnection moved by 0.1 mV.
  - The filter's preset run takes steps up to 20 ns (settling resistances within 0.12 %,
    taps within 2 µV), the FLL run up to 15 ps (skews within 0.8 ps, dead-zone edges
    within 0.8 ps, charges within 4 fC but one point on the steep edge at ss, 10 fC).
  - The relock run enters standby 4 µs after the lock flag of the 250 MHz cold lock,
    which the cold points run anyway and the 125 °C points run for this alone, in place
    of a fixed 50 µs. The check that the loop is locked when standby begins stays.
- Not changed: the start fit's step (at 12 ps the final frequency read 7.919 GHz against
  7.750 GHz at 6 ps, at 20 ps the 90 % time read 128.5 ns against 138.6 ns, and neither
  ran more than 30 % faster, because ngspice cut the step to converge), the oscillator
  fit's windows (0.5 ns windows moved the slope of band 16 by up to 13 MHz/V near 0.65 V)
  and step (5 ps moved the tank model by up to 15 MHz), and the detector fit.
- Run: `fits.parameters` by hand at tt and ss before (commit 4ee75c3) and after, and
  `signoff sim signoff/sumloc.toml model --corner C -j 2` for C = tt, ss, ff at commit
  9d5f462.

The fits' minutes by fit are given in the following table (ss, the slowest point, which
runs both the cold locks and the relock). Before is the model bench at ss on the merged
design (commit 4ee75c3), after is `signoff sim signoff/sumloc.toml model --corner ss -j 2`
at commit 9d5f462, both on a machine loaded with other runs.

| fit | before (min) | after (min) |
|---|---|---|
| vco | 1.88 | 1.78 |
| start | 4.14 | 2.57 |
| hold | 0.93 | 0.14 |
| sspd | 0.80 | 0.92 |
| fll | 0.78 | 0.48 |
| lpf | 0.39 | 0.28 |
| bias | 0.01 | 0.01 |
| all fits | 8.93 | 6.18 |
| model runs | 3.57 | 2.19 |
| bench | about 12.5 | 8.37 |

The fitted parameters that moved are given in the following table (`fits.parameters` by
hand before and after; every other parameter is unchanged to its last printed digit).

| parameter | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| start_amp_ns | 130.80 | 131.82 | 138.57 | 138.05 |
| start_df_mhz | 145.36 | 144.18 | 223.29 | 223.59 |
| start_final_amp_v | 0.5985 | 0.6002 | 0.4998 | 0.4987 |
| start_freq_ns | 168 | 138 | 126 | 136 |
| fll_dz_up_ps | 57.18 | 57.34 | 46.99 | 46.90 |
| fll_dz_dn_ps | 54.01 | 54.78 | 60.88 | 61.14 |
| fll_i_up_ma | 2.762 | 2.766 | 2.410 | 2.412 |
| fll_i_dn_ma | 1.855 | 1.850 | 1.761 | 1.759 |
| hold_step_mv | -0.231 | -0.226 | 1.289 | 1.290 |
| hold_offset_mv | -1.567 | -1.568 | -3.005 | -3.007 |
| lpf_rtap01_ohm | 2898 | 2895 | 3551 | 3549 |

start_freq_ns is now taken against the frequency 60 ns after the start, not at 260 ns,
and the model does not read it. At ff and 125 °C, where the swing settles at about 1 V,
the 260 ns run reads 85.37 ns to 90 %, 1.0266 V and 154.4 MHz for start_df_mhz, and the
short run 85.37 ns, 1.0259 V and 151.2 MHz (5.76 against 1.79 minutes). The model's figures with the fits before and after agree:
at tt the cold locks read 19.805, 19.566 and 19.337 µs before and 19.805, 19.570 and
19.337 µs after, with the same bandwidths, and at ss 25.283, 19.542 and 19.309 µs before
and 25.262, 19.538 and 19.309 µs after, again with the same bandwidths.
The relock at ss reads 0.354 µs with the fits and the 50 µs wait before, 0.382 µs with
the fits after and the 50 µs wait, 0.362 µs with the fits before and standby 4 µs after
the lock flag (at 25.88 µs), and 0.393 µs with both after, against the row's 2 µs. The
relock run took 1.74 minutes with the 50 µs wait and 0.83 minutes with the shorter one
(`scenario.run` by hand, one core).

## 14 Figures of the model bench on the final code

The model bench's figures are given in the following table (model fitted to the
schematic, `signoff sim signoff/sumloc.toml model --corner C -j 2` at commit 9d5f462, C =
tt, ss, ff, each also running its 125 °C point; minutes on one core each, on a loaded
machine). The ss point and its 125 °C point are the same run twice.

| point | cold_lock_us 247 / 250 / 253 MHz | bw_mhz 247 / 250 / 253 MHz | relock_us | fits (min) | bench (min) |
|---|---|---|---|---|---|
| tt, 27 °C | 19.805 / 19.570 / 19.337 | 5.033 / 5.179 / 5.346 | | 5.63 | 6.55 |
| tt, 125 °C | | | 0.217 | 5.88 | 6.85 |
| ss, 125 °C | 25.262 / 19.538 / 19.309 | 5.013 / 5.291 / 5.341 | 0.393 | 6.18 | 8.37 |
| ss, 125 °C (temp point) | 25.262 / 19.538 / 19.309 | 5.013 / 5.291 / 5.341 | 0.393 | 6.13 | 8.36 |
| ff, -40 °C | 19.955 / 19.574 / 19.349 | 4.503 / 4.804 / 4.641 | | 5.23 | 6.40 |
| ff, 125 °C | | | 0.240 | 4.96 | 6.23 |

The targets of 5 minutes of fits a point and 8 minutes of bench at ss are not met: the
fits take 4.96-6.18 minutes and the ss bench 8.37 minutes. The start fit (1.79-2.57
minutes) is the largest part, and about half of it is the 55-120 ns before the oscillator
starts, run at the 6 ps step. A coarser step over the whole run moved the start time by
10 ns at 20 ps (note 13), and a coarser step for that quiet part alone was not tried.

The cold lock plot at tt (`doc/plots/model_lock_tt.png`) is remade on these fits by
`python3 benches/model.py --corner tt --plot doc/plots/model_lock_tt.png` (by hand at
commit 9d5f462): lock from 19.7 µs at 250 MHz in band 12.

## 15 The preset ladder drew 0.1 mW whenever the filter was on

With en high and hold low the filter drew 104 µW at tt (84.2 µW at ss, 128 µW at ff),
against the plan's 10 µW.

- Cause: the window comparators took their 0.3 V and 0.9 V taps from the preset ladder (24
  units of about 0.6 kΩ), so that ladder ran whenever the window was on. It needs its low
  resistance only to charge C1 to a preset, which the logic applies at calibration and
  handoff alone.
- Fix: the preset ladder's third top switch turns on with any preset bit (pnor) instead of
  with the window, so the ladder is off with preset 00. The comparators get a ladder of
  their own, four rppd units of about 0.3 MΩ (1 µA) switched with the window. The two
  middle units are one 1154 µm resistor, because a node between two of them left a
  singular matrix in the hold operating point at ff. With the preset ladder off its taps
  sit at vss, so the NMOS preset switches saw their channels at vss with 0.6 V across them:
  the leakage holding vtune at 0.6 V rose from 2.94 to 7.08 nA at ss. Their middle series
  devices now turn on with pon (a preset and not hold) instead of hold_b, so two devices
  are off in series without a preset, as they already were in hold (4.22 nA at ss).
- Run: `python3 benches/spicerun.py benches/lpf_tb.sp --corner C` and `benches/hold_tb.sp`
  for C = tt, ss, ff at commit a586b40 (before: commit c081a7a, the bench's AC sweep
  taken to 10 GHz, because the ripple pole now lies above 1 GHz and the -3 dB read failed
  at every corner).

The filter's figures before and after are given in the following table (schematic,
lpf_tb and hold_tb, 100 µs hold at vtune 0.6 V).

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| power, en high, hold low (µW) | 103.7 | 4.27 | 84.2 | 4.15 | 127.9 | 5.16 |
| power in hold (µW) | 4.41 | 4.41 | 3.32 | 3.32 | 5.08 | 5.08 |
| window trip, low (V) | 0.2993 | 0.2988 | 0.2824 | 0.2837 | 0.3163 | 0.3143 |
| window trip, high (V) | 0.8998 | 0.8984 | 0.8519 | 0.8532 | 0.9482 | 0.9437 |
| preset 01 / 11 / 10 (V) | 0.2525 / 0.9622 / 0.6060 | unchanged | 0.2398 / 0.9125 / 0.5751 | unchanged | 0.2653 / 1.0118 / 0.6374 | unchanged |
| C1 less the tap 1 µs after 01 / 11 / 10 (mV) | 0.02 / -1.10 / 1.01 | -0.16 / -1.13 / 0.96 | 0.54 / -6.14 / 3.10 | 0.75 / -6.13 / 3.09 | 0.00 / -0.12 / 0.21 | 0.01 / -0.09 / 0.28 |
| leakage holding vtune at 0.6 V (nA) | 1.15 | 1.31 | 2.94 | 4.22 | 0.41 | 0.48 |
| crossover with the bench's loop gain (MHz) | 4.92 | 4.91 | 5.46 | 5.44 | 4.56 | 4.56 |
| C1 droop over the hold (mV) | 1.90 | 1.87 | 1.15 | 1.13 | 2.63 | 2.48 |
| vtune step at reconnection (mV) | 0.39 | 0.25 | 1.69 | 1.61 | -1.15 | -1.02 |
| vtune after less before (mV) | -0.05 | -0.22 | -0.67 | -0.78 | 0.11 | 0.10 |

The window taps now sit within 1 mV of 1/4 and 3/4 of vdd at every corner, where the old
taps were 0.3-0.4 % high at ff, so the trips moved by at most 4.5 mV (high trip at ff).
The new taps settle through about 0.2 MΩ when hold falls, which was not simulated.
The model bench on the new filter (`signoff sim signoff/sumloc.toml model --corner tt`
at commit c33ad85, model fitted to the schematic) reads cold locks of 19.809 / 19.574 /
19.341 µs and crossovers of 5.096 / 5.263 / 5.420 MHz at 247 / 250 / 253 MHz, and a
relock of 0.197 µs at tt and 125 °C. Its filter fit reads the trips at 0.2985 and 0.8985
V and the preset taps at 0.2526 / 0.9620 / 0.6060 V.

## 16 Crossover over the row at ss and -40 °C

With the flat reference the model's at-point at ss and -40 °C read 6.75-6.79 MHz at 247
and 253 MHz, against 6.75 MHz, while ff and 125 °C read down to 3.69 MHz.

- Cause: at ss and -40 °C the tank swings 0.51 V near 8 GHz (0.43 V at 125 °C), and the
  bands that the calibration may pick there lock at 0.29-0.34 V, where Kvco is 207 MHz/V.
- Fix: the pulser's capacitor from 63 to 58 fF (w = l = 6.25 µm), which moves every
  crossover down by about 4 %: 5.67-6.50 MHz at ss and -40 °C and 3.51-5.51 MHz at ff
  and 125 °C.
- Run: `signoff sim signoff/sumloc.toml model --corner C --at temp=-40,125` at 0bc3544
  and at 1445376 (datasheet, run MT2).

## 17 A silent loop when the logic's program was not found

A model run in a folder with capitals printed no lock and exited 0: ngspice lowercases
the path in d_cosim's sim_args, Icarus could not open its program and only said so in the
loop's log, and the logic's outputs stayed at rest.

- Fix: the loop's log check fails a run on "Unable to open", with a test.
- Run: `benches/crossings.py` at X5 (crossings notes) and `tests/test_model.py`.
