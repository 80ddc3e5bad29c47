#-------------------------------------------------------------------------------
# plot_lock.py   lock bench plot from a run folder
#-------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

USAGE = "python3 benches/plot_lock.py RUN_DIR OUT.png CORNER 'run that made it'"

# Cycle files that benches/lock.py writes into its run folder.
RUNS = [
    ("run1_cycles.txt",  "run 1: behavioural oscillator, loop blocks schematic", ".-"),
    ("run2_cycles.txt",  "run 2: whole IP, schematic",                            "s-"),
]
MODEL = ("model_cycles.txt", "model, run 2's step", "--")


def cycles(path, columns):
    table = np.loadtxt(path, ndmin=2)
    if table.shape[0] < 2 or table.shape[1] != columns:
        raise ValueError(f"{path}: expected {columns} columns and two rows or more")
    return table


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print(USAGE, file=sys.stderr)
        return 2
    run, out, corner, label = Path(argv[0]), Path(argv[1]), argv[2], argv[3]
    tables = [(cycles(run / name, 6), text, style) for name, text, style in RUNS]
    model = cycles(run / MODEL[0], 2)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, dpi=80)
    for table, text, style in tables:
        k = np.arange(table.shape[0])
        top.plot(k, table[:, 1], style, ms=3, lw=0.8, label=text)
        bottom.plot(k, table[:, 3], style, ms=3, lw=0.8, label=text)
    top.plot(np.arange(model.shape[0]), model[:, 1], MODEL[2], lw=1.0, label=MODEL[1])
    top.axhline(0, color="0.6", lw=0.5)
    bottom.axhline(0, color="0.6", lw=0.5)
    top.set_ylabel("detector phase error (ps)")
    bottom.set_ylabel("pump charge (fC)")
    bottom.set_xlabel("reference cycles from the start")
    top.legend(fontsize=7)
    top.set_title(f"SUMLOC lock bench at {corner}: schematic, with run 1's oscillator and the model "
                  f"behavioural\n{label}; drawn by benches/plot_lock.py", fontsize=7)
    fig.tight_layout()
    fig.savefig(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
