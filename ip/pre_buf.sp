*-------------------------------------------------------------------------------
* pre_buf.sp   CML clock pre-buffer, one a phase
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
XMT   tail  nb  vss  vss  sg13_lv_nmos  w=200u  l=0.35u  ng=50  as=39.2p  ad=38p    ps=227.6u  pd=219u     ; x50, Vdsat near 0.15 V under sources at 0.22-0.3 V

*---- stage --------------------------------------------------------------------
XMI1  outn  inp  tail  vss  sg13_lv_nmos  w=32u  l=0.13u  ng=8  as=7.28p  ad=6.08p  ps=43.64u  pd=35.04u   ; switched by +-0.34 V at 2.25 mA; wider loads quad_div
XMI2  outp  inn  tail  vss  sg13_lv_nmos  w=32u  l=0.13u  ng=8  as=7.28p  ad=6.08p  ps=43.64u  pd=35.04u
XRL1  vdd  outp  vss  rppd  w=10u  l=4.8u                                                                  ; 132 Ohm, near the 330 fF node's reactance at 4 GHz; 10 um for matching
XRL2  vdd  outn  vss  rppd  w=10u  l=4.8u

*---- wire estimates -----------------------------------------------------------
CWI1  inp   vss  15f    ; 75 um of paired M3/M4 from quad_div
CWI2  inn   vss  15f
CWO1  outp  vss  100f   ; tree to the four clk_buf inputs
CWO2  outn  vss  100f
.ends pre_buf
