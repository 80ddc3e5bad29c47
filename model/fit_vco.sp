*-------------------------------------------------------------------------------
* fit_vco.sp   dual-core oscillator with its loads, swept in band and vtune
*-------------------------------------------------------------------------------
* model/fits.py puts the corner's header and the leaf cells after the title and
* fills each field in braces.

.include {ROOT}/ip/vco.sp

*---- supply, enables, bias legs at the bias block's own currents ---------------
Vdd    vdd  0  {vdd}
Von    on   0  {vdd}
Vtune  vtune 0 PWL({vtune_pwl})
Vb0    b0   0  {b0}
Vb1    b1   0  {b1}
Vb2    b2   0  {b2}
Vb3    b3   0  {b3}
Vb4    b4   0  {b4}

Iva    vdd  ib_vcoa {iflat}
Ivb    vdd  ib_vcob {iflat}
Isd    vdd  ib_sspd {iflat}
Idv    vdd  ib_div  {ileg}
Iqd    vdd  ib_quad {ileg}

*---- oscillator -----------------------------------------------------------------
XV pa na pb nb vtune b0 b1 b2 b3 b4 on ib_vcoa ib_vcob vdd 0 vco

*---- core A: detector buffer (tracking) and the first divider stage -------------
Vref   refs  0  0
Rref   refs  ref_s 100
XS pa na ref_s hp hn pulse on ib_sspd vdd 0 sspd
Chp    hp    0  9f
Chn    hn    0  9f
Cpl    pulse 0  10f
XD pa na dop don dck on ib_div vdd 0 div_cml
XT1 dck dq1 dq1b 0 vdd 0 div_tspc
Cdq    dq1   0  5f

*---- core B: quadrature divider into the pre-buffers' inputs ---------------------
XQ pb nb qip qin qqp qqn on ib_quad vdd 0 quad_div
Cqip   qip   0  {c_prebuf}
Cqin   qin   0  {c_prebuf}
Cqqp   qqp   0  {c_prebuf}
Cqqn   qqn   0  {c_prebuf}

*---- start: integrators preset, a differential kick into each tank ---------------
* Each band is a run of its own from the kick: a band changed on the run moves the
* amplitude loop for several nanoseconds.
Ika    na pa PULSE(0 {kick} 10p 5p 5p 20p 1)
Ikb    nb pb PULSE(0 {kick} 10p 5p 5p 20p 1)
.ic v(xv.xa.c)={c0} v(xv.xb.c)={c0}

.control
set num_threads=1
option method=trap
tran {tstep} {tstop} 0 {tstep}
set wr_singlescale
set wr_vecnames
let vd = v(pa) - v(na)
wrdata {RUN}/vco_sweep.txt vd v(vtune)
.endc
.end
