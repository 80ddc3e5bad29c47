# Design notes: stress bench

These are the failures met in building the stress bench (`benches/stress.py`), each with
its cause, its fix and its run. Every run is on the schematic with the drawn quad_div.

## 1 Bands side by side read no models

One of two bands started together failed on an unknown model.

- Cause: spicerun rewrites `.spiceinit` beside each deck, and a run that started while the
  other rewrote it read no OSDI models.
- Fix: each band runs in its own folder. The vco bench's two sweeps, which share one,
  met the same at ss in a clean-clone run (run CR2), so spicerun now leaves a present
  `.spiceinit` alone and renames a new one into place whole.
- Run: `signoff sim signoff/sumloc.toml stress --corner ff --at temp=125` at 3f9b3c3;
  `bash .ci/run` at 57d117d.

## 2 A short settle read the stress low

With a 3 ns settle at ff and 125 °C the integrators drifted 1.9-3.0 mV over the window
and the stress read 14 mV low.

- Cause: the integrator's settled value moves with temperature by up to 100 mV at ff,
  and the corner's preset is set at its own temperature.
- Fix: a 16 ns settle, and the bench fails when an integrator drifts over 0.5 mV in its
  window (at most 0.07 mV at every point since).
- Run: the same bench with `--settle-ns 3` and 16 at a950abc.

## 3 No operating point at ss and -40 °C

On the flat reference bands 16 and 24 stalled in the transient's operating point at ss
and -40 °C, after every gmin and source stepping failed, and KLU warned of a singular
matrix at the b4 leg's switch.

- Fix: every node gets 1 TOhm to ground (`rshunt`), a picoampere at the supply. Band 16
  then settles in 31 s of CPU and the point reads 1.3708 V.
- Run: the band 16 deck by hand with and without the shunts, then
  `signoff sim signoff/sumloc.toml stress --corner ss --at temp=-40` at 1445376.
