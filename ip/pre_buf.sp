*-------------------------------------------------------------------------------
* pre_buf.sp   AC-coupled CML clock pre-buffer, one a phase
*-------------------------------------------------------------------------------
.subckt pre_buf inp inn outp outn en ib vdd vss

*---- enable -------------------------------------------------------------------
XMEP    enb  en   vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u   ; minimum inverter
XMEN    enb  en   vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XMOFF   ib   enb  vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u   ; both mirror gates to vss when en is low
XMOFF2  nb   enb  vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u

*---- bias ---------------------------------------------------------------------
* 10 uA to 5 mA in two steps (x10, then x50), so no mirror exceeds 50:1. The I and Q
* delays follow their tail currents (about 0.02 ps per %), so the first mirror is large.
XM0   ib    ib  vss  vss  sg13_lv_nmos  w=2u    l=1u     ng=1   as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u    ; 2 um fingers on both sides
XM1   pb    ib  vss  vss  sg13_lv_nmos  w=20u   l=1u     ng=10  as=4.4p   ad=3.8p   ps=28.4u   pd=23.8u    ; x10
XMP1  pb    pb  vdd  vdd  sg13_lv_pmos  w=20u   l=0.5u   ng=4   as=5.3p   ad=3.8p   ps=32.12u  pd=21.52u   ; 1:1 of 100 uA, Vsg about 0.6 V, 10 um^2 for matching
XMP2  nb    pb  vdd  vdd  sg13_lv_pmos  w=20u   l=0.5u   ng=4   as=5.3p   ad=3.8p   ps=32.12u  pd=21.52u
XM2   nb    nb  vss  vss  sg13_lv_nmos  w=4u    l=0.35u  ng=1   as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u    ; tail diode at 25 uA/um, 4 um fingers as the tail
XMT   tail  nb  vss  vss  sg13_lv_nmos  w=200u  l=0.35u  ng=50  as=39.2p  ad=38p    ps=227.6u  pd=219u     ; x50

*---- input common mode --------------------------------------------------------
* A 20 uA replica drop puts the gates 0.15 V under vdd, which keeps the tail in
* saturation at ss; it tracks the supply, so the sources stay at 0.25-0.3 V.
XMR   vcm   ib   vss  vss  sg13_lv_nmos  w=4u    l=1u     ng=2   as=0.88p  ad=0.68p  ps=6.88u   pd=4.68u    ; x2 of the reference
XRR   vdd   vcm  vss  rppd  w=0.5u  l=14u                                                                    ; 7.5 kOhm
XCR   vcm   vss  vss  vss  sg13_lv_nmos  w=10u   l=5u     ng=2   as=1.7p   ad=1.7p   ps=13.4u   pd=13.4u    ; about 0.5 pF to hold the node

*---- input coupling -----------------------------------------------------------
* The divider's output offset stops at these capacitors, so it never becomes time here.
* 300 fF against about 40 fF of gate passes 88 % of the swing. The 2.5 kOhm bias gives a
* 0.85 ns time constant, settled long before the oscillator has started.
XCIP  gp   inp  cap_cmim  w=14u  l=14u                                                                       ; bottom plate on the driver
XCIN  gn   inn  cap_cmim  w=14u  l=14u
XRBP  vcm  gp   vss  rppd   w=0.5u  l=4.7u                                                                   ; 2.5 kOhm
XRBN  vcm  gn   vss  rppd   w=0.5u  l=4.7u

*---- stage --------------------------------------------------------------------
XMI1  outn  gp  tail  vss  sg13_lv_nmos  w=32u  l=0.13u  ng=8  as=7.28p  ad=6.08p  ps=43.64u  pd=35.04u
XMI2  outp  gn  tail  vss  sg13_lv_nmos  w=32u  l=0.13u  ng=8  as=7.28p  ad=6.08p  ps=43.64u  pd=35.04u
XRL1  vdd  outp  vss  rppd  w=10u  l=4.8u                                                                    ; 132 Ohm, near the 330 fF node's reactance at 4 GHz; 10 um for matching
XRL2  vdd  outn  vss  rppd  w=10u  l=4.8u

*---- wire estimates -----------------------------------------------------------
CWI1  inp   vss  15f    ; 75 um of paired M3/M4 from quad_div
CWI2  inn   vss  15f
CWO1  outp  vss  100f   ; tree to the four clk_buf inputs
CWO2  outn  vss  100f
.ends pre_buf
