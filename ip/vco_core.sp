*-------------------------------------------------------------------------------
* vco_core.sp   class-C core with amplitude loop
*-------------------------------------------------------------------------------
* A set band bit adds capacitance, so frequency falls as the code rises.

.subckt vco_core p n vtune b0 b1 b2 b3 b4 en ib vdd vss

*---- cross-coupled pair -------------------------------------------------------
XM1    p    gp   t    vss  sg13_lv_nmos  w=48u   l=0.13u  ng=48  as=9.42p  ad=9.12p  ps=68.84u  pd=66.24u  ; 1 um fingers as the replica
XM2    n    gn   t    vss  sg13_lv_nmos  w=48u   l=0.13u  ng=48  as=9.42p  ad=9.12p  ps=68.84u  pd=66.24u

*---- tail ---------------------------------------------------------------------
* R_T degenerates the mean current only: without it the tail-less pair has no stable
* amplitude below triode and the loop squegs. C_T passes the class-C pulses.
XRT    t    vss  vss  rppd      w=6u     l=6.66u        ; 300 ohm, 0.17 mA/um
XCT    t    vss  cap_cmim       w=36.5u  l=36.5u        ; 2 pF, 5 ohm at 16 GHz

*---- gate coupling and bias ---------------------------------------------------
XCC1   n    gp   cap_cmim       w=16.9u  l=16.9u        ; 431 fF against 75 fF of gate, k ~0.85
XCC2   p    gn   cap_cmim       w=16.9u  l=16.9u
XRB1   c    gp   vss  rppd      w=0.5u   l=5.57u        ; 3 kohm, 4 kohm a side on the tank
XRB2   c    gn   vss  rppd      w=0.5u   l=5.57u

*---- amplitude loop -----------------------------------------------------------
* Node c integrates the replica current against the reference and biases the gates.
* Benches preset it, since the tank itself cannot be (the coil shorts it to vdd at dc).
XMR1   c    gp   t    vss  sg13_lv_nmos  w=6u    l=0.13u  ng=6   as=1.44p  ad=1.14p  ps=10.88u  pd=8.28u   ; 1/8 of the pair, ~1/9 with c below the tank
XMR2   c    gn   t    vss  sg13_lv_nmos  w=6u    l=0.13u  ng=6   as=1.44p  ad=1.14p  ps=10.88u  pd=8.28u
XCI    c    vss  cap_cmim       w=11.5u  l=11.5u        ; 200 fF, filters the replica pulses

* reference mirror
* The reference must rise slower than the tank grows from noise: with a 20 ns ramp the
* integrator ran past its final bias and a wake at ff overshot to 1.69 V on the drains.
XMD    ib   ib   vss  vss  sg13_lv_nmos  w=2u    l=4u     ng=1   as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u   ; long L: MN1 copies it within 5 %
XMN1   nm   ib   vss  vss  sg13_lv_nmos  w=4.2u  l=4u     ng=2   as=1.428p ad=0.798p ps=9.76u   pd=4.96u   ; 21 uA into the reference diode
XMEN   pg   en   nm   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMPD   pg   pg   vdd  vdd  sg13_lv_pmos  w=16u   l=2u     ng=4   as=4.24p  ad=3.04p  ps=26.12u  pd=17.52u  ; 4u/2u fingers of 5.25 uA
XMP2   c    pg   vdd  vdd  sg13_lv_pmos  w=80u   l=2u     ng=20  as=16.4p  ad=15.2p  ps=96.2u   pd=87.6u   ; 105 uA into c
XCPG   pg   vdd  cap_cmim       w=36.5u  l=36.5u        ; 2 pF

* band legs
* The coil's series R lowers the tank's parallel R at the low bands, so b4 and b3 add
* reference current (+15 %, +10 %) to keep the amplitude flat at ff, where stress binds.
XMPL4  s4   pg   vdd  vdd  sg13_lv_pmos  w=12u   l=2u     ng=3   as=2.88p  ad=2.88p  ps=17.44u  pd=17.44u  ; 16 uA
XMSL4  c    bb4  s4   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1   as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XMPL3  s3   pg   vdd  vdd  sg13_lv_pmos  w=8u    l=2u     ng=2   as=2.72p  ad=1.52p  ps=17.36u  pd=8.76u   ; 10.5 uA
XMSL3  c    bb3  s3   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1   as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u

* enable
XMEI   enb  en   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u
XMEP   enb  en   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMOFF  c    enb  vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u   ; standby: c and the gates to vss

*---- varactor -----------------------------------------------------------------
* Three inversion-mode sections with their C-V steps staggered along vtune, so that the
* sum is a flat Kvco over 0.4-0.8 V. The top section's gate sits on the tank (dc vdd).
* The other two are AC-coupled and biased from ladder taps at 0.72 and 0.60 of vdd.
XMV1   vtune  p     vtune  vss  sg13_lv_nmos  w=1.8u  l=0.3u  ng=2  rfmode=1  as=0.612p  ad=0.342p  ps=4.96u  pd=2.56u  ; L=0.3 has a lower Vth than 0.2: step 50 mV higher
XMV2   vtune  n     vtune  vss  sg13_lv_nmos  w=1.8u  l=0.3u  ng=2  rfmode=1  as=0.612p  ad=0.342p  ps=4.96u  pd=2.56u

