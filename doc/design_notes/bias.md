# Design notes: bias

These are the failures met in designing bias and its bench, each with its cause, its fix
and the run that showed it. Every run is on the schematic.

## 1 Legs out of saturation at ss

A pin at 0.89 V with vdd at 1.14 V left the first legs (4u/2u mirror devices, |Vgs| about
0.5 V at 5 µA) at the edge of saturation, and the legs spread by 6 %.

- Cause: too much overdrive for the headroom left above the receiving diode.
- Fix: M3, M4 and the legs widened to 8u and 16u at L = 2u, which halves the overdrive. The
  spread is then 3.1 % at ss.
- Run: `benches/bias_tb.sp` at ss.

## 2 --set did not reach expressions

`--set tramp=1u` left the start-up run at its default length, and the start-up known answer
failed.

- Cause: spicerun replaces only a literal `{tramp}`, so `{tramp+30u}` kept the default.
- Fix: an intermediate `.param trx={tramp}` carries the set value into every expression.
  `benches/hold_tb.sp` does the same for v0.
- Run: `benches/bias_tb.sp` at tt with `--set tramp=1u`.

## 3 Amplitude and levels followed the beta leg over temperature

At ff, 1.26 V, 125 °C the oscillator bench read stress_v 1.780 V, and at tt the swing
rose from 0.43-0.48 V at -40 °C to 0.69-0.77 V at 125 °C.

- Cause: the cores' amplitude loops, the sampler's replica and the helper's ramps took the
  beta multiplier's leg, which rises from 7.7 to 14.5 µA over the range at tt.
- Fix: a Vgs/R cell (MQ1 at W/L 1/4 near its zero-TC point over 197 kOhm of rppd) feeds
  those four legs, 10.00-10.03 µA at tt, 9.71-9.75 µA at ss and 10.33-10.38 µA at ff
  from -40 to 125 °C. MQS, a small sink on the beta multiplier's vbn, starts it.
- Run: `benches/bias_tb.sp` at tt, ss and ff.

## 4 A second mirror in the flat path sloped with process

The first cell copied MQ1's current through an NMOS copy into a PMOS diode for the legs.
The legs were 12 % lower at ss than at ff, while Vgs/R was 5 % higher at ss.

- Cause: MQ4 feeds MQ1 at 0.40 V Vsd at ss and 0.73 V at ff, against about 0.5 V on the
  diode MQ3, and the 2 µm PMOS's output conductance carried that into the copy.
- Fix: the flat legs take vbq, the gate of the cell's own diode MQ3, which carries the
  resistor's current. MQ4's error then moves Vgs(MQ1) by a few millivolts only.
- Run: characterisation decks at tt, ss and ff, each at -40, 27 and 125 °C.

## 5 No V/R reference rises at ss

R23 asks for a current higher at ss than at ff. The flat legs are 3 % lower at ss than at
tt and 4 % higher at ff.

- Cause: ss is paired with worst-case rppd (+10 %) and ff with best case (-10 %), while
  the MOS corners move Vgs by about ±40 mV in 0.45 V (±9 %). A current of MOS voltages
  over rppd can therefore at best hold level at ss. The beta multiplier falls by 15 %.
- Fix: none within bias. The nominal is set between tt's low swing and ff's stress.
- Run: the same characterisation decks.

## 6 bias_tb lost its vectors after each analysis

Adding the temperature steps after the start-up transient gave "RHS invalid" for every
vector made before it.

- Cause: each op and tran opens a new plot, and a let vector stays in the plot that made
  it.
- Fix: the transient runs first, and each op's results are kept in variables until one
  final plot computes the figures.
- Run: `benches/bias_tb.sp` at tt.

## 7 The swing at ss stays under 0.52 V

With 10 µA legs `benches/vco_tune.sp` gives a differential swing at ss of 0.385-0.501 V
at 125 °C and 0.438-0.499 V at -40 °C (bands 0 to 31, both trips), and 14 µA gives only
0.428-0.576 V. The oscillator bench with the flat legs (9.7 µA) reads 0.360-0.478 V at
125 °C and 0.412-0.498 V at -40 °C, against 0.412-0.541 V and 0.275-0.344 V with the beta
multiplier's 12.2 and 6.5 µA.

- Cause: the integrator node c reaches 0.95 V at ss, where the core's reference mirror
  (MP2 and the band legs, 2 µm PMOS from 1.14 V) leaves saturation: at 20 µA MP2 gave
  117 µA of the 200 µA asked. Even from an ideal source, band 31 needs c = 1.03 V for
  0.53 V of swing, above what a PMOS from 1.14 V can deliver. The drop on the tail
  resistor R_T is part of that level.
- Fix: none in the reference or the loop's mirror. The level must come down at the pair
  (R_T or the pair's size), which lies outside the amplitude loop.
- Run: `benches/vco_tune.sp` with `--set iref=...` at ss, 125 and -40 °C, and the same
  deck with c fed by an ideal source.

## 8 The sampler at ss, -40 °C still finds no operating point

With the flat leg (9.68 µA into the sampler, 6.51 µA into the pump) `benches/sspd_tb.sp`
at ss, -40 °C still fails: its AC and transient operating points do not converge. At tt
it runs (9.98 and 10.16 µA, detector gain -20.2 mV/ps).

- Cause: the replica's PMOS XM5 has 0.19 V across it at ss, -40 °C (vb at 0.95 V from
  1.14 V), so the replica carries less than its leg and the sampler's level is 0.30 V
  rather than 0.37 V. It was 0.24 V with the beta leg's 6.5 µA. The flat current is the
  one the level was sized for, so the replica resistor stays.
- Fix: none here. The sampler's own replica needs headroom.
- Run: `benches/sspd_tb.sp` at ss with `--temp -40` and at tt, legs set to the bias
  block's; an operating point of the sampler alone at the same points.

## 9 The oscillator bench stops at ss, -40 °C

`signoff sim signoff/sumloc.toml vco --corner ss --at temp=-40` exits on "singular matrix"
at the internal gate node of XMSL4 (the b4 leg's switch) during true gmin stepping,
although the transient operating point that follows converges and both sweeps finish.

- Cause: not found. At band 0 the switch is off and s4 has no DC path but the leg's own
  PMOS, which may leave the matrix singular while gmin is stepped. The same happens with
  the beta multiplier's legs, so it predates the flat reference.
- Fix: none yet. The figures above were taken from the bench's own records with its own
  functions.
- Run: the vco bench at ss, -40 °C with the flat legs and with the previous bias block.
