"""Run the behavioural sampling loop (model/behav_loop.sp) and report its lock.

    python3 model/run_behav.py [--corner tt] [--dir runs/model/behav] [--plot docs/plots/lock_behav.png]

Fills the deck's {name} fields from PARAMS in model/loop.py, runs it through
benches/spicerun.py's functions at the corner (kit header after the title line),
reads the waveforms the deck writes with wrdata (benches/measure.py reads them,
finds crossings and converts a held voltage to an error) and measures, once a reference
cycle, the detector phase error: the VCO's time error th (ps) at the reference
edge (the 50 % rising crossing of ref_s).  The held detector output hp - hn is
read back at the pulse start and must give the same error (the sampler works),
and the deck must follow loop.cycle_response, the exact per-cycle equations,
cycle by cycle; either failing stops the run with a non-zero exit.

Prints, as 'name = number' lines (every figure from the behavioural model):
  err_ps      rms detector phase error over the last 20 reference cycles of the run
  err300_ps   the same over the 20 cycles up to 300 ns after the step
  err600_ps   the same over the 20 cycles up to 600 ns after the step
  settle_ns   time from the step (first reference edge) after which |error| < 1 ps
  fc_mhz, pm_deg   crossover and phase margin from loop.py (continuous form)
  dev_model_ps     largest per-cycle difference between deck and loop.cycle_response
and draws the plot (phase error and vtune against time), saying in it that it is
the behavioural model and naming this command.  The plot is product output and is
made only by this script.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(HERE))

import loop  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

DECK = HERE / "behav_loop.sp"
WAVES = "behav_loop.txt"
COLUMNS = ("time", "v(ref_s)", "v(th)", "v(vtune)", "v(hold)", "v(hp)", "v(hn)", "v(pulse)")
REF_LEVEL = 0.6          # 50 % of the deck's 0-1.2 V reference
SETTLE_PS = 1.0          # settled: |error| stays below this
WINDOW = 20              # reference cycles in an rms window (as the lock rows)
DEV_MAX_PS = 0.05        # deck against the per-cycle equations, most allowed
HELD_MAX_PS = 0.05       # held detector reading against th at the edge, most allowed


# ---- measurements (product code; tested in tests/test_loop.py).  Reading the waveforms,
# crossings, rms and the held detector error come from benches/measure.py. ----

def columns(path, need):
    """measure.read_wrdata of path, with each name in need present, else raises."""
    w = measure.read_wrdata(path)
    miss = [n for n in need if n not in w]
    if miss:
        raise ValueError(f"{path}: column(s) {', '.join(miss)} missing")
    return w


def at_times(t, v, ts):
    """v linearly interpolated at times ts, all inside the waveform, else raises."""
    t, ts = np.asarray(t, float), np.asarray(ts, float)
    if np.any(ts < t[0]) or np.any(ts > t[-1]):
        raise ValueError("a sample time lies outside the waveform")
    return np.interp(ts, t, v)


def rms_window(t, err, t_end, n=WINDOW):
    """rms of err over the last n samples with t <= t_end.

    Fewer than n samples there, or a run that ends more than a sample before t_end, raises.
    """
    t, err = np.asarray(t, float), np.asarray(err, float)
    if t.shape != err.shape or t.size < 2:
        raise ValueError("t and err must be equal arrays of two or more samples")
    if t_end > t[-1] + (t[-1] - t[-2]):
        raise ValueError(f"the run ends at t = {t[-1]:g}, before {t_end:g}")
    k = np.nonzero(t <= t_end)[0]
    if len(k) < n:
        raise ValueError(f"fewer than {n} cycles up to t = {t_end:g}")
    return measure.rms(err[k[-n:]])


def settle_time(t, err, limit):
    """First sample time after which |err| stays below limit.

    Raises if the last sample is not below it (not settled within the run).
    """
    t, err = np.asarray(t, float), np.asarray(err, float)
    if t.shape != err.shape or t.size == 0:
        raise ValueError("t and err must be equal, non-empty arrays")
    bad = np.nonzero(~(np.abs(err) < limit))[0]      # NaN counts as not settled
    if bad.size == 0:
        return float(t[0])
    if bad[-1] == t.size - 1:
        raise ValueError(f"not settled below {limit:g} by the end of the run")
    return float(t[bad[-1] + 1])


# ---- the run ----

def render(p, err0_ps, tstop_s, run_dir, corner):
    """The deck with its fields filled and the corner's header after the title line."""
    values = {k: repr(float(v)) for k, v in p.items()}
    values.update(err0_ps=repr(float(err0_ps)), tstop_s=repr(float(tstop_s)))
    body = spicerun.render(DECK.read_text(), run_dir, values)
    title, _, rest = body.partition("\n")
    return title + "\n" + spicerun.header(corner) + rest


