# SUMLOC 8 GHz sub-sampling PLL

## 1 Description

SUMLOC is an 8 GHz sub-sampling PLL for IHP SG13G2 CMOS at 1.2 V ±5 % from -40 to 125 °C.
It is the shared receive clock of a four-lane, 16 Gb/s quarter-rate serial receiver and gives
every lane I and Q at 4 GHz. A dual-core high-swing class-C LC VCO is locked by a
sample-and-hold sub-sampling detector (SSPD) that drives a pulsed transconductance pump into a
passive filter, with no divider in the locked path. A frequency-locked helper (FLL: /32,
tri-state PFD, dead-zone pump) acquires frequency, the logic calibrates the band, and in
standby the filter voltage and the band code are held so that the loop relocks within
microseconds of waking.

The operating conditions and the frequency plan are given in the following table.

| parameter | value |
|---|---|
| supply vdd | 1.2 V ±5 % (1.14-1.26 V) |
| temperature | -40 to 125 °C |
| devices | sg13_lv MOS, rppd, cap_cmim and kit standard cells |
| reference | 247-253 MHz, 0/vdd square through 50 Ω with 100 ps edges |
| sampling ratio | 32 |
| VCO in lock | 7.904-8.096 GHz |
| lane clocks | eight CML outputs (I and Q of lanes 0-3) at f_vco/2, each side loaded by 30 fF |
| loop | type II, unity-gain crossover 5 MHz (3.25-6.75 MHz), phase margin ≥ 55° |
| logic clock | clk_ctrl = f_ref/4 |

Every row holds at the three corners of the following table unless it says otherwise.
The coil is the project's own model, so its Q is a corner parameter.

| corner | MOS | vdd | temperature | rppd, cap_cmim | coil Q |
|---|---|---|---|---|---|
| tt | typical | 1.20 V | 27 °C | typical | 11 |
| ss | slow | 1.14 V | 125 °C | worst case | 10 |
| ff | fast | 1.26 V | -40 °C | best case | 12 |

## 2 Block diagram

```
 ref 247-253 MHz ─► refbuf ─┬─► sspd ◄── vco core A ──► sspd_pump ─────────┐
   (50 Ω, 100 ps edges)     │   buffer, S/H, pulser      pulsed Gm          │
                            ├─► pfd ◄── div64 (/32) ◄── core A ─► dz_pump ──┼──► lpf ──► vtune ─► vco
                            │   tri-state  CML /2 + 5 TSPC       dead zone  │   R, C1, C2, T-switch hold,
                            └─► /4 ─► clk_ctrl (logic) ◄── d64 (/64 tap)     follower, presets, window
 vco core B ─► quad_div (CML /2, I/Q 4 GHz) ─► pre_buf ×2 ─► clk_buf ×8 ─► lanes 0-3 (I, Q)
 bias (self-biased) ─► a switched 10 µA leg to every block
```

Core A carries the detector and the divider, and core B the quadrature divider. The two
cores are coupled by 33 Ω rppd resistors and share vtune and the band code.

## 3 Pins

The IP's pins are the ports of the subcircuit `sumloc` in `ip/sumloc.sp`, listed in the
following table. Control inputs are 1.2 V CMOS levels from the logic, and every enable
also switches its blocks' bias legs off at the source.

| pin | direction | function |
|---|---|---|
| ref_in | input | reference clock |
| b0-b4 | input | band code of both cores, b0 the LSB (a set bit adds capacitance, so the frequency falls as the code rises) |
| en_ref | input | refbuf's ref_s and ref_pfd outputs (its /4 always runs) |
| en_vco | input | both VCO cores |
| en_sspd | input | detector |
| en_pump | input | SSPD pump |
| en_fll | input | PFD and dead-zone pump |
| en_div | input | div_cml of the /32 |
| en_lpf | input | filter bias, follower, window comparators and preset ladder, kept high in standby |
| en_clk | input | quad_div, both pre_buf and all clk_buf |
| hold | input | opens the filter's T-switch while the follower holds the middle node and vtune |
| preset1, preset0 | input | vtune preset: 00 none, 01 0.25 V, 10 0.6 V, 11 0.95 V |
| rst_div | input | holds every TSPC stage with q low, and must be high whenever en_div is low |
| clk_ctrl | output | f_ref/4 for the logic, also in standby |
| d64 | output | f_vco/64 for the logic's counter |
| win_lo, win_hi | output | vtune below 0.3 V, above 0.9 V (fractions of vdd, quoted at 1.2 V) |
| vtune | output | control voltage, for monitoring |
| lKi_p, lKi_n, lKq_p, lKq_n (K = 0-3) | output | lane K's I and Q clocks, CML, 4 GHz |
| vdd, vss | supply | 1.2 V and ground |

