#-------------------------------------------------------------------------------
# stress.py   dual-core terminal stress at the largest swing
#-------------------------------------------------------------------------------
import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import measure  # noqa: E402
import spicerun  # noqa: E402
import vco  # noqa: E402

ROOT = HERE.parent

#---- configuration -------------------------------------------------------------
# The b3 and b4 legs add reference current to the low bands, so the largest stress lies
# in the first band of a leg group or within 0.2 mV of it, and in every band at the high
# tuning end (ff at -40 and 125 C). Each band runs alone from the preset, so that no
# band step rings into a window.
BANDS = (0, 8, 16, 24)
T_SETTLE = 16e-9            # from the preset and kick to the window
T_WINDOW = 1e-9             # eight cycles at 8 GHz
DRIFT_CYCLES = 2            # cycles averaged at each end of the window
# The loop's fast mode relaxes with about 2.5 ns, so 0.5 mV of drift between the ends
# of the window leaves at most 2.5 mV on the integrator, 3 mV on the stress.
DRIFT_LIMIT = 0.5e-3        # integrator drift over the window (V)
WORKERS = 2                 # bands side by side
INTEGRATORS = {"a": "xvco.xa.c", "b": "xvco.xb.c"}


#---- measurements --------------------------------------------------------------
def cycle_mean(t, v, t0, t1):
    """Mean of v over [t0, t1] by trapezoidal integration, the ends interpolated."""
    t, v = measure._series(t, v)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"cycle_mean: [{t0:.6g}, {t1:.6g}] is outside the record")
    inner = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inner], [t1]])
    vv = np.concatenate([[np.interp(t0, t, v)], v[inner], [np.interp(t1, t, v)]])
    return float(trapezoid(vv, tt) / (t1 - t0))


def integrator_drift(t, vdiff, vc, cycles=DRIFT_CYCLES):
    """Mean of vc over the last whole cycles of the record less that over the first (V)."""
    t, vdiff = measure._series(t, vdiff, "vdiff")
    _, vc = measure._series(t, vc, "vc")
    edges = measure.crossings(t, vdiff, 0.0, "rise")
    if edges.size < 2 * cycles + 1:
        raise ValueError(f"integrator_drift: {edges.size} rising crossings, need {2 * cycles + 1}")
    first = cycle_mean(t, vc, edges[0], edges[cycles])
    last = cycle_mean(t, vc, edges[-1 - cycles], edges[-1])
    return last - first


def window_figures(data, t0, t1):
    """Swing of core A (differential peak), frequency, core A's integrator and each
    integrator's drift over the window."""
    t = measure._time(data["time"])
    if t[0] > t0 + vco.T_STEP or t[-1] < t1 - vco.T_STEP:
        raise ValueError(f"window_figures: the record does not cover {t0:.4g} to {t1:.4g} s")
    for name in ("v(pa)", "v(na)", "v(pb)", "v(nb)", *[f"v({n})" for n in INTEGRATORS.values()]):
        if name not in data:
            raise ValueError(f"window_figures: no vector {name}")
    va = np.asarray(data["v(pa)"]) - np.asarray(data["v(na)"])
    vb = np.asarray(data["v(pb)"]) - np.asarray(data["v(nb)"])
    out = {"amp": 0.5 * float(np.max(va) - np.min(va)),
           "amp_b": 0.5 * float(np.max(vb) - np.min(vb)),
           "f": measure.vco_frequency(t, va, t[0], t[-1])}
    edges = measure.crossings(t, va, 0.0, "rise")
    for core, node in INTEGRATORS.items():
        out[f"drift_{core}"] = integrator_drift(t, va if core == "a" else vb, data[f"v({node})"])
    out["c"] = cycle_mean(t, data[f"v({INTEGRATORS['a']})"], edges[0], edges[-1])
    return out


def worst_band(points):
    """The band whose stress is largest, from {band: figures}; a tie goes to the lower band."""
    if not points:
        raise ValueError("worst_band: no bands")
    for band, fig in points.items():
        if not np.isfinite(fig.get("stress", np.nan)):
            raise ValueError(f"worst_band: band {band} has no finite stress")
    return max(sorted(points), key=lambda b: points[b]["stress"])


def unsettled(points, limit=DRIFT_LIMIT):
    """Lines naming every core and band whose integrator drifted more than limit."""
    bad = []
    for band in sorted(points):
        for core in INTEGRATORS:
            d = points[band][f"drift_{core}"]
            if not np.isfinite(d) or abs(d) > limit:
                bad.append(f"band {band}, core {core.upper()}: integrator drift {1e3 * d:+.3f} mV "
                           f"over the window, limit {1e3 * limit:.2f} mV")
    return bad