def plot(path, t_ns, err_ps, t_model_ns, err_model_ps, tw_ns, vtune_v, corner, figs, cmd):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7.0, 5.2), sharex=True, dpi=90)
    a1.plot(t_model_ns, err_model_ps, "-", color="0.6", lw=1.2, label="loop.py, per-cycle equations")
    a1.plot(t_ns, err_ps, ".", ms=2.5, color="C0", label="behavioural deck, each reference edge")
    a1.axhspan(-SETTLE_PS, SETTLE_PS, color="C2", alpha=0.15, lw=0, label="|error| < 1 ps")
    a1.axvline(figs["settle_ns"], color="C2", lw=0.8, ls="--")
    a1.set_ylabel("detector phase error (ps)\nVCO late > 0")
    a1.legend(fontsize=7, loc="upper right")
    a1.grid(alpha=0.3)
    a2.plot(tw_ns, vtune_v * 1e3, lw=0.6, color="C1")
    a2.set_ylabel("vtune (mV)")
    a2.set_xlabel("time after the phase step (ns)")
    a2.grid(alpha=0.3)
    fig.suptitle(f"SUMLOC lock from a {err_ps[0]:.0f} ps phase step: BEHAVIOURAL MODEL "
                 f"(model/behav_loop.sp), corner {corner}\n"
                 f"fc {figs['fc_mhz']:.2f} MHz, PM {figs['pm_deg']:.1f} deg, "
                 f"settle to 1 ps {figs['settle_ns']:.0f} ns, noiseless run", fontsize=9)
    fig.text(0.01, 0.005, f"made by: {cmd}", fontsize=7, color="0.3")
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=90)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--dir", default=str(ROOT / "runs" / "model" / "behav"))
    ap.add_argument("--plot", default=str(ROOT / "docs" / "plots" / "lock_behav.png"),
                    help="PNG to write; 'none' for no plot")
    ap.add_argument("--err0-ps", type=float, default=20.0, help="starting phase error, VCO late > 0")
    ap.add_argument("--tstop", type=float, default=1.5e-6, help="run length (s)")
    a = ap.parse_args(argv)

    p = loop.params()
    run_dir = spicerun.prepare(a.dir)
    wave = run_dir / WAVES
    if wave.exists():
        wave.unlink()                      # never read a stale waveform
    spicerun.run(render(p, a.err0_ps, a.tstop, run_dir, a.corner), run_dir,
                 name="behav_loop")
    w = columns(wave, COLUMNS)
    t = w["time"]

    edges = measure.crossings(t, w["v(ref_s)"], REF_LEVEL, "rise")
    if len(edges) < 2 * WINDOW:
        raise RuntimeError(f"only {len(edges)} reference edges in the run")
    err = at_times(t, w["v(th)"], edges)                       # ps, VCO late > 0
    f0 = p["n"] * p["fref_hz"]
    held = at_times(t, w["v(hp)"] - w["v(hn)"], edges + p["pulse_delay_s"])
    held_dev = float(np.max(np.abs(measure.held_error(held, p["as_v"], f0) * 1e12 - err)))
    if held_dev > HELD_MAX_PS:
        raise RuntimeError(f"held detector output disagrees with th at the edge by {held_dev:.3g} ps")
    t_rel = edges - edges[0]
    _, err_model = loop.cycle_response(len(edges), p, a.err0_ps * 1e-12)
    err_model = err_model * 1e12
    dev = float(np.max(np.abs(err - err_model)))

    fc = loop.crossover_hz(p)
    figs = {
        "err0_ps": float(err[0]),
        "err_ps": measure.rms(err[-WINDOW:]),
        "err300_ps": rms_window(t_rel, err, 300e-9 + 1e-12),
        "err600_ps": rms_window(t_rel, err, 600e-9 + 1e-12),
        "settle_ns": settle_time(t_rel, err, SETTLE_PS) * 1e9,
        "fc_mhz": fc / 1e6,
        "pm_deg": loop.phase_margin_deg(p, fc),
        "dev_model_ps": dev,
        "dev_held_ps": held_dev,
        "cycles": float(len(edges)),
    }
    if dev > DEV_MAX_PS:
        raise RuntimeError(f"deck departs from the per-cycle equations by {dev:.3g} ps")
    print(f"# behavioural model, corner {a.corner}, run in {run_dir}")
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    if a.plot != "none":
        cmd = "python3 model/run_behav.py" + ("" if a.corner == "tt" else f" --corner {a.corner}")
        plot(a.plot, t_rel * 1e9, err, t_rel * 1e9, err_model, (t - edges[0]) * 1e9,
             w["v(vtune)"], a.corner, figs, cmd)
        print(f"# plot {a.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