## 4 Blocks

The IP contains the leaf blocks of the following table, one hand-written SPICE subcircuit a
file in `ip/`. The budget is the plan's power at tt and the figure is the block's own
bench at tt. `ip/vco.sp` (two cores, two coils, coupling), `ip/div64.sp` and `ip/sumloc.sp`
are levels above the leaf blocks.

| block | function | budget at tt | at tt |
|---|---|---|---|
| bias | beta-multiplier reference, 18 switched 10 µA legs | ≤ 30 µW core | 14.8 µW core |
| coil | one core's 2 nH differential coil, pi model | | |
| vco_core | class-C core with amplitude loop, 5-bit bank, MOS varactor | ≤ 4.5 mW a core | ≤ 1.47 mW a core |
| refbuf | input buffer, ref_s and ref_pfd, /4 for the logic | ≤ 0.5 mW, ≤ 25 µW in standby | 0.110 mW, 24.6 µW |
| sspd | isolation buffer, sample-and-hold, pulser | ≤ 1 mW | 0.818 mW |
| sspd_pump | pulsed Gm pump | ≤ 0.3 mW | 0.254 mW |
| lpf | R, C1, C2, T-switch hold with follower, presets, window comparators | ≤ 10 µW | 104 µW, 3.5 µW in standby |
| div_cml | CML /2 with CMOS output | ≤ 2.5 mW | 1.57 mW |
| div_tspc | TSPC /2 stage, five in div64 | ≤ 0.5 mW all | 0.19 mW all |
| pfd | tri-state PFD of kit flip-flops | ≤ 0.2 mW | 60 µW |
| dz_pump | dead-zone charge pump | ≤ 0.2 mW | 75 µW |
| quad_div | CML quadrature /2 | ≤ 5 mW | 4.89 mW |
| pre_buf | CML pre-buffer, one a phase | ≈ 6 mW each | 5.7 mW each |
| clk_buf | CML lane buffer, eight | ≈ 1.1 mW each | 0.97 mW each |

The whole IP drew 30.0 mW at tt with all eight buffers loaded (run CI of section 6), against
the plan's 41 mW and the 50 mW row.

Every figure in this section comes from the schematic (hand-written SPICE with junction
areas and estimated wire loads) and was run by hand on circuits whose device lines are those
of commit 6727cc2, unchanged since. The commands are given with each table, with C the
corner. Runs at the crossings used a header of the crossing written by a script that is
not in the project, and say so. No jitter or phase noise is given for any block.

### 4.1 Bias

A beta-multiplier (M2 = 8 × M1, Rs of 101 rppd squares, about 5 µA a branch at tt) with a
start-up branch stays on in standby. Eighteen PMOS legs of 10 µA share seven enables. An
enable passes the mirror gate line to its legs through an NMOS, or pulls the line to vdd,
so every leg is off at its source. Each receiving block ends its leg in an NMOS diode, and
its pin must stay at or below 0.8 V at the highest leg current.

The legs, standby power and start-up are given in the following table
(`python3 benches/spicerun.py benches/bias_tb.sp --corner C --dir runs/lpf/bias_tb.C`).
The legs are loaded by stand-in diodes that put the pins at both ends and the middle of
0.3-0.8 V. Start-up is timed from a 10 µs supply ramp to ib_lpf at 90 % of its final value.

