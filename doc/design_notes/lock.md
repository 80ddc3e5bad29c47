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
- Fix: note 10 found the cause in the fit's start, not in the pump.
- Run: `signoff sim signoff/sumloc.toml lock --corner ss` on commit d52af75; the
  frequency against vtune was read from that run's `run2.txt` and fit files.

## 10 The fit read the whole IP's oscillator before it had settled

This is the first recorded attempt on the model's agreement at ss (note 9). The whole IP
ran 40 ns at ss in band 8 with a source holding the pump node at 0.62 V, once with the
sampling pump off and once on. The pump moved the frequency by -0.07 MHz, so it is not
the cause. Over whole reference periods after the third edge the oscillator ran 1.17 MHz
above 8 GHz, falling to 0.92 MHz at 37 ns, where the fit's window (4-9 ns) read about
0 MHz.

- Cause: three effects at the start of every whole-IP run.
  - The quadrature divider's latches start balanced. At ss they swing 6 mV until 5 ns and
    divide fully only from about 10 ns, and until they do, core B's load holds the tank
    about 1.5 MHz slow. At tt, without the kick, the tank ran 2.4 MHz slow at 2-3 ns and
    was settled by 4 ns.
  - The sampler kicks the tank at every reference edge (4-5 MHz fast for two cycles at
    the rising edge), so a window that is not a whole number of reference periods, as
    the fit's 5 ns, counts a kick more or less than its share.
  - The amplitude loop's integrator was preset 37 mV below its settled value at ss, so
    the amplitude grew from 0.48 to 0.517 V over 15 ns and the frequency fell with it.
- Fix: `ipdeck.start` kicks the quadrature divider's latches with 10 fC and presets the
  integrator at its settled value for the corner (tt, ss and ff measured). Each fit point
  reads its frequency over its last 32 oscillator cycles, one reference period, and the
  point near the lock runs 9.5 ns. At ss with the first two changes that reading was
  1.107, 1.000 and 0.962 MHz above 8 GHz at 6, 9.5 and 12.5 ns. The model takes the
  bench's own tank (the quadratic through the fit points, at run 2's step), detector,
  pump and filter fits in place of the model's block fits, so the trapezoidal correction
  of note 7 is no longer needed.
- Result: over run 2 the oscillator ran within -0.1 to -0.14 MHz of the fit at the same
  mean vtune at ss (-0.03 MHz at tt), and agree_pct at ss fell from 22.17 to 9.54 %
  (9.46 % on the final bench, note 12). What remains is a difference of loop gain, not
  of frequency: after eleven cycles the model lies 1.9 ps behind run 2 at ss and 1.2 ps
  ahead of it at ff, while run 1 and run 2 agree within 0.3 ps at both corners. That
  points at the model's detector and pump fit at the corner, which was left as it is.
- Run: `signoff sim signoff/sumloc.toml lock --corner ss` on commit 4ee75c3 (22.17 %) and
  on commit 3daab28 (9.54 %); the causes from whole-IP runs made with the bench's deck
  functions (run folders).

## 11 The bench took 27 minutes at ss

On the final circuits the bench took 26.7 minutes at ss on two cores and about 48
core-minutes (commit 4ee75c3). Four whole-IP fit points ran in three stages (8.0 minutes),
the model's block fits 8.8 minutes (4.4 of them the start from standby), run 1 of 30
cycles 15.4 minutes and run 2 12.7 minutes.

- Cause: the model's fits repeated the detector fit and fitted blocks that a start in
  lock does not use (the helper, the start from standby, the hold, 32 bands of the
  oscillator), run 1's length was set for the first varactor, and the fit points took
  three stages.
