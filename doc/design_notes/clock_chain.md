# Design notes: clock chain

These are the failures met in designing quad_div, pre_buf and clk_buf and their bench,
each with its cause, its fix and the run that showed it. Every run is on the schematic and
uses `benches/quad_tb.sp` unless it says otherwise.

## 1 Divider sat at its balanced point

- Cause: a symmetric ring with a symmetric clock has a metastable equilibrium, which a
  noiseless transient keeps.
- Fix: the bench starts the master latch from one state (`.ic`).
- Run: tt.

## 2 No division at tt

- Cause: 8 µm track and 6 µm latch pairs at about 0.5 mA a side with 240-350 Ω loads gave a
  latch loop gain below 1, so the held state decayed.
- Fix: 12 µm track and latch pairs with 355 Ω loads.
- Run: tt.

## 3 Clock too weak at the gates

- Cause: a 37 fF coupling capacitor against the gates of two 12 µm clock devices passed
  only ±0.17 V, and the off clock device still conducted.
- Fix: 75 fF coupling and 14 µm clock devices. The input is then 30 fF a side.
- Run: tt.

## 4 Divider stopped with the route and pre_buf on its latches

50 fF of route and a 48 µm pre_buf pair on each latch output stopped the division even at
tt. With a smaller pre_buf input it still stopped at ss above 8 GHz.

- Cause: the latches cannot carry that load at speed.
- Fix: an output buffer per phase inside quad_div, and pre_buf placed beside quad_div
  (15 fF of route).
- Run: tt and ss.

## 5 A dead chain still gave an err_ps

With the divider stopped, microvolt residues still crossed zero and the deck reported
-0.17 ps.

- Cause: the crossing search does not know whether a signal is there.
- Fix: a lane swing under 100 mV is an error and no err_ps is printed.
- Run: tt with en tied low, on a copy of the deck.

## 6 pre_buf mirror out of range, then mismatched

- Cause: a single 500:1 mirror from 10 µA is out of range. The first two-step chain used a
  0.5 µm × 0.35 µm reference, whose Vt mismatch (about 9 mV from the kit's figure) was
  estimated to move the I and Q tails apart by about 14 %, 0.27 ps at 0.02 ps per %.
- Fix: ×10 then ×50, with a 2 µm × 1 µm reference and 20 µm × 0.5 µm PMOS devices.
- Run: tt, with one bias leg at 11 µA for the delay per % of tail current.

## 7 pre_buf tail in triode

- Cause: a 24 µm pair at 2.25 mA a side needed 0.77 V of Vgs, which left 0.21 V across the
  tail, and the tail gave 3.7 mA of its nominal 4.5 mA.
- Fix: a 32 µm pair and a 200 µm tail at L = 0.35 µm (×50 of 100 µA). At tt the tail still
  sits at 0.215 V and gives 4.46 mA, so this is only partly fixed.
- Run: tt, with the device currents printed after the operating point.

## 8 Clock coupling still settling in the window

- Cause: 10 kΩ bias resistors with about 125 fF gave a 1.3 ns time constant, and the sine's
  start left opposite DC offsets on the two clock gates (-0.26 ps of spacing error at
  1.5-2.5 ns).
- Fix: 2.5 kΩ (0.3 ns), and the judged window moved to 2-3 ns, giving -0.012 ps.
- Run: tt.

## 9 Mismatch far over the budget

Thirty fixed mismatch seeds at tt gave err_ps a σ of 2.34 ps against the ±2 ps row at 3σ.
This failure is open and stands as `quadrature_mismatch` in `signoff/pending`.

- Cause: quad_div's output buffers and pre_buf have a DC gain (about 1.9) above their
  4 GHz gain (about 0.5-1), so each turns its offset into time 2-4 times worse than offset
  over input slope.
- Fix: none yet. AC coupling every stage after the divider at its output is the plan's
  next step.
- Run: `benches/quad_tb.sp` at tt with the kit's mismatch sections, seeds 1-30, by a script
  that is not in the project.