| figure | tt | ss | ff |
|---|---|---|---|
| leg current, mean (ileg_mean_ua) | 10.2 µA | 12.3 µA | 9.25 µA |
| leg spread, (max - min)/mean (ileg_spread_pct) | 1.5 % | 3.1 % | 1.2 % |
| highest pin (vpin_max_v) | 0.681 V | 0.860 V | 0.577 V |
| standby, every enable low (p_standby_uw) | 14.8 µW | 16.3 µW | 14.8 µW |
| all legs on (p_on_uw) | 234 µW | 269 µW | 225 µW |
| off leg (ileg_off_na) | 0.034 nA | 2.31 nA | 0.034 nA |
| start-up (tstart_us) | 7.62 µs | 7.69 µs | 7.55 µs |

At the four crossings the mean leg is 6.5-16.6 µA. At the crossing of slow MOS with fast
passives at 125 °C the 0.6u/2u stand-in pushes its pin to 0.94 V and that leg falls 8 %
short. Start-up works from 1 µs, 10 µs and 200 µs ramps at tt, ss and ff.

### 4.2 Reference buffer

A small always-on inverter (about 3 fF on the 50 Ω line) clocks a /4 of two kit
flip-flops that makes clk_ctrl, so the logic keeps its clock in standby. The /4 counts
falling ref_in edges and its phase is free. ref_s and ref_pfd, in phase with ref_in, each
leave through a NOR gate with en and a taper sized for their load (about 60 fF and 30 fF).
Both are held low when en_ref is low.

The reference path's figures are given in the following table
(`python3 benches/spicerun.py benches/sspd_tb.sp --corner C --dir runs/sspd/tb_C`).

| figure | tt | ss | ff |
|---|---|---|---|
| ref_s rise / fall, 20-80 % | 30.5 / 29.1 ps | 42.1 / 40.6 ps | 22.9 / 21.9 ps |
| ref_pfd rise / fall, 20-80 % | 29.7 / 27.4 ps | 41.7 / 38.9 ps | 21.9 / 20.3 ps |
| power, en high | 0.110 mW | 0.097 mW | 0.126 mW |
| standby power | 24.6 µW | 21.9 µW | 27.9 µW |

### 4.3 Oscillator

Each core is a cross-coupled NMOS pair (48 fingers of 1 µm) whose gates are AC-coupled
from the opposite drains (k ≈ 0.85) and biased from the amplitude loop through 3 kΩ. The
loop mirrors the pair's current in replicas against a 100 µA reference and integrates the
difference on node c. A tail resistor of 300 Ω with 2 pF degenerates the mean current
only, which gives the amplitude a stable point (without it the pair squegs). The bank has
five binary cap_cmim bits, the varactor is an sg13_lv_nmos with rfmode=1, and a set b4 or
b3 adds 15 or 10 µA to the reference to keep the amplitude flat over the bands. The swing
is set so that no lv device sees more than 1.65 V at ff. When en_vco is low, c and the gates
are pulled to vss. The coil is 2.0 nH differential, two coupled halves (k = 0.7) with
series R from coil_q, and its values are estimates.

Tuning over every band at vtune 0.25 and 0.95 V is given in the following table
(`python3 benches/spicerun.py benches/vco_tune.sp --corner C --dir runs/vco/tab/C_B_V --set band=B --set vt=V`,
30 fF stand-in loads on every tank side). Stress is the largest voltage between any two
terminals of any MOS of both cores over a cycle.

| figure | tt | ss | ff |
|---|---|---|---|
| frequency range | 7.432-8.553 GHz | 7.231-8.386 GHz | 7.650-8.714 GHz |
| smallest overlap of neighbouring bands | 80.3 MHz | 72.2 MHz | 76.2 MHz |
| band step | 26.2-37.5 MHz | 27.1-40.1 MHz | 24.6-35.8 MHz |
| tuning range of one band | 106.5-154.2 MHz | 99.7-144.9 MHz | 100.9-145.9 MHz |
| differential peak amplitude | 0.568-0.626 V | 0.392-0.533 V | 0.690-0.749 V |
| power, dual core | 2.46-2.93 mW | 2.25-2.61 mW | 2.71-3.29 mW |
| stress | 1.508 V | 1.403 V | 1.629 V |

