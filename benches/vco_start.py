#-------------------------------------------------------------------------------
# vco_start.py   oscillator start from standby, measured
#-------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import measure  # noqa: E402
import spicerun  # noqa: E402
import vco  # noqa: E402

T_EN = 2e-9          # en rises here (deck)
WIN = 2e-9           # frequency window
F_TOL = 1e6          # settled: within 1 MHz of the final frequency
A_TOL = 0.9          # started: 90 % of the final amplitude


def start_figures(t, v, t_en=T_EN, t_end=None):
    """start_ns, settle_ns, f_final_ghz, amp_v of one core's differential waveform."""
    t_end = t[-1] if t_end is None else t_end
    pt, pv = measure.positive_peaks(t, v)
    if pt.size < 20 or pt[-1] < t_end - 20e-9:
        raise ValueError("the oscillator has not started (no steady peaks at the end)")
    final_amp = float(np.mean(pv[pt >= t_end - 20e-9]))
    above = pv >= A_TOL * final_amp

    # first peak from which every later one stays above 90 %
    k = np.flatnonzero(~above)
    first = 0 if k.size == 0 else k[-1] + 1
    if first >= pt.size:
        raise ValueError("the amplitude never settles at 90 % of its final value")
    start = pt[first] - t_en

    f_final = measure.vco_frequency(t, v, t_end - 20e-9, t_end)
    edges = np.arange(t_en, t_end - WIN + 1e-15, WIN)
    settled_from = None
    for a in edges[::-1]:
        try:
            f = measure.vco_frequency(t, v, a, a + WIN)
        except ValueError:
            break
        if abs(f - f_final) > F_TOL:
            break
        settled_from = a
    if settled_from is None:
        raise ValueError("the frequency does not settle within 1 MHz before the end")
    return {"start_ns": start * 1e9, "settle_ns": (settled_from - t_en) * 1e9,
            "f_final_ghz": f_final / 1e9, "amp_v": final_amp}


def main(argv=None):
    ap = argparse.ArgumentParser(description="oscillator start from standby")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--band", type=int, default=16)
    ap.add_argument("--vt", type=float, default=0.6)
    ap.add_argument("--tstop-ns", type=float, default=400.0)
    ap.add_argument("--dir", default=None)
    a = ap.parse_args(argv)
    run_dir = Path(a.dir or HERE.parent / "runs" / "vco_start" / a.corner)

    # stress over the whole wake, every terminal pair of every MOS of both cores
    cells = "\n".join((HERE.parent / "ip" / f).read_text() for f in ("coil.sp", "vco_core.sp", "vco.sp"))
    pairs = vco.terminal_pairs(vco.mos_terminals(cells, vco.VCO_LINE))
    values = {"band": a.band, "vt": a.vt, "tstop": f"{a.tstop_ns}n",
              "STRESS": "\n".join(vco.stress_lines(pairs))}
    body = spicerun.render((HERE / "vco_start.sp").read_text(), run_dir, values)
    title, _, rest = body.partition("\n")
    _, log = spicerun.run(title + "\n" + spicerun.header(a.corner) + rest, run_dir, name="vco_start")

    d = measure.read_wrdata(run_dir / "start.txt")
    t = d["time"]
    ok = True
    for core, name in (("a", "vda"), ("b", "vdb")):
        try:
            fig = start_figures(t, d[name])
        except ValueError as exc:
            print(f"core {core}: {exc}", file=sys.stderr)
            ok = False
            continue
        for k, v in fig.items():
            print(f"{k}_{core} = {v:.4f}")
    vdd = vco.header_value(spicerun.header(a.corner), "vdd")
    standby = measure.supply_power(t, np.full_like(t, vdd), d["i(vdd)"], 0.5e-9, T_EN - 0.1e-9) / vdd
    wake, pair = vco.parse_stress(log, pairs)
    print(f"standby_ua = {standby * 1e6:.4f}")
    print(f"wake_stress_v = {wake:.4f}")
    print(f"# worst pair {pair[0]} - {pair[1]}")
    print(f"started = {1 if ok else 0}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
