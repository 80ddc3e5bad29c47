* sspd: sub-sampling phase detector of SUMLOC (buffer, sample-and-hold, pulser).
*
* vp/vn: core A's tank, DC at vdd, about +-0.375 V a side at 7.9-8.1 GHz.
* Each side is AC-coupled into an NMOS source follower biased from a replica, so the
* tank sees a small, equal capacitance on both sides and the sampler works near 0.38 V.
* Each follower's sink is driven from the opposite tank side (class AB).
* The sampler tracks while ref_s is low and holds from its rising edge: hp - hn has the
* sign of vp - vn at that instant. A dummy sampler, clocked in antiphase, keeps the
* followers' load (and so the tank's) the same in both phases; half-size dummy switches
* on the hold nodes take back the main switches' channel charge.
* pulse (CMOS, ~0.46 ns at tt) starts ~180 ps after ref_s rises, once the hold has
* settled, and ends long before the next track phase; an rppd-cap_cmim delay sets its width.
* en low: follower bias, replica and mirror off, follower outputs and hold nodes to vss,
* pulse low. ib: 10 uA in from the bias block (NMOS diode to vss here).
* Probe nodes: fp, fn (sampler input, buffered tank signal at the switches),
* hp, hn (held nodes), ck (sampling clock at the main switches: falling edge samples).

.subckt sspd vp vn ref_s hp hn pulse en ib vdd vss

* ---- bias ----
XM1 ib ib vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror reference, 10 uA; L = the sinks' L so the ratio holds
XM2 ib enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; en low: reference pulled off
XM3 pr ib vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 10 uA to the replica's PMOS mirror
XM4 pr pr vdd vdd sg13_lv_pmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; PMOS diode, long L for matching to XM5
XM5 vb pr vdd vdd sg13_lv_pmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 10 uA into the replica
XM6 pr en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; en low: PMOS mirror off
* replica of one follower at 1/16 of its width and current: vb = 0.35 V + Vgs(follower)
XM7 vb vb sr vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 16u/16: same current density as XM10/XM20 at rest
XR1 sr vss vss rppd w=0.5u l=67.9u ; 35 kOhm x 10 uA = 0.35 V: the sampler's working level, where XM13 conducts well
XM8 vb enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; en low: follower gate bias to vss

* ---- p side: AC coupling, class-AB follower, sampler, dummy sampler ----
XC1 gp vp cap_cmim w=8.1u l=8.1u ; 100 fF: ~8x the gate node, so ~90% of the swing reaches the gate
XR2 gp vb vss rppd w=0.5u l=38.6u ; 20 kOhm gate bias: 80 MHz corner with XC1, no load at 8 GHz
XM10 vdd gp fp vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; follower, pulls up; wide for gm at low Vov
XM11 fp kp vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; sink, 160 uA at rest (16 x XM1); driven by vn it pulls down
XC5 kp vn cap_cmim w=4u l=4u ; 25 fF from the opposite side: push-pull drive of the sink
XR4 kp ib vss rppd w=0.5u l=77.6u ; 40 kOhm: DC from the reference, 60 MHz corner with XC5 + gate
XM12 fp enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; en low: output to vss
XM13 fp ck hp vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; sampling switch: ~150 Ohm at 0.38 V, a ~5 ps pole with the hold node
XM14 hp ckb hp vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; half-size dummy: takes back XM13's channel charge
XC2 hp vss cap_cmim w=3.1u l=3.1u ; 15 fF hold; with the pump's input and the hp wire ~32 fF: a larger hold lowers the detector gain at 8 GHz
XM15 fp ckb dp vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; dummy sampler, tracks while the main one holds
XC3 dp vss cap_cmim w=4.3u l=4.3u ; dummy hold, 28 fF = XC2 + the pump's input + the hp wire, so fp's load is the same in both phases

* ---- n side: the same ----
XC11 gn vn cap_cmim w=8.1u l=8.1u ; as XC1
XR12 gn vb vss rppd w=0.5u l=38.6u ; as XR2
XM20 vdd gn fn vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; as XM10
XM21 fn kn vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; as XM11
XC15 kn vp cap_cmim w=4u l=4u ; as XC5
XR14 kn ib vss rppd w=0.5u l=77.6u ; as XR4
XM22 fn enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XM12
XM23 fn ck hn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; as XM13
XM24 hn ckb hn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XM14
XC12 hn vss cap_cmim w=3.1u l=3.1u ; as XC2
XM25 fn ckb dn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; as XM15
XC13 dn vss cap_cmim w=4.3u l=4.3u ; as XC3

* ---- sampling clock: ck = not ref_s (high = track), ckb one stage later ----
XM34 ck ref_s vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; ck driver: one stage from ref_s, ~30 ps fall into ~55 fF
XM35 ck ref_s vdd vdd sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 2x N
XM36 ckb ck vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; ckb: dummies and pulser, after ck falls
XM37 ckb ck vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 2x N
Cw1 ck vss 5f ; wire estimate: ck to the two switch gates, ~50 um
Cw2 ckb vss 5f ; wire estimate: ckb to dummies and pulser, ~50 um

* ---- pulser: pulse = ckb and not(ckb delayed by RC) and en ----
XR3 ckb y vss rppd w=0.5u l=15.2u ; 8 kOhm: width RC, its spread partly cancels the pump's rppd Gm
XC4 y vss cap_cmim w=5.2u l=5.2u ; 40 fF: RC ln2 + gates ~ 0.5 ns
XM44 yb y vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; threshold ~ vdd/2 on the RC ramp
XM45 yb y vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2x N
XM46 pb ckb pn1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; NAND3 N, 3 in series: 3x an inverter's N
XM47 pn1 yb pn2 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; NAND3 N
XM48 pn2 en vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; NAND3 N (en)
XM49 pb ckb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND3 P
XM50 pb yb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND3 P
XM51 pb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND3 P (en)
XM52 pulse pb vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; driver: ~30 ps into the pump input and wire
XM53 pulse pb vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 2x N

* ---- enable ----
XM54 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; enb for the pull-downs
XM55 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2x N

.ends sspd
