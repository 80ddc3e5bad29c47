*-------------------------------------------------------------------------------
* lpf.sp   loop filter with hold, presets and window comparators
*-------------------------------------------------------------------------------
* Loop path: in -R3- vtune; in -C2- vss; in -R- nr -SWA- mid -SWB- c1 -C1- vss, with
* R the rppd plus both T-switches. Hold: SWA and SWB open, a unity-gain follower of c1
* drives mid, and vtune through SWV, so SWB sees only the follower's offset. Presets
* (hold low): preset1,preset0 = 01, 10, 11 give 5/24, 1/2, 19/24 of vdd on mid, from a
* ladder that runs only while a preset is applied. Window (en high, hold low): win_hi when
* vtune > 0.9 V, win_lo when vtune < 0.3 V, at 3/4 and 1/4 of vdd from a 1 uA ladder of
* its own, so every level is a fixed fraction of vdd.

.subckt lpf in vtune hold preset0 preset1 win_lo win_hi en ib vdd vss

*---- loop filter --------------------------------------------------------------
XR    in nr    vss rppd       w=2u    l=19.6u  ; ~2.58 kOhm; with both T-switches ~2.64 kOhm, zero near fc/4
XC1A  c1 vss       cap_cmim   w=74.5u l=74.5u  ; 6 x 8.3 pF = 50 pF
XC1B  c1 vss       cap_cmim   w=74.5u l=74.5u
XC1C  c1 vss       cap_cmim   w=74.5u l=74.5u
XC1D  c1 vss       cap_cmim   w=74.5u l=74.5u
XC1E  c1 vss       cap_cmim   w=74.5u l=74.5u
XC1F  c1 vss       cap_cmim   w=74.5u l=74.5u
XC2A  in vss       cap_cmim   w=32.7u l=32.7u  ; 2 x 1.6 pF: the varactors add ~0.1 pF, so C2 makes C1/15 itself
XC2B  in vss       cap_cmim   w=32.7u l=32.7u
XR3   in vtune vss rppd       w=1u    l=1.66u  ; ~0.5 kOhm: ripple pole above 150 MHz with the varactor gates
XCWC1 c1 vss       cparasitic                 c=40f  ; wire est.: c1 across the plate array, ~250 um
XCWIN in vss       cparasitic                 c=25f  ; wire est.: pumps to R, C2 and R3, ~150 um

*---- T-switch and the follower's output switch --------------------------------
* SWB's PMOS sits in an n-well tied to mid: a well at vdd on c1 would leak ~4 nA at
* 125 C; to mid it sees only the follower's few mV. SWA's PMOS gets the same well.
XSA1 nr     hold_b mid   vss sg13_lv_nmos w=40u l=0.13u ng=8  as=9.1p  ad=7.6p  ps=53.64u pd=43.04u  ; ~30 Ohm at 0.6 V, tt; ~0.3 kOhm slow and cold
XSA2 nr     hold   mid   mid sg13_lv_pmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
XSB1 c1     hold_b mid   vss sg13_lv_nmos w=40u l=0.13u ng=8  as=9.1p  ad=7.6p  ps=53.64u pd=43.04u  ; inner drain (smaller area) on c1
XSB2 c1     hold   mid   mid sg13_lv_pmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
XSV1 mid    hold   vtune vss sg13_lv_nmos w=1u  l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u  ; carries only the pumps' and varactors' leakage
XSV2 mid    hold_b vtune vdd sg13_lv_pmos w=2u  l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XIH1 hold_b hold   vss   vss sg13_lv_nmos w=2u  l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u  ; hold inverter: edges of a few ns into 80 um of gate
XIH2 hold_b hold   vdd   vdd sg13_lv_pmos w=4u  l=0.13u ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u

*---- bias from ib -------------------------------------------------------------
XMB0 ib  ib  vss vss sg13_lv_nmos w=4u   l=2u ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u  ; ~0.45 V at 10 uA
XMB1 vbp ib  vss vss sg13_lv_nmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; 1/10 of XMB0: 1 uA into XMB2
XMB2 vbp vbp vdd vdd sg13_lv_pmos w=2u   l=2u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  ; PMOS reference of the current sources

