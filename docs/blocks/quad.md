# Clock distribution: quad_div, pre_buf, clk_buf

The 4 GHz I/Q clock path from core B's tank to the eight lane clocks. Every figure here
comes from the **schematic** (hand-written SPICE with junction areas and the blocks'
estimated wire loads, no extraction) and names the command that made it. No jitter or
phase noise is given here.

## Blocks and ports

| file | subcircuit | what it is |
|---|---|---|
| `ip/quad_div.sp` | `.subckt quad_div ip in i_p i_n q_p q_n en ib vdd vss` | two tail-less CML latches in a ring, AC-coupled clock, one CML output buffer per phase |
| `ip/pre_buf.sp` | `.subckt pre_buf inp inn outp outn en ib vdd vss` | one CML stage, 4.5 mA tail, drives four clk_buf and the tree to them |
| `ip/clk_buf.sp` | `.subckt clk_buf inp inn outp outn en ib vdd vss` | one CML stage, 0.8 mA tail, 20 um x 0.2 um input pair (4 um^2) |
| `benches/quad_tb.sp` | plain ngspice deck | quad_div + 2 pre_buf + 8 clk_buf, 30 fF a side at each lane output |

`en` high = on in all three; `en` low grounds the block's mirror gates (an inverter and
an NMOS pull-down per block), so only leakage flows. Each `ib` ends in an NMOS diode.

## Floorplan assumed and estimated wire loads

- quad_div sits beside core B; the two pre_buf sit beside quad_div, and all three sit at
  the centre of the four lanes. The route quad_div to pre_buf is then about 75 um:
  15 fF a side (`CWI1/2` in pre_buf). At 50 fF (the first estimate, ~250 um) the
  divider's outputs were too slow (see failures 4 and 5); the layout must keep this
  route short.
- pre_buf to the four lanes: an H-tree centred on the lanes, 100 fF a side (`CWO1/2` in
  pre_buf), the plan's budget, lumped at the driver.
- clk_buf to its lane's samplers: about 100 um, 20 fF a side (`CWO1/2` in clk_buf). The
  samplers themselves are the bench's 30 fF a side.
- The tank to quad_div route is not modelled (short by the floorplan above).

## Figures (schematic)

Command: `python3 benches/spicerun.py benches/quad_tb.sp --corner C --dir runs/quad/quad_tb_C`
with C = tt, ss, ff (the corners of the locked limits file). Source: 8.000 GHz, two
sines at vdd +-0.375 V in antiphase through 140 Ohm each; every ib from a 10 uA source.

| figure | tt | ss | ff |
|---|---|---|---|
| err_ps (signed largest lane spacing error, no mismatch) | -0.012 | -0.017 | -0.009 |
| swing_mv (smallest lane output, peak differential) | 319 | 236 | 311 |
| slope_mvps (smallest, lane buffer inputs, differential) | 8.03 | 5.20 | 9.56 |
| cin_p_ff = cin_n_ff (quad_div input, a side, small signal at the balanced point) | 30.0 | 30.1 | 29.5 |
| p_div_mw (quad_div) | 4.89 | 3.83 | 5.66 |
| p_pre_mw (both pre_buf) | 11.41 | 9.45 | 13.48 |
| p_lane_mw (all eight clk_buf) | 7.74 | 7.03 | 8.15 |
| power_mw (all of the above and the eleven 10 uA legs) | 24.17 | 20.44 | 27.43 |
| standby_uw (en low, the legs off at their source) | 0.26 | 3.17 | 0.04 |

Power is budgeted at tt only (quad_div <= 5, pre_buf ~12, clk_buf ~8.8 mW): all three
are inside. The nominal error is systematic only; with every device nominal the ring and
both paths are symmetric, and what is left (0.01-0.02 ps) is the settling of the clock
coupling in the 2-3 ns window: the same deck measured over 2.5-3.5 ns at tt (a copy in
the run folder with the window moved) gave -0.008 ps.

Frequency and amplitude range, same deck with `.param fin` set to 7.4e9 or 9.5e9 (copies
in the run folder; the known-answer signals follow fin):

| corner | 7.4 GHz swing_mv / slope_mvps | 9.5 GHz swing_mv / slope_mvps |
|---|---|---|
| tt | 331 / 8.23 | 280 / 7.56 |
| ss | 263 / 5.44 | 163 / 4.32 |
| ff | 318 / 9.82 | 288 / 8.95 |

err_ps stayed within +-0.02 ps in all six. At ss, 8 GHz, with the tank at +-0.35 V a side
instead of +-0.375 V: swing 229 mV, slope 5.03 mV/ps, err_ps -0.017 ps. The crossings of
the specification's ranges (slow and cold, fast and hot at low supply) were **not run**.

Operating point at tt (the bench with a `print` of device currents after its `op`, a copy
in the run folder): pre_buf tail 4.46 mA with its common source at 0.215 V; clk_buf tail
0.81 mA; quad_div buffer tails 0.73 mA each; quad_div clock devices 0.50 mA each at DC.

## The measurement and its checks

