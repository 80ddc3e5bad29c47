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

### 3.1 Host port of the logic

The logic (`rtl/sumloc_ctrl.sv`) drives the IP's control pins above and faces the host with
the ports of the following table. Its clock is clk_ctrl from the IP, so the host's inputs
are sampled in that domain.

| port | direction | function |
|---|---|---|
| rst_n | input | asynchronous reset, low = reset, released through a two-flop synchroniser |
| standby | input | standby request, ORed with the CTRL register's bit |
| we, addr[3:0], wdata[7:0] | input | register write, taken at the clk_ctrl edge with we high |
| rdata[7:0] | output | the register at addr, one clk_ctrl cycle later |
| lock | output | loop locked |
| cal_fail | output | no band fits, or no count arrived during the search |
| ref_lost | output | no clk_ctrl toggle for 16 d64 cycles |

### 3.2 Registers

The registers are listed in the following table. Window lengths are in units of 16 reference
cycles (4 clk_ctrl cycles, 8 counts at lock), and a length of 0 is not allowed.

| address | name | bits | reset | meaning |
|---|---|---|---|---|
| 0x0 | CTRL | 0 soft_reset, 1 man_en, 2 standby, 3 recal | 0x00 | soft_reset and recal act once and read 0. standby is ORed with the pin. man_en replaces the search by the manual band |
| 0x1 | STATUS | 0 lock, 1 cal_fail, 2 ref_lost, 3 hold, 7:4 state | 0x00 | read only |
| 0x2 | BAND | 4:0 | 0x10 | band in use, read only |
| 0x3 | MAN_BAND | 4:0 | 0x10 | manual band |
| 0x4 | SEARCH_WIN | 7:0 | 32 | search window (512 reference cycles) |
| 0x5 | FINAL_WIN | 7:0 | 64 | final choice window (1024 reference cycles) |
| 0x6 | LOCK_WIN | 7:0 | 16 | lock window (256 reference cycles) |
| 0x7 | LOCK_TOL | 3:0 window tolerance, 7:4 drift tolerance | 0x11 | counts |
| 0x8 | LOCK_RUN | 3:0 | 2 | exact windows in a row for lock and for the FLL |
| 0x9 | FLL_TIME | 7:0 | 20 | FLL and re-arm deadline in units of 16 clk_ctrl cycles (5.1 µs at 250 MHz) |
| 0xA | SETTLE | 7:0 | 16 | VCO start and preset settling in units of 4 clk_ctrl cycles (1.0 µs) |
| 0xB | WAKE | 7:0 | 8 | clk_ctrl cycles from wake to en_pump |
| 0xC | COUNT_LO | 7:0 | 0x00 | last window count, bits 7:0, read only |
| 0xD | COUNT_HI | 3:0 | 0x00 | last window count, bits 11:8, read only |

Other addresses read 0. In manual mode the FLL runs in MAN_BAND, and a rejection by the
comparators or the deadline asserts cal_fail.

## 4 Blocks

The IP contains the leaf blocks of the following table, one hand-written SPICE subcircuit a
file in `ip/`. The budget is the plan's power at tt, and the figure is the block's own
bench at tt (run in brackets, listed in section 6.3). `ip/vco.sp` (two cores, two coils,
coupling, load dummy), `ip/div64.sp` and `ip/sumloc.sp` are levels above the leaf blocks.

| block | function | budget at tt | at tt |
|---|---|---|---|
| bias | beta-multiplier reference, 18 switched 10 µA legs | ≤ 30 µW core | 14.8 µW core (BT) |
| coil | one core's 2 nH differential coil, pi model | | |
| vco_core | class-C core with amplitude loop, 5-bit bank, three-section MOS varactor | ≤ 4.5 mW a core | 2.67 mW both cores (V) |
| refbuf | input buffer, ref_s and ref_pfd, /4 for the logic | ≤ 0.5 mW, ≤ 25 µW in standby | 0.110 mW, 24.6 µW (SD) |
| sspd | isolation buffer, sample-and-hold, pulser | ≤ 1 mW | 0.818 mW (SD) |
| sspd_pump | pulsed Gm pump | ≤ 0.3 mW | 0.254 mW (SD) |
| lpf | R, C1, C2, T-switch hold with follower, presets, window comparators | ≤ 10 µW | 4.27 µW, 3.5 µW in standby (LP2, LP) |
| div_cml | CML /2 with CMOS output | ≤ 2.5 mW | 1.486 mW (DV2) |
| div_tspc | TSPC /2 stage, five in div64 | ≤ 0.5 mW all | 0.189 mW all (DV2) |
| pfd | tri-state PFD of kit flip-flops | ≤ 0.2 mW | 60 µW (PF) |
| dz_pump | dead-zone charge pump | ≤ 0.2 mW | 75 µW (PF) |
| quad_div | CML quadrature /2 | ≤ 5 mW | 6.00 mW (CI9) |
| pre_buf | CML pre-buffer, one a phase | ≈ 6 mW each | 5.7 mW each (QD) |
| clk_buf | CML lane buffer, eight | ≈ 1.1 mW each | 0.97 mW each (QD) |

The whole IP's power is the power row of section 6.

Every figure in this section comes from the schematic (hand-written SPICE with junction
areas and estimated wire loads, the coil a model with estimated values), except where a
table says model. The runs named BT, SD, LP, HT, DV, PF and QD were made by hand on the
circuits of commit 6727cc2. The instance lines of bias, refbuf, div_tspc, div64, pfd,
dz_pump and sspd_pump are the same now (compared line by line), so their figures stand.
vco_core, lpf, sspd (pulser), div_cml and the clock chain have changed, and their sections
say which figures come from which circuit. The crossings of section 6.5 were run by
`benches/crossings.py` (run XR). The jitter and phase noise of section 4.11 are estimates,
and no block's own jitter is given.

### 4.1 Bias

A beta-multiplier (M2 = 8 × M1, Rs of 101 rppd squares, about 5 µA a branch at tt) with a
start-up branch stays on in standby and feeds the CML legs (pump, dividers, filter,
quad_div and the clock buffers), whose gm·R it holds against their rppd loads. A second
cell feeds the four legs that set levels: both cores' amplitude loops, the sampler's
replica and the helper's ramps. It is a Vgs/R reference, a 1 × 4 µm NMOS near its
zero-temperature-coefficient point over 197 kΩ of rppd, self-biased through its own PMOS
diode, so its current is flat from -40 to 125 °C. A 0.1 µA sink on the beta multiplier's
gate starts it. An enable passes a mirror gate line to its legs through an NMOS, or pulls
the line to vdd, so every leg is off at its source. Each receiving block ends its leg in an
NMOS diode, and its pin must stay at or below 0.8 V at the highest leg current.

The two references are given in the following table, at each corner's process, supply and
passives and at both ends of the temperature range (`python3 benches/spicerun.py
benches/bias_tb.sp --corner C`, run BT2, schematic).

| leg | tt: 27 / -40 / 125 °C | ss: 125 / -40 °C | ff: -40 / 125 °C |
|---|---|---|---|
| flat (vco, sspd, fll) | 10.01 / 10.03 / 10.00 µA | 9.71 / 9.75 µA | 10.38 / 10.33 µA |
| beta multiplier (CML legs) | 10.16 / 7.74 / 14.52 µA | 12.33 / 6.51 µA | 9.25 / 17.21 µA |
| bias standby power | 20.8 µW | 21.8 µW | 21.3 µW |

The flat legs move by 0.30, 0.43 and 0.52 % over the temperature range at tt, ss and ff.
Over process they are 3 % lower at ss and 4 % higher at ff than at tt: ss pairs
worst-case rppd (+10 %) with a Vgs about 9 % higher, so a MOS voltage over rppd cannot rise
at ss (`doc/design_notes/bias.md`). At the crossing of slow MOS with fast passives at
125 °C a beta leg's 0.6u/2u stand-in pushes its pin to 0.94 V and that leg falls 8 % short
(run XR). Start-up works from 1 µs, 10 µs and 200 µs ramps at tt, ss and ff.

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
loop mirrors the pair's current in replicas against a 105 µA reference mirrored from the
core's bias leg and integrates the difference on node c. A tail resistor of 300 Ω with
2 pF degenerates the mean current only, which gives the amplitude a stable point (without
it the pair squegs). A set b4 or b3 adds 15 or 10 µA to the reference to keep the amplitude
flat over the bands. 2 pF on the reference mirror's gate slows its rise at wake, so the
integrator cannot run past its final bias before the tank has grown. When en_vco is low, c
and the gates are pulled to vss. The coil is 2.0 nH differential, two coupled halves
(k = 0.7) with series R from coil_q, and its values are estimates.

The bank has five binary cap_cmim bits, and a set bit adds capacitance, so the frequency
falls as the code rises. A fixed 48 fF MIM (5.6 µm square) centres the range with the
loads below. The varactor has three
inversion-mode sg13_lv_nmos sections (rfmode=1, source and drain on vtune) whose C-V steps
are staggered along vtune, so that the local Kvco is flat over 0.4-0.8 V. Their sizes and
gate biases are given in the following table (each side of each core).

| section | device | gate | step near vtune (tt) |
|---|---|---|---|
| top | 1.8 × 0.3 µm, 2 fingers | on the tank (dc vdd) | 0.75 V |
| upper | 2.0 × 0.2 µm, 2 fingers | 35 fF from the tank, 40 kΩ to a tap at 0.72 vdd | 0.45 V |
| lower | 2.4 × 0.2 µm, 2 fingers | 43 fF from the tank, 40 kΩ to a tap at 0.60 vdd | 0.3 V |

The taps come from a 150 kΩ ladder that is off in standby. The loads are budgeted as
admittances, the first harmonic of each input current on the oscillating tank
(`benches/yload.py`, run YL). Core A carries the detector buffer and div_cml (38.3 fF and
-18 µS a side at tt) and core B the drawn quad_div (61.2 fF and +166 µS). Core A therefore
carries a dummy that copies the divider's clock input: on each side a 7.2 µm cap_cmim
through about 25 Ω of rsil into the gate of a 16 × 0.18 µm NMOS (source and drain on
vss), held near threshold from core A's leg through 3.5 kΩ of rppd. The two cores' loads
are given in the following table (a side, the band nearest 8 GHz at vtune 0.6 V).

| figure | tt | ss | ff |
|---|---|---|---|
| core A, C / G | 61.21 fF / 166.3 µS | 62.11 fF / 185.4 µS | 60.01 fF / 156.9 µS |
| core B, C / G | 61.23 fF / 166.1 µS | 62.37 fF / 187.6 µS | 60.38 fF / 159.6 µS |
| core A less core B | -0.04 % / +0.09 % | -0.41 % / -1.18 % | -0.62 % / -1.68 % |

