# Design notes: lock bench

These are the failures met in building the lock bench in its two-run form, each with its
cause, its fix and the run that showed it. The bench is `benches/lock.py`; its runs are on
the schematic, and run 1's oscillator and dividers are the behavioural model.

## 1 The held voltage read the error at half its size

At tt, run 2 started with the tank's crossing 20.5 ps after the sampling instant while the
held-voltage form of the detector error read 9.9 ps, and the two kept a ratio of about 0.5
down to 3 ps. The first loop's `err_ps` came from the held form.

- Cause: the held form takes the arcsine of the held voltage over the peak at the
  sampler's input, which assumes a sample-and-hold of unit gain. The buffered sampler holds
  about half the input's slope (20 mV/ps against 38 mV/ps for a 0.75 V sine at 8 GHz).
- Fix: `err_ps` is the rms of the timing form (the tank's rising crossing less the
  sampling instant) with nothing taken off, so the detector's own offset counts against
  the limit. The held form is kept in the cycle files for reference only.
- Run: `python3 benches/lock.py --corner tt` on commit cd7d197, run 2 (its cycle file).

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

## 3 Preset band at ss

Band 5 at ss put 8.002 GHz at vtune 0.45 V, below the fit's span, so no lock voltage was
found.

- Cause: the preset came from the oscillator bench's range at band 0 and 31, which does
  not fix the band whose lock point lies near mid-vtune.
- Fix: the preset of each corner is taken from a fit at that corner (table in section 4).
- Run: the bench's oscillator fit at ss, band 5 (run folder).

## 4 The loop's zero lies 8 ps late at ss

At ss the loop settled with the tank's crossing 6.5 ps after the sampling instant, and its
charge a cycle crossed zero at 7.8 ps. Measured from the sampling instant, `err_ps` read
7.1 ps, almost all of it this offset, four of twelve cycles of run 2 counted as a wrong
sign although their charge pulled towards the loop's own zero, and the start lay 12.7 ps
from that zero instead of 20 ps.

- Cause: the sampler's aperture and the pulse lag the reference's 50 % point by an amount
  that grows at the slow corner. The start was aimed with the tt detector zero of
  `benches/sspd_tb.sp` (0.59 ps) at every corner.
- Fix: every error is taken against the loop's zero at the corner, the crossing at which
  the pump's charge a cycle is zero in the model's detector and pump fit
  (`fits.fit_sspd`, its `chain_skew_ps`). That fit runs in its own deck, so the sign check
  of run 2 is not judged against a zero taken from run 2's own charges. The start is
  aimed 20 ps from the same zero.
- Run: `python3 benches/lock.py --corner ss` (band 6) on commit b0f3418, both runs.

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
