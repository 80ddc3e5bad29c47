* SUMLOC vco_start: the dual-core oscillator waking from standby, until amplitude and
* frequency settle
*
* Run: python3 benches/vco_start.py --corner tt   (runs this deck, then measures it)
* The corner header (models, temperature, {vdd}, {coil_q}) is added by spicerun.py.
*
* Standby as the logic leaves it: en low (gates and the amplitude loop's integrator at vss,
* no current), band code held, vtune held at {vt} by the filter (a bench source here). At
* 2 ns en rises with a 50 ps edge. A noiseless simulation of a balanced pair would sit on
* its balanced point for ever, so a 1 uA, 20 ps differential current (20 aC, the size of
* the tank's thermal charge noise) into each tank at the edge stands for the noise that
* starts a real oscillator. No other start aid: the integrators start from vss.
* Loads: 30 fF on each tank side for the next stages' inputs, as in vco_tune.sp.

.include {ROOT}/ip/coil.sp
.include {ROOT}/ip/vco_core.sp
.include {ROOT}/ip/vco.sp

.param band={band}
.param vt={vt}
.param d0={band-2*floor(band/2)}
.param d1={floor(band/2)-2*floor(band/4)}
.param d2={floor(band/4)-2*floor(band/8)}
.param d3={floor(band/8)-2*floor(band/16)}
.param d4={floor(band/16)-2*floor(band/32)}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vtune vtune vss {vt}
Ven en vss pulse(0 {vdd} 2n 50p 50p 1 2)
Vb0 b0 vss {vdd*d0}
Vb1 b1 vss {vdd*d1}
Vb2 b2 vss {vdd*d2}
Vb3 b3 vss {vdd*d3}
Vb4 b4 vss {vdd*d4}
IIBA vdd ib_a 10u
IIBB vdd ib_b 10u
XVCO pa na pb nb vtune b0 b1 b2 b3 b4 en ib_a ib_b vdd vss vco
CLPA pa vss 30f
CLNA na vss 30f
CLPB pb vss 30f
CLNB nb vss 30f
IKA na pa pulse(0 1u 2n 5p 5p 20p 1)
IKB nb pb pulse(0 1u 2n 5p 5p 20p 1)

.control
set num_threads=1
tran 2.5p {tstop} 0 2.5p
set wr_singlescale
set wr_vecnames
let vda = v(pa) - v(na)
let vdb = v(pb) - v(nb)
wrdata {RUN}/start.txt vda vdb v(xvco.xa.c) i(vdd)
.endc
.end