`err_ps` is measured in the deck: for each lane, the first rising zero crossing of
(I+ - I-) after 2 ns, the next rising crossing of (Q+ - Q-), their difference less
T/4 with T = 2/fin; the largest magnitude of the four, with its sign. The same code runs
first on eight ideal differential pulse pairs with known errors: -1.3, +0.8, +0.2, +0.5 ps
(worst first) and +0.5, +0.2, -0.8, +1.3 ps (worst last). If either answer is off by more
than 0.02 ps the deck prints an error (spicerun.py then fails) and no err_ps. A lane swing
under 100 mV also prints an error and no err_ps. Checked on copies of the deck in the run
folder, at tt:

| planted fault | result |
|---|---|
| sign of the spacing flipped in the code | run fails: self-test gave +1.3 on -1.3 and -1.3 on +1.3 |
| T/2 instead of T/4 (factor of 2) | run fails: self-test gave -63.8 and -63.3 ps |
| en tied low (dead chain) | run fails: lane swing 6.6e-12 mV; the crossings alone did not catch it (residual noise still crosses zero) |
| lane 2's Q buffer outputs swapped | err_ps = 124.97 ps (lane2_ps), the swapped lane |

## Lane buffer matching (R9)

- Kit figure: the IHP SG13G2 ngspice models, lv MOS mismatch parameters, give
  `sg13g2_lv_nmos_delvto_mm = 3.9 mV` applied as `agauss(0, 3.9 mV / sqrt(W L / um^2))`
  per device (so 3.9 mV um for Vt per device), and `factuo` 0.5 % / sqrt(W L / um^2).
  The model file states its values are one-sigma.
- clk_buf pair: W L = 20 um x 0.2 um = 4.0 um^2; at tt, gm = 3.90 mS at 0.406 mA a side
  (gm/Id = 9.6 /V), from the `op` print above.
- 1-sigma input offset of the pair: Vt 3.9 x sqrt(2)/2 = 2.76 mV; beta 0.35 % x Id/gm =
  0.37 mV; load resistors (rppd 4 um x 6 um: 0.28 % each, the spread of 30 such resistors in
  one operating point with the kit's res_typ_mismatch section, a deck in the run folder) 0.38 % x Id/gm = 0.40 mV;
  together about 2.8 mV.
- At the measured 8.0 mV/ps (tt): 0.35 ps per lane buffer, 0.50 ps for a lane's I-Q
  pair (two buffers). This is a hand estimate from the kit's figures.

## Mismatch Monte Carlo (estimate, not the sign-off's run)

30 fixed seeds (`.options seed=1..30`) of `benches/quad_tb.sp` at tt with the kit's
mismatch sections (mos_tt_mismatch, res_typ_mismatch, cap_typ_mismatch) in place of the
typical ones, through spicerun.py's header and run functions (a script kept in the run
folder, not committed):

- per-lane spacing error: sigma 1.75 ps; the part common to the four lanes (quad_div and
  both pre_buf) 1.67 ps; the lane-specific part 0.68 ps;
- err_ps (worst lane): mean +0.20 ps, sigma 2.34 ps, mean +- 3 sigma = -6.8 / +7.2 ps,
  range -3.25 / +5.00 ps; slope_mvps down to 6.2 in the worst sample.
- With mismatch in one block only (10 seeds each): quad_div alone 1.52 ps common sigma,
  both pre_buf alone 0.69 ps.

**The quadrature row (+-2 ps at 3 sigma) is not met by this design: about 3.5x too
large.** The nominal row (+-2 ps) is met at all three corners.

Where the error comes from (from the block-only runs and an earlier per-group run on a
previous sizing): the buffers whose bandwidth is below 4 GHz. Such a stage amplifies its
own offset by its DC gain (about 1.9 in quad_div's output buffer and in pre_buf) but the
signal's slope by its 4 GHz gain (about 0.5-1), so each one converts offset to time 2-4x
worse than offset / input slope. The tail current of the I path against the Q path also
moves the spacing: 0.017 ps per % of pre_buf current and about 0.01 ps per % of a lane
buffer's (bench with one leg at 11 uA, copies in the run folder).

Directions not yet tried: capacitively degenerated stages in quad_div's output buffers
and pre_buf (DC gain below the 4 GHz gain); more current in the quad_div buffers and
pre_buf than the budgets allow (the slope at the lane inputs is about I/C with C about
330 fF a side); a lane buffer input with a smaller capacitance for its 4 um^2.

## Not met or open

- quadrature_mismatch: estimate above, not met.
- Slope at the lane buffer inputs (R9's >= 10 mV/ps): 8.0 at tt, 5.2 at ss, 9.6 at ff.
  The four clk_buf inputs are about 45 fF each (small-signal AC at 4 GHz at the
  operating point, a characterisation deck in the run folder), twice what R9 assumed, so
  pre_buf sees about 330 fF a side; within ~6 mW it cannot reach 10 mV/ps.
- quad_div's input capacitance is 30 fF a side at tt (the limit) without the cap_cmim
  plate parasitics, which the schematic models leave to extraction.
- The extracted layout, the crossings of the ranges, and the 30-sample mismatch row under
  signoff were not run.

## Design failures

Each design failure of these blocks, with its cause and fix, is in
`docs/design-notes.md` under this group's heading.
