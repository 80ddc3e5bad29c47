*-------------------------------------------------------------------------------
* sspd.sp   sub-sampling detector: buffer, sample-and-hold, pulser
*-------------------------------------------------------------------------------
* Each tank side is AC-coupled into an NMOS source follower biased from a replica, so
* the tank sees a small, equal load and the sampler works near 0.38 V; each follower's
* sink is driven from the opposite side (class AB). The sampler tracks while ref_s is
* low and holds from its rising edge: hp - hn has the sign of vp - vn then. A dummy
* sampler in antiphase keeps the load the same in both phases. pulse starts ~180 ps
* after ref_s rises, once the hold has settled. en low: bias, replica and mirror off,
* follower outputs and hold nodes to vss, pulse low.

.subckt sspd vp vn ref_s hp hn pulse en ib vdd vss

*---- bias ---------------------------------------------------------------------
XM1 ib ib  vss vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  ; 10 uA reference; L = the sinks' L so the ratio holds
XM2 ib enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; en low: reference off
XM3 pr ib  vss vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XM4 pr pr  vdd vdd sg13_lv_pmos w=2u   l=0.26u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  ; long L to match XM5
XM5 vb pr  vdd vdd sg13_lv_pmos w=2u   l=0.26u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XM6 pr en  vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; en low: PMOS mirror off
XM7 vb vb  sr  vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  ; replica at 1/16 of a follower, same current density
XR1 sr vss vss     rppd         w=0.5u l=67.9u  ; 35 kOhm x 10 uA = 0.35 V, the sampler's working level
XM8 vb enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; en low: follower gates to vss

*---- p side: coupling, class-AB follower, sampler, dummy sampler --------------
XC1  gp  vp          cap_cmim     w=8.1u l=8.1u  ; 100 fF, ~8x the gate node: ~90 % of the swing at the gate
XR2  gp  vb  vss     rppd         w=0.5u l=38.6u  ; 20 kOhm: 80 MHz corner with XC1
XM10 vdd gp  fp  vss sg13_lv_nmos w=16u  l=0.13u ng=4 as=4.24p  ad=3.04p  ps=26.12u pd=17.52u  ; follower; wide for gm at low overdrive
XM11 fp  kp  vss vss sg13_lv_nmos w=16u  l=0.13u ng=4 as=4.24p  ad=3.04p  ps=26.12u pd=17.52u  ; sink, 160 uA at rest, driven from vn
XC5  kp  vn          cap_cmim     w=4u   l=4u  ; 25 fF from the opposite side: push-pull sink
XR4  kp  ib  vss     rppd         w=0.5u l=77.6u  ; 40 kOhm: 60 MHz corner with XC5
XM12 fp  enb vss vss sg13_lv_nmos w=0.3u l=0.13u      as=0.102p ad=0.102p ps=1.28u  pd=1.28u  ; en low: output to vss
XM13 fp  ck  hp  vss sg13_lv_nmos w=8u   l=0.13u ng=2 as=2.72p  ad=1.52p  ps=17.36u pd=8.76u  ; sampling switch, ~150 Ohm: a ~5 ps pole with the hold
XM14 hp  ckb hp  vss sg13_lv_nmos w=4u   l=0.13u      as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  ; half-size dummy takes back XM13's charge
XC2  hp  vss         cap_cmim     w=3.1u l=3.1u  ; 15 fF; ~32 fF with the pump's input and wire
XM15 fp  ckb dp  vss sg13_lv_nmos w=8u   l=0.13u ng=2 as=2.72p  ad=1.52p  ps=17.36u pd=8.76u  ; dummy sampler, tracks while the main one holds
XC3  dp  vss         cap_cmim     w=4.3u l=4.3u  ; 28 fF = the main hold node's total

*---- n side: the same ---------------------------------------------------------
XC11 gn  vn          cap_cmim     w=8.1u l=8.1u
XR12 gn  vb  vss     rppd         w=0.5u l=38.6u
XM20 vdd gn  fn  vss sg13_lv_nmos w=16u  l=0.13u ng=4 as=4.24p  ad=3.04p  ps=26.12u pd=17.52u
XM21 fn  kn  vss vss sg13_lv_nmos w=16u  l=0.13u ng=4 as=4.24p  ad=3.04p  ps=26.12u pd=17.52u
XC15 kn  vp          cap_cmim     w=4u   l=4u
XR14 kn  ib  vss     rppd         w=0.5u l=77.6u
XM22 fn  enb vss vss sg13_lv_nmos w=0.3u l=0.13u      as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XM23 fn  ck  hn  vss sg13_lv_nmos w=8u   l=0.13u ng=2 as=2.72p  ad=1.52p  ps=17.36u pd=8.76u
XM24 hn  ckb hn  vss sg13_lv_nmos w=4u   l=0.13u      as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XC12 hn  vss         cap_cmim     w=3.1u l=3.1u
XM25 fn  ckb dn  vss sg13_lv_nmos w=8u   l=0.13u ng=2 as=2.72p  ad=1.52p  ps=17.36u pd=8.76u
XC13 dn  vss         cap_cmim     w=4.3u l=4.3u

*---- sampling clock: ck = not ref_s (high = track), ckb one stage later -------
XM34 ck  ref_s vss vss sg13_lv_nmos w=5u  l=0.13u as=1.7p  ad=1.7p  ps=10.68u pd=10.68u  ; ~30 ps fall into ~55 fF
XM35 ck  ref_s vdd vdd sg13_lv_pmos w=10u l=0.13u as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
XM36 ckb ck    vss vss sg13_lv_nmos w=3u  l=0.13u as=1.02p ad=1.02p ps=6.68u  pd=6.68u  ; dummies and pulser, after ck falls
XM37 ckb ck    vdd vdd sg13_lv_pmos w=6u  l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Cw1  ck   vss  5f                                                           ; wire est.: ck to both switch gates, ~50 um
Cw2  ckb  vss  5f                                                           ; wire est.: ckb to dummies and pulser, ~50 um

*---- pulser: pulse = ckb and not(ckb delayed by RC) and en --------------------
XR3  ckb   y   vss     rppd         w=0.5u l=15.2u  ; 8 kOhm: its spread partly cancels the pump's rppd Gm
XC4  y     vss         cap_cmim     w=6.25u l=6.25u  ; 58 fF: RC ln2 plus gates ~ 0.57 ns, for a 5 MHz crossover
XM44 yb    y   vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; threshold ~ vdd/2 on the RC ramp
XM45 yb    y   vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM46 pb    ckb pn1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; NAND3, three in series
XM47 pn1   yb  pn2 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM48 pn2   en  vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM49 pb    ckb vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM50 pb    yb  vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM51 pb    en  vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM52 pulse pb  vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; driver: ~30 ps into the pump input and wire
XM53 pulse pb  vdd vdd sg13_lv_pmos w=3u   l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

*---- enable -------------------------------------------------------------------
XM54 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM55 enb en vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends sspd
