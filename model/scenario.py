#-------------------------------------------------------------------------------
# scenario.py   runs the phase-domain loop deck for one scenario
#-------------------------------------------------------------------------------
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
DECK = HERE / "loop_model.sp"
VA = HERE / "vco_phase.va"
LOGIC = HERE / "ctrl_cosim.sv"

N = 32
F_REF = 250e6
FSCALE = 1e8                 # V(fr) in units of 100 MHz, as the oscillator reads it
FLL_POINTS = 8               # charge table points of each side of the helper pump
TANK_POLY = 6                # degree of the tank's polynomial in vtune

#---- logic ports ---------------------------------------------------------------
DIN = ["wdt7", "wdt6", "wdt5", "wdt4", "wdt3", "wdt2", "wdt1", "wdt0", "adr3", "adr2", "adr1", "adr0",
       "we", "stby", "win_hi", "win_lo", "d64d", "rst_n", "clk_ctrl"]
DOUT = ["st3", "st2", "st1", "st0", "rd7", "rd6", "rd5", "rd4", "rd3", "rd2", "rd1", "rd0",
        "ref_lostd", "cal_faild", "lockd", "rst_divd", "preset1d", "preset0d", "holdd",
        "en_clkd", "en_lpfd", "en_divd", "en_flld", "en_pumpd", "en_sspdd", "en_vcod",
        "en_refd", "b4d", "b3d", "b2d", "b1d", "b0d"]
ENABLES = ["en_ref", "en_vco", "en_sspd", "en_pump", "en_fll", "en_div", "en_lpf", "en_clk"]
LEVELS = ENABLES + ["hold", "preset0", "preset1", "rst_div", "lock", "cal_fail", "ref_lost"]
RECORDED = [n for n in DOUT if not n.startswith("rd")] + ["clk_ctrl", "d64d", "win_lo", "win_hi"]

SCENARIO_KEYS = {"f_ref_hz", "ref_off", "vco_stop", "div_stop", "standby", "div_phase_at_wake",
                 "osc_phase_at_wake", "reset", "registers", "t_stop_s", "start_locked", "t_max_s",
                 "stop_after_lock_s"}


#---- model parameters from the fits --------------------------------------------

FOLLOWER_KEYS = ("hold_source_ua", "hold_sink_ua", "hold_rout_kohm", "hold_low_v", "hold_high_v")


