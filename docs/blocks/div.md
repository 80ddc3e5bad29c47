# Frequency-locked helper: div_cml, div_tspc, div64, pfd, dz_pump

The helper that acquires frequency before the sampling loop takes over: a divide-by-32
(one CML stage, then TSPC) with a further /2 tap, a tri-state PFD of kit flip-flops and a
dead-zone charge pump. Every figure here comes from the **schematic** (hand-written SPICE
with junction areas on every MOS and the estimated wire loads written in the cells; no
extraction) and names the command that made it. No jitter or phase noise is given here.

## Blocks and ports

| file | subcircuit | what it is |
|---|---|---|
| `ip/div_cml.sp` | `.subckt div_cml ip in op on cmos_out en ib vdd vss` | tail-less static CML /2 (master-slave), AC-coupled clock, CML-to-CMOS: differential pair, AC-coupled self-biased inverter, two inverters (27 MOS, 5 MIM, 9 rppd) |
| `ip/div_tspc.sp` | `.subckt div_tspc ck q qb rst vdd vss` | one TSPC /2 stage, reset on its precharged node (13 MOS) |
| `ip/div64.sp` | `.subckt div64 ip in d32 d64 en ib rst vdd vss` | level above: div_cml then five div_tspc; d32 after the fourth, d64 after the fifth |
| `ip/pfd.sp` | `.subckt pfd ref div up dn en vdd vss` | two sg13g2_dfrbpq_2 (D high), sg13g2_nand2_1, sg13g2_dlygate4sd1_1 in the reset, sg13g2_and2_1 with en |
| `ip/dz_pump.sp` | `.subckt dz_pump up dn out en ib vdd vss` | difference logic, one current-ramp delay per side, AND of the pulse with its delayed copy, drain-switched pump (68 MOS, 2 MIM) |
| `benches/div_tb.sp` | plain ngspice deck, `{fin_ghz}` | div64 from a tank-like source, PFD and logic loads |
| `benches/pfd_tb.sp` | plain ngspice deck | pfd + dz_pump into a 0.6 V source, skew swept inside the deck |

Interfaces the other blocks rely on:

- `div_cml` `en` low: the reference diode is shorted (clock pairs and converter tail off),
  the self-biased inverter's footer is off, `cmos_out` rests **high**. `op`/`on` rest at vdd.
- `div64` `rst` high holds every TSPC stage with q = 0, with or without a clock. The TSPC
  nodes are dynamic while their clock rests, so **the logic keeps `rst` high whenever
  `en` is low** (standby). After `rst` falls, the first rising edge of `cmos_out` raises
  every stage's q in turn (d32 about 0.5 ns, d64 about 0.75 ns after it at tt, from a
  scratch copy of div_tb with the waveforms written, in the run folder), then they count.
- `div_cml` input: about 12 fF a side, equal on both sides (figures below), AC-coupled: the
  tank's DC level does not reach any gate.
- `pfd` `en` low: up = dn = 0. `dz_pump` `en` low (the logic at handoff, R1): out is
  high-Z, both bias gates at their rails, leakage only.
- Each `ib` ends in an NMOS diode: `div_cml` 0.3/0.13 um, `dz_pump` 0.3/0.26 um.

## Design

