# Design notes: PFD and dead-zone pump

These are the failures met in designing pfd and dz_pump and their bench, each with its
cause, its fix and the run that showed it. Every run is on the schematic.

## 1 Wide single fingers carry the wrong current

An 80 µm single-finger PMOS carried what a 2 µm one does (24 µA), and 20 µm single fingers
were also off.

- Cause: the kit's MOS model is only linear in width up to about 10 µm a finger. Also, a
  0.15 µm wide device runs at about twice the current density of a 0.3 µm one.
- Fix: every wide device is drawn in fingers of at most 5 µm (`ng`, with the kit's area
  formulas), and mirror references are 0.3 µm wide or more.
- Run: DC runs of single devices during the pump's sizing, in the run folder.

## 2 Pump switches lost most of the current

A 24 µm PMOS drain switch left its source node at 0.77 V and passed 0.2 mA. Source
switching then kicked vbp by 0.13 V through the sources' gate capacitance (1.06 mA instead
of 1.8 mA) and let the sources' inner node, an estimated 200 fF, discharge into out for
about 0.3 ns after each pulse.

- Cause: a switch too small for drain switching, then a bias node moved by the switching.
- Fix: drain switching with a 60 µm PMOS switch in 15 fingers, and the sources' gates held
  by MIM capacitors.
- Run: `benches/pfd_tb.sp` at tt.

## 3 Dead zone set by the switch drivers

With the AND after the delay, the narrowest pulse that the switch drivers pass (80-105 ps at
tt) set the dead zone whatever the ramp current, and a slow NAND3 input stretched the
difference pulse unequally.

- Cause: the drivers' own minimum pulse was longer than the intended delay.
- Fix: the other input reaches the NAND3 through three inverters, which widens every
  difference pulse by a fixed delay. The ramp currents then set the edges (2.8 and 4.2 µm
  sources for +61.7 / -60.2 ps at tt).
- Run: `benches/pfd_tb.sp` at tt.

## 4 Standby leakage into out

With en low, 11.8 nA leaked into out at 125 °C.

- Cause: the off PMOS source held its inner node near vdd, so the 60 µm switch leaked with
  its full drain voltage.
- Fix: a 0.3 µm NMOS pulls that node to vss when en is low (3.3 nA at ss). A matching
  pull-up on the DN side made the worst case worse (5.1 nA at 0.25 V) and was left out.
- Run: `benches/pfd_tb.sp` at ss.

## 5 Bench lost the first div edge at ss

With en rising at 0.55 ns and the first div edge at 0.7 ns, UP stayed on for a whole period
(+5979 fC at -300 ps).

- Cause: the flip-flop was still recovering from reset when the edge came.
- Fix: en rises at 0.35 ns and the first edges come at 1.5 ns. Two more bench traps were
  met on the way. ngspice's `compose` reads `-300 -250` as a subtraction, so the skew lists
  are written shifted. Operating points with floating nodes print "gmin stepping failed",
  which the runner counted as a failure, so the leakage is measured in a transient.
- Run: `benches/pfd_tb.sp` at ss.

## 6 Dead zone apart over corners, still open

The dead zone is +61.7 / -60.2 ps at tt but +57.0 / -69.6 ps at ss and +75.6 / -58.0 ps
at ff (pfd_tb), where T_vco/2 is 62.5 ps. The row stays open with the design of commit
efc113a, whose worst edge is the UP edge at ff, 75.6 ps.

