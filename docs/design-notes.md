# SUMLOC design notes

Each design failure met while building the first loop, with its cause and its fix, block
group by block group; the blocks' own notes (figures by corner, interfaces, what was run
and what was not) are in `docs/blocks/`. Every figure here comes from the schematic
(hand-written SPICE with estimated wire loads); runs are named beside them, and those that
were made with scratch decks in a run folder say so.

## Oscillator: coil, vco_core, vco

(Block notes: `docs/blocks/vco.md`.)


1. **First tank at 12.9 GHz.** Cause: a 1 nH coil sized against ~700 fF a side of tank
   capacitance; the pair, coupling, bank and loads came to ~300 fF. Fix: 2 nH coil (400 fF
   differential at 8 GHz), bank rescaled, a fixed differential MIM for the rest.
2. **Squegging of the tail-less pair.** Cause: with its sources on vss the class-C pair has
   no stable amplitude below the triode limit at a fixed gate bias (its describing-function
   gain grows with amplitude), and the RC-biased current loop was slower than the tank's
   growth: the amplitude ran to 2.2 V differential, the loop pulled the bias down until the
   oscillation died, and it restarted every ~16 ns (also with a replica ratio of 4 and a
   proportional-integral filter). Fix: a tail resistor with a bypass capacitor (R_T, C_T):
   it degenerates the mean current only, which makes the amplitude stable at a fixed bias;
   the loop then trims the current slowly. The replicas share the tail, so they still mirror
   the pair's current.
3. **Replica ratio far from its width ratio.** Cause: the first replica was one 0.5 um
   finger against the pair's 5 um fingers, and the kit's narrow-width shift gives a 1 um
   finger ~27 % less current per um than a 5 um one at Vgs 0.6 V (scratch dc run); the
   replica's lower drain voltage (c against the tank's ~1 V) takes more. Fix: pair and
   replicas of the same 1 um finger; the drain-voltage part remains (8.7-9.4 for a width
   ratio of 8, scratch runs at tt, ss and ff).
4. **Amplitude fell ~30 % from band 0 to band 31 at a fixed current.** Cause: the coil's
   series R makes the tank's parallel resistance grow with the square of frequency, and the
   bank's switches add loss at the high codes. Fix: reference legs switched by b4 and b3
   (+15 %, +10 %); sized so that the amplitude is flat over the bands at ff, where stress
   binds (a flat tt would leave ff 10 % higher at band 31).
5. **Reference current drifted with vdd** (+7.6 % at ff, -2 % at ss). Cause: the NMOS copy of
   ib (L = 1 um) has its drain at vdd - Vsg, the diode at Vgs; and the PMOS diode and mirror
   had different finger widths. Fix: L = 4 um NMOS, equal PMOS fingers, W/L = 2 so the
   mirror keeps its current at ss with c at 0.91 V.
6. **Bank step 15 -> 16 was 2.5 LSB.** Cause: ~3-12 fF of fixed capacitance on each bit's
   plates (switch junctions, rppd) shrinks the small bits' steps more than the large ones'.
   Fix: MIM sizes solved from the measured per-bit steps; every bit now within 1 % of binary
   (tt, vt 0.6, bands 0, 1, 2, 4, 8, 16, 31).
7. **Two devices with one name.** The band legs' PMOS switches were named XMS3, XMS4 like the
   bank switches; ngspice gave no error. Fix: renamed XMSL3, XMSL4; a scratch check of the
   netlist for repeated names.
8. **The uncoupled coil model hid stress.** Cause: with the halves uncoupled the tank's
   common-mode inductance was 0.5 nH; the class-C pulses' even harmonic then moved the
   common mode and lowered the single-ended peak (1.63 V where vdd + half the differential
   peak was 1.70 V at ff). Fix: halves coupled with k = 0.7, as a symmetric spiral is; the
   single-ended peak is then vdd + half the differential peak.
