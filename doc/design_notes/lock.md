# Design notes: lock bench

These are the failures met in building the lock bench in its two-run form, each with its
cause, its fix and the run that showed it. The bench is `benches/lock.py`. Its runs are on
the schematic, except run 1's oscillator and dividers and the model, which are
behavioural. Runs named "run folder" were made by hand with the bench's own functions and
are not committed.

## 1 The held voltage read the error at half its size

At tt, run 2 started with the tank's crossing 20.5 ps after the sampling instant while the
held-voltage form of the detector error read 9.9 ps, and the two kept a ratio of about 0.5
down to 3 ps. The first loop's `err_ps` came from the held form.

- Cause: the held form takes the arcsine of the held voltage over the peak at the
  sampler's input, which assumes a sample-and-hold of unit gain. The buffered sampler holds
  about half the input's slope (20 mV/ps against 38 mV/ps for a 0.75 V sine at 8 GHz).
- Fix: the bench reads the error in the timing form, the tank's rising crossing less the
  sampling instant. The held form stays in the cycle files for reference only.
- Run: `python3 benches/lock.py --corner tt` with the bench of commit cd7d197, run 2's
  cycle file (run folder).

## 2 A behavioural tank preset at full swing upset the first samples

The first cycle of run 1 put 40.8 fC into the filter at a 20.6 ps error, where the next
cycles and run 2 gave about 23 fC.

- Cause: the operating point was found with the tank at its instantaneous value, up to
  0.28 V a side off the supply, so the detector's coupling capacitors started charged to
  that offset and the first held samples carried it.
- Fix: the oscillator's amplitude starts at zero and grows with two 50 ps poles, so the
  operating point sees the tank at the supply and the tank is at full swing well before
  the first sampling instant at 1.3 ns.
- Run: run 1 alone at tt for four cycles, before and after the change (run folder).

## 3 Preset bands

Band 5 at ss put 8.002 GHz at vtune 0.45 V and band 16 at ff put the lock at 0.37 V, both
outside the fit's span, so no lock voltage was found.

- Cause: the presets came from the oscillator bench's range at its end bands, which does
  not fix the band whose lock point lies near mid-vtune.
- Fix: each corner's preset is the band that the bench's own fit puts nearest mid-vtune,
  and the bench prints both ends' frequencies when the lock falls outside them.
- Run: `python3 benches/lock.py --corner ss` and `--corner ff` (run folders).

## 4 The loop's zero lies 8 ps late at ss

At ss the loop settled with the tank's crossing 6.5 ps after the sampling instant, and its
charge a cycle crossed zero at 7.8 ps. Measured from the sampling instant, `err_ps` read
7.1 ps, almost all of it this offset, four of twelve cycles of run 2 counted as a wrong
sign although their charge pulled towards the loop's own zero, and the start lay 12.7 ps
from that zero instead of 20 ps.

- Cause: the sampler's aperture and the pulse lag the reference's 50 % point by an amount
  that grows at the slow corner, and the start was aimed with the tt detector zero of
  `benches/sspd_tb.sp` (0.59 ps) at every corner.
- Fix: errors are taken against run 1's balance point, the crossing at which a straight
  line through its charge a cycle against its error (within 10 ps of the sampling
  instant) passes zero. The starts are aimed with the model's detector and pump fit at
  the corner (section 6).
- Run: `python3 benches/lock.py --corner ss`, band 6, on the circuits before the model's
  and the oscillator's changes (run folder).

## 5 A lock voltage 3.5 mV high made run 2 settle early

At tt, run 2 started at 0.6182 V settled about 2 ps further in eleven cycles than the same
start at 0.6147 V, and ended 19 % away from the model.

- Cause: the lock voltage came from a quadratic through three points 0.3 V apart, one of
  them at the straight-line estimate 0.574 V. The varactor's slope rises through the span,
  so the quadratic put the lock 3.5 mV high, about 0.9 MHz fast, and the start's phase
  then ran ahead by about 0.45 ps a cycle on top of the loop's own correction.
- Fix: a fourth point goes where the first three put the lock, and the lock voltage
  comes from the quadratic through the three points nearest it.
- Run: `python3 benches/lock.py --corner tt`, two runs on the pre-merge circuits (run
  folders), against the four-point fit of an earlier run at 0.6147 V.

## 6 The detector fit's zero lies 3.4 ps from the loop's balance

With the detector and pump of the model's branch at 6599464, `fits.fit_sspd` put the
charge's zero at -2.27 ps at tt, while run 1 balanced at 1.62 ps and run 2 at 1.14 ps.

- Cause: not found. The fit slides the oscillator 10 ps a cycle, 20 MHz off 32 times the
  reference, while the loop holds it nearly still; any lag of the held sample or of the
  pump's reading then shows as a shift of the zero. The zero also moved from 3.86 to
  -2.23 ps at tt with the amplitude and vtune of the end point handed to it (0.45 or
  0.75 V), and lay at 0.98 ps with their mean, against run 1's balance at 1.44 ps.
- Fix: in the bench, the fit's zero only aims the starts, so both starts lie within a few
  picoseconds of 20 ps from the balance; every judged figure is taken against run 1's
  balance, and each run prints its start against it.
