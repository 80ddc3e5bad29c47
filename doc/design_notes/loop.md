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