9. **Wake overshoot.** Cause: after en, the integrator ran past its final bias before the tank
   had grown from noise, and the tank then overshot: 1.71 V on the drains at ff with
   R_T = 150 Ohm; 1.78 V with R_T = 300 Ohm and a 40 uA reference diode leg. Fix:
   R_T = 300 Ohm (the mean current can run less far ahead) and a 20 uA diode leg, so the
   reference rises over ~20 ns: the wake now peaks at the steady stress (table above).
10. **Stress list of the bench missed drain-bulk of M2** (n-vss, the worst pair). Found by a
    scratch script comparing the list with every MOS of the core; fixed in both benches.


## Detector path: refbuf, sspd, sspd_pump

(Block notes: `docs/blocks/sspd.md`.)


1. Class-A follower, 50 fF hold: held swing +-75 mV a side, about 7 mV/ps (tt, scratch
   deck). Cause: at 8 GHz a 300 uA follower cannot move ~75 fF by +-0.25 V (peak current
   C w A ~ 0.9 mA) and the switch plus follower resistance (~900 Ohm) into that load is a
   70 ps pole. Fix: sinks cross-driven from the opposite tank side (class AB), hold cap
   15 fF (the plan's ~50 fF is the whole hold node with the pump's input and wire, ~32 fF),
   switch 8 um: 20 mV/ps at 0.82 mW. Going further costs power and tank load: a 20 um
   follower at 200 uA gave 18.9 mV/ps at 0.95 mW and 30.8 fF a side (50 fF hold).
2. Three-stage sampling clock: ck fell 120 ps after ref_s and ref_s itself rose in
   ~60 ps. Fix: ck driven by one inverter from ref_s, refbuf's ref_s driver sized for
   ~60 fF.
3. Switched-tail pump (the plan's form): charging the pair's sources and the mirror diodes
   from rest took ~300 ps of a 0.5 ns pulse and kicked the hold nodes by ~50 mV common
   mode at each pulse. Fix: the pair and mirrors run while en is high; the pulse switches
   only the output devices.
4. Output gates switched onto the diodes: charge sharing pulled the I2 diode down 70 mV
   and the PMOS side settled in ~300 ps. Fix: switches in the output devices' sources,
   gates left on the diodes, always-on switch copies in the diodes' sources.
5. Source switches alone: after each pulse the PMOS output kept sourcing from its floating
   source node (+2.3 fC, then +6 fC with an NMOS-only clamp). Fix: a pass gate from each
   output source to its gate between pulses.
6. The PMOS source's 0.55 V step at turn-on lifted its diode through Cgs and cost
   -2.5 fC. Fix: 3.6 fF from pbi onto the diode (turn-on residual at tt: -0.3 fC).
7. refbuf standby at 31 uW (then 28 uW) against 25 uW. Cause: NAND gating behind a
   re-buffer made the whole ref path toggle in standby, and the first flip-flop was clocked
   through an extra inverter. Fix: small NOR gates on the input inverter, the /4 clocked
   straight from it: 24.6 uW at tt.
8. Pump compliance at ss: at 0.95 V out on 1.14 V and 125 C the charge slope fell to 51 %.
   Fix: PMOS output and diode 24 um / 0.13 um (same gate area as 12 / 0.26, four times
   W/L), NMOS output 8 um: 91 % at 0.95 V and 97 % at 0.25 V (ss).


## Loop filter and bias: lpf, bias

(Block notes: `docs/blocks/lpf.md`.)


The figures in these entries come from the benches at the block's earlier states or from
prototype decks kept in the run folder (not committed), all on the schematic.

1. **Bias legs out of saturation at ss.** A pin at 0.89 V with vdd at 1.14 V left the first
   legs (4u/2u mirror, |Vgs| ~0.5 V at 5 uA) at the edge of saturation: 6 % spread. Fix:
   M3/M4 and the legs widened (8u and 16u at L 2u), halving the overdrive: 3.1 % at ss.
2. **Follower error of tens of mV.** The first follower (1u-L pairs, 2u-L loads) was off by
   +12/-53 mV over c1 = 0.2-0.95 V at ss. Cause: the kit's lv devices have an Early voltage
   of only ~1.4-2.2 V at 0.5 uA for L = 1-4u (8u reaches ~7.6 V; prototype DC deck, NMOS at
   W/L = 4, tt and ss), so a 5T stage has a gain of ~40, and the load's headroom at
   c1 = 0.9 V, vdd 1.14 V. Fix: 4u-L pairs and wide 2u-L
   loads: +5.5/-11.4 mV at ss over 0.3-0.9 V. Longer loads lost headroom at 0.9 V; a
   cascoded or two-stage follower was not tried. The error stays in `offset_mv` and
   `step_mv`.
3. **C1 leaked through SWB's well.** With SWB's PMOS well at vdd its drain junction on c1
   leaked ~4.3 nA at ss, 125 C (prototype op deck), ~8 mV in 100 us on C1's 56 pF, whatever
   the follower did. Fix: SWB's PMOS in its own n-well tied to mid, which the follower
   holds within a few mV of c1 (and SWA's PMOS likewise, for lower resistance at slow and
   cold corners).
4. **Follower leaking into the loop when off.** With only its tails switched off, the
   follower's mirror gates floated and its PMOS output device leaked 54 nA into mid at X2
   with vtune at 0.3 V (11 nA at 0.9 V), in normal operation. Fix: two small devices pull
   the mirror gates to the rails when hold = 0: 2.8 nA. Its off NMOS output (4u/2u) still
   leaks 80-120 nA out of mid at X2: long-L lv NMOS leak more than short ones in this kit
   (at 125 C, ff: ~5 nA/um at L = 0.13u, ~29 nA/um at 0.3u). (Prototype op deck with the X2
   header, with and without the two devices; not a committed bench.)
5. **Preset switch leakage in hold.** With the ladder switched at its bottom, every tap
   sat at vdd in standby and the 0.6 V path's PMOS leaked ~0.2 uA into mid at X2 (prototype
   op deck), raising
   the follower error at c1 = 0.3 V to 14 mV. Fix: the ladder is switched at its top (taps
   at vss when off, the PMOS paths then firmly off) and the NMOS preset paths carry a third
   series device on hold_b, so two stacked off devices block them in hold.
