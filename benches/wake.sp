*-------------------------------------------------------------------------------
* wake.sp   hold path through a wake from standby
*-------------------------------------------------------------------------------
* benches/wake.py fills the fields in braces: the held vtune, the logic's edges, the
* oscillator's start and the pump's pins.

.include {KITCELLS}

Vdd vdd 0 {vdd}

*---- logic outputs ------------------------------------------------------------
* Edges of 100 ps through 1 kOhm stand in for the logic's output stages. Every edge
* follows a falling ref_in edge, as clk_ctrl counts those.
Vhold  hold_s  0 PWL(0 {vdd} {t_hold} {vdd} {t_hold_end} 0)
Rhold  hold_s  hold 1k
Venw   enw_s   0 PWL(0 0 {t_wake} 0 {t_wake_end} {vdd})
Renr   enw_s   en_ref 1k
Renv   enw_s   en_vco 1k
Rens   enw_s   en_sspd 1k
Renc   enw_s   en_clk 1k
Rend   enw_s   en_div 1k
Venp   enp_s   0 PWL(0 0 {t_pump} 0 {t_pump_end} {vdd})
Renp   enp_s   en_pump 1k
Venl   en_lpf  0 {vdd}
Venf   en_fll  0 0
Vpre   pre     0 0

*---- bias ---------------------------------------------------------------------
XB en_vco en_sspd en_pump en_fll en_div en_lpf en_clk
+ ib_vcoa ib_vcob ib_sspd ib_pump ib_fll ib_div ib_lpf ib_quad ib_prei ib_preq
+ ib_c0i ib_c0q ib_c1i ib_c1q ib_c2i ib_c2q ib_c3i ib_c3q vdd 0 bias
* legs of blocks that are not in the bench, to ground
Rx1  ib_vcoa 0 1k
Rx2  ib_vcob 0 1k
Rx6  ib_div  0 1k
Rx8  ib_quad 0 1k
Rx9  ib_prei 0 1k
Rx10 ib_preq 0 1k
Rx11 ib_c0i  0 1k
Rx12 ib_c0q  0 1k
Rx13 ib_c1i  0 1k
Rx14 ib_c1q  0 1k
Rx15 ib_c2i  0 1k
Rx16 ib_c2q  0 1k
Rx17 ib_c3i  0 1k
Rx18 ib_c3q  0 1k
XCWI ib_lpf 0 cparasitic c=50f

*---- reference ----------------------------------------------------------------
Vref rsrc 0 PULSE(0 {vdd} {t_ref} {t_edge} {t_edge} {t_high} {t_period})
Rref rsrc ref_in 50
XRB ref_in ref_s ref_pfd clk_ctrl en_ref vdd 0 refbuf
Cwrs ref_s    0 20f
Cwrp ref_pfd  0 20f
Cwck clk_ctrl 0 20f

*---- oscillator restarting at en_vco -----------------------------------------
* Differential swing of two equal poles (90 % at the start fit's time), frequency
* offset fading exponentially (1 MHz at the fit's time), phase at the sampling
* instant ts once the offset has gone: a swing peak of the pushing sign.
Bosc od 0 V = {amp}*(1 - (1 + (time - {t_wake})*u(time - {t_wake})/{tau_amp})*exp(-(time - {t_wake})*u(time - {t_wake})/{tau_amp}))
+ * sin(2*pi*({f_vco}*(time - {t_sample}) + {df}*{tau_freq}*(exp(-({t_sample} - {t_wake})/{tau_freq}) - exp(-(time - {t_wake})*u(time - {t_wake})/{tau_freq}))) + {theta})
Bsp psrc 0 V = {vdd} + 0.5*v(od)
Bsn nsrc 0 V = {vdd} - 0.5*v(od)
Rsp psrc vp 140
Rsn nsrc vn 140
Cwvp vp 0 5f
Cwvn vn 0 5f

*---- detector and pump --------------------------------------------------------
XSD vp vn ref_s hp hn pulse en_sspd ib_sspd vdd 0 sspd
XPU {pump_nodes} sspd_pump
Cwhp hp 0 5f
Cwhn hn 0 5f
Cwpu pulse 0 10f
Cwou pout 0 20f
* a wire: the pump's charge is read through it
Vpm pout in 0

*---- helper pump, off ---------------------------------------------------------
XDZ 0 0 in en_fll ib_fll vdd 0 dz_pump

*---- loop filter and the cores' varactors -------------------------------------
XL in vtune hold pre pre wlo whi en_lpf ib_lpf vdd 0 lpf
XCWL wlo 0 cparasitic c=5f
XCWH whi 0 cparasitic c=5f
XVA1 vtune vdd vtune 0 sg13_lv_nmos w=1.8u l=0.5u ng=2 rfmode=1 as=0.612p ad=0.342p ps=4.96u pd=2.56u
XVA2 vtune vdd vtune 0 sg13_lv_nmos w=1.8u l=0.5u ng=2 rfmode=1 as=0.612p ad=0.342p ps=4.96u pd=2.56u
XVB1 vtune vdd vtune 0 sg13_lv_nmos w=1.8u l=0.5u ng=2 rfmode=1 as=0.612p ad=0.342p ps=4.96u pd=2.56u
XVB2 vtune vdd vtune 0 sg13_lv_nmos w=1.8u l=0.5u ng=2 rfmode=1 as=0.612p ad=0.342p ps=4.96u pd=2.56u
XCWV vtune 0 cparasitic c=60f

* Only c1 is set: the operating point then holds the follower's standby state, with its
* offset and the pumps' leakage, which a run of a few hundred ns could not settle.
.ic v(xl.c1)={v_hold}

.control
set num_threads=1
option method=trap
* 4.1 ps, off the 100 ps grid of the edges: with 4 ps a step landed 5e-24 s short of a
* ref_in corner and the run stopped there with a time step too small.
tran 2p {t_stop} 0 4.1p
set wr_singlescale
set wr_vecnames
wrdata {RUN}/wake.txt v(xl.c1) v(xl.mid) v(in) v(vtune) i(vpm) v(hp) v(hn)
.endc
.end
