#-------------------------------------------------------------------------------
# lock.py   two-run lock bench of the sampling loop
#-------------------------------------------------------------------------------
import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import ipdeck  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

ROOT = ipdeck.ROOT
PROBES = ipdeck.PROBES
ROLES = ipdeck.ROLES

#---- bench -----------------------------------------------------------------------
WORKERS     = 2
ERR0        = 20e-12     # detector phase error at the start, VCO late
LAST        = 20         # cycles judged by err_ps
SIGN_FLOOR  = 2.0        # ps, smallest error whose charge sign is judged
SETTLED     = 0.8        # share of the final amplitude that marks the start
FIT_VTUNE   = (0.45, 0.55, 0.65, 0.75)
FIT_STOP    = 10e-9
FIT_WINDOW  = 5e-9       # frequency window at the end of each fit run
RUN2_CYCLES = 12         # transistor cycles after the start
FULL_SETTLE = 120e-9     # whole-IP settle of lock-full before its judged cycles

# Detector zero (tank crossing against the sampling instant at zero held voltage) at tt,
# from benches/sspd_tb.sp. The start's error is aimed with it.
SKEW_NOM = 0.59e-12

# Band code preset at each corner: the band whose lock point lies nearest mid-vtune.
PRESET = {"tt": 11}


#---- whole-IP deck ---------------------------------------------------------------
def ip_deck(corner, *, band, vtune, ref_delay, pump, t_stop, save_name):
    vdd = ipdeck.corner_vdd(corner)
    lines = ipdeck.preamble(f"* sumloc lock bench, whole IP ({corner})", corner)
    lines += ipdeck.supplies()
    lines += ipdeck.reference(ref_delay)
    lines += ipdeck.controls(band, pump=pump)
    lines += ipdeck.instance()
    lines += ipdeck.start(vtune, band, vdd)
    lines += ipdeck.control(save_name, PROBES.values(), t_stop)
    return "\n".join(lines) + "\n"


def simulate(text, run_dir, name):
    start = time.time()
    spicerun.run(text, run_dir, name=name)
    data = measure.read_wrdata(Path(run_dir) / f"{name}.txt")
    return data, (time.time() - start) / 60.0


def vdiff(data):
    return data["time"], data[PROBES["vp"]] - data[PROBES["vn"]]


def window_mean(data, name, t0, t1):
    t = data["time"]
    sel = (t >= t0) & (t <= t1)
    if not np.any(sel):
        raise ValueError(f"no samples of {name} in [{t0:.4g}, {t1:.4g}]")
    return float(np.mean(data[name][sel]))


#---- oscillator fit with the IP's loads ------------------------------------------
def fit_point(corner, band, vtune, run_dir):
    """Whole IP with both pumps off at one vtune: frequency, vtune read back, start."""
    name = f"fit_{vtune:.3f}".replace(".", "p")
    per = 1.0 / ipdeck.F_REF
    text = ip_deck(corner, band=band, vtune=vtune, ref_delay=per / 4, pump=False,
                   t_stop=FIT_STOP, save_name=f"{name}.txt")
    data, minutes = simulate(text, run_dir, name)
    t0, t1 = FIT_STOP - FIT_WINDOW, FIT_STOP
    samples = measure.sample_errors(data, ROLES)
    k = measure.first_settled(samples["amp"], SETTLED)
    return {
        "vtune": window_mean(data, PROBES["vtune"], t0, t1),
        "f_hz": measure.vco_frequency(*vdiff(data), t0, t1),
        "t_first": float(samples["t_ref"][k]),
        "timing_first": float(samples["timing_err_ps"][k]) * 1e-12,
        "amp_v": float(np.median(samples["amp"][k:])),
        "minutes": minutes,
    }


