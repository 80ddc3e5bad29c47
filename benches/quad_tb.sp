SUMLOC quad_tb
*-------------------------------------------------------------------------------
* quad_tb.sp   quadrature spacing, swing, slope and power
*-------------------------------------------------------------------------------
.include $ROOT/ip/quad_div.sp
.include $ROOT/ip/pre_buf.sp
.include $ROOT/ip/clk_buf.sp

.param fin=8e9
.csparam tout={2/fin}
.csparam vddv={vdd}

*---- supplies, one a block group ----------------------------------------------
vdiv  vdd_div  0  {vdd}
vpre  vdd_pre  0  {vdd}
vlan  vdd_lan  0  {vdd}
vbia  vdd_ib   0  {vdd}
ven   en       0  {vdd}

*---- 10 uA bias legs ----------------------------------------------------------
iqd  vdd_ib  ib_qd  10u
ipi  vdd_ib  ib_pi  10u
ipq  vdd_ib  ib_pq  10u
ii0  vdd_ib  ib_i0  10u
ii1  vdd_ib  ib_i1  10u
ii2  vdd_ib  ib_i2  10u
ii3  vdd_ib  ib_i3  10u
iq0  vdd_ib  ib_q0  10u
iq1  vdd_ib  ib_q1  10u
iq2  vdd_ib  ib_q2  10u
iq3  vdd_ib  ib_q3  10u

*---- tank-like source ---------------------------------------------------------
* Core B's differential peak near 8 GHz at the corner (vco bench: 0.585 V at tt, 0.52 V
* at ss, 0.665 V at ff), picked by the corner's coil Q, through each side's share of the
* two coupled tanks at resonance, 2 pi f L Q / 4 with the coil's 2 nH. In the tank the
* divider's 30 fF only retunes, so the source is raised by the divider it forms with the
* resistor and the input keeps the tank's own amplitude.
.param amp   = {coil_q < 10.5 ? 0.52 : (coil_q < 11.5 ? 0.585 : 0.665)}
.param rtank = {25.13 * coil_q}                                    ; 2 pi 8 GHz 2 nH / 4, times Q
.param vsrc  = {amp / 2 * sqrt(1 + (5.027e10 * rtank * 30e-15) ** 2)}
.csparam rsrc={rtank}
vsp  tp  0  sin({vdd} {vsrc} {fin})   ac  1  0
vsn  tn  0  sin({vdd} {-vsrc} {fin})  ac  1  180
rsp  tp  ckp  {rtank}
rsn  tn  ckn  {rtank}

*---- clock distribution -------------------------------------------------------
xdiv  ckp  ckn  i_p  i_n  q_p  q_n  en  ib_qd  vdd_div  0  quad_div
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

.control
set num_threads=1

* quad_div input capacitance at the balanced point
op
ac lin 1 8e9 8e9
let yp = (v(tp) - v(ckp)) / rsrc / v(ckp)
let yn = (v(tn) - v(ckn)) / rsrc / v(ckn)
let cin_p_ff = real(imag(yp) / (2 * pi * frequency) * 1e15)
let cin_n_ff = real(imag(yn) / (2 * pi * frequency) * 1e15)
print cin_p_ff cin_n_ff

* 200 steps an output cycle, 100 a VCO cycle: five mismatch samples read the same
* err_ps within 0.01 ps at half this step. The start's imbalance leaves the coupling
* capacitors a transient of 0.85 ns, about 0.1 ps at 2 ns and 0.03 ps at 3 ns, the same
* in every sample, so the window is judged at 3-4 ns to keep the thirty samples short.
tran 0.5p 4n 0 1.25p

* smallest lane swing, peak differential
let swing_mv = 1e6
foreach k 0 1 2 3
  let di = v(oip$k) - v(oin$k)
  let dq = v(oqp$k) - v(oqn$k)
  meas tran ihi max di from=3n to=4n
  meas tran ilo min di from=3n to=4n
  meas tran qhi max dq from=3n to=4n
  meas tran qlo min dq from=3n to=4n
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

* spacing error, lanes 0-3 and known answers 4-11
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  let di = v(oip$k) - v(oin$k)
  let dq = v(oqp$k) - v(oqn$k)
  meas tran ti when di=0 rise=1 td=3n
  meas tran tq when dq=0 rise=1 td=$&ti
  let e$k = (tq - ti - tout / 4) * 1e12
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
if selftest_ok > 0.5
  let lane0_ps = e0
  let lane1_ps = e1
  let lane2_ps = e2
  let lane3_ps = e3
  print lane0_ps lane1_ps lane2_ps lane3_ps
  print err_ps
end

* smallest slope at the lane buffer gates, behind their coupling capacitors
let slope_mvps = 1e12
foreach b i0 i1 i2 i3 q0 q1 q2 q3
  let dg = v(x{$b}.gp) - v(x{$b}.gn)
  let sg = deriv(dg)
  meas tran sr find sg when dg=0 rise=1 td=3n
  meas tran sf find sg when dg=0 fall=1 td=3n
  if abs(sr) < slope_mvps
    let slope_mvps = abs(sr)
  end
  if abs(sf) < slope_mvps
    let slope_mvps = abs(sf)
  end
end
let slope_mvps = slope_mvps * 1e-9
print slope_mvps

* power over four output periods
meas tran idiv avg i(vdiv) from=3n to=4n
meas tran ipre avg i(vpre) from=3n to=4n
meas tran ilan avg i(vlan) from=3n to=4n
meas tran ibia avg i(vbia) from=3n to=4n
let p_div_mw = -idiv * vddv * 1e3
let p_pre_mw = -ipre * vddv * 1e3
let p_lane_mw = -ilan * vddv * 1e3
let power_mw = -(idiv + ipre + ilan + ibia) * vddv * 1e3
print p_div_mw p_pre_mw p_lane_mw power_mw

* standby, en low and the legs off
alter ven dc = 0
foreach s iqd ipi ipq ii0 ii1 ii2 ii3 iq0 iq1 iq2 iq3
  alter $s dc = 0
end
op
let standby_uw = -(i(vdiv) + i(vpre) + i(vlan) + i(vbia)) * vddv * 1e6
print standby_uw
.endc
.end