6. **Capacitance read biased by leakage.** At X2 the bench read C1 as 94 pF: the 1 kHz
   capacitance came from Im(Z), which a leakage conductance on `in` inflates. Fix: read it
   from Im(1/Z); the known-answer network now has 30 MOhm across it, and the old read fails
   against it.
7. **Supply power read at one instant.** In the quiet 100 us hold transient, i(vdd) at one
   time point jumps by ~15 % with the time step. Fix: the mean over 10-90 us.
8. **Window and ladder on in standby.** The window was enabled by `en` alone, but the top
   level ties the lpf's `en` to the bias's `en_lpf`, which stays high in standby for the
   follower's bias: the ladder (~0.1 mW) and the comparators would have stayed on against
   the 100 uW standby row. Fix: the window enable inside the lpf is en AND NOT hold (a NAND
   and an inverter); hold_tb now runs with en high by default and with en low (`-en0`),
   with equal figures.
9. **--set not reaching expressions.** `--set tramp=`/`--set v0=` replace only `{tramp}` or
   `{v0}` literally, so `{tramp+30u}` kept the default and the known answers failed. Fix: an
   intermediate `.param` carries the set value into expressions.


## Frequency-locked helper: div_cml, div_tspc, div64, pfd, dz_pump

(Block notes: `docs/blocks/div.md`.)


1. **Divider stayed in its balanced state.** A noiseless simulation starts a divider at
   its symmetric operating point, and with the first sizes (clock 3 um, pairs 1-1.5 um,
   1-2.4 kOhm) the latch loop gain was below 1, so nothing toggled, at ss at any
   frequency. Cause: too little current per latch and too low a load; the pairs' gates sit
   near vdd and their sources near vss, so they run at a large overdrive and a low gm/I.
   Fix: 5 um clock switches, 3 um pairs, 1.9 kOhm loads; the bench starts from an
   unbalanced slave latch (`.ic`), standing in for noise.
