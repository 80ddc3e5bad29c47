"""Plot of a lock bench run: detector phase error per reference cycle and vtune.

    python3 benches/plot_lock.py RUN_DIR OUT.png "label naming the run"

RUN_DIR is the lock bench's run folder (lock.txt and lock_cycles.txt, both written by
benches/lock.py). The PNG says in its title that it comes from the transistor schematic
and which run made it.
"""
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import lock  # noqa: E402
import measure  # noqa: E402


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    run, out, label = Path(argv[0]), Path(argv[1]), argv[2]
    cyc = np.loadtxt(run / "lock_cycles.txt", ndmin=2)
    if cyc.shape[1] != 3 or cyc.shape[0] < 10:
        raise ValueError(f"{run / 'lock_cycles.txt'}: expected three columns and ten cycles or more")
    d = measure.read_wrdata(run / "lock.txt")
    t, vt = d["time"], d[lock.PROBES["vtune"]]
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a, b) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True, dpi=90)
    a.plot(cyc[:, 0] * 1e9, cyc[:, 2], ".-", ms=3, lw=0.8, label="timing form (tank crossing)")
    a.plot(cyc[:, 0] * 1e9, cyc[:, 1], ".-", ms=3, lw=0.8, label="held-voltage form")
    a.axhline(0, color="0.6", lw=0.5)
    a.set_ylabel("detector phase error (ps)")
    a.legend(fontsize=7)
    # vtune carries the tank's second harmonic through the varactors: shown as its mean
    # over each reference cycle
    edges = np.concatenate(([t[0]], cyc[:, 0], [t[-1]]))
    mid, mean = [], []
    for lo, hi in zip(edges[:-1], edges[1:]):
        sel = (t >= lo) & (t < hi)
        if np.count_nonzero(sel) > 1:
            mid.append(0.5 * (lo + hi))
            mean.append(np.trapezoid(vt[sel], t[sel]) / (t[sel][-1] - t[sel][0]))
    b.plot(np.array(mid) * 1e9, mean, ".-", ms=3, lw=0.8)
    b.set_ylabel("vtune, mean a cycle (V)")
    b.set_xlabel("time (ns)")
    a.set_title(f"SUMLOC closed loop on transistors (schematic), tt\n{label}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
