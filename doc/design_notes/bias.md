# Design notes: bias

These are the failures met in designing bias and its bench, each with its cause, its fix
and the run that showed it. Every run is on the schematic.

## 1 Legs out of saturation at ss

A pin at 0.89 V with vdd at 1.14 V left the first legs (4u/2u mirror devices, |Vgs| about
0.5 V at 5 µA) at the edge of saturation, and the legs spread by 6 %.

- Cause: too much overdrive for the headroom left above the receiving diode.
- Fix: M3, M4 and the legs widened to 8u and 16u at L = 2u, which halves the overdrive. The
  spread is then 3.1 % at ss.
- Run: `benches/bias_tb.sp` at ss.

## 2 --set did not reach expressions

`--set tramp=1u` left the start-up run at its default length, and the start-up known answer
failed.

- Cause: spicerun replaces only a literal `{tramp}`, so `{tramp+30u}` kept the default.
- Fix: an intermediate `.param trx={tramp}` carries the set value into every expression.
  `benches/hold_tb.sp` does the same for v0.
- Run: `benches/bias_tb.sp` at tt with `--set tramp=1u`.
