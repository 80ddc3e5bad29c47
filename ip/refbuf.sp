* refbuf: reference input buffer of SUMLOC.
*
* ref_in is a 0/vdd square (247-253 MHz) arriving through 50 Ohm with ~100 ps edges.
* An always-on input inverter clocks a /4 of two kit flip-flops that makes clk_ctrl
* (f_ref/4) for the logic, in standby too. ref_s (to the sampler in sspd)
* and ref_pfd (to the PFD) each leave through their own small NOR gate with en and a
* taper sized for their load, so both are held low when en = 0, little switches in
* standby, and a load on one does not slow the other. ref_s and ref_pfd are in phase with
* ref_in.
* Devices are sg13_lv at L = 0.13 um (logic). One finger unless ng is given.

.subckt refbuf ref_in ref_s ref_pfd clk_ctrl en vdd vss

* ---- input, always on (clocks the /4) ----
XM1 r1 ref_in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; input inverter N: ~3 fF on the 50 Ohm line, smallest crowbar under the 100 ps edge
XM2 r1 ref_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; input inverter P, 2x N for mobility
* r1 drives only the first flip-flop's clock and two small NOR inputs, so little toggles
* in standby (the /4 counts falling ref_in edges; its phase is free)

XM5 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; enb for the two NOR gates
XM6 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2x N

* ---- ref_s = not(r1 or enb), then a taper into sspd's clock input and its wire ----
XM7 s1 r1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; NOR N: small, the only gate here that toggles in standby
XM8 s1 enb vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u ; NOR N (enb): holds s1 low in standby
XM9 s1 r1 sp vdd sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u ; NOR P, 2 in series; small for standby power, the taper restores the edge
XM10 sp enb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; NOR P (enb): wide, it never toggles
XM11 s2 s1 vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; taper x4
XM12 s2 s1 vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 2x N
XM13 ref_s s2 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; driver: <= 30 ps into ~60 fF (sspd's clock driver + 20 fF wire)
XM14 ref_s s2 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; 2x N

* ---- ref_pfd: the same for the PFD flip-flop's clock and its wire ----
XM15 p1 r1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; NOR N
XM16 p1 enb vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u ; NOR N (enb)
XM17 p1 r1 pp vdd sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u ; NOR P
XM18 pp enb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; NOR P (enb)
XM19 p2 p1 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; taper x2
XM20 p2 p1 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 2x N
XM21 ref_pfd p2 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; driver: <= 30 ps into ~30 fF (flip-flop clock + 20 fF wire)
XM22 ref_pfd p2 vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 2x N

* ---- /4 for the logic's clock: kit flip-flops, reset tied inactive, always on ----
XF1 q1 qn1 r1 qn1 vdd vdd vss sg13g2_dfrbp_1 ; /2: toggles on every falling ref_in edge
XF2 clk_ctrl qn2 qn1 qn2 vdd vdd vss sg13g2_dfrbp_1 ; /4: toggles on every falling q1 edge

.ends refbuf
