# Design notes: hold follower and relock over the wake phase

These notes record what was changed in the model's hold and in the relock figure, each
with its cause, its fix and its runs. Follower figures are fits to the schematic. Relock
figures come from the phase-domain model fitted to the schematic. The runs were made by
hand and are not committed. They are listed below.

| run | command | commit |
|---|---|---|
| M1, M2, M3 | `signoff sim signoff/sumloc.toml model --corner C --at temp=125 --out runs/m_C125` at tt, ss and ff | bc16c97 |
| B1, B2, B3 | the same at tt, ss and ff | 072fb14 |
| L1 | `python3 benches/logic.py --save-params rtl/tb/model_tt_params.json --case standby_wake --case wake_step --jobs 1` | 0e9b1ac |

## 1 The model's pump fired in hold

The sampling pump passes its pulses only while hold is low (`ip/sspd_pump.sp`), so on
transistors the pump, enabled at wake ahead of the hold's release, moves no charge until
hold falls. The model's pump gate read en_pump, en_sspd and en_ref alone, so in that
interval it pumped into the held filter.

- Cause: the model's gate predated the gating in the circuit.
- Fix: `Bpgate` carries the factor 1 - V(hold).
- Run: `tests/test_relock.py` checks the rendered gate at both levels of hold.

## 2 The follower was an ideal source

The model held `in` with c1 plus the follower's offset behind 2 kOhm, with no limit on
current or output level. On transistors the follower is two 5T stages with tails of about
1 µA, reaching vtune through SWV and R3.

- Cause: the hold fit measured only the droop, the offset and the step at reconnection.
- Fix: `fit_hold.sp` adds two dc sweeps with hold high. The first forces vtune over the
  presets' span (5/24 to 19/24 of vdd) with c1 at the operating vtune and gives the largest
  source and sink currents and the output resistance over 10 mV about the current's zero.
  The second sweeps c1 over the supply with vtune free and gives the output range. The
  model's follower is a current into `in`, the difference between the clamped c1 plus
  offset and `in` over that resistance, limited to the two currents. Hold reaches the
  sweeps through a series source set after the transient, because a DC value on the hold
  source would also set the transient's operating point. The transient's figures moved by
  at most 0.1 µV from the deck without the probes. The fit takes 0.09 minutes against 0.06.
- Runs: M1 to M3 below.

The follower's fitted figures at 125 °C are listed below.

| figure | tt (M1) | ss (M2) | ff (M3) |
|---|---|---|---|
| largest source current (µA) | 2.97 | 2.34 | 4.07 |
| largest sink current (µA) | 3.54 | 2.51 | 4.86 |
| output resistance (kOhm) | 36.5 | 50.9 | 27.7 |
| output range (V) | 0.039-1.069 | 0.037-0.994 | 0.045-1.151 |

## 3 One wake judged the relock

`relock_us` came from one wake, its divider and oscillator phases drawn from the seed.
Among eight wakes at tt the relock spans 0.17-0.60 µs, so one draw can miss the worst by a
factor of 3.

- Cause: the run had a single standby interval.
- Fix: after the cold lock the run holds eight standby and wake cycles, each 100 µs in
  standby and 6 µs on. The divider's phase at release and the oscillator's phase at wake
  are each drawn once in every eighth of their cycle, the eighths shuffled, from seed 20241.
  Every wake must have the lock flag high when its standby begins and relock before the
  next. `relock_us` is the worst wake, and a wake that fails gives its 6 µs span.
- Runs: M1 to M3, against the single wake of B1 to B3.

The worst wake and the time of each 125 °C point are listed below, before (B1 to B3) and
after (M1 to M3). CPU time is the bench's own `cpu_minutes`.

| corner | relock before (µs) | relock after (µs) | minutes before, after | CPU-minutes before, after |
|---|---|---|---|---|
| tt | 0.265 | 0.601 | 1.71, 3.01 | 2.96, 4.21 |
| ss | 0.381 | 0.581 | 1.62, 2.94 | 2.83, 4.06 |
| ff | 0.153 | 0.677 | 1.48, 2.87 | 2.67, 4.16 |

The three hot points add about 4.0 CPU-minutes to CI. The logic bench's `standby_wake`
and `wake_step` cases pass at tt with the gated pump and the fitted follower (L1), the lock
flag 2.57 µs after the wake and the stepped reference relocked 8.02 µs after it.
