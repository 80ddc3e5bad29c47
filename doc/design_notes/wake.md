# Design notes: wake of the hold path

`benches/wake.py` runs the hold path through a wake from standby at 125 °C, on the
schematic. The deck (`benches/wake.sp`) holds bias, refbuf, sspd, sspd_pump, dz_pump (off,
en_fll low) and lpf, with the cores' four varactors and 60 fF of route on vtune as in
`benches/hold_tb.sp`. The logic's outputs are 100 ps edges through 1 kΩ, each 0.3 ns after a
falling ref_in edge, since clk_ctrl counts those. After 12 reference cycles of standby,
en_ref, en_vco, en_sspd, en_clk and en_div rise. en_pump rises 9 clk_ctrl cycles (144 ns)
later and hold falls 9 cycles after that. The register holds 8 and PUMP_LEAD is 8, but the
sequencer acts on the clk_ctrl edge after its timer reaches zero. The operating point
holds the standby state, with c1 set to the held vtune.

The oscillator is a source on each tank pin through 140 Ω, around vdd. Its differential
swing rises as two equal poles that reach 90 % at start_amp_ns. Its frequency starts
start_df_mhz above 8 GHz and the offset decays exponentially, reaching 1 MHz at
start_freq_ns. The four figures come from `fits.fit_start` at the corner and 125 °C. A
short deck (`benches/wake_phase.sp`) first finds the phase that the detector samples from
two small swings 90° apart. The oscillator is then placed so that the swing's peak is
sampled once its offset has gone, which saturates the detector (hp - hn of about ±0.22 V at
tt). Two pushes are run. With vtune held at 0.9 V the positive peak makes the pump sink
(down), and with vtune held at 0.3 V the negative peak makes it source (up).

The bench's figures are listed in the following table, each with a push's prefix
(`down_`, `up_`).

| figure | meaning |
|---|---|
| c1_step_mv, vtune_step_mv | value 40 ns after hold falls less the value 2 ns before the wake |
| mid_excursion_mv, in_excursion_mv | largest departure of lpf's mid and of C2's node (in) from their values before the wake, between en_pump's rise and hold's fall, with its sign |
| c1_lead_mv | c1 at hold's fall less c1 at en_pump's rise |
| q_lead_fc, q_read_fc | sspd_pump's charge into the filter from en_pump's rise to hold's fall, and over the 40 ns read |
| det_mv | held hp - hn at the last sample before hold falls |
| v_held | vtune before the wake |

40 ns is five times R·C2 (about 8 ns), so C2 has shared its charge with C1 by then. The
loop is closed from hold's fall, so the steps include the pump's own charge over the read
(q_read_fc, about ±0.35-0.4 pC at tt, roughly 7 mV on the 53 pF of the filter). That part
is the same before and after the change, and the comparison below takes it out.

## 1 Figures before and after the gated pump

The pump of commit cc420d2 fires through the pump lead, and the pump of 072fb14 gates its
pulses with hold. The following table gives the bench's figures at 125 °C for both at tt
and for the gated pump at ss and ff (runs W1-W4, schematic).

| figure | tt, cc420d2 pump | tt | ss | ff |
|---|---|---|---|---|
| down_c1_step_mv | -17.56 | -8.41 | -6.76 | -10.56 |
| down_vtune_step_mv | -28.61 | -18.61 | -19.56 | -15.80 |
| down_mid_excursion_mv | -118.8 | -1.63 | 0.75 | -3.09 |
| down_in_excursion_mv | -127.3 | -1.65 | 0.79 | -3.07 |
| down_c1_lead_mv | -0.233 | -0.004 | -0.004 | 0.001 |
| down_q_lead_fc | -579.1 | -6.99 | -6.25 | -9.20 |
| down_q_read_fc | -335.6 | -344.5 | -327.6 | -358.5 |
| down_det_mv | 217.0 | 217.0 | 148.8 | 292.7 |
| down_v_held (V) | 0.8867 | 0.8867 | 0.8876 | 0.8835 |
| up_c1_step_mv | 16.58 | 4.77 | 2.64 | 7.17 |
| up_vtune_step_mv | 39.70 | 26.80 | 19.55 | 29.99 |
| up_mid_excursion_mv | 150.0 | -1.12 | -0.90 | -1.56 |
| up_in_excursion_mv | 160.5 | -1.19 | -0.96 | -1.67 |
| up_c1_lead_mv | 0.337 | 0.007 | -0.001 | 0.011 |
| up_q_lead_fc | 748.3 | -1.01 | -2.15 | 4.37 |
| up_q_read_fc | 405.3 | 419.1 | 298.6 | 519.1 |
| up_det_mv | -217.7 | -217.8 | -149.2 | -294.1 |
| up_v_held (V) | 0.3060 | 0.3060 | 0.3055 | 0.3080 |
| start_amp_ns, start_df_mhz | 145.8, 204.6 | 145.8, 204.6 | 167.9, 223.0 | 126.3, 132.5 |
| start_final_amp_v, start_freq_ns | 0.588, 154 | 0.588, 154 | 0.430, 158 | 0.760, 124 |

