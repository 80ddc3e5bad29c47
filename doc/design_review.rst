=============
Design review
=============

The plan was reviewed before design (findings R1-R11), again after the first loop
(R12-R16) and on the landed design (R17-R27). C1-C4 come from the project's own second reading of the plan and the
specification, C5 and C6 from the runs of the drawn divider and the spur bench, and C7-C12
from the crossings, the filter's power and the logic's flow, C13-C14 from the loop at
the crossings, and C15 from the wake's bias. F1-F4 are the planted faults,
each with the check that catches it. Each finding is listed below with the case that fails, its severity, the
fix, the test or run that covers it and its status.

Severity has three levels. *Critical* means a row of the specification is missed, or the
loop fails to lock or to recover, in a case inside the specification. *Major* means a
budget or margin is missed, or a check would pass a faulty design. *Minor* means cost or
CI time only. The F rows are planted faults rather than findings, so their severity reads
fault. The runs (CI, CI9, LT, LI, L, G, VK, VS, V2, QS, QX, QC, QX3, QSS, QFF, YL, SP, XR, FA, FL, W and the block benches) are those of the
datasheet, section 6.3 (``doc/datasheet.md``), which gives each run's commit and circuit
state. The figures of the model and logic benches come from the phase-domain model fitted
to the schematic (the logic bench at tt, with the RTL in the loop), those of the lock bench
from its two runs as named, and the others from the schematic. A finding is covered when a run shows its fix at work, open
when a run shows it failing, and pending until the part that it waits for is built.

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
       (run CI): every case checks that en_fll is low whenever lock is high, and cold_247,
       cold_250 and cold_253 lock after the handoff at 22.14, 21.88 and 21.62 µs.
     - covered
   * - R2
     - At wake the dividers restart at a random phase.
     - An armed FLL fires pulses of up to 1.85 ns and turns a relock into an acquisition of
       about 8 µs against 2 µs.
     - critical
     - Wake starts with the FLL disarmed and the SSPD relocks alone.
     - Model bench relock at 125 °C after 100 µs of standby, divider and oscillator phase
       at wake from a fixed seed: 0.197, 0.305 and 0.240 µs at tt, ss and ff (run CI).
       Logic bench standby_wake, divider phase 60: FLL off throughout, lock flag 2.57 µs
       after wake (run CI).
     - covered
   * - R3
     - The hold switch leaks at 125 °C and vtune floats.
     - A 10 µm hold gate leaks 10-500 nA, 17-80 MHz of droop on 30 pF over 100 µs.
     - critical
     - A T-switch with a unity-gain follower of C1 holding the middle node and vtune.
     - hold_tb at ss, 100 µs: C1 droop 1.13 mV, step 1.73 mV at vtune 0.6 V, and at most
       9.8 mV together over 0.3-0.9 V against 16 mV (run HT, before C2 was doubled). The
       model's hold fit at ss on the present filter: droop 1.06 mV, follower offset
       -4.51 mV (run CI).
     - covered
   * - R4
     - Standby power misses the blocks without enables.
     - Eighteen 10 µA legs left on take 216 µW against 100 µW.
     - critical
     - Every enable switches its leg off at the source, sspd gets en, and refbuf keeps only
       its input and /4.
     - Standby bench, 54.054 µW at tt (run CI).
     - covered
   * - R5
     - Loss of lock never leaves the held band.
     - A reference step from 247 to 253 MHz asks more than one band gives, and the loop
       re-arms the FLL forever without cal_fail.
     - critical
     - Window comparators at 0.3 and 0.9 V, a band accepted only when the comparators
       place its lock point inside the window (counts cannot place it nearer mid-vtune
       than about 0.15 V), and a new search when the count stays wrong 5 µs or vtune
       leaves the window.
     - Trips 0.299 / 0.899 V at tt (run CI). Logic bench (run CI): ref_step relocks
       7.22 µs after a 0.5 % step, drift_edge restarts the search 7.58 µs into a
       0.2 MHz/µs ramp, window_reject gives up bands 12 and 13 under the moved trip and
       locks in band 14 at 0.673 V (the FLL may move twice in one direction since the
       search can end one band early).
     - covered
   * - R6
     - No reference stops the logic's clock.
     - Without a reference, lock stays high and a synchronous reset never acts.
     - critical
     - Asynchronous reset, and a watchdog in the d64 domain that asserts ref_lost and
       turns both pumps off.
     - Logic bench ref_lost (run CI): ref_lost 135 ns after the reference stops, lock and
       both pumps off, vtune held within 10 mV, search on return.
     - covered
   * - R7
     - Cold lock overruns, and the filter could not make the presets.
     - 1024-cycle windows give 50.8 µs at 247 MHz, and only a mid-rail preset existed.
     - critical
     - Presets of 0.25, 0.6 and 0.95 V, 512-cycle search windows and a final choice among
       at most three bands.
     - lpf_tb: 50 pF settles within 6.1 mV in 1 µs at tt, ss and ff. Model bench cold lock
       over 247, 250 and 253 MHz: 19.34-19.81 µs at tt, 19.52-19.79 at ss, 19.34-19.94 at
       ff (run CI).
     - covered
   * - R8
     - The dividers were checked below the frequencies they must count.
     - At the top band the first TSPC runs at 4.5 GHz, and a divider that drops edges sends
       the search to cal_fail.
     - critical
     - div_cml and every TSPC stage count to the VCO's fmax at every corner and crossing.
     - vco bench div_margin_ghz, a chirp through the tank's impedance above fmax: ≥ 1.53,
       1.17 and ≥ 1.49 GHz at tt, ss and ff (run CI). div_tb counts to 9.2 GHz at the slow
       crossing (run DV).
     - covered
   * - R9
     - The quadrature budget fails at the planned buffer power.
     - 3σ of about 3.8 ps per I/Q pair against 2 ps.
     - critical
     - Lane buffer pairs of at least 4 µm² driven at 10 mV/ps or more. The chain is now
       AC-coupled after the divider, and each clk_buf input pair is 4 µm².
     - quad bench: 8.03, 5.42 and 8.76 mV/ps at the lane buffer gates at tt, ss and ff
       (run QS), 7.1 mV/ps at tt on the drawn divider (run QX). pre_buf runs nearly linear
       into about 300 fF a side.
     - open: lane_slope below 10 mV/ps
   * - R10
     - The CI time budget does not add up.
     - The transistor settle takes 20-30 minutes a corner.
     - major
     - Time it at tt and use the two-run form above 25 minutes.
     - Two-run lock form at every corner, 24.0-24.1 minutes a corner inside run CI with no
       ngspice run above 17.2 minutes. Run CI took 26.8 minutes and 201 core-minutes with
       the spur, quad and quad_div benches added. A run with the drawn divider simulated
       finger by finger, run 2 of 12 cycles and the quad bench at a 0.625 ps step over
       4-5 ns took 36.9 minutes and 268 core-minutes (at 247d02d).
     - covered
   * - R11
     - The class-C swing overstresses thin-oxide devices.
     - At ff a drain at vdd + 0.6 V with its gate at -0.3 V puts 2.2 V across the oxide.
     - critical
     - No lv device above 1.65 V between any two terminals, with the swing set by that.
     - vco bench stress_v over every MOS terminal pair in every band: 1.501, 1.408 and
       1.607 V at tt, ss and ff (run CI). Wake from standby: 1.485, 1.355 and 1.605 V
       (run VS).
     - covered at the three corners (crossings not run)
   * - R12
     - A pump-gain code taken from preset chords cannot hold the bandwidth row.
     - Chords of 96 and 277 MHz/V at tt spread the crossover by 2.4×, beyond the row's 2.08×.
     - critical
     - Flatten Kvco to ±15 % over vtune 0.4-0.8 V and fix Gm·τp. A code, if needed, uses
       the band's full 0.25-0.95 V chord.
     - Flattened varactor: local Kvco over 0.4-0.8 V within 5.1, 9.0 and 7.5 % of the
       chord at tt, ss and ff (run VK). Gm·τp fixed by the pulse (144 fC/V at tt), no code.
       Model bench loop_bandwidth: 5.10-5.43, 5.09-6.28 and 4.55-4.85 MHz (run CI).
     - covered
   * - R13
     - The detector gain is fitted at an amplitude the tank never has.
     - sspd_tb drives 0.75 V, and the tank gives about 0.58 V at tt and 0.45 V at ss, which
       puts the crossover at 3.19 MHz at ss.
     - critical
     - The detector gain is fitted with the tank's own amplitude at each corner.
     - Model bench fits at the tank's own amplitude: -16.1, -12.8 and -17.0 mV/ps at
       0.586, 0.513 and 0.644 V (run CI).
     - covered
   * - R14
     - No row reads the transistor run, and the model is compared with itself.
     - With the behavioural oscillator in run 1, agree_pct reads about 0 even with a wrong
       Kvco fit, and a core that squegs at ss passes every row.
     - major
     - Run 2 starts the whole transistor IP 20 ps from lock for at least ten cycles, and
       slips, wrong_sign, power_mw and agree_pct come from it.
     - Lock bench run 2 (run CI): slips 0 and wrong_sign 0 at every corner, power
       33.518 mW at tt, agree_pct 3.90, 8.65 and 1.58 % at tt, ss and ff, over ten cycles. The ss miss of
       an earlier state (22.17 %) came from the oscillator fit, not the model: the
       quadrature divider's slow start and a fit window of 1.25 reference periods (note
       10 of the lock bench's design notes).
     - covered
   * - R15
     - The quadrature budget does not close on the row's statistic.
     - σ 0.25 ps common and 0.3 ps a lane give 3σ of about 2.45 ps for the worst of four.
     - critical
     - Budget σ of the worst-lane statistic to 0.6 ps at ss, and AC-couple every stage after
       the divider at its output.
     - quad bench, thirty samples: σ 0.529 ps at ss and 0.653 ps at tt on the schematic
       divider (run QS), so the budget holds at ss. At tt, where the row judges, the drawn
       divider gives σ 0.749 ps, -2.13 / +2.37 ps at 3σ (run CI). What is left comes
       from quad_div's clock devices, whose gate area is tied to the 30 fF input, and the
       drawn clock channel's 13 fF a gate lowers their swing.
     - open: quadrature_mismatch unmet on the drawn divider
   * - R16
     - The lock bench alone breaks the CI budget.
     - About 40 minutes a corner and 198 core-minutes before the other benches.
     - major
     - Run 1 sized from the equations (about 30 cycles), the two runs in parallel, and run 2
       started at the fitted lock voltage.
     - Lock bench (run LT): run 1 of 26 cycles took 10.3-10.6 minutes, run 2 9.9-10.9,
       the bench 14.1-14.5 minutes and 26.7-27.6 core-minutes a corner, against
       18.0-20.6 minutes and about 38 core-minutes before (run L). The model reuses the
       bench's own fits, and the fit points are three in two stages.
     - covered
   * - C1
     - No bench starts the transistor VCO from standby.
     - Relock and cold start rest on an assumed start time.
     - major
     - vco_start.py starts both cores from en with a 20 aC seed and fails if either does
       not start.
     - vco_start: 90 % amplitude after 133, 167 and 104 ns at tt, ss and ff (run VS). The
       model's cold lock and relock take the start from its own fit at the corner, 131.8,
       138.1 and 108.8 ns to 90 % at tt, ss and ff (run CI).
     - covered
   * - C2
     - The lock count accepts a VCO up to 62 MHz off.
     - Lock stays high and the FLL stays off while the VCO drifts.
     - critical
     - A running difference of the d64 count against the reference, never restarted,
       clears lock when it drifts by more than one count.
     - Logic bench (run CI): ref_step and wake_step pass, each checking that lock is
       cleared after a 0.5 % step and found again (7.22 and 7.77 µs). With the first
       varactor (run G) the running difference cleared lock 2.89 µs after the step.
     - covered
   * - C3
     - Band overlap is measured over a wider vtune range than the logic lets the loop use.
     - Overlap taken at 0.25 and 0.95 V can hide a gap inside the window's trips
       (0.282 / 0.852 V at ss).
     - major
     - Range and overlap judged at the comparators' worst trips, and a band accepted only
       if its lock point lies inside them.
     - vco bench overlap at the measured trips: 62.06, 50.73 and 75.89 MHz at tt, ss and
       ff (run CI). Logic bench window_reject (run CI): bands 12 and 13 given up under the
       moved trip, lock in band 14 at 0.673 V.
     - covered
   * - C4
     - If the VCO or divider stops, the counter that should report it stops too.
     - Lock stays high with no VCO.
     - critical
     - Every count window timed in clk_ctrl, and a missing result counted as zero.
     - Logic bench (run CI): oscillator or divider stopped in lock, cal_fail 8.31 and
       8.33 µs after the stop. Stopped during the search, cal_fail 4.09 µs after.
     - covered
   * - C5
     - The drawn divider's wiring retunes core B.
     - Simulated finger by finger, the extracted quad_div loads each side of core B with
       36.0 fF against the schematic's 30.4 fF and moves the oscillator about 25 MHz down,
       and the lock bench's preset bands then lock at 0.763, 0.79 and 0.707 V, outside
       its fit span at tt and ss.
     - critical
     - The extracted divider is simulated with each device's fingers merged, as the kit's
       multi-finger model has them (``layout/merge_fingers.py``), and the lock bench takes
       the next band when a preset's lock falls outside its span.
     - Ends of band 13, 8 and 19 with the merged divider: locks at 0.657, 0.674 and
       0.612 V. Lock bench at every corner (run CI).
     - covered
   * - C6
     - The sampler's kick, not the vtune ripple, sets the reference spur.
     - After every rising reference edge the tank runs a few MHz fast for one or two cycles,
       a timing step once a period, 47 fs at f_ref at ss.
     - major
     - The spur bench reads the kick on the transistor oscillator and adds it to the
       ripple's sideband.
     - spur bench: -63.59, -58.44 and -70.29 dBc at tt, ss and ff (run SP), the kick above
       the ripple by 16-41 dB. The plan's -55 dBc target is met with 3.4 dB at ss.
     - covered

   * - R17
     - The oscillator's amplitude follows the bias leg, and stress and bandwidth are judged
       at one temperature a process.
     - At ff, 1.26 V, 125 °C the stress bench read 1.7745 V with a 1.03 V swing (run ST),
       and the model's crossover at ff and 125 °C read 7.66-8.38 MHz (run MT2).
     - critical
     - The amplitude loops take a Vgs/R reference near its zero-TC point, flat within
       0.52 % from -40 to 125 °C. Rows vco_stress_temp and loop_bandwidth_temp judge
       stress and crossover at -40 and 125 °C of every corner.
     - Stress bench at -40 and 125 °C of every corner: 1.3685-1.6339 V (run CI3). Model
       bench there: 3.51-6.50 MHz (run CI3). Bias bench over temperature (run BT2).
     - covered
   * - R18
     - A band accepted anywhere inside the loss-of-lock window loses lock as the die
       warms or cools.
     - Band 13's lock point at 8.0 GHz moves about 70 mV over the range at tt, more than
       the 50 mV that acceptance may leave.
     - critical
     - An inner acceptance window with room for the measured drift, the trips with
       hysteresis, and row temp_drift.
     - The drift bench, after the drawn core.
     - pending (``temp_drift``)
   * - R19
     - At wake the sampling pump fires into a node held only by the follower.
     - The wake bench at 125 °C and tt with the ungated pump (run W1): 0.58 / 0.75 pC
       pumped in the 144 ns pump lead, C2 127 / 160 mV and the middle node 119 / 150 mV from
       their held values, and a C1 step at reconnection 9-12 mV larger than with the gate.
       The hold switch's junction did not discharge C1 (0.34 mV at most).
     - critical
     - sspd_pump's pulses are gated by hold, so nothing is pumped into the held filter. The
       model's follower has its fitted current limits
       (2.3-4.9 µA), output resistance and output range, and its pump gate reads hold.
       relock is the worst of eight wakes, the divider's and oscillator's phases each
       drawn once in every eighth of their cycle, in one model run.
     - Wake bench (``make wake``) after the change at tt, ss and ff (runs W2-W4): under
       10 fC in the pump lead, C2 and the middle node within 3.1 mV. Unit bench case
       ``pump_gate`` (``make rtl-tb``) checks both the handoff and the wake sequence.
       relock 0.601 / 0.581 / 0.677 µs at 125 °C (run CI5). ``tests/test_wake.py`` and
       ``tests/test_relock.py``.
     - covered
   * - R20
     - The quadrature row is missed because the divider's clock gate area was held to
       30 fF of core B's load.
     - Thirty samples on the drawn divider give -2.13 / +2.37 ps at 3σ (run CI3). The
       contributor table of the drawn divider puts 0.44 ps of the 0.55 ps common to the
       lanes in the clock devices' Vt and 0.20 ps in their L (run QC).
     - critical
     - Core B's input reopened to 61 fF a side, budgeted with its loss (166 µS drawn, at
       tt). The clock devices are 20.5 × 0.18 µm (2.03 times the gate area, L mismatch a
       fifth as strong), the couplings 12 × 12 µm (72 % of the swing at the gates against
       61 %), the reference 0.40 × 0.18 µm and the bias resistors 15 kΩ. The tanks' fixed
       MIM shrinks from 60 to 48 fF, and core A carries a dummy (R25). The quad benches
       are driven by core B itself and fed by the bias block.
     - ``benches/quad_contrib.py`` before and after on the drawn divider (run QC): clock
       devices 0.44 / 0.20 ps to 0.31 / 0.05 ps (Vt / L), common part 0.55 to 0.40 ps.
       quadrature_mismatch at tt -1.606 / +1.814 ps (run CI9); at ss -1.21 / +1.53 ps
       and at ff -1.64 / +1.78 ps (runs QSS, QFF). ``tests/test_quad_contrib.py`` and
       ``tests/test_quad.py``.
     - covered
   * - R21
     - The sampler's level and the helper's ramps follow I·R of the beta multiplier's leg.
     - At ss, 1.14 V, -40 °C the leg is 6.5 µA and sspd_tb finds no operating point; the
       dead zone exceeds T_vco/2 at ss and ff.
     - major
     - The sampler's replica and the helper's ramps take the flat legs; the ramps are
       9 % wider; the loop is run at the slow, cold and fast, hot crossings.
     - pfd_tb at -40, 27 and 125 °C of every corner: every edge within 49.9-59.9 ps
       (run PF2). sspd_tb at ss and -40 °C still finds no operating point, with the
       sampler's level at 0.30 V (run BT2). Loop at X1 and X5 (run XL2).
     - covered for the dead zone; open for the sampler (``crossing_x1_sspd``)
   * - R22
     - CI has little room for the new rows.
     - 168 CPU-minutes before the new rows, which add about 50.
     - minor
     - Crossover-only model points, a short stress bench, and rows ordered so the flow
       and logic benches start early.
     - Run CI3 (datasheet, section 6.2).
     - see R27
   * - R23
     - A current flat in temperature does not hold the swing over process.
     - The ss swing is 0.360-0.478 V at 125 °C and 0.412-0.498 V at -40 °C, under the
       0.52 V quad_div and the detector were sized for (run VT2).
     - major
     - None within bias: a MOS voltage over rppd cannot rise at ss, which pairs
       worst-case rppd with the higher Vgs, and at ss the core's integrator runs out of
       headroom above about 0.5 V of swing. The level must come down at the pair.
       The stress row holds at ff (1.6339 V) and the crossover at ss (3.81-6.50 MHz).
     - vco bench at every corner and at -40 and 125 °C (run VT2); three attempts in
       ``doc/design_notes/bias.md`` sections 5-7.
     - open (``swing_window``)
   * - R24
     - An acceptance window with room for drift can be narrower than one band.
     - At ss the trips leave 0.57 V, and a drift of 0.13-0.16 V could shrink the window
       below one band's 0.27 V.
     - major
     - The drift measured on the final tank; the window covers 1.25 band steps, or the
       drift is cancelled at the varactor.
     - The drift bench, after the drawn core.
     - pending (``temp_drift``)
   * - R25
     - Core B's reopened load is balanced in capacitance only.
     - A loss imbalance of 0.23 mS a side made one core swing 10 % above the pair
       (dual_core_gain 2.33 dB at tt, run CI5).
     - major
     - Each load's first harmonic measured on the oscillating tank (``benches/yload.py``).
       Core A carries a copy of the divider's clock input (a MIM into an NMOS gate held
       from its leg through rppd, a series rsil for the loss's trend over corners), and
       core B's 9 fF pad is gone. The reference is raised 5 % to restore the swing.
     - yload on the drawn divider (run YL): core A less core B -0.04 % / +0.09 % in C / G
       at tt, -0.41 % / -1.18 % at ss, -0.62 % / -1.68 % at ff. dual_core_gain
       3.06 / 2.91 / 3.06 dB at tt / ss / ff (run CI9). Swing window and stress with the new load in
       run V2 and CI9. ``tests/test_yload.py``.
     - covered for capacitance and for loss at tt; open for loss at ss and ff
       (``load_dummy_loss``)
   * - R26
     - The order of work tunes the tank before it is final.
     - Drift and the acceptance window set before the divider's load and the drawn core
       would be set twice.
     - minor
     - References and temperature rows first, then the quadrature divider, the drawn
       core, and the drift on the extracted tank.
     - This change holds the references and the temperature rows alone.
     - covered (order kept)
   * - R27
     - The CI budget does not close as stated.
     - 168 CPU-minutes plus about 50 for the new rows exceed 200.
     - minor
     - A per-point table before adding points; model at-points that fit only the
       oscillator, detector, filter and bias unless they judge the relock.
     - Per-point table and run CI3 (datasheet, section 6.2).
     - covered
   * - C7
     - At the slow, cold crossing the /32 miscounts inside the lock range.
     - X1 (ss, 1.14 V, -40 °C, worst-case passives): the bias leg is 6.4 µA and the tank
       gives the divider 0.176 V a side. The converter's self-biased inverters sit at their
       trip point with unity gain, c0 is a 0.5-0.6 V near-sine and the first TSPC stage
       skips at 8.0, 8.1 and 8.345 GHz (run XR, D1-D6).
     - critical
     - The converter became a pair with a PMOS mirror load and two inverters, which slews
       rail to rail, with a 4.4 µm output PMOS for the duty cycle at ss.
     - div_tb at X1 with the crossing's drive and leg counts from 7.9 to 8.8 GHz, and at
       tt, ss and ff to 10.1, 9.5 and 10.2 GHz (run DV2). divider_range at every corner
       (run CI).
     - covered
   * - C8
     - At slow MOS with fast passives the schematic quadrature divider stops.
     - X3 (ss, 1.14 V, 125 °C, best-case passives): quad_tb on the schematic divider ends
       with 13.7 mV of lane swing, the latches regenerating too slowly with the lower rppd
       loads and a 16 µA leg (run XR, Q1-Q4).
     - critical
     - The resizing of R20: the clock devices biased lower through a 0.40 µm reference,
       with twice the gate area and 72 % of the swing at their gates. (Before it, latch
       loads of 5.8 µm divided at X3 with 193.7 mV but moved the mismatch bound at tt from
       +2.37 to +2.41 ps.)
     - quad_tb at X3 by section 19's script of ``doc/design_notes/clock_chain.md``: 203 mV
       of lane swing on the schematic and 204 mV drawn (run QX3).
     - covered
   * - C9
     - The detector has no operating point at the slow, cold crossing.
     - sspd_tb at X1 fails its DC operating point with the crossing's legs and with
       10 µA, and a uic transient puts the follower outputs at 0.245 V against the
       sampler's 0.38 V (runs DS1-DS4).
     - major
     - None yet: refbuf and the detector are not judged at X1.
     - ``doc/design_notes/crossings.md`` section 4.3.
     - open (``crossing_x1_sspd``)
   * - C10
     - The helper's dead zone follows the bias leg.
     - Edges of +81.6 / -84.8 ps at X1, -62.55 ps at X3 and +101.4 / -74.4 ps at X4,
       against T_vco/2 (run XR), beside +75.6 ps at ff and -69.6 ps at ss (PF).
     - major
     - Three sizings tried. The last met 62.5 ps at the corners in pfd_tb but put the DN
       edge under the model fit's 45 ps at tt and 125 °C, so it was not kept.
     - ``doc/design_notes/fll.md`` sections 6 and 7. On the flat ramp current every edge
       lies within 49.9-59.9 ps at -40, 27 and 125 °C of every corner (run PF2).
     - covered at the corners and both temperature ends (crossings X1-X4 not rerun)
   * - C11
     - The filter's preset ladder draws power whenever the filter is on.
     - About 0.1 mW with en high, ten times the plan's 10 µW (LP).
     - major
     - The preset ladder is switched on only while a preset is applied, and the window
       comparators take their taps from a ladder of about 1 µA.
     - lpf_tb: 4.27, 4.15 and 5.16 µW at tt, ss and ff, trips within 4.5 mV and the hold
       path unchanged within 0.2 mV (run LP2).
     - covered
   * - C12
     - The logic's stock flow spends most of its time repairing routing.
     - Global routing put 67 mm of vertical wiring on Metal2 over the Via1 pin columns,
       leaving about 1100 violations for the detailed router's first pass, 21.7 CPU-minutes
       in all.
     - minor
     - Metal2 derated by 0.8 in global routing, and the flow's own metric reports skipped.
     - 9.5 CPU-minutes and 5.5 minutes, rows met (run FL); flow bench (run CI).
     - covered
   * - C13
     - The crossover leaves the row at the slow, cold crossing with the coil's best Q.
     - At X1 (ss, 1.14 V, -40 °C, worst-case passives, coil Q 12) the model reads
       7.176 / 6.614 / 7.21 MHz at 247 / 250 / 253 MHz (run XL2); at ss and -40 °C
       with Q 10 it reads 5.67-6.50 MHz (run CI3).
     - major
     - None yet. The pulser's capacitor was cut from 63 to 58 fF, which took ss and
       -40 °C from 6.79 to 6.50 MHz; run XL2 already has it. A lower loop gain would
       take ff and 125 °C (3.51 MHz) toward the row's low end.
     - ``doc/design_notes/crossings.md``.
     - open (``crossing_loop``)
   * - C14
     - The whole IP has no operating point at the slow, cold crossing.
     - The lock bench stops at X1 with KLU, without noopiter and on the default solver;
       with the detector disabled it converges (run XL2).
     - major
     - None yet; the sampler's replica needs headroom at X1 (C9).
     - ``doc/design_notes/crossings.md``.
     - open (``crossing_x1_sspd``)
   * - C15
     - The wake figures assume ideal bias legs.
     - After a wake the bias block's gate lines settle more slowly.
     - major
     - Datasheet sections 4.3, 5.4, 5.7 and 6.1 narrowed.
     - None (datasheet, section 7).
     - open (whole IP through a wake not run)
   * - F1
     - The pump's tail mirror diode drawn at the NMOS mirror's width (2 µm, not 4 µm).
     - Each pump tail carries 100 µA, and the loop's crossover at ss moves to 6.49-7.94 MHz
       (run FA). On the flat reference the corners' own points stay inside the row with
       it (5.15-6.52 MHz at ss and ff), and ss at -40 °C reads 6.83-7.78 MHz (run FA2).
     - fault
     - Planted by ``tests/faults/pump_tail_mirror.patch``, judged on loop_bandwidth_temp.
     - loop_bandwidth_temp fails at ss and -40 °C (run FA2); the fault check (run CI3).
     - covered
   * - F2
     - The Q output buffer of quad_div wired with its drains the other way round.
     - Q leads I by a quarter period, err_ps 125.1-125.3 ps at tt, ss and ff (run FA).
     - fault
     - Planted by ``tests/faults/quad_q_inverted.patch`` in the schematic and the layout's
       pin labels, so LVS still matches.
     - quadrature fails at every corner (run FA); the fault check (run CI).
     - covered
   * - F3
     - The count window's running difference restarted at every window.
     - A 0.5 % reference step leaves lock high (run FA).
     - fault
     - Planted by ``tests/faults/drift_restarted.patch``.
     - ``make rtl-tb``: ref_step and wake_fallback fail (run FA); the fault check (run CI).
     - covered
   * - F4
     - The ckp track of quad_div drawn as a rail across the clock channel.
     - DRC and LVS pass, and the skew moves to -0.717 and -1.092 ps at tt and ff (run QL2).
     - fault
     - Planted by ``tests/faults/ckp_track_as_rail.patch``.
     - quad_div_skew fails (run QL2); the fault check of quad_div (run CI).
     - covered