Kvco varies about 3:1 along vtune within a band, because the varactor's inversion edge
lies near vtune 0.75 V. At tt, band 13 gives 96 MHz/V from 0.25 to 0.6 V and 277 MHz/V
from 0.6 to 0.95 V. At tt, 8.000 GHz lies at band 13 and vtune 0.67 V.

The wake from standby was run with `benches/vco_stress.sp` (same command form, the tanks
growing from a seeded noise current). At ff, band 25, vtune 0.95 V the wake peaks at
1.630 V, equal to the steady stress, and the amplitude reaches 90 % in 50.8 ns. Both cores
start at every corner from en alone (`make vco-start`, band 11, vtune 0.6 V, commit 6727cc2),
within 90 % of the final amplitude after 48.9 ns at tt, 67.8 ns at ss and 38.9 ns at ff.

### 4.4 Detector and pump

In sspd each tank side is AC-coupled into an NMOS source follower near 0.38 V whose sink is
driven from the opposite side (class AB). An 8 µm switch samples onto 15 fF (about 32 fF
with the pump input) at the falling edge of its clock, one gate after ref_s rises. A dummy
sampler on the other clock phase keeps the tank's load equal in both phases. A pulser makes
a pulse of about 0.46 ns after the sample. sspd_pump is a degenerated PMOS pair whose two
tails run while en_pump is high. The pulse only closes switches in the output devices'
sources, so the pump is high-impedance between pulses.

The detector and pump figures that the loop uses are given in the following table
(`python3 benches/spicerun.py benches/sspd_tb.sp --corner C --dir runs/sspd/tb_C`). The
delay is that of the VCO's rising crossing after ref_s, positive when the VCO is late, and a
late VCO raises vtune.

| figure | tt | ss | ff |
|---|---|---|---|
| detector gain, d(hp - hn)/d(delay) | -20.2 mV/ps | -16.5 mV/ps | -20.3 mV/ps |
| charge per ps of delay, per reference cycle | 2.19 fC/ps | 1.96 fC/ps | 1.98 fC/ps |
| Gm·τp | 108 fC/V | 119 fC/V | 97 fC/V |
| static skew | +0.59 ps | +8.4 ps | -5.3 ps |
| pulse width | 459 ps | 585 ps | 355 ps |
| sspd power | 0.818 mW | 0.738 mW | 0.865 mW |
| sspd_pump power | 0.254 mW | 0.221 mW | 0.293 mW |
| input capacitance a side, tracking | 27.2 fF | 27.2 fF | 27.1 fF |

The bench drives the detector at 0.75 V differential, above the tank's own amplitude, and the
held swing saturates near ±0.33 V. The response is monotonic over ±30 ps with the loop's
sign throughout.

### 4.5 Loop filter

The pumps drive a node that carries R (2.64 kΩ at tt) in series with C1 (51.2 pF at the
node), and C2 (3.21 pF at the node, varactors included) in parallel with them. A 0.5 kΩ
ripple resistor leads to vtune. C1 is connected through a T-switch of two series switches.
In standby hold opens it while a unity-gain follower of C1 drives the middle node and vtune,
so the switch on the C1 side sees only millivolts. One rppd ladder gives the presets (0.25,
0.6, 0.95 V) and the window taps (0.3, 0.9 V) as fractions of vdd. hold = 1 turns the window
and the ladder off whatever en_lpf is.

The filter's figures are given in the following table
(`python3 benches/spicerun.py benches/lpf_tb.sp --corner C --dir runs/lpf/lpf_tb.C`). The
crossover and margin are the model loop gain with Kpd = 1.33e-5 A/rad and
Kvco = 2π 150 MHz/V.

