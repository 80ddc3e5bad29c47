*-------------------------------------------------------------------------------
* lpf_tb.sp   filter impedance, window trips and presets
*-------------------------------------------------------------------------------
* Each measure also runs on an ideal network or a reference comparator whose answer is
* typed in below; a miss prints an error line and fails the bench.

.include {ROOT}/ip/bias.sp
.include {ROOT}/ip/lpf.sp
.param vop=0.6
.csparam vddc={vdd}
.csparam kpd=1.33e-5
.csparam kvco=9.42477796e8

Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vddl vddl 0 {vdd}
* logic inputs: 1 ns edges through 1 kOhm, a stand-in for the logic's output stage
Ven ens 0 dc {vdd}
Ren ens en 1k
Vhold hold 0 dc 0
Vp0 p0s 0 dc 0 pwl(0 0 10n 0 11n {vdd} 4u {vdd} 4.001u 0)
Rp0 p0s p0 1k
Vp1 p1s 0 dc 0 pwl(0 0 2u 0 2.001u {vdd} 6u {vdd} 6.001u 0)
Rp1 p1s p1 1k

XB 0 0 0 0 0 vdd 0
+ ib_vcoa ib_vcob ib_sspd ib_pump ib_fll ib_div ib_lpf ib_quad ib_prei ib_preq
+ ib_c0i ib_c0q ib_c1i ib_c1q ib_c2i ib_c2q ib_c3i ib_c3q vddb 0 bias
Rx1 ib_vcoa 0 1k
Rx2 ib_vcob 0 1k
Rx3 ib_sspd 0 1k
Rx4 ib_pump 0 1k
Rx5 ib_fll 0 1k
Rx6 ib_div 0 1k
Rx8 ib_quad 0 1k
Rx9 ib_prei 0 1k
Rx10 ib_preq 0 1k
Rx11 ib_c0i 0 1k
Rx12 ib_c0q 0 1k
Rx13 ib_c1i 0 1k
Rx14 ib_c1q 0 1k
Rx15 ib_c2i 0 1k
Rx16 ib_c2q 0 1k
Rx17 ib_c3i 0 1k
Rx18 ib_c3q 0 1k
XCWI ib_lpf 0 cparasitic c=50f

XL in vtune hold p0 p1 wlo whi en ib_lpf vddl 0 lpf
XCWL wlo 0 cparasitic c=5f
XCWH whi 0 cparasitic c=5f

