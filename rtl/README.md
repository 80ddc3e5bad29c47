# rtl: the SUMLOC logic (not written yet)

Synthesisable SystemVerilog clocked by `clk_ctrl` (f_ref/4 from `refbuf`). What it must do,
from the specification, the plan's Logic section and its reviews; each rule below comes
with a case of the logic bench (around the model) when the logic is written.

- **Sequencer**: reset (asynchronous assert) → bias → VCO on (band 16, vtune at the mid
  preset) → band search → FLL → handoff → locked. `rst_div` stays high whenever `en_div` is
  low (the TSPC nodes are dynamic while their clock rests). The SSPD pump's bias takes about
  60 ns to settle after `en_pump` rises (lock bench, `docs/design-notes.md`): its leg is
  enabled ahead of the handoff.
- **Handoff (R1)**: `en_fll` = 0 at handoff; the FLL is re-armed only on a count error.
  At wake the FLL stays disarmed and the SSPD relocks alone (R2).
- **Band search (R5, R7)**: five 512-cycle windows set the bits; 1024-cycle windows at the
  vtune end on the target's side pick among b-1, b, b+1. A band is accepted only if its lock
  point lies inside the window comparators' worst-case trip voltages (the same limits at
  which the `vco` bench judges range and overlap); if none does, `cal_fail` is raised and
  the loop stays in FLL with the nearest band.
- **Lock and loss of lock**: lock on two 256-cycle windows with the exact count (128 ± 1).
  Besides the windows, a running difference of the /64 count against the reference count is
  kept and never restarted between windows; when it drifts by more than one count, `lock`
  is cleared and the FLL re-armed (a reference step of 0.5 % otherwise passes as locked).
  If the count is not exact 5 µs after re-arming, or vtune leaves the window, the search
  runs again.
- **Count deadlines**: every count window is timed in `clk_ctrl`, which runs without the
  VCO. No fresh result by the deadline counts as zero: `lock` is cleared, or `cal_fail`
  raised during the search. The logic bench has a stopped oscillator and a stopped divider,
  in lock and during the search.
- **Watchdog (R6)**: in the /64 domain, `ref_lost` when no ref/4 toggle arrives for 16 of
  its cycles; clears `lock` and turns both pumps off; the sequencer restarts at the search
  when the reference returns.
- **Registers**: 8-bit synchronous port (addr, wdata, we, rdata): control, status (state,
  band, lock, cal_fail, ref_lost), manual band, window lengths, lock thresholds.
