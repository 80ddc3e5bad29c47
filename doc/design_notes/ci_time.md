# Design notes: time of CI

These notes record what cut the CPU time of `make test` without moving a figure, each with
the measurement behind it. CPU is user plus system time from `/usr/bin/time -v` around
`signoff sim -j 1 signoff/sumloc.toml BENCH --corner C`, one bench point at a time in a
worktree, on the shared 8-core machine (load 5 to 10 from other work, so every figure
carries a few tens of percent of noise and back-to-back pairs are given where a change is
small). The figures are compared with the clean-clone CI run at b1539f0 (datasheet
section 6.1), and every one is from the schematic, with quad_div extracted, or the model.

## 1 The lock bench spent most of its time on solver and step

At b1539f0 the lock bench took 48 process-minutes a corner in CI: three whole-IP fit
points (12.8 with the block fits), run 1 (17.8, 107.7 ns of the loop blocks around the
behavioural oscillator at a 2.5 ps step) and run 2 (17.4, 43.7 ns of the whole IP).

- Cause: run 1's step was the whole IP's, set for a transistor tank, while its tank is
  behavioural and no frequency rests on the step. Every deck used ngspice's default
  sparse solver.
- Fix:
  - Run 1 runs at a 5 ps step (`RUN1_STEP` in `benches/lock.py`). The CI deck of run 1 at
    tt, rerun at 5 ps, gave the balance at 2.204 ps against 2.195, err_ps 4.546 against
    4.557 and every cycle's error within 0.05 ps, with 68 thousand iterations against
    131 thousand.
  - Every deck of the lock bench uses KLU (`benches/ipdeck.py`). On 6 ns of run 2's deck
    at tt it took 75 s of CPU against 100 s, with 13 % fewer iterations, the same
    operating point to a few nanovolts and waveforms within 4 mV on the reference's edges
    and 0.5 mV elsewhere. On run 1's loop blocks it saved 6 %.
  - KLU warns of a singular matrix on its first Newton pass at the operating point (at
    `xip.xdiv.on` in the whole IP, at a noise node of the helper's pump in run 1), and
    `benches/spicerun.py` fails a run on that line. The decks set `noopiter`, so the
    operating point starts from gmin stepping, which found the same point.
- Result: the following table gives the bench at tt before and after, and at ss after
  against run CI.

| figure | tt before | tt after | ss, run CI | ss after |
|---|---|---|---|---|
| err_ps | 4.557 | 4.562 | 5.298 | 5.311 |
| slips (run 1, run 2) | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| wrong_sign | 0 | 0 | 0 | 0 |
| agree_pct | 3.90 | 3.52 | 8.65 | 8.58 |
| power_mw | 33.518 | 33.518 | 31.154 | 31.154 |
| run 1, run 2 transient (CPU s) | 800, 716 | 349, 546 | 1049, 977 | 435, 677 |
| bench CPU (minutes) | 26.9 | 19.7 | | 24.2 |
| bench wall (minutes) | 18.8 | 13.7 | 25.1 in CI | 17.9 |

- Run 1 at 7.5 ps took 28 % fewer iterations than at 5 ps, but moved the balance by
  -0.059 ps at ss and +0.107 ps at ff against run CI's 2.5 ps (err_ps by +0.028 and
  -0.028 ps), a step error that grows from 5 ps on, so run 1 stays at 5 ps. At 10 ps the
  balance moved by 0.108 ps at tt.
- Left: run 2 and the fit points keep the 2.5 ps step, since the transistor tank's
  frequency rests on it. Run 1 has no quadrature chain to lump: its oscillator and
  dividers are behavioural and core B is not in its deck. The third fit point cannot run
  beside run 2, because run 2 starts at the lock voltage and from the reference delay that
  the third point gives.
- Run: `signoff sim -j 1 signoff/sumloc.toml lock --corner tt` on efc113a (before) and on
  6c232c7 (after), and `--corner ss` on 6c232c7 with the detector fit on KLU (section 4,
  since undone); the step and solver pairs by hand on the decks of run CI (run folders).

## 2 The spur bench