#---- decks ---------------------------------------------------------------------
def stress_deck(header, cells, legs, band, vt, corner, vdd, settle, pairs, out):
    """The dual core in one band from the preset and kick, the stress over the last window."""
    c0, kick = vco.preset(corner, vdd, band)
    t_stop = settle + T_WINDOW
    nodes = sorted({n for p in pairs for n in p if n != "0"} | {"pa", "na", "pb", "nb"}
                   | set(INTEGRATORS.values()))
    record = ["v(pa)", "v(na)", "v(pb)", "v(nb)"] + [f"v({n})" for n in INTEGRATORS.values()]
    lines = ["* sumloc stress bench: one band", header, cells,
             f".include {ROOT}/ip/vco.sp",
             "vdd vdd 0 {vdd}", "vss vss 0 0", f"vtune vtune vss {vt:.4f}", "ven en vss {vdd}",
             "vref ref_s vss 0"]
    lines += [f"vb{i} b{i} vss {{vdd*{(band >> i) & 1}}}" for i in range(5)]
    lines += [f"iiba vdd ib_a {legs['ib_vcoa']:.4e}", f"iibb vdd ib_b {legs['ib_vcob']:.4e}", vco.VCO_LINE]
    lines += vco.loads(legs)
    lines += [f"ika na pa pulse(0 {kick:.4e} 10p 5p 5p 20p 1)",
              f"ikb nb pb pulse(0 {kick:.4e} 10p 5p 5p 20p 1)",
              f".ic v(xvco.xa.c)={c0:.4f} v(xvco.xb.c)={c0:.4f} v(opa)=0.8 v(ona)={{vdd}}"
              " v(xqb.mi_p)={vdd} v(xqb.mi_n)=0.9",
              ".save " + " ".join(f"v({n})" for n in nodes),
              # The sparse solver, not the vco bench's KLU: at ss and -40 C KLU found a
              # singular matrix at the b4 leg's switch and no operating point. There the
              # sparse solver's gmin and source stepping failed too in the bands with b4
              # set, so every node gets 1 TOhm to ground, a picoampere at the supply.
              ".options method=trap rshunt=1e12",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 0.5p {t_stop:.4e} {settle:.4e} {vco.T_STEP:.4e}",
              f"wrdata {out} " + " ".join(record)]
    lines += vco.stress_lines(pairs)
    lines += [f'echo "preset_c = {c0:.4f}"', "rusage totiter trantime", ".endc", ".end", ""]
    return "\n".join(lines)


#---- bench ---------------------------------------------------------------------
def run_band(header, cells, legs, band, vt, corner, vdd, settle, pairs, run_dir):
    # Each band gets its own folder for its deck, log and window record.
    band_dir = run_dir / f"band{band}"
    out = band_dir / "window.txt"
    deck = stress_deck(header, cells, legs, band, vt, corner, vdd, settle, pairs, out)
    _, log = spicerun.run(deck, band_dir, name="band")
    fig = window_figures(measure.read_wrdata(out), settle, settle + T_WINDOW)
    fig["stress"], fig["pair"] = vco.parse_stress(log, pairs)
    fig["preset"] = vco.preset(corner, vdd, band)[0]
    return fig


def main(argv=None):
    ap = argparse.ArgumentParser(description="dual-core terminal stress at the largest swing")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--bands", default=None, help="comma list of bands instead of the group tops")
    ap.add_argument("--settle-ns", type=float, default=T_SETTLE * 1e9)
    ap.add_argument("--jobs", type=int, default=WORKERS, help="bands side by side")
    a = ap.parse_args(argv)
    run_dir = Path(a.dir or ROOT / "runs" / "stress" / a.corner).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    t_start = time.time()

    header = spicerun.header_text(a.corner)
    cells = spicerun.cells_text(vco.LEAVES)
    vdd = vco.header_value(header, "vdd")
    settle = a.settle_ns * 1e-9
    bands = BANDS if a.bands is None else tuple(int(b) for b in a.bands.split(","))

    # bias legs and the high tuning end
    legs = vco.bias_legs(header, cells, run_dir)
    for leg in ("ib_vcoa", "ib_vcob", "ib_sspd", "ib_div", "ib_quad"):
        print(f"{leg}_ua = {legs[leg] * 1e6:.3f}")
    _, vt = vco.trips(header, cells, legs, run_dir, vdd)

    # one transient a band
    devices = vco.mos_terminals(cells + (ROOT / "ip" / "vco.sp").read_text(), vco.VCO_LINE)
    pairs = vco.terminal_pairs(devices)
    with ThreadPoolExecutor(max(1, a.jobs)) as pool:
        figs = list(pool.map(lambda b: run_band(header, cells, legs, b, vt, a.corner, vdd, settle,
                                                pairs, run_dir), bands))
    points = dict(zip(bands, figs))
    for band, fig in points.items():
        print(f"# band {band}: stress {fig['stress']:.4f} V ({fig['pair'][0]} - {fig['pair'][1]}), "
              f"amp {fig['amp']:.4f} V, core B {fig['amp_b']:.4f} V, {fig['f'] / 1e9:.4f} GHz, "
              f"integrator {fig['c']:.4f} V from {fig['preset']:.4f} V, "
              f"drift {1e3 * fig['drift_a']:+.3f} / {1e3 * fig['drift_b']:+.3f} mV")

    worst = worst_band(points)
    fig = points[worst]
    drift = max(abs(p[f"drift_{c}"]) for p in points.values() for c in INTEGRATORS)
    print(f"stress_v = {fig['stress']:.4f}")
    print(f"amp_v = {fig['amp']:.4f}")
    print(f"band = {worst}")
    print(f"vtune_v = {vt:.4f}")
    print(f"drift_mv = {1e3 * drift:.3f}")
    print(f"settle_ns = {settle * 1e9:.1f}")
    print(f"minutes = {(time.time() - t_start) / 60:.2f}")
    print(f"cpu_minutes = {spicerun.cpu_minutes():.2f}")
    bad = unsettled(points)
    if bad:
        for line in bad:
            print(f"stress: not settled: {line}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
