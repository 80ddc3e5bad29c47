*-------------------------------------------------------------------------------
* sspd_pump_tb.sp   pump charge per cycle against held input
*-------------------------------------------------------------------------------
* The held nodes are 50 fF fed through 100 kOhm, the pulse 0.46 ns wide through 100 Ohm,
* out a 0.6 V source for the filter; charge is integrated over the second cycle.

.include {ROOT}/ip/sspd_pump.sp
.param vcm=0.33
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iib vdd ib 10u
Vhp hps 0 {vcm}
Vhn hns 0 {vcm}
Rhp hps hp 100k
Rhn hns hn 100k
XCHP hp 0 cap_cmim w=5.7u l=5.7u
XCHN hn 0 cap_cmim w=5.7u l=5.7u
Vpul psrc 0 PULSE(0 {vdd} 1n 30p 30p 0.43n 4n)
Rpul psrc pulse 100
Cwp pulse 0 10f
XPU hp hn pulse en 0 out ib vdd 0 sspd_pump
Cwo out 0 20f
Vout out 0 0.6
.control
set num_threads=1
option method=trap
let vcm = 0.33
set vcm = "$&vcm"
set qlist = ( )
set vlist = ( )
foreach vd -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4
  let a = $vcm - $vd/2
  let b = $vcm + $vd/2
  alter vhp = $&a
  alter vhn = $&b
  tran 2p 8.9n 0 5p
  meas tran qk integ i(vout) from=4.9n to=8.9n
  let qk = qk*1e15
  set qlist = ( $qlist "($&qk)" )
  echo "point vd = $vd q_fc = $&qk"
  if $vd = 0
    wrdata {RUN}/zero.txt i(vout) v(pulse) v(xpu.ps1) v(xpu.ns1) v(xpu.p1) v(xpu.d2) v(hp) v(hn)
    let pw = -i(vdd)*v(vdd)
    meas tran pon avg pw from=4.9n to=8.9n
    let ponu = pon*1e6
    set ponu = "$&ponu"
    set q0 = "$&qk"
  end
end
* least squares over the central seven points (-0.3..0.3 V)
compose qs values $qlist
let xs = vector(7)*0.1 - 0.3
let ys = qs[1,7]
let n = 7
let sx = mean(xs)*n
let sy = mean(ys)*n
let sxx = mean(xs*xs)*n
let sxy = mean(xs*ys)*n
let slope = (n*sxy - sx*sy)/(n*sxx - sx*sx)
let icpt = (sy - slope*sx)/n
let dev = abs(ys - (icpt + slope*xs))
let lin = 100*maximum(dev)/abs(slope*0.3)
set slope = "$&slope"
set lin = "$&lin"
* slope over +-0.1 V at the compliance ends of out
foreach vo 0.25 0.95
  alter vout = $vo
  set qpair = ( )
  foreach vd -0.1 0.1
    let a = $vcm - $vd/2
    let b = $vcm + $vd/2
    alter vhp = $&a
    alter vhn = $&b
    tran 2p 8.9n 0 5p
    meas tran qk integ i(vout) from=4.9n to=8.9n
    let qk = qk*1e15
    set qpair = ( $qpair "($&qk)" )
  end
  compose qq values $qpair
  let rel = 100*(qq[1] - qq[0])/(0.2*$slope)
  echo "point vout = $vo slope_pct = $&rel"
  set rel_$vo = "$&rel"
end
* standby: en low, ib off, input at 0.3 V
alter vout = 0.6
alter ven = 0
alter iib = 0
let a = $vcm - 0.15
let b = $vcm + 0.15
alter vhp = $&a
alter vhn = $&b
tran 2p 8.9n 0 5p
meas tran qoff integ i(vout) from=4.9n to=8.9n
let pw = -i(vdd)*v(vdd)
meas tran poff avg pw from=4.9n to=8.9n
let poffu = poff*1e6
let qoffa = abs(qoff)*1e15
echo "qv_fc_per_v = $slope"
echo "q0_fc = $q0"
echo "lin_pct = $lin"
echo "qv_lo_pct = $rel_0.25"
echo "qv_hi_pct = $rel_0.95"
echo "p_on_uw = $ponu"
echo "p_off_uw = $&poffu"
echo "q_off_fc = $&qoffa"
.endc
.end
