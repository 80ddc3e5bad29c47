# Design notes: bench tools

These are the failures met in the project's own bench runner, `benches/spicerun.py`, with
their cause, their fix and the run that showed them.

## 1 The runner called a good run failed

- Cause: spicerun counted "gmin stepping failed" and "source stepping failed" as failures,
  although the transient's own operating point then finished.
- Fix: those two lines alone no longer fail a run. A run whose operating point really fails
  still prints other error lines, and fails.
- Run: the first transient of the whole IP in the lock bench at tt.