*---- follower, on in hold -----------------------------------------------------
* NMOS-input and PMOS-input 5T stages with tied outputs, ~1 uA each. The kit's lv
* devices have an Early voltage of ~1.5-2 V at 0.5 uA, so long L (4u pair, 2u loads)
* keeps the error to a few mV over 0.3-0.9 V.
XF1  nft ib     vss vss sg13_lv_nmos w=0.4u l=2u    ng=1 as=0.136p ad=0.136p ps=1.48u  pd=1.48u  ; NMOS stage tail, 1 uA; covers c1 from ~0.45 V up
XF2  nfs hold   nft vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XF3  nfd c1     nfs vss sg13_lv_nmos w=16u  l=4u    ng=2 as=5.44p  ad=3.04p  ps=33.36u pd=16.76u  ; W L = 64 um^2: offset < 1 mV
XF4  mid mid    nfs vss sg13_lv_nmos w=16u  l=4u    ng=2 as=5.44p  ad=3.04p  ps=33.36u pd=16.76u
XF5  nfd nfd    vdd vdd sg13_lv_pmos w=8u   l=2u    ng=2 as=2.72p  ad=1.52p  ps=17.36u pd=8.76u  ; low |Vgs|: headroom for mid at 0.9 V
XF6  mid nfd    vdd vdd sg13_lv_pmos w=8u   l=2u    ng=2 as=2.72p  ad=1.52p  ps=17.36u pd=8.76u
XF7  pft vbp    vdd vdd sg13_lv_pmos w=2u   l=2u    ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  ; PMOS stage tail, 1 uA; covers c1 up to ~0.65 V
XF8  pfs hold_b pft vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XF9  pfd c1     pfs vdd sg13_lv_pmos w=32u  l=4u    ng=4 as=8.48p  ad=6.08p  ps=50.12u pd=33.52u
XF10 mid mid    pfs vdd sg13_lv_pmos w=32u  l=4u    ng=4 as=8.48p  ad=6.08p  ps=50.12u pd=33.52u
XF11 pfd pfd    vss vss sg13_lv_nmos w=4u   l=2u    ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XF12 mid pfd    vss vss sg13_lv_nmos w=4u   l=2u    ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XF13 nfd hold   vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; hold low: mirror gates to the rails, output off at once
XF14 pfd hold_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

*---- preset ladder, switched at its top ---------------------------------------
* 24 units of ~0.6 kOhm; taps at 19/24 to 5/24 of vdd. It draws ~85 uA, so it runs only
* while a preset is applied. Off, every tap sits at vss, so the off preset switches see
* their gates at or beyond their channels. t30 and t90 carry no load; the units between
* them stay so the preset taps keep their fractions.
XLA  lt  t95 vss      rppd         w=1u l=10.3u  ; top: 5 units less one enable switch
XLB  t95 t90 vss      rppd         w=1u l=2.05u
XLC  t90 t60 vss      rppd         w=1u l=13.66u
XLD  t60 t30 vss      rppd         w=1u l=13.66u
XLE  t30 t25 vss      rppd         w=1u l=2.05u
XLF  t25 vss vss      rppd         w=1u l=11.34u
XLS1 lt  pnor vdd vdd sg13_lv_pmos w=8u l=0.13u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; enable: any preset, preset0 or preset1, ~0.26 kOhm each
XLS2 lt  p0b  vdd vdd sg13_lv_pmos w=8u l=0.13u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLS3 lt  p1b  vdd vdd sg13_lv_pmos w=8u l=0.13u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

