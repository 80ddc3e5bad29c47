#-------------------------------------------------------------------------------
# model.py   block fits, then the phase-domain loop at one corner
#-------------------------------------------------------------------------------
import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(HERE))

import fits      # noqa: E402
import loop      # noqa: E402
import scenario  # noqa: E402
import spicerun  # noqa: E402

REFS = (247e6, 250e6, 253e6)
T_COLD = 60e-6                   # cold-lock runs stop here at the latest
T_HELD = 2e-6                    # or this long after the logic asserts lock
T_LOCKED = 4e-6                  # relock run: first standby this long after the lock flag
T_STANDBY = 100e-6
T_AFTER = 6e-6                   # each wake runs this long before the next standby
WAKES = 8                        # standby and wake cycles, each with its own phases
SEED = 20241                     # divider and oscillator phases at the wakes
DIV_CYCLES = 64                  # the divider's phase at release, in oscillator cycles
HOT = 125.0
WORKERS = 2                      # fits and cold runs side by side

#---- calibration, as rtl/ctrl_seq.sv at the register defaults ---------------------
SEARCH_COUNT = 256               # search window of 512 reference cycles, d64 counts at lock
FINAL_COUNT = 512                # final window of 1024 reference cycles
FLL_MOVES = 2                    # band moves of the helper, in one direction
BANDS = 32


#---- point -----------------------------------------------------------------------

def at_settings(header):
    """What an at-point sets beyond its corner, from the header's title ('* ss temp=125'
    gives {'temp': 125.0}); {} at a corner's own point."""
    lines = header.strip().splitlines()
    words = lines[0].split() if lines else []
    if len(words) < 2 or words[0] != "*":
        raise ValueError(f"header title {lines[0] if lines else ''!r} names no corner")
    out = {}
    for word in words[2:]:
        name, sep, value = word.partition("=")
        try:
            out[name] = float(value) if sep and name else None
        except ValueError:
            out[name] = None
        if out[name] is None:
            raise ValueError(f"header title: {word!r} is not a setting")
    return out


#---- measurements --------------------------------------------------------------

def lock_point(run, t_from, share=0.25):
    """Band and vtune over the last share of the run after t_from (the loop's lock point)."""
    t = run["t"]
    sel = t >= t_from + (t[-1] - t_from) * (1 - share)
    if not np.any(sel):
        raise ValueError("lock_point: no samples at the end of the run")
    bands = np.unique(run["band"][sel])
    if bands.size != 1:
        raise ValueError(f"lock_point: the band changes at the end of the run ({bands.tolist()})")
    return int(bands[0]), float(np.mean(run["vtune"][sel]))


def local_kvco(p, band, vtune, dv=5e-3):
    """Slope of the fitted tank at (band, vtune), Hz/V."""
    return float((fits.tank_hz(p, band, vtune + dv) - fits.tank_hz(p, band, vtune - dv)) / (2 * dv))


def loop_parameters(p, band, vtune, f_ref):
    """The loop's equations' parameters at a lock point, from the fits of the tank, the
    detector with its pump and the filter (as scenario.model_parameters scales them)."""
    need = ("det_gain_mv_per_ps", "pulse_width_ps", "pulse_delay_ps", "pump_gmtau_fc_per_v",
            "lpf_r_ohm", "lpf_c1_pf", "lpf_c2_pf")
    missing = [k for k in need if k not in p]
    if missing:
        raise ValueError(f"fitted parameters missing: {', '.join(missing)}")
    width = p["pulse_width_ps"] * 1e-12
    det_k = -p["det_gain_mv_per_ps"] * 1e9 / (2 * np.pi * scenario.N * f_ref)
    return loop.params(fref_hz=f_ref, kvco_hz_per_v=local_kvco(p, band, vtune), v0_v=vtune,
                       as_v=det_k, tau_p_s=width, gm_s=p["pump_gmtau_fc_per_v"] * 1e-15 / width,
                       r_ohm=p["lpf_r_ohm"], c1_f=p["lpf_c1_pf"] * 1e-12, c2_f=p["lpf_c2_pf"] * 1e-12,
                       pulse_delay_s=p["pulse_delay_ps"] * 1e-12)


