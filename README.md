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

RESULTS_TABLE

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
  (`signoff sim signoff/sumloc.toml lock --corner tt`, about LOCK_MINUTES minutes on one core).
- `make test` passes the tests: pytest on the measurement and model code, then
  `signoff run signoff/sumloc.toml`, then it prints `signoff/pending`. CI (`.ci/run`) calls it.

Other targets: `make model` (the behavioural loop and its plot), `make review` (the runs
behind `docs/design-review.md`), and `python3 benches/spicerun.py benches/NAME.sp --corner C
--dir runs/X` for any block bench.

## Layout of the project

`ip/` blocks · `benches/` decks, the lock bench and the measurement code · `model/` the loop's
equations and the behavioural loop · `signoff/` configuration, locked limits copy, pending ·
`tests/` pytest · `docs/` design notes, review table, plots · `rtl/`, `flow/`, `layout/`
(next) · `Makefile` · `.ci/run`.