Before the change the pump lead put 0.58 pC (down) and 0.75 pC (up) into the filter against
the follower's 1 µA tails. The pumping began about 50 ns into the pump lead, once the
oscillator's offset had faded and the samples stopped beating against the reference, and
C2 was still moving when hold fell, 127 and 160 mV from its held value. At reconnection
this charge went to C1, so the step at tt was 9.2 mV (down) and 11.8 mV (up) larger on c1 and 10.0 and
12.9 mV larger on vtune than with the gate, about 1.5-1.9 MHz at hold_tb's 150 MHz/V. With the gate
the pump lead carries only the off output's leakage (7 fC at 0.9 V), and mid and C2 stay within
3.1 mV of their held values at every corner. The p+/n-well junction of SWB did not
discharge C1. c1 moved 0.23 mV (down, with mid 119 mV below c1) and 0.34 mV (up) over the
pump lead before the change, and under 0.02 mV after. The steps that remain after the
change are mostly the loop's own charge over the read (q_read_fc) and the follower's standby offset, since v_held sits
13 mV below c1 at 0.9 V and 6 mV above it at 0.3 V at tt.

## 2 The pump's own figures with the gate

The gate adds a series device on hldb to the NAND of the pulse and en, with both static
devices 4 µm wide. The following table compares the pump of cc420d2 and the gated pump at
tt (runs P1, P2, S1, S2).

| figure | cc420d2 pump | gated pump |
|---|---|---|
| qv_fc_per_v (sspd_pump_tb) | 104.999 | 105.967 |
| q0_fc (sspd_pump_tb) | -0.2865 | -0.2832 |
| lin_pct (sspd_pump_tb) | 1.398 | 1.407 |
| p_on_uw (sspd_pump_tb) | 259.92 | 260.52 |
| gm_tau_fc_per_v (sspd_tb) | 139.28 | 140.13 |
| pulse_width_ps, pulse_delay_ps (sspd_tb) | 587.79, 179.36 | 587.77, 179.38 |
| q_resid_fc (sspd_tb) | 0.2177 | 0.2169 |

The charge slope rose 0.92 % in the pump's bench and 0.61 % in the detector's bench, and
the pulse did not move, so the control section's sizes were left as they are. With en's
device at 3 µm the slope reads 104.18 fC/V and the residual -0.368 fC (a run folder),
which trades the slope's error for a larger residual.

## 3 Failures met in building the bench

- The detector sampled a zero crossing. Case: the oscillator was placed by the fall of
  the sampler's clock after ref_in, and hp - hn read -28 mV instead of about +0.22 V.
  Cause: the swing at the sampler lags the tank by about 39 ps (111° at 8 GHz) through
  the pins, the AC coupling and the followers, and the switch opens before ck's midpoint.
  Fix: `benches/wake_phase.sp` reads the held output at two phases 90° apart and
  the bench takes the sampled phase from them. Run: the first tt push down, whose folder
  was not kept, and W2.
- The run stopped at a reference edge. Case: "time step too small" at 52.2 ns, the first
  ref_in corner after en_ref. Cause: a 4 ps maximum step divides the 100 ps edges and the
  4 ns period, so a step landed 5e-24 s short of the corner. Fix: a 4.1 ps maximum step.
  Run: the tt push up to 53 ns with 4 ps and 4.1 ps, by hand (folders not kept).
- The held node drifted through the bench. Case: with every filter node set to the held
  voltage, vtune fell 9 mV between the start and hold's fall with the pump gated. Cause:
  the follower's gain-bandwidth at about 1 µA settles C2 over several hundred ns, toward
  its offset and the off pump's leakage (about 50 nA into its output at 0.9 V and
  125 °C). Fix: only c1 is set, so the operating point is the standby state. Run: the same
  first run and W2.

## 4 Runs

Every run is on the schematic, one core for each ngspice run. The wake runs are at
125 °C and used the bench of commit 9c465e5, whose ip/ cells are those of 072fb14.

| run | command | figures |
|---|---|---|
| W1 | `git show cc420d2:ip/sspd_pump.sp > runs/wake/sspd_pump_cc420d2.sp`, then `python3 benches/wake.py --corner tt --dir runs/wake/tt_cc420d2 --pump runs/wake/sspd_pump_cc420d2.sp --start runs/wake/tt_start.json --jobs 2` | tt, cc420d2 pump |
| W2 | `python3 benches/wake.py --corner tt --dir runs/wake/tt --start runs/wake/tt_start.json --jobs 2` | tt |
| W3 | `python3 benches/wake.py --corner ss --dir runs/wake/ss --start runs/wake/ss_start.json --jobs 2` | ss |
| W4 | `python3 benches/wake.py --corner ff --dir runs/wake/ff --jobs 2` (`make wake` runs this form at each corner) | ff |
| P1, P2 | `python3 benches/spicerun.py benches/sspd_pump_tb.sp --corner tt`, with cc420d2's pump and bench, and at 072fb14 | section 2 |
| S1, S2 | `python3 benches/spicerun.py benches/sspd_tb.sp --corner tt`, likewise | section 2 |

`make -o build/venv/.stamp wake` at commit 2cefa77 repeated W2-W4 with their own start fits
(30 minutes on two cores), and every printed figure came out the same. The start files of
W1-W3 hold `fits.fit_start` at the corner and 125 °C (with
`fits.fit_bias` for its leg current) from the bench's own start fit at tt and the same
two calls by hand at ss. P1, P2, S1 and S2 ran at 27 °C, the tt corner's own temperature.
