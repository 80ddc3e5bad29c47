div_tb: div64 fed from a tank-like source, its /32 and /64 counted against the input
* Run: python3 benches/spicerun.py benches/div_tb.sp --corner tt --dir runs/div/div_tt --set fin_ghz=8.0
*
* Stimulus: core A's tank seen from the divider: each side a sine about vdd, +-0.375 V,
* in antiphase, through 140 Ohm (the tank's impedance at resonance). The divider's
* start from noise is stood in for by an unbalanced slave latch at t = 0 (.ic).
* rst is held until 2 ns (TSPC chain frozen, div_cml running), then released.
* Loads: d32 drives the PFD's div input, which is the CLK pin of a sg13g2_dfrbpq_2
* (one 0.74/1.12 um inverter: sg13g2_inv_1 is the same gate), plus 10 fF of wire;
* d64 drives one logic flip-flop CLK pin (the same gate) plus 20 fF of wire to the logic.
*
* Figures (schematic):
*   tin_ps          input period measured from the source (known answer 1000/fin_ghz)
*   d32_ratio_min/max, d64_ratio_min/max
*                   each measured output period over the input period (3 periods of d32,
*                   2 of d64, from the second edge after 3 ns); a correct count gives exactly
*                   32 and 64, a lost or extra input edge moves a period by 1
*   count_ok        1 when every measured ratio is within 0.25 of 32 or 64, else 0
*   p_cml_mw        supply power while rst holds the TSPC chain (div_cml and its load)
*   p_total_mw      supply power of div64 counting, 10 uA bias leg included
*   p_tspc_mw       p_total_mw - p_cml_mw: the five TSPC stages' share
*   cinp_ff, cinn_ff  first-harmonic input capacitance of ip and in while dividing
*   cref_ff         the same measurement on a known 20 fF reference (self-check)

.include {ROOT}/ip/div_cml.sp
.include {ROOT}/ip/div_tspc.sp
.include {ROOT}/ip/div64.sp
.include sg13g2_stdcell.spice

.param fin={fin_ghz}*1e9

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iib vdd ib 10u
Vrst rst 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)

* tank-like source
Vsp sp 0 dc {vdd} sin({vdd} 0.375 {fin} 0 0 0)
Vsn sn 0 dc {vdd} sin({vdd} 0.375 {fin} 0 0 180)
Rsp sp ip 140
Rsn sn in 140

XD ip in d32 d64 en ib rst vdd 0 div64

* loads: flip-flop clock pins (sg13g2_inv_1 = the dfrbpq_1 CLK gate) and wire
XL32 l32 d32 vdd 0 sg13g2_inv_1
CW32 d32 0 10f
XL64 l64 d64 vdd 0 sg13g2_inv_1
CW64 d64 0 20f

* self-check of the capacitance measurement: the same source and impedance into 20 fF
Vsr sr 0 dc {vdd} sin({vdd} 0.375 {fin} 0 0 0)
Rsr sr cr 140
Cref cr 0 20f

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

* input period over 100 cycles, measured like the outputs
let vdiff = v(sp) - v(sn)
meas tran ti0 when vdiff=0 rise=10
meas tran ti1 when vdiff=0 rise=110
let tin = (ti1 - ti0)/100
let tin_ps = tin*1e12
print tin_ps
if abs(tin*f - 1) > 1e-3
  echo "ERROR: input period measurement off its known answer"
end

* output periods from the second rising edge after 3 ns (rst released at 2 ns): the first
* edges after the release still carry the converter's settling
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

* power: TSPC chain held (1-2 ns), then everything counting (3 ns to the end)
meas tran icml avg i(Vdd) from=1n to=2n
meas tran itot avg i(Vdd) from=3n to=$&tstop
let p_cml_mw = -icml*vdd*1e3
let p_total_mw = -itot*vdd*1e3
let p_tspc_mw = p_total_mw - p_cml_mw
print p_cml_mw p_total_mw p_tspc_mw

* first-harmonic input capacitance over the last 40 input cycles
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