The loss matches within 1 % at tt only (`load_dummy_loss` in `signoff/pending`), since the
divider's loss follows its own leg; the earlier 9 fF pad on core B left 0.23 mS a side.
The added loss took about 4.6 % of the swing, which the reference's 5 % rise restores. The
two cores agree within 40 kHz, and 33 Ω rppd resistors couple them.

The vco bench (section 6.3, run V) measures the window comparators' trip voltages first and
judges range and overlap at those trips at the same corner. Stress is taken over every pair
of terminals of every MOS of both cores, in every band. Those figures are rows and are
given in section 6.1. The oscillator's other figures are given in the following table.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| window trips, low / high | 0.299 / 0.899 V | 0.283 / 0.853 V | 0.315 / 0.943 V | CI9 |
| band step | 25.9-39.7 MHz | 27.6-42.3 MHz | 24.3-37.9 MHz | V2 |
| flat leg into the core | 9.97 µA | 9.67 µA | 10.35 µA | CI9 |
| amplitude, differential peak, every band | 0.551-0.606 V | 0.353-0.460 V | 0.686-0.771 V | CI9 |
| amplitude, every band, at -40 °C | 0.539-0.596 V | 0.412-0.498 V | (own corner) | VT2 |
| amplitude, every band, at 125 °C | 0.532-0.599 V | (own corner) | 0.698-0.764 V | VT2 |
| amplitude near 8 GHz, the model's fit | 0.585 V | 0.429 V | 0.707 V | CI9 |
| bands whose window range meets 7.904-8.096 GHz | 9-17 | 4-11 | 15-24 | VK |
| chord Kvco over vtune 0.4-0.8 V | 174.5-191.9 MHz/V | 169.8-186.5 MHz/V | 178.0-195.9 MHz/V | VK |
| largest local Kvco deviation from the chord | 5.1 % | 9.0 % | 7.5 % | VK |
| start with ideal 10 µA legs, 90 % amplitude | 136 ns | 169 ns | 107 ns | V2 |
| start with ideal 10 µA legs, within 1 MHz (earlier loads) | 166 ns | 206 ns | 128 ns | VS |
| peak stress during the wake | 1.488 V | 1.356 V | 1.607 V | V2 |

In the IP the cores' legs come from the bias block, whose gate lines settle more slowly
after a wake, so the oscillator starts later than these figures.

The bank is monotonic at every corner. The amplitude loops take the flat legs, so the
amplitude holds over temperature within about 0.05 V at every corner (runs VT2 and CI9,
whose stress bench reads 0.596 / 0.592 V at tt, 0.474 / 0.450 V at ss and 0.739 / 0.746 V
at ff in band 8, at -40 / 125 °C). Over process it spreads by the tank's loss and the
coil's Q: ff sits 5.7 mV under the stress limit, and ss stays under the 0.52 V that the
detector was sized for (the resized quad_div divides from 0.40 V), because its integrator
runs out of headroom above about 0.5 V
(`swing_window` in `signoff/pending`, `doc/design_notes/bias.md`). The wake peaks at its steady stress at every corner. Transients at the benches'
2.5 ps step read the frequency about 0.13 % (10 MHz) low against 0.5 ps, an error common to
neighbouring bands, so it cancels in the overlap. `doc/plots/vco_tuning_tt.png` shows the
tuning curves of every band at tt (schematic, run VC).

### 4.4 Detector and pump

In sspd each tank side is AC-coupled into an NMOS source follower near 0.38 V whose sink is
driven from the opposite side (class AB). An 8 µm switch samples onto 15 fF (about 32 fF
with the pump input) at the falling edge of its clock, one gate after ref_s rises. A dummy
sampler on the other clock phase keeps the tank's load equal in both phases. After the
sample a pulser (8 kΩ rppd and 58 fF) makes a pulse of about 0.59 ns at tt. sspd_pump is a
degenerated PMOS pair whose two tails run while en_pump is high. The pulse only closes
switches in the output devices' sources, so the pump is high-impedance between pulses, and
hold gates the pulse, so the pump never fires into the held filter. A late VCO raises
vtune.

The loop's detector and pump figures are fitted by the model's fits on the schematic, with
the detector driven at the tank's own amplitude at each corner. They are given in the
following table.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| tank amplitude, differential peak | 0.580 V | 0.432 V | 0.707 V | CI5 |
| detector gain at that amplitude | -15.8 mV/ps | -9.95 mV/ps | -19.9 mV/ps | CI5 |
| Gm·τp | 138 fC/V | 162 fC/V | 120 fC/V | CI5 |
| pulse width, start after the reference edge | 588 ps, 179 ps | 740 ps, 252 ps | 459 ps, 131 ps | CI5 |
| sspd power (40 fF pulser) | 0.818 mW | 0.738 mW | 0.865 mW | SD |
| sspd_pump power | 0.254 mW | 0.221 mW | 0.293 mW | SD |

The pulse ends about 0.99 ns after the edge at ss, inside the hold phase. Gm·τp follows the
rppd and MIM corners through the pulser's RC and the pump's rppd degeneration, so it
rises at ss where the detector gain falls. At the detector bench's 0.75 V drive, an
amplitude the tank never has, the first cut read -20.2, -16.5 and -20.3 mV/ps (SD). No
fitted gain comes from that bench.

### 4.5 Loop filter

The pumps drive a node that carries R in series with C1 (six 8.3 pF plates), and C2 (two
1.6 pF plates, 3.2 pF drawn) in parallel with them. The cores' varactor gates add about
0.1 pF, so C2 is C1/15 at the node. A 0.5 kΩ ripple resistor leads to vtune. C1 is
connected through a T-switch of two series switches. In standby hold opens it while a
unity-gain follower of C1 drives the middle node and vtune, so the switch on the C1 side
sees only millivolts. An rppd ladder gives the presets (0.25, 0.6, 0.95 V) as fractions of
vdd and draws current only while a preset is applied. The window comparators take their
taps (0.3, 0.9 V) from a ladder of their own of about 1 µA. hold = 1 turns the window and
both ladders off whatever en_lpf is. The window trips are given in section 4.3.

The filter and the loop at the lock point are given in the following table. The crossover
is the loop_bandwidth row of section 6.1.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| R at the pump node | 2.65 kΩ | 3.08 kΩ | 2.37 kΩ | M |
| C1, C2 at the pump node | 51.2 pF, 3.41 pF | not recorded | not recorded | M |
| Kvco at the lock points of 247, 250, 253 MHz | 177-190 MHz/V | 173-186 MHz/V | 180-194 MHz/V | M |
| phase margin at the crossover | 61.7-61.9° | 60.4-60.9° | 61.2-61.5° | M |
| preset 0.25 / 0.6 / 0.95 V taps | 0.252 / 0.606 / 0.962 V | 0.240 / 0.575 / 0.913 V | 0.265 / 0.637 / 1.01 V | LP |
| power, en high, no preset | 4.27 µW | 4.15 µW | 5.16 µW | LP2 |
| window trips, low / high | 0.2988 / 0.8984 V | 0.2837 / 0.8532 V | 0.3143 / 0.9437 V | LP2 |
| leakage holding vtune at 0.6 V | 1.31 nA | 4.22 nA | 0.48 nA | LP2 |

The hold path over 100 µs at vtune 0.6 V is given in the following table. Droop is that of
C1, and the step is vtune's at reconnection. The HT runs predate the doubled C2, and the
model's hold fit is on the present filter.

| figure | tt | ss | ff | tt at 125 °C |
|---|---|---|---|---|
| C1 droop | 1.89 mV | 1.13 mV | 2.54 mV | 1.62 mV |
| step at reconnection | 0.40 mV | 1.73 mV | -0.78 mV | 4.02 mV |
| vtune after less before | -0.05 mV | -0.64 mV | 0.39 mV | -1.41 mV |
| follower offset | | | | -6.89 mV |
| run | HT | HT | HT | M |

Over vtune 0.3-0.9 V at ss the droop and the step add to at most 9.8 mV (HT) against the
plan's 16 mV (4 MHz). With the preset ladder switched, hold_tb reads -0.22, -0.78 and
+0.10 mV for vtune after less before at tt, ss and ff (LP2). With both pumps present and off
instead of stand-ins for their output devices, at 125 °C hold_tb reads a follower offset of
-4.01 and -4.56 mV, a C1 droop of 1.96 and 2.72 mV and vtune after less before of -0.72 and
-1.05 mV at tt and ff (HT3). The follower carries the pumps' own leakage into C2, so the
offset grows; with the stand-ins the ff offset read -1.64 mV.

The wake bench (`benches/wake.py`, `make wake`) runs the hold path through a wake at
125 °C on the schematic: bias, refbuf, sspd, sspd_pump, dz_pump (off) and lpf with the
cores' varactors, the logic's edges timed on clk_ctrl (en_pump 144 ns after the wake, hold
falling 144 ns later), and the detector fed by a source that follows the start fit's
swing and frequency offset. The oscillator is placed so that the detector saturates, with
vtune held at 0.9 V (the pump sinks) and at 0.3 V (it sources). Until the pump's pulses
were gated by hold it pumped during the 144 ns pump lead, and C2 ran far from its held value.
The bench's figures before and after that change are given in the following table
(down / up pushes; steps read 40 ns after hold falls, five times R·C2).

| figure | tt, ungated pump | tt | ss | ff |
|---|---|---|---|---|
| charge pumped in the pump lead | -579 / +748 fC | -7.0 / -1.0 fC | -6.2 / -2.2 fC | -9.2 / +4.4 fC |
| C2 (in), largest move in the pump lead | -127 / +160 mV | -1.6 / -1.2 mV | +0.8 / -1.0 mV | -3.1 / -1.7 mV |
| middle node, largest move in the pump lead | -119 / +150 mV | -1.6 / -1.1 mV | +0.8 / -0.9 mV | -3.1 / -1.6 mV |
| C1 change over the pump lead | -0.23 / +0.34 mV | under 0.02 mV | under 0.02 mV | under 0.02 mV |
| C1 step at reconnection | -17.6 / +16.6 mV | -8.4 / +4.8 mV | -6.8 / +2.6 mV | -10.6 / +7.2 mV |
| vtune step at reconnection | -28.6 / +39.7 mV | -18.6 / +26.8 mV | -19.6 / +19.6 mV | -15.8 / +30.0 mV |
| run | W1 | W2 | W3 | W4 |

The steps after the change are mostly the loop's own charge in the 40 ns read (0.3-0.5 pC,
the same with either pump) and the follower's offset. The hold switch's p+/n-well junction
did not discharge C1 even with the ungated pump. The gate moved the pump's charge slope by
+0.92 % and the detector's Gm·τp by +0.61 % at tt, with the pulse unchanged (runs P1, P2,
S1, S2). The model's follower is fitted from the hold deck with its current limits (2.3-4.9
µA), output resistance (28-51 kΩ) and output range (0.04 V to 0.99-1.15 V) at 125 °C
(`doc/design_notes/relock.md`).