| figure | tt | ss | ff |
|---|---|---|---|
| crossover | 4.94 MHz | 5.48 MHz | 4.58 MHz |
| phase margin | 61.3° | 59.3° | 60.8° |
| window trips, low / high | 0.299 / 0.900 V | 0.282 / 0.852 V | 0.316 / 0.948 V |
| preset 0.25 / 0.6 / 0.95 V taps | 0.252 / 0.606 / 0.962 V | 0.240 / 0.575 / 0.913 V | 0.265 / 0.637 / 1.01 V |
| power, en high | 104 µW | 84.2 µW | 128 µW |
| leakage holding vtune at 0.6 V | 1.15 nA | 2.94 nA | 0.41 nA |

The hold path over 100 µs is given in the following table
(`python3 benches/spicerun.py benches/hold_tb.sp --corner C --dir runs/lpf/hold_tb.C`,
vtune 0.6 V, Kvco 150 MHz/V). Droop is that of C1, and the step is vtune's at reconnection.

| figure | tt | ss | ff |
|---|---|---|---|
| C1 droop | 1.89 mV | 1.13 mV | 2.54 mV |
| step at reconnection | 0.40 mV | 1.73 mV | -0.78 mV |
| vtune after less before | -0.05 mV | -0.64 mV | 0.39 mV |
| follower and bias in standby | 3.5 + 27.0 µW | 3.8 + 30.4 µW | 4.0 + 26.5 µW |

Over vtune 0.3-0.9 V at ss the droop and the step add to at most 9.8 mV against the
plan's 16 mV. The follower's error grows toward the window ends (+5.5 / -11.4 mV at ss).
The ladder draws about 0.1 mW whenever en_lpf is high and hold is low, ten times the plan's
10 µW (`lpf_active_power` in `signoff/pending`). It is off in standby.

### 4.6 Frequency-locked helper

div_cml divides core A by two with tail-less latches whose clock gates are AC-coupled
(24 fF) and biased at a reference diode's Vgs. A differential pair, an AC-coupled
self-biased inverter and two inverters turn its output into a rail-to-rail clock. When
en_div is low, cmos_out rests high. Five div_tspc stages follow, and d32 and d64 are the
fourth and fifth outputs. rst_div holds every stage with q low, and after it falls the first
rising edge of cmos_out raises each q in turn. The TSPC nodes are dynamic while their clock
rests, so rst_div must stay high whenever en_div is low.

The PFD is two kit flip-flops with D high, reset by NAND(up, dn) through the kit's
shortest delay cell and an AND with en. dz_pump works on the difference of up and dn, so
the PFD's shared reset pulse never enters the dead zone. Each side passes only the part of
its difference pulse that outlasts a current-ramp delay, then drives a drain-switched pump
of at least 1 mA. When en_fll is low, out is high-impedance.

The divider's range, power and input capacitance are given in the following table
(`python3 benches/spicerun.py benches/div_tb.sp --corner C --dir runs/div/div_C_F --set fin_ghz=F`).
A count is correct when every d32 and d64 period lies within 0.25 input periods of 32 and 64.

| figure | tt | ss | ff |
|---|---|---|---|
| counts correctly | 7.4-12.5 GHz | 7.4-9.5 GHz | 7.4-13.0 GHz (highest run) |
| div_cml power at 8 GHz (p_cml_mw) | 1.565 mW | 1.190 mW | 1.786 mW |
| five TSPC stages at 8 GHz (p_tspc_mw) | 0.194 mW | 0.206 mW | 0.232 mW |
| input capacitance a side at 8 GHz | 11.7 fF | 11.9 fF | 11.4 fF |

At the crossing of slow MOS with fast passives (125 °C, 1.14 V) the divider counts to
9.2 GHz, about 0.2 GHz above the plan's 9 GHz VCO top there.

The PFD and pump are given in the following table
(`python3 benches/spicerun.py benches/pfd_tb.sp --corner C --dir runs/div/pfd_C`). Skews
are measured at the PFD's pins, positive when ref leads (UP). A dead-zone edge is where the
charge a cycle crosses ±5 fC.