*---- presets ------------------------------------------------------------------
XIP0 p0b  preset0 vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XIP1 p0b  preset0 vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XIP2 p1b  preset1 vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XIP3 p1b  preset1 vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XIP4 pnor preset0 pn1  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  ; pnor = not (preset0 or preset1)
XIP5 pn1  preset1 vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XIP6 pnor preset0 vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XIP7 pnor preset1 vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XIP8 pon  hold    pn2  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  ; pon = a preset and not hold
XIP9 pn2  pnor    vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XIPA pon  hold    vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XIPB pon  pnor    vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XPA1 t25  preset0 pa   vss sg13_lv_nmos w=6u   l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; 01 -> 0.25 V: series NMOS, ~0.1 kOhm each
XPA3 pa   pon     pa2  vss sg13_lv_nmos w=6u   l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; third device on pon: two off without a preset, as the taps then sit at vss
XPA2 pa2  p1b     mid  vss sg13_lv_nmos w=6u   l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPC1 t95  p0b     pc   vdd sg13_lv_pmos w=8u   l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 11 -> 0.95 V: series PMOS, ~0.15 kOhm each
XPC2 pc   p1b     mid  vdd sg13_lv_pmos w=8u   l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XPB1 t60  preset1 pbn  vss sg13_lv_nmos w=12u  l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u  ; 10 -> 0.6 V: series transmission gates, ~0.35 kOhm each
XPB5 pbn  pon     pbn2 vss sg13_lv_nmos w=12u  l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XPB2 pbn2 p0b     mid  vss sg13_lv_nmos w=12u  l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XPB3 t60  p1b     pbp  vdd sg13_lv_pmos w=24u  l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XPB4 pbp  preset0 mid  vdd sg13_lv_pmos w=24u  l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

*---- window ladder, on with the comparators -----------------------------------
* Four units, so the taps are 1/4 and 3/4 of vdd whatever the sheet resistance; the
* heads are 0.1 kOhm of 1.2 MOhm. The comparators' gates draw nothing, so 1 uA is enough.
XWA  wt  w90 vss     rppd         w=0.5u l=577u   ; ~0.3 MOhm a unit, ~1 uA at tt
XWB  w90 w30 vss     rppd         w=0.5u l=1154u  ; two units
XWC  w30 vss vss     rppd         w=0.5u l=577u
XWS  wt  ewb vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; ~1 kOhm, under 1 mV at the taps
XWP  wt  ewb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; off: the whole ladder held at vss

*---- window comparator, high --------------------------------------------------
XCH1  hct    ib    vss vss sg13_lv_nmos w=0.2u l=2u    ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u  ; tail 0.5 uA
XCH2  hcs    ew    hct vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XCH3  hcd    vtune hcs vss sg13_lv_nmos w=2u   l=1u    ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  ; NMOS pair at 0.9 V common mode
XCH4  oh     w90   hcs vss sg13_lv_nmos w=2u   l=1u    ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XCH5  hcd    hcd   vdd vdd sg13_lv_pmos w=1u   l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XCH6  oh     hcd   vdd vdd sg13_lv_pmos w=1u   l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XCH7  sh     oh    vdd vdd sg13_lv_pmos w=1u   l=0.5u  ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  ; second stage: sh swings rail to rail
XCH8  hkt    ib    vss vss sg13_lv_nmos w=0.2u l=2u    ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XCH9  sh     ew    hkt vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XCH10 sh     ew    vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  ; ew low: sh to vdd, win_hi low
XCH11 win_hi sh    vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XCH12 win_hi sh    vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

*---- window comparator, low ---------------------------------------------------
XCL1  lct    vbp   vdd vdd sg13_lv_pmos w=1u   l=2u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; tail 0.5 uA
XCL2  lcs    ewb   lct vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCL3  lcd    w30   lcs vdd sg13_lv_pmos w=4u   l=1u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; PMOS pair at 0.3 V common mode
XCL4  ol     vtune lcs vdd sg13_lv_pmos w=4u   l=1u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCL5  lcd    lcd   vss vss sg13_lv_nmos w=0.5u l=1u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCL6  ol     lcd   vss vss sg13_lv_nmos w=0.5u l=1u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCL7  sl     ol    lks vss sg13_lv_nmos w=0.5u l=0.5u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; second stage, switched at its source by ew
XCL9  lks    ew    vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCL8  sl     vbp   vdd vdd sg13_lv_pmos w=1u   l=2u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCL11 sl     ew    vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; ew low: sl to vdd, win_lo low
XCL12 win_lo sl    vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCL13 win_lo sl    vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

*---- window enable: ew = en and not hold --------------------------------------
XE1 ewb en     ne1 vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XE2 ne1 hold_b vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XE3 ewb en     vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XE4 ewb hold_b vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XE5 ew  ewb    vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XE6 ew  ewb    vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends lpf
