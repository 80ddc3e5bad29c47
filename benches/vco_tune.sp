*-------------------------------------------------------------------------------
* vco_tune.sp   dual-core oscillator at one band and tuning voltage
*-------------------------------------------------------------------------------
* python3 benches/spicerun.py benches/vco_tune.sp --corner tt --dir runs/X --set band=13 --set vt=0.6
* A quick point with lumped loads. The vco bench (benches/vco.py) has the real blocks.

.include {ROOT}/ip/coil.sp
.include {ROOT}/ip/vco_core.sp
.include {ROOT}/ip/vco.sp

.param band={band}
.param vt={vt}
.param c0={0.755+0.0028*band+0.95*(1.2-vdd)}
.param ik={3.7m+14m*(vdd-1.2)}
.param tset=3n
.param iref=10u

*---- supplies and controls ----------------------------------------------------
Vdd    vdd    0    {vdd}
Vss    vss    0    0
Vtune  vtune  vss  {vt}
Ven    en     vss  {vdd}
Vb0    b0     vss  {vdd*(floor(band/1)-2*floor(band/2))}
Vb1    b1     vss  {vdd*(floor(band/2)-2*floor(band/4))}
Vb2    b2     vss  {vdd*(floor(band/4)-2*floor(band/8))}
Vb3    b3     vss  {vdd*(floor(band/8)-2*floor(band/16))}
Vb4    b4     vss  {vdd*(floor(band/16)-2*floor(band/32))}
IIBA   vdd    ib_a  {iref}
IIBB   vdd    ib_b  {iref}

XVCO   pa  na  pb  nb  vtune  b0  b1  b2  b3  b4  en  ib_a  ib_b  vdd  vss  vco

*---- loads --------------------------------------------------------------------
* First harmonic of each block's input a side at tt, band 13, vtune 0.6 V (yload run
* runs/yload/tt_drawn, drawn divider): detector buffer and /2 on core A, quadrature
* divider on core B. Core A's dummy is in vco.sp, and its loads' -18 uS is left out.
CLPA   pa     vss  38f
CLNA   na     vss  38f
CLPB   pb     vss  61f
CLNB   nb     vss  61f
RLPB   pb     vdd  6.0k
RLNB   nb     vdd  6.0k

*---- start --------------------------------------------------------------------
* The coil shorts each tank node to vdd at dc, so the tank is kicked instead of preset.
IKA    na     pa   PULSE(0 {ik} 10p 5p 5p 20p 1)
IKB    nb     pb   PULSE(0 {ik} 10p 5p 5p 20p 1)
.ic v(xvco.xa.c)={c0} v(xvco.xb.c)={c0}

.csparam tsetv={tset}
.csparam vddv={vdd}

.control
set num_threads=1
let tend = tsetv + 2n
tran 0.5p $&tend $&tsetv 1p

*---- figures ------------------------------------------------------------------
let vd = v(pa) - v(na)
let vdb = v(pb) - v(nb)
meas tran t1 when vd=0 rise=1
meas tran t13 when vd=0 rise=13
meas tran tb1 when vdb=0 rise=1
meas tran tb13 when vdb=0 rise=13
meas tran vmax max vd
meas tran vmin min vd
meas tran iavg avg i(vdd)
meas tran c_avg avg v(xvco.xa.c)
let f_ghz = 12/(t13 - t1)/1e9
let fb_ghz = 12/(tb13 - tb1)/1e9
let amp_v = (vmax - vmin)/2
let p_mw = -iavg*vddv*1e3
let c_a = c_avg
echo "f_ghz = $&f_ghz"
echo "fb_ghz = $&fb_ghz"
echo "amp_v = $&amp_v"
echo "p_mw = $&p_mw"
echo "c_a = $&c_a"
.endc
.end
