#-------------------------------------------------------------------------------
# wake.py   hold path through a wake from standby
#-------------------------------------------------------------------------------
import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "model"))

import fits      # noqa: E402
import measure   # noqa: E402
import spicerun  # noqa: E402

#---- timing -------------------------------------------------------------------
F_REF      = 250e6
T_REF      = 1 / F_REF
T_CTRL     = 4 * T_REF          # clk_ctrl
F_VCO      = 32 * F_REF
WAKE_TIME  = 8                  # register default, clk_ctrl cycles
PUMP_LEAD  = 8
T_REF0     = 0.2e-9             # first ref_in edge
T_EDGE     = 100e-12            # ref_in 0-100 %
T_LOGIC    = 0.3e-9             # logic edge after the falling ref_in edge's middle
T_RAMP     = 100e-12            # logic edges
STANDBY    = 12                 # reference cycles of standby before the wake
T_READ     = 40e-9              # step read this long after hold falls: five R C2 (~8 ns), C2 shared with C1
T_BEFORE   = 2e-9               # held values read this long before the wake
TEMP       = 125
SMALL      = 0.1                # differential swing of the phase runs, V

# Held vtune and sampled phase of each push. The swing's positive peak makes hp > hn, so
# the pump sinks from the top of the window, and the negative peak sources from its bottom.
PUSHES = {"down": (0.9, math.pi / 2), "up": (0.3, -math.pi / 2)}

LEAVES = ["bias", "refbuf", "sspd", "sspd_pump", "dz_pump", "lpf"]
PUMP_PINS = {"hp": "hp", "hn": "hn", "pulse": "pulse", "en": "en_pump", "hold": "hold",
             "out": "pout", "ib": "ib_pump", "vdd": "vdd", "vss": "0"}

# 1 - (1 + x) exp(-x) = 0.9, two equal poles
X90 = 3.889720


#---- schedule and the oscillator's start ---------------------------------------

def schedule(t_wake, wake_time=WAKE_TIME, lead=PUMP_LEAD, period=T_CTRL):
    """The logic's edges at a wake. Its timer is loaded with N and acted on at the
    clk_ctrl edge after it reaches zero, so each wait lasts N + 1 cycles."""
    for name, n in (("wake_time", wake_time), ("lead", lead)):
        if isinstance(n, bool) or int(n) != n or n < 0:
            raise ValueError(f"schedule: {name} must be a whole number of cycles, not {n!r}")
    if not (math.isfinite(t_wake) and period > 0):
        raise ValueError("schedule: the wake time and period must be finite and positive")
    t_pump = t_wake + (int(wake_time) + 1) * period
    return {"wake": t_wake, "pump": t_pump, "hold": t_pump + (int(lead) + 1) * period}


def start_source(fit):
    """The restarting oscillator of a start fit: final differential swing amp (V), the
    poles' time constant tau_amp (s) that reaches 90 % at start_amp_ns, the first
    frequency offset df (Hz) and the time constant tau_freq (s) that brings it to 1 MHz
    at start_freq_ns. An offset within 1 MHz is taken as none."""
    need = ("start_amp_ns", "start_df_mhz", "start_final_amp_v", "start_freq_ns")
    missing = [k for k in need if k not in fit]
    if missing:
        raise ValueError(f"start fit: missing {', '.join(missing)}")
    for k in need:
        v = fit[k]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ValueError(f"start fit: {k} = {v!r} is not a finite number")
    for k in ("start_amp_ns", "start_final_amp_v", "start_freq_ns"):
        if fit[k] <= 0:
            raise ValueError(f"start fit: {k} = {fit[k]} must be positive")
    df = fit["start_df_mhz"] * 1e6
    t_freq = fit["start_freq_ns"] * 1e-9
    if abs(df) <= 1e6:
        df = 0.0
        tau_freq = t_freq
    else:
        tau_freq = t_freq / math.log(abs(df) / 1e6)
    return {"amp": float(fit["start_final_amp_v"]), "tau_amp": fit["start_amp_ns"] * 1e-9 / X90,
            "df": df, "tau_freq": tau_freq}