2. **A tail current source did not fit.** With a mirrored tail under the clock pair the
   tail sat at 40 mV (in triode) at tt and the current fell to half. Cause: tail, clock
   pair, latch pair and a 0.45 V load drop do not fit in 1.14-1.2 V. Fix: tail-less
   latches with AC-coupled clock gates biased at the reference's gate voltage.
3. **An inverter biased at its switching point cannot amplify 4.5 GHz.** The first
   converters (AC-coupled self-biased inverter on one slave output; then a resistor-loaded
   NMOS stage) gave 0.1-0.4 V at 4-4.75 GHz and the TSPC saw no clock at ss. Cause: at its
   switching point a 0.8/1.3 um inverter carries 15 uA (moderate inversion); its unity-gain
   frequency into 5 fF is 7.3 GHz at tt and 4.7 GHz at ss (AC runs in the run folder).
   Fix: a differential pair with a 0.75 V swing in front, so the self-biased
   inverter works in large signal.
4. **A PMOS header on the self-biased inverter cost its swing.** With a 3 um header the
   first TSPC dropped edges at 9.5 GHz, tt (c1 periods of 4 and 7 input periods). Fix: an
   NMOS footer (4 um) with a PMOS pull-up on the inverter's output for standby.
5. **cmos_out's duty cycle starved the TSPC.** At 9 GHz, ss, cmos_out was high 140 ps and
   low 80 ps (64 %); the TSPC needs its low phase to precharge and lost edges. Cause: the
   chain after the pair stretches one phase. Fix: an output stage with equal widths
   (2.6/2.6 um), whose low switching point brings the duty to 48 % (8 GHz, tt) and 51 %
   (9 GHz, ss; final sizes, scratch copy of div_tb with the waveforms written).
6. **TSPC reset in the qb pull-up was too slow.** A reset PMOS in series with the stage-3
   pull-up left qb at 0.73 V within the half period at 4.5 GHz, ss. Fix: reset on the
   precharged node b (pull-down plus a series PMOS in the precharge), and a 1.4 um stage-1
   PMOS stack, which is what limited the stage at ss (a sine clock through 300 Ohm: 5.25
   GHz at ss, 7.5 GHz at tt, scratch runs in the run folder).
7. **The kit's MOS model is not linear in width beyond about 10 um a finger.** An 80 um
   single-finger PMOS carried what a 2 um one does (24 uA); 20 um single fingers were also
   off. Fix: every wide device in fingers of at most 5 um (`ng` with the kit's area
   formulas). A second effect of the same kind: a 0.15 um wide device runs at about twice
   the current density of a 0.3 um one, so mirror references are 0.3 um or wider.
8. **Pump switches: the first two arrangements lost most of the current.** A 24 um PMOS
   drain switch left its source node at 0.77 V and passed 0.2 mA; source switching then
   kicked vbp by 0.13 V through the sources' gate capacitance (1.06 mA instead of 1.8 mA)
   and let the sources' inner node (an estimated 200 fF) discharge into out for about
   0.3 ns after each pulse. Fix:
   drain switching with a 60 um PMOS switch (15 fingers), the sources' gates held by MIM.
9. **The dead zone was set by the switch drivers, not by the delay.** With the AND after
   the delay, the narrowest pulse the drivers pass (80-105 ps at tt) made the dead zone
   regardless of the ramp current, and the difference pulse had been stretched unequally
   by a slow NAND3 input. Fix: the other input reaches the NAND3 through three inverters,
   widening every difference pulse by a fixed delay; the ramp currents then set the edges
   (2.8 and 4.2 um sources for +61.7/-60.2 ps at tt).
