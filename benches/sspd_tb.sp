*-------------------------------------------------------------------------------
* sspd_tb.sp   reference buffer, detector and pump swept in phase
*-------------------------------------------------------------------------------
* The oscillator stand-in is two sines around vdd through the tank's 140 Ohm, its delay
* growing {ramp_ps} a reference cycle so that cycle 8 sees {dt_ps}. A failed measure, a
* delay that does not step by the ramp, or a crossing with the loop's wrong sign fails
* the run.

.include {ROOT}/ip/refbuf.sp
.include {ROOT}/ip/sspd.sp
.include {ROOT}/ip/sspd_pump.sp
.include sg13g2_stdcell.spice

.param dt_ps = 0
.param ramp_ps = 5
.param tsb = 61.5n
* the parameters, readable from .control
Vpdt pdt 0 {dt_ps}
Vprp prp 0 {ramp_ps}
Vptsb ptsb 0 {tsb}

*---- supplies, one per block --------------------------------------------------
Vdda vdda 0 {vdd}
Vdds vdds 0 {vdd}
Vddp vddp 0 {vdd}
Vddl vddl 0 {vdd}

*---- enable and bias legs: on, then standby from tsb --------------------------
Ven en 0 PWL(0 {vdd} {tsb} {vdd} {tsb+50p} 0)
Iibs vdds ibs PWL(0 10u {tsb} 10u {tsb+50p} 0)
Iibp vddp ibp PWL(0 10u {tsb} 10u {tsb+50p} 0)

*---- reference: 0/vdd, 100 ps edges, 50 Ohm -----------------------------------
Vref rsrc 0 PULSE(0 {vdd} 0.2n 100p 100p 1.9n 4n)
Rref rsrc ref_in 50

*---- VCO stand-in: placed by the .control block; Vsp2/Vsn2 stop it for standby 
Vsp psrc p2 DC {vdd} AC 0.5 SIN({vdd} 0.375 8e9 100n 0 0)
Vsp2 p2 0 SIN(0 -0.375 8e9 200n 0 0)
Vsn nsrc n2 DC {vdd} AC 0.5 180 SIN({vdd} -0.375 8e9 100n 0 0)
Vsn2 n2 0 SIN(0 0.375 8e9 200n 0 0)
Rsp psrc vp 140
Rsn nsrc vn 140
Cwvp vp 0 5f ; wire estimate: tank of core A to sspd, ~50 um
Cwvn vn 0 5f ; wire estimate, as Cwvp

*---- the blocks ---------------------------------------------------------------
XRB ref_in ref_s ref_pfd clk_ctrl en vdda 0 refbuf
XSD vp vn ref_s hp hn pulse en ibs vdds 0 sspd
XPU hp hn pulse en 0 out ibp vddp 0 sspd_pump

*---- loads and wires ----------------------------------------------------------
Cwrs ref_s 0 20f ; wire estimate: refbuf to sspd, ~200 um
Cwrp ref_pfd 0 20f ; wire estimate: refbuf to the PFD, ~200 um
Cwck clk_ctrl 0 20f ; wire estimate: refbuf to the logic, ~200 um
XPFD pq pqn ref_pfd pqn vddl vddl 0 sg13g2_dfrbp_1
XCKR ckr clk_ctrl vddl 0 sg13g2_buf_2
Cwhp hp 0 5f ; wire estimate: sspd to pump, ~50 um
Cwhn hn 0 5f ; wire estimate, as Cwhp
Cwpu pulse 0 10f ; wire estimate: sspd to pump, ~100 um
Cwou out 0 20f ; wire estimate: pump to the loop filter, ~200 um
Vout out 0 0.6

.control
set num_threads=1
option method=trap
let vd = @vdda[dc]
let dtp = @vpdt[dc]
let ramp = @vprp[dc]
let tsb = @vptsb[dc]

*---- 1: input capacitance at 8 GHz, tracking (ref low) ------------------------
ac lin 1 8e9 8e9
let w = 2*pi*8e9
let cp = imag((v(psrc) - v(vp))/140/v(vp))/w*1e15 - 5
let cn = imag((v(nsrc) - v(vn))/140/v(vn))/w*1e15 - 5
set cin_p = "$&cp"
set cin_n = "$&cn"
* delay of the pins' vp - vn after the sources' (to place the sweep at the pins)
let tpin = -phase((v(vp) - v(vn))/(v(psrc) - v(nsrc)))/w
set tpin = "$&tpin"

