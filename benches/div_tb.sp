SUMLOC div_tb
*-------------------------------------------------------------------------------
* div_tb.sp   div64 count, power and input capacitance
*-------------------------------------------------------------------------------
.include {ROOT}/ip/div_cml.sp
.include {ROOT}/ip/div_tspc.sp
.include {ROOT}/ip/div64.sp
.include sg13g2_stdcell.spice

.param fin={fin_ghz}*1e9

*---- supplies and controls ----------------------------------------------------
Vdd   vdd  0   {vdd}
Ven   en   0   {vdd}
Iib   vdd  ib  10u
Vrst  rst  0   pwl(0 {vdd} 2n {vdd} 2.05n 0)   ; TSPC chain held until 2 ns

*---- tank-like source ---------------------------------------------------------
* Each side of core A's tank as the divider sees it: vdd +-0.375 V through the tank's
* 140 Ohm at resonance.
Vsp  sp  0  dc  {vdd}  sin({vdd} 0.375 {fin} 0 0 0)
Vsn  sn  0  dc  {vdd}  sin({vdd} 0.375 {fin} 0 0 180)
Rsp  sp  ip  140
Rsn  sn  in  140

*---- divider and loads --------------------------------------------------------
XD  ip  in  d32  d64  en  ib  rst  vdd  0  div64

* a kit flip-flop's CLK pin is the gate of one sg13g2_inv_1
XL32  l32  d32  vdd  0  sg13g2_inv_1
CW32  d32  0  10f                      ; wire to the PFD
XL64  l64  d64  vdd  0  sg13g2_inv_1
CW64  d64  0  20f                      ; wire to the logic

*---- known 20 fF for the capacitance read -------------------------------------
Vsr   sr  0  dc  {vdd}  sin({vdd} 0.375 {fin} 0 0 0)
Rsr   sr  cr  140
Cref  cr  0   20f

* An unbalanced slave latch stands in for the noise that starts a real divider.
.ic v(xd.op)=0.8 v(xd.on)={vdd}

.control
set num_threads=1
let tstop = 3e-9 + 264/({fin_ghz}*1e9)
tran 2p $&tstop 0 2p

let tend = tstop
let f = {fin_ghz}*1e9
let vdd = v(vdd)[0]
let vh = vdd/2
let w = 2*pi*f

* input period over 100 cycles
let vdiff = v(sp) - v(sn)
meas tran ti0 when vdiff=0 rise=10
meas tran ti1 when vdiff=0 rise=110
let tin = (ti1 - ti0)/100
let tin_ps = tin*1e12
print tin_ps
if abs(tin*f - 1) > 1e-3
  echo "ERROR: input period measurement off its known answer"
end

* output periods from the second edge after 3 ns, past the converter's settling
meas tran a1 when v(d32)=vh rise=2 td=3n
meas tran a2 when v(d32)=vh rise=3 td=3n
meas tran a3 when v(d32)=vh rise=4 td=3n
meas tran a4 when v(d32)=vh rise=5 td=3n
meas tran b1 when v(d64)=vh rise=2 td=3n
meas tran b2 when v(d64)=vh rise=3 td=3n
meas tran b3 when v(d64)=vh rise=4 td=3n
let r32 = vector(3)
let r32[0] = (a2-a1)/tin
let r32[1] = (a3-a2)/tin
let r32[2] = (a4-a3)/tin
let r64 = vector(2)
let r64[0] = (b2-b1)/tin
let r64[1] = (b3-b2)/tin
let d32_ratio_min = vecmin(r32)
let d32_ratio_max = vecmax(r32)
let d64_ratio_min = vecmin(r64)
let d64_ratio_max = vecmax(r64)
print d32_ratio_min d32_ratio_max d64_ratio_min d64_ratio_max
let count_ok = 1
if vecmax(abs(r32 - 32)) > 0.25
  let count_ok = 0
end
if vecmax(abs(r64 - 64)) > 0.25
  let count_ok = 0
end
print count_ok

* power, TSPC chain held (1-2 ns) and counting (3 ns on)
meas tran icml avg i(Vdd) from=1n to=2n
meas tran itot avg i(Vdd) from=3n to=$&tstop
let p_cml_mw = -icml*vdd*1e3
let p_total_mw = -itot*vdd*1e3
let p_tspc_mw = p_total_mw - p_cml_mw
print p_cml_mw p_total_mw p_tspc_mw

* first-harmonic input capacitance, last 40 input cycles
let t1 = tend - 40*tin
let vs = v(ip)*sin(w*time)
let vc = v(ip)*cos(w*time)
let is = (v(sp)-v(ip))/140*sin(w*time)
let ic = (v(sp)-v(ip))/140*cos(w*time)
meas tran pa integ vs from=$&t1 to=$&tstop
meas tran pb integ vc from=$&t1 to=$&tstop
meas tran pc integ is from=$&t1 to=$&tstop
meas tran pd integ ic from=$&t1 to=$&tstop
let cinp_ff = (pd*pa - pc*pb)/(pa*pa+pb*pb)/w*1e15
let vs = v(in)*sin(w*time)
let vc = v(in)*cos(w*time)
let is = (v(sn)-v(in))/140*sin(w*time)
let ic = (v(sn)-v(in))/140*cos(w*time)
meas tran na integ vs from=$&t1 to=$&tstop
meas tran nb integ vc from=$&t1 to=$&tstop
meas tran nc integ is from=$&t1 to=$&tstop
meas tran nd integ ic from=$&t1 to=$&tstop
let cinn_ff = (nd*na - nc*nb)/(na*na+nb*nb)/w*1e15
let vs = v(cr)*sin(w*time)
let vc = v(cr)*cos(w*time)
let is = (v(sr)-v(cr))/140*sin(w*time)
let ic = (v(sr)-v(cr))/140*cos(w*time)
meas tran qa integ vs from=$&t1 to=$&tstop
meas tran qb integ vc from=$&t1 to=$&tstop
meas tran qc integ is from=$&t1 to=$&tstop
meas tran qd integ ic from=$&t1 to=$&tstop
let cref_ff = (qd*qa - qc*qb)/(qa*qa+qb*qb)/w*1e15
print cinp_ff cinn_ff cref_ff
if abs(cref_ff - 20) > 0.4
  echo "ERROR: capacitance measurement off its known answer (20 fF)"
end
.endc
.end