10. **Standby leakage into out was 11.8 nA at 125 C.** The off PMOS source held its inner
    node near vdd, so the 60 um switch leaked with its full drain voltage. Fix: a 0.3 um
    NMOS pulls that node to vss when en is low (3.3 nA at ss). A matching pull-up on the
    DN side made the worst case worse (5.1 nA at 0.25 V) and was left out.
11. **The first fast crossing run showed the converter was marginal.** At ss MOS with fast
    passives the divider counted only to 8.8 GHz (lower rppd loads and MIM coupling).
    Fix: converter tail 8 -> 10 um and loads 3.2 -> 3.7 kOhm: 9.2 GHz there, and ss went
    from 9.2 to 9.5 GHz, tt from 12.0 to 12.5 GHz.
12. **Bench: the first div edge after the PFD's enable was lost at ss.** With en rising at
    0.55 ns and the div edge at 0.7 ns, the flip-flop was still recovering from reset and
    UP stayed on for a whole period (+5979 fC at -300 ps). Fix: en at 0.35 ns, first edges
    at 1.5 ns. Also in the benches: ngspice's `compose` reads `-300 -250` as a subtraction,
    so the skew lists are written shifted; operating points with floating nodes printed
    "gmin stepping failed", which the runner counts as a failure, so the leakage is
    measured in a transient.


## Clock distribution: quad_div, pre_buf, clk_buf

(Block notes: `docs/blocks/quad.md`.)


1. **Divider sat at its balanced point.** A symmetric ring with a symmetric clock has a
   metastable equilibrium that transient analysis keeps. Fix: the bench starts the master
   latch from one state (`.ic`).
2. **No division at tt.** 8 um track and 6 um latch pairs at ~0.5 mA a side with
   240-350 Ohm loads gave a latch loop gain below 1, so the held state decayed. Fix:
   12 um track and latch pairs, 355 Ohm.
3. **Clock too weak at the gates.** A 37 fF coupling cap against the gates of two
   12 um clock devices passed only +-0.17 V, and the "off" clock device still conducted.
   Fix: 75 fF coupling, clock devices 14 um; the input is then 30 fF a side.
4. **Divider stopped at ss with the route and pre_buf on its latches.** 50 fF of route
   plus a 48 um pre_buf pair on each latch output: no division even at tt; with a
   smaller pre_buf input, none at ss above 8 GHz.
   Fix: an output buffer per phase in quad_div, and pre_buf placed beside quad_div
   (15 fF route).
5. **A dead chain still gave an err_ps.** With the divider stopped, microvolt residues
   still crossed zero and the deck reported -0.17 ps. Fix: a lane swing under 100 mV is
   an error and no err_ps is printed.
6. **pre_buf mirror too large and too small.** A single 500:1 mirror from 10 uA is out
   of range; the first two-step chain used a 0.5 um x 0.35 um reference, whose Vt mismatch
   (about 9 mV, kit figure) was estimated to move the I and Q pre_buf tails apart by
   ~14 %, 0.27 ps at the measured 0.02 ps per %. Fix: x10 then x50, with a 2 um x 1 um
   reference and 20 um x 0.5 um PMOS.
7. **pre_buf tail in triode.** A 24 um pair at 2.25 mA a side needed 0.77 V of Vgs,
   leaving 0.21 V across the tail, which then gave 3.7 mA of its nominal 4.5 mA. Fix:
   32 um pair, 200 um tail at 0.35 um (x50 of 100 uA). Partly open: at tt the tail still
   sits at 0.215 V and gives 4.46 mA of its nominal 5 mA.
8. **Clock coupling still settling in the window.** 10 kOhm bias resistors with
   ~125 fF gave a 1.3 ns time constant; the sine's start left opposite DC offsets on the
   two clock gates, -0.26 ps of spacing error at 1.5-2.5 ns. Fix: 2.5 kOhm (0.3 ns), the
   window moved to 2-3 ns: -0.012 ps.
9. **Mismatch far over budget** (open): see `docs/blocks/quad.md`, "Mismatch Monte Carlo".

## Loop equations and behavioural loop (model/)

(Block notes: `docs/blocks/model.md`.)


