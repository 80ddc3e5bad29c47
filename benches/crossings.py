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
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import measure  # noqa: E402
import spicerun  # noqa: E402
import vco  # noqa: E402
import vco_start  # noqa: E402

ROOT = HERE.parent

#---- crossings -----------------------------------------------------------------
# X1 and X2 are the slow and fast corners with temperature (and X2's supply) moved to
# the other end, so each keeps its own corner's passives. X3 and X4 set the passives
# against the transistors.
CROSSINGS = {
    "X1": {"process": "ss", "vdd": 1.14, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs",
           "params": {"coil_q": 12}},
    "X2": {"process": "ff", "vdd": 1.14, "temp": 125, "res": "bcs", "cap": "bcs", "hbt": "bcs",
           "params": {"coil_q": 10}},
    "X3": {"process": "ss", "vdd": 1.14, "temp": 125, "res": "bcs", "cap": "bcs", "hbt": "bcs",
           "params": {"coil_q": 12}},
    "X4": {"process": "ff", "vdd": 1.26, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs",
           "params": {"coil_q": 10}},
}

#---- bench constants -------------------------------------------------------------
VCO_BANDS = "0,31"           # fmax at the top of band 0, fmin at the bottom of band 31
START_BAND = 11
START_VT = 0.6
START_NS = {"ss": 400, "ff": 300}
T_VCO_HALF_PS = 62.5         # half a VCO period at 8 GHz
T_HOLD_PS = 2000.0           # the sampler holds while ref_s is high, half of 4 ns

