SUMLOC quad_div_tb
*-------------------------------------------------------------------------------
* quad_div_tb.sp   I/Q spacing of the drawn divider
*-------------------------------------------------------------------------------
.include $ROOT/ip/pre_buf.sp

.param fin=8e9
.csparam tout={2/fin}

*---- supplies -----------------------------------------------------------------
vdiv  vdd_div  0  {vdd}
vpre  vdd_pre  0  {vdd}
ven   en       0  {vdd}
iqd   vdd_div  ib_qd  10u
ipi   vdd_pre  ib_pi  10u
ipq   vdd_pre  ib_pq  10u

*---- tank-like source ---------------------------------------------------------
* Core B's differential peak near 8 GHz at the corner (0.585 V at tt, 0.52 V at ss,
* 0.665 V at ff), picked by the corner's coil Q, through each side's share of the two
* coupled tanks at resonance (2 pi f L Q / 4), as the quad bench drives it. The source is
* raised by the divider it forms with the input's 30 fF, so the input keeps the tank's
* own amplitude.
.param amp   = {coil_q < 10.5 ? 0.52 : (coil_q < 11.5 ? 0.585 : 0.665)}
.param rtank = {25.13 * coil_q}
.param vsrc  = {amp / 2 * sqrt(1 + (5.027e10 * rtank * 30e-15) ** 2)}
vsp  tp  0  sin({vdd} {vsrc} {fin})
vsn  tn  0  sin({vdd} {-vsrc} {fin})
rsp  tp  ckp  {rtank}
rsn  tn  ckn  {rtank}

*---- divider and its two pre_buf loads ----------------------------------------
xdiv  ckp  ckn  oip0  oin0  oqp0  oqn0  en  ib_qd  vdd_div  0  quad_div
xpi   oip0  oin0  pi_p  pi_n  en  ib_pi  vdd_pre  0  pre_buf
xpq   oqp0  oqn0  pq_p  pq_n  en  ib_pq  vdd_pre  0  pre_buf

* four clk_buf inputs on each pre_buf output, 45 fF each
cpip  pi_p  0  180f
cpin  pi_n  0  180f
cpqp  pq_p  0  180f
cpqn  pq_n  0  180f

* A symmetric ring stays at its balanced point in a noiseless run, and from a one-sided
* kick it takes nanoseconds to divide at ss, so the run starts from the running state
* (latch outputs as at a rising clock crossing in a tt run). The outputs start level, so
* the pre_buf coupling capacitors start with equal charge and add no offset that decays
* through the measurement.
.ic v(xdiv.mi_p)={vdd-0.07} v(xdiv.mi_n)={vdd-0.35} v(xdiv.mq_p)={vdd-0.12} v(xdiv.mq_n)={vdd-0.32}
.ic v(oip0)={vdd-0.23} v(oin0)={vdd-0.23} v(oqp0)={vdd-0.23} v(oqn0)={vdd-0.23}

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
* pair 12: +0.3 ps rising, -0.9 ps falling; pair 13: -0.9 ps rising, +0.3 ps falling
vti12p  oip12  0  pulse(-0.3 0.3 1n 40p 40p {1/fin-40p} {2/fin})
vti12n  oin12  0  pulse(0.3 -0.3 1n 40p 40p {1/fin-40p} {2/fin})
vtq12p  oqp12  0  pulse(-0.3 0.3 {1n+0.5/fin+0.3p} 40p 40p {1/fin-40p-1.2p} {2/fin})
vtq12n  oqn12  0  pulse(0.3 -0.3 {1n+0.5/fin+0.3p} 40p 40p {1/fin-40p-1.2p} {2/fin})
vti13p  oip13  0  pulse(-0.3 0.3 1n 40p 40p {1/fin-40p} {2/fin})
vti13n  oin13  0  pulse(0.3 -0.3 1n 40p 40p {1/fin-40p} {2/fin})
vtq13p  oqp13  0  pulse(-0.3 0.3 {1n+0.5/fin-0.9p} 40p 40p {1/fin-40p+1.2p} {2/fin})
vtq13n  oqn13  0  pulse(0.3 -0.3 {1n+0.5/fin-0.9p} 40p 40p {1/fin-40p+1.2p} {2/fin})

.control
set num_threads=1

* 200 steps a VCO cycle, judged over 2-3 ns
tran 0.5p 3n 0 0.625p

* divider swing, peak differential of the smaller phase
let di = v(oip0) - v(oin0)
let dq = v(oqp0) - v(oqn0)
meas tran ihi max di from=2n to=3n
meas tran ilo min di from=2n to=3n
meas tran qhi max dq from=2n to=3n
meas tran qlo min dq from=2n to=3n
let swing_mv = (ihi - ilo) / 2 * 1e3
let swq = (qhi - qlo) / 2 * 1e3
if swq < swing_mv
  let swing_mv = swq
end
print swing_mv

* spacing error: I to Q on rising and on falling crossings, two output periods each
foreach k 0 4 5 6 7 8 9 10 11 12 13
  let di = v(oip$k) - v(oin$k)
  let dq = v(oqp$k) - v(oqn$k)
  meas tran t1 when di=0 rise=1 td=2n
  meas tran t2 when dq=0 rise=1 td=$&t1
  meas tran t3 when di=0 rise=2 td=2n
  meas tran t4 when dq=0 rise=1 td=$&t3
  meas tran t5 when di=0 fall=1 td=2n
  meas tran t6 when dq=0 fall=1 td=$&t5
  meas tran t7 when di=0 fall=2 td=2n
  meas tran t8 when dq=0 fall=1 td=$&t7
  let r1 = (t2 - t1 - tout / 4) * 1e12
  let r2 = (t4 - t3 - tout / 4) * 1e12
  let f1 = (t6 - t5 - tout / 4) * 1e12
  let f2 = (t8 - t7 - tout / 4) * 1e12
  let e$k = r1
  foreach s r2 f1 f2
    if abs($s) > abs(e$k)
      let e$k = $s
    end
  end
end

* worst of the known pairs, in both orders, and of rising against falling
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
if abs(e12 + 0.9) > 0.02
  echo "error: spacing measurement gave $&e12 ps on a known -0.9 ps falling"
  let selftest_ok = 0
end
if abs(e13 + 0.9) > 0.02
  echo "error: spacing measurement gave $&e13 ps on a known -0.9 ps rising"
  let selftest_ok = 0
end
if swing_mv < 50
  echo "error: divider swing $&swing_mv mV: it is not dividing, no spacing reported"
  let selftest_ok = 0
end
if selftest_ok > 0.5
  let err_ps = e0
  print err_ps
end
.endc
.end