**Picosecond tests that passed anything.** A test that dropped the reference-edge-to-pulse
delay from `loop.cycle_response` still passed. Cause: `pytest.approx` has a default absolute
tolerance of 1e-12, larger than any time error written in seconds (20 ps = 2e-11), so every
comparison of seconds passed within a picosecond or more, whatever its `rel`. Second cause:
the first cycle can't see the delay, since vtune is at rest during it. Fix: every comparison
of seconds in `tests/test_loop.py` sets `abs=0`; the known-answer test checks the second
cycle too, with a 2 ns delay so that it shows. The dropped delay now fails.

**A 20 ps step is not small.** 20 ps is 1.0 rad of VCO phase at 8 GHz, where the sampled
sine gives 0.84 of its linear gain. Cause: the detector is A_s·sin(θ), not A_s·θ. On the
20 ps step, the linear per-cycle loop departs from the sine one by up to 1.2 ps (6 % of the
step). The continuous linear form (`step_response`) departs by only 0.41 ps (2 %), because
the gain it loses to the sine is about what the pulse gains by arriving early in each cycle.
Fix: the transistor loop is compared with `cycle_response(detector="sin")`, which is exact
for an ideal sample-and-hold and follows the behavioural deck within 0.005 ps a cycle
(`python3 model/run_behav.py`, tt). Don't compare it with the continuous form or the linear
one.

## Integration and the lock bench

1. **The whole IP had no operating point.** The first transient of the whole IP stopped
   before it began: "Transient op failed, timestep too small; trouble with node
   xip.xdiv.c2b". Cause: the TSPC stages' internal nodes are dynamic while their clock
   rests, so at DC they float and the solver cannot place them. Fix: the bench holds the
   divider's reset (`rst_div`) for the first nanosecond, as the logic does at start, which
   ties those nodes; the operating point then converges.
2. **The runner called a good run failed.** spicerun counted "gmin stepping failed" and
   "source stepping failed" as failures, though the transient's own operating point then
   finished. Fix: those two warnings are passed over; a run whose operating point really
   fails still says so in other words, and fails.
3. **A preset vtune that was not there.** In a first integration trial the filter was
   preset to 0.6 V by `.ic`, but in one run vtune stood at 0.537 V, so a slope taken
   between the preset values was wrong (-4.3 GHz/V). Cause: `.ic` named `xip.vtune`, a
   port of the IP whose net is the top-level `vtune_mon` ("IC on non-existent node,
   ignored"). Fix: the top-level net is preset, and the bench reads vtune back as it stood
   in each tuning window and takes the slope from those values.
4. **The SSPD pump took 60 ns to turn on.** With `en_pump` stepped high at 8 ns, vtune did
   not move until about 68 ns, while a 1.8 MHz residual frequency error drifted the phase
   from 25 to 39 ps (run of `make lock` on the first commit: its cycle record). Cause: the
   pump's bias leg and tail mirror gates (about 0.3 pF) charge from the 10 uA leg. Fix in
   the bench: the pump is on from the operating point, as it is after the logic's
   handoff, and the phase error is set at the first sampling instant after the oscillator
   has started. The turn-on time stays a property of the block for the logic's sequencer
   (enable the pump's leg ahead of the handoff).
5. **The held voltage read the start's error low.** On that run the held-voltage form gave
   11 ps where the tank's crossing was 34 ps late. Cause: the sampler's held swing
   compresses (it saturates near +-0.33 V against a 0.46 V input peak), so the
   arcsine of held over input peak only holds near lock. Fix: the start's error is read in
   the timing form less the detector's own zero, which is taken over the judged cycles
   where both forms agree (within 0.1 ps there); err_ps keeps the held form near lock.
6. **Lock bench helpers had no tests.** The lock bench picks its start instant
   (`first_settled`) and reads vtune back (`window_mean`) with code of its own, written
   without tests at first. Fix: `tests/test_lock_helpers.py`, known answers in both orders
   and bad inputs that must raise.

