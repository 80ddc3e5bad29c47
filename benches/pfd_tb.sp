SUMLOC pfd_tb
*-------------------------------------------------------------------------------
* pfd_tb.sp   PFD and dead-zone pump charge against skew
*-------------------------------------------------------------------------------
.include {ROOT}/ip/pfd.sp
.include {ROOT}/ip/dz_pump.sp
.include sg13g2_stdcell.spice

.param iib = 10u

*---- supplies and controls ----------------------------------------------------
Vddp  vddp  0   {vdd}
Vddz  vddz  0   {vdd}
Vdrv  vdrv  0   {vdd}
Ven   en    0   pwl(0 0 0.3n 0 0.35n {vdd})   ; both flip-flops start in reset
Venz  enz   0   {vdd}
Iib   vddz  ib  {iib}                          ; the bias block's ib_fll leg

*---- reference and divider edges ----------------------------------------------
* Edges at 1.5 ns + k 4 ns through real kit drivers. The control loop moves the div edge.
Vrs  rs   0  pulse(0 {vdd} 1.5n 50p 50p 1.95n 4n)
Vds  ds   0  pulse({vdd} 0 1.5n 50p 50p 1.95n 4n)
XBR  ref  rs  vdrv  0  sg13g2_buf_1
XBD  div  ds  vdrv  0  sg13g2_inv_1
CWD  div  0  10f                                    ; wire of d32 to the PFD

*---- known 100 fC for the charge read -----------------------------------------
Iqr  qr  0  pulse(0 1m 2n 10p 10p 90p 4n)
Vqr  qr  0  0.6

*---- PFD, pump and filter node ------------------------------------------------
XP     ref  div  up   dn   en  vddp  0  pfd
XZ     up   dn   out  enz  ib  vddz  0  dz_pump
* out is held at 0.6 V. Vstep moves it to the window ends in the compliance and leakage runs.
Vout   out  om  0.6
Vstep  om   0   pwl(0 0 10n 0)

.control
set num_threads=1
op
let vddv = v(vddp)
set vdds = "$&vddv"
setplot const
let vdd = $vdds
let vh = vdd/2

* five fixed skews; power is taken at skew 0
let p_pfd_idle_uw = 0
let p_dz_idle_uw = 0
* compose reads a leading minus as a subtraction, so the skews are written shifted by +300.
compose fx values 300 450 600 150 0
let fixed = fx - 300
let qf = vector(5)
let sf = vector(5)
let k = 0
while k < 5
  let td = 1.5e-9 + fixed[k]*1e-12
  set tds = "$&td"
  alter @vds[pulse] = [ $vdds 0 $tds 50p 50p 1.95n 4n ]
  tran 5p 5.2n 0
  meas tran qq integ i(vout) from=1.1n to=5.1n
  meas tran tr when v(ref)=$&const.vh rise=1
  meas tran tdv when v(div)=$&const.vh rise=1
  meas tran ip avg i(vddp) from=1.1n to=5.1n
  meas tran iz avg i(vddz) from=1.1n to=5.1n
  meas tran qr integ i(vqr) from=1.1n to=5.1n
  let skm = (tdv - tr)*1e12
  set qs = "$&qq"
  set sks = "$&skm"
  set ips = "$&ip"
  set izs = "$&iz"
  set qrs = "$&qr"
  setplot const
  let qf[k] = $qs
  let qf[k] = qf[k]*1e15
  let sf[k] = $sks
  if k = 0
    let qrv = $qrs
    let qref_fc = -qrv*1e15
    if abs(qref_fc - 100) > 1
      echo "ERROR: charge measurement off its known answer (100 fC)"
    end
    let ipv = $ips
    let izv = $izs
    let p_pfd_idle_uw = -ipv*vdd*1e6
    let p_dz_idle_uw = -izv*vdd*1e6
  end
  let k = k + 1
end
let skew0_ps = sf[0]

* a 300 ps source step must move the pin skew by 300 ps
let dsk = sf[2] - sf[0]
if abs(dsk - 300) > 2
  echo "ERROR: pin skew does not follow the source skew"
end
let q_0_fc = qf[0]
let q_p150_fc = qf[1]
let q_p300_fc = qf[2]
let q_m150_fc = qf[3]
let q_m300_fc = qf[4]
let gain_up_ma = (qf[2] - qf[1])/(sf[2] - sf[1])
let gain_dn_ma = (qf[4] - qf[3])/(sf[4] - sf[3])
print qref_fc skew0_ps q_m300_fc q_m150_fc q_0_fc q_p150_fc q_p300_fc gain_up_ma gain_dn_ma

