# SUMLOC

SUMLOC is an 8 GHz sub-sampling PLL for IHP SG13G2 CMOS at 1.2 V ±5 %, -40 to 125 °C. It is
the shared receive clock of a four-lane, 16 Gb/s quarter-rate serial receiver and gives every
lane I and Q at 4 GHz. A dual-core high-swing class-C LC oscillator is locked by a
sample-and-hold sub-sampling detector driving a pulsed transconductance pump into a passive
filter; a frequency-locked helper (/32, PFD, dead-zone pump) acquires frequency, the band is
calibrated by the logic, and in standby the filter voltage and band code are held so that
the loop relocks within microseconds of waking.

This is the first loop: every analog block as first-cut transistors, closing the
sub-sampling loop at the typical corner. The logic, the phase-domain model, the noise budget,
the drawn quadrature divider and the other corners come next; everything not met or not
built yet is listed in `signoff/pending`.

## Block diagram

```
 ref 247-253 MHz ─► refbuf ─┬─► sspd ◄── vco core A ──► sspd_pump ─────────┐
   (50 Ω, 100 ps edges)     │   buffer, S/H, pulser      pulsed Gm          │
                            ├─► pfd ◄── div64 (/32) ◄── core A ─► dz_pump ──┼──► lpf ──► vtune ─► vco
                            │   tri-state  CML /2 + 5 TSPC       dead zone  │   R, C1, C2, T-switch hold,
                            └─► /4 ─► clk_ctrl (logic) ◄── d64 (/64 tap)     follower, presets, window
 vco core B ─► quad_div (CML /2, I/Q 4 GHz) ─► pre_buf ×2 ─► clk_buf ×8 ─► lanes 0-3 (I, Q)
 bias (self-biased) ─► a switched 10 µA leg to every block
```

Blocks (one leaf a file in `ip/`, hand-written SPICE on sg13_lv MOS, rppd and cap_cmim; each
size has its reason beside the device): `bias`, `coil`, `vco_core`, `refbuf`, `sspd`,
`sspd_pump`, `lpf`, `div_cml`, `div_tspc`, `pfd`, `dz_pump`, `quad_div`, `pre_buf`, `clk_buf`.
Levels above them, included by decks and never listed as cells: `ip/vco.sp` (two cores, two
coils, coupling resistors), `ip/div64.sp`, `ip/sumloc.sp` (the whole IP).

## Results

Figures of this first loop. Kind: **transistors** (the schematic of the transistor
blocks, hand-written SPICE with estimated wire loads; nothing is drawn or extracted yet),
**model**, **estimate**. Runs: *CI* is `signoff run signoff/sumloc.toml` inside
`.ci/run` (`make test`) on commit 6727cc2; *by hand* runs are named by their command and
are not in CI. The specification holds each row at every corner (tt, ss, ff) unless it says
otherwise; a row judged at fewer corners says which.