*---- 2: where is the ref_s edge at this corner (VCO still) --------------------
tran 5p 4.6n 0 20p
let vh = vd/2
meas tran trs when v(ref_s)=vh rise=2
let t0 = trs - 4n
set t0 = "$&t0"

*---- 3: place the VCO and sweep -----------------------------------------------
let tr = 4n
let s = ramp*1e-12
let fv = 32/(tr + s)
let tv = 1/fv
let td = $t0 + dtp*1e-12 - 8*s - $tpin
let vdc = vd
let a = 0.375
let na = -0.375
alter @vsp[sin] = [ $&vdc $&a $&fv $&td 0 0 ]
alter @vsn[sin] = [ $&vdc $&na $&fv $&td 0 0 ]
let nstop = floor((tsb - td)/tv)
let td2 = td + nstop*tv
alter @vsp2[sin] = [ 0 $&na $&fv $&td2 0 0 ]
alter @vsn2[sin] = [ 0 $&a $&fv $&td2 0 0 ]
set tv_s = "$&tv"
tran 2p 81n 0 4p
* vectors of the earlier plots are out of sight now: define again
let vd = @vdda[dc]
let tr = 4n
let tv = $tv_s
let vh = vd/2
let hd = v(hp) - v(hn)
let vpn = v(vp) - v(vn)
set dl = ( )
set hl = ( )
set ql = ( )
let k = 2
while k <= 14
  let te = $t0 + k*tr
  let tl = te - tv/2
  let tu = te + tv/2
  set tl_s = "$&tl"
  set tu_s = "$&tu"
  meas tran tz when vpn=0 rise=1 from=$tl_s to=$tu_s
  let dk = (tz - te)*1e12
  let th = te + 300p
  set th_s = "$&th"
  meas tran hk find hd at=$th_s
  let hk = hk*1e3
  let tn = te + tr
  set te_s = "$&te"
  set tn_s = "$&tn"
  meas tran qk integ i(vout) from=$te_s to=$tn_s
  let qk = qk*1e15
  echo "point k = $&k d_ps = $&dk h_mv = $&hk q_fc = $&qk"
  set dl = ( $dl "($&dk)" )
  set hl = ( $hl "($&hk)" )
  set ql = ( $ql "($&qk)" )
  let k = k + 1
end

*---- edges, pulse, clk_ctrl, power (cycle 8) ----------------------------------
let te = $t0 + 8*tr
let tn = te + tr
let tw = te - 200p
let v20 = 0.2*vd
let v80 = 0.8*vd
set tw_s = "$&tw"
set tn_s = "$&tn"
meas tran trs8 when v(ref_s)=vh rise=1 from=$tw_s to=$tn_s
meas tran ta when v(ref_s)=v20 rise=1 from=$tw_s to=$tn_s
meas tran tb when v(ref_s)=v80 rise=1 from=$tw_s to=$tn_s
set te_s = "$&te"
meas tran tc when v(ref_s)=v80 fall=1 from=$te_s to=$tn_s
meas tran tdd when v(ref_s)=v20 fall=1 from=$te_s to=$tn_s
let rs_rise = (tb - ta)*1e12
let rs_fall = (tdd - tc)*1e12
meas tran ta when v(ref_pfd)=v20 rise=1 from=$tw_s to=$tn_s
meas tran tb when v(ref_pfd)=v80 rise=1 from=$tw_s to=$tn_s
meas tran tc when v(ref_pfd)=v80 fall=1 from=$te_s to=$tn_s
meas tran tdd when v(ref_pfd)=v20 fall=1 from=$te_s to=$tn_s
let rp_rise = (tb - ta)*1e12
let rp_fall = (tdd - tc)*1e12
meas tran tpr when v(pulse)=vh rise=1 from=$te_s to=$tn_s
meas tran tpf when v(pulse)=vh fall=1 from=$te_s to=$tn_s
let pw = (tpf - tpr)*1e12
let pdl = (tpr - trs8)*1e12
let t1 = $t0 + 2*tr
let t2 = $t0 + 14*tr
set t1_s = "$&t1"
set t2_s = "$&t2"
meas tran tk1 when v(clk_ctrl)=vh rise=1 from=$t1_s to=$t2_s
meas tran tk2 when v(clk_ctrl)=vh rise=2 from=$t1_s to=$t2_s
let ckp = (tk2 - tk1)*1e9
let pa = -i(vdda)*v(vdda)
let ps = -i(vdds)*v(vdds)
let pp = -i(vddp)*v(vddp)
meas tran pam avg pa from=$t1_s to=$t2_s
meas tran psm avg ps from=$t1_s to=$t2_s
meas tran ppm avg pp from=$t1_s to=$t2_s
let t3 = $t0 + 16*tr
let t4 = $t0 + 20*tr
set t3_s = "$&t3"
set t4_s = "$&t4"
meas tran pas avg pa from=$t3_s to=$t4_s
meas tran pss avg ps from=$t3_s to=$t4_s
meas tran pps avg pp from=$t3_s to=$t4_s
let t5 = $t0 + 15.5*tr
set t5_s = "$&t5"
meas tran tk3 when v(clk_ctrl)=vh rise=1 from=$t5_s to=$t4_s
set tk3_s = "$&tk3"
meas tran tk4 when v(clk_ctrl)=vh fall=1 from=$tk3_s to=$t4_s
let ckps = 2*(tk4 - tk3)*1e9
wrdata {RUN}/sspd_tb_wave.txt v(ref_s) v(xsd.ck) v(xsd.fp) v(xsd.fn) v(hp) v(hn) v(pulse) i(vout) vpn

