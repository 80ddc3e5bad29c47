* pre_buf: CML clock buffer of SUMLOC, one per phase (I and Q).
* It takes quad_div's 4 GHz output and drives the four lane buffers of its phase (clk_buf,
* whose 4 um^2 input pairs are most of the load) over a tree centred on the lanes.
*
* Ports: inp, inn   from quad_div (CML, about +-0.34 V differential, common mode ~1.0 V)
*        outp, outn to the four clk_buf inputs of this phase
*        en         1.2 V CMOS, high = on; low turns every current off (leakage only)
*        ib         10 uA bias leg from the bias block, into an NMOS diode here
* Estimated wire loads are the commented capacitors at the end: the route from quad_div
* (the pre_buf pair sits beside quad_div, both at the centre of the lanes) and the tree
* to the four lanes.
* Figures (schematic, benches/quad_tb.sp at tt): about 5.7 mW each.
.subckt pre_buf inp inn outp outn en ib vdd vss

* enable: a minimum inverter; enb high grounds both mirror gates
XMEP enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMOFF ib enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOFF2 nb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bias: 10 uA to a 5 mA tail in two steps (x10, then x50) so that no mirror exceeds 50:1.
* The I and Q pre_buf delays depend on their tail currents (about 0.02 ps per %), so
* the first mirror is long and large: 2 um x 1 um diode, 2 um fingers on both sides
XM0 ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1 pb ib vss vss sg13_lv_nmos w=20u l=1u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
* PMOS 1:1 mirror of the 100 uA, 20 um x 0.5 um: Vsg about 0.6 V, 10 um^2 each for matching
XMP1 pb pb vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMP2 nb pb vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* tail diode at 100 uA, 4 um fingers like the tail: 25 uA/um, Vgs about 0.55 V
XM2 nb nb vss vss sg13_lv_nmos w=4u l=0.35u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* tail, 50 x XM2: 200 um at 0.35 um keeps Vdsat near 0.15 V under the pair's sources at
* 0.22-0.3 V; about 4.5 mA at tt
XMT tail nb vss vss sg13_lv_nmos w=200u l=0.35u ng=50 as=39.2p ad=38p ps=227.6u pd=219u

* pair, 32 um at minimum L: switched by quad_div's +-0.34 V at 2.25 mA a side; wider
* loads quad_div (about 45 fF now), narrower needs more swing and leaves the tail in triode
XMI1 outn inp tail vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMI2 outp inn tail vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
* loads, 132 Ohm: near the 120 Ohm reactance of the ~330 fF output node at 4 GHz, which
* sets the 4 GHz swing; 10 um wide for 0.25 % matching and the 4.5 mA
XRL1 vdd outp vss rppd w=10u l=4.8u
XRL2 vdd outn vss rppd w=10u l=4.8u

* estimated wire loads
* route from quad_div, about 75 um of paired M3/M4 at 0.2 fF/um
CWI1 inp vss 15f
CWI2 inn vss 15f
* tree from the centre of the lanes to the four clk_buf inputs: the budget's 100 fF a side
CWO1 outp vss 100f
CWO2 outn vss 100f
.ends pre_buf