def model_parameters(p, n=N, f_ref=F_REF, standby=False):
    """The deck's parameters from the fitted block parameters of one corner. A run
    without standby never holds, so without standby and with none of the follower's
    fitted keys the follower is ideal (2 kOhm, no current limit, the whole supply)."""
    if not standby and not any(k in p for k in FOLLOWER_KEYS):
        p = dict(p, hold_source_ua=1e3, hold_sink_ua=1e3, hold_rout_kohm=2.0, hold_low_v=0.0,
                 hold_high_v=p.get("vdd_v", 0.0))
    need = ["vco_vmid_v", "vco_vhalf_v", "vco_amp_v", "det_gain_mv_per_ps", "det_sat_v",
            "det_zero_ps", "pump_gmtau_fc_per_v", "pump_resid_fc", "pulse_delay_ps",
            "pulse_width_ps", "lpf_r_ohm", "lpf_c1_pf", "lpf_c2_pf", "lpf_th_lo_v",
            "lpf_th_hi_v", "lpf_tap01_v", "lpf_tap10_v", "lpf_tap11_v", "lpf_rtap01_ohm",
            "lpf_rtap10_ohm", "lpf_rtap11_ohm", "hold_droop_mv", "hold_offset_mv",
            *FOLLOWER_KEYS,
            "fll_cu1_per_v", "fll_cu2_per_v2", "fll_cd1_per_v", "fll_cd2_per_v2",
            "start_amp_ns", "start_df_mhz", "vdd_v"]
    need += [f"vco_q{i}_per_ghz2" for i in range(TANK_POLY + 1)]
    need += ["vco_qb1_per_ghz2", "vco_qb2_per_ghz2", "vco_qbx_per_ghz2"]
    need += [f"fll_{side}{k}_{u}" for side in ("up", "dn") for k in range(1, FLL_POINTS + 1) for u in ("ps", "fc")]
    missing = [k for k in need if k not in p]
    if missing:
        raise ValueError(f"fitted parameters missing: {', '.join(missing)}")
    for k in need:
        v = p[k]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ValueError(f"fitted parameter {k} = {v!r} is not a finite number")
    for k in ("vco_amp_v", "det_sat_v", "pulse_width_ps", "lpf_r_ohm", "lpf_c1_pf", "lpf_c2_pf",
              "pump_gmtau_fc_per_v", "start_amp_ns", "vco_vhalf_v", "hold_source_ua", "hold_sink_ua",
              "hold_rout_kohm"):
        if p[k] <= 0:
            raise ValueError(f"fitted parameter {k} = {p[k]} must be positive")
    if not p["hold_low_v"] < p["hold_high_v"]:
        raise ValueError("the follower's output range must rise from hold_low_v to hold_high_v")
    if p["det_gain_mv_per_ps"] >= 0:
        raise ValueError("the detector gain must be negative (a late oscillator lowers hp - hn)")
    f0 = n * f_ref
    width = p["pulse_width_ps"] * 1e-12
    out = {
        "n": n, "vdd": p["vdd_v"],
        "vmid": p["vco_vmid_v"], "vhalf": p["vco_vhalf_v"],
        **{f"q{i}": p[f"vco_q{i}_per_ghz2"] for i in range(TANK_POLY + 1)},
        "qb1": p["vco_qb1_per_ghz2"], "qb2": p["vco_qb2_per_ghz2"], "qbx": p["vco_qbx_per_ghz2"],
        "amp_v": p["vco_amp_v"],
        # two equal poles reach 90 % after 3.89 tau
        "tau_a": p["start_amp_ns"] * 1e-9 / 3.89,
        "df_start": p["start_df_mhz"] * 1e6,
        "pulse_delay": p["pulse_delay_ps"] * 1e-12, "pulse_width": width,
        "det_vs": p["det_sat_v"],
        "det_k": -p["det_gain_mv_per_ps"] * 1e9 / (2 * math.pi * f0),
        "det_ph0": -p["det_zero_ps"] * 1e-12 * f0,
        "gm_s": p["pump_gmtau_fc_per_v"] * 1e-15 / width,
        "i_resid": p["pump_resid_fc"] * 1e-15 / width,
        "r": p["lpf_r_ohm"], "c1": p["lpf_c1_pf"] * 1e-12, "c2": p["lpf_c2_pf"] * 1e-12,
        "th_lo": p["lpf_th_lo_v"], "th_hi": p["lpf_th_hi_v"],
        "tap01": p["lpf_tap01_v"], "tap10": p["lpf_tap10_v"], "tap11": p["lpf_tap11_v"],
        "rtap01": p["lpf_rtap01_ohm"], "rtap10": p["lpf_rtap10_ohm"], "rtap11": p["lpf_rtap11_ohm"],
        "hold_offset": p["hold_offset_mv"] * 1e-3, "r_fol": p["hold_rout_kohm"] * 1e3,
        "fol_source": p["hold_source_ua"] * 1e-6, "fol_sink": p["hold_sink_ua"] * 1e-6,
        "fol_low": p["hold_low_v"], "fol_high": p["hold_high_v"],
        "droop_rate": p["hold_droop_mv"] * 1e-3 / 100e-6,
        "cu1": p["fll_cu1_per_v"], "cu2": p["fll_cu2_per_v2"],
        "cd1": p["fll_cd1_per_v"], "cd2": p["fll_cd2_per_v2"],
        **fll_segments(p),
        "pfd_reset": 100e-12,
        "g_track": 1e-12 / 20e-12,
    }
    if not 0 < out["det_k"]:
        raise ValueError("detector gain gives no slope")
    return out


def fll_segments(p):
    """Delays and changes of slope of the helper pump's windows: the charge table of
    each side, a piecewise-linear charge against skew continued with its last slope."""
    out = {}
    n = FLL_POINTS
    for side, key in (("u", "up"), ("d", "dn")):
        s = [p[f"fll_{key}{k}_ps"] * 1e-12 for k in range(1, n + 1)]
        q = [p[f"fll_{key}{k}_fc"] * 1e-15 for k in range(1, n + 1)]
        if any(b <= a for a, b in zip(s, s[1:])) or s[0] <= 0:
            raise ValueError(f"the {key} pump's table skews must rise from above zero")
        slopes = [(q[k + 1] - q[k]) / (s[k + 1] - s[k]) for k in range(n - 1)]
        prev = 0.0
        for k in range(n):
            out[f"s{side}{k + 1}"] = s[k]
            out[f"m{side}{k + 1}"] = (slopes[k] - prev) if k < n - 1 else 0.0
            prev = slopes[k] if k < n - 1 else prev
    return out