### 4.6 Frequency-locked helper

div_cml divides core A by two with tail-less latches whose clock gates are AC-coupled
(24 fF) and biased at a reference diode's Vgs. A differential pair with a PMOS mirror load
and two inverters turn its output into a rail-to-rail clock. The mirror's output slews from
rail to rail, so the first TSPC stage gets full edges also at the slow, cold crossing, where
the earlier self-biased inverter left a near-sine of 0.5-0.6 V. When
en_div is low, cmos_out rests high. Five div_tspc stages follow, and d32 and d64 are the
fourth and fifth outputs. rst_div holds every stage with q low, and after it falls the first
rising edge of cmos_out raises each q in turn. The TSPC nodes are dynamic while their clock
rests, so rst_div must stay high whenever en_div is low.

The PFD is two kit flip-flops with D high, reset by NAND(up, dn) through the kit's
shortest delay cell and an AND with en. dz_pump works on the difference of up and dn, so
the PFD's shared reset pulse never enters the dead zone. Each side passes only the part of
its difference pulse that outlasts a current-ramp delay, then drives a drain-switched pump
of at least 1 mA. When en_fll is low, out is high-impedance.

The divider's range against the oscillator's top is the divider_range row of section 6.1
(run V, a chirp through the tank's impedance). Its block figures are given in the
following table. A count is correct when every d32 and d64 period lies within 0.25 input
periods of 32 and 64.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| counts correctly at 8.0 GHz and at | 10.1 GHz | 9.5 GHz | 10.2 GHz (highest runs) | DV2 |
| div_cml power at 8 GHz | 1.486 mW | | | DV2 |
| five TSPC stages at 8 GHz | 0.189 mW | | | DV2 |
| input capacitance a side at 8 GHz | 11.7 fF | 11.9 fF | 11.4 fF | DV, DV2 at tt |

At the slow, cold crossing (ss, 1.14 V, -40 °C, worst-case passives), driven with the
tank's own 0.176 V a side and the crossing's 6.4 µA leg, the divider counts from 7.9 to
8.8 GHz, the highest run, against that crossing's VCO top of 8.345 GHz (DV2). The earlier
converter miscounted there (run XR, `doc/design_notes/dividers.md` section 8).

The PFD and pump are given in the following table. Skews are measured at the PFD's pins,
positive when ref leads (UP). A dead-zone edge is where the charge a cycle crosses ±5 fC.
The ramps are mirrors of the flat leg, so the dead zone follows it and not the
temperature.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| UP current at out 0.25 / 0.95 V | 2.93 / 1.85 mA | 2.45 / 1.28 mA | 3.36 / 2.44 mA | PF |
| DN current at out 0.25 / 0.95 V | 1.48 / 2.04 mA | 1.27 / 1.78 mA | 1.54 / 2.18 mA | PF |
| PFD power at 250 MHz, zero skew | 60.3 µW | 53.2 µW | 68.5 µW | PF |
| dz_pump power, zero skew | 75.2 µW | 70.2 µW | 80.2 µW | PF |
| leakage into out, en low | 0.51 nA | 3.29 nA | 0.09 nA | PF |

The dead zone at the flat leg's own current at each corner's process, supply and passives
is given in the following table (run PF2, schematic). Every edge lies within T_vco/2
(62.5 ps) and above the 45 ps that the model's helper fit resolves.

| temperature | tt UP / DN | ss UP / DN | ff UP / DN |
|---|---|---|---|
| -40 °C | 53.6 / 54.2 ps | 58.4 / 59.9 ps | 54.3 / 53.6 ps |
| 27 °C | 52.6 / 52.3 ps | 57.0 / 57.9 ps | 53.7 / 51.8 ps |
| 125 °C | 53.0 / 50.1 ps | 58.4 / 57.0 ps | 52.7 / 49.9 ps |

The pump currents and powers above are those of run PF; at tt and 27 °C the wider ramps
leave the pump currents within 1 % (2.744 and 1.966 mA at 0.6 V). Standby leakage into out
reaches 27.9 nA at tt and 109 nA at ff, both at 125 °C (run PF2), the same as before the
change. Its effect on the held voltage was not run through the hold bench.

### 4.7 Clock distribution

quad_div is two tail-less CML latches in a ring, clocked by core B through 220 fF
couplings (12 µm square, 72 % of the swing at the gates) and biased through 15 kΩ at a
0.40 × 0.18 µm reference diode's Vgs. Its four clock devices are 20.5 × 0.18 µm, twice
the gate area that the earlier 30 fF input allowed, at a length where their L mismatch
moves the spacing a fifth as much as at 0.13 µm. Its input is 61 fF and 166 µS a side on
core B (drawn, at tt). The master gives I and the slave Q. Each
latch drives a CML output buffer, which keeps the route and the pre_buf input off the
latches. Every stage after the divider is AC-coupled, so that no stage's DC offset turns
into time. Each pre_buf (4.5 mA tail) takes its input through 300 fF MIM capacitors, with
its gates biased through 2.5 kΩ from a replica drop 0.15 V under vdd. It sits beside
quad_div at the centre of the lanes and drives four clk_buf over a tree of about 100 fF a
side. Each clk_buf (0.72 mA tail, 4 µm² input pair) is coupled likewise at its input, and
reaches its lane's samplers through 255 fF capacitors at the lane end of its wire, biased
from a replica of its own output level. Each lane output therefore has a 2.5 kΩ DC path to
about vdd - 0.16 V. When en_clk is low, every mirror gate is grounded and only leakage
flows.

The chain's figures are given in the following table, from run CI9 with the drawn divider.
The quad bench drives it from core B of the dual-core oscillator at vtune 0.6 V on the
band nearest 8 GHz (13, 8 and 19 at tt, ss and ff, started at its settled amplitude-loop
bias) and feeds every block from the bias block, and judges 6-7 ns after the start, when
lane 0 is within 0.01 ps of its 11 ns value (run QB). The spacing error err_ps, the signed
largest of the four lanes' time from I's rising crossing to Q's less a quarter of that
lane's own period, is the quadrature row of section 6.1.

| figure | tt | ss | ff |
|---|---|---|---|
| core B, differential peak and frequency | 571 mV, 8.016 GHz | 427 mV, 8.008 GHz | 715 mV, 7.995 GHz |
| err_ps, no mismatch | 0.002 ps | 0.019 ps | -0.005 ps |
| smallest lane swing, peak differential | 244 mV | 218 mV | 231 mV |
| slope at the lane buffer gates | 8.06 mV/ps | 6.13 mV/ps | 8.50 mV/ps |
| quad_div input a side, first harmonic (drawn, run YL) | 61.2 fF, 166 µS | 62.4 fF, 188 µS | 60.4 fF, 160 µS |
| quad_div / both pre_buf / eight clk_buf | 6.00 / 12.00 / 9.96 mW | 5.00 / 10.22 / 10.34 mW | 7.13 / 13.24 / 10.45 mW |
| chain with the whole bias block | 28.21 mW | 25.83 mW | 31.06 mW |
| standby | 0.74 µW | 9.2 µW | 0.09 µW |

Away from 8 GHz the chain held its spacing before the divider was resized, as the
following table from run QF shows (schematic, fixed drive).

| input | err_ps, tt | slope, tt | err_ps, ss | slope, ss |
|---|---|---|---|---|
| 7.4 GHz | 0.026 ps | 8.20 mV/ps | 0.002 ps | 5.53 mV/ps |
| 9.5 GHz | 0.0004 ps | 7.55 mV/ps | -0.035 ps | 4.95 mV/ps |

The mismatch figures over thirty fixed-seed samples are given in the following table. The
row judges the samples at tt.

| circuit | corner | mean | σ | mean ± 3σ | run |
|---|---|---|---|---|---|
| first cut, DC-coupled | tt | 0.2 ps | 2.34 ps | -6.8 / +7.2 ps | QM |
| AC-coupled, schematic divider | tt | -0.037 ps | 0.653 ps | -2.00 / +1.92 ps | QS |
| AC-coupled, schematic divider | ss | -0.049 ps | 0.529 ps | -1.64 / +1.54 ps | QS |
| AC-coupled, drawn divider, finger by finger | tt | 0.188 ps | 0.774 ps | -2.14 / +2.51 ps | QX |
| AC-coupled, drawn divider, fingers merged | tt | 0.12 ps | 0.749 ps | -2.13 / +2.37 ps | CI |
| resized divider, drawn, driven by core B | tt | 0.104 ps | 0.570 ps | -1.606 / +1.814 ps | CI9 |
| resized divider, drawn, driven by core B | ss | 0.159 ps | 0.456 ps | -1.21 / +1.53 ps | QSS |
| resized divider, drawn, driven by core B | ff | 0.070 ps | 0.569 ps | -1.64 / +1.78 ps | QFF |

AC coupling removed the offsets of quad_div's output buffers and of pre_buf, which had
given most of the first cut's spread. What was left was common to the four lanes and came
from quad_div's four clock devices, whose gate area was tied to the 30 fF that core B could
carry. `benches/quad_contrib.py` moves one device at a time by its σ from the kit's
mismatch libraries and gives each group's share of err_ps. On the drawn divider at tt
(run QC) the clock devices' Vt and L gave 0.44 and 0.20 ps of the 0.55 ps common to the
lanes before the resizing, and give 0.31 and 0.05 ps of 0.40 ps after it. The largest
shares outside quad_div are now pre_buf's L (0.16 ps) and each clk_buf pair's Vt
(0.14 ps). The samples of the quad bench carry the bias legs' and both cores' mismatch
too. The slope at the lane buffer gates stays below the plan's 10 mV/ps (`lane_slope`),
because pre_buf runs nearly linear into about 300 fF a side, and quad_div takes more than
the plan's 5 mW at tt (`quad_div_power`).

### 4.8 Logic

The logic (`rtl/`, top `sumloc_ctrl`) is synthesisable SystemVerilog clocked by clk_ctrl,
with a d64 domain for a free-running Gray counter and the reference watchdog. It holds the
sequencer, the band search, the handoff, lock and loss-of-lock detection, standby and the
register block. Its ports, states, registers, clock-domain crossings and verification are
given in `doc/logic.md`, and its host port and registers in sections 3.1 and 3.2. Yosys
(`read_slang`, `synth`) maps it to 304 flip-flops and 3195 generic cells with no latch
(run Y).

`flow/flow.py` takes the logic through the kit's stock OpenROAD flow (synthesis with
read_slang, floorplan, placement, clock tree, global and detailed routing on the sg13g2
cells, repaired at the slow and fast corners together) and times the routed layout with
OpenRCX's parasitics, one corner a session, with a 5 % derate (late 1.05, early 0.95). The
constraints (`flow/sumloc_ctrl.sdc`) set clk_ctrl to 15.81 ns (f_ref/4 at 253 MHz) and d64
to 7.11 ns (a 9 GHz oscillator), give the register port and the outputs a quarter period,
and bound the two-flop synchronisers' inputs. The routed figures are given in the
following table (run FL).