#---- calibration ---------------------------------------------------------------

def window_outcomes(expected, decide):
    """The decisions that a count window can give: a window over which expected d64
    edges fall reads the whole number below or above it, as the phase falls."""
    if not np.isfinite(expected) or expected < 0:
        raise ValueError(f"window_outcomes: expected count {expected!r}")
    return sorted({bool(decide(c)) for c in {math.floor(expected), math.ceil(expected)}})


def fll_lock_point(freq, band, f_target, rails):
    """vtune at which the helper holds band at f_target, or the rail it drives to when
    the band does not reach (freq rises with vtune)."""
    lo, hi = rails
    if freq(band, lo) >= f_target:
        return float(lo)
    if freq(band, hi) <= f_target:
        return float(hi)
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if freq(band, mid) < f_target:
            lo = mid
        else:
            hi = mid
    return float(0.5 * (lo + hi))


def calibration_bands(freq, f_target, presets, trips, rails):
    """The bands that the calibration of rtl/ctrl_seq.sv can hand to the sampling loop,
    with their lock points, on a tank freq(band, vtune) in Hz: the search at the mid
    preset from b4 down (a bit kept when the count exceeds its target), the final
    choice at the preset end on the target's side with one neighbour, then the helper,
    which gives a band whose lock point is outside the window trips to its neighbour on
    that side, at most FLL_MOVES times in one direction, never to the band the final
    choice found short. A window within one count of its target can read either way,
    so every reading is followed. Returns ({band: vtune}, whether a reading ends in
    cal_fail). presets are (low, mid, high), trips (low, high), rails (low, high) V."""
    v_low, v_mid, v_high = presets
    trip_lo, trip_hi = trips
    picked, failed = {}, [False]

    def helper(band, second, first_band):
        moves, up = 0, None
        while True:
            v = fll_lock_point(freq, band, f_target, rails)
            if trip_lo <= v <= trip_hi:
                picked[band] = v
                return
            too_fast = v < trip_lo
            step = band + 1 if too_fast else band - 1
            open_side = 0 <= step < BANDS and not (second and step == first_band)
            if open_side and (moves == 0 or (moves < FLL_MOVES and too_fast == up)):
                moves, up, band = moves + 1, too_fast, step
            else:
                failed[0] = True
                return

    def final(band, below, second=False, first_band=None):
        f = freq(band, v_low if below else v_high)
        def reaches(c):
            return c < FINAL_COUNT if below else c > FINAL_COUNT
        for ok in window_outcomes(FINAL_COUNT * f / f_target, reaches):
            if ok:
                helper(band, second, first_band)
            elif not second and (band != BANDS - 1 if below else band != 0):
                final(band + 1 if below else band - 1, not below, True, band)
            else:
                failed[0] = True

    def search(band, bit, below):
        f = freq(band, v_mid)
        for fast in window_outcomes(SEARCH_COUNT * f / f_target, lambda c: c > SEARCH_COUNT):
            kept = band if fast else band & ~(1 << bit)
            if bit == 0:
                final(kept, below or fast)
            else:
                search(kept | (1 << (bit - 1)), bit - 1, below or fast)

    search(1 << 4, 4, False)
    return dict(sorted(picked.items())), failed[0]


def farthest_from_design(values):
    """The crossover farthest from the design's, the lower of two equally far."""
    values = [float(v) for v in values]
    if not values or not all(np.isfinite(values)):
        raise ValueError("farthest_from_design: no finite crossover")
    return max(values, key=lambda v: (abs(v - loop.FC_TARGET_HZ), -v))


def flag_time(run):
    """First time the logic's lock flag is high, or None."""
    on = np.flatnonzero(run["lock"] > 0)
    return None if on.size == 0 else float(run["t"][on[0]])