def oscillator_hz(p, band, vtune):
    """The fitted frequency f(band, vtune), as the oscillator model computes it."""
    x = np.clip((np.asarray(vtune, float) - p["vco_vmid_v"]) / p["vco_vhalf_v"], -1.15, 1.15)
    q = sum(p[f"vco_q{i}_per_ghz2"] * x ** i for i in range(TANK_POLY + 1))
    q = q + band * (p["vco_qb1_per_ghz2"] + band * p["vco_qb2_per_ghz2"]) + p["vco_qbx_per_ghz2"] * band * x
    if np.any(q <= 0):
        raise ValueError("the fitted tank gives no frequency here")
    return 1e9 / np.sqrt(q)


#---- reference timing ----------------------------------------------------------

def reference_steps(scenario):
    """[(t_s, f_ref_hz)] from the scenario's f_ref_hz, a number or a list of steps."""
    f = scenario.get("f_ref_hz", F_REF)
    steps = [(0.0, float(f))] if isinstance(f, (int, float)) else [(float(t), float(v)) for t, v in f]
    if not steps or steps[0][0] != 0.0:
        raise ValueError("f_ref_hz steps must start at t = 0")
    for (t0, _), (t1, _) in zip(steps, steps[1:]):
        if not t1 > t0:
            raise ValueError("f_ref_hz steps must be in increasing time")
    for _, v in steps:
        if not 200e6 < v < 300e6:
            raise ValueError(f"reference frequency {v:g} Hz is outside 200-300 MHz")
    return steps


START_PHASE = 0.37           # oscillator phase of a cold start, in cycles
THETA0 = -0.5                # reference phase at t = 0: the first rising edge comes half
                             # a cycle in, after the sampler has tracked


def phase_segments(steps):
    """[(t_i, f_i, theta_i)]: the reference phase is theta_i + f_i (t - t_i) from t_i on."""
    out, theta = [], THETA0
    for k, (t, f) in enumerate(steps):
        if k:
            t0, f0, th0 = out[-1]
            theta = th0 + f0 * (t - t0)
        out.append((t, f, theta))
    return out


def rising_edges(steps, t_stop, off=()):
    """Times of the reference's rising edges (integer phase) up to t_stop, less those
    inside the intervals of off."""
    times, _ = phase_crossings(steps, t_stop, 0.0, 1.0)
    for a, b in off:
        times = times[(times < a) | (times > b)]
    return times


def phase_crossings(steps, t_stop, offset, spacing):
    """Times at which the reference phase crosses offset + spacing*j, with j."""
    seg = phase_segments(steps)
    times, index = [], []
    for k, (t0, f, th0) in enumerate(seg):
        t1 = seg[k + 1][0] if k + 1 < len(seg) else t_stop
        j = math.ceil((th0 - offset) / spacing - 1e-12)
        while True:
            t = t0 + (offset + spacing * j - th0) / f
            if t >= t1 or t > t_stop:
                break
            times.append(t)
            index.append(j)
            j += 1
    return np.array(times), np.array(index, int)


def clock_edges(steps, t_stop, off=()):
    """Rising and falling edges of clk_ctrl: high from phase 0.5 + 4m to 2.5 + 4m, as
    the oscillator model draws it, and low while the reference is off."""
    times, j = phase_crossings(steps, t_stop, 0.5, 2.0)
    keep = np.ones(times.size, bool)
    for a, b in off:
        keep &= (times < a) | (times > b)
    return times[keep & (j % 2 == 0)], times[keep & (j % 2 == 1)]


#---- waveforms of the scenario -------------------------------------------------

def _num(x):
    return repr(float(x))


def wake_values(value, wakes, name):
    """One finite value a standby interval: a number serves every wake, a list gives
    each its own and must have exactly one entry a wake."""
    if isinstance(value, (list, tuple, np.ndarray)):
        values = [float(v) for v in value]
        if len(values) != wakes or not values:
            raise ValueError(f"{name} has {len(values)} values for {wakes} standby intervals")
    elif isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} = {value!r} is neither a number nor a list")
    else:
        values = [float(value)] * max(wakes, 1)
    if not all(math.isfinite(v) for v in values):
        raise ValueError(f"{name} holds a value that is not finite")
    return values