| figure | slow (1.08 V, 125 °C) | fast (1.32 V, -40 °C) |
|---|---|---|
| setup slack | 1.560 ns | 1.821 ns |
| hold slack | 0.296 ns | 0.096 ns |
| routing violations | 0 | |
| antenna violations | 0 | |
| cells, cell area | 3555, 46293 µm² | |

Global routing is told to keep long vertical runs off Metal2, whose tracks over the cells
are the columns where Via1 lands on the pins, because passing wires there left about 1100
shorts for the detailed router's first pass and doubled the flow's time. The flow's notes
are in `doc/design_notes/flow.md`.

### 4.9 Drawn quadrature divider

quad_div is the block that is drawn. `layout/quad_div.tcl` places the kit's devices with
Magic's generators, each in its own guard ring. The master latch and the I buffer sit on the
left and the slave latch and the Q buffer on the right as mirror images, and the clock
enters from the two input capacitors at the centre line. Every signal track runs between
vss shields, and each I track is the mirror image of its Q track. Magic writes rppd without
its EXTBlock layer, so `layout/extblock.py` adds it to the GDS. The drawing is shown in
`doc/plots/quad_div_layout.png`, and its design notes are in `doc/design_notes/layout.md`.

The drawn divider's checks and figures are given in the following table (run QL3, the
divider driven by core B of the oscillator and fed by the bias block as in the quad bench).
DRC is the kit's KLayout deck, LVS is netgen's, and the extraction is capacitance only.
quad_div_skew is the I/Q spacing error at the divider's own outputs, each loaded by a
pre_buf.

| figure | tt | ss | ff |
|---|---|---|---|
| DRC errors | 0 | | |
| LVS | match | | |
| area, bounding box | 4518 µm² | | |
| wiring: clock inputs / clock gates / ring nodes | 3.9 / 13.8-14.0 / 22.4-24.5 fF | | |
| quad_div_skew, extracted | 0.082 ps | 0.069 ps | 0.039 ps |
| output swing, extracted | 367 mV | 271 mV | 386 mV |
| core B, differential peak | 565 mV | 425 mV | 707 mV |

The larger couplings stand 5 µm apart, each top plate rising under its own clock device's
gate, so ckp and ckn run riser to riser. The 28 µm bias resistors stand at the centre line
from the clock channel to the loads. The ring channel carries the I tracks in its middle
and the Q tracks outside, which evens the two phases' wiring (46.8 and 46.9 fF).

The sumloc configuration simulates the extracted divider in place of its schematic in every
bench that holds it (vco, lock, standby, model, logic, spur and quad). Magic extracts each
finger of a multi-finger device as a device of its own, so `layout/merge_fingers.py`
writes each device's fingers back as one instance with their widths, diffusion areas and
perimeters summed, and every wiring capacitor kept (`make extracted`, the configuration's
`extracted` key). Finger by finger the divider doubled its MOS count, which cost the
oscillator decks about a third more time, and its input read 36.0 fF a side against the
schematic's 30.4 fF at tt (run QX), which moved the oscillator about 25 MHz down. With the
fingers merged, as the kit's multi-finger model has them, band 13 at tt runs 7.962 and
8.017 GHz at 0.45 and 0.75 V against 7.943 and 7.998 GHz finger by finger, and the lock
bench's preset bands (13, 8 and 19 at tt, ss and ff) lock at 0.657, 0.674 and 0.612 V (before the resizing). Two planted layout
slips pass DRC and LVS. The mi_p ring track drawn 1.0 µm wide across the ring channel
(`tests/faults/mi_p_track_as_rail.patch`) is caught by quad_div_skew at tt and ff (-0.927
and -0.933 ps, run QL3). The ckp clock track drawn 1.0 µm wide across the clock channel
(`tests/faults/ckp_track_as_rail.patch`), which the earlier bench caught through its
276 Ω source a side, moves quad_div_skew only to -0.137 / 0.063 / -0.255 ps when core B
itself drives the divider, and stands as a listed miss in `signoff/pending`.

### 4.10 Reference spur

The spur bench holds sspd, sspd_pump and lpf on the schematic in lock around the fitted
behavioural oscillator, and measures the oscillator's gain and the sampler's kick on the
transistor oscillator with its real loads at the corner. Two mechanisms are estimated. The
vtune ripple at f_ref and its harmonics gives narrow-band FM sidebands with the fitted
Kvco. The sampler's kick puts the tank a few MHz fast for one or two cycles after each
reference edge, a timing step once a period, read as PM sidebands. ref_dbc adds both in
amplitude at each of the first eight harmonics and takes the largest, at the 8 GHz tank.
The figures are given in the following table (run CI, bands 13, 8 and 19 with the drawn
divider). All are estimates. Run SP gave the same within 0.3 dB on the schematic divider.

| figure | tt | ss | ff |
|---|---|---|---|
| Kvco at the lock | 181.4 MHz/V | 177.2 MHz/V | 184.8 MHz/V |
| vtune ripple at f_ref, its sideband | 20.2 µV, -102.7 dBc | 29.6 µV, -99.6 dBc | 86.6 µV, -89.9 dBc |
| kick at f_ref, its sideband | 25.8 fs, -63.8 dBc | 47.0 fs, -58.6 dBc | 11.3 fs, -70.9 dBc |
| ref_dbc at the tank | -63.68 dBc | -58.48 dBc | -70.00 dBc |
| at the 4 GHz lanes | -69.70 dBc | -64.50 dBc | -76.02 dBc |

The kick sets the spur at every corner. At the detector's zero the pump's pulse carries
almost no net charge, so the ripple is only the pulse's own shape. The kick is largest at
ss, where its tail lasts longest. The bench leaves out the supply and substrate, and the
kick's path into vtune through the varactors, which a hand run at tt put below -118 dBc.

### 4.11 Noise budget

The random jitter is an estimate, because ngspice has no periodic noise analysis and its
devices are silent in a transient. `benches/noise.py` measures the oscillator's impulse
sensitivity by 20 charge kicks of 2 fC across core A's tank in one transient (trapezoidal
rule, 200 steps a cycle), on the coupled pair and on core A alone. It finds each device's
noise by `.noise` at eight frozen points of the cycle, and `model/noise.py` turns the two
into phase noise by source. The detector, pump, filter and bias noise and the reference
floor reach the output through the loop's transfer functions, with the blocks fitted at
the same corner. The reference is taken as a clean source with a flat floor of
-150 dBc/Hz at 250 MHz, which the loop multiplies by 32 squared. The quadrature divider and
the lane buffers add no noise of their own in the budget, and the reference buffer's noise
is left out. The method and every assumption are in `doc/design_notes/noise.md`.

The budget's figures are given in the following table (runs NT, NS and NF, schematic with
quad_div extracted). L is at 1 MHz from the 8 GHz carrier (the 4 GHz lanes are 6 dB lower),
and the jitter is integrated from 10 kHz to 100 MHz. All are estimates.

| figure | tt | ss | ff |
|---|---|---|---|
| rj_ps | 0.116 ps | 0.131 ps | 0.106 ps |
| L of the coupled pair, open loop | -109.7 dBc/Hz | -106.8 dBc/Hz | -112.1 dBc/Hz |
| L of one core alone, open loop | -107.3 dBc/Hz | -104.6 dBc/Hz | -109.7 dBc/Hz |
| dual_gain_db (one core less the pair) | 2.37 dB | 2.23 dB | 2.43 dB |
| L locked | -117.9 dBc/Hz | -117.1 dBc/Hz | -118.3 dBc/Hz |
| reference's share of the jitter variance | 65.7 % | 51.2 % | 74.7 % |
| cross pair, coil loss | 11.8 %, 10.0 % | 19.4 %, 14.6 % | 7.9 %, 7.0 % |
| pump, filter | 5.7 %, 1.8 % | 6.5 %, 1.7 % | 4.9 %, 1.7 % |

The reference floor sets the jitter at every corner, and the oscillator's own noise is
suppressed below the 5 MHz crossover. The coupled pair gains about 2.4 dB over one core,
short of the stretch row's 2.5 dB, because core A alone swings about 10 % more than the
pair. `doc/plots/phase_noise_tt.png` shows the locked phase noise by source at tt (run NP).

## 5 Operating modes

The modes below are those that the RTL implements. Cycle counts are in clk_ctrl
(f_ref/4), and window lengths in reference cycles at the register defaults of
section 3.2.

### 5.1 Cold start

rst_n asserts every register asynchronously. After its release the bias and the filter
come up for 16 cycles. The VCO, detector, clock chain and divider are then enabled at band
16 with vtune preset to 0.6 V and the divider held in reset. After 64 cycles (1.0 µs) of
start and preset settling the divider is released.

### 5.2 Band search

Five windows of 512 reference cycles set the band from b4 down, with a target of 256
counts of d64 (about 31 MHz a count). A trial bit is kept when the count exceeds 256,
because a set bit adds capacitance. The result b is the highest code still above the target
at 0.6 V. One window of 1024 reference cycles (target 512) then counts at the vtune end on
the target's side (0.25 V for b, or 0.95 V when no bit was kept). If b reaches the target
there, the FLL is armed in b. If not, its neighbour on that side is counted at the other
end and taken if it reaches. If neither reaches, cal_fail is asserted and the band of the
smaller miss is kept with the FLL running.

Every window is timed in clk_ctrl, which runs without the VCO. A stopped VCO or divider
therefore closes its window with a count of zero, which asserts cal_fail during the search
and the FLL.

### 5.3 Band acceptance

In the FLL the preset is released and the helper pulls the VCO. Lock windows of 256
reference cycles are counted until two in a row are exact (128 ± 1). The window
comparators then decide. With win_lo and win_hi both low the band is accepted. With the
lock point under the low trip (win_lo) the band is too fast and the next higher code is
tried, and above the high trip (win_hi) the next lower code. The FLL deadline (5.1 µs at
250 MHz) rejects a band the same way, using the comparators or, if both are low, the sign
of the last count. After a rejection the FLL moves to the neighbour on that side, and it may
move once more in the same direction, never back and never to a band that the final count
found short of the target. Otherwise cal_fail is asserted and the loop stays in the FLL with
the first band tried. The second move is needed because the search can end one band early
(a band step is only about one search count at tt).