#---- requirements --------------------------------------------------------------
# block, bench, figure, low, high, requirement text; no limits makes a figure information
CHECKS = [
    ("bias", "bias", "ileg_mean_ua",      None,  None,  "10 µA nominal"),
    ("bias", "bias", "ileg_min_ua",       None,  None,  ""),
    ("bias", "bias", "ileg_max_ua",       None,  None,  ""),
    ("bias", "bias", "ileg_spread_pct",   None,  None,  ""),
    ("bias", "bias", "vpin_max_v",        None,  0.8,   "≤ 0.8 V, receiving pin at the highest leg (block)"),
    ("bias", "bias", "start_share",       0.9,   1.1,   "0.9-1.1, started leg over its operating point"),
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
    """'pass' or 'fail' against [low, high], 'info' with no limit; a bad value fails."""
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
    """Distance inside the limits (negative outside); the tighter side counts."""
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


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise ValueError(f"replace_once: {text.count(old)} copies of {old!r}")
    return text.replace(old, new)


def deck_job(deck, values=None, legs=None, edit=None):
    """A plain deck through spicerun's render and run, at the crossing's header."""
    def run(cross, run_dir, done):
        body = spicerun.render((HERE / deck).read_text(), run_dir,
                               values(done) if callable(values) else (values or {}))
        if edit:
            body = edit(body)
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


def legs_from(bias_names=(), vco_names=None):
    """Source lines fed with the crossing's bias legs: the bias bench's mean, or the vco
    bench's own leg into that block's receiving diode."""
    def pick(done):
        mean = number(done["bias"].get("ileg_mean_ua"), "bias ileg_mean_ua") * 1e-6
        out = {n: mean for n in bias_names}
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


QUAD_LEGS = ["ipi", "ipq"] + [f"i{p}{k}" for p in "iq" for k in range(4)]


def quad_job(cross, run_dir, done):
    """quad_tb.sp driven at the smallest amplitude of the crossing's vco run."""
    amp = number(done["vco"].get("amp_min_v"), "vco amp_min_v")
    body = with_param((HERE / "quad_tb.sp").read_text(), "amp", f"{amp:.4f}")
    body = spicerun.render(body, run_dir, {})
    body = with_legs(body, legs_from(QUAD_LEGS, {"iqd": "ib_quad_ua"})(done))
    title, _, rest = body.partition("\n")
    figs, _ = spicerun.run(title + "\n" + header_of(cross) + rest, run_dir, name="quad_tb")
    figs["amp_v"] = amp
    return figs



# name, dependencies, run
JOBS = [
    ("vco", (), script_job("vco.py", "--bands", VCO_BANDS)),
    ("start", ("vco",), start_job),
    ("standby", (), script_job("standby.py")),
    ("bias", (), deck_job("bias_tb.sp")),
    # The ripple pole lies near 1.8 GHz since the bench's varactor stand-in became 0.1 pF,
    # past the sweep's 1 GHz end, so its 3 dB read fails at every corner: swept to 10 GHz.
    ("lpf", (), deck_job("lpf_tb.sp", edit=lambda t: replace_once(t, "ac dec 200 10k 1g",
                                                                  "ac dec 200 10k 10g"))),
    ("hold", (), deck_job("hold_tb.sp")),
    ("sspd", ("bias", "vco"), deck_job("sspd_tb.sp", legs=legs_from(["iibp"], {"iibs": "ib_sspd_ua"}))),
    ("pump", ("bias",), deck_job("sspd_pump_tb.sp", legs=legs_from(["iib"]))),
    ("pfd", ("bias",), deck_job("pfd_tb.sp", legs=legs_from(["iib"]))),
    ("div_fmax", ("vco",), div_job("fmax_ghz")),
    ("div_fmin", ("vco",), div_job("fmin_ghz")),
    ("quad", ("bias", "vco"), quad_job),
]




#---- runner --------------------------------------------------------------------
def run_all(crossings, out_dir, jobs, only=None):
    """Every job at every crossing, dependencies first, jobs at a time."""
    table = [(c, name, deps, fn) for name, deps, fn in JOBS for c in crossings
             if only is None or name in only]
    results = {c: {} for c in crossings}
    status = {}
    pending = list(table)
    running = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        while pending or running:
            for item in list(pending):
                if len(running) >= jobs:
                    break
                cross, name, deps, fn = item
                if any((cross, d) not in status for d in deps if any(
                        t[0] == cross and t[1] == d for t in table)):
                    continue
                pending.remove(item)
                # a dependency that stopped may still have printed the figures needed
                failed = [d for d in deps if not results[cross].get(d)]
                if failed:
                    status[(cross, name)] = {"error": f"not run: {', '.join(failed)} gave no figures",
                                             "minutes": 0.0}
                    results[cross][name] = {}
                    continue
                run_dir = out_dir / cross / name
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
def rows(results, crossings):
    """One row a check: block, bench, figure, value per crossing, requirement, verdicts."""
    out = []
    for block, bench, figure, low, high, text in CHECKS:
        values = {c: results.get(c, {}).get(bench, {}).get(figure) for c in crossings}
        verdicts = {c: judge(values[c], low, high) for c in crossings}
        limited = low is not None or high is not None
        out.append({"block": block, "bench": bench, "figure": figure, "values": values,
                    "requirement": text, "verdicts": verdicts,
                    "worst": worst(values, low, high) if limited else None})
    return out


def cell(value, verdict):
    try:
        x = number(value, "figure")
    except ValueError:
        return "missing"
    text = f"{x:.4g}"
    return text if verdict in ("pass", "info") else f"{text} FAIL"


def markdown(table, crossings, status, commit, minutes):
    lines = [f"benches/crossings.py at commit {commit}, {minutes:.1f} minutes on "
             f"{len(crossings)} crossing(s).", ""]
    for block in dict.fromkeys(r["block"] for r in table):
        lines += [f"#### {block}", "",
                  f"The figures of {block} are given in the following table.", "",
                  "| figure (bench) | " + " | ".join(crossings) + " | requirement | verdict |",
                  "|---|" + "---|" * len(crossings) + "---|---|"]
        for r in (r for r in table if r["block"] == block):
            v = list(r["verdicts"].values())
            verdict = "info" if all(x == "info" for x in v) else (
                "pass" if all(x == "pass" for x in v) else
                "fail " + ", ".join(c for c in crossings if r["verdicts"][c] == "fail"))
            if r["worst"] and len(crossings) > 1:
                verdict += f", worst {r['worst']}"
            lines.append(f"| {r['figure']} ({r['bench']}) | "
                         + " | ".join(cell(r["values"][c], r["verdicts"][c]) for c in crossings)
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
        deps = {name: d for name, d, _ in JOBS}
        for name in list(only):
            only |= set(deps.get(name, ()))
    out_dir = Path(a.dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)

    for c in crossings:
        (out_dir / f"{c}_header.sp").write_text(header_of(c))
    t0 = time.time()
    results, status = run_all(crossings, out_dir, a.jobs, only)
    minutes = (time.time() - t0) / 60
    table = rows(results, crossings)
    if only:
        table = [r for r in table if r["bench"] in only]
    commit = commit_name()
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
    text = markdown(rows(results, crossings), crossings, status, commit, data["minutes"])
    (path.parent / "results.md").write_text(text)
    print(text)
    return verdict_code(rows(results, crossings), status)


if __name__ == "__main__":
    sys.exit(main())
