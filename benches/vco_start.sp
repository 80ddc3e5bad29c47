*-------------------------------------------------------------------------------
* vco_start.sp   dual-core oscillator waking from standby
*-------------------------------------------------------------------------------
* Run through benches/vco_start.py, which adds the corner's header and the stress lines.

.include {ROOT}/ip/coil.sp
.include {ROOT}/ip/vco_core.sp
.include {ROOT}/ip/vco.sp

.param band={band}
.param vt={vt}

*---- supplies and controls ----------------------------------------------------
Vdd    vdd    0    {vdd}
Vss    vss    0    0
Vtune  vtune  vss  {vt}
Ven    en     vss  pulse(0 {vdd} 2n 50p 50p 1 2)
Vb0    b0     vss  {vdd*(floor(band/1)-2*floor(band/2))}
Vb1    b1     vss  {vdd*(floor(band/2)-2*floor(band/4))}
Vb2    b2     vss  {vdd*(floor(band/4)-2*floor(band/8))}
Vb3    b3     vss  {vdd*(floor(band/8)-2*floor(band/16))}
Vb4    b4     vss  {vdd*(floor(band/16)-2*floor(band/32))}
IIBA   vdd    ib_a  pulse(0 10u 2n 50p 50p 1 2)
IIBB   vdd    ib_b  pulse(0 10u 2n 50p 50p 1 2)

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

*---- start seed ---------------------------------------------------------------
* A balanced noiseless pair would stay at rest, so 20 aC into each tank at the enable
* edge stands for the thermal charge that starts a real oscillator.
IKA    na     pa   pulse(0 1u 2n 5p 5p 20p 1)
IKB    nb     pb   pulse(0 1u 2n 5p 5p 20p 1)

.control
set num_threads=1
tran 2.5p {tstop} 0 2.5p
set wr_singlescale
set wr_vecnames
let vda = v(pa) - v(na)
let vdb = v(pb) - v(nb)
wrdata {RUN}/start.txt vda vdb v(xvco.xa.c) i(vdd)
{STRESS}
.endc
.end
