# Oscillator: coil, vco_core, vco

The dual-core class-C oscillator of SUMLOC: `ip/coil.sp` (one core's coil, a pi model),
`ip/vco_core.sp` (one core: pair, amplitude loop, bank, varactor) and `ip/vco.sp` (two
cores, two coils, coupling resistors; a level above the leaf cells). Benches:
`benches/vco_tune.sp` (steady state at one band and tuning voltage) and
`benches/vco_stress.sp` (wake from standby, standby current, stress over the whole start).

Every figure below comes from the **schematic** (hand-written SPICE on the kit's PSP
models, junction areas written out, estimated wire loads, the coil a model with estimated
values) and names the run that made it. None comes from an extracted layout; nothing here is
drawn. No phase noise or jitter was simulated for this block.

Read before designing: the specification, the architecture (blocks, budgets, R10, R11), the
design review, the tools notes, and "Dual-Core High-Swing Class-C VCO design" (Kim and Kim),
Sections II.B (the RC-biased high-swing core with the current-mirror amplitude loop, Fig. 1),
III (resistive coupling of two cores) and IV (mirror ratio, squegging), and "Low Phase Noise
3.4-4.5 GHz Dynamic-Bias Class-C CMOS VCOs with a FoM of 191 dBc/Hz" (Fanori and Andreani),
the slides on start-up against steady-state bias and on the dynamic-bias core with a tail
resistor.

## The circuit

**Coil** (`coil.sp`). 2.0 nH differential as two halves of 0.588 nH coupled with k = 0.7
(a symmetric spiral), series R = 2 pi 8 GHz L / coil_q split between the halves, 15 fF oxide
and 500 Ohm substrate each end. Estimates for a three-turn octagon on TopMetal2, ~200 um
across; not extracted.

**Core** (`vco_core.sp`), sizes and reasons beside the devices in the file:

- Cross-coupled NMOS pair, 48 x 1 um fingers, L = 0.13 um, sources on a tail node with
  R_T = 300 Ohm (rppd) and C_T = 2 pF (cap_cmim) to vss.
- Gates AC-coupled from the opposite drains through 431 fF cap_cmim; the gate's own
  ~75 fF forms the divider, k ~ 0.85. Gate bias from node c through R_bias = 3 kOhm (rppd).
- Amplitude loop: replica NMOS (6 fingers, gates and tail shared with the pair, ~1/9 of its
  current in operation) sink from c; a PMOS mirror of the ib leg sources 100 uA into c, plus
  15 uA when b4 is set and 10 uA when b3 is set; 200 fF on c. With no oscillation c rises
  until the replicas carry the reference (start-up bias); in oscillation the class-C pulses
  raise the replica current and the loop lowers c (class-C bias).
- en low: the reference mirror opens, c and the gates are pulled to vss.
- Bank: 5 bits, a cap_cmim each side per bit, differential NMOS switch between the bottom
  plates, plates biased at the inverted bit through 20 kOhm rppd. MIM sizes solved so that
  each bit's on-off step is binary against the fixed capacitance on its plates.
- Varactor: sg13_lv_nmos, rfmode=1, 1.8 um x 0.5 um, gate on the tank, source and drain on
  vtune: C falls as vtune rises, so Kvco > 0.
- Fixed 69 fF differential cap_cmim; 10 fF estimated wire load on each tank net.
- Devices: 33 MOS a core (pair 2, replicas 2, reference and enable 12, varactor 2, bank 15),
  66 for the dual core.

**Dual core** (`vco.sp`): two cores, two coils (centre taps at vdd), 33 Ohm rppd from pa to
pb and from na to nb, 10 fF estimated wire load at each end of the coupling traces.

## Benches

`benches/vco_tune.sp`: dual core, 30 fF on every tank side standing for the next stages'
inputs (SSPD buffer and div_cml on core A, quadrature divider on core B, each with its
dummy; the real loads come with the whole IP), both 10 uA legs from vdd. Start: c of both
cores held at c0 for the operating point, then a 25 ps differential current kick of ik into
each tank. Defaults (overridable with `--set`): c0 = 0.756 + 0.0028 band + 1.2 (1.2 - vdd) V,
ik = 3.7 mA + 14 mA/V (vdd - 1.2 V), settle tset = 3 ns, window 2 ns, time step at most 1 ps.
Figures: f_ghz and fb_ghz (12 periods of each core), amp_v and ampb_v (differential peak),
idd_ma and p_mw (vdd, both legs included), c_a, stress_v (largest voltage between any two
terminals of any MOS of both cores over the window; the pair list was checked against every
MOS of the core by a scratch script in the run folder, which found one missing pair, n-vss,
now in).

`benches/vco_stress.sp`: the same circuit in standby (en low, legs off) until 2 ns, then en
and the legs step on with 100 ps edges; nothing preset; the tanks grow from a seeded
Gaussian current (trrandom, 20 ps steps, 0.72 uA rms, seed 7), ~4kT/Rp, standing for the
thermal noise that ngspice's silent devices lack. Figures: standby_ua, amp_v (last 5 ns),
settle_pct (the run fails above 1 %), start_ns (en to 90 % of amp_v), idd_ma,
wake_stress_v (stress over the whole run, start included).

Both benches are run as
`python3 benches/spicerun.py benches/<bench>.sp --corner <c> --dir runs/vco/<dir> --set band=<b> --set vt=<v> [...]`.
The corner sweeps below ran that command for every band 0-31 at vt 0.25 and 0.95 (and the
extra points named), directory `runs/vco/tab/<c>_<band>_<vt>`.
A vco_tune point takes 15-25 s, a 120 ns vco_stress run 2-4 min.

## Results (schematic)

### Tuning, amplitude, power, stress: `vco_tune.sp`, every band at vt 0.25 and 0.95

| corner | f range, GHz | smallest overlap of neighbours | step | tuning a band | mean Kvco a band | amp_v (diff. peak) | p_mw (dual core) | stress_v max |
|---|---|---|---|---|---|---|---|---|
| tt | 7.432 - 8.553 | 80.3 MHz (bands 30/31) | 26.2-37.5 MHz | 106.5 (b31) - 154.2 (b0) MHz | 152-220 MHz/V | 0.568-0.626 V | 2.46-2.93 | 1.508 V |
| ss | 7.231 - 8.386 | 72.2 MHz (30/31) | 27.1-40.1 MHz | 99.7-144.9 MHz | 142-207 MHz/V | 0.392-0.533 V | 2.25-2.61 | 1.403 V |
| ff | 7.650 - 8.714 | 76.2 MHz (30/31) | 24.6-35.8 MHz | 100.9-145.9 MHz | 144-208 MHz/V | 0.690-0.749 V | 2.71-3.29 | 1.629 V (b25, vt 0.95, nb-vss) |

The 7.85-8.15 GHz row is covered at every corner: the top of band 0 is 8.386 GHz at ss
(236 MHz above 8.15), the bottom of band 31 is 7.650 GHz at ff (200 MHz below 7.85). The
two cores run at the same frequency and amplitude to the printed digits in every run (no
mismatch is simulated). Stress is always drain, varactor gate or off-switch plate against
vss, i.e. vdd plus the single-ended peak. Power includes both 10 uA legs; each core draws
at most 1.47 mW at tt and 1.65 mW at ff (row of the plan: 4.5 mW a core).

Selected points (f in GHz; amp_v in V):

| corner | band | f @ vt 0.25 | f @ 0.6 | f @ 0.95 | amp_v @ 0.25 / 0.6 / 0.95 |
|---|---|---|---|---|---|
| tt | 0 | 8.3986 | 8.4389 | 8.5528 | 0.594 / 0.584 / 0.624 |
| tt | 15 | 7.8857 | 7.9184 | 8.0131 | 0.583 / 0.575 / 0.609 |
| tt | 16 | 7.8559 | 7.8880 | 7.9820 | 0.582 / 0.574 / 0.605 |
| tt | 31 | 7.4318 | 7.4586 | 7.5383 | 0.576 / 0.569 / 0.597 |
| ss | 0 | 8.2406 | 8.2901 | 8.3855 | 0.485 / 0.477 / 0.533 |
| ss | 16 | 7.6722 | 7.7102 | 7.7903 | 0.430 / 0.422 / 0.468 |
| ss | 31 | 7.2311 | 7.2617 | 7.3307 | 0.392 / 0.384 / 0.426 |
| ff | 0 | 8.5676 | 8.5969 | 8.7135 | 0.700 / 0.690 / 0.712 |
| ff | 16 | 8.0542 | 8.0791 | 8.1736 | 0.715 / 0.707 / 0.725 |
| ff | 31 | 7.6504 | 7.6723 | 7.7512 | 0.734 / 0.726 / 0.744 |

Kvco is not uniform along vtune: the varactor's inversion edge lies near vtune 0.75 V
(Vgs = vdd - vtune at ~0.45 V). At tt, band 13: 96 MHz/V from 0.25 to 0.6 V, 256 MHz/V
from 0.6 to 0.65 V, 290 MHz/V from 0.65 to 0.7 V, 277 MHz/V mean from 0.6 to 0.95 V.

### 8.000 GHz at tt, and the presets

- tt: band 13, vtune 0.67 V gives 8.0005 GHz (0.65 V: 7.9948; 0.70 V: 8.0093); band 12 gives
  7.9912 GHz at 0.45 V. Band 13 is the one whose lock point lies nearest mid-vtune.
  Command: `... vco_tune.sp --corner tt --dir runs/vco/tab/tt_13_0.67 --set band=13 --set vt=0.67`.
- ss: band 8 gives 7.9827 GHz at 0.6 V (8.0695 at 0.95 V): 8 GHz near 0.67 V.
- ff: band 20 gives 7.9644 GHz at 0.6 V, and band 19 lies one step (~28 MHz) higher: 8 GHz
  near band 19 at ~0.63 V (interpolated from bands 20-22 at 0.6 V, the band steps and the
  slope above 0.6 V; band 19 itself was not run).

### Start from preset values (`vco_tune.sp`)

Nodes to preset in a deck that instantiates the dual core as `X<vco>`: `X<vco>.xa.c` and
`X<vco>.xb.c` (amplitude-loop integrator, which is also the gates' dc bias through R_bias).
The gates, the tail node `t` and the mirror gate `pg` follow from the operating point within
a nanosecond and need no preset. The tank cannot be preset by `.ic` (the coil is a dc short
from each tank node to vdd): kick it with a 25 ps differential current of ik into p and out
of n of each tank right after t = 0, as the bench does.

Steady values of c (V, `c_a` of the sweeps above, vt 0.25-0.95): tt 0.743-0.842,
ss 0.803-0.909, ff 0.679-0.761; the bench's c0 formula is within 15 mV of them. The kick
ik = 3.7 mA + 14 mA/V (vdd - 1.2 V) puts the tank near its steady amplitude.

tt, band 13, vt 0.67 (commands `... --set band=13 --set vt=0.67 --set tset=T` with T as
below, dirs `runs/vco/ic_<T>`): window after 0.5 ns: 8.0029 GHz, 0.645 V; after 3 ns:
8.0005 GHz, 0.581 V; after 20 ns: 8.0003 GHz, 0.583 V. From the preset, frequency is within
0.2 MHz and amplitude within 0.5 % of their 20 ns values after 3 ns; the first nanosecond
still carries the kick (0.645 V).

### Wake from standby (`vco_stress.sp`)

| corner, band, vt | standby_ua (dual core, legs off) | start_ns | amp_v | wake_stress_v | command |
|---|---|---|---|---|---|
| ff, 0, 0.95 | 0.0042 | 52.9 | 0.716 | 1.614 | `--corner ff --set band=0 --set vt=0.95` |
| ff, 25, 0.95 | 0.0042 | 50.8 | 0.750 | 1.630 | `--corner ff --set band=25 --set vt=0.95` |
| tt, 13, 0.67 | 0.0071 | 61.2 | 0.581 | 1.488 | `--corner tt --set band=13 --set vt=0.67` |
| ss, 31, 0.25 | 0.070 | 67.2 | 0.385 | 1.329 | `--corner ss --set band=31 --set vt=0.25 --set tstop=200n` |

(dirs `runs/vco/final_stress_<corner>_<band>_<vt>`). The start does not overshoot: the
largest stress over the whole wake equals the steady one. Most of start_ns is the reference
mirror coming up (a deliberate soft start, see failure 9); at ss the amplitude then creeps
for another ~100 ns with the mirror's last few percent. The 200 ns ss run took 6 min on
a loaded machine, over the 5 minutes a run should take.

en low (scratch operating-point deck in the run folder, tt and ss): c and both gates within
16 uV of vss, no current but leakage: 7 nA (tt) and 71 nA (ss, 125 C) for the dual core.

### Coupling (scratch deck in the run folder)

`vco_tune.sp` with core B detuned by an extra 2 fF or 8 fF on each of pb and nb (8 fF is
~1 % of core B's free-running frequency), tt, band 13, vt 0.67: both cores at one frequency
(7.9901 / 7.9591 GHz), 0.03 / 0.13 ps apart, amplitudes within 0.02 mV.

## What sets the swing (R11), and what it leaves

The tank sits at vdd, so the pair's drains, the varactor gates and the off bank switches'
plates reach vdd + A against vss (A the single-ended peak). At ff (1.26 V) that leaves
A <= 0.39 V. The loop regulates current, not amplitude, so the amplitude follows the tank's
loss: at a fixed band and reference, ff gives ~1.25 x and ss ~0.75 x the tt amplitude
(scratch runs at band 16 on an earlier iteration with R_T = 150 Ohm, one factor at a time:
coil Q 12 +8 %, vdd 1.26 V +5 %, ff devices and capacitors +12 %, -40 C -1 %). The reference is set so that the worst band at
ff stays at 1.63 V (20 mV under the limit); that leaves 0.57-0.63 V differential at tt,
by band and vtune (0.58 V at the 8 GHz preset, so the 0.6 V wished for at the SSPD is
not quite met), and 0.39-0.53 V at ss.

The amplitude scales with the ib leg. The bench feeds an ideal 10 uA; a leg 5 % high at ff
would take the stress to ~1.65 V. The bias block's leg current at ff must be checked against
this at integration.

## Design failures (cause, fix)

Each design failure of these blocks, with its cause and fix, is in
`docs/design-notes.md` under this group's heading.

## Not done, or open

- The measurements written in the two benches (frequency from crossings, peak amplitude,
  stress over terminal pairs, start time, settling check) have no tests yet with known
  answers; they belong in `tests/`, outside this block's files.
- Core mismatch was not simulated beyond the detuning above; no Monte Carlo.
- The specification's crossings (slow and cold; fast and hot at low supply; passives
  against transistors) were not run.
- No phase noise or jitter estimate (the noise bench's impulse sensitivity and .noise runs
  are not built); the class of operation at tt is ~160 degrees of conduction (scratch run).
- Kvco varies about 3:1 along vtune within a band; a varactor biased to centre its edge near
  0.6 V would need an AC-coupled gate and a bias, not tried.
- The tt amplitude is below 0.6 V in half the bands, and ss gives 0.39-0.53 V: the SSPD's gain
  (and so the loop bandwidth) moves with it.
- The wake at ss needs tstop = 200 ns, more than 5 minutes of simulation.
- Coil values are estimates, not an EM extraction; the loads are 30 fF stand-ins.
