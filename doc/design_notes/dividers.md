# Design notes: dividers

These are the failures met in designing div_cml, div_tspc and div64, each with its cause,
its fix and the run that showed it. Every run is on the schematic.

## 1 Divider held at its balanced point

With the first sizes (clock switches 3 µm, pairs 1-1.5 µm, loads 1-2.4 kΩ) nothing toggled
at ss at any frequency.

- Cause: the latch loop gain was below 1. The pairs' gates sit near vdd and their sources
  near vss, so they run at a large overdrive and a low gm/I. A noiseless run also starts a
  divider at its symmetric operating point.
- Fix: 5 µm clock switches, 3 µm pairs and 1.9 kΩ loads. The bench starts from an
  unbalanced slave latch (`.ic`), which stands in for noise.
- Run: `benches/div_tb.sp` at ss.

## 2 No room for a tail current source

With a mirrored tail under the clock pair the tail sat at 40 mV, in triode, and the latch
current fell to half at tt.

- Cause: tail, clock pair, latch pair and a 0.45 V load drop do not fit in 1.14-1.2 V.
- Fix: tail-less latches whose clock gates are AC-coupled and biased at the reference
  diode's gate voltage.
- Run: `benches/div_tb.sp` at tt.

## 3 Self-biased inverter too slow at 4.5 GHz

The first converters (an AC-coupled self-biased inverter on one slave output, then a
resistor-loaded NMOS stage) gave 0.1-0.4 V at 4-4.75 GHz, and the TSPC saw no clock at ss.

- Cause: at its switching point a 0.8/1.3 µm inverter carries 15 µA, in moderate inversion.
  Its unity-gain frequency into 5 fF is 7.3 GHz at tt and 4.7 GHz at ss.
- Fix: a differential pair with a 0.75 V swing in front, so the inverter works in large
  signal.
- Run: `benches/div_tb.sp` at ss, and AC runs of the inverter in the run folder (not kept).

## 4 PMOS header cost the converter's swing

With a 3 µm PMOS header on the self-biased inverter the first TSPC dropped edges at
9.5 GHz, tt (periods of 4 and 7 input periods on its output).

- Cause: the header took about 0.1 V of the inverter's swing.
- Fix: a 4 µm NMOS footer, with a PMOS pull-up on the inverter's output for standby.
- Run: `benches/div_tb.sp` at tt with `--set fin_ghz=9.5`.

## 5 cmos_out's duty cycle starved the TSPC

At 9 GHz, ss, cmos_out was high for 140 ps and low for 80 ps (64 %), and the first TSPC
stage lost edges.

- Cause: the chain after the pair stretches one phase, and the TSPC needs its low phase to
  precharge.
- Fix: an output stage of equal widths (2.6/2.6 µm), whose low switching point brings the
  duty cycle to 48 % at 8 GHz, tt and 51 % at 9 GHz, ss.
- Run: a copy of `benches/div_tb.sp` with the waveforms written, in the run folder.

## 6 TSPC reset too slow in the qb pull-up

A reset PMOS in series with the stage-3 pull-up left qb at 0.73 V within the half period
at 4.5 GHz, ss.

- Cause: the series device slows the one transition that must finish in half a period.
- Fix: reset acts on the precharged node b (a pull-down and a series PMOS in the
  precharge), and the stage-1 PMOS stack is 1.4 µm, which is what limits the stage at ss.
- Run: single-stage runs from a sine clock through 300 Ω in the run folder (5.25 GHz at
  ss, 7.5 GHz at tt).

## 7 Converter marginal at the slow crossing

At slow MOS with fast passives (125 °C, 1.14 V) the divider counted only to 8.8 GHz.

- Cause: fast passives lower the converter's rppd loads and its MIM coupling.
- Fix: converter tail 8 to 10 µm and loads 3.2 to 3.7 kΩ. The divider then counts to
  9.2 GHz at that crossing, and to 9.5 GHz at ss and 12.5 GHz at tt (from 9.2 and 12.0).
- Run: `benches/div_tb.sp` with the ss header's res_wcs and cap_wcs replaced by res_bcs and
  cap_bcs, through spicerun's `header`, `render` and `run` functions.

