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
