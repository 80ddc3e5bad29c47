# Design notes: drawn quadrature divider

quad_div is drawn by one Magic script, `layout/quad_div.tcl`, from the kit's generators
(sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim), each device with its own guard ring. The
master latch and I buffer sit on the left, the slave latch and Q buffer on the right, as
mirror images. From the bottom: the two input capacitors at the centre, the clock channel,
row A (clock switches and buffer tails), row B (track, latch and buffer pairs), the ring
channel, row C (loads) and the vdd line. The clock enters from the capacitors at the centre
line, and the bias resistors, reference diode and enable inverter sit on that line too.
Every signal track runs between vss shields, and each I track is the mirror image of its Q
track. `make layout` writes build/layout/quad_div.gds and adds EXTBlock over the rppd bodies
(`layout/extblock.py`), since Magic writes rppd without it.

These are the failures met in drawing it, each with its cause, its fix and the run that
showed it. Figures are from the extracted layout unless a line says schematic. Sections 1
to 10 use the netlist of main at 55e756f (XM0 0.35 µm, pre_buf coupled directly), 11 to 14
that of branch chain at e8c9571. Sections 17 to 19 use provisional sizes (clock switches 14
× 0.26 µm, 12 µm couplings, 18.8 µm bias resistors), 20 and 21 the netlist of branch div at
8d0e289 (clock switches 20.5 × 0.18 µm, XM0 0.4 × 0.18 µm, 12 µm couplings, 28.2 µm bias
resistors, 22 µm buffer tails).

## 1 Input capacitors touching, ip and in shorted

- Cause: the capacitor width is the integer 7 in the size table, and Tcl's `7 / 2` is 3,
  so the two capacitors were placed 1 µm closer than meant and their plates touched.
- Fix: floating-point division.
- Run: `signoff run signoff/quad_div.toml --only drc,lvs` on the first drawing (LVS: the
  ports ip and in are shorted; TM1.b).

## 2 pSD too close to the gates

With gate contacts at one end only, 73 pSD.j and one pSD.i errors.

- Cause: the generator draws the guard ring closer on the side with no gate contact, and
  its pSD comes within 0.30 µm of the gate.
- Fix: gate contacts at both ends of every device; the unused bar stays unconnected.
- Run: as 1.

## 3 Via1 and Metal1 spacing in the single-finger devices

XM0, XMOFF and the enable inverter (0.3-1 µm fingers) failed V1.b, M1.b, M2.b, M1.d and
M2.d.

- Cause: the generator puts the gate via1 and the source/drain via1 of a narrow finger
  closer than 0.22 µm, and their Metal1 closer than 0.18 µm.
- Fix: no via1 from the generator on these four. The source joins the ring in Metal1, and
  the drain and gate get one via1 each where Metal1 keeps 0.18 µm from its neighbours.
  The unused bottom gate pad is widened to the Metal1 minimum area.
- Run: as 1, and the kit's maximal deck on a test cell with six generator settings.

## 4 Tail straps missing on the left half

M3.d and M3.c1 at the left track, latch and buffer pairs.

- Cause: the Metal3 strap over a pair ran from device a's first strip to device b's last.
  On the mirrored half b lies left of a, so the strap covered only the gap between them.
- Fix: one strap on each device and a bridge between their first strips.
- Run: as 1.

## 5 Metal2 notches beside the gate risers

M2.b errors of 0.055 µm at every gate riser of rows A and B.

- Cause: a riser at the centre strip of a four-finger device ran 0.055 µm from the gate
  contact pads, which stand 0.045 µm proud of the gate bar.
- Fix: each riser sits on the gate nearest the centre line.
- Run: as 1.

## 6 en shorted to vdd

- Cause: the n-well tie of XMEP went up to Metal3 where the en line ends.
- Fix: the tie goes up above the en line.
- Run: as 1 (LVS: the ports en and vdd are shorted; M1.b and V2.b at XMEP).

## 7 Buffer outputs open

- Cause: no via3 where the load's Metal4 drop meets the buffer's drain strap.
- Fix: via3 there.
- Run: as 1 (LVS: port i_p lacks a source/drain, and so on for the other three).

## 8 I/Q spacing 0.33 ps off on the first extracted layout

err_ps was -0.335 ps at tt against -0.014 ps for the schematic.

- Cause: a 0.6 µm vss line beside ckp only, so ckp carried 24.9 fF of wiring against 21.9
  fF on ckn, and 140 Ω × 3 fF is about 0.4 ps on one clock phase.
