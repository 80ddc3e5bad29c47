#-------------------------------------------------------------------------------
# crossings.py   block benches at the crossings of the ranges
#-------------------------------------------------------------------------------
import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "model"))

import fits  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
import vco  # noqa: E402
import vco_start  # noqa: E402

ROOT = HERE.parent

#---- crossings -----------------------------------------------------------------
# X1 and X2 are the slow and fast corners with temperature (and X2's supply) moved to
# the other end, so each keeps its own corner's passives. X3 and X4 set the passives
# against the transistors. X5 is the fast corner at 125 C, where the tank swings most.
CROSSINGS = {
    "X1": {"process": "ss", "vdd": 1.14, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs",
           "params": {"coil_q": 12}},
    "X2": {"process": "ff", "vdd": 1.14, "temp": 125, "res": "bcs", "cap": "bcs", "hbt": "bcs",
           "params": {"coil_q": 10}},
    "X3": {"process": "ss", "vdd": 1.14, "temp": 125, "res": "bcs", "cap": "bcs", "hbt": "bcs",
           "params": {"coil_q": 12}},
    "X4": {"process": "ff", "vdd": 1.26, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs",
           "params": {"coil_q": 10}},
    "X5": {"process": "ff", "vdd": 1.26, "temp": 125, "res": "bcs", "cap": "bcs", "hbt": "bcs",
           "params": {"coil_q": 12}},
}

# The loop runs at X1 and X5 as at-points of the slow and fast corners, because the
# model and lock benches take the supply and the amplitude loop's preset from the
# corner's name.
LOOP_BASE = {"X1": "ss", "X5": "ff"}

#---- bench constants -------------------------------------------------------------
VCO_BANDS = "0,31"           # fmax at the top of band 0, fmin at the bottom of band 31
START_BAND = 11
START_VT = 0.6
START_NS = {"ss": 400, "ff": 300}
T_VCO_HALF_PS = 62.5         # half a VCO period at 8 GHz
T_HOLD_PS = 2000.0           # the sampler holds while ref_s is high, half of 4 ns
F_LOCK = fits.N * fits.F_REF  # the lock bench's 250 MHz reference
MID_VTUNE = fits.VMID
MODEL_OPTIONS = ("--jobs", "1", "--full")   # one simulation at a time, every figure at an at-point