def lock_point(points, f_target):
    """Lock voltage and local slope from the fit points (quadratic through three)."""
    v = np.array([p["vtune"] for p in points])
    f = np.array([p["f_hz"] for p in points])
    order = np.argsort(v)
    v, f = v[order], f[order]
    if np.any(np.diff(f) <= 0):
        raise ValueError("lock_point: the frequency does not rise with vtune over the fit points")
    if not f[0] <= f_target <= f[-1]:
        raise ValueError(f"lock_point: {f_target / 1e9:.5f} GHz lies outside the fitted "
                         f"{f[0] / 1e9:.5f}-{f[-1] / 1e9:.5f} GHz")
    coef = np.polyfit(v, f, min(2, v.size - 1))
    roots = np.roots(coef - np.array([0.0] * (coef.size - 1) + [f_target]))
    roots = roots[np.isreal(roots)].real
    roots = roots[(roots >= v[0]) & (roots <= v[-1])]
    if roots.size != 1:
        raise ValueError("lock_point: no single lock voltage inside the fit points")
    v_lock = float(roots[0])
    kvco = float(np.polyval(np.polyder(coef), v_lock))
    return v_lock, kvco


def ref_delay_for(point, f_target, err0, zero):
    """Reference delay that puts the detector error at err0 at the first settled
    instant, from a fit run whose reference rose at per/4: the run's timing error
    there, less the phase that the step to f_target adds by then."""
    per = 1.0 / ipdeck.F_REF
    drift = (f_target - point["f_hz"]) / f_target * point["t_first"]
    return (per / 4 + point["timing_first"] - drift - (err0 + zero)) % per


#---- run 2: whole IP started in lock ---------------------------------------------
def run2_figures(data, n=ipdeck.N, floor=SIGN_FLOOR):
    """Count, charge sign and power of every cycle from the first settled instant."""
    samples = measure.sample_errors(data, ROLES)
    k = measure.first_settled(samples["amp"], SETTLED)
    t, vd = vdiff(data)
    half = 0.5 / measure.vco_frequency(t, vd, t[0] + 0.5 * (t[-1] - t[0]), t[-1])
    edges = samples["t_ref"][k:]
    edges = edges[edges + half <= t[-1]]
    if edges.size < 2:
        raise ValueError("run2_figures: fewer than two settled sampling instants")
    counts = measure.cycle_counts(t, vd, edges)
    charge = measure.cycle_charge(t, data[PROBES["ipump"]], edges)
    timing = samples["timing_err_ps"][k:k + edges.size - 1]
    held = samples["held_err_ps"][k:k + edges.size - 1]
    wrong, judged = measure.wrong_sign(timing, charge, floor)
    power = measure.supply_power(t, data[PROBES["vdd"]], data[PROBES["idd"]], edges[0], edges[-1])
    return {
        "t_ref": edges[:-1].copy(),
        "timing_err_ps": timing,
        "held_err_ps": held,
        "charge_fc": charge * 1e15,
        "counts": counts,
        "slips": measure.slips(counts, n),
        "wrong_sign": wrong,
        "judged": judged,
        "power_mw": power * 1e3,
    }


def detector_zero(figures, small=4.0):
    """Mean of timing less held form over the cycles where both are small (ps)."""
    sel = np.abs(figures["held_err_ps"]) < small
    if not np.any(sel):
        return None
    return float(np.mean(figures["timing_err_ps"][sel] - figures["held_err_ps"][sel]))


def save_cycles(path, figures):
    cols = [figures["t_ref"], figures["timing_err_ps"], figures["held_err_ps"],
            figures["charge_fc"], figures["counts"]]
    np.savetxt(path, np.column_stack(cols), fmt="%.9e",
               header="t_ref_s timing_err_ps held_err_ps charge_fc count  (benches/lock.py)")