- Fix: equal 0.3 µm lines, and each clock track trimmed to its own span (ckp from the
  left sample switch to the right latch switch, ckn the mirror); ckp 15.1 fF, ckn 14.8 fF.
  err_ps 0.03 ps at tt.
- Run: `signoff sim signoff/quad_div.toml quad_div --corner tt`, before commit 32f3a15.

## 9 The extracted divider did not divide at ss in the bench

The swing at the outputs was 0.7 mV at ss, with tracks over the full width, then 54 mV
with trimmed tracks. The schematic gave 259 mV.

- Cause: ring nodes carried 33-35 fF of wiring (26-28 fF trimmed) and the latches, kicked
  on one node, fell back towards the balanced point before they grew. A hand run to 8 ns
  showed the swing settling near 135 mV.
- Fix: trimmed tracks, a 1.2 µm pitch in the clock channel, and a bench that starts from
  the running state (all four latch outputs as at a rising clock crossing in a tt run).
- Run: `signoff sim signoff/quad_div.toml quad_div --corner ss`, before commit 32f3a15, and
  the same deck by hand to 8 ns.

## 10 Half the swing at ss

After 9 the divider ran at ss with 119 mV of swing against 266 mV for the schematic.

- Cause: hand runs of the ss deck with groups of the extracted capacitors removed (layout
  of commit 0ea794d) gave 242 mV without the ring nodes' wiring, 189 mV without the
  tails', 168 mV without the clocks' and 144 mV without the buffers'. Of the ring nodes',
  the coupling to the tails (7.6 fF on mi_n) cost most for its size: 183 mV without it.
  The generator ran Metal2 along the whole of every source and drain strip, beside each
  other.
- Fix: Metal2 on the even strips' lower part and the odd strips' upper part only, where
  their straps land (generator settings viadrn +45, viasrc -45). Output-to-tail coupling
  fell from 7.6 to 4.4 fF and the swing at ss rose to 158 mV. The drain drops also moved
  to the strip farthest from each gate riser.
- Run: `signoff sim signoff/quad_div.toml quad_div --corner ss`, commits 0ea794d and 83c1dfc.
- Left: 158 mV at ss was still 60 % of the schematic's swing with that netlist; with the
  0.18 µm reference of 11 it is 271 mV against 318 mV (section 13).

## 11 The redraw for a 0.18 µm reference diode

The netlist of branch chain at e8c9571 narrows XM0 to 0.18 µm. Drawn with the rules of 3,
it failed M1.a and M1.b at XM0.

- Cause: under 0.3 µm the generator keeps the gate contacts 0.37 µm from the strips'
  centre and widens the strip pitch to 0.57 µm, where 3 assumed w/2 + 0.22 and 0.51 µm.
- Fix: gate contacts at max(w, 0.3)/2 + 0.22 µm, ring and pads placed from the strips.
- Run: `signoff run signoff/quad_div.toml --only drc,lvs` with ip/ of chain e8c9571.

## 12 Rising and falling spacing apart with the AC-coupled pre_buf

With the pre_buf of chain e8c9571 (inputs through 300 fF and 10 kΩ) the schematic gave
+0.27 ps on rising crossings and -0.34 ps on falling ones at ss.

- Cause: the bench's start state held the divider outputs apart, so the pre_buf coupling
  capacitors started with unequal charge, which decays with 3.4 ns through the 2-3 ns
  window.
- Fix: the divider outputs start level (`.ic` at vdd - 0.23 V on all four); rising and
  falling then agree within 0.13 ps, and err_ps is -0.066 ps.
- Run: `signoff sim signoff/quad_div.toml quad_div --corner ss --schematic`, and the same
  deck by hand printing each crossing.

## 13 Results

These figures are from commit 24ba361 of this layout with ip/quad_div.sp, ip/pre_buf.sp and
ip/clk_buf.sp of branch chain at e8c9571, the netlist that the layout draws. The extracted
wiring capacitance of each port and inner node, from `signoff extract
signoff/quad_div.toml` (capacitance only, total 233 fF), is as follows.

| Net | Wiring (fF) | Net | Wiring (fF) |
|---|---|---|---|
| ip, in (clock inputs) | 2.52, 2.52 | ckp, ckn (clock gates) | 13.26, 12.82 |
| i_p, i_n | 5.46, 5.48 | mi_p, mi_n | 23.70, 22.36 |
| q_p, q_n | 5.47, 5.48 | mq_p, mq_n | 24.38, 23.02 |
| bi, bq (buffer tails) | 11.42, 11.42 | sm, sl, sm2, sl2 | 10.00, 10.02, 10.00, 10.02 |

