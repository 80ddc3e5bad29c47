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
that of branch chain at e8c9571.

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
