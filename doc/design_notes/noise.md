# Design notes: noise budget

The random jitter and the dual core's gain are estimates made by `benches/noise.py` with
the equations of `model/noise.py`. ngspice has no periodic noise analysis, so the
oscillator's phase noise comes from its impulse sensitivity, measured by charge kicks in a
transient, and from device noise found by `.noise` at frozen points of the cycle. The
loop's own sources go through the loop's equations (`model/loop.py`) with the blocks
fitted at the same corner. Every figure here is an estimate from the schematic, with
quad_div as its extracted layout where the run is a `signoff sim`.

## 1 Method

The bench runs two kicked transients side by side, each on one core:

- the pair: the dual-core oscillator with the loads of the vco bench (detector buffer and
  divider on core A, quadrature divider with lumped pre-buffer inputs on core B), the
  legs ideal at the bias block's own current, the band of the lock bench's preset;
- one core: core A with its coil, its wire and its loads, and no coupling and no core B.

Each run starts from the preset integrators and divider latches, and from 1 ns on it
takes 20 triangular kicks of 2 fC (2.5 ps wide) across core A's tank, 2.55 cycles apart,
so that their phases step through the cycle. The step is fixed at 0.625 ps (200 a cycle) with the
trapezoidal rule. The tank's phase is read at every zero crossing. Each kick's step is
fitted over the crossings between its neighbours, less half a cycle after each kick, by a
line and a curvature common to both sides plus the step, so the slow drift of the
amplitude loop drops out. The steps over the charge give h(φ) = Γ(φ)/q_max, which is fitted
by a Fourier series of four harmonics. A kick whose step leaves a two-harmonic fit by more
than five times its median residual is dropped and counted (`isf_dropped`). After the
kicks, vtune on the pair moves up by 60 mV, and the two frequencies give Kvco on a chord
centred on the lock bench's lock point.

