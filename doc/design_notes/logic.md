# Design notes: logic

These are the failures met in designing the logic (`rtl/`), each with its cause, its fix
and the run or reading that showed it. Every run is of the RTL in Icarus 13.0 around the
behavioural plant of `rtl/tb/plant.sv` (`vvp tb.vvp +case=NAME`, compiled from
`rtl/tb/tb_ctrl.sv`, `rtl/tb/plant.sv` and `rtl/*.sv`), not of the model or the schematic.

## 1 Lock windows alone pass a reference step

With the drift tolerance raised to 15 counts (LOCK_TOL = 0xF1), lock stayed high for the
whole 10 µs that the ref_step case watches after a 0.5 % reference step, with the VCO still
on the old frequency.

- Cause: a 256-cycle window moves by 0.64 counts for 0.5 %, inside 128 ± 1.
- Fix: the running difference of section 4.1 of `doc/logic.md`, never restarted while
  locked. At the default tolerance of one count lock falls 2.39 µs after the step.
- Run: a copy of `tb_ctrl.sv` writing LOCK_TOL before the step, case ref_step.

## 2 One neighbour in all was too few

The first final choice allowed a single move away from the search's band, shared between
the end check and the FLL.

- Cause: a 512-cycle count is worth 31 MHz, close to the 35 MHz band step, so the search
  can end one band early. The end check then moves to b+1, whose lock point can still lie
  under the low trip, and b+2 is the band that fits.
- Fix: the FLL may move once more after the end check, but never back to a band that the
  end check found short of the target.
- Found by reading the count quantization against the band step, before any run.

## 3 The end check hides most window rejections

The first window_reject case (reference 249.8125 MHz, band 12's lock point at 0.277 V)
never ran the FLL in band 12: the end check already found band 12 short and moved to 13.

- Cause: one count of a 1024-cycle window is 15.6 MHz, which is 0.16 V at 96 MHz/V, so a
  lock point below about 0.41 V often reads as short at 0.25 V.
- Fix: none needed in the logic. The case now moves the comparators' low trip to 0.45 V
  (the window moves with vdd), so the FLL reaches a lock point under the trip and the
  comparators turn the band away.
- Run: case window_reject, before and after the change of the case.

## 4 rst_div low with en_div low for a delta cycle

The bench's rule check saw rst_div low while en_div was low at each standby entry.

- Cause: en_div and the divider release fall on the same clk_ctrl edge, and rst_div is
  their NAND, so it rises one gate later than en_div falls. The check fired inside that
  zero-delay step.
- Fix: the check samples 1 ps after each change. In silicon the overlap is one gate delay
  while div_cml is turning off.
- Run: cases standby_wake, wake_fallback and registers.

## 5 A latch that yosys did not call a latch

An incomplete always_comb read through read_slang synthesised to a multiplexer fed back on
itself, with no $dlatch cell and no latch message.

- Cause: read_slang lowers the process before yosys's latch pass sees it.
- Fix: the synthesis test also requires zero problems from yosys's check pass, which
  reports the loop. A small latch module in the test shows that it does.
- Run: `yosys -p "read_slang latch.sv --top latchy; synth -top latchy; stat"` in a scratch
  folder.

## 6 String case in Icarus

A `case` on the bench's case-name string ran the wrong case, then vvp stopped with an
operand width error.

- Cause: Icarus 13.0 does not compare string variables in a `case` statement correctly.
- Fix: an if-else chain of string equalities.
- Run: `vvp tb.vvp +case=cold_250`.

## 7 Lock flag high at wake with the reference moved

In the model, with the reference stepped up 0.5 % during standby, the lock flag rose
2.23 µs after the divider restarted and stayed high for 0.86 µs while the oscillator ran
40 MHz below 32 f_ref, until the running difference cleared it and re-armed the FLL.

- Cause: two lock windows take 512 reference cycles, over which a 0.5 % error moves the
  count by 1.28, and the running difference needs two counts (up to 4.8 µs at 0.5 %, with
  its sampling) to trip. Lock on two windows, as specified, cannot see it sooner.
- Fix: none in the default settings. The flag is bounded by the running difference to
  about 5 µs, and the bench's cases allow no longer. LOCK_RUN = 5 makes the lock wait long
  enough for the running difference to see a 0.5 % error first, at the cost of 3 µs of
  lock time.
- Run: case wake_step of `signoff sim signoff/sumloc.toml logic --corner tt` (model with
  the fits at tt). The hand-set parameters used before the fits existed gave 0.72 µs.

## 8 A re-armed lock at the edge of the window

With the hand-set parameters used before the fits existed (about 117 MHz/V), the 0.5 %
step in lock left band 13's new lock point at 0.909 V. The re-armed FLL made the count
exact with vtune at 0.844 V, the handoff followed, and the SSPD then settled at 0.909 V.
Lock was asserted and cleared 16 ns later by win_hi, and the search ran.

- Cause: the FLL's dead zone leaves vtune short of the lock point when the count turns
  exact, so the comparators read a point that is not the final one.
- Fix: none needed, the search that follows picks a band whose lock point is inside. The
  cost is one handoff and two lock windows (about 2.3 µs). With the fits (about 240 MHz/V
  near mid vtune) the new lock point stays inside and the FLL relocks in the same band.
- Run: `python3 benches/logic.py --params rtl/tb/model_standin.json --case ref_step` at
  commit 6ba4f10, where that parameter file was kept.

## 9 One FLL move could not reach the band inside a narrowed window

In the model with the fits at tt (flattened varactor), case window_reject ended in FAIL
with band 12 kept, although band 14's lock point (0.673 V) lay inside the moved window
(low trip 0.55 V). The search had ended on band 12, the final choice kept it (lock point
0.322 V, above the 0.25 V preset), and the FLL gave up band 12 for 13 and then band 13
(lock point 0.500 V) on win_lo, with no move left.

- Cause: the search's count of band 13 at the 0.6 V preset was 0.59 count above the
  target (256.59 expected), so it read 256 and the bit was dropped, one band early as
  section 4.2 of `doc/logic.md` allows. The final choice moves only a band that is short
  at its preset, and the FLL was allowed one move. With the low trip above the next
  band's lock point, the band that fits was two codes away. This is the logic's fault,
  not the case's: for most references one of two neighbouring bands reads ambiguously in
  the search (the band step is 1.04-1.07 counts at tt), so no choice of reference makes
  the search end on a given band, and the case only stated the band nearest mid vtune.
- Fix: the FLL may move twice, the second time only in the first move's direction
  (`FLL_MOVES` in `ctrl_seq.sv`), so it never returns to a band it has given up. The
  longest path that still locks grows by one FLL deadline, from 2190 to 2510 clk_ctrl
  cycles. The unit case window_reject_two (low trip at 0.7 V, bands 12 and 13 given up
  for 14) fails on the old rule and passes on the new one.
- Run: `python3 benches/logic.py --params P --case window_reject` with P the fits at tt
  of commit 4ee75c3 (before: 2 failures, "lock in band 12 at 0.322 V"; after: pass, lock
  in band 14 at 0.673 V, 26.24 µs); `vvp tb.vvp +case=window_reject_two` on both rules.
- Result: `signoff sim signoff/sumloc.toml logic --corner tt` at commit 9d5f462 (model
  fitted to the schematic at tt) reads failures = 0, checks = 97 and reset_unknown = 0
  over 16 cases. window_reject now locks in band 14 at 0.673 V (lock flag at 26.24 µs)
  after giving up bands 12 and 13. The bench took 15.3 minutes on one core, 4.9 of them
  in the fits, on a machine loaded with other runs.