#---- requirements --------------------------------------------------------------
# block, bench, figure, low, high, requirement text; no limits makes a figure information
CHECKS = [
    ("bias", "bias", "ileg_mean_ua",      None,  None,  "10 µA nominal"),
    ("bias", "bias", "ileg_min_ua",       None,  None,  ""),
    ("bias", "bias", "ileg_max_ua",       None,  None,  ""),
    ("bias", "bias", "ileg_spread_pct",   None,  None,  ""),
    ("bias", "bias", "vpin_max_v",        None,  0.8,   "≤ 0.8 V, receiving pin at the highest leg (block)"),
    ("bias", "bias", "start_share",       0.9,   1.1,   "0.9-1.1, started leg over its operating point"),
    ("bias", "bias", "flat_mean_ua",      None,  None,  "10 µA nominal, flat legs"),
    ("bias", "bias", "flat_min_ua",       None,  None,  ""),
    ("bias", "bias", "flat_max_ua",       None,  None,  ""),
    ("bias", "bias", "flat_spread_pct",   None,  None,  ""),
    ("bias", "bias", "flat_start_share",  0.9,   1.1,   "0.9-1.1, started flat leg over its operating point"),
    ("bias", "bias", "p_standby_uw",      None,  None,  "budget ≤ 30 µW at tt"),
    ("refbuf", "sspd", "clk_ctrl_ns",     15.5,  16.5,  "16 ± 0.5 ns, f_ref/4"),
    ("refbuf", "sspd", "clk_ctrl_sb_ns",  15.5,  16.5,  "16 ± 0.5 ns, f_ref/4 in standby"),
    ("refbuf", "sspd", "ref_s_rise_ps",   None,  None,  ""),
    ("refbuf", "sspd", "ref_s_fall_ps",   None,  None,  ""),
    ("refbuf", "sspd", "p_refbuf_mw",     None,  None,  "budget ≤ 0.5 mW at tt"),
    ("refbuf", "sspd", "p_refbuf_sb_uw",  None,  None,  "budget ≤ 25 µW at tt"),
    ("sspd", "sspd", "det_gain_mv_per_ps", None, 0.0,   "negative, a late VCO raises vtune"),
    ("sspd", "sspd", "gm_tau_fc_per_v",   None,  None,  "input to loop_bandwidth"),
    ("sspd", "sspd", "pulse_end_ps",      None,  T_HOLD_PS, "≤ 2000 ps, pulse ends inside the hold"),
    ("sspd", "sspd", "p_sspd_mw",         None,  None,  "budget ≤ 1 mW at tt"),
    ("sspd_pump", "pump", "qv_fc_per_v",  None,  None,  ""),
    ("sspd_pump", "pump", "lin_pct",      None,  None,  ""),
    ("sspd_pump", "pump", "qv_lo_pct",    None,  None,  ""),
    ("sspd_pump", "pump", "qv_hi_pct",    None,  None,  ""),
    ("sspd_pump", "pump", "q_off_fc",     None,  None,  ""),
    ("lpf", "lpf", "pm_deg",              55.0,  None,  "≥ 55°, plan (bench's own Kpd, Kvco)"),
    ("lpf", "lpf", "fc_mhz",              None,  None,  "bench's own Kpd, Kvco"),
    ("lpf", "lpf", "r_kohm",              None,  None,  ""),
    ("lpf", "lpf", "th_lo_v",             None,  None,  ""),
    ("lpf", "lpf", "th_hi_v",             None,  None,  ""),
    ("lpf", "lpf", "window_margin_mv",    0.0,   None,  "≥ 0, window inside the preset span"),
    ("lpf", "lpf", "leak_na",             None,  None,  ""),
    ("lpf", "lpf", "p_on_uw",             None,  None,  ""),
    ("lpf", "hold", "hold_sum_mv",        None,  16.0,  "≤ 16 mV, droop budget with reconnection"),
    ("lpf", "hold", "droop_mv",           None,  None,  ""),
    ("lpf", "hold", "step_mv",            None,  None,  ""),
    ("lpf", "hold", "offset_mv",          None,  None,  ""),
    ("vco", "vco", "fmin_ghz",            None,  7.85,  "≤ 7.85 GHz, vco_range_low"),
    ("vco", "vco", "fmax_ghz",            8.15,  None,  "≥ 8.15 GHz, vco_range_high"),
    ("vco", "vco", "stress_v",            None,  1.65,  "≤ 1.65 V, vco_stress"),
    ("vco", "vco", "amp_min_v",           None,  None,  ""),
    ("vco", "vco", "amp_max_v",           None,  None,  ""),
    ("vco", "vco", "ib_vcoa_ua",          None,  None,  ""),
    ("vco", "vco", "trip_lo_v",           None,  None,  ""),
    ("vco", "vco", "trip_hi_v",           None,  None,  ""),
    ("vco", "start", "started",           1.0,   1.0,   "1, both cores start"),
    ("vco", "start", "start_ns_worst",    None,  400.0, "≤ 400 ns, wake budget"),
    ("vco", "start", "settle_ns_worst",   None,  1000.0, "≤ 1000 ns, within 1 MHz"),
    ("vco", "start", "wake_stress_v",     None,  1.65,  "≤ 1.65 V, vco_stress"),
    ("div64", "vco", "div_margin_ghz",    0.0,   None,  "≥ 0 GHz, divider_range"),
    ("div64", "div_fmax", "count_ok",     1.0,   1.0,   "1 at the VCO's fmax"),
    ("div64", "div_fmin", "count_ok",     1.0,   1.0,   "1 at the VCO's fmin"),
    ("div64", "div_fmax", "p_total_mw",   None,  None,  ""),
    ("pfd", "pfd", "dz_up_ps",            None,  T_VCO_HALF_PS, "≤ 62.5 ps, T_vco/2"),
    ("pfd", "pfd", "dz_dn_ps",            -T_VCO_HALF_PS, None, "≥ -62.5 ps, T_vco/2"),
    ("dz_pump", "pfd", "i_min_ma",        1.0,   None,  "≥ 1 mA at out 0.25 and 0.95 V"),
    ("dz_pump", "pfd", "leak_off_na",     None,  None,  ""),
    ("clock chain", "quad", "err_ps",     -2.0,  2.0,   "±2 ps, quadrature"),
    ("clock chain", "quad", "swing_mv",   100.0, None,  "≥ 100 mV, dividing"),
    ("clock chain", "quad", "slope_mvps", 10.0,  None,  "≥ 10 mV/ps, plan (lane_slope pending)"),
    ("clock chain", "quad", "power_mw",   None,  None,  ""),
    ("standby", "standby", "power_uw",    None,  None,  "≤ 100 µW, row at tt only"),
    ("loop", "model", "cold_lock_us",     None,  50.0,  "≤ 50 µs at 247, 250, 253 MHz, cold_lock"),
    ("loop", "model", "bw_mhz",           3.25,  6.75,  "3.25-6.75 MHz at 247, 250, 253 MHz, loop_bandwidth_temp"),
    ("loop", "model", "pm_deg_247",       55.0,  None,  "≥ 55°, plan"),
    ("loop", "model", "pm_deg_250",       55.0,  None,  "≥ 55°, plan"),
    ("loop", "model", "pm_deg_253",       55.0,  None,  "≥ 55°, plan"),
    ("loop", "model", "relock_us",        None,  2.0,   "≤ 2 µs, relock (row at 125 °C)"),
    ("loop", "model", "preset_band",      None,  None,  "band nearest mid-vtune on the fitted tank"),
    ("loop", "model", "preset_vtune_v",   None,  None,  ""),
    ("loop", "lock", "band",              None,  None,  ""),
    ("loop", "lock", "vtune_lock_v",      None,  None,  ""),
    ("loop", "lock", "err_ps",            None,  10.0,  "≤ 10 ps, lock_phase (settling run)"),
    ("loop", "lock", "slips",             None,  0.0,   "0 in each run, lock_count"),
    ("loop", "lock", "wrong_sign",        None,  0.0,   "0, lock_sign"),
    ("loop", "lock", "agree_pct",         None,  20.0,  "≤ 20 %, model_agreement"),
    ("loop", "lock", "power_mw",          None,  None,  "≤ 50 mW, row at tt only"),
]