def pwl(points):
    """A PWL argument from [(t, v)], with steps written as two points a femtosecond apart."""
    out, last = [], None
    for t, v in points:
        if last is not None and t <= last:
            t = last + 1e-15
        out.append(f"{_num(t)} {_num(v)}")
        last = t
    return " ".join(out)


def steps_pwl(level0, changes):
    """PWL of a level that starts at level0 and changes to v at each (t, v)."""
    pts, level = [(0.0, level0)], level0
    for t, v in sorted(changes):
        pts += [(t - 1e-15 if t > 0 else 0.0, level), (t, v)]
        level = v
    return pwl(pts)


def gate_pwl(intervals):
    """1, and 0 inside each (t_off, t_on)."""
    ch = []
    for a, b in intervals:
        if not b > a:
            raise ValueError(f"interval ({a}, {b}) does not end after it starts")
        ch += [(a, 0.0), (b, 1.0)]
    return steps_pwl(1.0, ch)


def stimulus(scenario, steps, t_stop):
    """Lines of the d_source file: rst_n, standby, we, addr[3:0], wdata[7:0]."""
    resets = scenario.get("reset", [(0.0, 100e-9)])
    events = {}

    def put(t, key, v):
        events.setdefault(float(t), {})[key] = v

    state = {"rst_n": 0 if resets and resets[0][0] <= 0 else 1, "stby": 0, "we": 0, "addr": 0, "data": 0}
    for a, b in resets:
        put(a, "rst_n", 0)
        put(b, "rst_n", 1)
    for a, b in scenario.get("standby", []):
        put(a, "stby", 1)
        put(b, "stby", 0)
    rise, fall = clock_edges(steps, t_stop, scenario.get("ref_off", []))
    for t, addr, data in scenario.get("registers", []):
        if not (0 <= addr < 16 and 0 <= data < 256):
            raise ValueError(f"register write ({addr}, {data}) out of range")
        # hold the write from a falling clock edge to the next, so one rising edge takes it
        k = np.searchsorted(fall, t)
        if k + 1 >= fall.size:
            raise ValueError(f"register write at {t:g} s has no clock edge before the end")
        put(fall[k], "we", 1)
        put(fall[k], "addr", addr)
        put(fall[k], "data", data)
        put(fall[k + 1], "we", 0)
    lines = []

    def row(t):
        bits = [state["rst_n"], state["stby"], state["we"]]
        bits += [(state["addr"] >> i) & 1 for i in (3, 2, 1, 0)]
        bits += [(state["data"] >> i) & 1 for i in range(7, -1, -1)]
        return f"{t:.15e} " + " ".join(f"{b}s" for b in bits)

    # d_source queues each row 0.1 ns ahead of its time: rows closer than that to t = 0
    # join the first row
    for t in sorted(events):
        if t < 1e-9:
            state.update(events[t])
    lines.append(row(0.0))
    for t in sorted(events):
        if t >= 1e-9:
            state.update(events[t])
            lines.append(row(t))
    return "\n".join(lines) + "\n"


def _logic_block(scenario, band_hold):
    """The logic instance, or fixed levels for a run that starts locked."""
    if band_hold is None:
        return ("Actl [" + " ".join(DIN) + "]\n+    [" + " ".join(DOUT) + "] ctl\n"
                '.model ctl d_cosim simulation="ivlng" sim_args=["{VVP}"]')
    band = band_hold
    high = {"en_refd", "en_vcod", "en_sspdd", "en_pumpd", "en_divd", "en_lpfd", "en_clkd", "lockd"}
    high |= {f"b{i}d" for i in range(5) if (band >> i) & 1}
    lines = [".model hi d_pullup", ".model lo d_pulldown"]
    for k, name in enumerate(DOUT):
        lines.append(f"Afix{k} {name} {'hi' if name in high else 'lo'}")
    return "\n".join(lines)