* dead-zone edges by bisection over 0-300 ps, 9 steps to 0.6 ps (charge assumed monotonic in skew)
compose sd values 2 0
let sides = sd - 1
let dz = vector(2)
let j = 0
while j < 2
  let sgn = sides[j]
  let lo = 0
  let hi = 300
  let slo = sf[0]
  let shi = sf[2]
  if sgn < 0
    let shi = sf[4]
  end
  let it = 0
  while it < 9
    let mid = (lo + hi)/2
    let td = 1.5e-9 + sgn*mid*1e-12
    set tds = "$&td"
    alter @vds[pulse] = [ $vdds 0 $tds 50p 50p 1.95n 4n ]
    tran 5p 5.2n 0
    meas tran qq integ i(vout) from=1.1n to=5.1n
    meas tran tr when v(ref)=$&const.vh rise=1
    meas tran tdv when v(div)=$&const.vh rise=1
    let skm = (tdv - tr)*1e12
    set qs = "$&qq"
    set sks = "$&skm"
    setplot const
    let qm = $qs
    let qm = qm*1e15*sgn
    if qm > 5
      let hi = mid
      let shi = $sks
    else
      let lo = mid
      let slo = $sks
    end
    let it = it + 1
  end
  let dz[j] = (slo + shi)/2
  let j = j + 1
end
let dz_up_ps = dz[0]
let dz_dn_ps = dz[1]
print dz_up_ps dz_dn_ps p_pfd_idle_uw p_dz_idle_uw
if gain_up_ma <= 0
  echo "ERROR: UP charge does not rise with skew"
end
if gain_dn_ma <= 0
  echo "ERROR: DN charge does not grow with negative skew"
end
if q_p300_fc <= 5
  echo "ERROR: no UP charge at +300 ps"
end
if q_m300_fc >= -5
  echo "ERROR: no DN charge at -300 ps"
end

* compliance at out = 0.25 V and 0.95 V, gain scaled by the charge ratio
compose vx values 0.25 0.95
let qe = vector(4)
let j = 0
while j < 2
  let dv = vx[j] - 0.6
  set dvs = "$&dv"
  alter @vstep[pwl] = [ 0 $dvs 10n $dvs ]
  let ii = 0
  while ii < 2
    let td = 1.5e-9 + 300e-12
    if ii = 1
      let td = 1.5e-9 - 300e-12
    end
    set tds = "$&td"
    alter @vds[pulse] = [ $vdds 0 $tds 50p 50p 1.95n 4n ]
    tran 5p 5.2n 0
    meas tran qq integ i(vout) from=1.1n to=5.1n
    set qs = "$&qq"
    setplot const
    let qe[2*j + ii] = $qs
    let qe[2*j + ii] = qe[2*j + ii]*1e15
    let ii = ii + 1
  end
  let j = j + 1
end
alter @vstep[pwl] = [ 0 0 10n 0 ]
let q_p300_at025_fc = qe[0]
let q_m300_at025_fc = qe[1]
let q_p300_at095_fc = qe[2]
let q_m300_at095_fc = qe[3]
let i_up_025_ma = gain_up_ma*q_p300_at025_fc/q_p300_fc
let i_up_095_ma = gain_up_ma*q_p300_at095_fc/q_p300_fc
let i_dn_025_ma = gain_dn_ma*q_m300_at025_fc/q_m300_fc
let i_dn_095_ma = gain_dn_ma*q_m300_at095_fc/q_m300_fc
print q_p300_at025_fc q_m300_at025_fc q_p300_at095_fc q_m300_at095_fc
print i_up_025_ma i_up_095_ma i_dn_025_ma i_dn_095_ma

* dz_pump disabled
alter venz dc = 0
let td = 1.5e-9 + 300e-12
set tds = "$&td"
alter @vds[pulse] = [ $vdds 0 $tds 50p 50p 1.95n 4n ]
tran 5p 5.2n 0
meas tran qoff integ i(vout) from=1.1n to=5.1n
set qos = "$&qoff"
setplot const
let qoffv = $qos
let q_off_fc = qoffv*1e15
print q_off_fc

* leakage into out at both window ends, en low
alter @vstep[pwl] = [ 0 0 0.5n -0.35 4.5n -0.35 5n 0.35 9n 0.35 ]
tran 20p 9n 0
meas tran il1 avg i(vout) from=4n to=4.5n
meas tran il2 avg i(vout) from=8.5n to=9n
set l1s = "$&il1"
set l2s = "$&il2"
setplot const
let l1 = $l1s
let l2 = $l2s
let l1 = abs(l1)
let l2 = abs(l2)
let leak_off_na = l1*1e9
if l2 > l1
  let leak_off_na = l2*1e9
end
print leak_off_na
.endc
.end