* pump output stand-ins (off)
XPP1 in vdd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPN1 in 0 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPP2 in vdd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPN2 in 0 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* varactor stand-in (both cores' four varactors, ~0.1 pF) and the vtune route (estimate)
XCV vtune 0 cap_cmim w=8.2u l=8.2u
XCWV vtune 0 cparasitic c=60f

* stimulus: AC current into in; DC level of vtune
Iac 0 in dc 0 ac 1
Vf f 0 dc {vop}
Rf f vtune 1e9

* known-answer network (ideal elements, bench only)
Iref 0 rin dc 0 ac 1
Rrz rin rn 2.5k
Cr1 rn 0 50p
Cr2 rin 0 3.3333p
* 30 MOhm across it: a leakage conductance like the one on in at fast, hot corners
Rrdc rin 0 30meg
Vr3 rin2 0 dc 0 ac 1
Rr3 rin2 rvt 500
Crv rvt 0 1.5p
Bkl kwl 0 v = v(vtune) < 0.4 ? {vdd} : 0
Bkh kwh 0 v = v(vtune) > 0.8 ? {vdd} : 0
Vkc kc 0 dc 0 pwl(0 0 2u 0.2)
Vkt kt 0 dc 0.1

.control
set num_threads=1
*---- (a) impedance and model loop gain ----------------------------------------
* case 0: the lpf; case 1: the known-answer network
foreach k 0 1
  if $k = 0
    set zn = in
    set gn = vtune
    set hn = vtune
    set hd = in
  else
    set zn = rin
    set gn = rin
    set hn = rvt
    set hd = rin2
  end
  ac lin 1 1k 1k
  let ct = imag(1/v($zn))/(2*pi*1e3)
  set ctv = "$&ct"
  ac lin 1 5meg 5meg
  let w = 2*pi*5e6
  let n = j(v($zn)*w*$ctv)
  let a = real(n)
  let b = imag(n)
  let tp = (a-1)/(w*b)
  let tz = b/w + a*tp
  let fzx = 1/(2*pi*tz)/1e6
  let fpx = 1/(2*pi*tp)/1e6
  let ctx = $ctv*1e12
  let c2x = ctx*tp/tz
  let c1x = ctx - c2x
  let rx = tz/(c1x*1e-12)/1e3
  set fz_$k = "$&fzx"
  set fp_$k = "$&fpx"
  set ct_$k = "$&ctx"
  set c1_$k = "$&c1x"
  set c2_$k = "$&c2x"
  set r_$k = "$&rx"
  ac dec 200 10k 10g
  let g = kpd*kvco*v($gn)/j(2*pi*frequency)
  let gm = mag(g)
  let pmv = 180/pi*ph(-g)
  let h = mag(v($hn)/v($hd))
  meas ac fcx when gm=1 fall=1
  meas ac pmx find pmv at=fcx
  meas ac f3x when h=0.70710678 fall=1
  let fcm = fcx/1e6
  let f3m = f3x/1e6
  set fc_$k = "$&fcm"
  set pm_$k = "$&pmx"
  set f3_$k = "$&f3m"
end
echo "ct_pf = $ct_0"
echo "c1_pf = $c1_0"
echo "c2_pf = $c2_0"
echo "r_kohm = $r_0"
echo "fz_mhz = $fz_0"
echo "fp_mhz = $fp_0"
echo "f3_mhz = $f3_0"
echo "fc_mhz = $fc_0"
echo "pm_deg = $pm_0"
echo "ref_fz_mhz = $fz_1"
echo "ref_fp_mhz = $fp_1"
echo "ref_fc_mhz = $fc_1"
echo "ref_pm_deg = $pm_1"
echo "ref_f3_mhz = $f3_1"
* known answers (closed forms, see the header)
if abs($fz_1/1.27324 - 1) > 0.005
  echo "ERROR: known answer missed: ref_fz_mhz"
end
if abs($fp_1/20.3720 - 1) > 0.005
  echo "ERROR: known answer missed: ref_fp_mhz"
end
if abs($fc_1/4.71816 - 1) > 0.005
  echo "ERROR: known answer missed: ref_fc_mhz"
end
if abs($pm_1 - 61.858) > 0.2
  echo "ERROR: known answer missed: ref_pm_deg"
end
if abs($f3_1/212.207 - 1) > 0.005
  echo "ERROR: known answer missed: ref_f3_mhz"
end
*---- (b) window thresholds, power, leakage ------------------------------------
alter rf = 1e3
dc vf 0.15 1.05 0.5m
let half = vddc/2
* case 0: win_lo, win_hi; case 1: the reference comparators
foreach k 0 1
  if $k = 0
    set lo = wlo
    set hi = whi
  else
    set lo = kwl
    set hi = kwh
  end
  meas dc tlx find v(vtune) when v($lo)=$&half fall=1
  meas dc thx find v(vtune) when v($hi)=$&half rise=1
  set thlo_$k = "$&tlx"
  set thhi_$k = "$&thx"
end
meas dc tap_lo_v find v(xl.w30) at=0.6
meas dc tap_hi_v find v(xl.w90) at=0.6
meas dc il_on find i(vddl) at=0.6
meas dc ilk find i(vf) at=0.6
let p_on_uw = -il_on*vddc*1e6
let leak_na = -ilk*1e9
echo "th_lo_v = $thlo_0"
echo "th_hi_v = $thhi_0"
echo "ref_th_lo_v = $thlo_1"
echo "ref_th_hi_v = $thhi_1"
echo "tap_lo_v = $&tap_lo_v"
echo "tap_hi_v = $&tap_hi_v"
echo "p_on_uw = $&p_on_uw"
echo "leak_na = $&leak_na"
if abs($thlo_1 - 0.4) > 0.001
  echo "ERROR: known answer missed: ref_th_lo_v"
end
if abs($thhi_1 - 0.8) > 0.001
  echo "ERROR: known answer missed: ref_th_hi_v"
end
alter ven dc = 0
dc vf 0.15 1.05 0.9
let wlo_en0_v = v(wlo)[0]
let whi_en0_v = v(whi)[1]
let p_off_uw = -i(vddl)[0]*vddc*1e6
echo "wlo_en0_v = $&wlo_en0_v"
echo "whi_en0_v = $&whi_en0_v"
echo "p_off_uw = $&p_off_uw"
alter ven dc = $&vddc
alter vhold dc = $&vddc
dc vf 0.15 1.05 0.9
let wlo_hold_v = v(wlo)[0]
let whi_hold_v = v(whi)[1]
let p_hold_uw = -i(vddl)[0]*vddc*1e6
echo "wlo_hold_v = $&wlo_hold_v"
echo "whi_hold_v = $&whi_hold_v"
echo "p_hold_uw = $&p_hold_uw"
alter vhold dc = 0
*---- (c) presets --------------------------------------------------------------
alter rf = 1e9
alter vf dc = 0
tran 1n 7u 0 5n
* cases 0-2: c1 less the selected tap 1 us after 01, 11, 10; case 3: the reference ramp
foreach k 0 1 2 3
  if $k = 0
    set cn = xl.c1
    set tn = xl.t25
    set t1 = 1.01u
  end
  if $k = 1
    set cn = xl.c1
    set tn = xl.t95
    set t1 = 3.001u
  end
  if $k = 2
    set cn = xl.c1
    set tn = xl.t60
    set t1 = 5.001u
  end
  if $k = 3
    set cn = kc
    set tn = kt
    set t1 = 1.01u
  end
  meas tran ex find v($cn) at=$t1
  meas tran tx find v($tn) at=$t1
  let errx = (ex - tx)*1e3
  set err_$k = "$&errx"
end
meas tran p01_v find v(vtune) at=2u
meas tran p11_v find v(vtune) at=4u
meas tran p10_v find v(vtune) at=6u
meas tran v6 find v(vtune) at=6.01u
meas tran v7 find v(vtune) at=7u
let p00_drift_mv = (v7 - v6)*1e3
echo "p01_err_mv = $err_0"
echo "p11_err_mv = $err_1"
echo "p10_err_mv = $err_2"
echo "ref_err_mv = $err_3"
echo "p01_v = $&p01_v"
echo "p11_v = $&p11_v"
echo "p10_v = $&p10_v"
echo "p00_drift_mv = $&p00_drift_mv"
if abs($err_3 - 1.0) > 0.01
  echo "ERROR: known answer missed: ref_err_mv"
end
.endc
.end