* section on the upper tap
XCV1   p      gv1p  cap_cmim   w=4.8u  l=4.8u                                             ; 35 fF, k ~0.85
XCV2   n      gv1n  cap_cmim   w=4.8u  l=4.8u
XMV3   vtune  gv1p  vtune  vss  sg13_lv_nmos  w=2u    l=0.2u  ng=2  rfmode=1  as=0.68p   ad=0.38p   ps=5.36u  pd=2.76u
XMV4   vtune  gv1n  vtune  vss  sg13_lv_nmos  w=2u    l=0.2u  ng=2  rfmode=1  as=0.68p   ad=0.38p   ps=5.36u  pd=2.76u
XRV1   gv1p   th    vss  rppd  w=0.5u  l=78u                                              ; 40 kohm, 2 % of the tank loss
XRV2   gv1n   th    vss  rppd  w=0.5u  l=78u

* section on the lower tap
XCV3   p      gv2p  cap_cmim   w=5.3u  l=5.3u                                             ; 43 fF
XCV4   n      gv2n  cap_cmim   w=5.3u  l=5.3u
XMV5   vtune  gv2p  vtune  vss  sg13_lv_nmos  w=2.4u  l=0.2u  ng=2  rfmode=1  as=0.816p  ad=0.456p  ps=6.16u  pd=3.16u
XMV6   vtune  gv2n  vtune  vss  sg13_lv_nmos  w=2.4u  l=0.2u  ng=2  rfmode=1  as=0.816p  ad=0.456p  ps=6.16u  pd=3.16u
XRV3   gv2p   tl    vss  rppd  w=0.5u  l=78u
XRV4   gv2n   tl    vss  rppd  w=0.5u  l=78u

* tap ladder, 150 kohm, off in standby
XMLS   lt     enb   vdd  vdd  sg13_lv_pmos  w=1u  l=0.13u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XRL1   lt     th    vss  rppd  w=0.5u  l=79u
XRL2   th     tl    vss  rppd  w=0.5u  l=38u
XRL3   tl     vss   vss  rppd  w=0.5u  l=176u

*---- band bank ----------------------------------------------------------------
* Per bit a MIM on each side, a differential switch between the bottom plates, and
* 20 kohm rppd holding the plates at the inverted bit. The MIMs are solved against the
* 3-12 fF fixed on each bit's plates, so every bit is binary within 1 %.
* bit 0
XCP0   p    bx0  cap_cmim       w=1.806u  l=1.806u
XCN0   n    by0  cap_cmim       w=1.806u  l=1.806u
XMS0   bx0  b0   by0  vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1   as=0.51p  ad=0.51p  ps=3.68u   pd=3.68u   ; 1.5 um a unit, Q ~20
XRX0   bx0  bb0  vss  rppd      w=0.5u   l=40u
XRY0   by0  bb0  vss  rppd      w=0.5u   l=40u
XMI0   bb0  b0   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u
XMJ0   bb0  b0   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u

* bit 1
XCP1   p    bx1  cap_cmim       w=2.399u  l=2.399u
XCN1   n    by1  cap_cmim       w=2.399u  l=2.399u
XMS1   bx1  b1   by1  vss  sg13_lv_nmos  w=3u    l=0.13u  ng=2   as=1.02p  ad=0.57p  ps=7.36u   pd=3.76u
XRX1   bx1  bb1  vss  rppd      w=0.5u   l=40u
XRY1   by1  bb1  vss  rppd      w=0.5u   l=40u
XMI1   bb1  b1   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u
XMJ1   bb1  b1   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u

* bit 2
XCP2   p    bx2  cap_cmim       w=3.266u  l=3.266u
XCN2   n    by2  cap_cmim       w=3.266u  l=3.266u
XMS2   bx2  b2   by2  vss  sg13_lv_nmos  w=6u    l=0.13u  ng=4   as=1.59p  ad=1.14p  ps=11.12u  pd=7.52u
XRX2   bx2  bb2  vss  rppd      w=0.5u   l=40u
XRY2   by2  bb2  vss  rppd      w=0.5u   l=40u
XMI2   bb2  b2   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u
XMJ2   bb2  b2   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u

* bit 3
XCP3   p    bx3  cap_cmim       w=4.521u  l=4.521u
XCN3   n    by3  cap_cmim       w=4.521u  l=4.521u
XMS3   bx3  b3   by3  vss  sg13_lv_nmos  w=12u   l=0.13u  ng=8   as=2.73p  ad=2.28p  ps=18.64u  pd=15.04u
XRX3   bx3  bb3  vss  rppd      w=0.5u   l=40u
XRY3   by3  bb3  vss  rppd      w=0.5u   l=40u
XMI3   bb3  b3   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u
XMJ3   bb3  b3   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u

* bit 4
XCP4   p    bx4  cap_cmim       w=6.318u  l=6.318u
XCN4   n    by4  cap_cmim       w=6.318u  l=6.318u
XMS4   bx4  b4   by4  vss  sg13_lv_nmos  w=24u   l=0.13u  ng=16  as=5.01p  ad=4.56p  ps=33.68u  pd=30.08u
XRX4   bx4  bb4  vss  rppd      w=0.5u   l=40u
XRY4   by4  bb4  vss  rppd      w=0.5u   l=40u
XMI4   bb4  b4   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u
XMJ4   bb4  b4   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u

*---- fixed tank capacitance ---------------------------------------------------
XCF    p    n    cap_cmim       w=5.6u    l=5.6u        ; places the bands on 7.43-8.52 GHz at tt

* wire load estimate, ~150 um of tank net
CWP    p    vss  10f
CWN    n    vss  10f
.ends vco_core