def swing(t, source, t_wake):
    """Differential swing amplitude of the deck's oscillator at t (V)."""
    x = np.maximum(np.asarray(t, float) - t_wake, 0.0) / source["tau_amp"]
    return source["amp"] * (1 - (1 + x) * np.exp(-x))


def offset(t, source, t_wake):
    """Frequency offset of the deck's oscillator at t (Hz)."""
    x = np.maximum(np.asarray(t, float) - t_wake, 0.0) / source["tau_freq"]
    return source["df"] * np.exp(-x)


#---- measurements ---------------------------------------------------------------

def _series(t, v):
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.ndim != 1 or t.size < 2 or v.shape != t.shape:
        raise ValueError("a record needs a time axis of two or more points and a vector of its length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("a record holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise ValueError("the time axis does not strictly increase")
    return t, v


def _inside(t, *times):
    for x in times:
        if not (math.isfinite(x) and t[0] <= x <= t[-1]):
            raise ValueError(f"time {x:g} s lies outside the record ({t[0]:g} to {t[-1]:g} s)")


def value_at(t, v, at):
    """v at time at, interpolated linearly; at must lie inside the record."""
    t, v = _series(t, v)
    _inside(t, at)
    return float(np.interp(at, t, v))


def excursion(t, v, ref, t0, t1):
    """The largest departure of v from ref over [t0, t1], with its sign; the window's
    ends are interpolated."""
    t, v = _series(t, v)
    _inside(t, t0, t1)
    if not t1 > t0:
        raise ValueError("excursion: the window must end after it starts")
    sel = (t > t0) & (t < t1)
    w = np.concatenate(([np.interp(t0, t, v)], v[sel], [np.interp(t1, t, v)])) - ref
    return float(w[int(np.argmax(np.abs(w)))])


def charge(t, i, t0, t1):
    """Integral of i over [t0, t1] by the trapezoidal rule, the ends interpolated (C)."""
    t, i = _series(t, i)
    _inside(t, t0, t1)
    if not t1 > t0:
        raise ValueError("charge: the window must end after it starts")
    sel = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[sel], [t1]))
    ii = np.concatenate(([np.interp(t0, t, i)], i[sel], [np.interp(t1, t, i)]))
    return float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt)))


def wake_figures(data, times, t_det):
    """Figures of one wake record (mV, fC): the steps of c1 and vtune T_READ after hold
    falls against their values T_BEFORE before the wake, the largest excursions of mid
    and in from theirs between en_pump's rise and hold's fall, c1's change over that
    interval, the pump's charge over it and over the read, and the detector's held
    output hp - hn at t_det."""
    need = ["time", "v(xl.c1)", "v(xl.mid)", "v(in)", "v(vtune)", "i(vpm)", "v(hp)", "v(hn)"]
    missing = [k for k in need if k not in data]
    if missing:
        raise ValueError(f"wake record: missing {', '.join(missing)}")
    t = data["time"]
    t_held = times["wake"] - T_BEFORE
    t_read = times["hold"] + T_READ
    held = {k: value_at(t, data[k], t_held) for k in need[1:5]}
    out = {}
    for name, key in (("c1", "v(xl.c1)"), ("vtune", "v(vtune)")):
        out[f"{name}_step_mv"] = (value_at(t, data[key], t_read) - held[key]) * 1e3
    for name, key in (("mid", "v(xl.mid)"), ("in", "v(in)")):
        out[f"{name}_excursion_mv"] = excursion(t, data[key], held[key], times["pump"], times["hold"]) * 1e3
    out["c1_lead_mv"] = (value_at(t, data["v(xl.c1)"], times["hold"])
                         - value_at(t, data["v(xl.c1)"], times["pump"])) * 1e3
    out["q_lead_fc"] = charge(t, data["i(vpm)"], times["pump"], times["hold"]) * 1e15
    out["q_read_fc"] = charge(t, data["i(vpm)"], times["hold"], t_read) * 1e15
    out["det_mv"] = (value_at(t, data["v(hp)"], t_det) - value_at(t, data["v(hn)"], t_det)) * 1e3
    out["v_held"] = held["v(vtune)"]
    return out


