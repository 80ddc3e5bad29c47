#-------------------------------------------------------------------------------
# spur.py   reference spur at lock, an estimate
#-------------------------------------------------------------------------------
import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import ipdeck    # noqa: E402
import lock      # noqa: E402
import measure   # noqa: E402
import spicerun  # noqa: E402

ROOT = ipdeck.ROOT
F_REF = ipdeck.F_REF
N = ipdeck.N

LEAVES = ["bias", "coil", "vco_core", "refbuf", "sspd", "sspd_pump", "lpf", "div_cml",
          "div_tspc", "quad_div", "dz_pump"]

#---- measurement ----------------------------------------------------------------
HARMONICS = 8            # f_ref harmonics judged
POINTS    = 400          # samples a reference period in the ripple's transform


def _window(t, t_end, periods, f_ref):
    """Start of `periods` whole reference periods ending at t_end, inside the record."""
    if isinstance(periods, bool) or int(periods) != periods or periods < 1:
        raise ValueError(f"periods must be a whole number >= 1, not {periods!r}")
    f_ref = measure._finite(f_ref, "f_ref")
    if f_ref <= 0:
        raise ValueError(f"f_ref must be positive, not {f_ref!r}")
    t_end = measure._finite(t_end, "t_end")
    t0 = t_end - int(periods) / f_ref
    if t0 < t[0] or t_end > t[-1]:
        raise ValueError(f"window [{t0:.6g}, {t_end:.6g}] reaches outside the record [{t[0]:.6g}, {t[-1]:.6g}]")
    return t0


def _count(count, points):
    if isinstance(count, bool) or int(count) != count or count < 1:
        raise ValueError(f"count must be a whole number >= 1, not {count!r}")
    if 2 * count >= points:
        raise ValueError(f"{count} harmonics need more than {points} samples a period")
    return int(count)


def period_detrend(y, periods):
    """y less the straight line through the means of its `periods` equal parts. A
    linear drift under a periodic signal is taken out exactly, and the periodic part
    is left whole."""
    y = measure._vector(y, "y")
    if isinstance(periods, bool) or int(periods) != periods or periods < 1 or y.size % int(periods):
        raise ValueError(f"{y.size} samples do not split into {periods!r} equal periods")
    m = int(periods)
    per = y.size // m
    means = y.reshape(m, per).mean(axis=1)
    slope, offset = np.polyfit(np.arange(m), means, 1) if m > 1 else (0.0, means[0])
    return y - (offset + slope * (np.arange(y.size) - 0.5 * (per - 1)) / per)


def ripple_harmonics(t, v, f_ref, t_end, periods, count=HARMONICS, points=POINTS):
    """Amplitude (V) of v at n f_ref, n = 1..count, over `periods` whole reference
    periods ending at t_end: v sampled `points` times a period, its drift taken out
    by period_detrend, then a DFT whose bins fall on the harmonics."""
    t, v = measure._series(t, v, "v")
    t0 = _window(t, t_end, periods, f_ref)
    count = _count(count, points)
    m = int(periods)
    grid = t0 + np.arange(m * points) / (points * f_ref)
    y = period_detrend(np.interp(grid, t, v), m)
    spectrum = np.fft.rfft(y) / y.size
    return 2.0 * np.abs(spectrum[m * np.arange(1, count + 1)])


