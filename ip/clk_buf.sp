* clk_buf: CML lane clock buffer of SUMLOC. Eight of them, one I and one Q per lane.
* It takes its phase's pre_buf tree and drives the lane's samplers, 30 fF a side, plus
* the short wire to them (the commented capacitor at the end).
*
* Ports: inp, inn   from pre_buf (CML, common mode ~0.9 V)
*        outp, outn to the lane's samplers
*        en         1.2 V CMOS, high = on; low turns the tail off (leakage only)
*        ib         10 uA bias leg from the bias block, into an NMOS diode here
* Figures (schematic, benches/quad_tb.sp at tt): about 0.97 mW each.
.subckt clk_buf inp inn outp outn en ib vdd vss

* enable: a minimum inverter; enb high grounds the mirror gate
XMEP enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMOFF ib enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reference diode, 10 uA; tail 72 x: about 0.8 mA, the lane's ~1 mW
XM0 ib ib vss vss sg13_lv_nmos w=0.5u l=0.35u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* tail, 36 um at 0.35 um: Vdsat about 0.15 V under the pair's sources at ~0.35 V
XMT tail ib vss vss sg13_lv_nmos w=36u l=0.35u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u

* input pair, 20 um x 0.2 um = 4 um^2: the matching floor of the plan (kit's Pelgrom
* 3.9 mV um per device, 2.8 mV for the pair); L = 0.2 rather than longer gives the most
* gm for that area (Vt is lowest near 0.2 um) at the same input capacitance
XMI1 outn inp tail vss sg13_lv_nmos w=20u l=0.2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMI2 outp inn tail vss sg13_lv_nmos w=20u l=0.2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* loads, 405 Ohm: about +-0.32 V differential into the samplers; 4 um wide for matching
XRL1 vdd outp vss rppd w=4u l=6u
XRL2 vdd outn vss rppd w=4u l=6u

* estimated wire load: about 100 um from the buffer to the lane's samplers
CWO1 outp vss 20f
CWO2 outn vss 20f
.ends clk_buf