def wake_schedule(t_sleep, wakes=WAKES, standby=T_STANDBY, after=T_AFTER, seed=SEED):
    """Standby intervals and phases of the relock run: wakes cycles of standby then
    after on, the first standby at t_sleep. The divider's phase (whole oscillator
    cycles) and the oscillator's phase against the reference (cycles) are each
    stratified into wakes equal slices of their cycle, one draw a slice, the slices
    shuffled independently, from a fixed seed."""
    if wakes < 1 or DIV_CYCLES % wakes:
        raise ValueError(f"wake_schedule: {wakes} wakes do not divide {DIV_CYCLES} divider cycles")
    if not (t_sleep > 0 and standby > 0 and after > 0):
        raise ValueError("wake_schedule: times must be positive")
    rng = np.random.default_rng(seed)
    width = DIV_CYCLES // wakes
    div_slices, osc_slices = rng.permutation(wakes), rng.permutation(wakes)
    out = []
    for k in range(wakes):
        a = t_sleep + k * (standby + after)
        out.append({"sleep": a, "wake": a + standby,
                    "div_phase": int(div_slices[k] * width + rng.integers(0, width)),
                    "osc_phase": float((osc_slices[k] + rng.random()) / wakes)})
    return out


def wake_relock(run, sleep, wake, until):
    """Whether the lock flag was high just before standby at sleep, and the relock
    time after wake judged on the reference edges before until (s), or None."""
    before = run["t"] <= sleep
    locked = bool(np.any(before)) and bool(run["lock"][before][-1])
    e = run["t_edges"]
    idx = np.flatnonzero((e > wake) & (e < until))
    if idx.size < 2:
        return locked, None
    t_lock = scenario.lock_time(e[idx], run["err_ps"][idx], run["counts"][idx[:-1]])
    return locked, None if t_lock is None else t_lock - wake


def worst_wake(figures):
    """Index and value of the longest relock over the wakes, the first of equals."""
    values = [float(v) for v in figures]
    if not values or not all(np.isfinite(values)):
        raise ValueError("worst_wake: no finite relock time")
    k = max(range(len(values)), key=lambda i: (values[i], -i))
    return k, values[k]


def cold_run(p, f_ref, folder, logic):
    """A cold lock from reset, stopped T_HELD after the lock flag."""
    return scenario.run(p, {"f_ref_hz": f_ref, "t_stop_s": T_COLD, "reset": [(0.0, 100e-9)],
                            "stop_after_lock_s": T_HELD}, folder, logic)


#---- plot ------------------------------------------------------------------------

