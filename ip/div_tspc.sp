*-------------------------------------------------------------------------------
* div_tspc.sp   TSPC divide-by-2 stage with reset
*-------------------------------------------------------------------------------
* rst high holds q low. The internal nodes are dynamic while ck rests, so rst must stay
* high whenever the clock is stopped.

.subckt div_tspc ck q qb rst vdd vss

*---- stage 1, p-latch ---------------------------------------------------------
XM1  n1  qb  vdd  vdd  sg13_lv_pmos  w=1.4u  l=0.13u  ng=1  as=0.476p  ad=0.476p  ps=3.48u  pd=3.48u   ; stack raises a in half a period, sets the ss limit
XM2  a   ck  n1   vdd  sg13_lv_pmos  w=1.4u  l=0.13u  ng=1  as=0.476p  ad=0.476p  ps=3.48u  pd=3.48u
XM3  a   qb  vss  vss  sg13_lv_nmos  w=0.4u  l=0.13u  ng=1  as=0.136p  ad=0.136p  ps=1.48u  pd=1.48u   ; a whole period to fall, keeps qb light

*---- stage 2, precharged ------------------------------------------------------
* Reset acts on b, which a device in the qb pull-up was too slow to do.
XMR   n4  rst  vdd  vdd  sg13_lv_pmos  w=1.8u  l=0.13u  ng=1  as=0.612p  ad=0.612p  ps=4.28u  pd=4.28u   ; cuts the precharge in reset, wider as it is in series
XM4   b   ck   n4   vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1  as=0.408p  ad=0.408p  ps=3.08u  pd=3.08u
XM5   b   a    n2   vss  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1  as=0.272p  ad=0.272p  ps=2.28u  pd=2.28u   ; wider loads ck and a more than it gains
XM6   n2  ck   vss  vss  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1  as=0.272p  ad=0.272p  ps=2.28u  pd=2.28u
XMRN  b   rst  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u   ; fights nothing, minimum

*---- stage 3 ------------------------------------------------------------------
XM7  qb  b   vdd  vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1  as=0.408p  ad=0.408p  ps=3.08u  pd=3.08u   ; qb rises within the high half of ck
XM8  qb  ck  n3   vss  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XM9  n3  b   vss  vss  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u

*---- output buffer ------------------------------------------------------------
XQN  q  qb  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u   ; small to keep qb light
XQP  q  qb  vdd  vdd  sg13_lv_pmos  w=0.8u  l=0.13u  ng=1  as=0.272p  ad=0.272p  ps=2.28u  pd=2.28u
.ends div_tspc
