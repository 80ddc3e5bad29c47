# Design notes: clock chain

These are the failures met in designing quad_div, pre_buf and clk_buf and their bench,
each with its cause, its fix and the run that showed it. Every run is on the schematic and
uses `benches/quad_tb.sp` unless it says otherwise.

## 1 Divider sat at its balanced point

- Cause: a symmetric ring with a symmetric clock has a metastable equilibrium, which a
  noiseless transient keeps.
- Fix: the bench starts the master latch from one state (`.ic`).
- Run: tt.

## 2 No division at tt

- Cause: 8 µm track and 6 µm latch pairs at about 0.5 mA a side with 240-350 Ω loads gave a
  latch loop gain below 1, so the held state decayed.
- Fix: 12 µm track and latch pairs with 355 Ω loads.
- Run: tt.

## 3 Clock too weak at the gates

- Cause: a 37 fF coupling capacitor against the gates of two 12 µm clock devices passed
  only ±0.17 V, and the off clock device still conducted.
- Fix: 75 fF coupling and 14 µm clock devices. The input is then 30 fF a side.
- Run: tt.

## 4 Divider stopped with the route and pre_buf on its latches

50 fF of route and a 48 µm pre_buf pair on each latch output stopped the division even at
tt. With a smaller pre_buf input it still stopped at ss above 8 GHz.

- Cause: the latches cannot carry that load at speed.
- Fix: an output buffer per phase inside quad_div, and pre_buf placed beside quad_div
  (15 fF of route).
- Run: tt and ss.

## 5 A dead chain still gave an err_ps

With the divider stopped, microvolt residues still crossed zero and the deck reported
-0.17 ps.

- Cause: the crossing search does not know whether a signal is there.
- Fix: a lane swing under 100 mV is an error and no err_ps is printed.
- Run: tt with en tied low, on a copy of the deck.

## 6 pre_buf mirror out of range, then mismatched

