SUMLOC quad_div_tb
*-------------------------------------------------------------------------------
* quad_div_tb.sp   I/Q spacing of the drawn divider
*-------------------------------------------------------------------------------
.include $ROOT/ip/bias.sp
.include $ROOT/ip/coil.sp
.include $ROOT/ip/vco_core.sp
.include $ROOT/ip/sspd.sp
.include $ROOT/ip/div_cml.sp
.include $ROOT/ip/pre_buf.sp
.include $ROOT/ip/vco.sp

.param fin=8e9

*---- band and start by corner -------------------------------------------------
* The band nearest 8 GHz at vtune 0.6 V (the lock bench's preset band), picked by the
* corner's coil Q. The amplitude-loop integrators start at their settled value in the
* oscillator bench with these loads, and a 25 ps kick a tank sets the swing going.
.param band  = {coil_q < 10.5 ? 9 : (coil_q < 11.5 ? 13 : 19)}
.param cint  = {(coil_q < 10.5 ? 0.809 : (coil_q < 11.5 ? 0.755 : 0.696)) + 0.0028 * band}
.param kick  = {3.7e-3 + 14e-3 * (vdd - 1.2)}

*---- supplies -----------------------------------------------------------------
vosc  vdd_osc  0  {vdd}
vdiv  vdd_div  0  {vdd}
vpre  vdd_pre  0  {vdd}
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
+      ib_c0i  ib_c0q  ib_c1i  ib_c1q  ib_c2i  ib_c2q  ib_c3i  ib_c3q  vdd_ib  0  bias

* legs of blocks outside the bench, each into a receiving diode
xdpump  ib_pump  ib_pump  0  0  sg13_lv_nmos  w=2u  l=1u  ng=1
xdfll   ib_fll   ib_fll   0  0  sg13_lv_nmos  w=2u  l=1u  ng=1
xdlpf   ib_lpf   ib_lpf   0  0  sg13_lv_nmos  w=4u  l=2u  ng=1
xdc0i   ib_c0i   ib_c0i   0  0  sg13_lv_nmos  w=2u  l=1u  ng=1
xdc0q   ib_c0q   ib_c0q   0  0  sg13_lv_nmos  w=2u  l=1u  ng=1
xdc1i   ib_c1i   ib_c1i   0  0  sg13_lv_nmos  w=2u  l=1u  ng=1
xdc1q   ib_c1q   ib_c1q   0  0  sg13_lv_nmos  w=2u  l=1u  ng=1
xdc2i   ib_c2i   ib_c2i   0  0  sg13_lv_nmos  w=2u  l=1u  ng=1
xdc2q   ib_c2q   ib_c2q   0  0  sg13_lv_nmos  w=2u  l=1u  ng=1
xdc3i   ib_c3i   ib_c3i   0  0  sg13_lv_nmos  w=2u  l=1u  ng=1
xdc3q   ib_c3q   ib_c3q   0  0  sg13_lv_nmos  w=2u  l=1u  ng=1

*---- oscillator ---------------------------------------------------------------
* Core A carries the detector buffer and the /2, core B drives the divider directly.
xvco  pa  na  pb  nb  vtune  b0  b1  b2  b3  b4  en  ib_va  ib_vb  vdd_osc  0  vco
xsa   pa  na  ref_s  hpa  hna  pla  en  ib_s  vdd_osc  0  sspd
xda   pa  na  opa  ona  cka  en  ib_d  vdd_osc  0  div_cml
cka   cka  0  5f

ika  na  pa  pulse(0 {kick} 10p 5p 5p 20p 1)
ikb  nb  pb  pulse(0 {kick} 10p 5p 5p 20p 1)
.ic v(xvco.xa.c)={cint} v(xvco.xb.c)={cint} v(opa)=0.8 v(ona)={vdd}

*---- divider and its two pre_buf loads ----------------------------------------
xdiv  pb    nb    oip0  oin0  oqp0  oqn0  en  ib_qd  vdd_div  0  quad_div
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

* KLU with gmin stepping to the operating point, as in the oscillator bench
.options method=trap klu noopiter

.control
set num_threads=1

* 100 steps a VCO cycle, which reads err_ps within 1 fs of half the step. The window is
* 5.5-6.5 ns, where the quad bench's lane 0 has settled to within 0.01 ps from the same
* start of the oscillator.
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

*---- divider swing, peak differential of the smaller phase --------------------
let di = v(oip0) - v(oin0)
let dq = v(oqp0) - v(oqn0)
meas tran ihi max di from=5.5n to=6.5n
meas tran ilo min di from=5.5n to=6.5n
meas tran qhi max dq from=5.5n to=6.5n
meas tran qlo min dq from=5.5n to=6.5n
let swing_mv = (ihi - ilo) / 2 * 1e3
let swq = (qhi - qlo) / 2 * 1e3
if swq < swing_mv
  let swing_mv = swq
end
print swing_mv

*---- spacing error, rising and falling, two output periods each ---------------
* Each pair's quarter period comes from its own I crossings, since the oscillator sets
* the divider's frequency and the planted pairs run at 8 GHz.
foreach k 0 4 5 6 7 8 9 10 11 12 13
  let di = v(oip$k) - v(oin$k)
  let dq = v(oqp$k) - v(oqn$k)
  meas tran t1 when di=0 rise=1 td=5.5n
  meas tran t2 when dq=0 rise=1 td=$&t1
  meas tran t3 when di=0 rise=2 td=5.5n
  meas tran t4 when dq=0 rise=1 td=$&t3
  meas tran t5 when di=0 fall=1 td=5.5n
  meas tran t6 when dq=0 fall=1 td=$&t5
  meas tran t7 when di=0 fall=2 td=5.5n
  meas tran t8 when dq=0 fall=1 td=$&t7
  let per$k = t3 - t1
  let perf = t7 - t5
  let r1 = (t2 - t1 - per$k / 4) * 1e12
  let r2 = (t4 - t3 - per$k / 4) * 1e12
  let f1 = (t6 - t5 - perf / 4) * 1e12
  let f2 = (t8 - t7 - perf / 4) * 1e12
  let e$k = r1
  foreach s r2 f1 f2
    if abs($s) > abs(e$k)
      let e$k = $s
    end
  end
end

*---- checks -------------------------------------------------------------------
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
let ratio = per0 * core_b_ghz * 1e9 / 2
if abs(ratio - 1) > 0.01
  echo "error: the divider runs $&ratio times half core B's frequency: it is not dividing by 2"
  let selftest_ok = 0
end
if selftest_ok > 0.5
  let err_ps = e0
  print err_ps
end
rusage totiter trantime
.endc
.end