def crossing_harmonics(t, vdiff, f_ref, n_ratio, t_end, periods, count=HARMONICS):
    """Timing modulation of the rising zero crossings of vdiff at n f_ref, n = 1..count:
    the last n_ratio x periods + 1 crossings up to t_end, each less its place on a
    uniform grid (drift taken out by period_detrend), then a DFT whose bins fall on the
    harmonics. Returns the amplitudes (s) and the mean frequency (Hz)."""
    t, vdiff = measure._series(t, vdiff, "vdiff")
    if isinstance(n_ratio, bool) or int(n_ratio) != n_ratio or n_ratio < 2:
        raise ValueError(f"n_ratio must be a whole number >= 2, not {n_ratio!r}")
    _window(t, t_end, periods, f_ref)
    n_ratio, m = int(n_ratio), int(periods)
    count = _count(count, n_ratio)
    c = measure.crossings(t, vdiff, 0.0, "rise")
    c = c[c <= t_end]
    need = n_ratio * m + 1
    if c.size < need:
        raise ValueError(f"crossing_harmonics: {c.size} rising crossing(s) before {t_end:.6g}, need {need}")
    c = c[-need:]
    period = (c[-1] - c[0]) / (need - 1)
    if abs(period * n_ratio * f_ref - 1.0) > 0.05:
        raise ValueError(f"crossing_harmonics: {1 / period:.6g} Hz is not near {n_ratio} x {f_ref:.6g} Hz")
    dev = period_detrend(c[:-1] - c[0] - period * np.arange(need - 1), m)
    spectrum = np.fft.rfft(dev) / dev.size
    return 2.0 * np.abs(spectrum[m * np.arange(1, count + 1)]), 1.0 / period


def _positive(x, name):
    x = measure._finite(x, name)
    if x <= 0:
        raise ValueError(f"{name} must be positive, not {x!r}")
    return x


def fm_spur_dbc(kvco_hz_per_v, amplitude_v, harmonic, f_ref):
    """Each sideband of a tone of amplitude_v on vtune at harmonic x f_ref, as narrow-band
    FM of an oscillator of gain kvco (dBc)."""
    if isinstance(harmonic, bool) or int(harmonic) != harmonic or harmonic < 1:
        raise ValueError(f"harmonic must be a whole number >= 1, not {harmonic!r}")
    beta = _positive(kvco_hz_per_v, "kvco") * _positive(amplitude_v, "amplitude") / (harmonic * _positive(f_ref, "f_ref"))
    return 20.0 * math.log10(beta / 2.0)


def pm_spur_dbc(timing_s, f_vco):
    """Each sideband of a timing modulation of amplitude timing_s on a carrier f_vco (dBc)."""
    beta = 2.0 * math.pi * _positive(f_vco, "f_vco") * _positive(timing_s, "timing")
    return 20.0 * math.log10(beta / 2.0)


def add_dbc(a, b):
    """Two sidebands at one frequency added in amplitude, as if in phase (dBc)."""
    return 20.0 * math.log10(10 ** (measure._finite(a, "a") / 20.0) + 10 ** (measure._finite(b, "b") / 20.0))


def largest(values):
    """Index and value of the largest; a tie goes to the first."""
    v = measure._vector(values, "values")
    k = int(np.argmax(v))
    return k, float(v[k])


#---- oscillator run ---------------------------------------------------------------
# The band of each corner is the lock bench's preset, whose lock lies near mid-vtune.
# Both points run with the sampler tracking, so their readings need no whole
# reference period. The kick is read at the lock, on one whole reference period that
# starts after the fourth edge's tail.
VT_POINTS   = (0.5, 0.7)
T_FIRST     = 4e-9       # end of the first point, from the start
T_SECOND    = 2.5e-9     # end of the second point, from the step
CYCLES      = 16         # cycles read at each point
LEAD        = 0.3e-9     # at the lock voltage before the first edge
LAG_GUESS   = 0.3e-9     # reference to sampler clock, aims the first edge
HOLD_IN     = 0.6e-9     # first edge to the reference's correction
HOLD_PULSE  = 1.6e-9     # edge to the end of its pump pulse (1.2 ns at ss) and to the correction
LEAD_IN     = 0.1e-9     # before an edge, where its charge is counted from
OFFSET      = 8e-12      # second edge before its crossing, for the detector's zero
TAIL        = 1.7e-9     # fourth edge to the kick's window, fifth to the run's end
T_STEP      = 2.5e-12
T_MOVE      = 0.1e-9     # vtune's move between points
C_PREBUF    = 45e-15     # a pre-buffer's input and wire, each quadrature output
VCO_VECTORS = {"vp": "v(pa)", "vn": "v(na)", "vpb": "v(pb)", "vnb": "v(nb)", "ref": "v(ref_s)",
               "vtune": "v(vtune)", "ipump": "i(vpump)"}

