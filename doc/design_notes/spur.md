# Design notes: reference spur bench

The reference spur is estimated by `benches/spur.py` from two mechanisms at lock. The
sampler's kick on the tank at every reference edge moves the tank's crossings, which is
phase modulation at the reference and its harmonics. The pump's pulses leave a ripple on
vtune, which is frequency modulation through the oscillator's gain. The bench measures
the first on the transistor oscillator and the second on the transistor detector, pump
and filter around a behavioural tank, and adds the two sidebands at each harmonic as if
they were in phase. Every figure is an estimate from the schematic, and none comes from
a spectrum of the locked loop itself.

## 1 The bench

The bench runs two decks at the corner in three runs, one after the other on one core. Both take the
corner's header and the schematic netlists of the cells listed in the bench's entry in
`signoff/sumloc.toml`.

- `benches/spur_vco.sp` holds the dual-core oscillator with its loads: the detector and
  the pump's inputs, the CML divider and the first TSPC stage on core A, the quadrature
  divider with lumped pre-buffer inputs on core B, the bias block and the reference
  buffer. The band is the lock bench's preset for the corner. vtune is held at 0.5 V for
  4 ns and at 0.7 V for 2.5 ns, with the sampler tracking, and each point's frequency is
  read over its last 16 cycles. The run is then stopped, vtune is moved to the lock on
  the straight line through the two points, and the reference is started on a tank
  crossing with a guessed buffer delay. While the reference is high after each edge, the
  run stops again and moves the reference for the next edge by the error seen at this
  one. The second edge samples 8 ps before a crossing and the third on one, and the
  pump's charge at those two gives the detector's zero, the error at which the charge a
  cycle is zero. The fourth and fifth edges sample at that zero, as the locked loop does,
  and the crossings over the last whole reference period (a falling and a rising edge)
  give the kick. The pump's charge at the fifth edge checks the zero.
- `benches/spur_loop.sp` holds the bias block, the reference buffer, the detector, the
  pump and the filter, with the helper's pump off on the filter node and the varactors'
  estimated 0.1 pF on vtune, around the behavioural oscillator of the lock bench
  (`model/vco_phase.va`). The tank is 1/f^2 linear in vtune through the two points. Both
  loop runs start at the lock voltage. A first run of two periods starts with the tank's
  crossing at the detector's zero, and the main run at the zero that the first run's
  first cycle gives (section 2.6). vtune is read over 4 whole reference periods after 2.

The figures are computed as follows.

- Ripple: vtune is sampled 400 times a period, the straight line through the means of
  the periods is taken out, and a DFT whose bins fall on n f_ref gives A_n. Each sideband
  is 20 log10(Kvco A_n / (2 n f_ref)) (narrow-band FM), with Kvco the slope of the tank's
  fit at the lock.
- Kick: each rising crossing of the tank less its place on a uniform grid over one
  reference period gives a timing deviation, whose DFT gives t_n at n f_ref. Each
  sideband is 20 log10(pi f_vco t_n) (narrow-band PM). Both cores are read and the larger
  is taken.
- Each harmonic's sideband is the sum of the two amplitudes. `ref_dbc` is the largest of
  the first eight harmonics, at the 8 GHz tank. The lane clocks at 4 GHz come from core B
  through a divider by 2, which lowers every sideband by 6.02 dB (`ref_dbc_out`).

The bench's figures are listed in the following table.

| figure | meaning |
|---|---|
| kvco_mhz_v, vtune_lock_v | the tank's slope and lock voltage from the two points |
| kick_phase_ps | the tank's crossing less the sampling instant at the kick's rising edge |
| detector_zero_ps, pump_fc_per_ps | error at which the pump's charge a cycle is zero, and its slope |
| zero_charge_fc | the pump's charge at the fifth edge, which samples at that zero |
| lock_err_ps, lock_charge_fc | mean error and charge a cycle of the loop over the transform |
| ripple_uv_n, ripple_dbc_n | vtune ripple at n f_ref and its FM sideband |
| kick_a_fs_n, kick_b_fs_n, kick_dbc_n | timing modulation of core A and core B, and the larger one's PM sideband |
| spur_dbc_n | both sidebands added |
| ref_dbc, ref_harmonic, ref_dbc_out | the largest, its harmonic, and the same at the 4 GHz output |

