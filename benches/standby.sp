* sumloc standby bench
*-------------------------------------------------------------------------------
* standby.sp   whole IP in standby, supply power
*-------------------------------------------------------------------------------
* benches/standby.py replaces the include lines with the corner's cells.
.include {KITCELLS}
.include {ROOT}/ip/bias.sp
.include {ROOT}/ip/coil.sp
.include {ROOT}/ip/vco_core.sp
.include {ROOT}/ip/refbuf.sp
.include {ROOT}/ip/sspd.sp
.include {ROOT}/ip/sspd_pump.sp
.include {ROOT}/ip/lpf.sp
.include {ROOT}/ip/div_cml.sp
.include {ROOT}/ip/div_tspc.sp
.include {ROOT}/ip/pfd.sp
.include {ROOT}/ip/dz_pump.sp
.include {ROOT}/ip/quad_div.sp
.include {ROOT}/ip/pre_buf.sp
.include {ROOT}/ip/clk_buf.sp
.include {ROOT}/ip/vco.sp
.include {ROOT}/ip/div64.sp
.include {ROOT}/ip/sumloc.sp


*---- supply and reference -------------------------------------------------------
vsup vdd 0 {vdd}
vref refsrc 0 pulse(0 {vdd} 1n 125p 125p 1.875n 4n)
rref refsrc ref_in 50
cpad ref_in 0 100f

*---- logic levels in standby ----------------------------------------------------
* The filter's enable stays high to bias the follower that holds vtune.
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 {vdd}
ven_ref en_ref 0 0
ven_vco en_vco 0 0
ven_sspd en_sspd 0 0
ven_pump en_pump 0 0
ven_fll en_fll 0 0
ven_div en_div 0 0
ven_lpf en_lpf 0 {vdd}
ven_clk en_clk 0 0
vhold hold 0 {vdd}
vpre0 preset0 0 0
vpre1 preset1 0 0
vrst rst_div 0 {vdd}

*---- IP -------------------------------------------------------------------------
xip ref_in b0 b1 b2 b3 b4 en_ref en_vco en_sspd en_pump en_fll en_div en_lpf en_clk
+ hold preset0 preset1 rst_div clk_ctrl d64 win_lo win_hi vtune
+ l0i_p l0i_n l0q_p l0q_n l1i_p l1i_n l1q_p l1q_n
+ l2i_p l2i_n l2q_p l2q_n l3i_p l3i_n l3q_p l3q_n vdd 0 sumloc
cclk clk_ctrl 0 3f
cd64 d64 0 3f

*---- power over 8 reference cycles after 40 ns -----------------------------------
.ic v(xip.lf)=0.6 v(vtune)=0.6 v(xip.xlpf.c1)=0.6 v(xip.xlpf.mid)=0.6
.csparam vddv={vdd}
.tran 5p 72n 0 20p
.control
set num_threads=1
run
meas tran isup avg i(vsup) from=40n to=72n
let p_uw = -isup*vddv*1e6
echo "power_uw = $&p_uw"
meas tran vt_end find v(vtune) at=72n
.endc
.end
