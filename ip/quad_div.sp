* quad_div: CML quadrature divide-by-2 of SUMLOC.
* Two CML latches in a ring (master tracks while ip is high, slave while in is high) divide
* core B's 8 GHz tank by two; the master gives I, the slave Q, 90 degrees later. Each latch
* output drives a CML buffer that drives the short wire to the two pre_buf blocks.
*
* Ports: ip, in   core B's tank, each side at vdd DC, about +-0.375 V, 7.4-9.5 GHz
*        i_p, i_n  4 GHz I, CML, to pre_buf (I); q_p, q_n 4 GHz Q, to pre_buf (Q)
*        en       1.2 V CMOS, high = on; low turns every current off (leakage only)
*        ib       10 uA bias leg from the bias block, into an NMOS diode here
* The clock pairs have no tail: their gates are AC-coupled from the tank and biased at
* the reference diode's Vgs, so the latches run from the supply through three devices
* and still work at 1.14 V, 125 C. Latch current follows the tank's amplitude.
* Figures (schematic, benches/quad_tb.sp at tt): about 30 fF input capacitance a side,
* about 4.9 mW. The cap_cmim plate parasitics are not in the schematic models.
.subckt quad_div ip in i_p i_n q_p q_n en ib vdd vss

* enable: a minimum inverter; enb high pulls the reference, and through XRBP/XRBN the
* clock gates, to vss, so every clock device and buffer tail is off
XMEP enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 1 um: holds ib within a few mV of vss even if the 10 uA leg were still on
XMOFF ib enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reference diode: 10 uA gives Vgs = 0.67 V at tt, the clock gates' DC bias; same L as the
* clock devices so that their DC current (40x, 0.5 mA each) tracks it over corners
XM0 ib ib vss vss sg13_lv_nmos w=0.35u l=0.13u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u

* clock bias feed, 2.5 kOhm: with the coupling cap and gate node (~125 fF) the corner is near
* 0.5 GHz, far below 7.4 GHz (0.2 % of the swing lost), and the gates' DC level settles
* in 0.3 ns after a start or an amplitude step; 10 kOhm left a clock offset that was still
* 0.2 ps of spacing error 2 ns after start
XRBP ib ckp vss rppd w=0.5u l=4.7u
XRBN ib ckn vss rppd w=0.5u l=4.7u
* AC coupling, 7 x 7 um (75 fF): against the ~50 fF clock gate node it passes 60 % of the
* tank swing (+-0.22 V at the gates) and shows the tank about 30 fF a side; the bottom
* plate (MINUS) faces the tank, whose low impedance absorbs its parasitic
XCCP ckp ip cap_cmim w=7u l=7u
XCCN ckn in cap_cmim w=7u l=7u

* master latch (output I before its buffer: mi_p, mi_n), data from the slave inverted
* clock switches: 14 um at minimum L carry the latch's current (1.3 mA on average at tt,
* more at the gate peaks); wider would push the input capacitance over 30 fF a side
XMC1 sm ckp vss vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
XMC2 sl ckn vss vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
* track pair, 12 um: fully switched by the slave's +-0.45 V, low Vgs keeps sm near 0.35 V
XMT1 mi_n mq_n sm vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMT2 mi_p mq_p sm vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
* latch pair, 12 um: gm x R near 2 so that the held state regenerates within a half
* clock cycle at ss, 9 GHz
XML1 mi_n mi_p sl vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XML2 mi_p mi_n sl vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
* loads, 355 Ohm: +-0.45 V differential at the latch; 4 um wide for 0.4 % matching
XRL1 vdd mi_p vss rppd w=4u l=5.2u
XRL2 vdd mi_n vss rppd w=4u l=5.2u

* slave latch (output Q before its buffer: mq_p, mq_n), data from the master
XMC3 sm2 ckn vss vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
XMC4 sl2 ckp vss vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
XMT3 mq_n mi_p sm2 vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMT4 mq_p mi_n sm2 vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XML3 mq_n mq_p sl2 vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XML4 mq_p mq_n sl2 vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XRL3 vdd mq_p vss rppd w=4u l=5.2u
XRL4 vdd mq_n vss rppd w=4u l=5.2u

* output buffers: keep the wire and the pre_buf input (~55 fF) off the latches, which
* stop dividing at ss when they carry it themselves
* tails, 14 um at L = 0.35: about 0.73 mA each from the clock bias node; the longer L
* matches the I and Q tails to about 1 %, since their currents set the two paths' delays
XMBT1 bi ib vss vss sg13_lv_nmos w=14u l=0.35u ng=3 as=3.36p ad=3.36p ps=20.1067u pd=20.1067u
XMBT2 bq ib vss vss sg13_lv_nmos w=14u l=0.35u ng=3 as=3.36p ad=3.36p ps=20.1067u pd=20.1067u
* pairs, 16 um: fully switched by the latch's +-0.45 V, and a light load on the latch
XMB1 i_n mi_p bi vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMB2 i_p mi_n bi vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMB3 q_n mq_p bq vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMB4 q_p mq_n bq vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* loads, 640 Ohm: +-0.34 V at the pre_buf inputs, enough to switch their pairs
XRB1 vdd i_p vss rppd w=4u l=9.6u
XRB2 vdd i_n vss rppd w=4u l=9.6u
XRB3 vdd q_p vss rppd w=4u l=9.6u
XRB4 vdd q_n vss rppd w=4u l=9.6u
.ends quad_div