**div_cml.** The tank's nodes sit at vdd and swing +-0.375 V, so they are AC-coupled
(24 fF MIM a side) onto the clock gates, biased through 10 kOhm at the reference diode's
gate voltage. The latches are tail-less (clock transistors' sources on vss): with a tail
the stack of tail, clock pair, latch pair and load did not fit in 1.14 V (failure 2).
Loads are 1.9 kOhm rppd, pairs 3 um, clock switches 5 um. The slave's outputs drive a
differential pair (tail mirrored from ib, 3.7 kOhm loads, 0.75 V swing) whose output is
AC-coupled into a self-biased inverter; two inverters follow. A CMOS inverter biased at
its own switching point is too slow to amplify a small 4.5 GHz signal in this process
(failure 3), so the pair gives it a large swing first.

**div_tspc.** The 9-transistor positive-edge TSPC flip-flop with D = qb. Reset pulls the
precharged node b low and cuts its precharge with a series PMOS, so qb = 1 and q = 0
statically; a reset device in the qb pull-up path was too slow (failure 6). The stage-1
PMOS stack (1.4 um) sets the speed at ss. All five stages use the same cell.

**pfd.** Kit flip-flops with D tied high, reset by NAND(up, dn) through the kit's
shortest delay cell and an AND with en. The delay keeps the reset until the later output
has fully risen, so a small skew gives two full-height pulses that start the skew apart
and end together, never a runt on one side.

**dz_pump.** The pump works on the difference of the PFD's outputs, not on each output:
`pu = up & en & !dn`, `pd = dn & en & !up`, so the shared pulse length (the PFD's reset
time, about 0.4 ns) never enters the dead zone. Each side: the other input through three
inverters (the difference pulse is widened by a fixed delay), a node precharged high and
discharged by a current mirrored from ib while the pulse lasts (the dead zone's
bias-defined part), an inverter at its switching point, NAND of the pulse with that
delayed copy, drivers, and the switch. The pump is drain-switched: the current sources'
own gate-source voltage never moves (failure 8). The ramp currents of the two sides
differ (2.8 and 4.2 um sources) to centre the dead zone at the PFD's pins at tt.

## Figures: divider (schematic)

Command: `python3 benches/spicerun.py benches/div_tb.sp --corner C --dir runs/div/div_C_F --set fin_ghz=F`
with C = tt, ss, ff (the corners of the locked limits file). Source: two sines at vdd
+-0.375 V in antiphase through 140 Ohm each; ib from a 10 uA source; d32 loaded by one
flip-flop CLK gate and 10 fF, d64 by one and 20 fF. Each run checks its measurement on a
known answer (input period, a 20 fF reference: `cref_ff` 20.01-20.04 in every run).

Counting (`count_ok` = 1 when each of 3 d32 periods and 2 d64 periods is within 0.25 of
32 and 64 input periods; the range is the spread of those ratios):

| corner | fin_ghz run | counts | fails |
|---|---|---|---|
| tt | 7.4, 8.0, 8.6, 9.0, 9.5, 10.0, 11.0, 12.0, 12.5, 13.0 | 7.4 to 12.5 (d32 31.94-32.05, d64 63.98-64.00) | 13.0 (divides by 48) |
| ss | 7.4, 8.0, 8.6, 9.0, 9.2, 9.35, 9.5, 9.7, 10.0 | 7.4 to 9.5 (d32 31.94-32.05, d64 64.00) | 9.7 (divides by 48), 10.0 (irregular periods of 48-74) |
| ff | 7.4, 8.0, 9.0, 10.0, 11.0, 12.0, 13.0 | 7.4 to 13.0, the highest run (d32 31.96-32.04, d64 64.00) | none run |

A failure is a run that stops because an output edge is missing (spicerun reports the
failed measurement); the divide ratio quoted is from the edges that were measured (for
example tt 13.0 GHz: d32 periods of 3.69-3.70 ns = 48 input periods).

Highest input that counts: **12.5 GHz at tt, 9.5 GHz at ss, >= 13 GHz at ff**. The first
TSPC stage then runs at 6.25, 4.75 and >= 6.5 GHz (R8 asks >= 4.5 GHz at tt). The VCO's
fmax at each corner comes from the oscillator bench, not from here; the plan's 8.6 GHz at
tt leaves 3.9 GHz.

The slow crossing (ss MOS, fast passives: res_bcs and cap_bcs, 125 C, 1.14 V), run once
outside CI with the corner header swapped:
`python3 -c "import sys; sys.path.insert(0,'benches'); import spicerun as s; from pathlib import Path; f='F'; d='runs/div/xss_'+f; h=s.header('ss').replace('res_wcs','res_bcs').replace('cap_wcs','cap_bcs'); b=s.render(Path('benches/div_tb.sp').read_text(), d, {'fin_ghz': f}); t,_,r=b.partition(chr(10)); g,_=s.run(t+chr(10)+h+r, d, name='div_tb'); [print(k,'=',v) for k,v in g.items()]"`
with F = 8.6, 9.0, 9.2, 9.3, 9.4: counts at 8.6-9.2 GHz (d32 31.94-32.05), at 9.3 GHz the
count is right but d32's edges move by 0.2 input periods (d32 31.80-31.98), 9.4 GHz fails
(divides by 48). The plan puts the VCO near 9 GHz there: **margin about 0.2 GHz**, thin.

Power and input capacitance (same commands; `p_cml_mw` is the supply with the TSPC chain
held in reset, i.e. div_cml with its load and the 10 uA leg; `p_tspc_mw` the difference
when counting):

| corner, fin | p_cml_mw | p_tspc_mw | p_total_mw | cinp_ff / cinn_ff |
|---|---|---|---|---|
| tt 8.0 GHz | 1.565 | 0.194 | 1.760 | 11.70 / 11.70 |
| tt 9.5 GHz | 1.554 | 0.233 | 1.787 | 11.78 / 11.82 |
| tt 12.5 GHz | 1.426 | 0.335 | 1.761 | 11.89 / 12.05 |
| ss 8.0 GHz | 1.190 | 0.206 | 1.396 | 11.92 / 11.96 |
| ss 9.5 GHz | 1.136 | 0.232 | 1.368 | 12.00 / 12.08 |
| ff 8.0 GHz | 1.786 | 0.232 | 2.018 | 11.39 / 11.34 |
| ff 13.0 GHz | 1.792 | 0.357 | 2.149 | 11.59 / 11.72 |
| crossing 9.2 GHz | 1.242 | 0.205 | 1.446 | 10.97 / 10.98 |

Budgets: div_cml <= 2.5 mW (1.57 mW at tt, 1.82 mW at ff 11 GHz, the largest run), the
five TSPC stages <= 0.5 mW together (0.17-0.36 mW over all runs). Input capacitance <= 30 fF a side:
about 12 fF, the two sides within 0.16 fF of each other.

Standby (a scratch copy of the deck with en = 0, rst = 1 and the tank still driven, in
the run folder): 10.2 uA from the supply at tt, 10.4 uA at ss, of which 10 uA is the
bench's ib source into the shorted reference; d32 = d64 = 0, cmos_out = vdd. Not a
committed bench; the standby row belongs to the standby bench.

## Figures: PFD and dead-zone pump (schematic)

Command: `python3 benches/spicerun.py benches/pfd_tb.sp --corner C --dir runs/div/pfd_C`
with C = tt, ss, ff. Edges at 250 MHz: ref through a sg13g2_buf_1, div through a
sg13g2_inv_1 and 10 fF of wire. Skews are measured at the PFD's pins (`skew0_ps`: 1.9 ps
at tt for equal source edges); + = ref first = UP. Self-checks in every run: a 1 mA x
100 ps reference pulse integrates to `qref_fc` = 100.0, and a 300 ps source step moves the
pin skew by 300 ps.

