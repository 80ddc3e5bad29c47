# Sub-sampling detector path: refbuf, sspd, sspd_pump

Design notes for the three leaf blocks of SUMLOC's sub-sampling detector path and their
benches. Every figure below comes from the schematic (hand-written SPICE, kit models,
junction areas on every MOS, estimated wire loads), names the command that made it, and
was made on this machine with ngspice 45. Nothing here comes from an extracted layout;
no noise, jitter or phase-noise figure is given.

## Interface for the loop

| quantity | tt | ss | ff | source |
|---|---|---|---|---|
| detector gain d(hp - hn)/d(delay), mV/ps | -20.2 | -16.5 | -20.3 | `sspd_tb` |
| pump gain dq/d(delay), fC/ps per reference cycle | +2.19 | +1.96 | +1.98 | `sspd_tb` |
| Gm*tau_p (charge per volt of hn - hp), fC/V | 108 | 119 | 97 | `sspd_tb` |
| static skew (delay at zero charge), ps | +0.59 | +8.4 | -5.3 | `sspd_tb` |
| delay where hp - hn = 0, ps | +0.48 | +6.9 | -3.7 | `sspd_tb` |
| residual charge at hp - hn = 0, fC | -0.24 | -2.9 | +3.1 | `sspd_tb` |
| pulse width / delay after ref_s, ps | 459 / 179 | 585 / 253 | 355 / 131 | `sspd_tb` |

Sign convention, as the loop needs it: the delay is that of the rising zero crossing of
vp - vn at sspd's pins after the rising ref_s edge at sspd's pin (positive = VCO late).
A late VCO gives hp - hn < 0 and positive charge into `out` (vtune up). The bench fails
if either sign is reversed.