- Fix: its decks use KLU as the lock bench's. Back to back on its oscillator deck at tt,
  KLU took 172.7 s of CPU against 182.6 s, with the same iterations. ref_dbc at tt read
  -63.68 dBc before and after, and every printed figure was the same.
- Run: `signoff sim -j 1 signoff/sumloc.toml spur --corner tt` before and after
  (3.5 minutes of CPU before, 5.0 after while the machine's load rose from about 6 to 10),
  and the oscillator deck of the after run with and without KLU (run folder).

## 3 The model bench fitted in series and ran some figures twice

At b1539f0 the model bench took 10.5 minutes a point in CI, single-threaded: the fits one
after another (oscillator 3.8, detector 1.5, filter 0.4, helper 0.6, start 2.7), then the
cold runs (1.3). It told the relock's point by its temperature alone, so at ss, whose own
temperature is 125 C, the corner's point and its 125 C at-point both ran the cold locks,
the crossovers, the hold fit and the relock.

- Cause: `benches/model.py` did not pass its workers to `fits.parameters`, and signoff
  gives an at-point the same environment as its corner's point except the folder. The
  header's title tells them apart: `* ss` at the corner's point, `* ss temp=125` at the
  at-point (printed from the environment of `signoff sim ... model --corner ss`).
- Fix: the bench runs the fits two at a time, the start fit first, and the cold runs two
  at a time (`--jobs`, default 2). The corner's point gives the cold locks and
  crossovers and skips the hold fit and the relock; a 125 C at-point gives the relock
  alone, after one cold lock at 250 MHz that times its standby, as before at tt and ff.
- Result: every figure stayed the same, as the following table shows.

| point | figure | run CI | after |
|---|---|---|---|
| tt | cold_lock_us | 19.809, 19.574, 19.341 | 19.809, 19.574, 19.341 |
| tt | bw_mhz | 5.1010, 5.2685, 5.4258 | 5.1010, 5.2685, 5.4258 |
| tt at 125 C | relock_us | 0.197 | 0.197 |
| ss | cold_lock_us | 19.785, 19.790, 19.515 | 19.785, 19.790, 19.515 |
| ss | bw_mhz | 5.0854, 5.6680, 6.2812 | 5.0854, 5.6680, 6.2812 |
| ss at 125 C | relock_us | 0.305 | 0.305 |

- Time: the start fit (2.8 to 4.1 minutes) now sets a point's wall time. On two cores
  shared with the machine's load a point took 4.2 minutes (tt) and 4.3 (tt at 125 C),
  against 8.2 and 8.7 in series, and with four workers on two cores 4.6 (ss) and 5.1 (ss
  at 125 C), against 11.6 and 11.6 in run CI. CPU is unchanged at tt, where nothing was
  run twice. At ss the corner's point no longer runs the relock (about 1.1 minutes) or
  the hold fit (0.15), and the at-point no longer runs two of its three cold locks
  (about 0.7).
- CPU at tt: run at the same time, the bench of efc113a on one core took 921 s of CPU
  and 15.6 minutes for its two points, and this one on two other cores 934 s and 9.7
  minutes (4.5 and 5.1 a point). By hand with one worker each, at the same time, they
  took 494 s and 484 s for the corner's point.
- Run: `signoff sim -j 1 signoff/sumloc.toml model --corner tt` on efc113a pinned to one
  core and on 4cf7517 pinned to two (`taskset`), at the same time; `--corner ss` on
  610002c (four workers) pinned to two; `python3 benches/model.py --corner tt`
  (schematic divider) for the pair by hand.

## 4 KLU moved the oscillator's fit

With KLU on the oscillator's and the detector's fits, the fits took about 10 % less CPU,
and in `signoff sim` at tt (extracted divider) every figure was the same. By hand with the
schematic divider, the first window of bands 16, 24 and 31 read 0.5 to 1.0 MHz lower, the
tank's fit moved (fmin 7.42702 to 7.42602 GHz) and bw_mhz at 253 MHz fell by 0.6 %.

- Cause: `model/fit_vco.sp` starts the quadrature divider's latches from balance with no
  kick, so when they begin to divide, and with it core B's load in the first window, rests
  on the solver's numerical noise (the lock bench kicks them for this reason).
- Fix: the fits keep the default solver. The start fit was never tried on KLU, since its
  oscillator grows from numerical noise.
- Run: `python3 benches/model.py --corner tt --jobs 1` on 383f09a against the bench of
  efc113a, both at once (run folders).

## 5 The oscillator bench ran both tuning ends in one session

- Fix: each tuning end is a deck of its own and the two run side by side (`--jobs`,
  default 2), so the sweep's wall time halves. Both decks and the divider's use KLU; the
  bench presets the amplitude loop's integrator at its settled value at each corner, read
  from run CI's band 0 at both ends (0.757, 0.847 and 0.679 V at tt, ss and ff), where the
  supply-only preset lay 19 mV low at ss.
- Result: at tt every tuning point read within 0.03 MHz, 0.3 mV of amplitude and 0.2 mV
  of stress of the bench before, and every judged figure was the same (fmin 7.4178 GHz,
  fmax 8.5053 GHz, overlap 62.06 MHz, stress 1.5011 V, div_margin 1.525 GHz). On one
  core it took 592 s of CPU against 641 s, and each tuning end's deck 8.3 minutes of wall
  time sharing that core, so about 4 with a core each, against 11.1 for both in one
  session.
- At ss the first bands read higher, as the preset meant: band 0's amplitude 0.548 V
  against 0.542 at vtune 0.851 V, bands 1 to 3 by 2 to 4 mV, their drift over the window
  lower (band 1 at 0.851 V: 0.83 % against 1.07 %). stress_v rose from 1.4077 to 1.4101 V
  and fmax fell from 8.3389 to 8.3382 GHz (band 0 at the high end, whose larger swing
  tunes it down), while fmin (7.2219 GHz), the overlap (50.76 against 50.73 MHz) and
  div_margin (1.166 GHz) held. The new figures are the truer ones, since the old preset
  left the first bands' amplitude still growing in their windows.
- At ff every judged figure held (fmin 7.6276 GHz, fmax 8.6774 GHz, overlap 75.90
  against 75.89 MHz, stress 1.6070 against 1.6069 V, div_margin 1.494 GHz), and the bench
  took 5.2 minutes on two cores against 13.5 in run CI.
- Run: `signoff sim -j 1 signoff/sumloc.toml vco --corner tt` on efc113a and, pinned to
  one core, `--corner tt` and `--corner ss` on 50bb1b1 (537 s of CPU at ss), and
  `--corner ff` on 4cf7517 pinned to two cores.

## 6 The quadrature bench

Its 33 points (tt, ss, ff and thirty samples at tt) take about 30 s of CPU each, and the
transient is a small part of it. At tt, KLU took 34.4 s against 30.3 s, and a 2.5 ps step
27.1 s with err_ps 0.138 against 0.139 ps. Neither was kept: the step saves about
2 CPU-minutes a run, and the thirty samples were not rerun to show that each holds within
0.02 ps.

- Run: `signoff sim -j 1 signoff/sumloc.toml quad --corner tt --samples 0` on efc113a
  and with each change (run folders).

## 7 What a whole CI run saves

The CPU of run CI at b1539f0 was about 205 minutes. The lock bench's three corners took
about 86 of them and lose about a quarter (the measured 27 % at tt), 23 minutes. The
oscillator bench loses about 8 % of 25, 2 minutes, the spur bench 5 % of 12, under 1,
and the model bench the relock and hold fit of ss's own point and two cold locks of its
at-point, about 2 to 3. That makes about 28 minutes. The noise budget, the logic's flow
and the remaining faults will add an estimated 40 to 60, so the whole run needs to lose
about 45 to stay within a budget of 220 core-minutes, and these changes alone fall short.
The rest of the time lies in benches that they do not touch: the logic bench fits every
block at tt again (about 7 CPU-minutes), the standby bench runs the whole IP on the
default solver, and the model's six points each fit every block (about 7 CPU-minutes a
point, half of it the start fit, which cannot change solver or step without moving the
start that rests on numerical noise).

The machine's load moves every CPU figure: the spur bench's oscillator deck took 116 s
of CPU at a load of about 6 and 182 to 197 s at about 9, with the same iterations. Work
run on more processes than the machine has cores costs more CPU, not only more wall time.