| figure | tt | ss | ff |
|---|---|---|---|
| dead zone, UP / DN edge | +61.7 / -60.2 ps | +57.0 / -69.6 ps | +75.6 / -58.0 ps |
| UP current at out 0.25 / 0.95 V | 2.93 / 1.85 mA | 2.45 / 1.28 mA | 3.36 / 2.44 mA |
| DN current at out 0.25 / 0.95 V | 1.48 / 2.04 mA | 1.27 / 1.78 mA | 1.54 / 2.18 mA |
| PFD power at 250 MHz, zero skew | 60.3 µW | 53.2 µW | 68.5 µW |
| dz_pump power, zero skew | 75.2 µW | 70.2 µW | 80.2 µW |
| leakage into out, en low | 0.51 nA | 3.29 nA | 0.09 nA |

The dead zone lies beyond T_vco/2 (62.5 ps) on the DN side at ss and on the UP side at ff,
because the PMOS and NMOS switch paths drift apart over corners (`fll_dead_zone` in
`signoff/pending`).

### 4.7 Clock distribution

quad_div is two tail-less CML latches in a ring, clocked by core B through 75 fF couplings
and biased at a reference diode's Vgs. The master gives I and the slave Q. Each latch
drives a CML output buffer, which keeps the route and the pre_buf input off the latches.
Each pre_buf (4.5 mA tail) sits beside quad_div at the centre of the lanes and drives four
clk_buf over a tree of about 100 fF a side. Each clk_buf (0.8 mA tail, 4 µm² input pair)
drives its lane's samplers. The route from quad_div to pre_buf must stay near 75 µm
(15 fF a side), because a longer one slows the divider's outputs. When en_clk is low, every
mirror gate is grounded and only leakage flows.

The chain's figures are given in the following table
(`python3 benches/spicerun.py benches/quad_tb.sp --corner C --dir runs/quad/quad_tb_C`,
8.000 GHz source through 140 Ω a side). err_ps is the signed largest of the four lanes'
spacing errors, the time from I's rising crossing to Q's less a quarter period.

| figure | tt | ss | ff |
|---|---|---|---|
| spacing error, no mismatch (err_ps) | -0.012 ps | -0.017 ps | -0.009 ps |
| smallest lane swing, peak differential | 319 mV | 236 mV | 311 mV |
| slope at the lane buffer inputs | 8.03 mV/ps | 5.20 mV/ps | 9.56 mV/ps |
| quad_div input capacitance a side | 30.0 fF | 30.1 fF | 29.5 fF |
| quad_div / both pre_buf / eight clk_buf | 4.89 / 11.41 / 7.74 mW | 3.83 / 9.45 / 7.03 mW | 5.66 / 13.48 / 8.15 mW |
| chain with its eleven 10 µA legs | 24.17 mW | 20.44 mW | 27.43 mW |
| standby | 0.26 µW | 3.17 µW | 0.04 µW |

The slope at the lane buffer inputs is below the plan's 10 mV/ps (`lane_slope` in
`signoff/pending`), because each clk_buf input is about 45 fF, twice the plan's estimate.

Under mismatch the chain misses the quadrature row. Thirty fixed seeds at tt with the
kit's mismatch sections, run outside signoff by a script that is not in the project, gave
err_ps a σ of 2.34 ps and a mean ± 3σ of -6.8 / +7.2 ps. Most of it comes from quad_div's
output buffers and pre_buf, whose DC gain exceeds their 4 GHz gain, so their offset turns
into time.

### 4.8 Logic

The logic (`rtl/`, clocked by clk_ctrl) holds the sequencer, the band search, the handoff,
lock and loss-of-lock detection, standby and the registers. Its ports and registers are in
`doc/logic.md`.

## 5 Operating modes

The modes below are those of the plan that the logic implements. The plan's timing budget
is given in the following table.

| step | budget |
|---|---|
| VCO start | ≤ 1 µs |
| band search | 5 × 2.6 µs |
| final band choice | ≤ 3 × 4.6 µs |
| FLL acquisition | ≤ 5 µs |
| SSPD settling and lock windows | ≤ 3 µs |
| cold lock, in all | ≤ 36 µs of the 50 µs row |
| relock after wake | ≈ 1 µs of the 2 µs row |

### 5.1 Cold start

Reset is asserted asynchronously. The bias comes up first, then both VCO cores at band 16
with vtune preset to 0.6 V. rst_div stays high until the divider is enabled.