The band is thus chosen by where the comparators place its lock point, not as the band
whose lock point lies nearest mid-vtune. Counts cannot place a lock point more finely than
about 0.15 V. A lock point inside the window lies at least 50 mV (5-13 MHz) from the preset
ends.

### 5.4 Handoff and lock

At handoff en_pump rises 8 cycles (126-130 ns) before en_fll falls, so that the pump's bias
can settle before the FLL stops. The FLL stays off from then on. Lock is asserted after two
exact lock windows with the running difference inside one count. The running difference
compares the sampled d64 count with two counts a cycle from the first lock window on, and is
not restarted until lock is lost.

Two windows cannot see a frequency error below about 0.78 % (one count in 128). The
running difference clears such a lock once it reaches two counts, which takes up to 4.8 µs
at 0.5 %. Setting LOCK_RUN to 5 delays lock until the running difference has seen a 0.5 %
error, at a cost of about 3 µs of lock time.

The cold-lock path at the defaults takes 1362 to 2510 cycles (22.1-40.6 µs at 247 MHz) of
the logic's own windows and waits, plus the FLL's acquisition, which the model gives
(cold_lock row, section 6.1).

### 5.5 Loss of lock

In lock a window outside 128 ± 1, or a running difference beyond one count, clears lock,
turns the SSPD pump off and re-arms the FLL. If the count is exact within the FLL deadline
and vtune is inside the window, the handoff is repeated. If the deadline passes, vtune is
outside the window, or lock is lost again before it is asserted, the band search runs
again. vtune leaving the window while locked starts the search at once. A third search
without a lock in between asserts cal_fail. A stopped VCO or divider clears lock through its
zero count.

A watchdog in the d64 domain asserts ref_lost after 16 d64 cycles without a clk_ctrl
toggle. ref_lost forces lock, en_pump and en_fll low at the outputs, since the sequencer
stops with clk_ctrl. When the reference returns, ref_lost falls and the search restarts.
The watchdog needs d64, so it cannot act in standby.

### 5.6 Standby

A high standby pin or control bit turns off the VCO, detector, pumps, dividers, reference
outputs and clock chain, asserts hold and rst_div, and keeps en_lpf high for the follower.
The band code is held, and the bias core and refbuf's /4 keep running. The plan's droop
budget at 125 °C over 100 µs, reconnection step included, is 16 mV (4 MHz).

### 5.7 Wake

The blocks are enabled with hold still high. After the wake time (8 cycles, 144 ns with the
edge that acts on the timer) en_pump rises, and 144 ns later hold falls and the divider is
released, at whatever phase. The pump's bias is still settling when hold falls, because the
clock group's gate line joins the same bias line at the wake. Until then hold keeps the
pump's pulses off the filter (section 4.5). The FLL stays off, because an armed FLL would
drag the loop away from the divider's random phase, so the SSPD relocks alone and the count
decides lock as in 5.4. A failed relock goes through the re-armed FLL and then the search.
A wake with no calibrated band runs the search.

## 6 Results

### 6.1 Rows

The following table gives each row of the specification with its limit, its figure at each
corner, its kind and its run (section 6.3). Kind is schematic, extracted, model (fitted to
the blocks at the same point), RTL in Icarus, estimate, or run 1 (the two-run lock form's
settling run, with a behavioural oscillator and dividers fitted at the corner and every
other loop block as transistors). Run 2 is the whole IP started in lock. In run CI9
quad_div is its extracted layout (capacitance only, fingers merged) in every bench that
holds it, and every other block is its schematic. The rows marked at -40 / 125 °C keep
each corner's process, supply and passives. A row marked pending stands in
`signoff/pending`, and only a `signoff` verdict of SIGNOFF PASS signs the IP off.

| row | limit | tt | ss | ff | kind | run | status |
|---|---|---|---|---|---|---|---|
| vco_range_low | ≤ 7.85 GHz | 7.4342 | 7.2585 | 7.6200 | schematic | CI9 | met |
| vco_range_high | ≥ 8.15 GHz | 8.5302 | 8.4006 | 8.6628 | schematic | CI9 | met |
| vco_band_overlap | ≥ 1 MHz | 62.44 | 53.31 | 73.28 | schematic | CI9 | met |
| vco_stress | ≤ 1.65 V | 1.5010 | 1.3674 | 1.6443 | schematic | CI9 | met |
| vco_stress_temp | ≤ 1.65 V at -40 / 125 °C | 1.4958 / 1.4939 | 1.3750 / 1.3694 | 1.6340 / 1.6320 | schematic | CI9 | met |
| divider_range | ≥ 0 GHz | ≥ 1.514 | ≥ 0.931 | ≥ 1.494 | schematic | CI9 | met |
| lock_tt_phase | ≤ 10 ps, tt | 4.513 |  |  | run 1 | CI9 | met |
| lock_tt_count | 0 slips, tt | 0 |  |  | run 1 | CI9 | met |
| lock_phase | ≤ 10 ps | 4.513 | 5.132 | 4.173 | run 1 | CI9 | met |
| lock_count | 0 slips | 0 | 0 | 0 | run 1 | CI9 | met |
| lock_sign | 0 | 0 | 0 | 0 | run 2 | CI9 | met |
| model_agreement | ≤ 20 % | 1.96 | 5.66 | 5.55 | model against run 2 | CI9 | met |
| power | ≤ 50 mW, tt | 33.682 |  |  | run 2 | CI9 | met |
| standby_power | ≤ 100 µW, tt | 60.01 |  |  | schematic | CI9 | met |
| cold_lock | ≤ 50 µs | 19.51-24.42 | 19.59-21.49 | 19.27-19.93 | model | CI9 | met |
| loop_bandwidth | 3.25-6.75 MHz | 4.86-5.18 | 3.82-4.72 | 4.70-5.44 | model | CI9 | met |
| loop_bandwidth_temp | 3.25-6.75 MHz at -40 / 125 °C | 5.10-5.55 / 4.54-4.82 | 5.33-6.55 / 3.72-4.15 | 3.90-5.44 / 3.93-4.89 | model | CI9 | met |
| relock | ≤ 2 µs at 125 °C, worst of 8 wakes | 0.457 | 0.449 | 0.553 | model | CI9 | met |
| temp_drift | ≥ 0 mV | | | | | | pending, not built |
| jitter | ≤ 1.5 ps rms | 0.115 | 0.147 | 0.107 | estimate | CI9 | met |
| dual_core_gain | ≥ 2.5 dB, stretch | 3.06 | 2.91 | 3.06 | estimate | CI9 | met, stretch, gates nothing |
| reference_spur | ≤ -40 dBc | -63.89 | -58.58 | -69.91 | estimate | CI9 | met |
| quadrature | ±2 ps | 0.002 | 0.019 | -0.005 | extracted quad_div | CI9 | met |
| quadrature_mismatch | ±2 ps at 3σ | -1.606 / +1.814 |  |  | extracted quad_div | CI9 | met |
| logic_bench | 0 failures, tt | 0 |  |  | model | CI9 | met |
| logic_checks | ≥ 10, tt | 97 |  |  | model | CI9 | met |
| logic_reset | 0 unknown, tt | 0 |  |  | RTL in Icarus | CI9 | met |
| flow_setup | slack ≥ 0 ns | 1.560 (slow) |  |  | routed and extracted logic | CI9 | met |
| flow_hold | slack ≥ 0 ns | 0.096 (fast) |  |  | routed and extracted logic | CI9 | met |
| flow_routing | 0 violations | 0 |  |  | routed logic | CI9 | met |
| quad_div_skew | ±0.5 ps | 0.088 | 0.072 | 0.043 | extracted | CI9 | met |
| vco_core_range | ≥ 0 MHz | | | | | | pending, core not drawn |

The units are those of the limit. cold_lock and both bandwidth rows span the references
247, 250 and 253 MHz, and relock is run at each corner's process and supply at 125 °C,
as the worst of eight wakes in one model run (after a cold lock, eight cycles of 100 µs of
standby and 6 µs awake, the divider's and the oscillator's phases at wake each drawn once
in every eighth of their cycle from a fixed seed). relock is the model's, whose oscillator
and pumps start on ideal bias legs. It leaves out the bias block's slower settling after a
wake, so it understates the IP's relock time. At
the corners' own points the crossover is read at the band that the model's cold lock
reaches; at an at-point it is read at every band that the calibration's rule can pick on
the fitted tank, where a count window may read either way, and the row takes the one
farthest from 5 MHz. divider_range figures marked ≥ are lower bounds, since the chirp
ended without a miscount. Run 1 judges the last 20 of 26 reference cycles, and run 2 runs
10. The lock points were band 13 at 0.550 V, band 9 at 0.598 V and band 19 at 0.655 V at
tt, ss and ff (Kvco 178.7, 180.5 and 187.7 MHz/V). The model that agree_pct
compares is built from the lock bench's own fits of the oscillator with the IP's loads,
the detector and pump, and the filter. The quadrature samples give err_ps a mean of
0.104 ps and a σ of 0.570 ps. The cold lock at 253 MHz and tt (24.42 µs, band 10) is
about 5 µs longer than the others; its cause was not looked into. The reference spur is the larger of the sampler's kick and
the vtune ripple at the 8 GHz tank. The jitter and the dual-core gain are the noise
budget's estimates of section 4.11, and the flow's slack is the worst of its slow and
fast corners with a 5 % derate (section 4.8).

The whole IP settling on its own at tt (`make lock-full`, run LF) reads err_ps 2.012 over
the last 20 of 50 cycles from a 19.76 ps start, no slip and 30.096 mW, on the circuits
before the clock chain's AC coupling, the drawn divider and the flat reference. Run 1
settles for 6 cycles before its window, the full run for 30.

`doc/plots/lock_tt.png` shows the lock bench at tt cycle by cycle (run 1, run 2 and the
model's response to run 2's step), drawn by `benches/plot_lock.py` from run CI3's cycle
files, and `doc/plots/model_lock_tt.png` a cold lock at 250 MHz and tt in the model
(run MP2, with the schematic quad_div, so its figures differ from run CI3's by up to
0.44 µs of lock time and 0.07 MHz of crossover).

### 6.2 Bench time

Run CI9, the whole of `.ci/run` on a clean clone on a quiet 8-core machine, took 26.5
minutes and 185.8 CPU-minutes (user and system time, `/usr/bin/time -v`), within the 30
minutes and 200 CPU-minutes that CI aims at: sumloc's spec check 20.9 minutes on ten
slots and its three faults 5.2 minutes after it, with pytest (642 passed) and quad_div's
sign-off (one point at a time) beside them and vco_core's after. The time of each bench
point inside it is given in the following table, in minutes of wall time with the machine
shared by every point, and in parentheses the CPU-minutes that the benches count
themselves where they print them. The lock, vco, model and noise benches run two
simulations side by side, the stress bench four bands two at a time, the logic bench
eight, every other bench one.

