#-------------------------------------------------------------------------------
# vco_plot.py   tuning curves of every band from a vco bench run
#-------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_table(path):
    rows = [l.split() for l in Path(path).read_text().splitlines()[1:] if l.strip()]
    if not rows:
        raise ValueError(f"{path}: no points")
    a = np.array([[float(x) for x in r[:3]] for r in rows])
    return a[:, 0].astype(int), a[:, 1], a[:, 2]


def main(argv=None):
    ap = argparse.ArgumentParser(description="tuning curves of every band from a vco bench run")
    ap.add_argument("run", help="the bench's run folder (holds tuning.txt)")
    ap.add_argument("--label", required=True, help="the run, as the plot names it")

    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    band, vt, f = read_table(Path(a.run) / "tuning.txt")

    fig, ax = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    cmap = plt.get_cmap("viridis")
    for b in np.unique(band):
        sel = band == b
        k = np.argsort(vt[sel])
        ax.plot(vt[sel][k], f[sel][k], color=cmap(b / 31), lw=0.9)
        if b % 4 == 0 or b == 31:
            ax.annotate(str(b), (vt[sel][k][-1], f[sel][k][-1]), fontsize=6,
                        xytext=(2, 0), textcoords="offset points", va="center")
    ax.text(0.99, 0.01, "grey band: 7.904-8.096 GHz; dashed: window trips", transform=ax.transAxes,
            fontsize=7, ha="right", va="bottom", color="0.3")
    trips = Path(a.run) / "trips.txt"
    if trips.is_file():
        for v in (float(x) for x in trips.read_text().split()):
            ax.axvline(v, color="0.5", lw=0.6, ls="--")
    ax.axhspan(7.904, 8.096, color="0.85", zorder=0)
    ax.set_xlabel("vtune (V)")
    ax.set_ylabel("frequency of core A (GHz)")
    ax.set_title(f"Tuning curves of bands 0-31, schematic\nrun: {a.label}", fontsize=8)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(a.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