#---- measurements --------------------------------------------------------------
def number(value, name):
    """A figure as a finite float; a missing, garbled or non-finite one raises."""
    if value is None:
        raise ValueError(f"{name}: missing")
    if isinstance(value, bool):
        raise ValueError(f"{name}: not a number ({value!r})")
    try:
        x = float(value)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name}: not a number ({value!r})") from exc
    if not math.isfinite(x):
        raise ValueError(f"{name}: not finite ({x!r})")
    return x


def judge(value, low, high):
    """'pass' or 'fail' against [low, high], 'info' with no limit; a bad value fails. A
    list (a figure printed more than once) fails if any of its values fails."""
    if isinstance(value, list):
        verdicts = {judge(v, low, high) for v in value} or {"fail"}
        return "fail" if "fail" in verdicts else verdicts.pop()
    try:
        x = number(value, "figure")
    except ValueError:
        return "fail"
    if low is None and high is None:
        return "info"
    if low is not None and x < low:
        return "fail"
    if high is not None and x > high:
        return "fail"
    return "pass"


def margin(value, low, high):
    """Distance inside the limits (negative outside); the tighter side counts, and of a
    list its least."""
    if isinstance(value, list):
        if not value:
            raise ValueError("margin: no values")
        return min(margin(v, low, high) for v in value)
    x = number(value, "figure")
    sides = [x - low] if low is not None else []
    sides += [high - x] if high is not None else []
    if not sides:
        raise ValueError("margin: no limit")
    return min(sides)


def worst(values, low, high):
    """Key of the value with the least margin; a missing or garbled value is the worst."""
    if not values:
        raise ValueError("worst: no values")
    if low is None and high is None:
        raise ValueError("worst: no limit")
    best_key, best = None, None
    for key, value in values.items():
        try:
            m = margin(value, low, high)
        except ValueError:
            return key
        if best is None or m < best:
            best_key, best = key, m
    return best_key


def derived(bench, figs):
    """Figures that a bench's own figures give, added to a copy of them."""
    out = dict(figs)

    def have(*names):
        return all(n in figs for n in names)

    if bench == "bias" and have("istart_ua", "ileg_mean_ua"):
        out["start_share"] = figs["istart_ua"] / figs["ileg_mean_ua"]
    if bench == "bias" and have("istart_flat_ua", "flat_mean_ua"):
        out["flat_start_share"] = figs["istart_flat_ua"] / figs["flat_mean_ua"]
    if bench == "sspd" and have("pulse_delay_ps", "pulse_width_ps"):
        out["pulse_end_ps"] = figs["pulse_delay_ps"] + figs["pulse_width_ps"]
    if bench == "lpf" and have("th_lo_v", "th_hi_v", "p01_v", "p11_v"):
        out["window_margin_mv"] = 1e3 * min(figs["th_lo_v"] - figs["p01_v"],
                                            figs["p11_v"] - figs["th_hi_v"])
    if bench == "hold" and have("droop_mv", "step_mv"):
        out["hold_sum_mv"] = abs(figs["droop_mv"]) + abs(figs["step_mv"])
    if bench == "pfd" and have("i_up_025_ma", "i_up_095_ma", "i_dn_025_ma", "i_dn_095_ma"):
        out["i_min_ma"] = min(figs["i_up_025_ma"], figs["i_up_095_ma"],
                              figs["i_dn_025_ma"], figs["i_dn_095_ma"])
    if bench == "start":
        for key in ("start_ns", "settle_ns"):
            if have(f"{key}_a", f"{key}_b"):
                out[f"{key}_worst"] = max(figs[f"{key}_a"], figs[f"{key}_b"])
    return out


