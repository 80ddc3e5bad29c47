* vco_core: one core of the SUMLOC dual-core oscillator: a high-swing class-C NMOS
* cross-coupled pair, AC-coupled gates biased through R_bias by an amplitude loop, a 5-bit
* binary cap_cmim bank and a MOS varactor. The coil is outside (coil.sp), centre tap at vdd.
*
* Ports: p, n tank; vtune (frequency rises with vtune); b0..b4 band code, b0 the LSB, a set
* bit adds capacitance (frequency falls with the code); en high = on; ib the 10 uA bias leg
* (sunk here into an NMOS diode); vdd, vss.
*
* Amplitude loop (after "Dual-Core High-Swing Class-C VCO design", Section II.B, Fig. 1):
* replica devices MR1/MR2, 1/40 of the pair, share the pair's gates and sink a copy of its
* current from node c; MP2 sources a reference of 5 x ib into c; Cint integrates the
* difference, and c sets the pair's gate bias through R_bias. In steady state the pair
* draws 40 x 50 uA = 2 mA. With no oscillation c rises until the replicas alone carry the
* reference, so the pair starts at ~1 mA a side with gm well above the start condition.
*
* en low: MEN opens the reference, MOFF pulls c (and through R_bias the gates) to vss.
*
* Device stress (R11): the tank sits at vdd and swings A each side, so the pair's drain,
* the varactor gate and the off bank switches' drains reach vdd + A against vss; the
* amplitude loop holds A near 0.33 V, and the gate coupling divides the swing to the gate
* so that drain-gate stays below drain-bulk.
*
* Internal nodes (for .ic): gp, gn gates; c amplitude-loop control (integrator);
* pg reference mirror gate; enb; bx0..bx4, by0..by4 bank switch nodes; bb0..bb4 inverted bits.

.subckt vco_core p n vtune b0 b1 b2 b3 b4 en ib vdd vss

* ---- cross-coupled pair: 32 um gives ~3 mA pulses at ~0.75 V peak gate drive, and
* ---- ~10 mS a side at the 1 mA start-up bias (start needs k*gm > 2/Rd ~ 4.5 mS)
XM1 p gp t vss sg13_lv_nmos w=48u l=0.13u ng=48 as=9.42p ad=9.12p ps=68.84u pd=66.24u
XM2 n gn t vss sg13_lv_nmos w=48u l=0.13u ng=48 as=9.42p ad=9.12p ps=68.84u pd=66.24u

* ---- tail: R_T 250 ohm with C_T 2 pF (5 ohm at 2f) to vss
XRT t vss vss rppd w=6u l=6.66u
XCT t vss cap_cmim w=36.5u l=36.5u

* ---- gate coupling: 200 fF against ~55 fF of gate gives k ~ 0.8 of the opposite drain's
* ---- swing at the gate, which keeps drain-gate below drain-bulk (R11)
XCC1 n gp cap_cmim w=16.9u l=16.9u
XCC2 p gn cap_cmim w=16.9u l=16.9u

* ---- R_bias: 5 kohm; with ~250 fF on the gate the bias pole sits near 130 MHz, above the
* ---- amplitude loop's crossover; it loads the tank as ~8 kohm a side, little beside Rp
XRB1 c gp vss rppd w=0.5u l=5.57u
XRB2 c gn vss rppd w=0.5u l=5.57u

* ---- amplitude loop: replicas 0.8 um = 1/40 of the pair, drains at c
XMR1 c gp t vss sg13_lv_nmos w=6u l=0.13u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u
XMR2 c gn t vss sg13_lv_nmos w=6u l=0.13u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u
* Cint 2 pF: integrator, crossover ~20 MHz well below the R_bias pole (no squegging)
XCI c vss cap_cmim w=11.5u l=11.5u
* ib diode: the mirror reference, l=1u for matching, 10 uA at ~0.1 V overdrive
XMD ib ib vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* MN1 copies ib 1:1 into the PMOS diode, through the enable switch MEN
XMN1 nm ib vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMEN pg en nm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* PMOS diode and the 5x reference into c (50 uA); l=1u for matching and output resistance
XMPD pg pg vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMP2 c pg vdd vdd sg13_lv_pmos w=42u l=2u ng=21 as=8.28p ad=8.28p ps=52.28u pd=52.28u
XMPL4 s4 pg vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMSL4 c bb4 s4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPL3 s3 pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSL3 c bb3 s3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* enable: minimum inverter, and MOFF pulls c to vss when en is low
XMEI enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOFF c enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- varactor: inversion-mode NMOS, gate on the tank (dc vdd), source/drain on vtune.
* ---- Vgs = vdd - vtune falls as vtune rises, so C falls and f rises (Kvco > 0).
* ---- 4u x 0.5u: ~35 to ~7 fF small-signal over vtune 0.25-0.95 V
XMV1 vtune p vtune vss sg13_lv_nmos w=1.8u l=0.5u ng=2 rfmode=1 as=0.612p ad=0.342p ps=4.96u pd=2.56u
XMV2 vtune n vtune vss sg13_lv_nmos w=1.8u l=0.5u ng=2 rfmode=1 as=0.612p ad=0.342p ps=4.96u pd=2.56u

* ---- 5-bit binary bank: per bit a MIM on each side, a differential NMOS switch between
* ---- the bottom plates, and 20 kohm rppd biasing the plates at the inverted bit (0 V on,
* ---- vdd off, so an off switch is reverse-biased and its drain cap is small).
* ---- Unit 8.3 fF (2.3 um square); MIMs sized to 2^i units; switches 2.5 um a unit,
* ---- Q ~ 20 per bit at 8 GHz (705 ohm.um on-resistance).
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

* ---- fixed tank capacitance, differential (counts as 2x on each side): sets the
* ---- centre frequency with the 2 nH coil
XCF p n cap_cmim w=6.778u l=6.778u

* ---- estimated wire loads: the tank nets run ~150 um across pair, bank and varactor
CWP p vss 10f
CWN n vss 10f
.ends vco_core