#---- loop run ----------------------------------------------------------------------
# The tank is behavioural, so no oscillator's frequency rests on the step: 5 and 2.5 ps
# gave the same ripple within 0.5 dB at tt. The behavioural tank's zero lies up to 2 ps
# from the transistor tank's (ff), so one cycle started at the latter finds it; what
# charge the loop's settling still moves stays in the transform and makes the ripple
# read high.
SETTLE      = 2          # reference periods before the transform
PERIODS     = 4          # reference periods in the transform
LOOP_STEP   = 5e-12
LOCK_SPAN   = 10.0       # ps, largest distance of a cycle's error from the loop's zero


def reference_fields(delay, f_ref=F_REF):
    """The reference pulse of ipdeck.reference as deck fields."""
    per = 1.0 / f_ref
    ramp = ipdeck.T_EDGE / 0.8
    return {"ref_delay": f"{delay:.6e}", "ref_ramp": f"{ramp:.4e}",
            "ref_high": f"{per / 2 - ramp:.6e}", "ref_period": f"{per:.6e}"}


# The solver of the lock bench's decks (benches/ipdeck.py), which the same loop blocks
# and oscillator run on there.
KLU = ".options klu noopiter"


def render(name, corner, run_dir, values):
    """A deck of benches/: its title, the corner's header, the leaf cells, the kit's
    cells, the solver, then its body with every field filled."""
    text = spicerun.render((HERE / f"{name}.sp").read_text(), run_dir, values)
    title, _, body = text.partition("\n")
    left = sorted(set(re.findall(r"\{([A-Za-z_][A-Za-z0-9_]*)\}", body)) - {"vdd", "coil_q"})
    if left:
        raise ValueError(f"{name}.sp: fields not filled: {', '.join(left)}")
    return "\n".join([title, spicerun.header_text(corner), spicerun.cells_text(LEAVES),
                      f".include {spicerun.KIT_CELLS}", KLU, body])


def simulate(name, corner, run_dir, values):
    """Run a deck in run_dir: its record, the figures its log prints, minutes."""
    start = time.time()
    figures, _ = spicerun.run(render(name, corner, run_dir, values), run_dir, name=name)
    data = measure.read_wrdata(Path(run_dir) / f"{name}.txt")
    return data, figures, (time.time() - start) / 60.0


def vco_times():
    """Ends of the two points, and of the run."""
    t1 = T_FIRST
    t2 = t1 + T_SECOND
    return t1, t2, t2 + LEAD + 1.0 / (N * F_REF) + 4.0 / F_REF + TAIL


