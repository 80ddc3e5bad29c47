* lpf: SUMLOC passive loop filter with hold, presets and vtune window comparators.
*
* Loop path: in --R3-- vtune (ripple pole); in --C2-- vss; in --R-- nr --SWA-- mid --SWB-- c1,
* c1 --C1-- vss. Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2))) with
* R = rppd + the two T-switch resistances: zero ~1.25 MHz, pole ~20 MHz.
*
* Hold (hold = 1): SWA and SWB open; a rail-to-rail unity-gain follower of c1 (NMOS-input
* and PMOS-input 5T stages with tied outputs, ~1 uA each) drives mid directly and vtune
* through SWV, so SWB sees only the follower's offset. hold = 0: SWA, SWB closed, SWV open,
* follower tails off and its mirror gates clamped to the rails (its output on mid is then
* two off drains).
*
* Presets (hold = 0): preset1,preset0 = 01 -> 0.25 V, 10 -> 0.6 V, 11 -> 0.95 V (fractions
* 5/24, 1/2, 19/24 of vdd); the tap reaches mid through series switches (the AND of the two
* preset bits is made by the series pair, no decoder), then c1 through SWB and vtune through
* SWA, R and R3. Presets are not for use in hold: mid is then the follower's.
*
* Window (en = 1, hold = 0): win_hi = 1 when vtune > 0.9 V (NMOS-input comparator),
* win_lo = 1 when vtune < 0.3 V (PMOS-input comparator), both two-stage and static; thresholds are taps of
* the preset ladder (ratios 5:1:6:6:1:5 of 24, so every tap is a fixed fraction of vdd).
* en = 0 or hold = 1 turns both comparators off and their outputs low. The ladder is on
* when en = 1 and hold = 0, or when a preset is active.
*
* ib: 10 uA leg from bias into the NMOS diode MB0; mirrors at L = 2u give 1 uA and 0.5 uA.
.subckt lpf in vtune hold preset0 preset1 win_lo win_hi en ib vdd vss