def render(params, scenario, run_dir, logic_vvp=None):
    """The deck text and the d_source file for one scenario."""
    unknown = set(scenario) - SCENARIO_KEYS
    if unknown:
        raise ValueError(f"unknown scenario keys: {', '.join(sorted(unknown))}")
    if "t_stop_s" not in scenario:
        raise ValueError("scenario needs t_stop_s")
    t_stop = float(scenario["t_stop_s"])
    if not t_stop > 0:
        raise ValueError("t_stop_s must be positive")
    steps = reference_steps(scenario)
    seg = phase_segments(steps)
    m = model_parameters(params, f_ref=steps[0][1], standby=bool(scenario.get("standby")))
    run_dir = Path(run_dir).resolve()

    # reference frequency and phase offset: theta = th + fr*FSCALE*t on every segment
    fr_ch = [(t, f / FSCALE) for t, f, _ in seg[1:]]
    th_ch = [(t, th - f * t) for t, f, th in seg[1:]]
    sleeps = [(float(a), float(b)) for a, b in scenario.get("standby", [])]
    for k, (a, b) in enumerate(sleeps):
        if not (b > a and (k == 0 or a > sleeps[k - 1][1])):
            raise ValueError("standby intervals must each end after they start, in increasing time")
    div_phases = wake_values(scenario.get("div_phase_at_wake", 0.0), len(sleeps), "div_phase_at_wake")
    osc_given = scenario.get("osc_phase_at_wake", START_PHASE)
    osc_phases = wake_values(osc_given, len(sleeps), "osc_phase_at_wake")
    if not all(0 <= d < 64 for d in div_phases):
        raise ValueError("div_phase_at_wake must lie in 0-64 VCO cycles")
    seed_phase = START_PHASE if isinstance(osc_given, (list, tuple, np.ndarray)) else osc_phases[0]
    cdiv_ch = [(a + 1e-9, d) for (a, _), d in zip(sleeps, div_phases)]
    locked = scenario.get("start_locked")
    f0 = N * steps[0][1]
    if locked:
        for k in ("band", "vtune_v", "err0_ps"):
            if k not in locked:
                raise ValueError(f"start_locked needs {k}")
        band = int(locked["band"])
        if not 0 <= band < 32:
            raise ValueError("start_locked band must be 0-31")
        vt0 = float(locked["vtune_v"])
        # a late oscillator (err0 > 0) lags the detector's zero
        ph_ic = m["det_ph0"] - float(locked["err0_ps"]) * 1e-12 * f0
        amp_ic = m["amp_v"]
    else:
        band, vt0, ph_ic, amp_ic = None, params.get("lpf_tap10_v", 0.6), seed_phase, 0.0
    values = dict(m)
    values.update({
        "fr_pwl": steps_pwl(steps[0][1] / FSCALE, fr_ch),
        "th_pwl": steps_pwl(THETA0, th_ch),
        "rgate_pwl": gate_pwl(scenario.get("ref_off", [])),
        "vgate_pwl": gate_pwl(scenario.get("vco_stop", [])),
        "dstop_pwl": gate_pwl(scenario.get("div_stop", [])),
        "cdiv_pwl": steps_pwl(0.0, cdiv_ch),
        "ph0_pwl": steps_pwl(seed_phase, [(a + 1e-9, o) for (a, _), o in zip(sleeps, osc_phases)]),
        "vtune0": vt0, "ph_ic": ph_ic, "amp_ic": amp_ic,
        "tstep": 1e-9, "tstop": t_stop, "tmax": scenario.get("t_max_s", 4e-9),
        "VCD_NODES": " ".join(n for n in RECORDED if n != "clk_ctrl"),
    })
    after = scenario.get("stop_after_lock_s")
    stop = f"stop when v(lktime) > {float(after) * 1e6!r}" if after else ""
    text = DECK.read_text().replace("{LOGIC}", _logic_block(scenario, band)).replace("{STOP}", stop)
    text = text.replace("{RUN}", str(run_dir)).replace("{OSDI}", str(run_dir / "vco_phase.osdi"))
    if logic_vvp is not None:
        text = text.replace("{VVP}", str(logic_vvp))
    for k, v in values.items():
        text = text.replace("{" + k + "}", v if isinstance(v, str) else _num(v))
    left = re.findall(r"\{[A-Za-z_][A-Za-z0-9_]*\}", text)
    if left:
        raise ValueError(f"deck fields not filled: {', '.join(sorted(set(left)))}")
    return text, stimulus(scenario, steps, t_stop)


#---- building and running ------------------------------------------------------