- Fix:
  - The model takes the bench's own fits (note 10) and the filter's, which runs beside
    the middle fit point. A start in lock begins at full amplitude with the helper, the
    hold and the presets off, so the helper stands as a pump that delivers no charge and
    the start's and the hold's parameters are not read.
  - Three fit points in two stages. With the flattened varactor the quadratic through
    the ends and the point where they put the lock placed the lock within 0.002 mV of the
    quadratic through the three points nearest it (the four points of commit 4ee75c3 at
    ss), so the fourth point of note 5 was dropped. The ends set only the slope and stop
    at 6 ns. Their reading is 0.1-0.3 MHz fast of the 9.5 ns one, which moves the slope
    at the lock by under 0.5 %.
  - Run 1's length comes from the loop's per-cycle equations (`model/loop.py`) with the
    bench's fits and slope: the fewest cycles whose last 20 have an rms error of at most
    5 ps after the 20 ps step. That gave 26 cycles at every corner, and err_ps at ss
    rose from 2.76 ps (30 cycles, commit 4ee75c3) to 4.89 ps against the row's 10 ps.
  - Run 2 keeps its twelve cycles. The model's gap grows with them, so fewer would hide
    part of it (commit 4ee75c3 at ss: 19.56 % over ten cycles, 22.17 % over twelve).
- Left: at ss the bench took 14.1 minutes and 26.7 core-minutes, against targets of 14
  and 25 (14.5 minutes and 27.4 and 27.6 core-minutes at tt and ff). Run 1 costs 0.39 and run 2 0.77 minutes a reference cycle at ss, so the two
  runs alone take about 20 core-minutes, and the longer of them sets the wall time after
  the fits' 3.7 minutes. Every figure moves with the machine's other load: the same bench
  with 9.5 ns ends (commit 3daab28) took 20.4 minutes at ss while the machine ran more
  jobs. The time step and both runs' judged cycles stay as they are. In both runs pfd
  and dz_pump are off but simulated, 150 of run 1's 353 MOS.
- Run: note 12 against the table below.

The times before the change are given in the following table (ss, commit 4ee75c3,
`signoff sim signoff/sumloc.toml lock --corner ss`, two cores, the machine shared with
other runs).

| stage | minutes |
|---|---|
| fit points, 4 of 9 ns in three stages (wall) | 8.0 |
| model's block fits | 8.8 |
| run 1, 30 cycles | 15.4 |
| run 2, 12 cycles | 12.7 |
| bench (wall) | 26.7 |
| core-minutes: fit points, fits, run 1 and run 2 | about 48 |

## 12 Results at the three corners

The bench's figures on the final circuits are in the following table, each from
`signoff sim signoff/sumloc.toml lock --corner C` on commit e65aad2 with the schematic
netlists, on two cores (ss and ff at the same time, tt after them). Run 1 is the settling
run (behavioural oscillator and dividers, every other loop block on the schematic), run 2
the whole IP on the schematic started in lock, and the model the phase-domain loop with
the bench's own fits at the corner.

| figure | run | tt | ss | ff |
|---|---|---|---|---|
| preset band, lock voltage (V) | fit | 13, 0.6026 | 8, 0.6143 | 19, 0.5638 |
| Kvco at the lock (MHz/V) | fit | 183.5 | 176.9 | 186.5 |
| tank amplitude at the lock (V) | fit | 0.5761 | 0.5169 | 0.6487 |
| vtune over run 2's cycles (V) | run 2 | 0.6098-0.6223 | 0.6205-0.6344 | 0.5719-0.5824 |
| start against run 1's balance (ps) | run 1 / run 2 | 19.36 / 19.40 | 19.77 / 19.80 | 19.03 / 19.04 |
| err_ps, rms of the last 20 of 26 cycles (ps) | run 1 | 4.366 | 4.889 | 4.288 |
| slips | run 1 / run 2 | 0 / 0 | 0 / 0 | 0 / 0 |
| wrong_sign, of 12 cycles | run 2 | 0 | 0 | 0 |
| power_mw | run 2 | 30.109 | 28.252 | 32.088 |
| agree_pct | model against run 2 | 3.42 | 9.46 | 6.23 |
| minutes: fits (wall), run 1, run 2, bench | | 3.7, 10.6, 10.8, 14.5 | 3.7, 10.5, 9.9, 14.1 | 3.6, 10.3, 10.9, 14.5 |
| core-minutes: fit points, block fits, run 1 and run 2 | | 27.4 | 26.7 | 27.6 |

Power is held at tt only. The model's own run takes seconds and is not counted. Against
the older state of note 9's runs, agree_pct fell from 22.76 to 9.46 % at ss, and the
rows lock_phase, lock_count, lock_sign and model_agreement are met at all three corners.
The full transistor settle (`make lock-full`) was not run on these circuits.
`doc/plots/lock_tt.png` is drawn by `benches/plot_lock.py` from the tt run's cycle files.
