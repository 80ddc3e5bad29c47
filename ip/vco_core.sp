* vco_core: one core of the SUMLOC dual-core oscillator: a high-swing class-C NMOS
* cross-coupled pair with AC-coupled gates, biased through R_bias by an amplitude loop;
* a 5-bit binary cap_cmim bank; a MOS varactor. The coil is outside (coil.sp, centre tap at
* vdd in vco.sp).
*
* Ports: p, n tank; vtune (frequency rises with vtune); b0..b4 band code, b0 the LSB, a set
* bit adds capacitance (frequency falls as the code rises); en high = on; ib the 10 uA bias
* leg, sunk here into the NMOS diode MD; vdd, vss.
*
* Amplitude loop (after "Dual-Core High-Swing Class-C VCO design", Section II.B, Fig. 1):
* the replicas MR1/MR2 share the pair's gates and tail and carry ~1/9 of its current out of
* node c; MP2 (plus the band legs) sources 20 x 5 uA into c; the difference is integrated on
* c, and c sets the pair's gate bias through R_bias. The loop holds the pair's mean current
* at ~0.95 mA at tt and so the tank amplitude near 0.58 V differential peak.
* The tail R_T with C_T degenerates the mean current only: without it the tail-less pair's
* amplitude has no stable point below the triode limit, and the loop squegged; with 150 ohm
* the wake from standby overshot to 1.7 V on the drains at ff (see docs/blocks/vco.md).
* Band legs: a set b4 adds 15 uA, a set b3 10 uA to the reference, because the tank's
* parallel resistance falls with frequency (series-R coil) and the amplitude would fall by
* ~30 % from band 0 to band 31 at a fixed current.
*
* en low: MEN opens the reference mirror, MOFF pulls c, and through R_bias the gates, to vss;
* the pair, replicas and legs carry no current. The ib leg itself is switched off in the
* bias block.
*
* Device stress (R11): the tank sits at vdd and swings A a side, so the pair's drains, the
* varactor gates and the off bank switches' drains reach vdd + A against vss. The amplitude
* is set for vdd + A <= 1.63 V at ff (1.26 V, coil Q 12) in every band; the gate coupling
* divides the swing to k ~ 0.85 at the gate, so drain-gate stays well below drain-bulk.
*
* Internal nodes (for .ic): c amplitude-loop control (integrator, gate bias); gp, gn gates;
* t tail; pg reference mirror gate; enb; bx0..bx4, by0..by4 bank plates; bb0..bb4 inverted
* bits; s3, s4 band-leg nodes.

.subckt vco_core p n vtune b0 b1 b2 b3 b4 en ib vdd vss