def on_lines(text, values, token):
    """The deck with every whole token on each named element line replaced by its value."""
    lines = text.splitlines()
    for name, value in values.items():
        hits = [k for k, l in enumerate(lines) if l.split()[:1] and l.split()[0].lower() == name.lower()]
        if len(hits) != 1:
            raise ValueError(f"on_lines: {len(hits)} lines named {name}")
        k = hits[0]
        new, n = re.subn(rf"(?<![\w.]){re.escape(token)}(?![\w.])", value, lines[k])
        if n == 0:
            raise ValueError(f"on_lines: no {token} on line {name}")
        lines[k] = new
    return "\n".join(lines) + "\n"


def with_legs(text, legs):
    """The deck with every 10u on each named source line replaced by that line's current."""
    return on_lines(text, {n: f"{a * 1e6:.4g}u" for n, a in legs.items()}, "10u")


def with_param(text, name, value):
    """The deck with its one .param line of name set to value."""
    pattern = re.compile(rf"^\.param\s+{name}\s*=.*$", re.M | re.I)
    if len(pattern.findall(text)) != 1:
        raise ValueError(f"with_param: need one .param {name}")
    return pattern.sub(f".param {name} = {value}", text)


#---- jobs ----------------------------------------------------------------------
def header_of(cross):
    return spicerun.settings_header(cross, CROSSINGS[cross])


def deck_job(deck, values=None, legs=None, params=None):
    """A plain deck through spicerun's render and run, at the crossing's header; legs
    set its 10 uA source lines, params its .param lines, in amperes."""
    def run(cross, run_dir, done):
        text = (HERE / deck).read_text()
        for name, amps in (params(done) if params else {}).items():
            text = with_param(text, name, f"{amps * 1e6:.4g}u")
        body = spicerun.render(text, run_dir, values(done) if callable(values) else (values or {}))
        if legs:
            body = with_legs(body, legs(done))
        title, _, rest = body.partition("\n")
        figs, _ = spicerun.run(title + "\n" + header_of(cross) + rest, run_dir, name=Path(deck).stem)
        return figs
    return run


class JobFailed(RuntimeError):
    """A failed bench that still printed figures before it stopped."""

    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


def script_job(script, *extra):
    """A bench script that reads its header from SIGNOFF_HEADER."""
    def run(cross, run_dir, done):
        run_dir.mkdir(parents=True, exist_ok=True)
        header = run_dir / "header.sp"
        header.write_text(header_of(cross))
        env = dict(os.environ, SIGNOFF_HEADER=str(header))
        env.pop("SIGNOFF_NETLIST", None)
        proc = subprocess.run([sys.executable, str(HERE / script), "--dir", str(run_dir), *extra],
                              cwd=ROOT, env=env, capture_output=True, text=True)
        (run_dir / "bench.log").write_text(proc.stdout + proc.stderr)
        figs = spicerun.figures(proc.stdout)
        if proc.returncode != 0:
            tail = (proc.stderr or proc.stdout).strip().splitlines()[-1:]
            raise JobFailed(f"{script} exited {proc.returncode}: " + " | ".join(tail), figs)
        return figs
    return run


def start_job(cross, run_dir, done):
    """benches/vco_start.sp at the crossing, its legs at the vco bench's core leg."""
    cells = "\n".join((ROOT / "ip" / f).read_text() for f in ("coil.sp", "vco_core.sp", "vco.sp"))
    pairs = vco.terminal_pairs(vco.mos_terminals(cells, vco.VCO_LINE))
    stop = START_NS[CROSSINGS[cross]["process"]]
    values = {"band": START_BAND, "vt": START_VT, "tstop": f"{stop}n",
              "STRESS": "\n".join(vco.stress_lines(pairs))}
    body = spicerun.render((HERE / "vco_start.sp").read_text(), run_dir, values)
    leg = number(done["vco"].get("ib_vcoa_ua"), "vco ib_vcoa_ua") * 1e-6
    body = re.sub(r"pulse\(0 10u 2n", f"pulse(0 {leg * 1e6:.4g}u 2n", body)
    if body.count(f"pulse(0 {leg * 1e6:.4g}u 2n") != 2:
        raise ValueError("vco_start.sp: the two 10 uA core legs were not found")
    title, _, rest = body.partition("\n")
    _, log = spicerun.run(title + "\n" + header_of(cross) + rest, run_dir, name="vco_start")

    d = measure.read_wrdata(run_dir / "start.txt")
    figs = {}
    started = 1.0
    for core, name in (("a", "vda"), ("b", "vdb")):
        try:
            fig = vco_start.start_figures(d["time"], d[name])
        except ValueError as exc:
            (run_dir / f"core_{core}.err").write_text(str(exc) + "\n")
            started = 0.0
            continue
        figs.update({f"{k}_{core}": v for k, v in fig.items()})
    figs["wake_stress_v"], _ = vco.parse_stress(log, pairs)
    figs["started"] = started
    figs["leg_ua"] = leg * 1e6
    return figs