def vco_run(corner, band, run_dir):
    """The oscillator with its loads at both tuning points, then at the lock with the
    sampler clocked on the tank's crossings: each point's vtune and frequency, the
    tank's amplitude, the timing modulation of each core's crossings at the reference
    harmonics at the lock, and the reference's delay to the sampling instant."""
    vdd = ipdeck.corner_vdd(corner)
    osc = ipdeck.vco_start(band, corner)
    v1, v2 = VT_POINTS
    t1, t2, t_stop = vco_times()
    f_lock = N * F_REF
    window = (CYCLES + 1.5) / f_lock
    ramp = ipdeck.T_EDGE / 0.8
    values = {k: f"{vdd * int(v):g}" for k, v in ipdeck.band_levels(band).items()}
    values.update({
        "v1": f"{v1:g}", "v2": f"{v2:g}", "v_move": f"{v2 - v1:g}", "t1": f"{t1:.4e}", "t2": f"{t2:.4e}",
        "w1": f"{t1 - window:.6e}", "w2": f"{t2 - window:.6e}",
        "cycles": str(CYCLES), "crossings": str(CYCLES + 1), "f_lock": f"{f_lock:.6e}",
        "f_ref": f"{F_REF:.6e}", "ramp": f"{ramp:.4e}", "ramp_share": f"{ramp * F_REF:.6g}",
        "lead": f"{LEAD:.4e}", "lag_guess": f"{LAG_GUESS:.4e}", "hold_in": f"{HOLD_IN:.4e}",
        "hold_pulse": f"{HOLD_PULSE:.4e}", "lead_in": f"{LEAD_IN:.4e}", "offset": f"{OFFSET:.4e}",
        "period": f"{1.0 / F_REF:.6e}",
        "half": f"{0.5 * vdd:g}", "half_vco": f"{0.5 / f_lock:.4e}",
        "c0": f"{osc['ic']['xip.xvco.xa.c']:g}", "kick": osc["kick"], "c_prebuf": f"{C_PREBUF:.3e}",
        "tstep": f"{T_STEP:.3e}", "tstop": f"{t_stop:.6e}", "t_move": f"{T_MOVE:.3e}",
    })
    data, figures, minutes = simulate("spur_vco", corner, run_dir, values)
    if "lag_s" not in figures:
        raise ValueError("spur_vco: the log does not give the reference's delay (lag_s)")
    t = data["time"]
    vd = data[VCO_VECTORS["vp"]] - data[VCO_VECTORS["vn"]]
    vtune = data[VCO_VECTORS["vtune"]]
    points = []
    for t_end in (t1, t2):
        sel = (t >= t_end - window) & (t <= t_end)
        points.append({"vtune": float(np.mean(vtune[sel])), "f_hz": measure.cycles_frequency(t, vd, t_end, CYCLES)})
    t_end = t[-1]
    t0 = t_end - 1.0 / F_REF
    sel = (t >= t0) & (t <= t_end)
    kick_a, f_vco = crossing_harmonics(t, vd, F_REF, N, t_end, 1)
    kick_b, _ = crossing_harmonics(t, data[VCO_VECTORS["vpb"]] - data[VCO_VECTORS["vnb"]], F_REF, N, t_end, 1)
    at_lock = {
        "vtune": float(np.mean(vtune[sel])),
        "f_hz": f_vco,
        "tank_v": float(np.max(np.abs(vd[sel]))),
        "kick_a_s": kick_a,
        "kick_b_s": kick_b,
        "phase_ps": sampling_phase(t, vd, data[VCO_VECTORS["ref"]], vdd, t0, t_end),
    }

    # detector's zero from the second and third edges, OFFSET and 0 before their
    # crossings; the fifth samples there, and its charge checks it
    edges = measure.crossings(t, data[VCO_VECTORS["ref"]], 0.5 * vdd, "rise")
    edges = edges[edges > t2]
    if edges.size != 5:
        raise ValueError(f"spur_vco: {edges.size} sampling instants at the lock, expected 5")
    err = measure.detector_error(t, vd, edges) * 1e12
    charge = np.array([measure.cycle_charge(t, data[VCO_VECTORS["ipump"]], [e - LEAD_IN, e + HOLD_PULSE])[0]
                       for e in edges]) * 1e15
    at_lock["zero_ps"], at_lock["slope_fc_per_ps"] = two_point_zero(err[1:3], charge[1:3])
    at_lock["zero_charge_fc"] = float(charge[4])
    return points, at_lock, figures["lag_s"], minutes


def two_point_zero(err, charge):
    """Error (ps) at which the straight line through two (error, charge) points gives
    no charge, and its slope. The charge must rise with the error."""
    err = measure._vector(err, "err")
    charge = measure._vector(charge, "charge")
    if err.size != 2 or charge.size != 2:
        raise ValueError(f"two_point_zero: {err.size} errors and {charge.size} charges, need two of each")
    if err[0] == err[1]:
        raise ValueError("two_point_zero: both points at one error")
    slope = (charge[1] - charge[0]) / (err[1] - err[0])
    if not slope > 0:
        raise ValueError(f"two_point_zero: the charge does not rise with the error (slope {slope:.3g})")
    return float(err[0] - charge[0] / slope), float(slope)


