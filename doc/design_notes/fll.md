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

## 6 Dead zone apart over corners

The dead zone was +61.7 / -60.2 ps at tt but -69.6 ps at ss and +75.6 ps at ff (pfd_tb),
against T_vco/2 (62.5 ps).

- Cause: d32's slower edge makes dn lag by 12-26 ps over the corners, while the sides were
  balanced by a fixed ramp difference. The ramps ran from the beta multiplier's leg, which
  rises 43 % from 27 to 125 °C, so a sizing met at the corners fell under the model fit's
  45 ps at tt and 125 °C.
- Attempts: equal PFD input buffers, ramps alone, and a corner-balanced widening (commit
  de042e4), which met 62.5 ps at the corners but failed the relock point's fit.
- Run: `benches/pfd_tb.sp` at tt, ss and ff at efc113a and de042e4; the model bench at tt.

## 7 Dead zone on the flat ramp current

With ib on the temperature-flat reference, temperature moves an edge by 1-5 ps only, but
each ramp is a mirror of ib, so each edge scales with 1/ib. The landed sizing gave UP
72-75 ps at ff and DN 70-72 ps at ss.

- Attempts: the de042e4 sizing (55.0-63.2 ps at 10 µA); an rppd ramp free of ib (ss
  65-79 ps, ff 41-49 ps); rsil for the widening's temperature slope (67.4 ps at ss,
  -40 °C); a mirror and an rppd resistor in parallel (62.8 ps at ss, -40 °C with a flat
  10 µA).
- Fix: the de042e4 widening with mirror ramps 9 % wider (3.9 and 3.8 µm). At the
  reference's currents every edge lies within 49.9-59.9 ps at tt, ss and ff and at -40
  and 125 °C of each, and the margin holds while ib stays within a few percent of them.
- Run: `benches/pfd_tb.sp --corner C --temp T --set iib=I` at 823d226 (datasheet, run PF2).