def legs_from(bias_names=(), vco_names=None, flat_names=()):
    """Source lines fed with the crossing's bias legs: the bias bench's mean beta or flat
    leg, or the vco bench's own leg into that block's receiving diode."""
    def pick(done):
        out = {}
        for names, fig in ((bias_names, "ileg_mean_ua"), (flat_names, "flat_mean_ua")):
            if names:
                mean = number(done["bias"].get(fig), f"bias {fig}") * 1e-6
                out.update({n: mean for n in names})
        for n, fig in (vco_names or {}).items():
            out[n] = number(done["vco"].get(fig), f"vco {fig}") * 1e-6
        return out
    return pick


def div_job(frequency):
    """div_tb.sp at one of the crossing's band ends, driven at the tank's smallest amplitude
    there (the bench's own 0.375 V a side is the amplitude of no crossing)."""
    def run(cross, run_dir, done):
        fin = number(done["vco"].get(frequency), f"vco {frequency}")
        side = number(done["vco"].get("amp_min_v"), "vco amp_min_v") / 2
        body = spicerun.render((HERE / "div_tb.sp").read_text(), run_dir, {"fin_ghz": f"{fin:.4f}"})
        body = on_lines(body, {n: f"{side:.4f}" for n in ("vsp", "vsn", "vsr")}, "0.375")
        body = with_legs(body, {"iib": number(done["vco"].get("ib_div_ua"), "vco ib_div_ua") * 1e-6})
        title, _, rest = body.partition("\n")
        figs, _ = spicerun.run(title + "\n" + header_of(cross) + rest, run_dir, name="div_tb")
        figs.update({"fin_ghz": fin, "side_v": side})
        return figs
    return run


def quad_job(cross, run_dir, done):
    """quad_tb.sp at the crossing: the deck's own oscillator drives the divider and its
    own bias block feeds every leg, on the band that the crossing's coil Q picks."""
    body = spicerun.render((HERE / "quad_tb.sp").read_text(), run_dir, {})
    title, _, rest = body.partition("\n")
    figs, _ = spicerun.run(title + "\n" + header_of(cross) + rest, run_dir, name="quad_tb")
    figs["amp_v"] = number(figs.get("core_b_amp_mv"), "quad core_b_amp_mv") / 1e3
    return figs