## 8 Converter in small signal at the cold slow crossing

At X1 of the crossings (ss, 1.14 V, -40 °C, worst-case passives, coil Q 12) div64
miscounted from 7.9 to 8.345 GHz with the tank's 0.176 V a side and the bias block's
6.41 µA leg. At 8 GHz cmos_out (c0) swung 0.17-1.21 V with its high phase 61 % of the
period, and at 8.345 GHz 0.45-1.19 V. Every node of the inverter chain was a near sine of
0.5-0.6 V peak to peak.

- Cause: the self-biased inverter and the two after it sat at their trip point, where
  Vtn + |Vtp| nearly equals the supply at ss, -40 °C and 1.14 V. Each stage had about unity
  gain at 4 GHz, so none restored the swing. The first TSPC stage failed on that c0, not
  on its own speed. Alone at X1, at 4 GHz, it divided from a rail-to-rail clock with 70 ps
  edges, with a 61 % high phase, and with a 0.2 V low level and 20 ps edges. It divided by
  3 with a 0.2 V low level and 70 ps edges, and it skipped on the recorded c0.
- Two mends that failed: a 16 µm tail with 2.6 kΩ loads, and then 6 µm pair devices,
  left the loads' swing at 0.61 V, because the latch outputs give the pair only about
  ±0.25 V at 4.17 GHz. The wider pair loaded them further.
- Fix: the pair drives a 6 µm PMOS mirror, whose output slews rail to rail into the two
  inverters. The coupling, the self-biased inverter and its footer are removed. The chain
  then shortened the high phase of c0 to 38 % at 9.5 GHz, ss, where the TSPC skipped, so
  the output PMOS is 4.4 µm (from 2.6 µm), which gives 47 % there and 50 % at 8.345 GHz, X1.
- Runs: `benches/div_tb.sp` at X1 with the crossing's drive and leg set as the crossings'
  div job sets them (`crossings.on_lines`, `with_legs`) and the waveforms written, by a
  script in the run folder. The first TSPC stage alone with shaped and recorded clocks,
  by a script in the run folder. At the corners, `python3 benches/spicerun.py
  benches/div_tb.sp --corner C --dir runs/div_C_F --set fin_ghz=F`.

The counts after the fix are given in the following table (schematic, circuits of commit
023e5dc, X1 driven at 0.176 V a side with a 6.41 µA leg, the corners at 0.375 V and 10 µA).
Before it, X1 miscounted at 8.0 GHz (d32 periods of 57.6-77.9 input periods).

| case | input | count | d32 periods | div_cml / TSPC power |
|---|---|---|---|---|
| X1 | 7.9 GHz | right | 31.96-32.04 | 0.984 / 0.165 mW |
| X1 | 8.1 GHz | right | 31.96-32.04 | 0.985 / 0.168 mW |
| X1 | 8.345 GHz (fmax) | right | 31.96-32.04 | 0.980 / 0.175 mW |
| X1 | 8.6 GHz | right | 31.96-32.04 | 0.986 / 0.172 mW |
| X1 | 8.8 GHz | right | 31.95-32.04 | 0.983 / 0.174 mW |
| tt | 8.0 GHz | right | 31.97-32.03 | 1.486 / 0.189 mW |
| tt | 10.1 GHz | right | 31.96-32.04 | 1.500 / 0.234 mW |
| ss | 9.5 GHz | right | 31.95-32.05 | 1.185 / 0.175 mW |
| ff | 10.2 GHz | right | 31.97-32.03 | 1.727 / 0.281 mW |

The vco bench's chirp at ss (`signoff sim signoff/sumloc.toml vco --corner ss`, commit
c50439a, 7.0 minutes) gives div_margin_ghz = 1.143 GHz against 1.166 GHz before. At tt
(7.9 minutes) the divider counts to the chirp's end, so the margin is at least 1.519 GHz.

At tt and 8 GHz div_cml takes 1.486 mW against 1.565 mW before (run DV), because the
mirror replaces the resistor loads at the same tail. The input capacitance is unchanged
(11.7 fF a side at tt, 12.1 fF at X1).