| figure | tt | ss | ff |
|---|---|---|---|
| dz_up_ps (UP edge, +5 fC) | 61.7 | 57.0 | 75.6 |
| dz_dn_ps (DN edge, -5 fC) | -60.2 | -69.6 | -58.0 |
| q_0_fc (zero skew) | 0.003 | 0.04 | 0.002 |
| q_p150_fc / q_p300_fc | 507 / 922 | 490 / 829 | 474 / 957 |
| q_m150_fc / q_m300_fc | -348 / -643 | -330 / -585 | -334 / -647 |
| gain_up_ma (150-300 ps, out at 0.6 V) | 2.76 | 2.26 | 3.22 |
| gain_dn_ma | 1.97 | 1.70 | 2.09 |
| i_up_025_ma / i_up_095_ma (compliance ends) | 2.93 / 1.85 | 2.45 / 1.28 | 3.36 / 2.44 |
| i_dn_025_ma / i_dn_095_ma | 1.48 / 2.04 | 1.27 / 1.78 | 1.54 / 2.18 |
| p_pfd_idle_uw (zero skew, 250 MHz) | 60.3 | 53.2 | 68.5 |
| p_dz_idle_uw (zero skew, 10 uA leg included) | 75.2 | 70.2 | 80.2 |
| q_off_fc (en low, +300 ps) | -0.001 | 0.001 | 0.000 |
| leak_off_na (en low, out 0.25 and 0.95 V) | 0.51 | 3.29 | 0.09 |

- Pump current >= 1 mA (10x the sampling pump's 0.1 mA peak) over 0.25-0.95 V at every
  corner: least 1.27 mA (ss).
- Dead zone: +61.7/-60.2 ps at tt (the plan's +-60 ps). At ss the DN edge (69.6 ps) and at
  ff the UP edge (75.6 ps) are beyond T_vco/2 = 62.5 ps at 8 GHz; see open items.
- The charge is zero inside the dead zone and rises steeply at its edge: the narrowest
  pulse the switch drivers pass is tens of ps, so within a few ps of the edge the charge
  reaches that of a pulse tens of ps wide (50-150 fC in scratch sweeps at 4 ps steps
  during the sizing, run folder), then grows at the gain. The pump does not push with a
  vanishing force at its edge; the bench's figures do not resolve this step.
- PFD <= 0.2 mW and dz_pump <= 0.2 mW idle: 60 and 75 uW at tt.

## What was run and what was not

Run: the commands above at tt, ss and ff, and the slow crossing for the divider. Not
run: the divider and the PFD at the other crossings (cold at 1.14 V; hot at 1.26 V; the PFD
at the slow crossing); a mismatch run of the dead zone's centre; the dividers with the
real VCO tank (the bench's source stands in for it); the blocks in the closed loop. The
first-harmonic input capacitance is measured while dividing, not by a small-signal run.
The decks' measurements carry the self-checks named above; no separate tests of them
were written with these files.

## Design failures

Each design failure of these blocks, with its cause and fix, is in
`docs/design-notes.md` under this group's heading.

## Open items

- Dead zone beyond T_vco/2 on one side at ss (DN, 69.6 ps) and ff (UP, 75.6 ps): the UP
  side (PMOS switch, two drivers) and the DN side (NMOS switch, three drivers) move in
  opposite directions with process and temperature. Making both sides' driver chains and
  switch thresholds alike is the next step; not done.
- Divider margin at the slow crossing about 0.2 GHz over the plan's 9 GHz.
- The divider's and the PFD's other crossings, and a mismatch run of the dead zone's
  centre, were not run.
