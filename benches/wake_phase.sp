*-------------------------------------------------------------------------------
* wake_phase.sp   detector's sampling phase against ref_in
*-------------------------------------------------------------------------------
* benches/wake.py fills the fields in braces. The tank's sources swing a little, so the
* detector stays linear, at phase 0 and then 90 degrees. The held hp - hn of the two runs
* gives the phase at which the detector samples.

.include {ROOT}/ip/refbuf.sp
.include {ROOT}/ip/sspd.sp
.include {KITCELLS}

Vdd vdd 0 {vdd}
Ven en  0 {vdd}
Iib vdd ib 10u

*---- reference, as in the wake bench ------------------------------------------
Vref rsrc 0 PULSE(0 {vdd} {t_ref} {t_edge} {t_edge} {t_high} {t_period})
Rref rsrc ref_in 50

*---- tank's sources through its 140 Ohm ---------------------------------------
Vsp psrc 0 SIN({vdd} {half} {f_vco} 0 0 0)
Vsn nsrc 0 SIN({vdd} {minus_half} {f_vco} 0 0 0)
Rsp psrc vp 140
Rsn nsrc vn 140
Cwvp vp 0 5f
Cwvn vn 0 5f

XRB ref_in ref_s ref_pfd clk_ctrl en vdd 0 refbuf
XSD vp vn ref_s hp hn pulse en ib vdd 0 sspd
Cwrs ref_s    0 20f
Cwrp ref_pfd  0 20f
Cwck clk_ctrl 0 20f
Cwhp hp 0 5f
Cwhn hn 0 5f
Cwpu pulse 0 10f

.control
set num_threads=1
option method=trap

*---- phase 0 ------------------------------------------------------------------
tran 2p {t_stop} 0 4.1p
meas tran hp0 find v(hp) at={t_read}
meas tran hn0 find v(hn) at={t_read}
let h0 = (hp0 - hn0)*1e3
set h0_mv = "$&h0"

*---- phase 90 degrees ---------------------------------------------------------
let vd = @vdd[dc]
let a = {half}
let na = {minus_half}
alter @vsp[sin] = [ $&vd $&a {f_vco} 0 0 90 ]
alter @vsn[sin] = [ $&vd $&na {f_vco} 0 0 90 ]
tran 2p {t_stop} 0 4.1p
meas tran hp90 find v(hp) at={t_read}
meas tran hn90 find v(hn) at={t_read}
let h90 = (hp90 - hn90)*1e3
echo "h0_mv = $h0_mv"
echo "h90_mv = $&h90"
.endc
.end