## 2 Failures met

### 2.1 The kick depends on where the sampler samples the tank

The first cut clocked the sampler from the start with a fixed reference delay and read
the kick at both tuning points, where the tank ran free of the reference. The sampling
instant then fell wherever the tank happened to be. At tt, four reference delays a
quarter of a VCO cycle apart gave the sidebands at f_ref in the following table.

| delay shift (ps) | sampling at | sideband at 0.5 V (dBc) | sideband at 0.7 V (dBc) |
|---|---|---|---|
| 0 | near a falling crossing | -67.5 | -64.1 |
| 31 | near a peak | -65.2 | -60.4 |
| 63 | near a rising crossing (as in lock) | -66.8 | -64.0 |
| 94 | near a peak | -65.0 | -60.5 |

- Cause: the kick is a charge pushed into the tank through the detector's buffer when
  the sampling switch opens and the dummy closes, and its effect on the phase depends on
  the tank's phase at that instant. In lock the loop holds the sampling instant on the
  rising crossing.
- Fix: the oscillator run stops after the two points and aims the reference at the
  tank, measuring the error at each edge and moving the reference by it (section 1).
  Commit 9cdadda aimed the judged edge at the crossing, within 0.3 ps. Section 2.5 moved
  it to the detector's zero.
- Run: the first cut's oscillator deck at tt, band 13, with the reference delay shifted
  by hand (run folders).

### 2.2 An abrupt vtune step rang in the pump's current

The first aimed run moved vtune with `alter` on a DC source, and the pump's charge at
the aimed edges read -12 to -26 fC depending on the integration window.

- Cause: a step of an ideal source across capacitors makes the trapezoidal rule's
  capacitor currents alternate in sign every step, with little damping. The pump's
  output, tied to vtune through the charge-reading source, carried +-10 mA at ss for
  nanoseconds after the step, and any window of an odd number of steps kept about 10 fC
  of it. Node voltages were not affected: the kick at ss read -58.7 dBc before and after
  the fix.
- Fix: vtune is a behavioural source that moves between levels on a 100 ps raised
  cosine, set by `alter` on its inputs, which load nothing.
- Run: the bench's oscillator run at ss, by hand with its functions (run folder).

### 2.3 The pump's pulse outlasts 1.2 ns at ss

At ss the pulse starts about 0.42 ns after the sampling edge and ends at about 1.2 ns,
where the charge window ended, so the third edge's charge was cut short.

- Fix: the window and the second correction run to 1.6 ns after the edge.
- Run: as 2.2.

### 2.4 The loop started away from its zero

The first loop runs started with the tank's crossing on the sampling instant. At ss the
detector's zero lies 7.6 ps later, so over the transform the loop still moved 10.3 fC a
cycle and the error was 3.3 ps, and the settling's charge made a vtune ripple of 0.68 mV
at f_ref (-72.3 dBc). At ff it moved 5.8 fC a cycle (-74.6 dBc). The sum with the kick
read 1.7 dB above the kick alone at ss and 3.8 dB at ff.

- Cause: the loop's balance is the detector's zero, several picoseconds from the
  sampling instant at ss and ff, and the loop, at about 5 MHz, takes far longer than the
  bench's ten periods to get there.
- Fix: the oscillator run measures the zero on the transistor tank (section 1), and the
  loop starts there. At ss the loop then moved -0.2 fC a cycle over the transform, and the
  ripple at f_ref fell to 24 uV (-101.3 dBc).
- Run: `signoff sim signoff/sumloc.toml spur --corner ss` and `--corner ff` on commit
  9cdadda, and `--corner ss` on commit 8c0dade.

### 2.5 The falling edge's kick follows the held sample

With the judged rising edge on the crossing, the kick at f_ref at tt read -66.0 dBc on
the bench of commit 9cdadda (core A) and -64.5 dBc on commit 8c0dade, although the
rising edge's kick was the same in both (the tank 4.7-5.1 MHz fast for one cycle, then
0.4 MHz and less for five). The falling edge's kick had changed from 1.6 to 1.0 MHz for
one cycle.

- Cause: the falling edge closes the sampling switch again, and the held voltage, which
  the previous rising edge sampled, is shared back onto the follower and the tank. On
  9cdadda that edge followed the first, unaimed edge (43 ps from its crossing), and on
  8c0dade the second, aimed 8 ps before its crossing. The rising and falling kicks lie
  half a period apart, so at f_ref they partly cancel and their difference sets the
  sideband.