def sampling_phase(t, vdiff, ref, vdd, t0, t1):
    """The tank's rising crossing less the sampling instant (ps), at the instant in [t0, t1]."""
    r = measure.crossings(t, ref, 0.5 * vdd, "rise")
    r = r[(r >= t0) & (r <= t1)]
    if r.size != 1:
        raise ValueError(f"sampling_phase: {r.size} sampling instants in [{t0:.6g}, {t1:.6g}]")
    return float(measure.detector_error(t, vdiff, r)[0] * 1e12)


def tuning(points, f_target):
    """The tank as 1/f^2 linear in x = (vtune - VMID)/VHALF through two points, its lock
    voltage and its slope there (Hz/V)."""
    (va, fa), (vb, fb) = sorted((p["vtune"], p["f_hz"]) for p in points)
    if not (vb > va and fb > fa):
        raise ValueError("tuning: the frequency does not rise with vtune")
    xa, xb = ((v - lock.VMID) / lock.VHALF for v in (va, vb))
    qa, qb = 1e18 / fa ** 2, 1e18 / fb ** 2
    q1 = (qb - qa) / (xb - xa)
    fit = {"q0": qa - q1 * xa, "q1": q1, "q2": 0.0, "v_lo": va, "v_hi": vb}
    v_lock, kvco = lock.lock_point(fit, f_target)
    return fit, v_lock, kvco


def loop_run(corner, fit, v_lock, amp_v, t_ref0, zero_ps, run_dir, settle=SETTLE, periods=PERIODS):
    """Detector, pump and filter on transistors around the behavioural tank, started
    at the lock voltage with the tank's crossing zero_ps after the first sampling
    instant."""
    Path(run_dir).mkdir(parents=True, exist_ok=True)
    osdi = lock.build_oscillator(run_dir)
    lines = lock.oscillator(fit, amp_v, lock.run1_phase(t_ref0, 0.0, zero_ps * 1e-12))
    values = reference_fields(0.25 / F_REF)
    values.update({"oscillator": "\n".join(lines), "vtune": f"{v_lock:.5f}", "osdi": str(osdi),
                   "tstep": f"{LOOP_STEP:.3e}", "tstop": f"{t_ref0 + (settle + periods + 0.5) / F_REF:.6e}"})
    return simulate("spur_loop", corner, run_dir, values)


