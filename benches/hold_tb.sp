*-------------------------------------------------------------------------------
* hold_tb.sp   hold path over 100 us, then reconnection
*-------------------------------------------------------------------------------
* The same reads run on a reference PWL node whose answers are typed in below; a miss
* prints an error line and fails the bench.

.include {ROOT}/ip/bias.sp
.include {ROOT}/ip/lpf.sp
.include {ROOT}/ip/sspd_pump.sp
.include {ROOT}/ip/dz_pump.sp
.param v0=0.6
.param hen=1
.param henx={hen}
* vz, henx carry a --set v0, hen into the expressions below
.param vz={v0}
.param kvco_mhz_per_v=150
.csparam kvco={kvco_mhz_per_v}
.csparam vddc={vdd}

Vdd vdd 0 {vdd}
* separate supplies so the lpf's own power can be read
Vddb vddb 0 {vdd}
Vddl vddl 0 {vdd}
* hold: 1 ns edges through 1 kOhm, a stand-in for the logic's output stage
Vhold holds 0 pwl(0 0 1n {vdd} 100u {vdd} 100.001u 0)
Rhold holds hold 1k
Venl enl 0 {vdd}

XB 0 0 0 0 0 enl 0
+ ib_vcoa ib_vcob ib_sspd ib_pump ib_fll ib_div ib_lpf ib_quad ib_prei ib_preq
+ ib_c0i ib_c0q ib_c1i ib_c1q ib_c2i ib_c2q ib_c3i ib_c3q vddb 0 bias
* the off legs' pins go to their (off) receivers; here to ground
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
* route of the lpf leg (estimate)
XCWI ib_lpf 0 cparasitic c=50f

Vlen lenl 0 {henx*vdd}
XL in vtune hold 0 0 wlo whi lenl ib_lpf vddl 0 lpf
* logic inputs of win_lo / win_hi
XCWL wlo 0 cparasitic c=5f
XCWH whi 0 cparasitic c=5f

* both pumps off, their legs at ground as in standby: their outputs' leakage reaches in
XPS 0 0 0 0 hold in 0 vdd 0 sspd_pump
XPF 0 0 in 0 0 vdd 0 dz_pump
* the cores' four varactors as in vco_core, gates on the tanks at vdd
XVA1 vtune vdd vtune 0 sg13_lv_nmos w=1.8u l=0.5u ng=2 rfmode=1 as=0.612p ad=0.342p ps=4.96u pd=2.56u
XVA2 vtune vdd vtune 0 sg13_lv_nmos w=1.8u l=0.5u ng=2 rfmode=1 as=0.612p ad=0.342p ps=4.96u pd=2.56u
XVB1 vtune vdd vtune 0 sg13_lv_nmos w=1.8u l=0.5u ng=2 rfmode=1 as=0.612p ad=0.342p ps=4.96u pd=2.56u
XVB2 vtune vdd vtune 0 sg13_lv_nmos w=1.8u l=0.5u ng=2 rfmode=1 as=0.612p ad=0.342p ps=4.96u pd=2.56u
* vtune route to the two cores (estimate)
XCWV vtune 0 cparasitic c=60f

* known-answer reference node (bench only)
Vkref kref 0 pwl(0 {vz} 100u {vz-0.01} 100.1u {vz-0.007} 101u {vz-0.007})

.ic v(in)={v0} v(vtune)={v0} v(xl.c1)={v0} v(xl.mid)={v0} v(xl.nr)={v0}

.control
set num_threads=1
tran 2n 101u 0 20n
* One read for every signal, so the known-answer node goes through the same lines:
* index 0 vtune, 1 c1, 2 the reference node.
let x0 = vector(3)
let x1 = vector(3)
let xh = vector(3)
let xa = vector(3)
set i = 0
foreach sig vtune xl.c1 kref
  meas tran m0 find v($sig) at=0
  meas tran m1 find v($sig) at=1u
  meas tran mh find v($sig) at=99.99u
  meas tran ma find v($sig) at=100.2u
  let x0[$i] = m0
  let x1[$i] = m1
  let xh[$i] = mh
  let xa[$i] = ma
  let ii = $i + 1
  set i = "$&ii"
end
let droop = (xh - x0) * 1e3
let step = (xa - xh) * 1e3
let total = (xa - x0) * 1e3
let entry = (x1 - x0) * 1e3
let leak = (xh - x1) * 1e3
let droop_mv = droop[1]
let vtune_droop_mv = droop[0]
let c1_entry_mv = entry[1]
let c1_leak_mv = leak[1]
let step_mv = step[0]
let total_mv = total[0]
let ref_droop_mv = droop[2]
let ref_step_mv = step[2]
let ref_total_mv = total[2]
let step_mhz = step_mv * 1e-3 * kvco
let total_mhz = total_mv * 1e-3 * kvco
meas tran mid_m find v(xl.mid) at=50u
meas tran c1_m find v(xl.c1) at=50u
meas tran il_m avg i(vddl) from=10u to=90u
meas tran ib_m avg i(vddb) from=10u to=90u
let offset_mv = (mid_m - c1_m) * 1e3
let p_lpf_uw = -il_m * vddc * 1e6
let p_bias_uw = -ib_m * vddc * 1e6
echo "droop_mv = $&droop_mv"
echo "vtune_droop_mv = $&vtune_droop_mv"
echo "c1_entry_mv = $&c1_entry_mv"
echo "c1_leak_mv = $&c1_leak_mv"
echo "step_mv = $&step_mv"
echo "step_mhz = $&step_mhz"
echo "total_mv = $&total_mv"
echo "total_mhz = $&total_mhz"
echo "offset_mv = $&offset_mv"
echo "p_lpf_uw = $&p_lpf_uw"
echo "p_bias_uw = $&p_bias_uw"
echo "kvco_mhz_per_v = $&kvco"
echo "ref_droop_mv = $&ref_droop_mv"
echo "ref_step_mv = $&ref_step_mv"
echo "ref_total_mv = $&ref_total_mv"
* known answers: -9.999 mV at 99.99 us of the 10 mV, 100 us ramp; +2.999 mV; -7 mV
if abs(ref_droop_mv + 9.999) > 0.05
  echo "ERROR: known answer missed: ref_droop_mv"
end
if abs(ref_step_mv - 2.999) > 0.05
  echo "ERROR: known answer missed: ref_step_mv"
end
if abs(ref_total_mv + 7) > 0.05
  echo "ERROR: known answer missed: ref_total_mv"
end
.endc
.end
