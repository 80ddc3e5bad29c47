SUMLOC quad_tb
*-------------------------------------------------------------------------------
* quad_tb.sp   quadrature spacing, swing, slope and power
*-------------------------------------------------------------------------------
.include $ROOT/ip/bias.sp
.include $ROOT/ip/coil.sp
.include $ROOT/ip/vco_core.sp
.include $ROOT/ip/sspd.sp
.include $ROOT/ip/div_cml.sp
.include $ROOT/ip/quad_div.sp
.include $ROOT/ip/pre_buf.sp
.include $ROOT/ip/clk_buf.sp
.include $ROOT/ip/vco.sp

.param fin=8e9
.csparam vddv={vdd}

*---- band and start by corner -------------------------------------------------
* The band nearest 8 GHz at vtune 0.6 V (the lock bench's preset band), picked by the
* corner's coil Q. The amplitude-loop integrators start at their settled value in the
* oscillator bench with these loads, and a 25 ps kick a tank sets the swing going.
.param band  = {coil_q < 10.5 ? 9 : (coil_q < 11.5 ? 13 : 19)}
.param cint  = {(coil_q < 10.5 ? 0.809 : (coil_q < 11.5 ? 0.755 : 0.696)) + 0.0028 * band}
.param kick  = {3.7e-3 + 14e-3 * (vdd - 1.2)}

*---- supplies, one a block group ----------------------------------------------
vosc  vdd_osc  0  {vdd}
vdiv  vdd_div  0  {vdd}
vpre  vdd_pre  0  {vdd}
vlan  vdd_lan  0  {vdd}
vbia  vdd_ib   0  {vdd}
ven   en       0  {vdd}
vtun  vtune    0  0.6
vref  ref_s    0  0
vb0   b0       0  {vdd * (band - 2 * floor(band / 2))}
vb1   b1       0  {vdd * (floor(band / 2) - 2 * floor(band / 4))}
vb2   b2       0  {vdd * (floor(band / 4) - 2 * floor(band / 8))}
vb3   b3       0  {vdd * (floor(band / 8) - 2 * floor(band / 16))}
vb4   b4       0  {vdd * floor(band / 16)}

*---- bias ---------------------------------------------------------------------
xbias  en  en  en  en  en  en  en
+      ib_va  ib_vb  ib_s  ib_pump  ib_fll  ib_d  ib_lpf  ib_qd  ib_pi  ib_pq
+      ib_i0  ib_q0  ib_i1  ib_q1  ib_i2  ib_q2  ib_i3  ib_q3  vdd_ib  0  bias

* legs of blocks outside the bench, each into a receiving diode
xdpump  ib_pump  ib_pump  0  0  sg13_lv_nmos  w=2u  l=1u  ng=1
xdfll   ib_fll   ib_fll   0  0  sg13_lv_nmos  w=2u  l=1u  ng=1
xdlpf   ib_lpf   ib_lpf   0  0  sg13_lv_nmos  w=4u  l=2u  ng=1

*---- oscillator ---------------------------------------------------------------
* Core A carries the detector buffer and the /2, core B drives the divider directly.
xvco  pa  na  pb  nb  vtune  b0  b1  b2  b3  b4  en  ib_va  ib_vb  vdd_osc  0  vco
xsa   pa  na  ref_s  hpa  hna  pla  en  ib_s  vdd_osc  0  sspd
xda   pa  na  opa  ona  cka  en  ib_d  vdd_osc  0  div_cml
cka   cka  0  5f

ika  na  pa  pulse(0 {kick} 10p 5p 5p 20p 1)
ikb  nb  pb  pulse(0 {kick} 10p 5p 5p 20p 1)
.ic v(xvco.xa.c)={cint} v(xvco.xb.c)={cint} v(opa)=0.8 v(ona)={vdd}

*---- clock distribution -------------------------------------------------------
xdiv  pb    nb    i_p   i_n   q_p   q_n   en  ib_qd  vdd_div  0  quad_div
xpi   i_p   i_n   pi_p  pi_n  en  ib_pi  vdd_pre  0  pre_buf
xpq   q_p   q_n   pq_p  pq_n  en  ib_pq  vdd_pre  0  pre_buf
xi0   pi_p  pi_n  oip0  oin0  en  ib_i0  vdd_lan  0  clk_buf
xi1   pi_p  pi_n  oip1  oin1  en  ib_i1  vdd_lan  0  clk_buf
xi2   pi_p  pi_n  oip2  oin2  en  ib_i2  vdd_lan  0  clk_buf
xi3   pi_p  pi_n  oip3  oin3  en  ib_i3  vdd_lan  0  clk_buf
xq0   pq_p  pq_n  oqp0  oqn0  en  ib_q0  vdd_lan  0  clk_buf
xq1   pq_p  pq_n  oqp1  oqn1  en  ib_q1  vdd_lan  0  clk_buf
xq2   pq_p  pq_n  oqp2  oqn2  en  ib_q2  vdd_lan  0  clk_buf
xq3   pq_p  pq_n  oqp3  oqn3  en  ib_q3  vdd_lan  0  clk_buf

*---- lane samplers, 30 fF a side ----------------------------------------------
cli0p  oip0  0  30f
cli0n  oin0  0  30f
cli1p  oip1  0  30f
cli1n  oin1  0  30f
cli2p  oip2  0  30f
cli2n  oin2  0  30f
cli3p  oip3  0  30f
cli3n  oin3  0  30f
clq0p  oqp0  0  30f
clq0n  oqn0  0  30f
clq1p  oqp1  0  30f
clq1n  oqn1  0  30f
clq2p  oqp2  0  30f
clq2n  oqn2  0  30f
clq3p  oqp3  0  30f
clq3n  oqn3  0  30f

* The ring starts at its balanced point, where every coupling capacitor holds its
* steady-state charge, and a 10 fC kick sets its state. A latched start would leave each
* capacitor a full swing away from its mean.
ikq  xdiv.mi_n  xdiv.mi_p  pulse(0 0.4m 10p 5p 5p 20p 1)

*---- known spacing errors for the measurement ---------------------------------
* pairs 4-7: -1.3, +0.8, +0.2, +0.5 ps (worst first); pairs 8-11: +0.5, +0.2, -0.8, +1.3 ps
vti4p   oip4   0  pulse(-0.3 0.3 1n 40p 40p {1/fin-40p} {2/fin})
vti4n   oin4   0  pulse(0.3 -0.3 1n 40p 40p {1/fin-40p} {2/fin})
vtq4p   oqp4   0  pulse(-0.3 0.3 {1n+0.5/fin-1.3p} 40p 40p {1/fin-40p} {2/fin})
vtq4n   oqn4   0  pulse(0.3 -0.3 {1n+0.5/fin-1.3p} 40p 40p {1/fin-40p} {2/fin})
vti5p   oip5   0  pulse(-0.3 0.3 1n 40p 40p {1/fin-40p} {2/fin})
vti5n   oin5   0  pulse(0.3 -0.3 1n 40p 40p {1/fin-40p} {2/fin})
vtq5p   oqp5   0  pulse(-0.3 0.3 {1n+0.5/fin+0.8p} 40p 40p {1/fin-40p} {2/fin})
vtq5n   oqn5   0  pulse(0.3 -0.3 {1n+0.5/fin+0.8p} 40p 40p {1/fin-40p} {2/fin})
vti6p   oip6   0  pulse(-0.3 0.3 1n 40p 40p {1/fin-40p} {2/fin})
vti6n   oin6   0  pulse(0.3 -0.3 1n 40p 40p {1/fin-40p} {2/fin})
vtq6p   oqp6   0  pulse(-0.3 0.3 {1n+0.5/fin+0.2p} 40p 40p {1/fin-40p} {2/fin})
vtq6n   oqn6   0  pulse(0.3 -0.3 {1n+0.5/fin+0.2p} 40p 40p {1/fin-40p} {2/fin})
vti7p   oip7   0  pulse(-0.3 0.3 1n 40p 40p {1/fin-40p} {2/fin})
vti7n   oin7   0  pulse(0.3 -0.3 1n 40p 40p {1/fin-40p} {2/fin})
vtq7p   oqp7   0  pulse(-0.3 0.3 {1n+0.5/fin+0.5p} 40p 40p {1/fin-40p} {2/fin})
vtq7n   oqn7   0  pulse(0.3 -0.3 {1n+0.5/fin+0.5p} 40p 40p {1/fin-40p} {2/fin})
vti8p   oip8   0  pulse(-0.3 0.3 1n 40p 40p {1/fin-40p} {2/fin})
vti8n   oin8   0  pulse(0.3 -0.3 1n 40p 40p {1/fin-40p} {2/fin})
vtq8p   oqp8   0  pulse(-0.3 0.3 {1n+0.5/fin+0.5p} 40p 40p {1/fin-40p} {2/fin})
vtq8n   oqn8   0  pulse(0.3 -0.3 {1n+0.5/fin+0.5p} 40p 40p {1/fin-40p} {2/fin})
vti9p   oip9   0  pulse(-0.3 0.3 1n 40p 40p {1/fin-40p} {2/fin})
vti9n   oin9   0  pulse(0.3 -0.3 1n 40p 40p {1/fin-40p} {2/fin})
vtq9p   oqp9   0  pulse(-0.3 0.3 {1n+0.5/fin+0.2p} 40p 40p {1/fin-40p} {2/fin})
vtq9n   oqn9   0  pulse(0.3 -0.3 {1n+0.5/fin+0.2p} 40p 40p {1/fin-40p} {2/fin})
vti10p  oip10  0  pulse(-0.3 0.3 1n 40p 40p {1/fin-40p} {2/fin})
vti10n  oin10  0  pulse(0.3 -0.3 1n 40p 40p {1/fin-40p} {2/fin})
vtq10p  oqp10  0  pulse(-0.3 0.3 {1n+0.5/fin-0.8p} 40p 40p {1/fin-40p} {2/fin})
vtq10n  oqn10  0  pulse(0.3 -0.3 {1n+0.5/fin-0.8p} 40p 40p {1/fin-40p} {2/fin})
vti11p  oip11  0  pulse(-0.3 0.3 1n 40p 40p {1/fin-40p} {2/fin})
vti11n  oin11  0  pulse(0.3 -0.3 1n 40p 40p {1/fin-40p} {2/fin})
vtq11p  oqp11  0  pulse(-0.3 0.3 {1n+0.5/fin+1.3p} 40p 40p {1/fin-40p} {2/fin})
vtq11n  oqn11  0  pulse(0.3 -0.3 {1n+0.5/fin+1.3p} 40p 40p {1/fin-40p} {2/fin})

* KLU with gmin stepping to the operating point, as in the oscillator bench
.options method=trap klu noopiter

.control
set num_threads=1

* 200 steps an output cycle. Lane 0 settles to within 0.01 ps of its 11 ns value by
* 5.5 ns at tt and ss, as the chain's couplings and the amplitude loop settle from the
* start, so the window is 5.5-6.5 ns.
tran 0.5p 6.5n 0 1.25p

*---- core B in the window -----------------------------------------------------
let vb = v(pb) - v(nb)
meas tran bhi max vb from=5.5n to=6.5n
meas tran blo min vb from=5.5n to=6.5n
meas tran tb1 when vb=0 rise=1 td=5.5n
meas tran tb7 when vb=0 rise=7 td=5.5n
let core_b_amp_mv = (bhi - blo) / 2 * 1e3
let core_b_ghz = 6 / (tb7 - tb1) * 1e-9
print core_b_amp_mv core_b_ghz

*---- smallest lane swing, peak differential -----------------------------------
let swing_mv = 1e6
foreach k 0 1 2 3
  let di = v(oip$k) - v(oin$k)
  let dq = v(oqp$k) - v(oqn$k)
  meas tran ihi max di from=5.5n to=6.5n
  meas tran ilo min di from=5.5n to=6.5n
  meas tran qhi max dq from=5.5n to=6.5n
  meas tran qlo min dq from=5.5n to=6.5n
  let swi = (ihi - ilo) / 2 * 1e3
  let swq = (qhi - qlo) / 2 * 1e3
  if swi < swing_mv
    let swing_mv = swi
  end
  if swq < swing_mv
    let swing_mv = swq
  end
end
print swing_mv

*---- spacing error, lanes 0-3 and known answers 4-11 --------------------------
* Each pair's quarter period comes from its own two I crossings, since the oscillator
* sets the lanes' frequency and the planted pairs run at 8 GHz.
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  let di = v(oip$k) - v(oin$k)
  let dq = v(oqp$k) - v(oqn$k)
  meas tran ti when di=0 rise=1 td=5.5n
  meas tran tn when di=0 rise=2 td=5.5n
  meas tran tq when dq=0 rise=1 td=$&ti
  let per$k = tn - ti
  let e$k = (tq - ti - per$k / 4) * 1e12
end
let err_ps = e0
foreach k 1 2 3
  if abs(e$k) > abs(err_ps)
    let err_ps = e$k
  end
end
let test_a = e4
foreach k 5 6 7
  if abs(e$k) > abs(test_a)
    let test_a = e$k
  end
end
let test_b = e8
foreach k 9 10 11
  if abs(e$k) > abs(test_b)
    let test_b = e$k
  end
end

*---- checks -------------------------------------------------------------------
let selftest_ok = 1
if abs(test_a + 1.3) > 0.02
  echo "error: spacing measurement gave $&test_a ps on a known -1.3 ps"
  let selftest_ok = 0
end
if abs(test_b - 1.3) > 0.02
  echo "error: spacing measurement gave $&test_b ps on a known +1.3 ps"
  let selftest_ok = 0
end
if swing_mv < 100
  echo "error: lane swing $&swing_mv mV: the chain is not dividing, no spacing reported"
  let selftest_ok = 0
end
foreach k 0 1 2 3
  let ratio = per$k * core_b_ghz * 1e9 / 2
  if abs(ratio - 1) > 0.01
    echo "error: lane $k runs $&ratio times half core B's frequency: the chain is not dividing by 2"
    let selftest_ok = 0
  end
end
if selftest_ok > 0.5
  let lane0_ps = e0
  let lane1_ps = e1
  let lane2_ps = e2
  let lane3_ps = e3
  print lane0_ps lane1_ps lane2_ps lane3_ps
  print err_ps
end

*---- smallest slope at the lane buffer gates ----------------------------------
let slope_mvps = 1e12
foreach b i0 i1 i2 i3 q0 q1 q2 q3
  let dg = v(x{$b}.gp) - v(x{$b}.gn)
  let sg = deriv(dg)
  meas tran sr find sg when dg=0 rise=1 td=5.5n
  meas tran sf find sg when dg=0 fall=1 td=5.5n
  if abs(sr) < slope_mvps
    let slope_mvps = abs(sr)
  end
  if abs(sf) < slope_mvps
    let slope_mvps = abs(sf)
  end
end
let slope_mvps = slope_mvps * 1e-9
print slope_mvps

*---- power over the window ----------------------------------------------------
* The bias supply feeds the whole bias block, the oscillator's and detector's legs too.
meas tran idiv avg i(vdiv) from=5.5n to=6.5n
meas tran ipre avg i(vpre) from=5.5n to=6.5n
meas tran ilan avg i(vlan) from=5.5n to=6.5n
meas tran ibia avg i(vbia) from=5.5n to=6.5n
let p_div_mw = -idiv * vddv * 1e3
let p_pre_mw = -ipre * vddv * 1e3
let p_lane_mw = -ilan * vddv * 1e3
let p_bias_mw = -ibia * vddv * 1e3
let power_mw = -(idiv + ipre + ilan + ibia) * vddv * 1e3
print p_div_mw p_pre_mw p_lane_mw p_bias_mw power_mw

*---- standby, every enable low ------------------------------------------------
* The chain's own supplies; the bias core stays on in standby and is not the chain's.
alter ven dc = 0
op
let standby_uw = -(i(vdiv) + i(vpre) + i(vlan)) * vddv * 1e6
print standby_uw
rusage totiter trantime
.endc
.end