* ================= loop filter =================
* R: rppd w = 2u, l = 19.6u (9.8 squares and two heads, ~2.58 kOhm at tt); with the two
* T-switches (~30 Ohm each at 0.6 V, tt) the zero resistance is ~2.64 kOhm: crossover ~5 MHz
* with Kpd = 1.33e-5 A/rad and Kvco = 2 pi 150 MHz/V, zero at ~fc/4.
XR in nr vss rppd w=2u l=19.6u
* C1: six cmim plates of 74.5u x 74.5u (8.3 pF each at 1.5 fF/um^2), 50 pF; zero at fc/4.
XC1A c1 vss cap_cmim w=74.5u l=74.5u
XC1B c1 vss cap_cmim w=74.5u l=74.5u
XC1C c1 vss cap_cmim w=74.5u l=74.5u
XC1D c1 vss cap_cmim w=74.5u l=74.5u
XC1E c1 vss cap_cmim w=74.5u l=74.5u
XC1F c1 vss cap_cmim w=74.5u l=74.5u
* C2: two plates of 32.7u x 32.7u, 3.2 pF. The varactor gates on vtune add only ~0.1 pF
* (both cores' varactors, fit_lpf), so C2 itself makes the ~3.4 pF of C1/15.
XC2A in vss cap_cmim w=32.7u l=32.7u
XC2B in vss cap_cmim w=32.7u l=32.7u
* R3: rppd w = 1u, 1.66 squares and two heads, ~0.5 kOhm: ripple pole at 160-320 MHz with
* the 2-1 pF of varactor gates on vtune (>= 32 x the crossover, < 2 deg at 5 MHz).
XR3 in vtune vss rppd w=1u l=1.66u
* wire loads (estimates): c1 spans the 2 x 3 plate array, ~250 um of metal;
* in runs from the pumps to R, C2 and R3, ~150 um.
XCWC1 c1 vss cparasitic c=40f
XCWIN in vss cparasitic c=25f

* ================= T-switch and follower output switch =================
* SWA, SWB: transmission gates of 40u NMOS (8 x 5u) and 80u PMOS (16 x 5u), min L: ~30 Ohm
* each at 0.6 V at tt, ~0.3 kOhm at slow and cold (0.6 V is the weakest point of a TG on
* 1.14-1.26 V), so the switches stay a small, steady part of R.
* Gates at the rails: NMOS on hold_b, PMOS on hold. SWB's inner drain (smaller area) is on c1.
* SWB's PMOS sits in its own n-well tied to mid: a p+/n-well junction to vdd on c1 would leak
* ~4 nA at 125 C (7 mV in 100 us on C1); to mid it sees only the follower's few mV. The
* well also removes the body effect when on (lower resistance at slow, cold corners); SWA's
* PMOS gets the same well for that reason. SWB's NMOS junction to the substrate leaks pA.
XSA1 nr hold_b mid vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XSA2 nr hold mid mid sg13_lv_pmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
XSB1 c1 hold_b mid vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XSB2 c1 hold mid mid sg13_lv_pmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
* SWV: follower to vtune in hold; carries only the pumps' and varactors' leakage: 1u/2u.
XSV1 mid hold vtune vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSV2 mid hold_b vtune vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* hold inverter: drives 80u of NMOS gate; 2u/4u gives edges of a few ns.
XIH1 hold_b hold vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIH2 hold_b hold vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ================= bias from ib =================
* MB0: ib diode, 4u/2u: ~0.45 V at 10 uA (inside the leg's 0.3-0.8 V).
XMB0 ib ib vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* MB1: 0.4u/2u, 1/10 of MB0: 1 uA into the PMOS diode MB2 (2u/2u), which biases the
* PMOS current sources; always on while ib is on (switching it would cost two devices).
XMB1 vbp ib vss vss sg13_lv_nmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMB2 vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ================= follower (on when hold = 1) =================
* Two 5T stages with tied outputs make a rail-to-rail unity-gain buffer of c1 on mid.
* The kit's lv devices have a low Early voltage at 0.5 uA (~1.5-2 V at L = 1-2u, so a 5T
* gain of ~40): long L (4u pair, 2u loads) and wide loads (headroom at c1 = 0.9 V, vdd
* 1.14 V) keep the follower's error to a few mV over 0.3-0.9 V. Its error only sets the
* vtune step at reconnection and the few-mV reverse bias of SWB's junctions.
* NMOS-input stage, covers c1 from ~0.45 V up: tail 0.4u/2u (1 uA) switched by hold.
XF1 nft ib vss vss sg13_lv_nmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XF2 nfs hold nft vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* pair 16u/4u (2 x 8u): weak inversion at 0.5 uA; W*L = 64 um^2 keeps mismatch offset < 1 mV
XF3 nfd c1 nfs vss sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XF4 mid mid nfs vss sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* PMOS mirror load 8u/2u (2 x 4u): low |Vgs| leaves headroom for mid up to 0.9 V
XF5 nfd nfd vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XF6 mid nfd vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* PMOS-input stage, covers c1 up to ~0.65 V: tail 2u/2u mirror of MB2 (1 uA) switched by hold_b.
XF7 pft vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XF8 pfs hold_b pft vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* pair 32u/4u (4 x 8u), PMOS, bulk to vdd
XF9 pfd c1 pfs vdd sg13_lv_pmos w=32u l=4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XF10 mid mid pfs vdd sg13_lv_pmos w=32u l=4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
* NMOS mirror load 4u/2u
XF11 pfd pfd vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XF12 mid pfd vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* hold = 0: the mirror gates go to the rails, so the output devices on mid are off at once
* (left floating they decay for microseconds and push ~10 nA into the loop); min size.
XF13 nfd hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XF14 pfd hold_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ================= ladder =================
* 24 units of ~0.6 kOhm (14.4 kOhm, ~83 uA when on): taps at 19/24..5/24 of vdd
* (0.95, 0.9, 0.6, 0.3, 0.25 V at 1.2 V). Tap resistance <= 3.6 kOhm, so a preset settles
* 50 pF in ~1 us. rppd w = 1u; lengths include the two 35 Ohm heads of each segment.
* The ladder is switched at its top: off, every tap sits at vss, and the off preset switches
* between a tap and mid are NMOS with their gate at vss and PMOS with their gate at vdd. With
* a bottom switch the taps would sit at vdd and the 0.6 V path's PMOS would leak ~0.2 uA
* into mid at 125 C (fast MOS), which the follower must sink in hold.
* top segment: 5 units less the ~0.26 kOhm of one enable switch (trimmed on the taps at tt)
XLA lt t95 vss rppd w=1u l=10.3u
XLB t95 t90 vss rppd w=1u l=2.05u
XLC t90 t60 vss rppd w=1u l=13.66u
XLD t60 t30 vss rppd w=1u l=13.66u
XLE t30 t25 vss rppd w=1u l=2.05u
XLF t25 vss vss rppd w=1u l=11.34u
* ladder enable: ew OR preset0 OR preset1 as three parallel PMOS on ewb, p0b, p1b; 8u each
* (~0.26 kOhm with one on)
XLS1 lt ewb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLS2 lt p0b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLS3 lt p1b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ================= presets =================
* preset inverters: min size, they drive only switch gates
XIP0 p0b preset0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP1 p0b preset0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIP2 p1b preset1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP3 p1b preset1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 01 -> 0.25 V: series NMOS on preset0 and NOT preset1, and a third on hold_b: in hold (taps
* at vss) two stacked off devices, not one, block mid from the tap (the stack cuts the leakage
* the follower must sink at 125 C). Vgs ~0.9 V: 6u each, ~0.1 kOhm each.
XPA1 t25 preset0 pa vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPA3 pa hold_b pa2 vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPA2 pa2 p1b mid vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* 11 -> 0.95 V: two series PMOS (gates p0b, p1b), Vsg ~0.95 V: 8u each, ~0.15 kOhm
XPC1 t95 p0b pc vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XPC2 pc p1b mid vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 10 -> 0.6 V: series transmission gates (preset1 AND NOT preset0, NMOS side also hold_b as
* above); mid-rail is the weak point of a TG: 12u NMOS / 24u PMOS each, ~0.35 kOhm each at tt.
* The PMOS side needs no third device: with the taps at vss its gates are at or above mid.
XPB1 t60 preset1 pbn vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XPB5 pbn hold_b pbn2 vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XPB2 pbn2 p0b mid vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XPB3 t60 p1b pbp vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XPB4 pbp preset0 mid vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* ================= window comparator, high (vtune > 0.9 V) =================
* tail 0.2u/2u (0.5 uA) switched by ew; NMOS pair 2u/1u (input common mode 0.9 V)
XCH1 hct ib vss vss sg13_lv_nmos w=0.2u l=2u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XCH2 hcs ew hct vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCH3 hcd vtune hcs vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCH4 oh t90 hcs vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* PMOS mirror load 1u/1u; oh rises when vtune > t90
XCH5 hcd hcd vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCH6 oh hcd vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* second stage: PMOS 1u/0.5u against a 0.5 uA sink (0.2u/2u): sh swings rail
* to rail, so the output inverter draws no static current; sink switched by ew
XCH7 sh oh vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCH8 hkt ib vss vss sg13_lv_nmos w=0.2u l=2u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XCH9 sh ew hkt vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ew = 0: sh pulled to vdd, so win_hi = 0
XCH10 sh ew vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* output inverter: 1u/2u drives the logic's input and its wire
XCH11 win_hi sh vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCH12 win_hi sh vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ================= window comparator, low (vtune < 0.3 V) =================
* tail 1u/2u PMOS (0.5 uA from vbp) switched by ewb; PMOS pair 4u/1u (common mode 0.3 V)
XCL1 lct vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCL2 lcs ewb lct vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCL3 lcd t30 lcs vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCL4 ol vtune lcs vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* NMOS mirror load 0.5u/1u; ol rises when vtune < t30
XCL5 lcd lcd vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCL6 ol lcd vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* second stage: NMOS 0.5u/0.5u (switched at its source by ew) against a 0.5 uA PMOS source
* (1u/2u); ew = 0 opens the NMOS path, so the source holds sl at vdd with no current
XCL7 sl ol lks vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCL9 lks ew vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCL8 sl vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ew = 0 and no ib (vbp floating): sl still pulled to vdd, so win_lo = 0
XCL11 sl ew vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* output inverter
XCL12 win_lo sl vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCL13 win_lo sl vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* window enable ew = en AND NOT hold (ewb its complement): in hold (standby) the comparators
* and the ladder are off even with en high, so the standby power does not depend on how en
* is driven then. NAND of en and hold_b, then an inverter; min size.
XE1 ewb en ne1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XE2 ne1 hold_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XE3 ewb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XE4 ewb hold_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XE5 ew ewb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XE6 ew ewb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends lpf
