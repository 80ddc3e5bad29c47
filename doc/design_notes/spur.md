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

The bench runs two decks at the corner, one after the other on one core. Both take the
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
  (`model/vco_phase.va`). The tank is 1/f^2 linear in vtune through the two points. The
  run starts at the lock voltage with the tank's crossing at the detector's zero, and
  vtune is read over 4 whole reference periods after 2.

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
- Run: `runs/scratch/vco4_ss` (bench functions at ss, run folder).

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
- Run: `signoff sim signoff/sumloc.toml spur --corner ss` and `--corner ff` on the bench
  of commit 9cdadda (first cut), and `--corner ss` on commit 8c0dade.

### 2.5 The falling edge's kick follows the held sample

With the judged rising edge on the crossing, the kick at f_ref at tt read -66.0 dBc on
the bench of commit 9cdadda (core A) and -64.5 dBc on commit 8c0dade, although the rising edge's kick was the
same in both (the tank 4.7-5.1 MHz fast for one cycle, then 0.4 MHz and less for five).
The falling edge's kick had changed from 1.6 to 1.0 MHz for one cycle.

- Cause: the falling edge closes the sampling switch again, and the held voltage, which
  the previous rising edge sampled, is shared back onto the follower and the tank. On
  9cdadda that edge followed the first, unaimed edge (43 ps from its crossing), and on
  8c0dade the second, aimed 8 ps before its crossing. The rising and falling kicks lie
  half a period apart, so at f_ref they partly cancel and their difference sets the
  sideband.
- Fix: the judged rising edge and the one before it sample at the detector's zero, as
  the locked loop does, so the held voltage is the locked loop's.
- Run: `signoff sim signoff/sumloc.toml spur --corner tt` on commits 9cdadda and 8c0dade;
  the kicks by cycle from their oscillator records.

## 3 Time step of the loop run

The loop run uses a 5 ps step, while the oscillator run keeps the 2.5 ps of the lock
bench. The loop's tank is behavioural, so no oscillator frequency rests on the
trapezoidal rule. At tt the same loop run at 2.5 and 5 ps gave the ripple at the first
eight harmonics within 0.5 dB and the errors within 0.03 ps, in 7.3 and 3.9 minutes
(hand runs with the bench's functions, run folders).

## 4 Results

RESULTS

## 5 Which mechanism dominates

DOMINATES

## 6 What the bench leaves out

LEAVES
