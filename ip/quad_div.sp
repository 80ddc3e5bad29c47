*-------------------------------------------------------------------------------
* quad_div.sp   CML quadrature divide-by-2
*-------------------------------------------------------------------------------
.subckt quad_div ip in i_p i_n q_p q_n en ib vdd vss

*---- enable -------------------------------------------------------------------
* enb pulls the reference, and through XRBP and XRBN the clock gates, to vss, so every
* clock device and buffer tail is off.
XMEP   enb  en   vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u           ; minimum inverter
XMEN   enb  en   vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XMOFF  ib   enb  vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u           ; holds ib near vss even with the leg on

*---- clock bias and coupling --------------------------------------------------
* The clock pairs have no tail. Their gates are AC-coupled from the tank and biased at the
* reference's Vgs, so the latches keep headroom at 1.14 V, 125 C.
XM0   ib  ib  vss  vss  sg13_lv_nmos  w=0.4u   l=0.18u  ng=1  as=0.136p  ad=0.136p  ps=1.48u  pd=1.48u             ; 1:51, the clock devices near threshold divide at ss from 0.40 V; L as the clock devices
XRBP  ib  ckp  vss  rppd  w=0.5u  l=28.2u                                                                          ; 15 kOhm, 35 uS of the input's loss; time constant near 4 ns
XRBN  ib  ckn  vss  rppd  w=0.5u  l=28.2u
XCCP  ckp  ip  cap_cmim  w=12u  l=12u                                                                              ; 220 fF, 72 % of the swing at the gates, 61 fF on the tank; bottom plate on the tank
XCCN  ckn  in  cap_cmim  w=12u  l=12u

*---- master latch, I ----------------------------------------------------------
XMC1  sm    ckp   vss  vss  sg13_lv_nmos  w=20.5u l=0.18u  ng=4  as=5.4325p  ad=3.895p  ps=32.87u    pd=22.02u     ; clock switch; 0.18 um takes out most of the L mismatch, 3.7 um^2 for Vt
XMC2  sl    ckn   vss  vss  sg13_lv_nmos  w=20.5u l=0.18u  ng=4  as=5.4325p  ad=3.895p  ps=32.87u    pd=22.02u
XMT1  mi_n  mq_n  sm   vss  sg13_lv_nmos  w=12u   l=0.13u  ng=4  as=3.18p    ad=2.28p   ps=20.12u    pd=13.52u     ; track pair, data from the slave inverted
XMT2  mi_p  mq_p  sm   vss  sg13_lv_nmos  w=12u   l=0.13u  ng=4  as=3.18p    ad=2.28p   ps=20.12u    pd=13.52u
XML1  mi_n  mi_p  sl   vss  sg13_lv_nmos  w=12u   l=0.13u  ng=4  as=3.18p    ad=2.28p   ps=20.12u    pd=13.52u     ; latch pair, gm R near 2, regenerates in half a cycle at ss, 9 GHz
XML2  mi_p  mi_n  sl   vss  sg13_lv_nmos  w=12u   l=0.13u  ng=4  as=3.18p    ad=2.28p   ps=20.12u    pd=13.52u
XRL1  vdd  mi_p  vss  rppd  w=4u  l=5.2u                                                                           ; 355 Ohm, +-0.50 V differential; 4 um for 0.4 % matching
XRL2  vdd  mi_n  vss  rppd  w=4u  l=5.2u

*---- slave latch, Q -----------------------------------------------------------
XMC3  sm2   ckn   vss  vss  sg13_lv_nmos  w=20.5u l=0.18u  ng=4  as=5.4325p  ad=3.895p  ps=32.87u    pd=22.02u     ; sizes as the master
XMC4  sl2   ckp   vss  vss  sg13_lv_nmos  w=20.5u l=0.18u  ng=4  as=5.4325p  ad=3.895p  ps=32.87u    pd=22.02u
XMT3  mq_n  mi_p  sm2  vss  sg13_lv_nmos  w=12u   l=0.13u  ng=4  as=3.18p    ad=2.28p   ps=20.12u    pd=13.52u
XMT4  mq_p  mi_n  sm2  vss  sg13_lv_nmos  w=12u   l=0.13u  ng=4  as=3.18p    ad=2.28p   ps=20.12u    pd=13.52u
XML3  mq_n  mq_p  sl2  vss  sg13_lv_nmos  w=12u   l=0.13u  ng=4  as=3.18p    ad=2.28p   ps=20.12u    pd=13.52u
XML4  mq_p  mq_n  sl2  vss  sg13_lv_nmos  w=12u   l=0.13u  ng=4  as=3.18p    ad=2.28p   ps=20.12u    pd=13.52u
XRL3  vdd  mq_p  vss  rppd  w=4u  l=5.2u
XRL4  vdd  mq_n  vss  rppd  w=4u  l=5.2u

*---- output buffers -----------------------------------------------------------
* The buffers keep the route and the pre_buf input (about 55 fF) off the latches, which
* stop dividing at ss when they carry that load.
XMBT1 bi    ib    vss  vss  sg13_lv_nmos  w=22u   l=0.35u  ng=3  as=5.28p    ad=5.28p   ps=30.7733u  pd=30.7733u   ; 0.84 mA; L = 0.35 matches the I and Q delays to about 1 %
XMBT2 bq    ib    vss  vss  sg13_lv_nmos  w=22u   l=0.35u  ng=3  as=5.28p    ad=5.28p   ps=30.7733u  pd=30.7733u
XMB1  i_n   mi_p  bi   vss  sg13_lv_nmos  w=16u   l=0.13u  ng=4  as=4.24p    ad=3.04p   ps=26.12u    pd=17.52u     ; fully switched by +-0.50 V, light on the latch
XMB2  i_p   mi_n  bi   vss  sg13_lv_nmos  w=16u   l=0.13u  ng=4  as=4.24p    ad=3.04p   ps=26.12u    pd=17.52u
XMB3  q_n   mq_p  bq   vss  sg13_lv_nmos  w=16u   l=0.13u  ng=4  as=4.24p    ad=3.04p   ps=26.12u    pd=17.52u
XMB4  q_p   mq_n  bq   vss  sg13_lv_nmos  w=16u   l=0.13u  ng=4  as=4.24p    ad=3.04p   ps=26.12u    pd=17.52u
XRB1   vdd  i_p  vss  rppd  w=4u  l=9.6u                                                                           ; 640 Ohm, +-0.39 V at the pre_buf inputs
XRB2   vdd  i_n  vss  rppd  w=4u  l=9.6u
XRB3   vdd  q_p  vss  rppd  w=4u  l=9.6u
XRB4   vdd  q_n  vss  rppd  w=4u  l=9.6u
.ends quad_div
