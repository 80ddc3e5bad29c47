# Model notes

Traps met in building the loop model (`model/loop.py`, `model/behav_loop.sp`,
`model/run_behav.py`), each with its cause and fix, and findings of the model that stay
open. Figures here come from the model (equations or the behavioural deck), with the
plan-target parameters of `loop.PARAMS`; none is fitted to a block bench yet.

## Traps

Each design failure of these blocks, with its cause and fix, is in
`docs/design-notes.md` under this group's heading.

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
