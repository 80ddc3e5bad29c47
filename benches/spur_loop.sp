*-------------------------------------------------------------------------------
* spur_loop.sp   detector, pump and filter locked to a behavioural tank
*-------------------------------------------------------------------------------
* benches/spur.py puts the corner's header, the leaf cells and the kit's cells after
* the title and fills each field in braces. The tank is benches/lock.py's behavioural
* oscillator at the tuning that the oscillator run measured.

*---- supply, enables ----------------------------------------------------------
Vsup   vdd    0  {vdd}
Von    on     0  {vdd}
Voff   off    0  0

*---- bias legs ----------------------------------------------------------------
xbias  off on on off off on off
+      ib_vcoa ib_vcob ib_sspd ib_pump ib_fll ib_div ib_lpf ib_quad ib_prei ib_preq
+      ib_c0i ib_c0q ib_c1i ib_c1q ib_c2i ib_c2q ib_c3i ib_c3q vdd 0 bias

*---- reference ----------------------------------------------------------------
vref   refsrc 0  pulse(0 {vdd} {ref_delay} {ref_ramp} {ref_ramp} {ref_high} {ref_period})
rref   refsrc ref_in 50
cpad   ref_in 0  100f
xref   ref_in ref_s ref_pfd clk_ctrl on vdd 0 refbuf
cw_rs  ref_s   0 10f
cw_rp  ref_pfd 0 10f
cclk   clk_ctrl 0 3f

*---- loop: detector, pump, filter ---------------------------------------------
xsspd  pa na ref_s hp hn pulse on ib_sspd vdd 0 sspd
xpump  hp hn pulse on 0 pump ib_pump vdd 0 sspd_pump
vpump  pump lf 0
xlpf   lf vtune off off off win_lo win_hi on ib_lpf vdd 0 lpf
cw_vt  vtune 0 20f
cwl    win_lo 0 2f
cwh    win_hi 0 2f

*---- helper's pump, off on the filter node --------------------------------------
* With en_fll low the PFD holds both outputs low.
vup    up 0 0
vdn    dn 0 0
xdz    up dn lf off ib_fll vdd 0 dz_pump

*---- behavioural tank -----------------------------------------------------------
{oscillator}
.ic v(lf)={vtune} v(vtune)={vtune} v(xlpf.nr)={vtune} v(xlpf.mid)={vtune} v(xlpf.c1)={vtune}

.tran {tstep} {tstop} 0 {tstep}
.options method=trap
.control
set num_threads=1
pre_osdi {osdi}
run
rusage totiter trantime
set wr_singlescale
set wr_vecnames
wrdata {RUN}/spur_loop.txt v(pa) v(na) v(ref_s) v(hp) v(hn) v(xsspd.fp) v(xsspd.fn) v(vdd) i(vsup) v(vtune) i(vpump)
.endc
.end