#---- loop benches ----------------------------------------------------------------
FIT_LINE = re.compile(r"^#\s*fit\s+([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def figure_lists(text):
    """Every 'name = number' line of a log: a name printed once as its number, a name
    printed more than once as the list of its values in order."""
    out = {}
    for line in text.splitlines():
        m = spicerun.FIGURE.match(line)
        if m:
            out.setdefault(m.group(1), []).append(float(m.group(2)))
    return {k: v[0] if len(v) == 1 else v for k, v in out.items()}


def fitted(text):
    """The model bench's '# fit name = value' lines as the fitted parameters; a garbled
    value raises."""
    out = {}
    for line in text.splitlines():
        m = FIT_LINE.match(line.strip())
        if m:
            out[m.group(1)] = number(m.group(2), m.group(1))
    return out


TANK_KEYS = [f"vco_q{i}_per_ghz2" for i in range(fits.POLY + 1)] + [
    "vco_qb1_per_ghz2", "vco_qb2_per_ghz2", "vco_qbx_per_ghz2"]


def preset_band(p, f_target=F_LOCK, mid=MID_VTUNE):
    """(band, vtune) of the band whose lock point on the fitted tank lies nearest
    mid-vtune, the rule of the lock bench's PRESET table; the lower code on a tie."""
    missing = [k for k in TANK_KEYS if k not in p]
    if missing:
        raise ValueError(f"preset_band: the fit gives no {', '.join(missing)}")
    best = None
    for band in range(32):
        ends = [float(fits.tank_hz(p, band, v)) for v in (0.25, 0.95)]
        if not all(math.isfinite(f) and f > 0 for f in ends):
            raise ValueError(f"preset_band: the fitted tank of band {band} gives {ends} Hz")
        v = fits.lock_vtune(p, band, f_target)
        if v is not None and (best is None or abs(v - mid) < abs(best[1] - mid)):
            best = (band, v)
    if best is None:
        raise ValueError(f"preset_band: no band reaches {f_target / 1e9:.4g} GHz inside the window")
    return best


def bench_cells(bench, config=ROOT / "signoff" / "sumloc.toml"):
    """A bench's cells as signoff gives them in SIGNOFF_NETLIST: extracted cells first,
    then the schematics, in the configuration's order."""
    data = tomllib.loads(Path(config).read_text())
    names = next((b["cell"] for b in data.get("bench", []) if b.get("name") == bench), None)
    if not names:
        raise ValueError(f"bench_cells: {config} has no bench {bench} with cells")
    cells = {c["name"]: c for c in data.get("cell", [])}
    unknown = [n for n in names if n not in cells]
    if unknown:
        raise ValueError(f"bench_cells: no cell {', '.join(unknown)} in {config}")
    drawn = [ROOT / cells[n]["extracted"] for n in names if "extracted" in cells[n]]
    plain = [ROOT / cells[n]["schematic"] for n in names if "extracted" not in cells[n]]
    absent = [str(f) for f in drawn + plain if not f.exists()]
    if absent:
        raise FileNotFoundError(f"bench_cells: {', '.join(absent)} missing (make layout extracted)")
    return "\n".join([f"* The cells of bench {bench}"] + [f.read_text() for f in drawn + plain])


def loop_header(cross):
    """The crossing's header, titled as an at-point of its base corner ('* ss temp=-40
    coil_q=12'), the title that benches/model.py reads."""
    base = LOOP_BASE[cross]
    c, b = CROSSINGS[cross], spicerun.corners()[base]
    for key in ("process", "vdd", "res", "cap", "hbt"):
        if c.get(key) != b.get(key):
            raise ValueError(f"loop_header: {cross} differs from {base} in {key}")
    words = [f"temp={c['temp']:g}"] if c["temp"] != b["temp"] else []
    own = b.get("params", {})
    words += [f"{k}={v:g}" for k, v in c.get("params", {}).items() if own.get(k) != v]
    return spicerun.settings_header(" ".join([base] + words), c)


def loop_environment(cross, run_dir, bench):
    """Header, cells and variables of a loop bench at the crossing, as signoff sets them
    for a command bench at an at-point."""
    run_dir.mkdir(parents=True, exist_ok=True)
    c = CROSSINGS[cross]
    header, cells = run_dir / "header.spice", run_dir / "cells.spice"
    header.write_text(loop_header(cross))
    cells.write_text(bench_cells(bench))
    told = {**{k: v for k, v in c.get("params", {}).items()},
            **{k: c[k] for k in ("process", "vdd", "temp", "res", "cap", "hbt")},
            "corner": LOOP_BASE[cross], "seed": "", "dir": run_dir, "netlist": cells, "header": header}
    return dict(os.environ, OPENBLAS_NUM_THREADS="1",
                **{f"SIGNOFF_{k.upper()}": str(v) for k, v in told.items()})


def loop_run(script, options, cross, run_dir, bench):
    """A loop bench at the crossing; its figures, a figure printed more than once as a list."""
    # ngspice lowers the case of the logic's path in the co-simulation model's sim_args,
    # and Icarus then finds no file and the model runs without its logic.
    folder = str(Path(run_dir).resolve())
    if folder != folder.lower():
        raise ValueError(f"loop_run: {folder} has capitals, which the co-simulation loses")
    env = loop_environment(cross, run_dir, bench)
    proc = subprocess.run([sys.executable, str(HERE / script), *options], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    (run_dir / "bench.log").write_text(proc.stdout + proc.stderr)
    figs = figure_lists(proc.stdout)
    if proc.returncode != 0:
        tail = (proc.stderr or proc.stdout).strip().splitlines()[-1:]
        raise JobFailed(f"{script} exited {proc.returncode}: " + " | ".join(tail), figs)
    return figs, proc.stdout


def model_job(cross, run_dir, done):
    """benches/model.py at the crossing, and the band that the lock bench presets there."""
    figs, log = loop_run("model.py", MODEL_OPTIONS, cross, run_dir, "model")
    band, vtune = preset_band(fitted(log))
    figs.update({"preset_band": float(band), "preset_vtune_v": vtune})
    return figs


def lock_job(cross, run_dir, done):
    """benches/lock.py at the crossing, from the band that the model's fitted tank gives."""
    band = number(done["model"].get("preset_band"), "model preset_band")
    figs, _ = loop_run("lock.py", ("--band", f"{band:.0f}"), cross, run_dir, "lock")
    return figs


# name, dependencies, run
JOBS = [
    ("model", (), model_job),
    ("lock", ("model",), lock_job),
    ("vco", (), script_job("vco.py", "--bands", VCO_BANDS)),
    ("start", ("vco",), start_job),
    ("standby", (), script_job("standby.py")),
    ("bias", (), deck_job("bias_tb.sp")),
    ("lpf", (), deck_job("lpf_tb.sp")),
    ("hold", (), deck_job("hold_tb.sp")),
    ("sspd", ("bias", "vco"), deck_job("sspd_tb.sp", legs=legs_from(["iibp"], {"iibs": "ib_sspd_ua"}))),
    ("pump", ("bias",), deck_job("sspd_pump_tb.sp", legs=legs_from(["iib"]))),
    # the pfd bench's iib feeds dz_pump, whose ib_fll is a flat leg
    ("pfd", ("bias",), deck_job("pfd_tb.sp", params=legs_from(flat_names=["iib"]))),
    ("div_fmax", ("vco",), div_job("fmax_ghz")),
    ("div_fmin", ("vco",), div_job("fmin_ghz")),
    ("quad", (), quad_job),
]

# jobs at some crossings only, and jobs that run two simulations at a time
ONLY_AT = {"model": tuple(LOOP_BASE), "lock": tuple(LOOP_BASE)}
SLOTS = {"lock": 2}


def runs_at(name, cross):
    return cross in ONLY_AT.get(name, CROSSINGS)


def slots(name, jobs):
    return min(SLOTS.get(name, 1), jobs)




#---- runner --------------------------------------------------------------------
def run_all(crossings, out_dir, jobs, only=None):
    """Every job at every crossing where it runs, dependencies first, jobs simulations at
    a time. Jobs start in the table's order, and one that needs more simulations than are
    free holds back those after it."""
    table = [(c, name, deps, fn) for name, deps, fn in JOBS for c in crossings
             if (only is None or name in only) and runs_at(name, c)]
    results = {c: {} for c in crossings}
    status = {}
    pending = list(table)
    running = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        while pending or running:
            for item in list(pending):
                cross, name, deps, fn = item
                if any((cross, d) not in status for d in deps if any(
                        t[0] == cross and t[1] == d for t in table)):
                    continue
                # a dependency that stopped may still have printed the figures needed
                failed = [d for d in deps if not results[cross].get(d)]
                if failed:
                    pending.remove(item)
                    status[(cross, name)] = {"error": f"not run: {', '.join(failed)} gave no figures",
                                             "minutes": 0.0}
                    results[cross][name] = {}
                    continue
                if sum(slots(n, jobs) for _, n in running.values()) + slots(name, jobs) > jobs:
                    break
                pending.remove(item)
                run_dir = out_dir / cross.lower() / name
                done = results[cross]
                print(f"{time.strftime('%H:%M:%S')} start {cross} {name}", flush=True)
                running[pool.submit(timed, fn, cross, run_dir, done)] = (cross, name)
            if not running:
                if pending:
                    raise RuntimeError("run_all: jobs wait on dependencies that never run")
                continue
            finished, _ = wait(list(running), return_when=FIRST_COMPLETED)
            for future in finished:
                cross, name = running.pop(future)
                figs, error, minutes = future.result()
                results[cross][name] = derived(name, figs)
                status[(cross, name)] = {"error": error, "minutes": minutes}
                note = f"failed: {error}" if error else "done"
                print(f"{time.strftime('%H:%M:%S')} {note} {cross} {name} ({minutes:.1f} min)", flush=True)
    return results, status


def timed(fn, cross, run_dir, done):
    t0 = time.time()
    try:
        return fn(cross, Path(run_dir), done), None, (time.time() - t0) / 60
    except Exception as exc:  # every failure is recorded as the job's result
        return getattr(exc, "figures", {}), f"{type(exc).__name__}: {exc}", (time.time() - t0) / 60


#---- table ---------------------------------------------------------------------
def rows(results, crossings, scheduled=None):
    """One row a check: block, bench, figure, value per crossing, requirement, verdicts.
    A check covers the crossings where its bench was scheduled (by default, where it
    runs), and a check of a bench scheduled nowhere has no row."""
    if scheduled is None:
        scheduled = {(c, name) for name, _, _ in JOBS for c in crossings if runs_at(name, c)}
    out = []
    for block, bench, figure, low, high, text in CHECKS:
        here = [c for c in crossings if (c, bench) in scheduled]
        if not here:
            continue
        values = {c: results.get(c, {}).get(bench, {}).get(figure) for c in here}
        verdicts = {c: judge(values[c], low, high) for c in here}
        limited = low is not None or high is not None
        out.append({"block": block, "bench": bench, "figure": figure, "values": values,
                    "requirement": text, "verdicts": verdicts, "low": low, "high": high,
                    "worst": worst(values, low, high) if limited else None})
    return out


def cell(value, low, high):
    """A figure as the table prints it, each value outside its limits marked FAIL."""
    if isinstance(value, list):
        return " / ".join(cell(v, low, high) for v in value) if value else "missing"
    try:
        x = number(value, "figure")
    except ValueError:
        return "missing"
    text = f"{x:.4g}"
    return text if judge(x, low, high) in ("pass", "info") else f"{text} FAIL"


def markdown(table, crossings, status, commit, minutes):
    lines = [f"benches/crossings.py at commit {commit}, {minutes:.1f} minutes on "
             f"{len(crossings)} crossing(s).", ""]
    for block in dict.fromkeys(r["block"] for r in table):
        block_rows = [r for r in table if r["block"] == block]
        columns = [c for c in crossings if any(c in r["values"] for r in block_rows)]
        lines += [f"#### {block}", "",
                  f"The figures of {block} are given in the following table.", "",
                  "| figure (bench) | " + " | ".join(columns) + " | requirement | verdict |",
                  "|---|" + "---|" * len(columns) + "---|---|"]
        for r in block_rows:
            v = list(r["verdicts"].values())
            verdict = "info" if all(x == "info" for x in v) else (
                "pass" if all(x == "pass" for x in v) else
                "fail " + ", ".join(c for c in r["values"] if r["verdicts"][c] == "fail"))
            if r["worst"] and len(r["values"]) > 1:
                verdict += f", worst {r['worst']}"
            lines.append(f"| {r['figure']} ({r['bench']}) | "
                         + " | ".join(cell(r["values"][c], r["low"], r["high"]) if c in r["values"]
                                      else "not run" for c in columns)
                         + f" | {r['requirement']} | {verdict} |")
        lines.append("")
    lines += ["#### runs", "", "The runs are given in the following table, in minutes of wall time.", "",
              "| crossing | bench | minutes | result |", "|---|---|---|---|"]
    for (cross, name), s in sorted(status.items()):
        lines.append(f"| {cross} | {name} | {s['minutes']:.1f} | {s['error'] or 'ran'} |")
    return "\n".join(lines) + "\n"


def commit_name():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


def main(argv=None):
    ap = argparse.ArgumentParser(description="each block's shortest bench at the crossings")
    ap.add_argument("--dir", default=str(ROOT / "runs" / "crossings"))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--crossings", default=",".join(CROSSINGS))
    ap.add_argument("--only", default=None, help="comma list of jobs (their dependencies too)")
    ap.add_argument("--table", default=None, help="results.json of a run: its table again, no simulation")
    a = ap.parse_args(argv)
    if a.table:
        return table_again(Path(a.table))
    crossings = [c for c in a.crossings.split(",") if c]
    unknown = [c for c in crossings if c not in CROSSINGS]
    if unknown or not crossings:
        ap.error(f"unknown crossing {unknown}")
    only = None
    if a.only:
        only = set(a.only.split(","))
        unknown = only - {name for name, _, _ in JOBS}
        if unknown:
            ap.error(f"unknown job {sorted(unknown)}")
        deps = {name: d for name, d, _ in JOBS}
        for name in list(only):
            only |= set(deps.get(name, ()))
    out_dir = Path(a.dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)

    for c in crossings:
        (out_dir / f"{c}_header.sp").write_text(header_of(c))
    commit = commit_name()
    t0 = time.time()
    results, status = run_all(crossings, out_dir, a.jobs, only)
    minutes = (time.time() - t0) / 60
    table = rows(results, crossings, set(status))
    text = markdown(table, crossings, status, commit, minutes)
    (out_dir / "results.md").write_text(text)
    (out_dir / "results.json").write_text(json.dumps(
        {"crossings": {c: CROSSINGS[c] for c in crossings}, "figures": results, "commit": commit,
         "runs": {f"{c} {n}": s for (c, n), s in status.items()}, "minutes": minutes}, indent=1))
    print(text)
    return verdict_code(table, status)


def verdict_code(table, status):
    failed = any(v == "fail" for r in table for v in r["verdicts"].values())
    return 1 if failed or any(s["error"] for s in status.values()) else 0


def table_again(path):
    """The table of a recorded run under the present checks, with its own commit."""
    data = json.loads(path.read_text())
    crossings = list(data["crossings"])
    status = {tuple(k.split(" ", 1)): v for k, v in data["runs"].items()}
    results = {c: {b: derived(b, f) for b, f in data["figures"][c].items()} for c in crossings}
    commit = data.get("commit", "not recorded")
    table = rows(results, crossings, set(status))
    text = markdown(table, crossings, status, commit, data["minutes"])
    (path.parent / "results.md").write_text(text)
    print(text)
    return verdict_code(table, status)


if __name__ == "__main__":
    sys.exit(main())