### 5.2 Calibration

The search counts d64 against the reference. Five windows of 512 reference cycles set the
band bits from the MSB, where the target count is 256 and one count is about 31 MHz. Then
windows of 1024 reference cycles at the vtune end on the target's side pick, among b-1, b
and b+1, the band whose lock point lies nearest mid-vtune and inside the window
comparators' worst trip voltages. If no band fits, cal_fail is asserted and the loop stays
in FLL with the nearest band. Every window is timed in clk_ctrl, which runs without the
VCO, and a window with no result counts as zero.

### 5.3 Acquisition and lock

The FLL pulls the VCO until its phase lies within the SSPD's capture range. At handoff
en_fll falls and the SSPD pump takes over. The pump's bias needs about 60 ns after en_pump
rises, so its leg is enabled ahead of the handoff. Lock is declared on two windows of 256
reference cycles with a count of 128 ± 1.

### 5.4 Loss of lock

A count outside 128 ± 1, or a running difference of the d64 count against the reference
that drifts by more than one count, clears lock and re-arms the FLL. If the count is not
exact 5 µs later, or vtune leaves the window (win_lo or win_hi), the band search runs
again. When the reference stops, a watchdog in the d64 domain asserts ref_lost after 16 of
its cycles without a clk_ctrl toggle, clears lock and turns both pumps off. The sequencer
restarts at the band search when the reference returns.

### 5.5 Standby

The VCO gates are pulled to vss and the pumps, dividers and buffers are off, with rst_div
high. hold = 1 isolates C1 and the follower holds the middle node and vtune, so en_lpf stays
high. The band code is held in the logic, and the bias core and refbuf's /4 keep running.
The droop budget at 125 °C over 100 µs, reconnection step included, is 16 mV (4 MHz).

### 5.6 Wake

The VCO restarts, hold falls and the SSPD pump is enabled with the FLL disarmed, because
the divider restarts at a random phase and an armed FLL would drag the loop away. The
count decides lock as in 5.3.

## 6 Results

The following table gives each row of the specification with its limit and today's
figure. Kind is schematic (transistors), model or estimate. No figure comes from an
extracted layout yet. A row marked pending is printed in `signoff/pending`, and only a
`signoff` verdict of SIGNOFF PASS signs the IP off.

| row | limit | figure | kind | run | status |
|---|---|---|---|---|---|
| vco_range_low | ≤ 7.85 GHz | 7.432 GHz at tt, 7.231 at ss, 7.650 at ff (band 31, vtune 0.25 V) | schematic | VT | pending: vco_range_low (vco bench) |
| vco_range_high | ≥ 8.15 GHz | 8.553 GHz at tt, 8.386 at ss, 8.714 at ff (band 0, vtune 0.95 V) | schematic | VT | pending: vco_range_high (vco bench) |
| vco_band_overlap | ≥ 1 MHz | 80 MHz at tt, 72 at ss, 76 at ff | schematic | VT | pending: vco_band_overlap (vco bench) |
| vco_stress | ≤ 1.65 V | 1.508 V at tt, 1.403 at ss, 1.629 at ff, and 1.630 V in a wake at ff | schematic | VT, VS | pending: vco_stress (vco bench) |
| divider_range | ≥ 0 GHz | counts to 12.5 GHz at tt, 9.5 at ss, 13.0 at ff against a VCO top of 8.55, 8.39, 8.71 GHz | schematic | DV | pending: divider_range (vco bench) |
| lock_tt_phase | ≤ 10 ps | 0.84 ps rms over the last 20 reference cycles, from 20.1 ps | schematic | CI | met |
| lock_tt_count | 0 slips | 0 | schematic | CI | met |
| lock_phase | ≤ 10 ps | tt as above | schematic | CI | pending: lock_phase (lock bench, two-run form) |
| lock_count | 0 slips | tt as above | schematic | CI | pending: lock_count (lock bench, two-run form) |
| lock_sign | 0 | pending | schematic | | pending: lock_sign (lock bench, second run) |
| model_agreement | ≤ 20 % | pending | model | | pending: model_agreement (lock bench) |
| power | ≤ 50 mW at tt | 30.0 mW | schematic | CI | met |
| standby_power | ≤ 100 µW at tt | 53.6 µW | schematic | CI | met |
| cold_lock | ≤ 50 µs | pending | model | | pending: cold_lock (model bench) |
| loop_bandwidth | 3.25-6.75 MHz | pending | model | | pending: loop_bandwidth (model bench) |
| relock | ≤ 2 µs | pending (parts: VCO restart in 48.9 ns at tt, C1 droop 1.13 mV in 100 µs at ss) | model | VST, HT | pending: relock (model bench) |
| jitter | ≤ 1.5 ps rms | pending | estimate | | pending: jitter (noise budget) |
| dual_core_gain | ≥ 2.5 dB, stretch | pending | estimate | | stretch, gates nothing |
| reference_spur | ≤ -40 dBc | pending | schematic | | pending: reference_spur (spur bench) |
| quadrature | ±2 ps | -0.012 ps at tt, -0.017 at ss, -0.009 at ff | schematic | QD | pending: quadrature (bench not in the configuration) |
| quadrature_mismatch | ±2 ps at 3σ | -6.8 / +7.2 ps (mean ± 3σ, 30 seeds at tt) | schematic | QM | unmet, pending |
| logic_bench, logic_checks, logic_reset | 0 failures, ≥ 10 checks, 0 unknown | pending | | | pending (logic bench) |
| flow_setup, flow_hold, flow_routing | slack ≥ 0, 0 violations | pending | | | pending (flow) |
| quad_div_skew | ±0.5 ps | pending | extracted | | pending: quad_div_skew (drawn quad_div) |

