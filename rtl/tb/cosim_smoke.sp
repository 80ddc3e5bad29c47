cosim_smoke: ctrl_cosim under d_cosim with Icarus, ideal clocks
*-------------------------------------------------------------------------------
* cosim_smoke.sp   ctrl_cosim bit map under ngspice d_cosim
*-------------------------------------------------------------------------------
* Run from a folder holding ctl.vvp (iverilog -g2012 of model/ctrl_cosim.sv and rtl/*.sv).

.param vdd = 1.2

*---- sources -------------------------------------------------------------------
* clk_ctrl 62.5 MHz, d64 125 MHz (f_ref = 250 MHz), reset released at 100 ns
vclk   clk    0  pulse(0 {vdd} 0    50p 50p 7.95n 16n)
vd64   d64    0  pulse(0 {vdd} 3n   50p 50p 3.95n 8n)
vrst   rst_n  0  pulse(0 {vdd} 100n 50p 50p 1 2)
vlow   low    0  0
vhigh  high   0  {vdd}

*---- logic ---------------------------------------------------------------------
* din MSB first: wdata[7:0] addr[3:0] we standby win_hi win_lo d64 rst_n clk_ctrl
* addr = 3 (manual band) so that rdata shows its reset value
abridge [low low low low low low low low  low low high high  low low low low d64 rst_n clk]
+       [w7 w6 w5 w4 w3 w2 w1 w0 a3 a2 a1 a0 we sb wh wl dd rr cc] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

actl [w7 w6 w5 w4 w3 w2 w1 w0 a3 a2 a1 a0 we sb wh wl dd rr cc]
+    [s3 s2 s1 s0 r7 r6 r5 r4 r3 r2 r1 r0 lost fail lock rdiv pre1 pre0 hold
+     eclk elpf ediv efll epump esspd evco eref b4 b3 b2 b1 b0] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["ctl.vvp"] delay=1e-12

adac [s3 s2 s1 s0 r4 lock rdiv pre1 pre0 hold elpf evco b4 b0]
+    [vs3 vs2 vs1 vs0 vr4 vlock vrdiv vpre1 vpre0 vhold velpf vevco vb4 vb0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p

.control
set num_threads=1
tran 1n 2.5u
meas tran state0     find v(vs0)   at=2.4u
meas tran state1     find v(vs1)   at=2.4u
meas tran state2     find v(vs2)   at=2.4u
meas tran state3     find v(vs3)   at=2.4u
meas tran rdata4     find v(vr4)   at=2.4u
meas tran band4      find v(vb4)   at=2.4u
meas tran band0      find v(vb0)   at=2.4u
meas tran preset1    find v(vpre1) at=2.4u
meas tran preset0    find v(vpre0) at=2.4u
meas tran en_lpf     find v(velpf) at=2.4u
meas tran en_vco     find v(vevco) at=2.4u
meas tran rst_div    find v(vrdiv) at=2.4u
meas tran rst_div_0  find v(vrdiv) at=50n
meas tran lock       find v(vlock) at=2.4u
meas tran hold       find v(vhold) at=2.4u
let state_code = (state0 + 2*state1 + 4*state2 + 8*state3) / 1.2
print state_code
.endc
.end
