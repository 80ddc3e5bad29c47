*-------------------------------------------------------------------------------
* div_cml.sp   CML divide-by-2 with CMOS output
*-------------------------------------------------------------------------------
.subckt div_cml ip in op on cmos_out en ib vdd vss

*---- bias and enable ----------------------------------------------------------
XMB    ib   ib   vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u   ; mirror reference, 0.3 um clear of the narrow-width spread
XMEN   enb  en   vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u   ; en inverter
XMEP   enb  en   vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u
XMOFF  ib   enb  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u   ; shorts the reference when en is low
XCIB   ib  vss  cap_cmim  w=6u  l=6u                                                                       ; 54 fF against clock feed-through from XRBP, XRBN

*---- clock coupling -----------------------------------------------------------
* The tank sits at vdd, so the clock gates are AC-coupled and biased at the reference's
* Vgs (about 0.67 V at tt).
XCP   ip  ckp  cap_cmim  w=4u  l=4u       ; 24 fF, half the tank swing at the gates, 12 fF on the tank
XCN   in  ckn  cap_cmim  w=4u  l=4u
XRBP  ckp  ib  vss  rppd  w=0.5u  l=20u   ; 10 kOhm, corner near 0.4 GHz
XRBN  ckn  ib  vss  rppd  w=0.5u  l=20u
CWCP  ckp  vss  3f                        ; wire est. 20 um to the clock gates
CWCN  ckn  vss  3f

*---- master latch -------------------------------------------------------------
* The latches have no tail because tail, clock pair, latch pair and load do not fit in 1.14 V.
XM1   sm1  ckp  vss  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=2  as=1.7p   ad=0.95p  ps=11.36u  pd=5.76u   ; clock switch, its width sets the latch current
XM6   sm2  ckn  vss  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=2  as=1.7p   ad=0.95p  ps=11.36u  pd=5.76u
XM2   mp   on   sm1  vss  sg13_lv_nmos  w=3u  l=0.13u  ng=2  as=1.02p  ad=0.57p  ps=7.36u   pd=3.76u   ; track pair, data from the slave
XM3   mn   op   sm1  vss  sg13_lv_nmos  w=3u  l=0.13u  ng=2  as=1.02p  ad=0.57p  ps=7.36u   pd=3.76u
XM4   mp   mn   sm2  vss  sg13_lv_nmos  w=3u  l=0.13u  ng=2  as=1.02p  ad=0.57p  ps=7.36u   pd=3.76u   ; latch pair, loop gain above 1 at 9.5 GHz, ss
XM5   mn   mp   sm2  vss  sg13_lv_nmos  w=3u  l=0.13u  ng=2  as=1.02p  ad=0.57p  ps=7.36u   pd=3.76u
XRMP  vdd  mp  vss  rppd  w=0.5u  l=3.5u                                                               ; 1.9 kOhm, 0.6 V a side at tt, RC about 25 ps
XRMN  vdd  mn  vss  rppd  w=0.5u  l=3.5u

*---- slave latch --------------------------------------------------------------
XM7   ss1  ckn  vss  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=2  as=1.7p   ad=0.95p  ps=11.36u  pd=5.76u   ; sizes as the master
XM12  ss2  ckp  vss  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=2  as=1.7p   ad=0.95p  ps=11.36u  pd=5.76u
XM8   op   mp   ss1  vss  sg13_lv_nmos  w=3u  l=0.13u  ng=2  as=1.02p  ad=0.57p  ps=7.36u   pd=3.76u
XM9   on   mn   ss1  vss  sg13_lv_nmos  w=3u  l=0.13u  ng=2  as=1.02p  ad=0.57p  ps=7.36u   pd=3.76u
XM10  op   on   ss2  vss  sg13_lv_nmos  w=3u  l=0.13u  ng=2  as=1.02p  ad=0.57p  ps=7.36u   pd=3.76u
XM11  on   op   ss2  vss  sg13_lv_nmos  w=3u  l=0.13u  ng=2  as=1.02p  ad=0.57p  ps=7.36u   pd=3.76u
XRSP  vdd  op  vss  rppd  w=0.5u  l=3.5u
XRSN  vdd  on  vss  rppd  w=0.5u  l=3.5u
CWOP  op  vss  2f                                                                                      ; wire est. to the master and the converter
CWON  on  vss  2f

*---- CML to CMOS --------------------------------------------------------------
* A pair with a mirror load drives the inverters from near the rails. Inverters biased at
* their own trip point stay in small signal at ss, -40 C and 1.14 V, where Vtn + |Vtp|
* nears the supply.
XMTA  ta   ib  vss  vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2  as=3.4p    ad=1.9p    ps=21.36u  pd=10.76u   ; tail about 0.33 mA at tt
XNA   yb   on  ta   vss  sg13_lv_nmos  w=3u    l=0.13u  ng=2  as=1.02p   ad=0.57p   ps=7.36u   pd=3.76u
XNAD  yd   op  ta   vss  sg13_lv_nmos  w=3u    l=0.13u  ng=2  as=1.02p   ad=0.57p   ps=7.36u   pd=3.76u
XPD   yd   yd  vdd  vdd  sg13_lv_pmos  w=6u    l=0.13u  ng=2  as=2.04p   ad=1.14p   ps=12.68u  pd=6.76u    ; mirror load, yb slews rail to rail
XPM   yb   yd  vdd  vdd  sg13_lv_pmos  w=6u    l=0.13u  ng=2  as=2.04p   ad=1.14p   ps=12.68u  pd=6.76u
XMPD  yb   en  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u    ; standby: yb high, so cmos_out rests high
XNB2  yc   yb  vss  vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  as=0.51p   ad=0.51p   ps=3.68u   pd=3.68u
XPB2  yc   yb  vdd  vdd  sg13_lv_pmos  w=2.5u  l=0.13u  ng=1  as=0.85p   ad=0.85p   ps=5.68u   pd=5.68u
* The output PMOS is wide to raise the stage's trip point. The mirror stage shortens the
* high phase of cmos_out, and the TSPC's qb must rise within it.
XNC   cmos_out  yc  vss  vss  sg13_lv_nmos  w=2.6u  l=0.13u  ng=1  as=0.884p  ad=0.884p  ps=5.88u  pd=5.88u   ; 47 % duty at 9.5 GHz, ss; 50 % at 8.345 GHz, X1
XPC   cmos_out  yc  vdd  vdd  sg13_lv_pmos  w=4.4u  l=0.13u  ng=2  as=1.496p  ad=0.836p  ps=10.16u  pd=5.16u
CWCO  cmos_out  vss  2f                                                                                       ; wire est. to the first TSPC stage
.ends div_cml