- Run: `python3 benches/lock.py --corner tt` after merging the model's branch at
  6599464 (run folder).

## 7 The model and the transistor run locked at different vtune

At ff the model locked band 17 at 0.532 V and run 2 at 0.585 V, and the model's step
response fell 28 % behind run 2's in twelve cycles (19 % at tt, with the lock voltage of
section 5).

- Cause: the trapezoidal rule at a fixed 2.5 ps step runs an 8 GHz resonance slow by
  x / tan x, x = pi f h, that is 10.5 MHz. The whole IP at tt, band 11, vtune 0.6 gave
  7.99627 GHz at 2.5 ps and 8.00424 GHz at 1.25 ps, the 7.9 MHz that the rule predicts.
  The model's tank is fitted with that error taken out, so it locks some 40 mV lower,
  where its slope is smaller.
- Fix: the model is compared with run 2 on the tank that run 2's step integrates, every
  1/f^2 term of its fit scaled by (tan x / x)^2, so both start at the same vtune. Run 1's
  oscillator is fitted from runs at the same step, so it shares run 2's lock voltage.
- Run: whole IP with the pumps off at tt, band 11, vtune 0.6, 9 ns at each step (run
  folder); `python3 benches/lock.py --corner ff`, band 17, on the circuits before the
  model's and the oscillator's changes (run folder).

## 8 Run 2 did not reach its balance in twelve cycles

With the flattened varactor (Kvco 190 MHz/V at the tt lock point against 265 before) run 2
fell from 23.8 to 10.0 ps in twelve cycles, so no cycle lay within 10 ps of the sampling
instant and its own balance could not be fitted. The bench stopped with an error.

- Cause: the loop is slower with the smaller slope, and the charge a cycle is far from a
  straight line at 10-24 ps (0.85 fC/ps there against 1.7 fC/ps near the balance), so a
  balance extrapolated from run 2's cycles would be wrong by several picoseconds.
- Fix: run 2's error, its charge sign and the model's step are taken against run 1's
  balance. Run 1 settles through its balance within its thirty cycles, with the same
  detector, pump and filter on transistors. Before the oscillator's change the two
  runs' balances differed by 0.5 ps at tt, 0.1 ps at ss and 1.6 ps at ff.
- Run: `signoff sim signoff/sumloc.toml lock --corner tt` with the bench of commit
  6caa9e7.

## 9 Run 2 at ss runs 0.8 MHz fast of the fit

At ss the model's step response ended 4.5 ps behind run 2's after eleven cycles, 22.8 % of
the step against the row's 20 %, while run 1 followed the model within 0.9 ps. Over run 2
the whole IP's oscillator ran 0.8-1.2 MHz faster than the fit of the same IP put it at the
same mean vtune; at tt the difference was -0.2 MHz.

- Cause: not settled. The fit runs with both pumps off and reads the frequency 4-9 ns
  after the start; run 2 has the sampling pump on (its bias leg, its pulses on the
  filter) and runs to 50 ns while the amplitude still grows at 125 C (0.504 to 0.518 V).
  At 0.8 MHz the start's phase runs ahead by 0.4 ps a cycle, about the gap to the model.
- Fix: none yet. The bench prints the figure as measured, and the row is missed at ss.
- Run: `signoff sim signoff/sumloc.toml lock --corner ss` on commit d52af75; the
  frequency against vtune was read from that run's `run2.txt` and fit files.

## 10 Results at the three corners

The bench's figures on the merged circuits (flattened varactor, the model's detector and
filter changes) are in the following table, each from `signoff sim signoff/sumloc.toml
lock --corner C` on two cores. Run 1 is the settling run (behavioural oscillator and
dividers, every other loop block on the schematic), run 2 the whole IP on the schematic
started in lock; the model is the phase-domain loop fitted at the corner.

| figure | run | tt | ss | ff |
|---|---|---|---|---|
| preset band, lock voltage (V) | fit | 13, 0.6023 | 8, 0.6199 | 19, 0.5639 |
| Kvco at the lock (MHz/V) | fit | 189.8 | 185.1 | 192.5 |
| start against run 1's balance (ps) | run 1 / run 2 | 19.43 / 19.47 | 19.88 / 19.90 | 19.05 / 19.10 |
| err_ps, rms of the last 20 of 30 cycles (ps) | run 1 | 3.267 | 3.564 | 3.358 |
| slips | run 1 / run 2 | 0 / 0 | 0 / 0 | 0 / 0 |
| wrong_sign, of 12 cycles | run 2 | 0 | 0 | 0 |
| power_mw | run 2 | 30.085 | 28.173 | 32.082 |
| agree_pct | model against run 2 | 6.64 | 22.76 (missed) | 9.33 |
| minutes: fits, run 1, run 2, bench | | 5.5, 11.0, 9.8, 18.0 | 5.8, 13.8, 11.7, 20.1 | 6.1, 13.3, 11.1, 20.6 |

The ss and ff runs are on commit d52af75 and the tt run on commit 7ecb7ff, which adds
only notes. Power is held at tt only. The full transistor settle (`make lock-full`) was not
run on these circuits. `doc/plots/lock_tt.png` is drawn by `benches/plot_lock.py` from the
tt run's cycle files.