def build(run_dir, logic_sv=None, need_logic=True):
    """The oscillator's OSDI and the logic's VVP in the run folder."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    osdi = run_dir / "vco_phase.osdi"
    done = subprocess.run(["openvaf", str(VA), "-o", str(osdi)], capture_output=True, text=True)
    if done.returncode != 0 or not osdi.exists():
        raise RuntimeError("openvaf failed on vco_phase.va:\n" + done.stdout + done.stderr)
    if not need_logic:
        return None
    source = Path(logic_sv).resolve() if logic_sv else LOGIC
    if not source.exists():
        raise RuntimeError(f"the logic's co-simulation wrapper {source} is not there")
    rtl = sorted((ROOT / "rtl").glob("*.sv")) if source == LOGIC else []
    vvp = run_dir / "ctl.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(source), *map(str, rtl)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not vvp.exists():
        raise RuntimeError("iverilog failed on the logic:\n" + done.stdout + done.stderr)
    return vvp


def log_failures(log):
    """Lines of an ngspice log that void the run. Icarus under d_cosim only prints that
    it cannot open its program (ngspice lowercases the path in sim_args), and the run
    then goes on with the logic's outputs at rest, so that line fails it too."""
    return [l for l in log.splitlines()
            if re.search(r"\berror\b|failed|singular|timestep too small|aborted|unable to open", l, re.I)
            and not re.search(r"gmin stepping failed|source stepping failed", l, re.I)]


def ngspice(deck_text, run_dir, name="loop_model"):
    """Run one deck in run_dir; a failed run raises, with the lines that say why."""
    run_dir = Path(run_dir)
    deck = run_dir / f"{name}.sp"
    deck.write_text(deck_text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, env=env,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (run_dir / f"{name}.log").write_text(log)
    bad = log_failures(log)
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice run {deck} failed: " + "; ".join(bad[:5]))
    return log


def read_vcd(path, names):
    """{name: (times_s, values)} of one-bit signals of an ngspice eprvcd file."""
    text = Path(path).read_text()
    scale = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "s": 1.0}
    m = re.search(r"\$timescale\s+(\d+)\s*(fs|ps|ns|us|s)\s+\$end", text)
    if not m:
        raise ValueError(f"{path}: no timescale")
    unit = int(m.group(1)) * scale[m.group(2)]
    ids = {}
    for code, name in re.findall(r"\$var\s+\w+\s+\d+\s+(\S+)\s+(\S+)\s+\$end", text):
        ids[code] = name
    missing = [n for n in names if n not in ids.values()]
    if missing:
        raise ValueError(f"{path}: signals missing: {', '.join(missing)}")
    body = text[text.index("$enddefinitions"):]
    hist = {n: ([], []) for n in ids.values()}
    t = 0.0
    for tok in body.split()[2:]:
        if tok[0] == "#":
            t = int(tok[1:]) * unit
        elif tok[0] in "01xXzZ" and tok[1:] in ids:
            v = 1 if tok[0] == "1" else 0
            hist[ids[tok[1:]]][0].append(t)
            hist[ids[tok[1:]]][1].append(v)
    return {n: (np.array(hist[n][0]), np.array(hist[n][1], int)) for n in names}


def sample_levels(hist, t):
    """Each (times, values) change list as a level at the times t (0 before its first)."""
    out = {}
    for name, (tc, vc) in hist.items():
        k = np.searchsorted(tc, t, side="right") - 1
        out[name] = np.where(k >= 0, vc[np.clip(k, 0, None)], 0)
    return out


#---- measurements --------------------------------------------------------------

def edge_errors(t, ph, t_edges, det_ph0, f_vco):
    """Detector phase error at each reference edge (ps, oscillator late > 0): the
    excess phase there, against the detector's zero, wrapped to half a cycle."""
    t, ph, e = (np.asarray(a, float) for a in (t, ph, t_edges))
    if t.size < 2 or ph.shape != t.shape:
        raise ValueError("edge_errors: phase and time must be equal arrays of two or more points")
    if e.size and (e[0] < t[0] or e[-1] > t[-1]):
        raise ValueError("edge_errors: a reference edge lies outside the record")
    if not f_vco > 0:
        raise ValueError("edge_errors: oscillator frequency must be positive")
    x = np.interp(e, t, ph) - det_ph0
    return -(x - np.round(x)) / f_vco * 1e12