For the loop filter take, at tt, Gm*tau_p = 0.108 pC/V (108 fC/V) and a detector gain of
-20.2 mV/ps: 2.19 fC per reference cycle per ps of VCO delay (the plan's 0.10 pC/V x
25 mV/ps would be 2.5 fC/ps). The held swing saturates near +-0.33 V differential
(A_s ~ 0.33 V, not the plan's 0.5 V; see failure 1), so Gm*tau_p sits above 0.10 pC/V,
inside its +-30 % at all three corners, to keep the product near the plan. Gm*tau_p here
is the slope at zero of the whole chain (sspd's own pulse); `sspd_pump_tb` measures the
pump alone with a 0.46 ns bench pulse. Over +-0.3 V of hn - hp the pump's charge departs
from its line by at most 1.4 % at tt (`sspd_pump_tb`).

Nodes to probe inside `sspd` (instance prefix + name):

| node | what it is |
|---|---|
| `fp`, `fn` | sampler input: the buffered tank signal at the sampling switches (DC ~0.38 V) |
| `hp`, `hn` | held nodes (also the ports) |
| `ck` | sampling clock at the main switches: high = track, its falling edge samples |
| `ckb` | ck inverted: dummy sampler, charge-cancelling dummies, pulser |

The sampling instant is ck's falling edge, 1 gate after ref_s rises. Inside `sspd_pump`,
`ps1`/`ns1` are the output devices' switched sources, `p1`/`d2` their mirror gates.

## refbuf

`ref_in` -> a small always-on inverter (r1, ~3 fF on the 50 Ohm line) -> the /4 (two kit
`sg13g2_dfrbp_1`, RESET_B tied to vdd, each with Q_N fed back to D; the first is clocked
by r1, so the /4 counts falling ref_in edges; clk_ctrl's phase is free). ref_s and
ref_pfd each leave through their own small NOR with enb and a two-inverter taper (ref_s
into ~60 fF: sspd's clock driver and 20 fF of wire; ref_pfd into ~25 fF: a flip-flop
clock and 20 fF of wire), so both are held low when en = 0
and little toggles in standby. 20 MOS + 2 flip-flops.

Standby power is mostly the kit flip-flops' clock trees: in an earlier variant (28.4 uW
at tt, the first flip-flop behind its own inverter) the first flip-flop cost 13.7 uW, the
second with the clk_ctrl load 8.9 uW, that inverter 2.3 uW and the input 3.5 uW
(breakdown from removing parts in scratch copies, not kept). The budget of 25 uW is met at tt with 0.4 uW
to spare; at ff (1.26 V) it is 27.9 uW.

## sspd

* Tank to follower: each side is AC-coupled (100 fF cap_cmim, top plate on the gate) into
  an NMOS source follower (16 um / 0.13 um) biased through 20 kOhm from a replica
  (10 uA into a 1/16 copy of the follower over 35 kOhm rppd), so the follower sits near
  0.38 V, where an NMOS switch with its gate at vdd conducts well, and no device sees the
  tank's swing above vdd.
* Class-AB follower: each follower's 160 uA sink (16 x the ib diode) has its gate
  AC-coupled (25 fF) from the opposite tank side, so it pulls down hardest when its own
  side falls. A class-A follower of the same current could not slew its load (failure 1).
* Sampler: NMOS switch 8 um, hold 15 fF cap_cmim (about 32 fF with the pump's input and
  5 fF of wire), a half-size charge-cancelling dummy on each hold node clocked by ckb, and a
  dummy sampler (8 um switch into 28 fF, the main hold's total) clocked by ckb, so the
  followers, and so the tank, see the same load in both phases.
* Pulser: pulse = ckb and not(ckb through 8 kOhm rppd into 40 fF cap_cmim) and en; the
  rppd spread partly cancels against the pump's rppd degeneration (Gm*tau_p moves less
  than tau_p over the corners).
* en low: reference, replica and PMOS mirror clamped, follower gates and outputs to vss;
  pulse low. 36 MOS, 6 rppd, 9 cap_cmim, 2 wire estimates.
* Input capacitance at 8 GHz, tracking (ac at the operating point, wire estimate taken
  off): 27.2 fF per side at tt, equal within 0.01 fF. The holding phase was not
  simulated in ac (its operating point with ref held high did not converge); the dummy
  sampler is what keeps the two phases equal, and that is not yet measured.

## sspd_pump

PMOS pair (6 um, bulk to own source) with split-source rppd degeneration (4.4 kOhm) and
two 50 uA tails, running whenever en is high. I1 reaches `out` through an NMOS and a PMOS
mirror (sourcing), I2 through one NMOS mirror (sinking). The pulse only closes a switch in
the source of each output device; between pulses a pass gate ties each output device's
source to its gate, so it turns off at once and its source charge goes to the diode, not
to `out`. Each diode has an always-on copy of its output's switch in its source. A 3.6 fF
cap_cmim from pbi to the PMOS diode takes back the charge that the source step puts on it
through Cgs. en low: reference and tails off, diode gates at the rails. 37 MOS.

## Figures by corner

The commands, from the project root:

    python3 benches/spicerun.py benches/sspd_tb.sp --corner tt --dir runs/sspd/tb_tt
    python3 benches/spicerun.py benches/sspd_tb.sp --corner ss --dir runs/sspd/tb_ss
    python3 benches/spicerun.py benches/sspd_tb.sp --corner ff --dir runs/sspd/tb_ff
    python3 benches/spicerun.py benches/sspd_pump_tb.sp --corner tt --dir runs/sspd/pump_tt
    python3 benches/spicerun.py benches/sspd_pump_tb.sp --corner ss --dir runs/sspd/pump_ss
    python3 benches/spicerun.py benches/sspd_pump_tb.sp --corner ff --dir runs/sspd/pump_ff

`sspd_tb` takes about 2.3 minutes a corner, `sspd_pump_tb` about 15 s. All schematic.

`sspd_tb`:

| figure | tt | ss | ff |
|---|---|---|---|
| ref_s rise / fall 20-80 %, ps | 30.5 / 29.1 | 42.1 / 40.6 | 22.9 / 21.9 |
| ref_pfd rise / fall 20-80 %, ps | 29.7 / 27.4 | 41.7 / 38.9 | 21.9 / 20.3 |
| clk_ctrl period, en high / standby, ns | 16.0 / 15.94 | 16.0 / 15.93 | 16.0 / 15.97 |
| refbuf power, en high, mW (budget 0.5) | 0.110 | 0.097 | 0.126 |
| sspd power, en high, mW (budget 1) | 0.818 | 0.738 | 0.865 |
| sspd_pump power, en high, mW (budget 0.3) | 0.254 | 0.221 | 0.293 |
| refbuf standby, uW (budget 25) | 24.6 | 21.9 | 27.9 |
| sspd standby, uW | 0.70 | 2.72 | 0.29 |
| sspd_pump standby, uW | 0.89 | 1.39 | 0.67 |
| input capacitance vp / vn at 8 GHz, tracking, fF | 27.22 / 27.23 | 27.22 / 27.24 | 27.07 / 27.06 |

Standby is en low with both ib legs off and the VCO stand-in stopped; the /4 runs on
(clk_ctrl_sb). `sspd_pump_tb` (the pump alone, held inputs at 0.33 V common mode, out at
0.6 V unless stated, 0.46 ns bench pulse):

| figure | tt | ss | ff |
|---|---|---|---|
| charge per volt of hn - hp, fC/V | 105.0 | 87.2 | 124.1 |
| residual charge at zero input, fC | -0.29 | -3.09 | +4.14 |
| largest departure from the line over +-0.3 V, % of full scale | 1.40 | 1.32 | 1.68 |
| slope at out = 0.25 V / 0.95 V, % of slope at 0.6 V | 100.6 / 98.9 | 96.5 / 90.2 | 102.6 / 98.2 |
| power en high / en low, uW | 259.9 / 0.030 | 229.0 / 0.092 | 298.4 / 0.028 |
| charge with en low and 0.3 V in, fC | 0.002 | 0.034 | 0.0003 |

The bench pulse is the same at every corner, so these slopes show Gm alone; the chain
figure above includes the pulse width, which moves from 355 to 585 ps over the corners.

The sweep (`sspd_tb` at tt, "point" lines of its log), delay in ps, hp - hn in mV,
charge per cycle in fC:

| cycle | delay, ps | hp - hn, mV | charge, fC |
|---|---|---|---|
| 2 | -30.0 | 334.7 | -34.91 |
| 3 | -25.0 | 326.2 | -34.18 |
| 4 | -20.0 | 301.7 | -31.91 |
| 5 | -15.0 | 257.6 | -27.59 |
| 6 | -10.0 | 193.4 | -21.01 |
| 7 | -5.0 | 107.5 | -11.88 |
| 8 | -0.0 | 10.2 | -1.35 |
| 9 | 5.0 | -91.1 | 9.60 |
| 10 | 10.0 | -180.2 | 19.02 |
| 11 | 15.0 | -250.6 | 26.11 |
| 12 | 20.0 | -296.2 | 30.44 |
| 13 | 25.0 | -323.8 | 32.91 |
| 14 | 29.9 | -336.5 | 33.99 |

The response is monotonic over the whole +-30 ps (a quarter of the VCO period is
31 ps), with the loop's sign throughout.

## Design failures (cause, fix)

Each design failure of these blocks, with its cause and fix, is in
`docs/design-notes.md` under this group's heading.

## Open, and what was not run

* The hold nodes move ~0.1 V in common mode in the 100 ps after sampling (charge injection
  less the dummies'); the pump rejects it, but the held differential at the pulse is what
  is reported.
* ref_s and ref_pfd edges meet ~30 ps at tt (30.5 / 29.7 ps rise) and ff, not at ss
  (42 ps). The sampling instant is set by sspd's own ck driver, so this moves the skew
  (+8.4 ps at ss, -5.3 ps at ff), which the loop absorbs, and not the gain.
* The residual charge at zero input is -0.24 fC at tt but -2.9 fC at ss and +3.1 fC at ff
  (about 1.5 ps of static offset each): the P and N output paths switch at different
  speeds away from tt.
* sspd_pump draws 0.293 mW at ff (1.26 V) against 0.3 mW; refbuf standby is 27.9 uW at
  ff against 25 uW (the standby row is held at tt, 24.6 uW).
* The pump's residual charge moves with `out` (output conductance of the short-channel
  mirrors): it is given at 0.6 V only.
* Not run: the crossings of slow and cold, fast and hot at low supply, and passives
  against transistors; mismatch; the input capacitance while holding; noise of any kind;
  anything extracted. The measurement code inside `sspd_tb` (zero crossings, gains,
  per-cycle delay) has no separate known-answer test yet; the deck checks only that its
  measured delay steps by the ramp it was given and that both signs are the loop's.