* ---- cross-coupled pair: 48 fingers of 1 um (the replica's finger, so the two match);
* ---- ~1.7 mA current pulses at ~0.7 V peak gate-source drive, ~160 degrees of conduction
* ---- at tt; with no oscillation the loop biases it at the same ~1 mA mean current, which
* ---- starts the tank at every corner
XM1 p gp t vss sg13_lv_nmos w=48u l=0.13u ng=48 as=9.42p ad=9.12p ps=68.84u pd=66.24u
XM2 n gn t vss sg13_lv_nmos w=48u l=0.13u ng=48 as=9.42p ad=9.12p ps=68.84u pd=66.24u

* ---- tail: R_T 300 ohm sets ~0.3 V at ~1 mA and limits how far the mean current can
* ---- run ahead of the loop; C_T 2 pF (5 ohm at 16 GHz) passes the class-C pulses;
* ---- 6 um wide for 0.17 mA/um in the poly
XRT t vss vss rppd w=6u l=6.66u
XCT t vss cap_cmim w=36.5u l=36.5u

* ---- gate coupling: 431 fF against ~75 fF on the gate gives k ~ 0.85 of the opposite
* ---- drain's swing; drain-gate then peaks ~0.95 V, far below drain-bulk (R11)
XCC1 n gp cap_cmim w=16.9u l=16.9u
XCC2 p gn cap_cmim w=16.9u l=16.9u

* ---- R_bias: 3 kohm; bias pole 1/(2 pi 3k 0.5p) ~ 100 MHz above the loop's crossover; it
* ---- loads the tank like 3k/k^2 = 4 kohm a side, ~10 % of the tank's loss
XRB1 c gp vss rppd w=0.5u l=5.57u
XRB2 c gn vss rppd w=0.5u l=5.57u

* ---- amplitude loop: replicas of 6 fingers (1/8 of the pair; ~1/9 in operation, their
* ---- drains sit at c ~ 0.8 V instead of the tank's ~1 V)
XMR1 c gp t vss sg13_lv_nmos w=6u l=0.13u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u
XMR2 c gn t vss sg13_lv_nmos w=6u l=0.13u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u
* Cint 200 fF: filters the replicas' 16 GHz pulses on c; the integration is mostly done
* by the ~1 pF of coupling and gate capacitance that c drives through R_bias
XCI c vss cap_cmim w=11.5u l=11.5u
* ib diode, the mirror reference; l=4u so that MN1 copies it within ~5 % although its drain
* follows vdd - Vsg(MPD)
XMD ib ib vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* MN1: 2 x ib = 20 uA into the PMOS diode. This current against the ~3 pF of mirror gates on
* pg sets how fast the reference rises after en: ~20 ns, a soft start. With 40 uA the
* integrator ran past its final value before the tank had grown, and the wake overshot to
* 1.78 V on the drains at ff; with 20 uA it does not (docs/blocks/vco.md)
XMN1 nm ib vss vss sg13_lv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* MEN: enable switch in the reference, minimum length
XMEN pg en nm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* PMOS mirror in 4u/2u fingers of 5 uA: W/L = 2 keeps Vdsat low, so MP2 still gives ~95 %
* of its current with c at 0.91 V and vdd at 1.14 V (ss, band 31); l=2u for output
* resistance. MPD: 4 fingers carry the 20 uA
XMPD pg pg vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* MP2: 20 fingers = 100 uA reference into c
XMP2 c pg vdd vdd sg13_lv_pmos w=80u l=2u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
* band legs: 3 fingers (15 uA) switched by b4, 2 fingers (10 uA) by b3; the switches
* are PMOS on the inverted bits, 2 um so that they drop < 30 mV
XMPL4 s4 pg vdd vdd sg13_lv_pmos w=12u l=2u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMSL4 c bb4 s4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPL3 s3 pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMSL3 c bb3 s3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* enable: minimum inverter; MOFF pulls c to vss when en is low
XMEI enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOFF c enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- varactor: inversion-mode NMOS (rfmode=1), gate on the tank (dc vdd), source and
* ---- drain on vtune. Vgs = vdd - vtune falls as vtune rises, so C falls and f rises
* ---- (Kvco > 0). 1.8u x 0.5u: ~31 to ~6 fF small-signal over vtune 0.25-0.95 V, which
* ---- gives ~100-150 MHz of tuning a band; the steep part lies above vtune ~0.6 V
XMV1 vtune p vtune vss sg13_lv_nmos w=1.8u l=0.5u ng=2 rfmode=1 as=0.612p ad=0.342p ps=4.96u pd=2.56u
XMV2 vtune n vtune vss sg13_lv_nmos w=1.8u l=0.5u ng=2 rfmode=1 as=0.612p ad=0.342p ps=4.96u pd=2.56u

* ---- 5-bit binary bank: per bit a MIM on each side, a differential NMOS switch between the
* ---- bottom plates, and 20 kohm rppd biasing the plates at the inverted bit (0 V when on;
* ---- vdd when off, so the off switch is reverse-biased and its junctions are small).
* ---- Switches 1.5 um per unit, Q ~ 20 a bit at 8 GHz (705 ohm.um on-resistance).
* ---- The MIMs are not plain 2^i areas: each is sized so that its on-off step is 2^i steps
* ---- of ~3.2 fF a side against the fixed ~3-12 fF on its plates (switch junctions, rppd),
* ---- which keeps every bit within 1 % of binary (one step ~32 MHz at 8 GHz).
* bit 0 (LSB)
XCP0 p bx0 cap_cmim w=1.806u l=1.806u
XCN0 n by0 cap_cmim w=1.806u l=1.806u
XMS0 bx0 b0 by0 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XRX0 bx0 bb0 vss rppd w=0.5u l=40u
XRY0 by0 bb0 vss rppd w=0.5u l=40u
XMI0 bb0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMJ0 bb0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* bit 1
XCP1 p bx1 cap_cmim w=2.399u l=2.399u
XCN1 n by1 cap_cmim w=2.399u l=2.399u
XMS1 bx1 b1 by1 vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XRX1 bx1 bb1 vss rppd w=0.5u l=40u
XRY1 by1 bb1 vss rppd w=0.5u l=40u
XMI1 bb1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMJ1 bb1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* bit 2
XCP2 p bx2 cap_cmim w=3.266u l=3.266u
XCN2 n by2 cap_cmim w=3.266u l=3.266u
XMS2 bx2 b2 by2 vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XRX2 bx2 bb2 vss rppd w=0.5u l=40u
XRY2 by2 bb2 vss rppd w=0.5u l=40u
XMI2 bb2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMJ2 bb2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* bit 3
XCP3 p bx3 cap_cmim w=4.521u l=4.521u
XCN3 n by3 cap_cmim w=4.521u l=4.521u
XMS3 bx3 b3 by3 vss sg13_lv_nmos w=12u l=0.13u ng=8 as=2.73p ad=2.28p ps=18.64u pd=15.04u
XRX3 bx3 bb3 vss rppd w=0.5u l=40u
XRY3 by3 bb3 vss rppd w=0.5u l=40u
XMI3 bb3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMJ3 bb3 b3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* bit 4 (MSB)
XCP4 p bx4 cap_cmim w=6.318u l=6.318u
XCN4 n by4 cap_cmim w=6.318u l=6.318u
XMS4 bx4 b4 by4 vss sg13_lv_nmos w=24u l=0.13u ng=16 as=5.01p ad=4.56p ps=33.68u pd=30.08u
XRX4 bx4 bb4 vss rppd w=0.5u l=40u
XRY4 by4 bb4 vss rppd w=0.5u l=40u
XMI4 bb4 b4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMJ4 bb4 b4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- fixed tank capacitance, differential (69 fF, worth 138 fF a side): places band 0 at
* ---- 8.55 GHz and band 31 at 7.43 GHz at tt with the 2 nH coil
XCF p n cap_cmim w=6.739u l=6.739u

* ---- estimated wire loads: the tank nets run ~150 um across pair, bank and varactor
CWP p vss 10f
CWN n vss 10f
.ends vco_core
