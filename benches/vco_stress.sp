* SUMLOC vco_stress: dual-core VCO waking from standby, standby current and device stress
*
* Run: python3 benches/spicerun.py benches/vco_stress.sp --corner ff --dir runs/vco/stress \
*        --set band=0 --set vt=0.95 [--set tstop=120n]
* The slow corner starts later (its reference mirror settles slowest): use tstop=200n there.
* The corner header (models, temperature, {vdd}, {coil_q}) is added by spicerun.py.
*
* The VCO sits in standby (en low, both 10 uA bias legs off as the bias block turns them off)
* until ton = 2 ns, then en and the legs step on with 100 ps edges. Nothing is preset: the
* amplitude-loop integrators start from vss, and the tanks start from a seeded Gaussian
* current noise (trrandom, 20 ps steps, 0.72 uA rms into each tank, seed 7): a white density
* of ~2e-23 A^2/Hz, the 4kT/Rp of an 800 ohm tank, so a tank's noise voltage is ~kT/C.
* ngspice's devices are silent in transient, so this stands in for the thermal noise a real
* start grows from. Loads: 30 fF on each tank side for the next
* stages' inputs, as in vco_tune.sp.
*
* Figures: standby_ua (vdd current in standby, legs off), amp_v (differential peak of core A
* over the last 5 ns), settle_pct (change of that peak from the 5 ns before; above 1 % the
* run stops with an error, since the start is then not over: run longer with tstop),
* start_ns (from en rising to the first time the differential voltage reaches 90 % of amp_v),
* wake_stress_v (largest voltage between any two terminals of any MOS of both cores over
* the whole run, start-up included), idd_ma (mean vdd current over the last 5 ns).
* Time step at most 3 ps (~38 points a cycle): a sampled peak reads at most 0.4 % low;
* frequency comes from vco_tune.sp, not from here.

.include {ROOT}/ip/coil.sp
.include {ROOT}/ip/vco_core.sp
.include {ROOT}/ip/vco.sp

.param band={band}
.param vt={vt}
.param tstop=120n
.param ton=2n
.param d0={band-2*floor(band/2)}
.param d1={floor(band/2)-2*floor(band/4)}
.param d2={floor(band/4)-2*floor(band/8)}
.param d3={floor(band/8)-2*floor(band/16)}
.param d4={floor(band/16)-2*floor(band/32)}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vtune vtune vss {vt}
Ven en vss PULSE(0 {vdd} {ton} 100p 100p 1 2)
Vb0 b0 vss {vdd*d0}
Vb1 b1 vss {vdd*d1}
Vb2 b2 vss {vdd*d2}
Vb3 b3 vss {vdd*d3}
Vb4 b4 vss {vdd*d4}
* bias legs: off in standby, 10 uA from vdd into each core's ib diode once awake
IIBA vdd ib_a PULSE(0 10u {ton} 100p 100p 1 2)
IIBB vdd ib_b PULSE(0 10u {ton} 100p 100p 1 2)

XVCO pa na pb nb vtune b0 b1 b2 b3 b4 en ib_a ib_b vdd vss vco

* stand-ins for the next stages' inputs, 30 fF a side
CLPA pa vss 30f
CLNA na vss 30f
CLPB pb vss 30f
CLNB nb vss 30f

* seeded thermal-level noise current into each tank (see above)
INA na pa dc 0 trrandom(2 20p 0 0.72u 0)
INB nb pb dc 0 trrandom(2 20p 0 0.72u 0)

.csparam tstopv={tstop}
.csparam tonv={ton}
.csparam vddv={vdd}

.control
set num_threads=1
set rndseed=7
tran 0.5p $&tstopv 0 3p
let vd = v(pa) - v(na)
let t5 = tstopv - 5n
let tsb = tonv - 0.2n
meas tran isb avg i(vdd) from=0.5n to=$&tsb
let t10 = tstopv - 10n
meas tran vmax max vd from=$&t5 to=$&tstopv
meas tran vprev max vd from=$&t10 to=$&t5
meas tran iavg avg i(vdd) from=$&t5 to=$&tstopv
let amp_v = vmax
let a90 = 0.9*amp_v
meas tran t90 when vd=$&a90 rise=1
let start_ns = (t90 - tonv)*1e9
let settle_pct = 100*(vmax - vprev)/vmax
if abs(settle_pct) > 1
  echo "error: amplitude not settled at tstop ($&settle_pct % in the last 5 ns)"
end
let standby_ua = -isb*1e6
let idd_ma = -iavg*1e3
* stress over the whole run: every pair of terminals of every MOS, both cores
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
let wake_stress_v = st
echo "worst pair: $worst"
echo "standby_ua = $&standby_ua"
echo "amp_v = $&amp_v"
echo "start_ns = $&start_ns"
echo "settle_pct = $&settle_pct"
echo "idd_ma = $&idd_ma"
echo "wake_stress_v = $&wake_stress_v"
.endc
.end
