# Model notes

Traps met in building the loop model (`model/loop.py`, `model/behav_loop.sp`,
`model/run_behav.py`), each with its cause and fix, and findings of the model that stay
open. Figures here come from the model (equations or the behavioural deck), with the
plan-target parameters of `loop.PARAMS`; none is fitted to a block bench yet.

## Traps

**Picosecond tests that passed anything.** A test that dropped the reference-edge-to-pulse
delay from `loop.cycle_response` still passed. Cause: `pytest.approx` has a default absolute
tolerance of 1e-12, larger than any time error written in seconds (20 ps = 2e-11), so every
comparison of seconds passed within a picosecond or more, whatever its `rel`. Second cause:
the first cycle can't see the delay, since vtune is at rest during it. Fix: every comparison
of seconds in `tests/test_loop.py` sets `abs=0`; the known-answer test checks the second
cycle too, with a 2 ns delay so that it shows. The dropped delay now fails.

**A 20 ps step is not small.** 20 ps is 1.0 rad of VCO phase at 8 GHz, where the sampled
sine gives 0.84 of its linear gain. Cause: the detector is A_s·sin(θ), not A_s·θ. On the
20 ps step, the linear per-cycle loop departs from the sine one by up to 1.2 ps (6 % of the
step). The continuous linear form (`step_response`) departs by only 0.41 ps (2 %), because
the gain it loses to the sine is about what the pulse gains by arriving early in each cycle.
Fix: the transistor loop is compared with `cycle_response(detector="sin")`, which is exact
for an ideal sample-and-hold and follows the behavioural deck within 0.005 ps a cycle
(`python3 model/run_behav.py`, tt). Don't compare it with the continuous form or the linear
one.

## Open

**The crossover does not hold ±35 % with a fixed pump.** With Gm·tau_p fixed at the value
that gives 5.0 MHz at Kvco 150 MHz/V and A_s 0.5 V, `python3 model/loop.py` gives:
- over Kvco 100-250 MHz/V with A_s ±30 %: crossover 2.58-9.82 MHz (-48 % to +96 %);
- over Kvco alone: 3.49-7.86 MHz (-30 % to +57 %).

The phase margin stays ≥ 56.5° everywhere. Cause: above the zero, the crossover is
roughly proportional to Kpd·Kvco, and Kvco alone spans 2.5x. Fixes not yet made:
- scale Gm·tau_p with the band, or with Kvco measured in calibration. The values needed for
  5 MHz are about 170, 114, 85 and 68 µS·ns at 100, 150, 200 and 250 MHz/V;
- narrow the VCO's Kvco spread.

## What was run and what wasn't

Run: `python3 model/loop.py`; `python3 model/run_behav.py` at tt (as in the plot) and at ss,
where the kit header is the only difference and the figures are equal; and
`python3 -m pytest tests/test_loop.py`.

Not run yet:
- parameters fitted to block benches;
- a ripple pole on vtune;
- noise;
- the FLL, the logic and the band search;
- comparison with the transistor loop.
