# Design notes: time of CI

These notes record what cut or added CPU time in `make test`, each with its cause, its fix
and its run. CPU is user plus system time from `/usr/bin/time -v` or the benches' own
`cpu_minutes`, on the schematic with quad_div extracted. The machine's load moves every
CPU figure by a few tens of percent (the spur bench's oscillator deck took 116 s at a
load of about 6 and 182-197 s at about 9), so pairs were run back to back. The per-point
table of the whole run is in the datasheet, section 6.2.

## 1 The lock bench spent its time on solver and step

At b1539f0 the lock bench took 48 process-minutes a corner.

- Cause: run 1 stepped at the whole IP's 2.5 ps though its tank is behavioural, and every
  deck used the default sparse solver.
- Fix: run 1 at 5 ps (err_ps 4.546 against 4.557 ps at tt) and KLU in every lock deck,
  which sets `noopiter` because KLU's first Newton pass warns of a singular matrix.
- Run: `signoff sim -j 1 signoff/sumloc.toml lock --corner tt`, 26.9 CPU-minutes before
  and 19.7 after, every figure within 0.03 ps.

## 2 The model bench fitted in series and ran figures twice

- Cause: the fits ran one after another, and an at-point at ss (own temperature 125 °C)
  repeated the cold locks.
- Fix: fits two at a time, the header's title telling an at-point from the corner's own
  point, and an at-point fitting only what it judges (below).
- Run: `signoff sim signoff/sumloc.toml model --corner tt`, the same figures, 4.5 against
  8.2 minutes a point.

## 3 KLU moved the oscillator's fit

With KLU, the fit's first window of three bands read 0.5-1.0 MHz lower and bw_mhz at
253 MHz fell by 0.6 %.

- Cause: fit_vco starts quad_div's latches from balance with no kick, so core B's load in
  the first window rests on numerical noise.
- Fix: the fits keep the default solver.
- Run: `python3 benches/model.py --corner tt --jobs 1` on 383f09a against efc113a.

## 4 The oscillator bench ran both tuning ends in one session

- Fix: each tuning end is its own deck on KLU, the two side by side, with the integrator
  preset at the corner's settled value. At tt every judged figure held, and the bench
  took 592 s of CPU against 641 s.
- Run: `signoff sim -j 1 signoff/sumloc.toml vco --corner tt` on efc113a and 50bb1b1.

## 5 The temperature points

The rows at -40 and 125 °C of every corner add three model points, six stress points and
a fault that reruns six model points.

- Fix: an at-point of the model bench fits only the bias, oscillator, detector and filter
  (2.0-2.5 CPU-minutes), and adds the start, helper and hold fits only where it judges
  the relock (125 °C, about 4.5). The stress bench runs four bands of one tuning end with
  a 16 ns settle (2.1-2.8 CPU-minutes a point).
- Run: `signoff sim signoff/sumloc.toml model --corner C --at temp=-40,125` and
  `... stress ...` at 4c29de3.

## 6 The hold fit crawled at 27 °C

With the tank re-centred for the larger quadrature divider, the logic bench's hold fit at
tt held vtune at 0.683 V (0.615 V before) and did not finish within the bench's 30
minutes (run CI7): about 50 ps steps over the 100 µs hold, and 2.9 GB of vectors.

- Cause: the off cores' varactors, gate on the tank at vdd and source and drain at vtune,
  near 0.68 V at 27 °C held the transient's charge test to tiny steps. The same deck ran
  in 2 minutes at 0.615 V or 0.65 V, without the oscillator, or at 125 °C.
- Fix: the hold fit sets chgtol to 0.1 fC. On a 0.3 µs slice the iterations fell from
  12067 to 406, and at 0.615 V the droop moved from 1.803 to 1.723 mV with every other
  figure of the fit unchanged.
- Run: the logic bench's fit_hold.sp of run CI7 by hand with ngspice, at 0.683, 0.65,
  0.72 and 0.615 V, without the oscillator, and with chgtol, trtol, abstol or xmu set.