#---- lock-full: the whole IP settling on its own --------------------------------
def run_full(corner, band, v_lock, delay, t_first, run_dir):
    per = 1.0 / ipdeck.F_REF
    t_stop = t_first + FULL_SETTLE + (LAST + 1.5) * per
    text = ip_deck(corner, band=band, vtune=v_lock, ref_delay=delay, pump=True,
                   t_stop=t_stop, save_name="full.txt")
    data, minutes = simulate(text, run_dir, "full")
    fig = measure.lock_figures(data, ROLES, n=ipdeck.N, last=LAST)
    samples = measure.sample_errors(data, ROLES)
    np.savetxt(run_dir / "full_cycles.txt",
               np.column_stack([samples["t_ref"], samples["timing_err_ps"], samples["held_err_ps"]]),
               fmt="%.9e", header="t_ref_s timing_err_ps held_err_ps  (benches/lock.py --full)")
    k = measure.first_settled(samples["amp"], SETTLED)
    print(f"full_err0_timing_ps = {samples['timing_err_ps'][k]:.3f}")
    print(f"full_minutes = {minutes:.1f}")
    print(f"err_ps = {fig['err_ps']:.3f}")
    print(f"slips = {fig['slips']}")
    print(f"power_mw = {fig['power_mw']:.3f}")
    return 0


#---- bench -----------------------------------------------------------------------
def main(argv=None):
    ap = argparse.ArgumentParser(description="lock bench")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "runs" / "lock")))
    ap.add_argument("--run2-cycles", type=int, default=RUN2_CYCLES)
    ap.add_argument("--full", action="store_true", help="whole IP settling on its own (lock-full)")
    a = ap.parse_args(argv)
    corner = a.corner
    run_dir = Path(a.dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    if not ipdeck.cells_text().strip() or not ipdeck.header_text(corner).strip():
        print("lock: empty header or netlist", file=sys.stderr)
        return 1
    if corner not in PRESET:
        print(f"lock: no preset band for corner {corner}", file=sys.stderr)
        return 1
    band = PRESET[corner]
    per = 1.0 / ipdeck.F_REF
    f_target = ipdeck.N * ipdeck.F_REF
    start = time.time()

    # oscillator fit
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(fit_point, corner, band, v, run_dir) for v in FIT_VTUNE]
        points = [j.result() for j in jobs]
    fit_minutes = (time.time() - start) / 60.0
    for p in points:
        print(f"fit_f_ghz_{p['vtune']:.3f}".replace(".", "p") + f" = {p['f_hz'] / 1e9:.5f}")
    v_lock, kvco = lock_point(points, f_target)
    nearest = min(points, key=lambda p: abs(p["vtune"] - v_lock))
    print(f"band = {band}")
    print(f"vtune_lock_v = {v_lock:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"amp_v = {nearest['amp_v']:.4f}")
    print(f"fit_minutes = {fit_minutes:.1f}")

    delay = ref_delay_for(nearest, f_target, ERR0, SKEW_NOM)
    if a.full:
        return run_full(corner, band, v_lock, delay, nearest["t_first"], run_dir)

    # run 2
    t_stop = nearest["t_first"] + (a.run2_cycles + 0.6) * per
    text = ip_deck(corner, band=band, vtune=v_lock, ref_delay=delay, pump=True,
                   t_stop=t_stop, save_name="run2.txt")
    data, run2_minutes = simulate(text, run_dir, "run2")
    fig2 = run2_figures(data)
    save_cycles(run_dir / "run2_cycles.txt", fig2)
    zero = detector_zero(fig2)
    print(f"run2_err0_timing_ps = {fig2['timing_err_ps'][0]:.3f}")
    if zero is not None:
        print(f"run2_detector_zero_ps = {zero:.3f}")
    print(f"run2_cycles = {fig2['counts'].size}")
    print(f"run2_sign_cycles = {fig2['judged']}")
    print(f"run2_minutes = {run2_minutes:.1f}")
    print(f"minutes = {(time.time() - start) / 60:.1f}")
    print(f"slips = {fig2['slips']}")
    print(f"wrong_sign = {fig2['wrong_sign']}")
    print(f"power_mw = {fig2['power_mw']:.3f}")
    print("lock: run 1 (settling run on the behavioural oscillator) is not built yet", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