def edge_counts(t, ph, t_edges, n=N):
    """Oscillator cycles counted in each reference cycle, windows shifted by half an
    oscillator cycle as in the lock bench: n plus the whole cycles the excess phase gained."""
    t, ph, e = (np.asarray(a, float) for a in (t, ph, t_edges))
    if e.size < 2:
        raise ValueError("edge_counts: fewer than two reference edges")
    x = np.floor(np.interp(e, t, ph) + 0.5)
    return (n + np.diff(x)).astype(int)


def lock_time(t_edges, err_ps, counts, limit_ps=10.0, n=N, hold_cycles=256):
    """First edge from which every later edge has |error| < limit and every later
    cycle the right count; it must hold for at least hold_cycles, else None."""
    e, err, c = (np.asarray(a, float) for a in (t_edges, err_ps, counts))
    if e.size != err.size or c.size != e.size - 1:
        raise ValueError("lock_time: edges, errors and counts do not line up")
    good = np.abs(err[:-1]) < limit_ps
    good &= c == n
    bad = np.flatnonzero(~good)
    first = 0 if bad.size == 0 else bad[-1] + 1
    if good.size - first < hold_cycles:
        return None
    return float(e[first])


#---- the run -------------------------------------------------------------------

def run(params, scenario, run_dir, logic_sv=None):
    """Render and run the phase-domain loop for one scenario; return its time series.

    scenario keys (times in s): t_stop_s; f_ref_hz (a number, or [(t, f)] steps from
    t = 0); ref_off, vco_stop, div_stop, standby, reset ([(t_from, t_to)]; reset
    defaults to the first 100 ns); registers [(t, addr, data)]; div_phase_at_wake
    (oscillator cycles, 0-64) and osc_phase_at_wake (cycles), each a number for every
    wake or a list with one value a standby interval (a number for osc_phase_at_wake
    also sets the phase of a cold start, which is START_PHASE otherwise); start_locked {band,
    vtune_v, err0_ps} for a run without the logic, its outputs fixed in lock;
    stop_after_lock_s, to end the run that long after lock rises; t_max_s.

    Returned: t, vtune, phase_cycles, amp_v, c1_v on the time points; t_edges, err_ps
    (oscillator late > 0, against the detector's zero) and counts (oscillator cycles in
    each reference cycle) at the reference's rising edges; lock, cal_fail, ref_lost,
    hold, preset0, preset1, rst_div, en_*, band, state, win_lo, win_hi as levels on t;
    events, each logic output's (times, values) changes."""
    run_dir = Path(run_dir)
    if run_dir.exists():
        for name in ("wave.txt", "logic.vcd"):
            (run_dir / name).unlink(missing_ok=True)
    locked = bool(scenario.get("start_locked"))
    vvp = build(run_dir, logic_sv, need_logic=not locked)
    text, stim = render(params, scenario, run_dir, vvp)
    (run_dir / "stim.txt").write_text(stim)
    ngspice(text, run_dir)
    wave = _read_wave(run_dir / "wave.txt")
    t = wave["time"]
    hist = read_vcd(run_dir / "logic.vcd", [n for n in RECORDED if n != "clk_ctrl"])
    steps = reference_steps(scenario)
    t_stop = float(scenario["t_stop_s"])
    edges = rising_edges(steps, min(t_stop, t[-1]), scenario.get("ref_off", []))
    m = model_parameters(params, f_ref=steps[0][1], standby=bool(scenario.get("standby")))
    err = edge_errors(t, wave["v(ph)"], edges, m["det_ph0"], N * steps[0][1])
    counts = edge_counts(t, wave["v(ph)"], edges)
    levels = sample_levels(hist, t)
    out = {"t": t, "vtune": wave["v(vtune)"], "phase_cycles": wave["v(ph)"],
           "amp_v": wave["v(amp)"], "c1_v": wave["v(c1)"],
           "t_edges": edges, "err_ps": err, "counts": counts, "events": hist}
    for name in LEVELS:
        out[name] = levels[name + "d"]
    out["band"] = sum(levels[f"b{i}d"] << i for i in range(5))
    out["state"] = sum(levels[f"st{i}"] << i for i in range(4))
    out["win_lo"], out["win_hi"] = levels["win_lo"], levels["win_hi"]
    return out


def _read_wave(path):
    path = Path(path)
    if not path.exists():
        raise RuntimeError(f"{path} was not written")
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names) or names[0] != "time":
        raise ValueError(f"{path}: unexpected columns {names}")
    return {n: data[:, k] for k, n in enumerate(names)}