def read_record(path):
    """measure.read_wrdata of a wake record, less each row that repeats the time of the
    row before it: ngspice writes one when it steps below the file's resolution at a
    breakpoint. A time that falls still fails."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise ValueError(f"{path}: cannot be read ({exc.strerror or exc})") from exc
    kept, last = [], None
    for line in lines:
        fields = line.split()
        try:
            t = float(fields[0]) if fields else None
        except ValueError:
            t = None
        if t is not None and t == last:
            continue
        if t is not None:
            last = t
        kept.append(line)
    clean = path.with_name(path.stem + "_rows.txt")
    clean.write_text("\n".join(kept) + "\n")
    return measure.read_wrdata(clean)


#---- decks --------------------------------------------------------------------

def corner_header(corner, temp):
    settings = dict(spicerun.corners()[corner])
    settings["temp"] = temp
    return spicerun.settings_header(f"{corner} at {temp:g} C", settings)


def pump_nodes(pump_text):
    """The pump's instance nodes, in the order of its .subckt line's pins."""
    m = re.search(r"^\.subckt\s+sspd_pump\s+([^\n]*)$", pump_text, re.M | re.I)
    if not m:
        raise ValueError("pump netlist: no .subckt sspd_pump line")
    pins = m.group(1).split()
    unknown = [p for p in pins if p not in PUMP_PINS]
    if unknown or not pins:
        raise ValueError(f"pump netlist: pins not in the bench: {', '.join(unknown) or 'none'}")
    return " ".join(PUMP_PINS[p] for p in pins)


def render(name, header, cells, values, run_dir):
    """A deck of the bench with its fields filled, the header after its title."""
    text = (HERE / f"{name}.sp").read_text()
    text = spicerun.render(text, run_dir, {k: (v if isinstance(v, str) else repr(float(v)))
                                           for k, v in values.items()})
    title, _, body = text.partition("\n")
    left = set(re.findall(r"\{([A-Za-z_][A-Za-z0-9_]*)\}", body)) - {"vdd"}
    if left:
        raise ValueError(f"{name}.sp: fields not filled: {', '.join(sorted(left))}")
    return "\n".join([title, header, cells, body])


def reference_values():
    return {"t_ref": T_REF0, "t_edge": T_EDGE, "t_high": T_REF / 2 - T_EDGE, "t_period": T_REF}


def ref_rise(k):
    """Middle of the k-th rising ref_in edge."""
    return T_REF0 + k * T_REF + T_EDGE / 2


#---- runs ---------------------------------------------------------------------

def start_fit(corner, temp, run_dir, header):
    """fits.fit_bias and fits.fit_start at this corner and temperature."""
    path = Path(run_dir) / "header.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(header)
    before = os.environ.get("SIGNOFF_HEADER")
    os.environ["SIGNOFF_HEADER"] = str(path)
    try:
        legs = fits.fit_bias(corner, run_dir)
        return fits.fit_start(corner, run_dir, legs["flat_leg_ua"])
    finally:
        if before is None:
            del os.environ["SIGNOFF_HEADER"]
        else:
            os.environ["SIGNOFF_HEADER"] = before


def sampling(header, run_dir):
    """Phase of the tank's swing (rad, 0 to 2 pi) at which the detector samples, for
    swings a sin(2 pi f_vco t + phase) with t from the start of the reference."""
    k = 3
    values = {**reference_values(), "f_vco": F_VCO, "half": SMALL / 2, "minus_half": -SMALL / 2,
              "t_stop": ref_rise(k) + 1.5e-9, "t_read": ref_rise(k) + 1e-9}
    text = render("wake_phase", header, "", values, run_dir)
    figs, _ = spicerun.run(text, run_dir, name="wake_phase")
    for key in ("h0_mv", "h90_mv"):
        if key not in figs:
            raise RuntimeError(f"wake_phase: the deck printed no {key}")
    return sampled_phase(figs["h0_mv"], figs["h90_mv"])


def sampled_phase(h0, h90, floor=1.0):
    """The swing's phase at the sampling instant from the held outputs at phase 0 and
    90 degrees, h0 = g sin(psi) and h90 = g cos(psi) with g > 0 (mV)."""
    if not (math.isfinite(h0) and math.isfinite(h90)):
        raise ValueError("sampled_phase: the held outputs must be finite")
    if math.hypot(h0, h90) < floor:
        raise ValueError(f"sampled_phase: held outputs of {h0:g} and {h90:g} mV carry no phase")
    return math.atan2(h0, h90) % (2 * math.pi)


def wake_run(push, header, cells, nodes, source, psi, run_dir):
    v_hold, theta = PUSHES[push]
    t_wake = ref_rise(STANDBY) + T_REF / 2 + T_LOGIC
    times = schedule(t_wake)
    # the last sampling instant before hold falls: the swing is at theta there
    k = int(math.floor((times["hold"] - ref_rise(0)) / T_REF))
    n = math.floor((ref_rise(k) + T_REF / 8) * F_VCO - psi / (2 * math.pi))
    t_sample = (n + psi / (2 * math.pi)) / F_VCO
    values = {**reference_values(), **source, "v_hold": v_hold, "theta": theta,
              "f_vco": F_VCO, "t_sample": t_sample, "pump_nodes": nodes,
              "t_wake": times["wake"], "t_wake_end": times["wake"] + T_RAMP,
              "t_pump": times["pump"], "t_pump_end": times["pump"] + T_RAMP,
              "t_hold": times["hold"], "t_hold_end": times["hold"] + T_RAMP,
              "t_stop": times["hold"] + T_READ + 1e-9}
    text = render("wake", header, cells, values, run_dir)
    spicerun.run(text, run_dir, name="wake")
    data = read_record(Path(run_dir) / "wake.txt")
    return wake_figures(data, times, ref_rise(k) + 1e-9)


def main(argv=None):
    ap = argparse.ArgumentParser(description="Hold path through a wake from standby, at one corner and 125 C.")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--dir", required=True)
    ap.add_argument("--temp", type=float, default=TEMP)
    ap.add_argument("--push", default="down,up", help="down, up or both, comma-separated")
    ap.add_argument("--pump", help="another sspd_pump netlist, for a comparison run")
    ap.add_argument("--start", help="start.json of an earlier run at this corner and temperature")
    ap.add_argument("--jobs", type=int, default=1, choices=(1, 2))
    a = ap.parse_args(argv)
    pushes = [p.strip() for p in a.push.split(",") if p.strip()]
    if not pushes or any(p not in PUSHES for p in pushes):
        ap.error(f"--push: each of {', '.join(PUSHES)}")
    run_dir = Path(a.dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    header = corner_header(a.corner, a.temp)

    # the oscillator's start at this corner
    if a.start:
        saved = json.loads(Path(a.start).read_text())
        if saved.get("corner") != a.corner or saved.get("temp") != a.temp:
            raise SystemExit(f"{a.start}: a start fit of {saved.get('corner')} at {saved.get('temp')} C")
        fit = saved["fit"]
    else:
        fit = start_fit(a.corner, a.temp, run_dir / "fits", header)
    (run_dir / "start.json").write_text(json.dumps({"corner": a.corner, "temp": a.temp, "fit": fit}, indent=1))
    source = start_source(fit)

    # cells, with the pump given
    pump_text = Path(a.pump).read_text() if a.pump else (ROOT / "ip" / "sspd_pump.sp").read_text()
    cells = spicerun.cells_text([b for b in LEAVES if b != "sspd_pump"]) + "\n" + pump_text
    nodes = pump_nodes(pump_text)

    psi = sampling(header, run_dir / "phase")
    with ThreadPoolExecutor(max_workers=a.jobs) as pool:
        jobs = {p: pool.submit(wake_run, p, header, cells, nodes, source, psi, run_dir / p) for p in pushes}
        results = {p: job.result() for p, job in jobs.items()}

    for k in ("start_amp_ns", "start_df_mhz", "start_final_amp_v", "start_freq_ns"):
        print(f"{k} = {fit[k]:.6g}")
    print(f"sample_phase_deg = {math.degrees(psi):.6g}")
    for p in pushes:
        for k, v in results[p].items():
            print(f"{p}_{k} = {v:.6g}")


if __name__ == "__main__":
    sys.exit(main())