def plot_lock(path, run, f_ref, corner, t_lock, cmd):
    """vtune, the band and the detector error of a cold lock against time."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t_us = run["t"] * 1e6
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7.0, 5.0), sharex=True, dpi=90)
    a1.plot(t_us, run["vtune"], lw=0.8, color="C1", label="vtune")
    a1.set_ylabel("vtune (V)")
    a1b = a1.twinx()
    a1b.step(t_us, run["band"], where="post", lw=0.8, color="C0", label="band")
    a1b.set_ylabel("band code")
    a1.grid(alpha=0.3)
    e_us = run["t_edges"][:-1] * 1e6
    a2.plot(e_us, np.clip(run["err_ps"][:-1], -70, 70), ".", ms=1.0, color="C0")
    a2.axhspan(-10, 10, color="C2", alpha=0.15, lw=0)
    if t_lock is not None:
        for ax in (a1, a2):
            ax.axvline(t_lock * 1e6, color="C2", lw=0.8, ls="--")
    a2.set_ylabel("detector error (ps)\noscillator late > 0")
    a2.set_xlabel("time from the start of the run (us)")
    a2.grid(alpha=0.3)
    fig.suptitle(f"Cold lock at {f_ref / 1e6:.0f} MHz, corner {corner}: phase-domain model fitted to "
                 f"the schematic\nlocked (error within 10 ps, count 32) from "
                 f"{t_lock * 1e6:.1f} us" if t_lock else "no lock", fontsize=9)
    fig.text(0.01, 0.005, f"made by: {cmd}", fontsize=7, color="0.3")
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=90)
    plt.close(fig)


#---- the bench -------------------------------------------------------------------

def rule_bands(p, f_ref):
    """calibration_bands on the fitted tank, with the fitted presets and window trips."""
    def freq(band, vtune):
        return float(fits.tank_hz(p, band, vtune))
    presets = (p["lpf_tap01_v"], p["lpf_tap10_v"], p["lpf_tap11_v"])
    return calibration_bands(freq, scenario.N * f_ref, presets, (p["lpf_th_lo_v"], p["lpf_th_hi_v"]),
                             (0.0, p["vdd_v"]))


def describe_bands(tag, bands, failed):
    text = ", ".join(f"{b} at {v:.3f} V" for b, v in bands.items()) or "none"
    return f"# {tag} MHz: the calibration's rule on the fitted tank gives band {text}" + \
        (" (a reading ends in cal_fail)" if failed else "")


def main(argv=None):
    ap = argparse.ArgumentParser(description="block fits and the phase-domain loop")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--logic", default=None, help="co-simulation wrapper other than model/ctrl_cosim.sv")
    ap.add_argument("--plot", default=None, help="PNG of the 250 MHz cold lock")
    ap.add_argument("--jobs", type=int, default=WORKERS, help="fits and cold runs side by side")
    ap.add_argument("--full", action="store_true", help="the cold locks and the relock at an at-point too")
    a = ap.parse_args(argv)
    corner = a.corner
    run_dir = Path(a.dir or ROOT / "runs" / "model" / corner).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    own_temp = float(spicerun.corners()[corner]["temp"])
    at = at_settings(spicerun.header_text(corner))
    temp = at.get("temp", own_temp)
    # The corner's own point gives the cold locks and their crossovers. An at-point skips
    # the cold locks, which cost the most, for the bands of the calibration's rule, and at
    # 125 C adds the relock, which the own point leaves out because at ss the two points
    # share that temperature.
    cold = not at or a.full
    relock = (bool(at) and abs(temp - HOT) < 0.5) or a.full
    start = time.time()

    times = {}
    p = fits.parameters(corner, run_dir, hold=relock, helper=cold or relock, minutes=times, workers=a.jobs)
    print(f"# corner {corner} at {temp:g} C; figures from the phase-domain model fitted to the schematic")
    for k in sorted(p):
        if isinstance(p[k], float):
            print(f"# fit {k} = {p[k]:.6g}")
    for k, v in times.items():
        print(f"fit_{k}_minutes = {v:.2f}")

    status = 0
    if cold:
        with ThreadPoolExecutor(max(1, a.jobs)) as pool:
            runs = list(pool.map(lambda f: cold_run(p, f, run_dir / f"cold_{f / 1e6:.0f}", a.logic), REFS))
        for f_ref, run in zip(REFS, runs):
            tag = f"{f_ref / 1e6:.0f}"
            t_lock = scenario.lock_time(run["t_edges"], run["err_ps"], run["counts"])
            if t_lock is None or not np.any(run["lock"][run["t"] >= t_lock]):
                print(f"# {tag} MHz: no lock by the end of the {T_COLD * 1e6:.0f} us run; "
                      f"cold_lock_us below is the run's length")
                print(f"cold_lock_us = {T_COLD * 1e6:.3f}")
                status = 1
                band, vt = int(run["band"][-1]), float(run["vtune"][-1])
            else:
                print(f"cold_lock_us = {(t_lock - 100e-9) * 1e6:.3f}")
                band, vt = lock_point(run, t_lock)
            if a.plot and f_ref == 250e6:
                plot_lock(a.plot, run, f_ref, corner, t_lock,
                          f"python3 benches/model.py --corner {corner} --plot {a.plot}")
            print(describe_bands(tag, *rule_bands(p, f_ref)))
            lp = loop_parameters(p, band, vt, f_ref)
            fc = loop.crossover_hz(lp)
            print(f"# {tag} MHz: cold lock in band {band}, vtune {vt:.4f} V, "
                  f"Kvco {lp['kvco_hz_per_v'] / 1e6:.1f} MHz/V")
            print(f"bw_mhz = {fc / 1e6:.4f}")
            print(f"pm_deg_{tag} = {loop.phase_margin_deg(lp, fc):.2f}")
    else:
        print("# the band of each reference frequency comes from the calibration's rule (search at the "
              "mid preset, final choice at the preset ends, the helper's moves on the window trips) "
              "on the fitted tank, with no cold lock; where a count can read either way every band "
              "it can pick is taken and bw_mhz is the one farthest from the design's crossover")
        for f_ref in REFS:
            tag = f"{f_ref / 1e6:.0f}"
            bands, failed = rule_bands(p, f_ref)
            print(describe_bands(tag, bands, failed))
            if not bands:
                print(f"model: at {tag} MHz the calibration's rule finds no band on the fitted tank",
                      file=sys.stderr)
                return 1
            found = []
            for band, vt in bands.items():
                lp = loop_parameters(p, band, vt, f_ref)
                fc = loop.crossover_hz(lp)
                pm = loop.phase_margin_deg(lp, fc)
                print(f"# {tag} MHz: band {band}, vtune {vt:.4f} V, Kvco {lp['kvco_hz_per_v'] / 1e6:.1f} MHz/V, "
                      f"crossover {fc / 1e6:.4f} MHz, phase margin {pm:.2f} deg")
                found.append((fc, pm))
            fc = farthest_from_design([x for x, _ in found])
            print(f"bw_mhz = {fc / 1e6:.4f}")
            print(f"pm_deg_{tag} = {min(pm for _, pm in found):.2f}")

    if relock:
        # The first standby begins T_LOCKED after the lock flag of a cold lock at 250 MHz,
        # since a longer wait in lock costs the most time. Every wake of the one run gets
        # its own divider and oscillator phases.
        t_flag = flag_time(cold_run(p, 250e6, run_dir / "relock_lock", a.logic))
        t_sleep = (t_flag if t_flag is not None else T_COLD) + T_LOCKED
        plan = wake_schedule(t_sleep)
        t_stop = plan[-1]["wake"] + T_AFTER
        sc = {"f_ref_hz": 250e6, "t_stop_s": t_stop, "reset": [(0.0, 100e-9)],
              "standby": [(w["sleep"], w["wake"]) for w in plan],
              "div_phase_at_wake": [w["div_phase"] for w in plan],
              "osc_phase_at_wake": [w["osc_phase"] for w in plan]}
        run = scenario.run(p, sc, run_dir / "relock", a.logic)
        figures = []
        for k, w in enumerate(plan):
            until = plan[k + 1]["sleep"] if k + 1 < len(plan) else t_stop
            locked, t_relock = wake_relock(run, w["sleep"], w["wake"], until)
            span = (until - w["wake"]) * 1e6
            text = (f"# relock wake {k + 1}: standby {w['sleep'] * 1e6:.2f}-{w['wake'] * 1e6:.2f} us, "
                    f"divider phase {w['div_phase']} cycles, oscillator phase {w['osc_phase']:.3f}")
            if not locked:
                print(f"{text}, not locked when standby began; its figure is the span, {span:.3f} us")
                figures.append(span)
                status = 1
            elif t_relock is None:
                print(f"{text}, no lock within {span:.1f} us of the wake; its figure is that span")
                figures.append(span)
                status = 1
            else:
                print(f"{text}, relock {t_relock * 1e6:.3f} us")
                figures.append(t_relock * 1e6)
        k, worst = worst_wake(figures)
        print(f"# relock: worst of {len(plan)} wakes is wake {k + 1}")
        print(f"relock_us = {worst:.3f}")
    print(f"minutes = {(time.time() - start) / 60:.2f}")
    print(f"cpu_minutes = {spicerun.cpu_minutes():.2f}")
    if status:
        print("# a run did not lock: its figure is the run's span and fails its row")
    return 0


if __name__ == "__main__":
    sys.exit(main())
