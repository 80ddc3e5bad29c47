=============
Design review
=============

The plan was reviewed before design (findings R1-R11) and again after the first loop
(R12-R16). C1-C4 come from the project's own second reading of the plan and the
specification. Each finding is listed below with the case that fails, its severity, the
fix, the test or run that covers it and its status.

Severity has three levels. *Critical* means a row of the specification is missed, or the
loop fails to lock or to recover, in a case inside the specification. *Major* means a
budget or margin is missed, or a check would pass a faulty design. *Minor* means cost or
CI time only. Figures are from the schematic unless they say otherwise, and the runs are
those of the datasheet (``doc/datasheet.md``).

.. list-table::
   :header-rows: 1
   :widths: 5 18 20 8 20 19 10

   * - id
     - finding
     - failing case
     - severity
     - fix, or the reason for none
     - covering test or run
     - status
   * - R1
     - The armed FLL fights the sampling loop at handoff.
     - A dead-zone pump balances the SSPD just outside its dead zone, about 12 ps off with
       the pump firing every cycle, and retries overrun 50 µs.
     - critical
     - The logic turns dz_pump off at handoff (en_fll low) and re-arms it only on a count
       error.
     - pfd_tb with en low passes -0.001 fC a cycle and leaks 0.51 nA at tt. Logic bench
       handoff case.
     - pending (comes with the logic bench)
   * - R2
     - At wake the dividers restart at a random phase.
     - An armed FLL fires pulses of up to 1.85 ns and turns a relock into an acquisition of
       about 8 µs against 2 µs.
     - critical
     - Wake starts with the FLL disarmed and the SSPD relocks alone.
     - Model bench relock run from a random divider phase, and the logic bench wake case.
     - pending (comes with the model bench and the logic bench)
   * - R3
     - The hold switch leaks at 125 °C and vtune floats.
     - A 10 µm hold gate leaks 10-500 nA, 17-80 MHz of droop on 30 pF over 100 µs.
     - critical
     - A T-switch with a unity-gain follower of C1 holding the middle node and vtune.
     - hold_tb at ss, 100 µs: C1 droop 1.13 mV, step 1.73 mV at vtune 0.6 V, and at most
       9.8 mV together over 0.3-0.9 V against 16 mV.
     - covered (first-cut hold path)
   * - R4
     - Standby power misses the blocks without enables.
     - Eighteen 10 µA legs left on take 216 µW against 100 µW.
     - critical
     - Every enable switches its leg off at the source, sspd gets en, and refbuf keeps only
       its input and /4.
     - Standby bench, 53.6 µW at tt (run CI).
     - covered
   * - R5
     - Loss of lock never leaves the held band.
     - A reference step from 247 to 253 MHz asks more than one band gives, and the loop
       re-arms the FLL forever without cal_fail.
     - critical
     - Window comparators at 0.3 and 0.9 V, a band chosen nearest mid-vtune, and a new
       search when the count stays wrong 5 µs or vtune leaves the window.
     - lpf_tb: trips at 0.299 and 0.900 V at tt. Logic bench reference-step and drift
       cases.
     - pending (comes with the logic bench)
   * - R6
     - No reference stops the logic's clock.
     - Without a reference, lock stays high and a synchronous reset never acts.
     - critical
     - Asynchronous reset, and a watchdog in the d64 domain that asserts ref_lost and
       turns both pumps off.
     - Logic bench reference removed and restored.
     - pending (comes with the logic bench)
   * - R7
     - Cold lock overruns, and the filter could not make the presets.
     - 1024-cycle windows give 50.8 µs at 247 MHz, and only a mid-rail preset existed.
     - critical
     - Presets of 0.25, 0.6 and 0.95 V, 512-cycle search windows and a final choice among
       at most three bands.
     - lpf_tb: 50 pF settles within 6.1 mV in 1 µs at tt, ss and ff. Model bench cold-start
       run.
     - presets covered, search pending (comes with the model bench)
   * - R8
     - The dividers were checked below the frequencies they must count.
     - At the top band the first TSPC runs at 4.5 GHz, and a divider that drops edges sends
       the search to cal_fail.
     - critical
     - div_cml and every TSPC stage count to the VCO's fmax at every corner and crossing.
     - div_tb counts to 12.5 GHz at tt, 9.5 at ss, 13.0 at ff and 9.2 at the slow crossing.
       The vco bench's div_margin_ghz.
     - covered by hand, row pending (comes with the vco bench)
   * - R9
     - The quadrature budget fails at the planned buffer power.
     - 3σ of about 3.8 ps per I/Q pair against 2 ps.
     - critical
     - Lane buffer pairs of at least 4 µm² driven at 10 mV/ps or more.
     - quad_tb: -0.012 ps with no mismatch, 8.0 mV/ps at the lane inputs, and σ 2.34 ps
       over 30 mismatch seeds at tt (run QM).
     - open: quadrature_mismatch unmet, see R15
   * - R10
     - The CI time budget does not add up.
     - The transistor settle takes 20-30 minutes a corner.
     - major
     - Time it at tt and use the two-run form above 25 minutes.
     - The lock bench took 47.2 minutes at tt (run CI).
     - pending (comes with the lock bench two-run form)
   * - R11
     - The class-C swing overstresses thin-oxide devices.
     - At ff a drain at vdd + 0.6 V with its gate at -0.3 V puts 2.2 V across the oxide.
     - critical
     - No lv device above 1.65 V between any two terminals, with the swing set by that.
     - vco_tune over every band: 1.508 V at tt, 1.403 at ss, 1.629 at ff. vco_stress: 1.630 V
       in a wake at ff.
     - covered by hand, row pending (comes with the vco bench)
   * - R12
     - A pump-gain code taken from preset chords cannot hold the bandwidth row.
     - Chords of 96 and 277 MHz/V at tt spread the crossover by 2.4×, beyond the row's 2.08×.
     - critical
     - Flatten Kvco to ±15 % over vtune 0.4-0.8 V and fix Gm·τp. A code, if needed, uses
       the band's full 0.25-0.95 V chord.
     - vco bench, and the model bench's loop_bandwidth.
     - pending (comes with the vco bench and the model bench)
   * - R13
     - The detector gain is fitted at an amplitude the tank never has.
     - sspd_tb drives 0.75 V, and the tank gives about 0.58 V at tt and 0.45 V at ss, which
       puts the crossover at 3.19 MHz at ss.
     - critical
     - The detector gain is fitted with the tank's own amplitude at each corner.
     - Model bench fits.
     - pending (comes with the model bench)
   * - R14
     - No row reads the transistor run, and the model is compared with itself.
     - With the behavioural oscillator in run 1, agree_pct reads about 0 even with a wrong
       Kvco fit, and a core that squegs at ss passes every row.
     - major
     - Run 2 starts the whole transistor IP 20 ps from lock for at least ten cycles, and
       slips, wrong_sign, power_mw and agree_pct come from it.
     - Lock bench two-run form.
     - pending (comes with the lock bench two-run form)
   * - R15
     - The quadrature budget does not close on the row's statistic.
     - σ 0.25 ps common and 0.3 ps a lane give 3σ of about 2.45 ps for the worst of four.
     - critical
     - Budget σ of the worst-lane statistic to 0.6 ps at ss, and AC-couple every stage after
       the divider at its output.
     - quad bench with mismatch seeds, on the reworked chain.
     - pending (comes with the reworked clock chain)
   * - R16
     - The lock bench alone breaks the CI budget.
     - About 40 minutes a corner and 198 core-minutes before the other benches.
     - major
     - Run 1 sized from the equations (about 30 cycles), the two runs in parallel, and run 2
       started at the fitted lock voltage.
     - Lock bench two-run form, timed.
     - pending (comes with the lock bench two-run form)
   * - C1
     - No bench starts the transistor VCO from standby.
     - Relock and cold start rest on an assumed start time.
     - major
     - vco_start.py starts both cores from en with a 20 aC seed and fails if either does
       not start.
     - make vco-start: 90 % amplitude after 48.9 ns at tt, 67.8 at ss and 38.9 at ff
       (commit 6727cc2).
     - covered, its use in the model pending (comes with the model bench)
   * - C2
     - The lock count accepts a VCO up to 62 MHz off.
     - Lock stays high and the FLL stays off while the VCO drifts.
     - critical
     - A running difference of the d64 count against the reference, never restarted,
       clears lock when it drifts by more than one count.
     - Logic bench drift case (lock_count_drift).
     - pending (comes with the logic bench)
   * - C3
     - Band overlap is measured over a wider vtune range than the logic lets the loop use.
     - Overlap taken at 0.25 and 0.95 V can hide a gap inside the window's trips
       (0.282 / 0.852 V at ss).
     - major
     - Range and overlap judged at the comparators' worst trips, and a band accepted only
       if its lock point lies inside them.
     - vco bench and logic bench (band_lock_window).
     - pending (comes with the vco bench and the logic bench)
   * - C4
     - If the VCO or divider stops, the counter that should report it stops too.
     - Lock stays high with no VCO.
     - critical
     - Every count window timed in clk_ctrl, and a missing result counted as zero.
     - Logic bench with a stopped oscillator and a stopped divider, in lock and in the
       search (count_timeout).
     - pending (comes with the logic bench)
