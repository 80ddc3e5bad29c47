*-------------------------------------------------------------------------------
* fit_hold.sp   hold path over 100 us, reconnection, follower limits
*-------------------------------------------------------------------------------
* model/fits.py puts the corner's header and the leaf cells after the title and
* fills each field in braces. The temperature is the header's.

.include {ROOT}/ip/vco.sp

Vdd    vdd  0  {vdd}
Iil    vdd  ib_lpf {ileg}
* Hold reaches the dc sweeps through Vhdc, altered after the transient. A DC value on
* Vhold itself would also set the transient's operating point (ngspice 45).
Vhold  holds hdc PWL(0 0 1n {vdd} 100u {vdd} 100.001u 0)
Vhdc   hdc   0   0
Rhold  holds hold 1k
Ven    en   0  {vdd}
* time points every 10 ns around the reconnection, where the step would grow to tmax
Vgrid  grid 0  PWL({grid_pwl})
XL in vtune hold 0 0 wlo whi en ib_lpf vdd 0 lpf
Cwl    wlo   0  5f
Cwh    whi   0  5f

*---- standby neighbours: both pumps off, both cores off with their tanks at vdd ----
XP 0 0 0 0 hold in 0 vdd 0 sspd_pump
XZ 0 0 in 0 0 vdd 0 dz_pump
XV pa na pb nb vtune 0 0 0 0 0 0 0 0 vdd 0 vco

*---- follower probes: open in the transient, 1 Ohm in the dc sweeps -----------
Vc1f   c1f  0      DC {v0}
Rc1f   c1f  xl.c1  1e15
Vload  vl   0      DC {v0}
Rload  vl   vtune  1e15

.ic v(in)={v0} v(vtune)={v0} v(xl.c1)={v0} v(xl.mid)={v0} v(xl.nr)={v0}

.control
set num_threads=1
* At 27 C with vtune near 0.68 V the off cores' varactors held the charge test to steps
* of about 50 ps over the whole hold; a 0.1 fC tolerance moved the droop by 0.08 mV.
option chgtol=1e-13
tran 2n 101u 0 {tmax}
meas tran c1_0   find v(xl.c1)  at=0
meas tran c1_h   find v(xl.c1)  at=99.99u
meas tran vt_0   find v(vtune)  at=0
meas tran vt_h   find v(vtune)  at=99.99u
meas tran vt_a   find v(vtune)  at=100.2u
meas tran mid_m  find v(xl.mid) at=50u
meas tran c1_m   find v(xl.c1)  at=50u
let hold_droop_mv  = (c1_h - c1_0)*1e3
let hold_step_mv   = (vt_a - vt_h)*1e3
let hold_total_mv  = (vt_a - vt_0)*1e3
let hold_offset_mv = (mid_m - c1_m)*1e3
echo "hold_droop_mv = $&hold_droop_mv"
echo "hold_step_mv = $&hold_step_mv"
echo "hold_total_mv = $&hold_total_mv"
echo "hold_offset_mv = $&hold_offset_mv"

*---- follower: vtune forced over the preset span with c1 at v0 -----------------
alter vhdc = {vdd}
alter rc1f = 1
alter rload = 1
dc vload {v_from} {v_to} 5m
meas dc fol_src  max   i(vload)
meas dc fol_snk  min   i(vload)
meas dc fol_z    when  i(vload)=0
let v_a = fol_z - 5m
let v_b = fol_z + 5m
meas dc i_a      find  i(vload) at=$&v_a
meas dc i_b      find  i(vload) at=$&v_b
let hold_source_ua = fol_src*1e6
let hold_sink_ua   = -fol_snk*1e6
let hold_rout_kohm = (v_b - v_a)/(i_a - i_b)*1e-3
echo "hold_source_ua = $&hold_source_ua"
echo "hold_sink_ua = $&hold_sink_ua"
echo "hold_rout_kohm = $&hold_rout_kohm"

*---- follower: c1 swept over the supply with vtune free -------------------------
alter rload = 1e15
dc vc1f 0 {v_rail} 10m
meas dc fol_lo   min   v(vtune)
meas dc fol_hi   max   v(vtune)
let hold_low_v  = fol_lo
let hold_high_v = fol_hi
echo "hold_low_v = $&hold_low_v"
echo "hold_high_v = $&hold_high_v"
.endc
.end