- Fix: the judged rising edge and the one before it sample at the detector's zero, as
  the locked loop does, so the held voltage is the locked loop's.
- Run: `signoff sim signoff/sumloc.toml spur --corner tt` on commits 9cdadda and 8c0dade;
  the kicks by cycle from the 8c0dade run's oscillator record and from a hand run of the
  9cdadda oscillator deck at tt (run folder).

### 2.6 The behavioural loop balances away from the transistor tank's zero

On commit abc97c8 the loop run started at the detector's zero found on the transistor
tank. At ff that zero was -5.84 ps, but the first cycle of the loop put -3.9 fC into the
filter, and over the transform the loop still moved -2.7 fC a cycle. The settling's
ripple at f_ref (0.20 mV, -82.6 dBc) added 2.1 dB to the kick's -71.5 dBc. The zero that
the loop itself balances at lies 2.0 ps from the transistor tank's at ff, and 0.37 and
0.08 ps at tt and ss (section 4).

- Cause: not settled. The behavioural tank is a sine with the transistor tank's peak,
  while the transistor tank's crossing is shaped by its harmonics and kicked at the
  sampling instant, and each sets the held voltage a little differently.
- Fix: the loop runs one cycle from the transistor tank's zero, and the main run starts
  at the zero that this cycle's charge and the pump's slope from the oscillator run give.
- Run: `signoff sim signoff/sumloc.toml spur --corner ff` on commit abc97c8, and on
  commit 4e61bbf for the fix (section 4). At ff the loop then moved 0.86 fC a cycle, and
  the sum fell from -69.35 to -70.29 dBc.

## 3 Time step of the loop run

