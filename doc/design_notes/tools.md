# Design notes: bench tools

These are the failures met in the project's own bench runner, `benches/spicerun.py`, with
their cause, their fix and the run that showed them.

## 1 The runner called a good run failed

- Cause: spicerun counted "gmin stepping failed" and "source stepping failed" as failures,
  although the transient's own operating point then finished.
- Fix: those two lines alone no longer fail a run. A run whose operating point really fails
  still prints other error lines, and fails.
- Run: the first transient of the whole IP in the lock bench at tt.

## 2 The whole sign-off ran past 30 minutes

- Cause: signoff starts the bench points in the order of the rows, so the logic bench,
  whose rows come last, started 14 minutes into the run, when the oscillator benches had
  freed their cores. It then fitted the blocks and ran its 16 cases one after another for
  16 minutes, and the whole `.ci/run` took 31.8 minutes (42 before the lock, model and vco
  benches were shortened).
- Fix: `model/fits.py` runs the fits that need only the bias leg (filter, helper, start)
  beside the oscillator's chain (oscillator, detector, hold), and the logic bench runs its
  fits and cases four at a time (`--jobs 4`). The fitted values are the same, since every
  fit has its own run folder and reads only the bias leg or the oscillator's fit.
- Run: `bash .ci/run` on a clean clone of 184fc75, 8 cores (31.8 minutes), and of 9a01be6
  with the fix (26.0 minutes, the logic bench 8.7 of them, the same figures), and of
  60ee1fe (27.6 minutes, the logic bench 9.3).
