*-------------------------------------------------------------------------------
* spur_vco.sp   oscillator gain and the sampler's kick at lock
*-------------------------------------------------------------------------------
* benches/spur.py puts the corner's header, the leaf cells and the kit's cells after
* the title and fills each field in braces. The control block stops the run after
* each point and after each of the first three sampling instants, to move vtune and
* the reference.

.include {ROOT}/ip/vco.sp

*---- supply, band, enables ----------------------------------------------------
Vsup   vdd    0  {vdd}
Von    on     0  {vdd}
Voff   off    0  0
Vb0    b0     0  {b0}
Vb1    b1     0  {b1}
Vb2    b2     0  {b2}
Vb3    b3     0  {b3}
Vb4    b4     0  {b4}
Vrst   rst    0  pwl(0 {vdd} 1n {vdd} 1.05n 0)

*---- tuning -------------------------------------------------------------------
* vtune moves from v(base) by v(step) on a raised cosine that starts at v(start). An
* abrupt step set by alter would ring in the trapezoidal rule's capacitor currents
* (+-10 mA in the pump's output at ss) and swamp the pump's charge.
.func smooth(x) {x <= 0 ? 0 : (x >= 1 ? 1 : 0.5 - 0.5*cos(3.14159265*x))}
Vbase  base   0  {v1}
Vstep  step   0  0
Vstart start  0  1
Btune  vtune  0  v = v(base) + v(step)*smooth((time - v(start))/{t_move})

*---- bias legs ----------------------------------------------------------------
xbias  on on on off on off on
+      ib_vcoa ib_vcob ib_sspd ib_pump ib_fll ib_div ib_lpf ib_quad ib_prei ib_preq
+      ib_c0i ib_c0q ib_c1i ib_c1q ib_c2i ib_c2q ib_c3i ib_c3q vdd 0 bias

*---- oscillator ---------------------------------------------------------------
xv     pa na pb nb vtune b0 b1 b2 b3 b4 on ib_vcoa ib_vcob vdd 0 vco

*---- reference ----------------------------------------------------------------
* The lock bench's 0/vdd square with 100 ps edges, low until v(delay), which the
* control block sets once the tank's phase is known.
.param fref={f_ref} rshare={ramp_share}
.func frac(x) {x - floor(x)}
.func refwave(u) {min(1, max(0, min(u/rshare, (0.5 + rshare - u)/rshare)))}
Vdelay delay  0  1
Bref   refsrc 0  v = (time >= v(delay)) ? vdd*refwave(frac((time - v(delay))*fref)) : 0
rref   refsrc ref_in 50
cpad   ref_in 0  100f
xref   ref_in ref_s ref_pfd clk_ctrl on vdd 0 refbuf
cw_rs  ref_s   0 10f
cw_rp  ref_pfd 0 10f
cclk   clk_ctrl 0 3f

*---- detector and pump on core A ----------------------------------------------
* The pump's output goes into the ideal vtune source, through vpump, which reads
* its charge.
xsspd  pa na ref_s hp hn pulse on ib_sspd vdd 0 sspd
xpump  hp hn pulse on 0 pump ib_pump vdd 0 sspd_pump
vpump  pump vtune 0

*---- first divider stages on core A -------------------------------------------
xdiv   pa na dop don dck on ib_div vdd 0 div_cml
xt1    dck dq1 dq1b rst vdd 0 div_tspc
cdq    dq1 0 5f

*---- quadrature divider on core B, pre-buffer inputs lumped -------------------
xquad  pb nb qip qin qqp qqn on ib_quad vdd 0 quad_div
cqip   qip 0 {c_prebuf}
cqin   qin 0 {c_prebuf}
cqqp   qqp 0 {c_prebuf}
cqqn   qqn 0 {c_prebuf}

*---- start: integrators preset, kicks into both tanks and the latches ---------
ika    na pa pulse(0 {kick} 10p 5p 5p 20p 1)
ikb    nb pb pulse(0 {kick} 10p 5p 5p 20p 1)
ikq    xquad.mi_n xquad.mi_p pulse(0 0.4m 10p 5p 5p 20p 1)
.ic v(xv.xa.c)={c0} v(xv.xb.c)={c0}

.tran {tstep} {tstop} 0 {tstep}
.options method=trap
.control
set num_threads=1

*---- first point: the last cycles before t1 -----------------------------------
stop when time > {t1}
run
meas tran f1_t0 when v(pa)=v(na) rise=1 from={w1}
meas tran f1_t1 when v(pa)=v(na) rise={crossings} from={w1}
let f1_hz = {cycles}/(f1_t1 - f1_t0)

*---- second point -------------------------------------------------------------
let t_now = time[length(time) - 1] + {tstep}
alter vstep = {v_move}
alter vstart = $&t_now
delete all
stop when time > {t2}
resume
meas tran f2_t0 when v(pa)=v(na) rise=1 from={w2}
meas tran f2_t1 when v(pa)=v(na) rise={crossings} from={w2}
let f2_hz = {cycles}/(f2_t1 - f2_t0)

*---- lock: vtune on the line through both points, reference on a crossing -----
* The first edge is aimed with a guessed buffer delay. While the reference is high
* after each edge, the reference is moved for the next: the second edge samples a
* few picoseconds before a crossing, the third on one, and the pump's charge at those
* two gives the detector's zero, where the fourth and fifth edges sample as in lock.
let vlock_v = {v1} + ({f_lock} - f1_hz)*({v2} - {v1})/(f2_hz - f1_hz)
let move_v = vlock_v - {v2}
let t_now = time[length(time) - 1] + {tstep}
alter vbase = {v2}
alter vstep = $&move_v
alter vstart = $&t_now
meas tran t_last when v(pa)=v(na) rise=last
let t_aim = t_last + ceil(({t2} + {lead} - t_last)*{f_lock})/{f_lock}
let delay_s = t_aim - {lag_guess} - {ramp}/2
alter vdelay = $&delay_s
delete all
let t_stop3 = t_aim + {hold_in}
stop when time > $&t_stop3
resume

*---- first edge: lag, then the second edge before its crossing -----------------
meas tran t_src when v(refsrc)={half} rise=1 from={t2}
meas tran t_ref1 when v(ref_s)={half} rise=1 from={t2}
let t_from = t_ref1 - {half_vco}
meas tran t_cross1 when v(pa)=v(na) rise=1 from=$&t_from
let lag_s = t_ref1 - t_src
let delay_s = delay_s + t_cross1 - t_ref1 - {offset}
alter vdelay = $&delay_s
delete all
let t_stop4 = t_ref1 + {period} + {hold_pulse}
stop when time > $&t_stop4
resume

*---- second edge: its error and charge, then the third on its crossing ---------
meas tran t_ref2 when v(ref_s)={half} rise=2 from={t2}
let t_from = t_ref2 - {half_vco}
meas tran t_cross2 when v(pa)=v(na) rise=1 from=$&t_from
let t_from = t_ref2 - {lead_in}
let t_to = t_ref2 + {hold_pulse}
meas tran q2 integ i(vpump) from=$&t_from to=$&t_to
let err2 = t_cross2 - t_ref2
let delay_s = delay_s + err2
alter vdelay = $&delay_s
delete all
let t_stop5 = t_ref2 + {period} + {hold_pulse}
stop when time > $&t_stop5
resume

*---- third edge: the zero, then the fourth and fifth edges on it -------------
meas tran t_ref3 when v(ref_s)={half} rise=3 from={t2}
let t_from = t_ref3 - {half_vco}
meas tran t_cross3 when v(pa)=v(na) rise=1 from=$&t_from
let t_from = t_ref3 - {lead_in}
let t_to = t_ref3 + {hold_pulse}
meas tran q3 integ i(vpump) from=$&t_from to=$&t_to
let err3 = t_cross3 - t_ref3
let zero_s = err3 - q3*(err2 - err3)/(q2 - q3)
let delay_s = delay_s + err3 - zero_s
alter vdelay = $&delay_s
delete all
resume
print f1_hz f2_hz vlock_v lag_s zero_s delay_s

rusage totiter trantime
set wr_singlescale
set wr_vecnames
wrdata {RUN}/spur_vco.txt v(pa) v(na) v(pb) v(nb) v(ref_s) v(vtune) i(vpump)
.endc
.end