The I/Q spacing error at the divider's outputs, each loaded by a pre_buf, driven from the
tank-like source at 8 GHz, is listed below with the output swing (peak differential, 2-3
ns). The extracted figures are from `signoff run signoff/quad_div.toml`, the schematic ones
from `signoff sim signoff/quad_div.toml quad_div --schematic`. The limit is ±0.5 ps.

| Corner | err_ps extracted | swing extracted (mV) | err_ps schematic | swing schematic (mV) |
|---|---|---|---|---|
| tt | 0.089 | 371 | -0.058 | 396 |
| ss | 0.096 | 271 | -0.066 | 318 |
| ff | 0.086 | 388 | -0.039 | 413 |

The cell measures 3974 µm² (its bounding box, capacitors included). The whole
`signoff run signoff/quad_div.toml` took 66 s, one bench run at one corner about 20 s.

## 14 Layout fault

`tests/faults/ckp_track_as_rail.patch` draws the ckp track 1.0 µm wide across the whole
clock channel, as the vdd line is, while ckn keeps its trimmed 0.3 µm track. DRC and LVS
still pass. The row quad_div_skew catches it at tt and ff, as the following table from the
same run shows.

| Corner | err_ps with the fault |
|---|---|
| tt | -0.611 |
| ss | -0.341 |
| ff | -0.936 |

## 15 Extracted divider slowed every oscillator bench

Magic's netlist gives each finger of a multi-finger device as a device of its own, 74 MOS
for the divider's 22. Simulated so, one band of the model's oscillator fit took 0.82
minutes against 0.61 on the schematic, and the divider's input read 36.0 fF a side against
30.4 fF, which moved the oscillator about 25 MHz down and the lock bench's preset locks
out of its fit span.

- Cause: every finger instance carries the model's own gate and junction overheads, and
  the solver pays for each.
- Fix: `layout/merge_fingers.py` writes each device's fingers back as one instance (widths,
  diffusion areas and perimeters summed by side, ng counted), with every wiring capacitor
  kept, and the models configuration simulates that netlist (`extracted` key). The same
  band then took 0.73 minutes and ran 18 MHz above the finger-by-finger netlist.
- Run: `fits.fit_vco` for band 16 at tt on the three netlists, by hand, and the lock
  bench's end fits of bands 12-13, 7-8 and 18-19 at tt, ss and ff, at b731754.

## 16 quad_div bench over-drove the divider

The quad_div bench drove each input with 0.375 V through 140 Ω at every corner, while core
B gives 0.585, 0.52 and 0.665 V differential peak near 8 GHz through 251-302 Ω a side, as
the quad bench already drives it. At ss that was about 44 % more clock than the tank has.

- Cause: the bench kept the first drive of the chain's deck after the chain's own deck
  moved to the tank's amplitude.
- Fix: the bench takes the corner's amplitude and tank impedance as the quad bench does.
  err_ps reads 0.090, 0.128 and 0.080 ps at tt, ss and ff (swing 347, 218 and 371 mV), and
  the layout fault still fails the row at tt and ff (-0.717 and -1.092 ps).
- Run: `signoff run -j 2 signoff/quad_div.toml` at b5f84f9 (run QL2 of the datasheet).

## 17 Bias resistors too long for row A

The 18.8 µm bias resistors are 21.7 µm tall with their rings, and the final 28.2 µm ones
31.1 µm, while row A is 7 to 9 µm tall.

- Cause: the bias resistors stood in row A at the centre line and reached the clock tracks
  by Metal4 drops.
- Fix: each resistor stands at the centre line from the clock channel up. The 18.8 µm ones
  had each lower terminal right under its own clock track. For the 28.2 µm ones, both
  lower terminals lie under vss1 and reach ckp and ckn by 1.2 µm Metal2 stubs, one down and
  one up, so the two are mirror images. The upper terminals rise past vss8 and join ib
  there. The reference and enable devices moved out to ±3 µm to keep their ring ties clear
  of that Metal2.
- Run: `signoff run -j 2 signoff/quad_div.toml --only drc,lvs` at 2f6c3a7 and 707b7d5.

## 18 Metal1 notches at the bias resistors' ring ties

Four M1.b errors beside the bias resistors, at (0.946, 17.93), (2.254, 17.93) and
(-2.254, 15.53) µm and one more.

- Cause: each ring was tied at its lower corners to the shield just below it, 0.03 µm under
  the ring. The stack's Metal1 pad ended 0.04 µm short of the inner edge of the ring's
  bottom side and left a notch.
- Fix: the rings tie on their straight sides to a shield that crosses them (vss2 since
  707b7d5).