The runs named in the results table are listed in the following table.

| run | command | commit |
|---|---|---|
| CI | `signoff run signoff/sumloc.toml` inside `.ci/run` | 6727cc2 |
| VT | `python3 benches/spicerun.py benches/vco_tune.sp --corner C --dir runs/vco/tab/C_B_V --set band=B --set vt=V`, every band at vt 0.25 and 0.95 V | circuits of 6727cc2 |
| VS | `python3 benches/spicerun.py benches/vco_stress.sp --corner ff --dir runs/vco/final_stress_ff_25_0.95 --set band=25 --set vt=0.95` | circuits of 6727cc2 |
| DV | `python3 benches/spicerun.py benches/div_tb.sp --corner C --dir runs/div/div_C_F --set fin_ghz=F` over F = 7.4-13.0 | circuits of 6727cc2 |
| QD | `python3 benches/spicerun.py benches/quad_tb.sp --corner C --dir runs/quad/quad_tb_C` | circuits of 6727cc2 |
| QM | `benches/quad_tb.sp` at tt with the kit's mismatch sections, seeds 1-30, by a script that is not in the project | circuits of 6727cc2 |
| VST | `make vco-start` (band 11, vtune 0.6 V, every corner) | 6727cc2 |
| HT | `python3 benches/spicerun.py benches/hold_tb.sp --corner ss --dir runs/lpf/hold_tb.ss` | circuits of 6727cc2 |

The lock bench at tt took 47.2 minutes on one core, 39.1 of them in its closed-loop
transient. At the lock point it read Kvco 273 MHz/V at band 11, vtune 0.614 V and the VCO at
7.99990 GHz over the judged cycles. `doc/plots/lock_tt.png` shows that run's settling cycle
by cycle, drawn by `benches/plot_lock.py` from the run folder.

## 7 Not run

The following were not run, so no figure in this datasheet covers them:

- the closed loop at ss and ff, the model, the logic and its flow, the noise budget and the
  spur bench
- any layout, extraction or LVS
- the crossings of the specification's ranges for the oscillator, detector, PFD and clock
  chain, and for the divider beyond its slow crossing (the bias and the filter were run at
  all four)
- mismatch of the bias legs, follower, comparators, dead zone and detector
- noise of the filter and follower, the comparators' response time, and the detector's
  input capacitance while holding
- the dividers and the detector on the real VCO tank, for which the benches use a
  tank-like source