*---- zero crossings of hp - hn and of q, gains at them ------------------------
compose dv values $dl
compose hv values $hl
compose qv values $ql
let n = length(dv)
* the delay measurement checks itself against the ramp it was given
let steps = dv[1,n-1] - dv[0,n-2]
let stepdev = maximum(abs(steps - ramp))
if stepdev > 0.1*ramp
  echo "error: the measured delay does not step by the ramp of $&ramp ps (worst step off by $&stepdev ps)"
  quit 1
end
let found_h = 0
let found_q = 0
let i = 0
while i < n - 1
  let j = i + 1
  if hv[i] > 0
    if hv[j] <= 0
      let f = hv[i]/(hv[i] - hv[j])
      let hz = dv[i] + f*(dv[j] - dv[i])
      let hg = (hv[j] - hv[i])/(dv[j] - dv[i])
      let qr = qv[i] + f*(qv[j] - qv[i])
      let found_h = found_h + 1
    end
  end
  if qv[i] < 0
    if qv[j] >= 0
      let f = qv[i]/(qv[i] - qv[j])
      let qz = dv[i] + f*(dv[j] - dv[i])
      let qg = (qv[j] - qv[i])/(dv[j] - dv[i])
      let found_q = found_q + 1
    end
  end
  let i = i + 1
end
if found_h <> 1
  echo "error: hp - hn does not cross zero falling exactly once in the sweep"
  quit 1
end
if found_q <> 1
  echo "error: the pump charge does not cross zero rising exactly once in the sweep"
  quit 1
end
let gmt = -qg/hg*1e3
echo "det_gain_mv_per_ps = $&hg"
echo "pump_gain_fc_per_ps = $&qg"
echo "gm_tau_fc_per_v = $&gmt"
echo "skew_ps = $&qz"
echo "hold_zero_ps = $&hz"
echo "q_resid_fc = $&qr"
echo "pulse_width_ps = $&pw"
echo "pulse_delay_ps = $&pdl"
echo "ref_s_rise_ps = $&rs_rise"
echo "ref_s_fall_ps = $&rs_fall"
echo "ref_pfd_rise_ps = $&rp_rise"
echo "ref_pfd_fall_ps = $&rp_fall"
echo "clk_ctrl_ns = $&ckp"
echo "clk_ctrl_sb_ns = $&ckps"
let x = pam*1e3
echo "p_refbuf_mw = $&x"
let x = psm*1e3
echo "p_sspd_mw = $&x"
let x = ppm*1e3
echo "p_pump_mw = $&x"
let x = pas*1e6
echo "p_refbuf_sb_uw = $&x"
let x = pss*1e6
echo "p_sspd_sb_uw = $&x"
let x = pps*1e6
echo "p_pump_sb_uw = $&x"
echo "cin_p_ff = $cin_p"
echo "cin_n_ff = $cin_n"
.endc
.end