| bench | tt | ss | ff | -40 °C of tt / ss / ff | 125 °C of tt / ss / ff |
|---|---|---|---|---|---|
| lock (fits on two cores, run 1, run 2) | 17.5 (10.6, 7.6, 11.0) | 16.9 (10.0, 8.1, 10.6) | 17.9 (11.9, 7.7, 10.9) | | |
| vco | 5.4 | 5.4 | 5.9 | | |
| model | 5.4 (4.1) | 5.6 (4.1) | 5.2 (3.9) | 3.0 / 3.7 / 2.8 (1.8 / 2.4 / 2.0) | 9.4 / 8.6 / 8.3 (5.9 / 6.0 / 5.8) |
| stress | | | | 2.4 / 2.2 / 2.2 (2.1 / 1.9 / 1.9) | 2.2 / 2.1 / 1.8 (2.0 / 1.8 / 1.7) |
| noise | 2.0 (1.5) | 2.0 (1.5) | 1.9 (1.5) | | |
| spur | 2.4 | 2.1 | 2.6 | | |

The flow, standby, logic and quad benches print no time of their own. The quad bench now
runs the dual-core oscillator and the bias block with the chain, about 50-60 CPU-seconds
a point against 15 before, over 33 points and the quadrature fault's three, and quad_div's
bench does the same at 9 points. The benches' own CPU figures above are 13-45 % over run
CI5's for the same work, because more simulations share the cores (a load average of 12
to 17 was read during the run).
Run CI8 of the same circuits, with the quad benches judged at 6-7 ns, quad_div's at a
0.625 ps step and its sign-off two points at a time, took 33.2 minutes and 234.5
CPU-minutes, over the budget; judging at 5.5-6.5 ns, a 1.25 ps step for quad_div's bench
(err_ps within 1 fs of the finer step, run ACC) and one quad_div point at a time brought
it back. The earlier clean-clone runs took 18.13 minutes and 122.1 CPU-minutes (run CI5),
26.8 minutes and 201 CPU-minutes (run CI at b1539f0) and 44.8 minutes and 283
CPU-minutes (run CI2 at 52e33f6, under load from other work).

### 6.3 Runs

The runs named in this datasheet are listed in the following table. C is the corner. The
circuit column gives the design state of each run.