- Run: `signoff run -j 2 signoff/quad_div.toml --only drc,lvs` on the first drawing of 17,
  before 2f6c3a7.

## 19 Clock wiring grew although the clock tracks were shortened

With the provisional sizes ckp and ckn carried 14.57 and 14.31 fF of wiring, against 13.26
and 12.82 fF on main, though each clock track now runs from riser to riser (24.1 µm against
28.7 µm).

- Cause: parts of the devices that extraction counts as wiring. A 14 µm clock switch
  extracted alone has 2.66 fF from its gate to substrate and source at L = 0.26 µm and 2.15
  fF at 0.13 µm, so the two switches on a clock net add 1.0 fF. The 12 µm coupling adds 0.6
  fF to vss, 0.37 fF to its own input and 0.24 fF to the other clock. With the old L, or
  with the old coupling, this floorplan gives 13.34 or 13.35 fF on ckp. Adding the two
  device parts to main's 13.26 fF, this floorplan carries about 1.2 fF less than main's
  would with the same devices.
- Fix: none for the device parts. The couplings stand 5 µm apart instead of 1 µm, which
  cuts ip to in from 0.69 to 0.14 fF and ckp to ckn from 0.76 to 0.39 fF (ckp 14.24, ckn
  13.99 fF). Each top plate rises under the gate riser of its own sample switch.
- Run: Magic extractions by hand of variants of 2f6c3a7, with the extraction settings of
  signoff, and `signoff run -j 2 signoff/quad_div.toml` at 2f6c3a7 and 529e5fa.

## 20 Ring channel loaded Q more than I

With the final sizes the drawn divider read quad_div_skew 0.143, 0.216 and 0.123 ps at tt,
ss and ff, against -0.097, -0.090 and -0.105 ps on the schematic.

- Cause: the bench's tt deck run by hand with groups of extracted capacitors removed read
  -0.096 ps without the ring nodes' wiring and 0.141 ps without the clock nets', so the ring
  channel carried the whole shift. The old track order (mi_n, mq_n, mi_p, mq_p from the
  bottom) put each Q track one pitch above its I track. Five of a track's six drops come
  from row B, so the Q nodes carried 0.7 fF more than the I nodes on average. Over seven
  orders the error at tt moved by about 0.2 ps for each fF of Q over I.
- Fix: the I tracks take the middle places (mq_n, mi_n, mi_p, mq_p), so I and Q carry 46.75
  and 46.91 fF in total. quad_div_skew reads -0.081, 0.167 and -0.111 ps, and the layout
  fault is caught at all three corners.
- Run: the tt deck of `signoff run` at 707b7d5 by hand, the orders through `signoff run
  --only drc,lvs,pex` and `signoff sim signoff/quad_div.toml quad_div` at tt and ss, and
  `signoff run -j 2 signoff/quad_div.toml` at 0b0d3d4.

## 21 Results with the sizes of branch div

The figures below compare main at 4dadd7c with commit 0b0d3d4 of this layout, each from
`signoff run -j 2 signoff/quad_div.toml` (extracted layout, capacitance only) with the quad_div
bench of main. Schematic figures are from `signoff sim signoff/quad_div.toml quad_div
--corner C --schematic` on the netlist of each. The drawn clock switches are 20.52 µm wide
and the buffer tails 21.99 µm, because the script rounds each finger to 0.01 µm.

| Figure | main, 4dadd7c | 0b0d3d4 |
|---|---|---|
| Area (µm²) | 3973.9 | 4517.7 |
| ckp, ckn wiring (fF) | 13.26, 12.82 | 14.03, 13.81 |
| ip, in wiring (fF) | 2.52, 2.52 | 3.93, 3.93 |
| mi_p, mi_n, mq_p, mq_n wiring (fF) | 23.70, 22.36, 24.38, 23.02 | 23.69, 23.06, 24.51, 22.40 |
| err_ps extracted, tt / ss / ff | 0.090 / 0.128 / 0.080 | -0.081 / 0.167 / -0.111 |
| swing extracted, tt / ss / ff (mV) | 347 / 218 / 371 | 347 / 192 / 384 |
| err_ps schematic, tt / ss / ff | -0.056 / -0.068 / -0.042 | -0.097 / -0.090 / -0.105 |
| swing schematic, tt / ss / ff (mV) | 378 / 283 / 403 | 375 / 280 / 405 |
| err_ps with the layout fault, tt / ss / ff | -0.717 / -0.417 / -1.092 | -0.656 / -0.506 / -0.878 |

The extracted divider keeps 69 % of the schematic's swing at ss, against 77 % on main. The
layout fault fails quad_div_skew at every corner, narrowly at ss.
