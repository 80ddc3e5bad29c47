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

Each run starts from the preset integrators, and from 1 ns on it takes 20 triangular
kicks of 2 fC (2.5 ps wide) across core A's tank, 3.05 cycles apart, so that their
phases step through the cycle. The step is fixed at 0.625 ps (200 a cycle) with the
trapezoidal rule. The tank's phase is read at every zero crossing. Each kick's step is
fitted over the crossings between its neighbours, less one cycle after each kick, by a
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
4 GHz. Runs NT, NS and NF are `signoff sim signoff/sumloc.toml noise --corner C` at
a56e853 (schematic, quad_div extracted).

| figure | tt | ss | ff |
|---|---|---|---|
| rj_ps, 10 kHz to 100 MHz | 0.115 ps | 0.130 ps | 0.106 ps |
| dual_gain_db | 2.38 dB | 2.38 dB | 2.48 dB |
| L of the pair, open loop | -109.8 dBc/Hz | -107.0 dBc/Hz | -112.3 dBc/Hz |
| L of one core, open loop | -107.4 dBc/Hz | -104.6 dBc/Hz | -109.8 dBc/Hz |
| L locked | -117.9 dBc/Hz | -117.2 dBc/Hz | -118.3 dBc/Hz |
| h rms of the pair, one core (rad/fC) | 0.00313, 0.00591 | 0.00347, 0.00654 | 0.00276, 0.00527 |
| kicks dropped, pair and core | 2, 0 of 20 | 1, 1 of 20 | 0, 0 of 20 |
| tank amplitude, pair and core | 0.582, 0.636 V | 0.532, 0.581 V | 0.649, 0.705 V |
| Kvco | 185.4 MHz/V | 177.5 MHz/V | 192.4 MHz/V |
| crossover, phase margin | 5.25 MHz, 62.0° | 5.44 MHz, 60.5° | 4.91 MHz, 61.8° |

Each source's share of the jitter variance is given in the following table (same runs).

| source | tt | ss | ff |
|---|---|---|---|
| reference | 66.07 % | 52.72 % | 75.29 % |
| cross pair | 11.50 % | 18.42 % | 7.45 % |
| coil loss | 9.99 % | 13.94 % | 6.82 % |
| pump | 5.74 % | 6.65 % | 4.93 % |
| filter | 1.76 % | 1.79 % | 1.66 % |
| amplitude loop and tail | 1.27 % | 1.50 % | 1.02 % |
| sampler and buffer | 1.16 % | 1.63 % | 0.87 % |
| bank and fixed MIM | 0.89 % | 1.35 % | 0.64 % |
| loads on the tanks | 0.72 % | 0.92 % | 0.53 % |
| varactor and taps | 0.45 % | 0.60 % | 0.36 % |
| bias of the loop blocks | 0.35 % | 0.45 % | 0.31 % |
| coupling resistors | 0.09 % | 0.03 % | 0.12 % |
| bias of the cores | 0.00 % | 0.00 % | 0.00 % |

The reference dominates at every corner. Its floor of -150 dBc/Hz is 30.1 dB higher at
8 GHz and passes the loop's whole bandwidth, and the oscillator's own noise is suppressed
below the crossover. The jitter row's 1.5 ps is met at every corner with this reference,
the largest figure being 0.130 ps at ss.

`doc/plots/phase_noise_tt.png` shows the locked phase noise by source at tt (run NP,
`python3 benches/noise.py --corner tt --dir runs/noise/tt --plot doc/plots/phase_noise_tt.png`
with the header and netlist of run NT, at a56e853).

## 4 Cost

The bench runs the pair on one core, and the core alone, the loop deck and the detector's
fit on the other. Its time in runs NT, NS and NF is given in the following table, as
measured by `time` around `signoff sim`, with the machine at a load of about 8 (other
work on all its cores).

| corner | CPU (user and system) | wall |
|---|---|---|
| tt | 4.49 min | 3.12 min |
| ss | 4.48 min | 3.27 min |
| ff | 4.37 min | 3.16 min |

The pair's kicked run takes about 150 s of CPU, the core's about 75 s and the detector's
fit about 30 s. The same bench at a load of about 5 took 3.6 CPU-minutes at tt (at
ed31038, with the detector fit at 4 ps).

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

### 5.4 Two kicks off the ISF on the drawn divider

At tt, with the drawn quadrature divider, the kicks at 4.05 and 4.43 ns (phases 2.84 and
3.15 rad) read -0.0019 and +0.0003 rad/fC where their neighbours lie near -0.0045. With
them the ISF's h rms read 0.00285 rad/fC, without them 0.00313. The schematic divider at
tt (vtune 0.66 V) gave a smooth ISF of 0.00315 rad/fC.

- Cause: not settled. After the kick at 4.05 ns the tank's phase runs off by about
  2 mrad a cycle for three cycles, which spoils both kicks' fits. Presetting the divider's
  latch as the vco bench does did not change it.
- Fix: such kicks are dropped by the ISF fit and counted (`isf_dropped`, 2 at tt); the
  fit fails if more than a fifth of the kicks go.
- Run: `signoff sim signoff/sumloc.toml noise --corner tt` at c8a549b (no preset), ed31038
  and a56e853 (preset).

### 5.5 The dual core gives less than 3 dB

The stretch row (at least 2.5 dB) is missed at every corner (2.38, 2.38 and 2.48 dB at tt, ss and ff). The coupled pair's h is 0.53
of one core's, not a half, because the core alone swings 9 % more (0.636 V against
0.582 V at tt) and its tank has less capacitance (8.030 against 8.003 GHz at the same
vtune). Core A alone carries only its own loads, while the pair shares core B's
quadrature divider, its dummy and the coupling resistors. No circuit was changed here.