| run | command | commit, circuit |
|---|---|---|
| RL | `signoff run --release -j 10 signoff/sumloc.toml` in a worktree, with pytest (439 passed) and `signoff run --release -j 2 signoff/quad_div.toml` beside it, 8 cores, 36.9 minutes | 7adfa38, merged design, drawn quad_div |
| RQ | `signoff run --release -j 2 signoff/quad_div.toml`, beside run RL | 7adfa38 |
| CI3 | `bash .ci/run` on a clean clone with an empty HOME, on a quiet 8-core machine, 16.96 minutes: pytest 526 passed, SIGNOFF OPEN on sumloc (27 of 29 rows met, temp_drift and quadrature_mismatch pending, faults 3 of 3 caught), SIGNOFF PASS on quad_div (its fault caught), SIGNOFF OPEN on vco_core | 0015708, flat reference, 58 fF pulser, drawn quad_div |
| MP2 | `make model` (the model bench at tt with `--plot`, outside signoff, schematic quad_div): cold lock 19.760 / 19.066 / 19.309 µs, crossover 4.706-4.982 MHz | 5b13a74 (the circuits of 0015708), flat reference |
| CI4 | `bash .ci/run` as run CI3 at 3a6d396 (the same circuits and benches, with the shared cpu_minutes and the docs): green, 17.6 minutes and 122.9 CPU-minutes, pytest 527 passed, every figure equal to run CI3's | 3a6d396 |
| CI5 | `bash .ci/run` on a clean clone with an empty HOME, on a quiet 8-core machine, 18.13 minutes and 122.1 CPU-minutes: pytest 599 passed, SIGNOFF OPEN on sumloc (27 of 29 rows met, temp_drift and quadrature_mismatch pending, faults 3 of 3 caught), SIGNOFF PASS on quad_div, SIGNOFF OPEN on vco_core | aa6e618, pump gated by hold, model follower with its limits, relock over eight wakes |
| CI6 | `bash .ci/run` as run CI5 at 88f9a43 (the same circuits, benches and model, with the docs and a test docstring): green, 17.8 minutes and 119.7 CPU-minutes, pytest 599 passed, every figure equal to run CI5's | 88f9a43 |
| CR, CR2 | `bash .ci/run` on clean clones before CI3, both red: the lock bench at ss stopped on a singular-matrix warning inside gmin stepping (CR), and the vco bench at ss read a half-written `.spiceinit` (CR2); every other row as in CI3 | 42258d1, 57d117d |
| BT2 | `python3 benches/spicerun.py benches/bias_tb.sp --corner C` (the deck steps the temperature) | 43106d2, flat reference |
| VT2 | `signoff sim signoff/sumloc.toml vco --corner C [--at temp=T]` at every corner and at -40 and 125 °C | 43106d2 and 53885c2, flat reference |
| PF2 | `python3 benches/spicerun.py benches/pfd_tb.sp --corner C --temp T --set iib=I`, I the flat leg at the point | 823d226, 3.9 and 3.8 µm ramps |
| ST | `signoff sim -j 1 signoff/sumloc.toml stress --corner C --schematic --at temp=T` | a950abc (beta legs), 977d939 (flat reference) |
| MT2 | `signoff sim signoff/sumloc.toml model --corner C --at temp=-40,125` | 0afc0d4 (beta legs), 0bc3544 (flat reference), 1445376 (58 fF pulser) |
| FA2 | `signoff sim signoff/sumloc.toml model --corner C [--at temp=-40]` on a copy with the pump fault's patch | 0bc3544 (corners), 4c29de3 (ss at -40 °C) |
| CI2 | `bash .ci/run` on a clean clone with an empty HOME, 8 cores: pytest 439 passed, SIGNOFF PASS on quad_div, SIGNOFF FAIL on sumloc (the spur bench timed out at two corners; every other row as in run RL, faults 3 of 3 caught), 44.8 minutes | 52e33f6 |
| CI | `bash .ci/run` on a clean clone with an empty HOME (pytest 370 passed, then `signoff run` on each configuration in `signoff/`), 8 cores, SIGNOFF OPEN on sumloc and SIGNOFF PASS on quad_div, 26.8 minutes | b1539f0, merged design, drawn quad_div |
| LF | `make lock-full` (fits on two cores, the whole IP's 50-cycle settle on one, 43.9 minutes) | 4ee75c3, merged design |
| LT | `signoff sim signoff/sumloc.toml lock --corner C`, two cores | e65aad2, merged design |
| VT | `signoff sim signoff/sumloc.toml vco --corner C` | 3fcd7db, merged design |
| MT | `signoff sim signoff/sumloc.toml model --corner C -j 2` | 9d5f462, merged design |
| GT | `signoff sim signoff/sumloc.toml logic --corner tt` | 9d5f462, merged design |
| GJ | `signoff sim signoff/sumloc.toml logic --corner tt` with `--jobs 4` in the bench's command | merged design, 184fc75 with the fits side by side |
| V | `signoff sim signoff/sumloc.toml vco --corner tt`, and at ss and ff by hand `python3 benches/vco.py --corner C` | 2a82598, final oscillator core |
| VK | `python3 benches/vco.py --corner C --bands LIST --vtune 0.4,0.45,...,0.8 --no-divider`, LIST the bands of section 4.3 | bb7fc4f, final core less the mirror-gate 2 pF |
| VS | `python3 benches/vco_start.py --corner C --band 11 --vt 0.6 --tstop-ns 300` (400 at ss), ideal 10 µA legs, lumped loads | 2a82598 |
| VC | `make vco-curves` (36 minutes) | bb7fc4f |
| M | `signoff sim signoff/sumloc.toml model --corner C` (a plain point and a point at 125 °C) | 9412034, flattened varactor and 0.62 ns pulse, before the mirror-gate 2 pF and the 260 ns start fit |
| MP | `make model` | 9d5f462, merged design |
| L | `signoff sim signoff/sumloc.toml lock --corner C`, two cores | 7ecb7ff (tt), d52af75 (ss, ff): flattened varactor, 0.46 ns pulse, before the mirror-gate 2 pF |
| G | `signoff sim signoff/sumloc.toml logic --corner tt` (model with the fits at tt) | 5d1b584, first varactor, 0.46 ns pulse |
| Y | `yosys -p "read_slang rtl/*.sv --top sumloc_ctrl; synth -top sumloc_ctrl"` | RTL of 5d1b584 |
| BT | `python3 benches/spicerun.py benches/bias_tb.sp --corner C --dir runs/lpf/bias_tb.C` | circuits of 6727cc2 |
| SD | `python3 benches/spicerun.py benches/sspd_tb.sp --corner C --dir runs/sspd/tb_C` | circuits of 6727cc2, 40 fF pulser |
| LP | `python3 benches/spicerun.py benches/lpf_tb.sp --corner C --dir runs/lpf/lpf_tb.C` | circuits of 6727cc2 |
| HT | `python3 benches/spicerun.py benches/hold_tb.sp --corner C --dir runs/lpf/hold_tb.C` | circuits of 6727cc2, 1.6 pF C2 |
| DV | `python3 benches/spicerun.py benches/div_tb.sp --corner C --dir runs/div/div_C_F --set fin_ghz=F`, F = 7.4-13.0 | circuits of 6727cc2 |
| PF | `python3 benches/spicerun.py benches/pfd_tb.sp --corner C --dir runs/div/pfd_C` | circuits of 6727cc2 |
| QD | `python3 benches/spicerun.py benches/quad_tb.sp --corner C --dir runs/quad/quad_tb_C` | circuits of 6727cc2 |
| QM | `benches/quad_tb.sp` at tt with the kit's mismatch sections, seeds 1-30, by a script that is not in the project | circuits of 6727cc2 |
| QS | `signoff sim signoff/sumloc.toml quad --corner C -j 3`, with `--samples 0` at tt, ss and ff, and with its thirty samples at tt and at ss | 395f875, AC-coupled chain, schematic divider |
| QF | `signoff sim signoff/sumloc.toml quad --corner tt,ss --samples 0 --at fin=7.4e9,9.5e9 -j 3` | 395f875, schematic divider |
| QX | `signoff sim signoff/sumloc.toml quad --corner tt --samples 30 -j 3` (0.625 ps step) | 42057fe, drawn divider |
| QL | `signoff run signoff/quad_div.toml` | layout 24ba361 with the netlists of e8c9571 |
| QL2 | `signoff run -j 2 signoff/quad_div.toml` in a worktree, the bench at core B's own amplitude | b5f84f9, drawn divider |
| SP | `signoff sim signoff/sumloc.toml spur --corner C`, one core | 4e61bbf, schematic divider, bands 13, 8 and 19 |
| LI | `signoff sim signoff/sumloc.toml lock --corner tt`, two cores | 6d24e0f, drawn divider, band 12 |
| LP2 | `python3 benches/spicerun.py benches/lpf_tb.sp --corner C` and `benches/hold_tb.sp` likewise | a586b40, switched preset ladder |
| W1 | `python3 benches/wake.py --corner tt --dir runs/wake/tt_cc420d2 --pump P --start S --jobs 2`, P the pump of cc420d2 in the run folder | bench of 9c465e5 with cells of 072fb14 but the pump |
| W2, W3, W4 | `python3 benches/wake.py --corner C --dir runs/wake/C --jobs 2` at tt, ss, ff (125 °C; W2 and W3 from saved start fits), repeated to the last digit by `make wake` at 2cefa77 | bench of 9c465e5, cells of 072fb14 |
| P1, P2, S1, S2 | `python3 benches/spicerun.py benches/sspd_pump_tb.sp --corner tt` and `benches/sspd_tb.sp` likewise, with the pump of cc420d2 and of 072fb14 | 072fb14 |
| M1-M3, B1-B3 | `signoff sim signoff/sumloc.toml model --corner C --at temp=125` at tt, ss, ff | bc16c97 (M), 072fb14 (B) |
| HT3 | `python3 benches/spicerun.py benches/hold_tb.sp --corner C --temp 125 --dir runs/hold/C125` (tt, ff), and at ff with the stand-ins of 6a49210 | 2e2a668, both pumps present and off |
| FL | `python3 flow/flow.py --dir runs/flowB`, two cores, 9.5 CPU-minutes and 5.5 minutes | 38db492 |
| DV2 | `benches/div_tb.sp` at the corners (0.375 V a side, 10 µA) and at X1 (the crossing's drive and leg, as `benches/crossings.py` sets them) | 023e5dc, mirror-load converter |
| NT, NS, NF | `signoff sim signoff/sumloc.toml noise --corner C`, two cores (tt, ss, ff) | c4220b8, drawn divider |
| NP | `python3 benches/noise.py --corner tt --plot doc/plots/phase_noise_tt.png` on run NT's header and netlist | c4220b8, drawn divider |
| XR | `make crossings`, two simulations at a time, 52.1 minutes | 365ddb6, schematic divider |
| FA | `signoff sim -j 1 signoff/sumloc.toml BENCH --corner C` on a copy with each fault's patch applied, and `make rtl-tb` on clean and patched copies | efc113a |
| QB | `signoff sim signoff/sumloc.toml quad --corner tt,ss,ff --samples 0 -j 2` and `signoff sim signoff/quad_div.toml quad_div --corner tt,ss,ff -j 2` before and after the quad benches took core B and the bias block, quad at tt with 30 samples after, and lane 0 read every 0.5 ns over 12 ns at tt and ss | 4dadd7c and 5c67fa8, drawn divider before its resizing |
| QC | `python3 benches/quad_contrib.py --corner tt`, with `--divider build/extracted/quad_div_merged.spice` on the drawn divider before and after the resizing, and without it on the schematic after | 4dadd7c; 8d0e289 with layout 46e1bf3 |
| QX3 | quad_tb at crossing X3 with core B's amplitude (0.7357 V) and the crossing's legs, by section 19's script of the clock chain's notes, schematic and drawn | 8d0e289, layout 46e1bf3 |
| QZ | `signoff sim signoff/sumloc.toml quad --corner tt --samples 30 -j 3`, the resized divider drawn, before the oscillator's dummy and re-centring: σ 0.548 ps, -1.68 / +1.60 ps | d3bc3a6 with quad_div of 8d0e289, layout 46e1bf3 |
| QSS, QFF | `signoff sim signoff/sumloc.toml quad --corner ss --samples 30 -j 2` (band 9), and the same at ff (band 19) | fd4672e (ss), 73ab2b5 (ff, whose quad deck and circuits are those of fd4672e) |
| SPS | `signoff sim signoff/sumloc.toml spur --corner ss` with the preset band 9: -58.58 dBc | fd4672e |
| QST | quad_tb without its kick, lane 0 in 1 ns windows over 16 ns (`benches/spicerun.py --corner ss`, and tt) | 73ab2b5 |
| QL3 | `signoff run -j 2 signoff/quad_div.toml` (DRC, LVS, extraction, quad_div_skew, both layout faults): SIGNOFF FAIL on the fault ckp_track_as_rail before it was listed in `signoff/pending` | 73ab2b5 |
| YL | `make yload` (`benches/yload.py` at tt, ss and ff on the band nearest 8 GHz at vtune 0.6 V, drawn divider), and bands 0 and 31 at tt | 86efa40, layout 46e1bf3 |
| V2 | `signoff sim signoff/sumloc.toml vco --corner tt,ss,ff -j 1`, `stress --corner C --at temp=-40,125` at each corner, and `benches/vco_start.py --corner C --band 11` | 86efa40, drawn divider |
| FA3 | `make rtl-tb` on a copy with `tests/faults/drift_restarted.patch` applied | 650fa0a |
| ACC | quad_tb judged at 5.5-6.5 ns against 6-7 ns (err_ps -0.0080 against -0.0073 ps) and quad_div_tb at a 1.25 ps step against 0.625 ps (0.0488 / 0.0548 against 0.0480 / 0.0550 ps at tt / ss), `benches/spicerun.py`, schematic divider | fd4672e |
| CI7 | `bash .ci/run` on a clean clone: red, 35.5 minutes. The logic bench's hold fit did not finish in 30 minutes at 27 °C, the spur bench found no lock point at ss on band 8, and the quadrature fault's patch did not apply to the resized divider; every other row met | e00791b |
| CI8 | `bash .ci/run` on a clean clone with an empty HOME, quiet 8-core machine: green, 33.2 minutes and 234.5 CPU-minutes (over the budget), pytest 642 passed, every row's figure as run CI9's but quadrature's (the window) | b69758c |
| CI9 | `bash .ci/run` on a clean clone with an empty HOME, on a quiet 8-core machine, 26.5 minutes and 185.8 CPU-minutes: pytest 642 passed, SIGNOFF OPEN on sumloc (28 of 29 rows met, temp_drift pending, faults 3 of 3 caught), SIGNOFF OPEN on quad_div (DRC, LVS, quad_div_skew met, mi_p_track_as_rail caught, ckp_track_as_rail a listed miss), SIGNOFF OPEN on vco_core | 0709765, resized and redrawn quad_div, core A's dummy, re-centred tank, quad benches driven by core B |

### 6.4 Faults

Five planted faults, each a slip that a designer could make, check that the checks catch
what they guard. Each is a patch in `tests/faults/` that signoff applies to a copy of the
project, after which the row or command named must fail where it passes on the design.
The faults are given in the following table, with their figures from the runs named.
Four are caught; ckp_track_as_rail is no longer caught since the quad benches are driven
by core B itself, and stands as a listed miss in `signoff/pending`.

| fault | slip | caught by | design | with the fault |
|---|---|---|---|---|
| pump_tail_mirror | the pump's tail mirror diode drawn 2 µm, the NMOS mirror's width, not 4 µm | loop_bandwidth_temp | 5.67-6.50 MHz at ss, -40 °C (CI3) | 6.83-7.78 MHz at ss, -40 °C (FA2) |
| quad_q_inverted | quad_div's Q output buffer with its drains the other way round, in schematic and layout alike | quadrature | 0.002 / 0.019 / -0.005 ps (CI9) | 124.7 / 124.9 / 125.0 ps (CI9) |
| drift_restarted | the count window's running difference restarted at every window | `make rtl-tb` | 22 cases pass (CI5) | ref_step and wake_fallback fail, 20 of 22 pass (FA3) |
| mi_p_track_as_rail | quad_div's mi_p ring track drawn 1.0 µm wide across the ring channel | quad_div_skew | 0.082 / 0.069 / 0.039 ps (QL3) | -0.927 / -0.253 / -0.933 ps (QL3) |
| ckp_track_as_rail | quad_div's ckp track drawn 1.0 µm wide across the clock channel | quad_div_skew, not caught | 0.082 / 0.069 / 0.039 ps (QL3) | -0.137 / 0.063 / -0.255 ps (QL3) |

The pump fault is caught at ss and -40 °C, where the crossover is highest. On the flat
reference the corners' own points stay inside loop_bandwidth with it (5.15-6.52 MHz at ss
and ff, run FA2), so it is judged on loop_bandwidth_temp. `make rtl-tb` runs
every case of the logic's own testbench (`rtl/tb/tb_ctrl.sv` around a plant model) under
Icarus, which takes seconds where the logic bench takes about 20 CPU-minutes. The
quadrature fault must reach the layout too, since signoff simulates quad_div from its
extraction and refuses one that does not match the schematic.

### 6.5 Crossings

Each block's shortest bench was run once, outside CI, at five crossings of the
specification's ranges of process, supply, temperature, passives and coil Q, and the loop
at two of them (`make crossings`, `benches/crossings.py`). X1 and X2 take the slow and fast
corners to the other end of the temperature range (X2 also to the low supply), X3 and X4
set the passives against the transistors, and X5 is the fast corner at 125 °C, where the
tank's swing and stress are largest. The crossings are given in the following table.

| crossing | MOS | vdd | temperature | rppd, cap_cmim, hbt | coil Q |
|---|---|---|---|---|---|
| X1, slow and cold | ss | 1.14 V | -40 °C | worst case | 12 |
| X2, fast and hot at low supply | ff | 1.14 V | 125 °C | best case | 10 |
| X3, slow MOS with fast passives | ss | 1.14 V | 125 °C | best case | 12 |
| X4, fast MOS with slow passives | ff | 1.26 V | -40 °C | worst case | 10 |
| X5, fast and hot | ff | 1.26 V | 125 °C | best case | 12 |

Benches with ideal 10 µA legs take the crossing's legs from the bias run, and div_tb is
driven with half the tank's smallest amplitude a side. In runs XR and XB3 quad_tb took
that amplitude as core B's; it now runs its own oscillator and bias block at the
crossing, on the band that the crossing's coil Q picks. The loop runs at X1 and X5 as at-points of the ss and ff corners, so it keeps their
supply and amplitude-loop preset. The runs of this section are given in the following
table.

| run | command | commit, circuit |
|---|---|---|
| XR | `make crossings` at X1-X4 (`benches/crossings.py --dir runs/crossings --jobs 2`), 52.1 minutes | 365ddb6, earlier design: beta-multiplier legs, earlier /32 converter and helper ramps, schematic quad_div |
| XB3 | `benches/crossings.py --crossings X5 --only vco,start,standby,bias,lpf,hold,sspd,pump,pfd,div_fmax,div_fmin,quad --dir runs/x5b --jobs 2`, 6.2 minutes | 16dc5c6, present design, schematic quad_div |
| XL2 | `benches/crossings.py --crossings X1,X5 --only lock --dir runs/loop2 --jobs 2`, 14.7 minutes | 16dc5c6, model fitted to the schematic, lock bench on the schematic with the drawn quad_div |

The block figures by crossing are given in the following table, from the schematic. X1-X4
come from run XR on the earlier design and X5 from run XB3 on the present one. A missing
figure was not measured and fails.

| figure | X1 | X2 | X3 | X4 | X5 | requirement | verdict |
|---|---|---|---|---|---|---|---|
| bias leg, mean | 6.508 µA | 16.62 µA | 16.31 µA | 7.036 µA | 17.21 µA (flat 10.33 µA) | 10 µA nominal | information |
| bias start share | 1.001 | 1.003 | 1.008 | 1.001 | 1.001 (flat 1.005) | 0.9-1.1 | met |
| bias stand-in pin | 0.6287 V | 0.8457 V | 0.94 V | 0.5332 V | 0.8618 V | ≤ 0.8 V (block) | missed at X2, X3, X5 |
| fmin | 7.233 GHz | 7.617 GHz | 7.704 GHz | 7.163 GHz | 7.665 GHz | ≤ 7.85 GHz | met |
| fmax | 8.345 GHz | 8.652 GHz | 8.746 GHz | 8.294 GHz | 8.721 GHz | ≥ 8.15 GHz | met |
| tank amplitude | 0.3515-0.4126 V | 0.7338-0.8137 V | 0.7357-0.8088 V | 0.3896-0.4094 V | 0.7285-0.7506 V | | information |
| stress, steady / wake | 1.345 / 1.325 V | 1.543 / 1.621 V | 1.541 / 1.587 V | 1.462 / 1.462 V | 1.632 / 1.622 V | ≤ 1.65 V | met |
| wake start / settle | 176.6 / 188 ns | 92.1 / 144 ns | 105 / 148 ns | 147.8 / 184 ns | 124 / 172 ns | ≤ 400 / 1000 ns (plan) | met |
| div_margin | missing | 1.502 GHz | 0.891 GHz | 1.552 GHz | 1.483 GHz | ≥ 0 GHz | missed at X1, mended (DV2) |
| clk_ctrl, on / standby | missing | 16 / 15.97 ns | 16 / 15.93 ns | 16 / 15.97 ns | 16 / 15.98 ns | 16 ± 0.5 ns (block) | not judged at X1 |
| detector gain | missing | -19.63 mV/ps | -18.04 mV/ps | -19.42 mV/ps | -18.53 mV/ps | negative | not judged at X1 |
| pulse end | missing | 679.4 ps | 856 ps | 770.7 ps | 603.5 ps | ≤ 2000 ps (block) | not judged at X1 |
| filter phase margin | 57.76° | 61.3° | 61.59° | 60.72° | 61.19° | ≥ 55° (plan) | met |
| filter window margin | 44.36 mV | 44.15 mV | 42.85 mV | 50.74 mV | 48.55 mV | ≥ 0 mV (block) | met |
| hold error | 1.675 mV | 3.36 mV | 2.588 mV | 2.438 mV | 4.063 mV | ≤ 16 mV (plan) | met |
| dead zone, UP / DN | +81.6 / -84.8 ps | +48.87 / -49.53 ps | +40.59 / -62.55 ps | +101.4 / -74.4 ps | +52.69 / -49.88 ps | ±62.5 ps (plan) | met at X5, missed at X1, X3, X4 before the wider ramps |
| FLL pump current | 1.261 mA | 1.57 mA | 1.431 mA | 1.164 mA | 1.273 mA | ≥ 1 mA (block) | met |
| helper pump leakage, en low | 0.004299 nA | 120.9 nA | 3.258 nA | 0.08587 nA | 109.3 nA | | information |
| quadrature | -0.024 ps | 0.007 ps | missing | -0.016 ps | 0.006 ps | ±2 ps | missed at X3 (schematic quad_div) |
| lane swing | 177.3 mV | 230.5 mV | 13.7 mV | 207 mV | 272.7 mV | ≥ 100 mV (block) | missed at X3 |
| lane slope | 5.977 mV/ps | 6.765 mV/ps | missing | 5.699 mV/ps | 8.045 mV/ps | ≥ 10 mV/ps (plan) | missed |
| standby power | 38.17 µW | 145.3 µW | 74.65 µW | 49.44 µW | 176.4 µW | ≤ 100 µW at tt | information |

The FLL pump current is the lower of its currents at out 0.25 and 0.95 V. Three misses of
run XR are mended or answered on the present design. The /32 divider with the mirror-load
converter counts from 7.9 to 8.8 GHz at X1 (run DV2). The dead zone's ramps now mirror the
flat leg (section 4.6). The resized quad_div divides at X3 with 203 mV of lane swing on
the schematic and 204 mV drawn (run QX3). The bias pin stays open. With the blocks' real receiving diodes
in place of the bias bench's stand-in the highest pin is 0.678 V at X2 and 0.814 V at X3,
and X5 was not run that way. The detector bench finds no DC operating point at X1 with
either leg, so refbuf and the detector are not judged there.

The loop at X1 and X5 is given in the following table (run XL2). Three values are those
at 247, 250 and 253 MHz, and the two values of slips are the lock bench's two runs.

| figure | X1 | X5 | requirement | verdict |
|---|---|---|---|---|
| cold lock (model) | 19.78 / 19.65 / 19.40 µs | 19.77 / 19.54 / 19.28 µs | ≤ 50 µs, cold_lock | met |
| crossover (model) | 7.176 / 6.614 / 7.21 MHz | 4.915 / 4.474 / 5.011 MHz | 3.25-6.75 MHz, loop_bandwidth_temp | missed at X1 at 247 and 253 MHz |
| phase margin (model) | 55.2 / 56.54 / 55.11° | 61.73 / 61.27 / 61.8° | ≥ 55° (plan) | met |
| relock (model) | 0.285 µs | 0.153 µs | ≤ 2 µs, relock | met |
| err_ps (lock bench, run 1) | no operating point | 4.06 ps | ≤ 10 ps, lock_phase | met at X5, not judged at X1 |
| slips (lock bench) | no operating point | 0 / 0 | 0, lock_count | met at X5, not judged at X1 |
| wrong_sign (lock bench) | no operating point | 0 | 0, lock_sign | met at X5, not judged at X1 |
| agree_pct (lock bench) | no operating point | 6.1 % | ≤ 20 %, model_agreement | met at X5, not judged at X1 |
| power (lock bench) | no operating point | 51.09 mW | ≤ 50 mW at tt | information |

X1 differs from the ss corner's -40 °C point of loop_bandwidth_temp only in coil Q (12
against 10), and that point crosses over at 5.67-6.50 MHz in CI. The lock bench at X1 stops
on the operating point of its first fit run, as the detector bench does. The open cases
stand in `signoff/pending` (`crossing_x1_sspd`,
`crossing_bias_pin`, `lane_slope`, `crossing_loop`), and their causes and runs are in
`doc/design_notes/crossings.md`.