The loop run uses a 5 ps step, while the oscillator run keeps the 2.5 ps of the lock
bench. The loop's tank is behavioural, so no oscillator frequency rests on the
trapezoidal rule. At tt the same loop run at 2.5 and 5 ps gave the ripple at the first
eight harmonics within 0.5 dB and the errors within 0.03 ps, in 7.3 and 3.9 minutes
(hand runs with the bench's functions, run folders).

## 4 Results

The bench's figures on the final bench are given in the following table, each from
`signoff sim signoff/sumloc.toml spur --corner C` on commit 4e61bbf with the schematic
netlists, one corner at a time on one core. The sidebands are at the 8 GHz tank unless
marked. All are estimates.

| figure | tt | ss | ff |
|---|---|---|---|
| band, lock voltage (V) | 13, 0.6136 | 8, 0.6261 | 19, 0.5734 |
| Kvco at the lock (MHz/V) | 181.7 | 177.3 | 185.1 |
| tank amplitude at the lock (V, differential peak) | 0.577 | 0.518 | 0.650 |
| detector's zero on the transistor tank (ps) | 0.86 | 7.58 | -5.84 |
| pump's slope (fC/ps) | 2.26 | 2.28 | 1.96 |
| pump's charge at the fifth edge, on that zero (fC) | 0.45 | -0.47 | -0.58 |
| loop's zero on the behavioural tank (ps) | 1.23 | 7.66 | -3.83 |
| loop's charge a cycle over the transform (fC) | -0.07 | -0.15 | 0.86 |
| vtune ripple at f_ref (uV) | 22.9 | 28.9 | 107.1 |
| ripple's sideband at f_ref (dBc) | -101.6 | -99.8 | -88.0 |
| kick at f_ref, core A / core B (fs) | 26.0 / 25.8 | 47.2 / 47.2 | 10.6 / 10.2 |
| kick's sideband at f_ref (dBc) | -63.7 | -58.5 | -71.5 |
| kick's sideband at 2 f_ref (dBc) | -68.5 | -65.8 | -75.5 |
| ref_dbc, at f_ref (dBc) | -63.59 | -58.44 | -70.29 |
| ref_dbc_out, at the 4 GHz lanes (dBc) | -69.61 | -64.46 | -76.31 |
| minutes: oscillator run, loop runs, bench | 2.7, 1.6, 4.3 | 2.0, 1.3, 3.4 | 3.4, 2.1, 5.5 |

The row's limit of -40 dBc is met at every corner with 18.4 dB to spare at ss, and the
plan's target of -55 dBc with 3.4 dB. The largest sideband lies at f_ref at every
corner. The bench's time follows the machine's other load: the ff run shared the
machine with a load of about 12 on 8 cores, and tt with about 6 to 9. The ripple at ff
still carries the loop's settling (0.86 fC a cycle) and adds 1.2 dB to the kick there;
at tt and ss it adds 0.1 dB or less.

The figure moved with the bench's changes as follows (same command).

| commit | tt | ss | ff |
|---|---|---|---|
| 9cdadda, judged edge on the crossing, loop started on it | -65.42 | -57.19 | -65.48 |
| 8c0dade, zero found, loop started there | -64.44 | -58.79 | not run |
| abc97c8, judged edges at the zero | -63.55 | -58.46 | -69.35 |
| 4e61bbf, loop started at its own zero | -63.59 | -58.44 | -70.29 |

## 5 Which mechanism dominates

The kick dominates at every corner, at f_ref by 38 dB at tt, 41 dB at ss and 16.5 dB at
ff.

The kick's size agrees with the lock bench's account of the tank. There, after every
rising reference edge, the tank runs 4-5 MHz fast for two VCO cycles at ss, a timing step
of about 0.14 ps a reference period. A timing sawtooth of that step has 45 fs at f_ref,
which is -59.0 dBc at 8 GHz. The bench reads 47 fs (-58.5 dBc) at ss. By cycle, with the
edges at the zero, the rising edge put the tank 4.7 MHz fast for one cycle at tt and
0.4 MHz and less for four more, and 5.9 MHz at ss followed by 1.8, 0.7 and 0.6 MHz and
less for eight more. The falling edge added 0.5 MHz for one cycle at tt and 0.1 MHz at
ss. The longer tail makes the kick largest at ss, and a step once a period puts the
second harmonic about 6 dB below the first, as the table shows. These by-cycle figures
come from the bench's oscillator run at tt and ss, made by hand with the bench's
functions on the decks of commit abc97c8 (run folders).

The ripple is small because at the zero the pump's pulse carries almost no net charge.
What remains is the pulse's own shape, 20-50 uV at tt and ss. For a -55 dBc sideband at
f_ref the ripple would have to be about 4.9 mV at a Kvco of 180 MHz/V.

The kick was not reduced, since the row is met with 18 dB to spare. Against the plan's
-55 dBc target the margin at ss is 3.4 dB. A smaller kick would have to come from the
detector's buffer and sampling switches (`ip/sspd.sp`), which were not changed here.

## 6 What the bench leaves out

The bench leaves out the following, each checked once by hand or argued.

- The kick's path into vtune through the varactors. The oscillator deck of commit
  9cdadda, with the pump on a source of its own, read the current into vtune at tt at
  the first eight harmonics under 10 nA, and the tank's common mode at f_ref under 2 uV. Through the
  filter's 0.5 kOhm seen from vtune that is under 5 uV of ripple, below -118 dBc (run
  folder).
- The loop's response to the kick. The loop's bandwidth of about 5 MHz lies far below
  f_ref, so the kick's phase modulation at f_ref passes the loop unchanged, and the bench
  reads it with the loop open.
- The supply and the substrate. Both runs have an ideal supply, so no block's current
  couples into the tank through them, and the reference's own feedthrough is not
  modelled.
- The divider to the lanes, whose 6.02 dB is taken as exact, and the lane buffers.
- A longer reading of the kick. At ss, one and two reference periods at the lock gave
  the first eight harmonics within 0.3 dB (bench functions with a fifth period added,
  run folder).

## 7 No lock point at ss after the tank was re-centred

The spur bench at ss stopped in run CI7: band 8 no longer reached 8 GHz between its two
tuning points (0.5 and 0.7 V).

- Cause: the fixed MIM shrank with the divider's larger load, and band 8 at ss locks at
  0.383 V. The lock bench's rule stepped to band 9, which locks at 0.598 V, but the spur
  bench takes the preset band alone.
- Fix: the preset band at ss is 9 in the lock bench's table, which the spur and noise
  benches read, and the quad decks pick the same band. The noise bench's tuning points
  moved to the new lock points.
- Run: `signoff sim signoff/sumloc.toml spur --corner ss` after the change (run SPS).