Just before the first kick every node voltage is written. At eight phases of the last
whole cycle the circuit is frozen: each node is held at its value through 1 H in dc (the
coil's inner nodes stay free), the bias block replaces the ideal legs, and `.noise` finds
the tank's differential noise at the oscillation frequency against a test current across
the tank. Each device's density over the tank's impedance there is its current at the
tank port. Per class of source, the white part goes into L through ⟨h² S⟩ and the flicker
part, taken at f0 and scaled as 1/f, through ⟨h √S⟩².

The loop deck holds the bias block, detector, pump, filter and both cores' varactors,
the tank's inputs at vdd through noiseless resistors. It gives:

- the held noise, as the track-mode density of hp - hn from 100 kHz to 1 THz integrated
  (the sample takes all of it), white from cycle to cycle at f_ref;
- the current at the pump node that gives vtune's noise, with the pump on; the pump's
  white part is scaled by its duty τp f_ref, its flicker part by the duty squared;
- the filter's impedance at 1 kHz and 5 MHz with the pump idle, whose R, C1 and C2 come
  from `fits.filter_elements`.

The detector's gain, Gm τp and the pulse come from `fits.fit_sspd` at the pair's own
amplitude. The sources then reach the output as in `model/noise.py`, and the phase is
integrated from 10 kHz to 100 MHz.

## 2 Assumptions and what is left out

The following are assumed or left out, and no figure here covers them:

- the reference is a clean source with a flat floor of -150 dBc/Hz at 250 MHz, without
  its own close-in 1/f part; the reference buffer's own noise is left out;
- the quadrature divider, pre-buffers and lane buffers add no noise of their own (only
  their load on core B is simulated); the /32 and the FLL are off in lock and left out;
- low-frequency noise that moves the frequency through the amplitude loop's bias (pushing)
  is counted only through its current at the tank port at f0, so the bias block's share
  reads nearly zero;
- each source is referred to the tank port at f0 alone, so a source whose coupling to the
  tank changes with frequency (the coil's series R) is counted at its value there;
- core B's sources are referred to core A's port and weighted by core A's ISF; the cores
  agree within 20 kHz;
- the follower's flicker inside the held samples is counted as white, and the loop is the
  continuous form of `model/loop.py` (fc ≪ f_ref);
- the detector fit runs at a 10 ps step, which reads its gain 1.5 % below the fit's own
  4 ps at tt, to keep the bench inside its CPU time.

## 3 Figures

The bench's figures at each corner are given in the following table. L is at 1 MHz from
the 8 GHz carrier (the 4 GHz lanes are 6 dB lower), and the jitter at 8 GHz equals that at
4 GHz. Runs NT, NS and NF are `signoff sim signoff/sumloc.toml noise --corner C
--out runs/signoff/noise3_C` at c4220b8 (schematic, quad_div extracted).

| figure | tt | ss | ff |
|---|---|---|---|
| rj_ps, 10 kHz to 100 MHz | 0.116 ps | 0.131 ps | 0.106 ps |
| dual_gain_db | 2.37 dB | 2.23 dB | 2.43 dB |
| L of the pair, open loop | -109.7 dBc/Hz | -106.8 dBc/Hz | -112.1 dBc/Hz |
| L of one core, open loop | -107.3 dBc/Hz | -104.6 dBc/Hz | -109.7 dBc/Hz |
| L locked | -117.9 dBc/Hz | -117.1 dBc/Hz | -118.3 dBc/Hz |
| h rms of the pair, one core (rad/fC) | 0.00314, 0.00595 | 0.00354, 0.00656 | 0.00280, 0.00532 |
| kicks dropped, pair and core | 3, 0 of 20 | 0, 0 of 20 | 1, 0 of 20 |
| tank amplitude, pair and core | 0.581, 0.638 V | 0.533, 0.584 V | 0.649, 0.706 V |
| frequency, pair and core | 8.0040, 8.0304 GHz | 8.0032, 8.0347 GHz | 8.0044, 8.0262 GHz |
| Kvco | 186.1 MHz/V | 173.2 MHz/V | 192.4 MHz/V |
| detector gain, Gm τp | -15.73 mV/ps, 144.1 fC/V | -13.27 mV/ps, 169.1 fC/V | -17.55 mV/ps, 128.6 fC/V |
| crossover, phase margin | 5.25 MHz, 62.0° | 5.33 MHz, 60.7° | 4.91 MHz, 61.8° |

The open-loop L of the pair's sources at 1 MHz is given in the following table, in dBc/Hz
(same runs).

| source | tt | ss | ff |
|---|---|---|---|
| cross pair | -113.0 | -109.8 | -115.6 |
| coil loss | -113.7 | -111.0 | -116.1 |
| amplitude loop and tail | -122.6 | -120.7 | -124.3 |
| loads on the tanks | -125.1 | -122.8 | -127.2 |
| bank and fixed MIM | -124.2 | -121.2 | -126.4 |
| varactor and taps | -127.2 | -124.7 | -128.9 |
| coupling resistors | -133.9 | -137.5 | -133.7 |
| bias of the cores | -172.4 | -175.6 | -170.5 |

Each source's share of the jitter variance is given in the following table (same runs).

| source | tt | ss | ff |
|---|---|---|---|
| reference | 65.68 % | 51.16 % | 74.74 % |
| cross pair | 11.83 % | 19.39 % | 7.85 % |
| coil loss | 10.04 % | 14.62 % | 6.96 % |
| pump | 5.74 % | 6.47 % | 4.90 % |
| filter | 1.76 % | 1.72 % | 1.65 % |
| amplitude loop and tail | 1.28 % | 1.57 % | 1.05 % |
| sampler and buffer | 1.16 % | 1.57 % | 0.87 % |
| bank and fixed MIM | 0.89 % | 1.42 % | 0.66 % |
| loads on the tanks | 0.72 % | 0.97 % | 0.54 % |
| varactor and taps | 0.45 % | 0.63 % | 0.37 % |
| bias of the loop blocks | 0.35 % | 0.44 % | 0.30 % |
| coupling resistors | 0.09 % | 0.03 % | 0.12 % |
| bias of the cores | 0.00 % | 0.00 % | 0.00 % |

The reference dominates at every corner. Its floor of -150 dBc/Hz is 30.1 dB higher at
8 GHz and passes the loop's whole bandwidth, and the oscillator's own noise is suppressed
below the crossover. Below about 20 kHz the pump's flicker is the largest term. The
jitter row's 1.5 ps is met at every corner with this reference, the largest figure being
0.131 ps at ss.

The kicks' own spread shows between two spacings: at 3.05 cycles with a whole cycle left
out (runs at a56e853) h rms read 0.00313, 0.00347 and 0.00276 rad/fC for the pair and
dual_gain_db 2.38, 2.38 and 2.48 dB, against the table's figures at 2.55 cycles. rj_ps
moved by under 1 %.

`doc/plots/phase_noise_tt.png` shows the locked phase noise by source at tt (run NP,
`python3 benches/noise.py --corner tt --dir runs/noise/tt --plot doc/plots/phase_noise_tt.png`
with the header and netlist of run NT, at c4220b8).

## 4 Cost

The bench runs the pair on one core, and the core alone, the loop deck and the detector's
fit on the other. Its time in runs NT, NS and NF is given in the following table, as
measured by `time` around `signoff sim`, with the machine at a load of 6 to 10 (other
work on all its cores).

| corner | CPU (user and system) | wall |
|---|---|---|
| tt | 4.34 min | 3.14 min |
| ss | 4.32 min | 3.22 min |
| ff | 4.19 min | 3.15 min |

At tt the pair's kicked run took 141 s of CPU, the core's 62 s, and the detector's fit,
the loop deck and the two frozen decks together about 55 s. With the kicks 3.05 cycles
apart the same bench took 4.5 to 5.0 CPU-minutes at tt under a similar load.

## 5 Failures met

### 5.1 Forcing both ends of the coil

The first frozen deck held every node, and ngspice stopped on a singular matrix between
the coil's branches.

- Cause: a node held through an inductor at each end of the coil's own inductor closes a
  loop of inductors and sources in dc.
- Fix: the coil's inner nodes stay free. Its series R then carries the dc that holds the
  tank's ends, which changes no noise of a linear resistor.
- Run: `python3 benches/noise.py --corner tt`, by hand.

### 5.2 ngspice's integrated noise by device

The held noise read 0.72 V rms for each sampling switch against a total of 0.69 mV.

- Cause: with its per-device summary on, ngspice's integrated-noise plot gives device
  figures that do not add up to its own total; the densities do.
- Fix: the bench integrates each device's density itself and checks that the devices
  sum to the total within 2 %.
- Run: the loop deck at tt, by hand.

### 5.3 A stop that came back

The kicked run ended at the stop that writes the bias points.

- Cause: `stop when time > t` holds for every later step, so `resume` stopped again.
- Fix: `delete all` before `resume`, as in the spur bench's deck.
- Run: `python3 benches/noise.py --corner tt`, by hand.

### 5.4 Kicks off the ISF on the drawn divider

At tt, with the drawn quadrature divider, the kick just before core A's falling crossing
(phase 2.83 to 2.85 rad) and the kick after it leave the smooth ISF: at 3.05 cycles'
spacing the kicks at 4.05 and 4.43 ns read -0.0019 and +0.0003 rad/fC where their
neighbours lie near -0.0045, and with them h rms read 0.00285 rad/fC, without them
0.00313. At 2.55 cycles the same phase falls at 3.55 ns and the kicks there are off
again, so the effect follows the phase, not the time. The schematic divider at tt (vtune
0.66 V) gave a smooth ISF of 0.00315 rad/fC.

- Cause: not settled. After that kick the tank's phase runs off by about 2 mrad a cycle
  for three cycles, which spoils its own fit and the next kick's. Presetting the
  dividers' latches as the vco bench does did not change it.
- Fix: such kicks are dropped by the ISF fit and counted (`isf_dropped`); the fit fails
  if more than a fifth of the kicks go or the kept ones scatter by more than a tenth of
  the fit's rms. In runs NT and NF the second kick (1.32 ns, still in the start's
  settling) is dropped as well: three of 20 at tt, one at ff, none at ss.
- Run: `signoff sim signoff/sumloc.toml noise --corner tt` at c8a549b (no preset),
  ed31038, a56e853 and c4220b8 (presets).

### 5.5 The dual core gives less than 3 dB

The stretch row (at least 2.5 dB) is missed at every corner (2.37, 2.23 and 2.43 dB at
tt, ss and ff in runs NT, NS and NF). The coupled pair's h is 0.53 of one core's at tt,
not a half, because the core alone swings 10 % more (0.638 V against 0.581 V) and its tank
has less capacitance (8.030 against 8.004 GHz at the same vtune). Core A alone carries
only its own loads, while the pair shares core B's quadrature divider, its dummy and the
coupling resistors. No circuit was changed here.
