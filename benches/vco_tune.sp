* SUMLOC vco_tune: dual-core VCO at one band and tuning voltage, from a kicked start
*
* Run: python3 benches/spicerun.py benches/vco_tune.sp --corner tt --dir runs/vco/tune \
*        --set band=13 --set vt=0.67 [--set c0=0.79 --set ik=3.7m --set tset=3n]
* The corner header (models, temperature, {vdd}, {coil_q}) is added by spicerun.py.
*
* Start: the amplitude-loop integrators (xvco.xa.c, xvco.xb.c) are held at c0 for the
* operating point, and a 25 ps differential current pulse of ik into each tank kicks it to
* about its steady amplitude (the coil is a dc short to vdd, so the tank itself cannot be
* preset). Defaults, fitted to the steady values of this bench at tt, ss and ff (within
* 15 mV and ~10 %): c0 = 0.756 + 0.0028 band + 1.2 (1.2 - vdd) V, ik = 3.7 mA + 14 mA/V
* (vdd - 1.2 V). The window is 2 ns after a settle of tset; time step at most 1 ps (125
* points a cycle), which reads frequency ~0.02 % low (trapezoidal phase error).
* Loads: 30 fF on each tank side stands for the inputs of the SSPD buffer and div_cml (core A)
* and of the quadrature divider (core B), each with its dummy; the real loads come with the
* whole IP.
*
* Figures: f_ghz (core A differential, 12 periods), fb_ghz (core B), amp_v and ampb_v
* (differential peak), idd_ma and p_mw (vdd, both 10 uA bias legs included), c_a (mean of
* the integrator node), stress_v (largest voltage between any two terminals of any MOS of
* both cores over the window). A crossing, extreme or mean that cannot be found fails the
* run (ngspice's error, caught by spicerun.py).

.include {ROOT}/ip/coil.sp
.include {ROOT}/ip/vco_core.sp
.include {ROOT}/ip/vco.sp

.param band={band}
.param vt={vt}
.param c0={0.756+0.0028*band+1.2*(1.2-vdd)}
.param ik={3.7m+14m*(vdd-1.2)}
.param tset=3n
* band code decoded into bit levels, b0 the LSB
.param d0={band-2*floor(band/2)}
.param d1={floor(band/2)-2*floor(band/4)}
.param d2={floor(band/4)-2*floor(band/8)}
.param d3={floor(band/8)-2*floor(band/16)}
.param d4={floor(band/16)-2*floor(band/32)}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vtune vtune vss {vt}
Ven en vss {vdd}
Vb0 b0 vss {vdd*d0}
Vb1 b1 vss {vdd*d1}
Vb2 b2 vss {vdd*d2}
Vb3 b3 vss {vdd*d3}
Vb4 b4 vss {vdd*d4}
* the bias legs: 10 uA from vdd into each core's ib diode
IIBA vdd ib_a 10u
IIBB vdd ib_b 10u

XVCO pa na pb nb vtune b0 b1 b2 b3 b4 en ib_a ib_b vdd vss vco

* stand-ins for the next stages' inputs, 30 fF a side
CLPA pa vss 30f
CLNA na vss 30f
CLPB pb vss 30f
CLNB nb vss 30f

* kick: current into p and out of n of each tank, 25 ps of charge
IKA na pa PULSE(0 {ik} 10p 5p 5p 20p 1)
IKB nb pb PULSE(0 {ik} 10p 5p 5p 20p 1)

.ic v(xvco.xa.c)={c0} v(xvco.xb.c)={c0}
.csparam tsetv={tset}
.csparam vddv={vdd}

.control
set num_threads=1
let tend = tsetv + 2n
tran 0.5p $&tend $&tsetv 1p
let vd = v(pa) - v(na)
let vdb = v(pb) - v(nb)
meas tran t1 when vd=0 rise=1
meas tran t13 when vd=0 rise=13
meas tran tb1 when vdb=0 rise=1
meas tran tb13 when vdb=0 rise=13
meas tran vmax max vd
meas tran vmin min vd
meas tran vbmax max vdb
meas tran vbmin min vdb
meas tran iavg avg i(vdd)
meas tran c_avg avg v(xvco.xa.c)
let f_ghz = 12/(t13 - t1)/1e9
let fb_ghz = 12/(tb13 - tb1)/1e9
let amp_v = (vmax - vmin)/2
let ampb_v = (vbmax - vbmin)/2
let idd_ma = -iavg*1e3
let p_mw = idd_ma*vddv
let c_a = c_avg
* stress: every pair of terminals of every MOS, both cores
let st = 0
set worst = none
foreach k a b
  * pairs, device by device: M1 p-gp p-t p-vss gp-t gp-vss t-vss; M2 n-gn n-t n-vss gn-t gn-vss;
  * MR1/MR2 c-gp c-gn c-t c-vss; MD ib-vss; MN1 nm-ib nm-vss; MEN pg-en pg-nm pg-vss en-nm
  * en-vss; MPD pg-vdd; MP2 c-pg c-vdd; MEI/MEP enb-en enb-vss en-vdd enb-vdd; MOFF c-enb;
  * MV1/MV2 vtune-p vtune-vss vtune-n (a pair already listed is not repeated)
  set la = ( p$k p$k p$k xvco.x{$k}.gp xvco.x{$k}.gp xvco.x{$k}.t n$k n$k n$k xvco.x{$k}.gn xvco.x{$k}.gn xvco.x{$k}.c xvco.x{$k}.c xvco.x{$k}.c xvco.x{$k}.c ib_$k xvco.x{$k}.nm xvco.x{$k}.nm xvco.x{$k}.pg xvco.x{$k}.pg xvco.x{$k}.pg en en xvco.x{$k}.pg xvco.x{$k}.c xvco.x{$k}.c xvco.x{$k}.enb xvco.x{$k}.enb en xvco.x{$k}.enb xvco.x{$k}.c vtune vtune vtune )
  set lb = ( xvco.x{$k}.gp xvco.x{$k}.t vss xvco.x{$k}.t vss vss xvco.x{$k}.gn xvco.x{$k}.t vss xvco.x{$k}.t vss xvco.x{$k}.gp xvco.x{$k}.gn xvco.x{$k}.t vss vss ib_$k vss en xvco.x{$k}.nm vss xvco.x{$k}.nm vss vdd xvco.x{$k}.pg vdd en vss vdd vdd xvco.x{$k}.enb p$k vss n$k )
  let j = 1
  while j <= $#la
    set x = $la[$&j]
    set y = $lb[$&j]
    let s = vecmax(abs(v($x) - v($y)))
    if s > st
      let st = s
      set worst = "{$x}-{$y}"
    end
    let j = j + 1
  end
  * band-weighted reference legs (bits 3-4): MP leg s-pg s-vdd; MS switch c-bb c-s bb-s bb-vdd
  foreach i 3 4
    set la = ( xvco.x{$k}.s{$i} xvco.x{$k}.s{$i} vdd xvco.x{$k}.c xvco.x{$k}.c xvco.x{$k}.bb{$i} xvco.x{$k}.bb{$i} )
    set lb = ( xvco.x{$k}.pg vdd xvco.x{$k}.c xvco.x{$k}.bb{$i} xvco.x{$k}.s{$i} xvco.x{$k}.s{$i} vdd )
    let j = 1
    while j <= $#la
      set x = $la[$&j]
      set y = $lb[$&j]
      let s = vecmax(abs(v($x) - v($y)))
      if s > st
        let st = s
        set worst = "{$x}-{$y}"
      end
      let j = j + 1
    end
  end
  foreach i 0 1 2 3 4
    set bx = xvco.x{$k}.bx{$i}
    set by = xvco.x{$k}.by{$i}
    set bb = xvco.x{$k}.bb{$i}
    * MS: bx-b bx-by bx-vss b-by b-vss by-vss; MI: bb-b bb-vss; MJ: bb-vdd b-vdd
    set la = ( $bx $bx $bx b$i b$i $by $bb $bb $bb b$i )
    set lb = ( b$i $by vss $by vss vss b$i vss vdd vdd )
    let j = 1
    while j <= $#la
      set x = $la[$&j]
      set y = $lb[$&j]
      let s = vecmax(abs(v($x) - v($y)))
      if s > st
        let st = s
        set worst = "{$x}-{$y}"
      end
      let j = j + 1
    end
  end
end
let stress_v = st
echo "worst pair: $worst"
echo "f_ghz = $&f_ghz"
echo "fb_ghz = $&fb_ghz"
echo "amp_v = $&amp_v"
echo "ampb_v = $&ampb_v"
echo "idd_ma = $&idd_ma"
echo "p_mw = $&p_mw"
echo "c_a = $&c_a"
echo "stress_v = $&stress_v"
.endc
.end