- Cause: a single 500:1 mirror from 10 µA is out of range. The first two-step chain used a
  0.5 µm × 0.35 µm reference, whose Vt mismatch (about 9 mV from the kit's figure) was
  estimated to move the I and Q tails apart by about 14 %, 0.27 ps at 0.02 ps per %.
- Fix: ×10 then ×50, with a 2 µm × 1 µm reference and 20 µm × 0.5 µm PMOS devices.
- Run: tt, with one bias leg at 11 µA for the delay per % of tail current.

## 7 pre_buf tail in triode

- Cause: a 24 µm pair at 2.25 mA a side needed 0.77 V of Vgs, which left 0.21 V across the
  tail, and the tail gave 3.7 mA of its nominal 4.5 mA.
- Fix: a 32 µm pair and a 200 µm tail at L = 0.35 µm (×50 of 100 µA). At tt the tail still
  sits at 0.215 V and gives 4.46 mA, so this is only partly fixed.
- Run: tt, with the device currents printed after the operating point.

## 8 Clock coupling still settling in the window

- Cause: 10 kΩ bias resistors with about 125 fF gave a 1.3 ns time constant, and the sine's
  start left opposite DC offsets on the two clock gates (-0.26 ps of spacing error at
  1.5-2.5 ns).
- Fix: 2.5 kΩ (0.3 ns), and the judged window moved to 2-3 ns, giving -0.012 ps.
- Run: tt.

## 9 Mismatch far over the budget

Thirty fixed mismatch seeds at tt gave err_ps a σ of 2.34 ps against the ±2 ps row at 3σ
(signoff sim quad at tt on the circuits of 55e756f, 140 Ω and 0.75 V drive).

- Cause: quad_div's output buffers and pre_buf have a DC gain (about 1.9) above their
  4 GHz gain (about 0.5-1), so each turns its offset into time 2-4 times worse than offset
  over input slope. Section 14 gives the contributors.
- Fix: pre_buf and clk_buf take their inputs through MIM capacitors and bias their gates
  from a replica drop, and clk_buf reaches its lane through MIM capacitors biased from a
  replica of its own output level. A DC offset then stops at the next capacitor. The σ
  fell to 0.76 ps at tt with the same drive (run on the working tree before e8c9571).
- Run: `signoff sim signoff/sumloc.toml quad --corner tt -j 3`.

## 10 AC-coupled chain still settling in the window

Started as before, from a latched divider (`.ic`), every coupling capacitor charged to a
full swing that the divider then left, and lane 0 read 0.14 ps at 1 ns, still 0.008 ps at
5.5 ns, with 10 kΩ bias resistors (3.4 ns).

- Cause: the operating point holds the latched state, which is a full swing away from
  the mean that the capacitors settle to.
- Fix: the bench starts at the balanced point, where each capacitor holds its
  steady-state charge, and a 10 fC kick sets the divider's state, as in the lock bench.
  The bias resistors are 2.5 kΩ (0.85 ns). The start's imbalance still leaves about
  0.1 ps at 2 ns, so the judged window is 4-5 ns (under 0.01 ps there).
- Run: tt and ss, lane 0 read every 0.5 ns over 6 ns, on a copy of the deck.

## 11 Divider barely dividing with the tank's own amplitude

The bench had driven quad_div with 0.75 V differential peak through 140 Ω at every
corner. Core B gives 0.585 V at tt, 0.52 V at ss and 0.665 V at ff near 8 GHz (vco bench),
through 2π f L Q / 4 a side (251-302 Ω). With that drive the divider's outputs fell to
0.19 V at ss, the lanes to 0.125 V, and the lane gates' slope to 3.5 mV/ps.

- Cause: the clock gates, biased at the reference diode's Vgs, swing only about ±0.16 V
  at ss, so the tail-less clock devices give the latches too little current.
- Fix: the reference diode narrowed from 0.35 µm to 0.18 µm (same L as the clock devices,
  so the bias tracks them), which raises the clock current. At ss the divider gives
  0.29 V and the lanes 0.18 V. quad_div then takes 5.7 mW at tt.
- Run: copies of the deck at ss with the reference at 0.35, 0.25 and 0.18 µm.

## 12 Lane tails mismatched through a 0.18 µm² reference

After AC coupling the lane-to-lane part of err_ps was still 0.30 ps at tt.

- Cause: each clk_buf mirrored its 10 µA leg through a 0.5 × 0.35 µm diode (σ of Vt about
  9 mV, about 9 % of tail current), and a lane's delay moves about 0.02-0.03 ps per % of
  its tail.
- Fix: a 2 × 2 µm reference (about 2 % of tail current), which drives the 2 µm-long tail
  through a ×10 step (section 17). The lane part fell to 0.12-0.14 ps at ss.
- Run: `signoff sim signoff/sumloc.toml quad --corner ss -j 3` before and after.

## 13 Smaller clock devices stopped dividing under mismatch

Clock devices of 12 µm with 98 fF couplings (input still 30 fF) cut the clock devices'
share by a third, and 16 µm latch pairs gave σ 0.569 ps at ss. With 12 µm latch pairs,
four of thirty samples at ss had lanes under 100 mV, and with 16 µm pairs the weakest
sample had 110 mV.

- Cause: the smaller clock devices give the latches less current at ss.
- Fix: none kept. quad_div keeps 14 µm clock devices and 12 µm pairs (weakest sample
  142 mV at ss), since the bands' amplitude at ss goes down to 0.41 V.
- Run: `signoff sim signoff/sumloc.toml quad --corner ss -j 3` with each variant.

## 14 Mismatch contributors

Each figure below is one device's share of err_ps at 1σ: the change of err_ps for a 5 mV
gate offset (a source in series with one gate), a 1 % longer load resistor, a 1 % wider
tail or a 2 nm longer gate (the kit's σ of L), each in a copy of the deck, times that
device's σ from the kit's mismatch models (Vt 3.9 mV µm over √(WL), rppd 1.5 % µm over
√(WL), L 2 nm). A stage's row adds its devices in quadrature: four for a clock pair or
buffer, eight for the latches. The first cut was run at tt with its old drive
(0.75 V, 140 Ω, judged at 2-3 ns), the AC-coupled chain of e8c9571 at ss with the tank's
own drive (judged at 2.5-3.5 ns). Both are from the schematic.

| stage | first cut, tt | AC-coupled, ss |
|---|---|---|
| quad_div clock devices, Vt (0.054 / 0.056 ps/mV, 2.9 mV) | 0.31 ps | 0.32 ps |
| quad_div clock devices, L | 0.09 ps | 0.13 ps |
| quad_div track and latch pairs, Vt and L | 0.56 ps | 0.28 ps |
| quad_div output buffers, Vt (0.134-0.141 / 0.029 ps/mV, 2.7 mV) | 0.74 ps | 0.16 ps |
| quad_div output buffers, L | 0.33 ps | 0.01 ps |
| quad_div buffer tails, I against Q | 0.17 ps | 0.06 ps |
| quad_div loads | 0.26 ps | 0.04 ps |
| pre_buf pairs, Vt (0.186 / 0.009 ps/mV, 1.9 mV) | 0.71 ps | 0.03 ps |
| pre_buf pairs, L | 0.28 ps | 0.13 ps |
| pre_buf loads | 0.17 ps | 0.03 ps |
| common to the lanes, sum | 1.34 ps | 0.50 ps |
| clk_buf pairs, Vt (0.132 / 0.018 ps/mV, 2.0 mV), a lane | 0.51 ps | 0.07 ps |
| clk_buf pairs L, loads and tails, a lane | 0.28 ps | 0.11 ps |
| each lane's own, sum | 0.58 ps | 0.13 ps |

The thirty-sample runs split err_ps the same way. The lane mean's σ (common part) was
1.67 ps for the first cut at tt and 0.49 ps for e8c9571 at ss, and the σ of each lane
about that mean 0.67 and 0.14 ps. The rest of the first cut's common part comes from
devices not listed (mirrors, width and mobility mismatch). The row's statistic, the
signed worst of the four lanes, had σ 2.34 and 0.61 ps.

After AC coupling the divider holds nearly all that is left. Its clock devices turn the
clock's duty cycle into spacing directly, at the tank's slope, and their gate area is
fixed by the 30 fF that core B can carry. Its latch pairs move the instant at which each
latch takes the other's state. Neither is reached by AC coupling after the divider.

## 15 Mismatch row met at tt without margin

With the circuits of e8c9571 and the bench judged at 4-5 ns, thirty samples at ss gave
err_ps a mean of -0.095 ps and a σ of 0.546 ps (-1.73 / +1.54 ps at 3σ), within the
0.6 ps budget, and at tt -0.088 ps and 0.679 ps (-2.12 / +1.95 ps), outside the row,
which is judged at tt. With the lane bias of section 17 (395f875) tt gives -0.037 ps and
0.653 ps, so -2.00 / +1.92 ps, inside the row by 3 fs, and ss gives -0.049 ps and
0.529 ps (-1.64 / +1.54 ps).

- Cause: at tt each quad_div clock device moves err_ps by 0.076 ps per mV of its Vt
  (0.056 at ss), 0.22 ps at its σ, and by 0.095 ps at its σ of L. The four give 0.48 ps
  of the 0.52 ps common to the lanes. The clk_buf pairs, more fully switched at tt, give
  0.038 ps per mV (0.018 at ss).
- Tried: the reference at 0.35 and 0.25 µm (0.060 and 0.074 ps per mV at tt, and a
  divider too weak at ss), 12 µm clock devices with 98 fF couplings (0.064 ps per mV at
  tt, section 13).
- Fix: none within quad_div's sizes, since the clock devices' gate area is tied to the
  30 fF input. Open.
- Run: `signoff sim signoff/sumloc.toml quad --corner tt -j 3` and `--corner ss`; the
  sensitivities from copies of the deck at tt, judged at 4-5 ns.

## 16 Lane slope under 10 mV/ps

The lane buffer gates see 8.0 mV/ps at tt and 5.4 mV/ps at ss (smallest of the eight
pairs, after their coupling capacitors).

- Cause: pre_buf runs nearly linear (gain about 1 at 4 GHz) into about 300 fF a side, the
  100 fF tree and four clk_buf inputs of about 40 fF each behind their capacitors. Its
  32 µm pair at 2.1-2.25 mA a side is velocity-saturated, and quad_div's buffers, with
  0.29-0.39 V at their outputs, do not switch it fully. A fully switched pre_buf gives at
  most its tail over that capacitance, about 13 mV/ps at ss.
- Fix: none yet. Open.
- Run: `signoff sim signoff/sumloc.toml quad --corner tt,ss,ff --samples 0 -j 3`.

## 17 Lane bias slow from a cold start

With the 2 × 2 µm reference mirrored straight into a 144 × 2 µm tail, the 10 µA leg had
to charge about 2.5 pF of gate. After en rose, the lane's common mode was still 48 mV
from its final level at 100 ns at ss, and the supply current settled only after about
150 ns.

- Cause: 290 µm² of mirror gate on a 10 µA node.
- Fix: the reference mirrors ×10 into a PMOS pair, and a 100 µA diode drives the tail and
  the replicas. The supply current settles by 30 ns, and the gates and the lane's common
  mode come within 3 mV of their final level by 75 ns at tt and ss.
- Run: one clk_buf (its tail still 144 µm) and one pre_buf, en rising at 1 ns, 200 ns at
  tt and ss, on a copy of the deck's cells.

## 18 Mismatch row missed on the drawn divider

With the extracted divider in place of its schematic, thirty samples at tt gave err_ps a σ
of 0.774 ps, -2.14 / +2.51 ps at 3σ, against 0.653 ps on the schematic. The divider's
current spread from 3.5 to 5.9 mA over the samples, and the smallest lane slope fell to
3.6 mV/ps.

- Cause: the drawn clock channel puts about 13 fF of wiring on each clock gate, behind the
  75 fF couplings, which lowers the clock's swing and slope at the gates, so each clock
  device's mismatch moves the spacing further. The input grew from 30.4 to 36.0 fF a side.
- Tried: the clock reference at four times the area (0.72 µm in four fingers, fed 40 µA so
  its Vgs stays) to steady the divider's current. On the schematic at tt it gave σ 0.670 ps
  (-2.09 / +1.93 ps), no better than 0.653 ps, though the divider's current spread halved.
  The reference's mismatch moves the current, not the spacing, so it was not kept.
- Fix: none within the 30 fF input. A smaller duty-cycle error needs more clock gate area
  or a larger swing at the gates, and both cost input capacitance on core B. Open.
- Run: `signoff sim signoff/sumloc.toml quad --corner tt --samples 30 -j 3` on 42057fe
  (drawn divider), and with `--schematic` on a copy with the larger reference.

## 19 Divider stopped at slow MOS with best-case rppd

At crossing X3 of the crossings notes (ss MOS, 1.14 V, 125 °C, best-case rppd, MIM and HBT,
coil Q 12), quad_tb ended with 13.7 mV of lane swing on the schematic divider, the ring
back at its balanced point after the kick. The drawn divider still divided there (161.9 mV,
err_ps 0.113 ps), so the case is marginal rather than a schematic-only fault.

- Cause: with best-case rppd at 125 °C each 5.2 µm load reads 325 Ω, against 394 Ω at ss,
  and the crossing's 16.1 µA leg lifts the clock gates' bias from 0.737 to 0.814 V. At the
  peak of the hold phase (gates at the bias ±0.22 V) the latch pair's gm over its node's
  conductance is 1.21 at X3 against 1.29 at ss, and the net negative conductance
  (gm - G) 0.73 mS against 0.82 mS, so the latch loses its state within half a cycle.
- Fix: none kept. Each attempt below divides at X3, and the one carried through every
  check (loads 5.8 µm long) left the mismatch row 0.037 ps further out.
- Run: `benches/quad_tb.sp` at X3 through `crossings.with_param` and `with_legs` (core B at
  0.7357 V, divider leg 16.13 µA, other legs 16.31 µA, as run XR) by a script in the run
  folder, on 32b016b and with each variant. The gain figures come from an operating point
  of quad_div alone with its clock gates held at the bias ±0.22 V (X3) or ±0.156 V (ss).

The attempts at X3 on the schematic divider are given in the following table.

| attempt | lane swing at X3 | err_ps at X3 | kept |
|---|---|---|---|
| none (5.2 µm loads, 12 µm pairs, 0.18 µm reference) | 13.7 mV | none | |
| loads 5.8 µm long (393 Ω at tt, 361 Ω at X3, gm - G 0.93 mS) | 193.7 mV | 0.004 ps | no, mismatch |
| loads 5.5 µm long (drawn: 186.2 mV, 0.129 ps at X3, err_ps 0.175 ps at tt) | 181.2 mV | 0.006 ps | no, mismatch not run |
| latch pairs 14 µm (junction areas left at 12 µm) | 196.9 mV | 0.000 ps | no, not carried further |
| clock reference 0.22 µm | 131.9 mV | 0.049 ps | no, less clock current at ss (section 11) |

The 5.8 µm loads were drawn (only `size(rload)` changed, the cell stays at 3974 µm²) and
run through every check, as the following table shows. Before is 32b016b, after is
48bc3fc. The err_ps, swing, power and mismatch rows are `signoff sim signoff/sumloc.toml
quad --corner C --samples 0` (and `--samples 30 -j 1` at tt) with the drawn divider. The
quad_div rows are `signoff run -j 1 signoff/quad_div.toml` (SIGNOFF PASS, DRC 0, LVS match),
against run QL2 of the drawn divider's notes, and the mismatch before is run CI of the
datasheet. The crossing rows are quad_tb through the
script above, X1, X2 and X4 before from run XR.

| figure | before | after |
|---|---|---|
| X3 lane swing, schematic / drawn | 13.7 / 161.9 mV | 193.7 / 193.6 mV |
| X3 err_ps, schematic / drawn | none / 0.113 ps | 0.004 / 0.140 ps |
| X1 / X2 / X4 lane swing, schematic | 177.3 / 230.5 / 207.0 mV | 181.2 / 236.8 / 216.5 mV |
| X1 / X2 / X4 lane swing, drawn | not run | 179.7 / 233.8 / 215.2 mV |
| err_ps, tt / ss / ff | 0.139 / 0.066 / 0.104 ps | 0.204 / 0.052 / 0.150 ps |
| err_ps over 30 samples at tt, 3σ bounds | -2.13 / +2.37 ps (σ 0.749 ps) | -2.02 / +2.41 ps (σ 0.738 ps) |
| smallest lane swing, tt / ss / ff | 240.1 / 174.4 / 247.2 mV | 241.0 / 181.2 / 247.9 mV |
| quad_div_skew, tt / ss / ff | 0.090 / 0.128 / 0.080 ps | 0.067 / 0.081 / 0.068 ps |
| quad_div output swing, tt / ss / ff | 347 / 218 / 371 mV | 355 / 246 / 380 mV |
| layout fault, quad_div_skew at tt / ff | -0.717 / -1.092 ps | -0.716 / -1.115 ps |
| quad_div power, tt / ss / ff | 5.71 / 4.68 / 6.25 mW | 5.67 / 4.65 / 6.23 mW |
| chain power, tt / ss / ff | 27.55 / 23.13 / 31.58 mW | 27.51 / 23.08 / 31.57 mW |

The longer loads lower σ but move the drawn divider's offset at tt from 0.139 to 0.204 ps,
so the worse 3σ bound goes from 2.37 to 2.41 ps. With 5.5 µm loads the offset at tt is
0.175 ps, so the bound is not expected to come back under 2.37 ps (the thirty samples were
not run). The offset's source in the drawing is the next step.

## 20 Divider driven by a copy of core B's amplitude

quad_tb and quad_div_tb drove the divider from sine sources at core B's amplitude from an
earlier oscillator run (0.52 V at ss) and fed every block from ideal 10 µA legs, so the
real drive (0.43 V at ss on the band used here) and the legs' currents and mismatch were
missing.

- Cause: constants in place of the oscillator and the bias block.
- Fix: both decks run ip/vco.sp, core A loaded by sspd and div_cml and core B driving the
  divider, at vtune 0.6 V on the lock bench's preset band, started as in the oscillator
  bench. Every block takes its leg from bias.sp, and each pair's spacing uses its own I
  period. Lane 0 settles to within 0.01 ps of its 11 ns value by 5.5 ns at tt and ss, so the
  window is 6-7 ns (about 50 s of CPU a sample).
- Run: `signoff sim` of quad and quad_div at tt, ss and ff on 5c67fa8 (drawn divider).
  err_ps moved from 0.139 / 0.066 / 0.104 to 0.145 / 0.128 / 0.100 ps and quad_div_skew
  from 0.090 / 0.128 / 0.080 to 0.115 / 0.095 / 0.069 ps. The ss lane swing rose from 174
  to 205 mV, since the CML legs carry 12.3 µA at 125 °C (run BT2). Thirty samples at tt
  give a mean of 0.316 ps and σ 0.680 ps, -1.72 / +2.36 ps at 3σ, still over 2 ps.

## 21 Mismatch contributors of the drawn divider

`benches/quad_contrib.py` (`make quad-contrib`) moves one device at a time in a copy of the
quad deck at tt, either with a 5 mV source in series with its gate, with its L 10 nm longer,
or with a resistor 1 % longer or a coupling 1 % wider. Each change of err_ps is scaled
to that device's σ from the kit's mismatch libraries (Vt 3.9 mV µm over √(WL), L 2 nm,
rppd 1.5 % µm over √(WL) with 0.01 µm of W and of L, MIM 1 % µm over √A). For quad_div and
pre_buf the mean of the four lanes is used, and for clk_buf the lane's own change. Devices
are found by their nets, so the schematic and Magic's merged netlist give the same groups.
The bench is used as it stands, with the source compensated for 30 fF.

The following table gives each group's share of err_ps at 1σ, with the devices of a group
added in quadrature. Before is the drawn divider of 4dadd7c. After is the schematic of
8d0e289 and its drawing (lay 46e1bf3).

| group | before, drawn | after, schematic | after, drawn |
|---|---|---|---|
| quad_div clock devices, Vt | 0.444 ps | 0.318 ps | 0.311 ps |
| quad_div clock devices, L | 0.196 ps | 0.072 ps | 0.054 ps |
| quad_div reference, Vt | 0.097 ps | 0.009 ps | 0.012 ps |
| quad_div track and latch pairs, Vt / L | 0.082 / 0.045 ps | 0.091 / 0.051 ps | 0.090 / 0.050 ps |
| quad_div output buffers, Vt / L | 0.090 / 0.089 ps | 0.084 / 0.088 ps | 0.087 / 0.088 ps |
| quad_div buffer tails, Vt / L | 0.031 / 0.009 ps | 0.046 / 0.008 ps | 0.033 / 0.006 ps |
| quad_div latch loads / buffer loads | 0.070 / 0.034 ps | 0.068 / 0.035 ps | 0.066 / 0.035 ps |
| quad_div bias resistors | 0.036 ps | 0.004 ps | 0.004 ps |
| pre_buf pairs, Vt / L | 0.041 / 0.159 ps | 0.040 / 0.164 ps | 0.040 / 0.159 ps |
| pre_buf loads | 0.026 ps | 0.026 ps | 0.026 ps |
| common to the lanes, sum | 0.553 ps | 0.411 ps | 0.400 ps |
| clk_buf pairs of lane 0, Vt / L | 0.136 / 0.081 ps | 0.137 / 0.082 ps | 0.136 / 0.081 ps |
| clk_buf loads of lane 0 | 0.043 ps | 0.043 ps | 0.043 ps |
| lane 0's own, sum | 0.164 ps | 0.165 ps | 0.164 ps |
| one lane, total | 0.577 ps | 0.443 ps | 0.432 ps |

The couplings and the reference's L give under 2 fs. Before the change the four clock
devices held 0.485 ps of the 0.553 ps common to the lanes. After it the largest rows
outside quad_div are pre_buf's L (0.16 ps) and clk_buf's Vt (0.14 ps).

- Run: `python3 benches/quad_contrib.py --corner tt` with `--divider
  build/extracted/quad_div_merged.spice` (before, and after on lay 46e1bf3) and without it
  (after, 8d0e289).

## 22 Clock devices at twice the gate area

The sizes were chosen for an input of about 60 fF a side on core B and for division at ss
from 0.40 V differential peak, core B's lowest band amplitude there. Each attempt was a copy
of quad_tb on the schematic, its source compensated for 60-62 fF, at tt and at ss with
0.40 V.

- Case: 14 × 0.26 µm clock devices (3.64 µm²) with 12 µm couplings gave 58.5 fF and
  204 µS at tt, but 14 mV of lane swing at ss from 0.40 V, and no division with the
  reference at 0.28 or 0.36 µm either. 20 × 0.20 µm and 22 × 0.18 µm devices with the
  0.18 µm reference gave 3 and 37 mV.
- Cause: the clock devices, biased well above threshold, stay on through most of the
  cycle at that swing, so the track and latch pairs share the current instead of taking it
  in turn. A lower bias divides (22 × 0.18 µm: 148 mV with a 0.28 µm reference), but the
  reference's lower voltage also starved the buffer tails, and the lane slope fell to
  6.1-6.6 mV/ps at tt. 28 × 0.13 µm devices divided (173 mV) but kept an L share of 0.145 ps
  a device and took 7.7 mW and 334 µS.
- Fix: 20.5 × 0.18 µm clock devices (3.69 µm², four 5.1 µm fingers), where L mismatch moves
  err_ps about a fifth as much as at 0.13 µm. The reference is 0.40 × 0.18 µm, the
  couplings 12 × 12 µm (72 % of the swing at the gates, against 61 %), the bias resistors
  15 kΩ (28.2 µm), which keep the input's loss near 200 µS, and the buffer tails 22 µm wide
  to restore their current.
- Run: copies of quad_tb at tt and ss as above, and
  `signoff sim signoff/sumloc.toml quad --corner tt --samples 30 --schematic -j 2` on 8d0e289.
  The thirty-sample figures before, and those at ss, come from that run's sample decks
  (seeds 1-30) with only quad_div, the amplitude or the compensation changed.

The following table compares the divider before (4dadd7c) and after (8d0e289), both
schematic, with the source compensated for the divider's own input (30 or 62 fF), except
where noted. Admittances are the mean of the two sides.

| figure | before | after |
|---|---|---|
| input at tt, first harmonic, C / G a side | 29.3 fF / 215 µS | 61.3 fF / 202 µS |
| input at ss (0.52 V) and ff (0.665 V), C / G a side | 29.8 fF / 224 µS, 28.9 fF / 202 µS | 61.9 fF / 230 µS, 60.7 fF / 189 µS |
| XMC1 at its σ, Vt / L (tt) | 0.221 / 0.102 ps | 0.134 / 0.005 ps |
| quad_div power, tt / ss / ff | 5.71 / 4.67 / 6.22 mW | 5.95 / 4.58 / 7.16 mW |
| smallest lane swing, tt / ss | 242 / 177 mV | 243 / 183 mV |
| lane slope at tt | 8.01 mV/ps | 8.02 mV/ps |
| lane swing at ss from 0.40 V, nominal | 152 mV | 167 mV |
| weakest of 30 samples at ss from 0.40 V | 84 mV (sample 9 voided) | 128 mV |
| lane swing at X3 (section 19's script), 62 fF / 30 fF source | not run / 13.7 mV | 203 / 170 mV |
| 30 samples at tt, bench as it stands (30 fF) | σ 0.654 ps, -1.95 / +1.97 ps | σ 0.529 ps, -1.75 / +1.42 ps |
| 30 samples at tt, source compensated for 62 fF | not run | σ 0.497 ps, -1.63 / +1.36 ps |

The 15 kΩ bias resistors give the gates a time constant near 4 ns. At 3-4 ns the two gates'
means still differ by 1 mV, and err_ps reads 0.05 ps below its value at 13-14 ns. The bench
needs a window from about 12 ns to read the settled value. Standby at ss rose from 9.02
to 9.21 µW.

## 23 Mismatch row on the redrawn divider

With the divider drawn at the sizes of section 22 (lay 46e1bf3, 4518 µm²), thirty samples
at tt gave err_ps a σ of 0.586 ps, -1.94 / +1.58 ps at 3σ, inside the row by 65 fs. The
drawn divider gave σ 0.749 ps, -2.13 / +2.37 ps before.

- Cause of what is left: the clock devices' Vt (0.31 ps), pre_buf's L (0.16 ps) and
  clk_buf's Vt (0.14 ps) of section 21. The bench's source is still compensated for 30 fF,
  so it drives the 62 fF input about 18 % below the tank's amplitude.
- Fix: none further in quad_div. The drawn input is 60.9 fF and 159-165 µS a side at tt,
  and the drawn divider gives 167 mV at ss from 0.40 V (weakest of 30 samples 132 mV) and
  204 mV at X3.
- Run: `signoff sim signoff/sumloc.toml quad --corner tt --samples 30 -j 2` with lay
  46e1bf3's extracted netlist in build/extracted; ss and X3 from copies of quad_tb as in
  section 22.

With the quad bench driven by core B (section 20), core A's dummy and the re-centred tank,
the same thirty seeds give a mean of 0.104 ps and σ 0.570 ps at tt, -1.61 / +1.81 ps
(run CI9), and at ss and ff -1.21 / +1.53 ps and -1.64 / +1.78 ps (runs QSS and QFF of
the datasheet). The weakest lane swing over the ss samples is 184 mV, from core B's
401-445 mV.

## 24 Divider's start from a balanced ring

The lock bench kicks the ring with 10 fC, because from an exactly balanced start the
earlier divider took about 10 ns to divide at ss, started only by the solver's residue.

- Case: the quad deck without its kick, the divider at the sizes of section 22 driven by
  core B: at ss lane 0 reads 4e-9 mV at 1-2 ns, grows about a hundredfold a nanosecond
  (0.002, 0.16, 16 mV at 4, 5 and 6 ns) and divides at 7 ns with 220 mV; at tt it
  divides at 2 ns with 252 mV.
- Cause: the ring regenerates with a time constant near 0.22 ns at ss. The start is set by
  the size of the first imbalance, which in a noiseless run is numerical. The latch nodes'
  own kT/C noise (about 0.3 mV on 50 fF at 125 °C) reaches 200 mV in about 1.5 ns at that
  rate, far inside the oscillator's own start (126-168 ns at 125 °C).
- Fix: none needed in the circuit. The benches' kick stands for that noise.
- Run: `benches/quad_tb.sp` at 73ab2b5 with its kick removed and lane 0 read in 1 ns
  windows over 16 ns (`benches/spicerun.py --corner ss` and `tt`, run QST).
