*-------------------------------------------------------------------------------
* refbuf.sp   reference buffer and the logic's /4 clock
*-------------------------------------------------------------------------------
.subckt refbuf ref_in ref_s ref_pfd clk_ctrl en vdd vss

*---- input, always on ---------------------------------------------------------
* r1 drives only the first flip-flop's clock and two small NOR inputs, so little toggles in standby.
XM1  r1   ref_in  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   ; about 3 fF on the 50 Ohm line, least crowbar in a 100 ps edge
XM2  r1   ref_in  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   ; 2 x N
XM5  enb  en      vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   ; enb for both NOR gates
XM6  enb  en      vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

*---- ref_s to the sampler -----------------------------------------------------
XM7   s1  r1   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u       ; NOR(r1, enb), the only gate here that toggles in standby
XM8   s1  enb  vss  vss  sg13_lv_nmos  w=0.7u  l=0.13u  as=0.238p  ad=0.238p  ps=2.08u   pd=2.08u       ; holds s1 low in standby
XM9   s1  r1   sp   vdd  sg13_lv_pmos  w=1.4u  l=0.13u  as=0.476p  ad=0.476p  ps=3.48u   pd=3.48u       ; small for standby power, the taper restores the edge
XM10  sp  enb  vdd  vdd  sg13_lv_pmos  w=4u    l=0.13u  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u       ; wide, never toggles
XM11  s2  s1   vss  vss  sg13_lv_nmos  w=2.5u  l=0.13u  as=0.85p   ad=0.85p   ps=5.68u   pd=5.68u       ; taper x4
XM12  s2  s1   vdd  vdd  sg13_lv_pmos  w=5u    l=0.13u  as=1.7p    ad=1.7p    ps=10.68u  pd=10.68u
XM13  ref_s  s2  vss  vss  sg13_lv_nmos  w=10u  l=0.13u  ng=2  as=3.4p  ad=1.9p  ps=21.36u  pd=10.76u   ; <= 30 ps into about 60 fF (sspd's clock driver, 20 fF wire)
XM14  ref_s  s2  vdd  vdd  sg13_lv_pmos  w=20u  l=0.13u  ng=2  as=6.8p  ad=3.8p  ps=41.36u  pd=20.76u

*---- ref_pfd to the PFD -------------------------------------------------------
XM15  p1       r1   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u    ; NOR(r1, enb)
XM16  p1       enb  vss  vss  sg13_lv_nmos  w=0.7u  l=0.13u  as=0.238p  ad=0.238p  ps=2.08u   pd=2.08u
XM17  p1       r1   pp   vdd  sg13_lv_pmos  w=1.4u  l=0.13u  as=0.476p  ad=0.476p  ps=3.48u   pd=3.48u
XM18  pp       enb  vdd  vdd  sg13_lv_pmos  w=4u    l=0.13u  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u
XM19  p2       p1   vss  vss  sg13_lv_nmos  w=1.5u  l=0.13u  as=0.51p   ad=0.51p   ps=3.68u   pd=3.68u    ; taper x2
XM20  p2       p1   vdd  vdd  sg13_lv_pmos  w=3u    l=0.13u  as=1.02p   ad=1.02p   ps=6.68u   pd=6.68u
XM21  ref_pfd  p2   vss  vss  sg13_lv_nmos  w=4u    l=0.13u  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u    ; <= 30 ps into about 30 fF (flip-flop clock, 20 fF wire)
XM22  ref_pfd  p2   vdd  vdd  sg13_lv_pmos  w=8u    l=0.13u  as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u

*---- /4 for the logic, always on ----------------------------------------------
XF1  q1        qn1  r1   qn1  vdd  vdd  vss  sg13g2_dfrbp_1   ; counts falling ref_in edges, phase free
XF2  clk_ctrl  qn2  qn1  qn2  vdd  vdd  vss  sg13g2_dfrbp_1
.ends refbuf
