* div_tspc: one true-single-phase-clock divide-by-2 stage (positive edge).
*
* ck   rail-to-rail clock (the first stage gets div_cml's cmos_out, up to about 4.75 GHz).
* q    f_ck/2 output, buffered; drives the next stage's clock (about 4 um of gates).
* qb   the stage's state node (complement of q), unbuffered: light loads only.
* rst  1 = hold: node b is pulled low and its precharge is cut, so qb = 1 and q = 0
*      statically, with or without a clock; the next stage's clock then rests low.
*      After rst falls, q rises on the first rising edge of ck.
*      The internal nodes are dynamic while ck rests, so rst stays high whenever the
*      clock is stopped (standby).
*
* Stage 1 (p-latch): a = !qb while ck is low.  Stage 2 (precharged): b = 1 while ck is
* low, b = !a after ck rises.  Stage 3: qb = !b while ck is high, held while ck is low.
* D = qb closes the /2 loop. Sizes set the first stage's speed at ss (4.5-5 GHz); later
* stages run slower on the same cell and spend far less (power goes with frequency).
* Hand-written; checked with benches/div_tb.sp.

.subckt div_tspc ck q qb rst vdd vss

* stage 1: the two-PMOS stack must raise a within half a clock period; 1.4 um each set the
* ss limit (smaller fails first at 4.75 GHz, larger loads qb and ck)
XM1 n1 qb vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XM2 a ck n1 vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
* a falls while ck is high, with a whole period to do it: small, keeps qb light
XM3 a qb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* stage 2: precharge through the reset switch XMR (wider, as it is in series) and XM4
XMR n4 rst vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
XM4 b ck n4 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* evaluation stack: 0.8 um each; wider loads ck and a more than it gains
XM5 b a n2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM6 n2 ck vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* reset pull-down of b: only fights nothing (XMR is off), minimum size
XMRN b rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* stage 3: qb must rise within the high half of ck (b low); 1.2 um
XM7 qb b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* qb falls through a two-NMOS stack while ck is high
XM8 qb ck n3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM9 n3 b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* output buffer: small so that qb stays light; drives the next stage at half the rate
XQN q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XQP q qb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

.ends div_tspc