#---- bench -----------------------------------------------------------------------
def main(argv=None):
    ap = argparse.ArgumentParser(description="reference spur bench, an estimate")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "runs" / "spur")))
    ap.add_argument("--settle", type=int, default=SETTLE, help="loop run's reference periods before the transform")
    ap.add_argument("--periods", type=int, default=PERIODS, help="reference periods in the transform")
    a = ap.parse_args(argv)
    corner = a.corner
    run_dir = Path(a.dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    if not spicerun.cells_text(LEAVES).strip() or not spicerun.header_text(corner).strip():
        print("spur: empty header or netlist", file=sys.stderr)
        return 1
    if corner not in lock.PRESET:
        print(f"spur: no preset band for corner {corner}", file=sys.stderr)
        return 1
    band = lock.PRESET[corner]
    f_target = N * F_REF
    start = time.time()

    # oscillator: gain at the lock, and the sampler's kick on the tank there
    points, at_lock, lag, vco_minutes = vco_run(corner, band, run_dir / "vco")
    fit, v_lock, kvco = tuning(points, f_target)
    print(f"band = {band}")
    for p in points:
        print(f"fit_f_ghz_{p['vtune']:.3f}".replace(".", "p") + f" = {p['f_hz'] / 1e9:.5f}")
    print(f"vtune_lock_v = {v_lock:.4f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.1f}")
    print(f"tank_v = {at_lock['tank_v']:.4f}")
    print(f"kick_vtune_v = {at_lock['vtune']:.4f}")
    print(f"kick_f_ghz = {at_lock['f_hz'] / 1e9:.5f}")
    print(f"kick_phase_ps = {at_lock['phase_ps']:.2f}")
    print(f"detector_zero_ps = {at_lock['zero_ps']:.3f}")
    print(f"pump_fc_per_ps = {at_lock['slope_fc_per_ps']:.3f}")
    print(f"zero_charge_fc = {at_lock['zero_charge_fc']:.3f}")
    print(f"vco_minutes = {vco_minutes:.1f}")

    # loop in lock: one cycle from the transistor tank's zero, then the run from the
    # behavioural loop's own zero, on that cycle's charge and the pump's slope
    t_ref0 = 0.25 / F_REF + 0.5 * ipdeck.T_EDGE / 0.8 + lag
    first, _, first_minutes = loop_run(corner, fit, v_lock, at_lock["tank_v"], t_ref0, at_lock["zero_ps"],
                                       run_dir / "loop_start", 0, 2)
    first = lock.cycle_figures(first, lock.RUN1_PROBES)
    zero = float(first["timing_err_ps"][0] - first["charge_fc"][0] / at_lock["slope_fc_per_ps"])
    data, _, loop_minutes = loop_run(corner, fit, v_lock, at_lock["tank_v"], t_ref0, zero,
                                     run_dir / "loop", a.settle, a.periods)
    cycles = lock.cycle_figures(data, lock.RUN1_PROBES)
    t_end = t_ref0 + (a.settle + a.periods) / F_REF
    judged = cycles["t_ref"] >= t_end - a.periods / F_REF - 1e-12
    err = cycles["timing_err_ps"][judged]
    print(f"loop_zero_ps = {zero:.3f}")
    if cycles["slips"] or err.size < a.periods - 1 or np.max(np.abs(err - zero)) > LOCK_SPAN:
        print(f"spur: the loop is not in lock over the transform (slips {cycles['slips']}, "
              f"errors {np.round(err, 2).tolist()} ps)", file=sys.stderr)
        return 1
    t = data["time"]
    ripple = ripple_harmonics(t, data[lock.RUN1_PROBES["vtune"]], F_REF, t_end, a.periods)
    print(f"lock_err_ps = {np.mean(err):.3f}")
    print(f"lock_charge_fc = {np.mean(cycles['charge_fc'][judged]):.3f}")
    print(f"loop_minutes = {first_minutes + loop_minutes:.1f}")

    # each harmonic: ripple as FM, the larger core's kick as PM, added in amplitude
    total = []
    for n in range(1, HARMONICS + 1):
        fm = fm_spur_dbc(kvco, ripple[n - 1], n, F_REF)
        kick = max(at_lock["kick_a_s"][n - 1], at_lock["kick_b_s"][n - 1])
        pm = pm_spur_dbc(kick, at_lock["f_hz"])
        total.append(add_dbc(fm, pm))
        print(f"ripple_uv_{n} = {ripple[n - 1] * 1e6:.2f}")
        print(f"ripple_dbc_{n} = {fm:.2f}")
        print(f"kick_a_fs_{n} = {at_lock['kick_a_s'][n - 1] * 1e15:.2f}")
        print(f"kick_b_fs_{n} = {at_lock['kick_b_s'][n - 1] * 1e15:.2f}")
        print(f"kick_dbc_{n} = {pm:.2f}")
        print(f"spur_dbc_{n} = {total[-1]:.2f}")
    k, worst = largest(total)
    print(f"ref_harmonic = {k + 1}")
    print(f"ref_dbc_out = {worst - 20 * math.log10(2):.2f}")
    print(f"minutes = {(time.time() - start) / 60:.1f}")
    print("spur figures are estimates: vtune ripple as narrow-band FM with the fitted Kvco, "
          "the sampler's kick as the tank's own timing modulation; ref_dbc at the 8 GHz tank")
    print(f"ref_dbc = {worst:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