| row (specification) | limit | this run's figure | kind | run | status |
|---|---|---|---|---|---|
| VCO range, low end | ≤ 7.85 GHz at every corner | 7.432 GHz at tt, 7.650 at ff, 7.231 at ss (band 31, vtune 0.25 V, 30 fF stand-in loads) | transistors | by hand: `python3 benches/spicerun.py benches/vco_tune.sp --corner C --dir runs/X --set band=31 --set vt=0.25` | pending: the `vco` bench (every band, both vtune ends, every corner) is not built |
| VCO range, high end | ≥ 8.15 GHz at every corner | 8.553 GHz at tt, 8.714 at ff, 8.386 at ss (band 0, vtune 0.95 V) | transistors | by hand: `benches/vco_tune.sp --set band=0 --set vt=0.95` | pending, as above |
| band overlap | ≥ 1 MHz, all 31 pairs | smallest 80 MHz at tt, 72 at ss, 76 at ff (every band at vtune 0.25 and 0.95 V) | transistors | by hand: `benches/vco_tune.sp`, every band (`docs/blocks/vco.md`) | pending (`vco` bench; overlap at the comparators' trip voltages) |
| VCO device stress | ≤ 1.65 V | 1.508 V at tt, 1.403 at ss, 1.629 at ff (every band), 1.630 V during a wake at ff | transistors | by hand: `benches/vco_tune.sp`, `benches/vco_stress.sp` (`docs/blocks/vco.md`) | pending (`vco` bench) |
| divider range | ≥ 0 GHz margin | counts /32 and /64 exactly to 12.5 GHz at tt, 9.5 GHz at ss, 13.0 GHz at ff (highest run); the VCO tops at 8.55 / 8.71 GHz at tt / ff | transistors | by hand: `benches/div_tb.sp --set fin_ghz=F` (`docs/blocks/div.md`) | pending (`vco` bench's `div_margin_ghz`) |
| lock on transistors at tt, phase | ≤ 10 ps | 0.84 ps rms over the last 20 reference cycles, from a start of 20.1 ps | transistors | CI: bench `lock` at tt | met |
| lock on transistors at tt, count | 0 slips | 0 of 20 cycles | transistors | CI: bench `lock` at tt | met |
| lock at every corner | ≤ 10 ps, 0 slips | tt as above; ss and ff not run | transistors | CI | pending (two-run form at the corners) |
| model agreement | ≤ 20 % | not built | model | — | pending |
| power at tt, 8 lanes loaded | ≤ 50 mW | 30.0 mW | transistors | CI: bench `lock` at tt | met |
| standby power at tt | ≤ 100 µW | 53.6 µW | transistors | CI: bench `standby` at tt | met |
| cold-start lock | ≤ 50 µs | not built | model | — | pending (logic, model) |
| relock after standby at 125 °C | ≤ 2 µs | not built; the oscillator restarts from standby in 49 ns at tt, 68 ns at ss and 39 ns at ff (`make vco-start`) (C1 in `docs/design-review.md`) and the first-cut hold path droops 1.13 mV in 100 µs at ss | model | — | pending (logic, model) |
| random jitter at 4 GHz, 10 kHz-100 MHz | ≤ 1.5 ps | not built | estimate | — | pending (noise budget) |
| reference spur | ≤ -40 dBc | not built | — | — | pending (spur bench) |
| quadrature spacing | ±2 ps | -0.012 ps at tt, -0.017 at ss, -0.009 at ff, no mismatch | transistors | by hand: `benches/quad_tb.sp` | pending (bench not in the configuration) |
| quadrature, 3σ mismatch | ±2 ps | -6.8 / +7.2 ps (mean ± 3σ of 30 fixed seeds at tt, outside signoff) | transistors | by hand (`docs/blocks/quad.md`) | **unmet**, pending |
| dual-core gain (stretch) | ≥ 2.5 dB at 1 MHz | not built | estimate | — | stretch, gates nothing |
| logic bench, checks, reset; flow slack and routing | 0 failures, ≥ 10 checks, 0 unknown; slack ≥ 0; 0 violations | not built | — | — | pending (logic, flow) |

The lock bench at tt took 47.2 minutes on one core (its closed-loop transient
39.1 of them), above the 25 minutes a corner that the plan allows for the full
settle: the corners will use the specification's two-run form. The loop's figures at the
lock point: Kvco 273 MHz/V from the bench's two tuning runs at band 11, lock voltage
0.614 V, VCO 7.99990 GHz over the judged cycles. `docs/plots/lock_tt.png` is that run's settling, cycle by cycle (transistors, generated
by `benches/plot_lock.py` from the run folder); `docs/plots/lock_behav.png` is the
behavioural loop's settling from 20 ps (model, `make model`).

## Sign-off

The project needs `signoff`, the sign-off command installed on these machines
(`signoff help`). CI runs it whole on `signoff/sumloc.toml`; its last line is the verdict,
and only **SIGNOFF PASS** is signed off. While rows stand in `signoff/pending` the verdict
is SIGNOFF OPEN, which is not a sign-off.

## Use

On a fresh machine of this kind (ngspice, signoff and the kit under `$PDK_ROOT`), two
commands do all the set-up themselves (a Python venv in `build/venv` from
`requirements.txt`):

- `make lock` runs the main job: the closed loop on transistors at the typical corner
  (`signoff sim signoff/sumloc.toml lock --corner tt`, about 47 minutes on one core).
- `make test` passes the tests: pytest on the measurement and model code, then
  `signoff run signoff/sumloc.toml`, then it prints `signoff/pending`. CI (`.ci/run`) calls it.

Other targets: `make model` (the behavioural loop and its plot), `make review` (the runs
behind `docs/design-review.md`), and `python3 benches/spicerun.py benches/NAME.sp --corner C
--dir runs/X` for any block bench.

## Layout of the project

`ip/` blocks · `benches/` decks, the lock bench and the measurement code · `model/` the loop's
equations and the behavioural loop · `signoff/` configuration, locked limits copy, pending ·
`tests/` pytest · `docs/` design notes, block notes, review table, plots · `rtl/` (the logic's rules; the logic comes next), `flow/`, `layout/`
(next) · `Makefile` · `.ci/run`.