- Cause: d32 reaches the PFD with a slower edge than the reference (60 ps against 21 ps
  from 20 to 80 % in the bench), and a flip-flop's clock-to-output delay grows with its
  clock edge, so dn comes 18.9 ps late at tt, 26.1 ps at ss and 12.2 ps at ff. That lag
  widens UP and narrows DN. The sides are balanced at tt by unequal ramps (2.8 and 4.2
  µm), a fixed difference that does not scale with the lag. Besides, the switch drivers
  swallow about 90 ps of a short pulse at tt, and the three-inverter widening that offsets
  it scales a little faster over corners, which raises both edges at ff. Both ramps run
  from ib, which pfd_tb holds at an ideal 10 µA, while the bias leg itself gives 10.1 µA
  at tt and 14.5 µA at tt and 125 °C (the model bench's bias fit).
- Attempts, each side's edge at tt, ss and ff (ps), 1 and 2 by a short bisection (1 ps)
  on the bench's stimulus, in the run folder:
  1. Equal input buffers in the PFD (two inverters on each input, the first at fan-out
     0.5): UP 67.7 / 64.7 / 79.2, DN 52.5 / 62.4 / 53.6. The lag fell from 18.4 to 12.6
     ps at tt, but its spread over corners stayed, because the first inverter's delay
     grows with the input edge in the same way. It also cost power.
  2. Ramps alone (3.44 and 4.0 µm): UP 46.6 / 45.1 / 58.2, DN 61.0 / 72.2 / 60.6. A ramp
     moves the level of its side, not its drift.
  3. The UP widening as one inverter into 8.5 inverter loads, the DN widening with 1.65
     loads on its first inverter, one load more on dn, ramps of 3.55 and 3.47 µm and the
     vbp branch at 10 µA (commit de042e4). A DN load alone had already cut the DN
     spread from 11.6 to 5.0 ps (47.6 / 52.6 / 51.1 with the ramps of 2). In pfd_tb with
     a bisection of 0.6 ps: UP 57.9 / 61.9 / 62.0, DN 57.6 / 59.9 / 61.2, with the PFD
     and pump at 132.4 / 118.8 / 146.6 µW against 135.5 / 123.4 / 148.7 µW. The model bench's helper fit at tt and 125 °C,
     with the bias leg at 14.5 µA, then put the DN edge under 45 ps (-11.3 fC at -44.8 ps)
     and the UP edge at about 46 ps, under the fit's smallest skew, so the relock point
     stopped with "fit_dead_zone: the charge does not start below the threshold". The
     design went back to commit efc113a. Its own fit at tt and 125 °C has the UP edge
     under 45 ps as well (9.8 fC at 45.1 ps) and the DN edge at 45.2 ps, and it passes
     only because the fit counts the zero-skew cycle (+0.2 ps) on the UP side, where it
     interpolates the edge to 22.4 ps, but not on the DN side. Its relock at tt and 125
     °C reads 0.197 µs.
- Why it is out of reach as built: from 27 to 125 °C at tt the edges of attempt 3 fell by
  12-14 ps, while the bias leg gained 43 %. At ss, also 125 °C but with the bench's ideal
  10 µA, they stayed near 60 ps, so most of that fall is the leg's current through the
  ramps, and the leg gains more at ff and 125 °C (17.1 µA). A sizing that holds the edges
  within T_vco/2 at the bench's corners therefore leaves them near 45 ps at tt and 125 °C.
  The ramps need a current that does not follow the bias leg (for example one set by an
  rppd resistor), and pfd_tb needs the leg's own current and the 125 °C points before a
  sizing can be judged. Neither was done here.
- Run: `python3 benches/spicerun.py benches/pfd_tb.sp --corner C` for C = tt, ss, ff at
  commits efc113a and de042e4, and `signoff sim signoff/sumloc.toml model --corner tt`
  at commits de042e4 and c33ad85 (both: cold lock 19.809 / 19.574 / 19.341 µs and
  bandwidth 5.096 / 5.263 / 5.420 MHz at 247 / 250 / 253 MHz; relock not measured at
  de042e4, 0.197 µs at c33ad85). The bench's bisection is now
  9 steps (0.6 ps) instead of 7 (2.3 ps).

## 7 Dead zone on the flat ramp current

With `ib` moved to the temperature-flat reference, pfd_tb takes the ramp current as the
parameter `iib` and is run at tt, ss and ff, each at -40, 27 and 125 °C. The reference is
nominally 10 µA and may slope with process by up to about 25 % (higher at ss, lower at
ff), so every point is also run at 7.5 and 12.5 µA.

- Case: the design of commit efc113a at 10 µA gave UP 52.6-74.6 ps and DN 56.5-71.6 ps
  over the nine points (UP 72.1-74.6 ps at ff, DN 69.8-71.6 ps at ss), and UP up to
  96.4 ps at ff and 7.5 µA.
- Cause: with a flat current the temperature moves an edge by 1-5 ps only, but each
  ramp is a mirror of ib, so each edge scales with 1/ib (at tt, UP = 2.6 ps + 591 ps·µA /
  ib). A reference 25 % off moves an edge by 12-20 ps, more than the window between the
  model's 45 ps and 62.5 ps.
- Attempts, in a copy of pfd_tb reduced to its bisection (7 steps, 0.7 ps):
  1. The sizing of commit de042e4 (section 6, attempt 3): 55.0-63.2 ps at 10 µA, but
     71.3-78.1 ps at ff and 7.5 µA, and 48.7-49.7 ps at tt and 12.5 µA.
  2. An rppd resistor and switch alone as the ramp, free of ib: ss 64.9-79.4 ps, ff
     41.0-48.6 ps. The resistor (+10 % at wcs), the switch and the trip inverter all
     lengthen the ramp at ss, where the mirror's ramp is shortened by the lower supply.
  3. The DN widening as one inverter into a heavy load, like the UP side: the DN widening
     then grew 15.5 ps from -40 to 125 °C at tt instead of 9.3 ps. Dropped.
  4. An rsil resistor in the resistor path to give the ramp the widening's temperature
     slope: with 193 µm of rsil the DN edge at tt stayed within 1.3 ps over temperature,
     but the rsil's own capacitance and its +14 % at wcs raised the DN edge to 67.4 ps at
     ss and -40 °C. Dropped.
  5. Each ramp node discharged by the mirror (3.2 and 3.13 µm) and by an rppd resistor
     (30 squares, about 7.8 kΩ) through its own switch, in parallel (commit 6ed7570). An
     edge then moves about half as much with ib (at tt and 27 °C, UP 59.0 / 52.6 / 47.9
     ps and DN 57.6 / 50.5 / 46.4 ps at 7.5 / 10 / 12.5 µA), and with 12.5 µA at ss and
     7.5 µA at ff every edge lies within 47.7-59.3 ps. With 10 µA at every process,
     though, the DN edge is 62.8 ps at ss and -40 °C and 44.0 ps at ff and 125 °C,
     because the resistor lengthens the ramp at ss and shortens it at ff. The reference
     as built is flat in process within 4 % (9.7 µA at ss, 10.4 µA at ff), which is the
     case this attempt serves worst. Dropped.
- Fix: the ramps are mirrors alone, as in attempt 1, 9 % wider (3.9 and 3.8 µm), which
  moves every edge down by about 4.5 ps to the middle of the window. At the reference's
  own currents the edges lie within 49.9-59.9 ps (pfd_tb), so 2.6 ps under T_vco/2 at
  the worst point (DN at ss and -40 °C) and 4.9 ps over the model's 45 ps. At tt, 27 °C
  the pump current, compliance and standby leakage are within 1 % of commit efc113a's.
- Open: every edge scales with 1/ib, so the margin holds only while the reference stays
  within a few percent of its value at each point, as it does in the bias testbench.
- Run: `python3 benches/spicerun.py benches/pfd_tb.sp --corner C --temp T --set iib=I`
  for C = tt, ss, ff and T = -40, 27, 125, at commit 6ed7570 with I = 7.5u, 10u, 12.5u
  (attempt 5) and at commit 823d226 with the reference's current at each point.