The following were not run at the crossings: `make crossings` as a whole in one run with
X5 and the loop, the block benches at X1-X4 on the present design (of these only the
detector, bias and oscillator benches and the /32 divider were run again at X1), the loop
at X2-X4, the spur and noise benches at any crossing, bands other than 0 and 31, the drawn
quad_div in the block benches, and any mismatch.

### 6.6 Release

`signoff run --release` applies the release bars, under which any open item fails. It was
last run on the design before the flat reference (runs RL and RQ, in a worktree with no
locked limits beside it, so the lock check read N/A there); no release run was made on the
present design, whose temp_drift row is not built yet. The verdicts of that run are given
in the following table.

| configuration | verdict | checks | refused |
|---|---|---|---|
| sumloc | SIGNOFF FAIL | spec 25 of 26 rows met, faults 3 of 3 caught | quadrature_mismatch |
| quad_div | SIGNOFF PASS | DRC, LVS, extraction, quad_div_skew, the layout fault caught | none |

The one row refused then, quadrature_mismatch, was missed at -2.128 / +2.368 ps at 3σ
against ±2 ps. With the resized divider it is met in run CI9 (-1.606 / +1.814 ps); no
release run was made since. Its attempts are recorded in `doc/design_notes/clock_chain.md`
(sections 13, 15 and 18: clock references of 0.35 and 0.25 µm, 12 µm clock devices with
98 fF couplings, 16 µm latch pairs, a clock reference of four times the area). The latch
loads of 5.8 µm tried for the X3 crossing (section 19) gave -2.02 / +2.41 ps. The stretch row dual_core_gain is printed unmet and
gates nothing. The locked limits file does not mark quadrature_mismatch out of reach, so
the release stays refused while it is missed.

## 7 Not run

The following were not run, so no figure in this datasheet covers them:

- in the noise budget, the reference buffer's own noise and any close-in 1/f of the
  reference, the quadrature divider's and the lane buffers' own noise, low-frequency
  pushing through the amplitude loop's bias, and core B's own impulse sensitivity (its
  sources are weighted by core A's)
- the whole clock chain from a cold start (only one pre_buf and one clk_buf were started
  from en, and the divider alone from a balanced ring, run QST)
- the supply and substrate paths of the sampler's kick
- the loop at the crossings X2-X4, the spur and noise benches at any crossing, the block
  benches at X1-X4 on the flat reference, bands other than 0 and 31 there, and the present
  /32 converter at X2-X4
- the quad bench at bands other than the one nearest 8 GHz, so the divider's drive at the
  band ends (0.353 V at ss, band 31) is judged only by the copies of section 22 of the
  clock chain's notes (0.40 V)
- `make quad-contrib` and `make crossings` on the final code (the contributor tables come
  from the script run directly, run QC, and X3 from section 19's script, run QX3)
- the vco bench's range and overlap at ss and -40 °C (it stops on KLU's singular-matrix
  warning there), and the crossings of the stress bench
- the routed logic's GDS through the kit's DRC deck (the detailed router does not check the
  tech LEF's via enclosure rules)
- mismatch of the bias legs, follower, comparators, dead zone and detector, and between the
  two cores
- the whole IP on transistors through a wake
- the wake bench with the oscillator core itself (a source that follows the start fit
  stands for it) and with the ungated pump at ss and ff
- the comparators' response time, and the window comparators' settling after hold falls on
  their new high-impedance taps (estimated at about 20 ns)
