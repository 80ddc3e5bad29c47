#-------------------------------------------------------------------------------
# logic.py   logic bench: reset test and cases around the model
#-------------------------------------------------------------------------------
import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
RTL = sorted((ROOT / "rtl").glob("*.sv"))
WRAPPER = ROOT / "model" / "ctrl_cosim.sv"
RESET_TB = ROOT / "rtl" / "tb" / "tb_reset.sv"


class BenchError(RuntimeError):
    pass


#---- Icarus --------------------------------------------------------------------
def compile_vvp(sources, out, top=None):
    """Compile SystemVerilog sources with iverilog into out; raise on any error."""
    command = ["iverilog", "-g2012", "-o", str(out)]
    if top:
        command += ["-s", top]
    command += [str(s) for s in sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not Path(out).is_file():
        raise BenchError(f"iverilog failed ({done.returncode}):\n{done.stderr}")
    return out


def run_vvp(vvp, args=(), cwd=None):
    done = subprocess.run(["vvp", "-n", str(vvp), *args], capture_output=True, text=True, cwd=cwd)
    if done.returncode != 0:
        raise BenchError(f"vvp failed ({done.returncode}):\n{done.stdout}{done.stderr}")
    return done.stdout


#---- figures -------------------------------------------------------------------
def parse_reset_unknown(text):
    """The one 'reset_unknown = N' line of the reset test's output."""
    found = re.findall(r"^reset_unknown = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"expected one reset_unknown line, found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"reset_unknown is not a count: {found[0]!r}")
    return int(found[0])


def reset_unknown(work, rtl=RTL):
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    vvp = compile_vvp([RESET_TB, WRAPPER, *rtl], work / "reset.vvp", top="tb_reset")
    text = run_vvp(vvp, cwd=work)
    (work / "reset.log").write_text(text)
    return parse_reset_unknown(text)


#---- reading the model's run ----------------------------------------------------
# Logic outputs come back as change lists (exact times) under their cosim names,
# and the sequencer state as a level at the model's time points.
def signal(out, name):
    key = name if name in out["events"] else name + "d"
    if key not in out["events"]:
        raise BenchError(f"no logic signal {name} in the run")
    return out["events"][key]


def level(out, name, t):
    times, values = signal(out, name)
    k = np.searchsorted(times, t, side="right") - 1
    return int(values[k]) if k >= 0 else 0


def first_time(out, name, value, after=0.0, before=np.inf):
    """First time in [after, before) at which name takes value, or None."""
    if level(out, name, after) == value:
        return after
    times, values = signal(out, name)
    hits = times[(times > after) & (times < before) & (values == value)]
    return float(hits[0]) if hits.size else None


def holds(out, name, value, start, stop):
    """True if name equals value over the whole of [start, stop]."""
    if level(out, name, start) != value:
        return False
    times, values = signal(out, name)
    inside = (times > start) & (times <= stop)
    return bool(np.all(values[inside] == value))


def state_entered(out, code, after=0.0, before=np.inf):
    t, state = out["t"], out["state"]
    hits = np.flatnonzero((t >= after) & (t < before) & (state == code))
    return float(t[hits[0]]) if hits.size else None


def value_at(out, name, t):
    k = np.searchsorted(out["t"], t, side="right") - 1
    if k < 0:
        raise BenchError(f"{name} asked for before the run starts")
    return out[name][k]


def settled_at(out, limit_ps=10.0):
    """First reference edge from which the detector error stays under limit_ps
    and every cycle counts 32, held to the end of the run (at least 256 cycles)."""
    import scenario
    t_edges, err, counts = out["t_edges"], out["err_ps"], out["counts"]
    return scenario.lock_time(t_edges, err, counts, limit_ps=limit_ps)


def vco_offset_hz(out, start, stop, f_ref):
    """Mean oscillator frequency less 32 f_ref over [start, stop], from the cycle counts."""
    t_edges, counts = out["t_edges"], out["counts"]
    pick = (t_edges[:-1] >= start) & (t_edges[1:] <= stop)
    if pick.sum() < 16:
        raise BenchError("fewer than 16 reference cycles to measure the oscillator over")
    return (counts[pick].mean() - 32.0) * f_ref


#---- model cases -------------------------------------------------------------------
# Each case gives its scenario (and any change to the fitted parameters) and
# judges the run. Times are in seconds.
S_RESET, S_SEARCH, S_FINAL, S_FLL, S_LOCKED, S_REARM, S_FAIL, S_STANDBY, S_WAKE = 0, 3, 4, 5, 8, 9, 10, 11, 12
COLD_LOCK_S = 50e-6
MHZ = 1e6
US = 1e-6


def fast_start(p, f_ref):
    """Register writes that lock in the band nearest mid vtune without the search,
    then give the search back to the sequencer, so the in-lock cases start sooner."""
    import scenario
    target = 32 * f_ref
    band = int(np.argmin([abs(scenario.oscillator_hz(p, b, p["vco_vmid_v"]) - target) for b in range(32)]))
    return [(0.2 * US, 3, band), (0.3 * US, 0, 0x02), (12 * US, 0, 0x00)], band


def last_rise(out, name, after=0.0):
    """Time from which name stays 1 to the end of the run (not before after), or None."""
    end = out["t"][-1]
    if level(out, name, end) != 1:
        return None
    times, values = signal(out, name)
    falls = times[(values == 0) & (times <= end)]
    start = max(after, float(falls[-1])) if falls.size else after
    return first_time(out, name, 1, start)


def lock_checks(out, start, limit, p, f_ref, what):
    """Checks that the loop ends locked, having locked within limit of start, with
    every locked output in place."""
    end = out["t"][-1]
    t_lock = last_rise(out, "lock", start)
    checks = [(f"{what}: locked at the end, within {limit / US:.0f} us", t_lock is not None and t_lock - start < limit)]
    if t_lock is None:
        return checks, None
    vtune = value_at(out, "vtune", end)
    checks += [
        (f"{what}: FLL pump off and SSPD pump on in lock",
         level(out, "en_fll", end) == 0 and level(out, "en_pump", end) == 1),
        (f"{what}: lock point inside the window", p["lpf_th_lo_v"] < vtune < p["lpf_th_hi_v"]),
        (f"{what}: oscillator on 32 f_ref over the last 1 us in lock",
         abs(vco_offset_hz(out, max(t_lock, end - 1 * US), end, f_ref)) < 1 * MHZ),
    ]
    return checks, t_lock


def false_lock(out, start, f_ref, span=5 * US):
    """True if lock stays high over some span after start while the oscillator is
    more than 2 MHz off 32 f_ref. A 0.5 % error takes the running difference up
    to 4.8 us to see, so span is 5 us."""
    end = out["t"][-1]
    for a in np.arange(start, end - span, 0.5 * US):
        if holds(out, "lock", 1, a, a + span) and abs(vco_offset_hz(out, a, a + span, f_ref)) > 2 * MHZ:
            return True
    return False


def case_cold(f_ref):
    def build(p):
        return {"f_ref_hz": f_ref, "t_stop_s": 33 * US}, {}

    def judge(out, p):
        checks, t_lock = lock_checks(out, 0.0, COLD_LOCK_S, p, f_ref, "cold start")
        t_first = first_time(out, "lock", 1)
        settled = settled_at(out)
        checks += [
            ("lock never dropped once asserted", t_first is not None and t_first == t_lock),
            ("detector error under 10 ps by the lock flag", t_lock is not None and settled is not None and settled <= t_lock),
            ("no cal_fail", holds(out, "cal_fail", 0, 0.0, out["t"][-1])),
        ]
        note = f"lock flag at {t_lock / US:.2f} us, band {out['band'][-1]}" if t_lock else "no lock"
        return checks, note
    return build, judge


def case_unreachable(f_ref, nearest):
    def build(p):
        return {"f_ref_hz": f_ref, "t_stop_s": 22 * US}, {}

    def judge(out, p):
        t_fail = first_time(out, "cal_fail", 1)
        end = out["t"][-1]
        checks = [
            ("cal_fail within 50 us", t_fail is not None and t_fail < COLD_LOCK_S),
            ("lock never asserted", holds(out, "lock", 0, 0.0, end)),
            (f"nearest band {nearest} kept", out["band"][-1] == nearest),
            ("loop left in FLL", level(out, "en_fll", end) == 1 and out["state"][-1] == S_FAIL),
        ]
        return checks, f"cal_fail at {t_fail / US:.2f} us" if t_fail else "no cal_fail"
    return build, judge


def relock_span(p, f_ref, f_new):
    """Run time after a 0.5 % step: short when the fast-start band's new lock point lies
    0.05 V inside the window (the re-armed FLL relocks), long enough for a search if not."""
    _, band = fast_start(p, f_ref)
    v_new = lock_point(p, band, 32 * f_new)
    inside = v_new is not None and p["lpf_th_lo_v"] + 0.05 < v_new < p["lpf_th_hi_v"] - 0.05
    return 16 * US if inside else 44 * US


def case_ref_step(f_ref):
    t_step = 14 * US
    f_new = f_ref * 1.005

    def build(p):
        registers, _ = fast_start(p, f_ref)
        return {"f_ref_hz": [(0.0, f_ref), (t_step, f_new)], "registers": registers,
                "t_stop_s": t_step + relock_span(p, f_ref, f_new)}, {}

    def judge(out, p):
        follows = abs(vco_offset_hz(out, t_step + 1 * US, t_step + 2 * US, f_new)) < 2 * MHZ
        t_clear = first_time(out, "lock", 0, t_step)
        checks = [
            ("locked before the step", level(out, "lock", t_step) == 1),
            ("lock cleared within 5 us unless the oscillator follows the step",
             follows or (t_clear is not None and t_clear - t_step < 5 * US)),
            ("lock never high for 5 us with the oscillator off 32 f_ref", not false_lock(out, t_step, f_new)),
        ]
        more, t_lock = lock_checks(out, t_step, 40 * US, p, f_new, "after the step")
        return checks + more, f"locked again {(t_lock - t_step) / US:.2f} us after the step" if t_lock else "no relock"
    return build, judge


def case_stop(what, in_lock, f_ref=250e6):
    t_stop = 14 * US if in_lock else 6 * US
    key = "vco_stop" if what == "vco" else "div_stop"

    def build(p):
        scenario = {"f_ref_hz": f_ref, key: [(t_stop, 1.0)], "t_stop_s": t_stop + (11 if in_lock else 6) * US}
        if in_lock:
            scenario["registers"], _ = fast_start(p, f_ref)
        return scenario, {}

    def judge(out, p):
        end = out["t"][-1]
        if in_lock:
            checks = [("locked before the stop", level(out, "lock", t_stop) == 1)]
            t_clear = first_time(out, "lock", 0, t_stop)
            checks.append(("lock cleared within 1 us of the stop", t_clear is not None and t_clear - t_stop < 1 * US))
        else:
            checks = [("stopped during the search", value_at(out, "state", t_stop) == S_SEARCH)]
        t_fail = first_time(out, "cal_fail", 1, t_stop)
        checks.append(("cal_fail raised", t_fail is not None))
        checks.append(("lock low at the end", level(out, "lock", end) == 0))
        return checks, f"cal_fail {(t_fail - t_stop) / US:.2f} us after the stop" if t_fail else "no cal_fail"
    return build, judge


def case_ref_lost(f_ref=250e6):
    t_off, t_on = 14 * US, 17 * US

    def build(p):
        registers, _ = fast_start(p, f_ref)
        return {"f_ref_hz": f_ref, "ref_off": [(t_off, t_on)], "registers": registers,
                "t_stop_s": t_on + 4 * US}, {}

    def judge(out, p):
        t_lost = first_time(out, "ref_lost", 1, t_off)
        mid = t_off + 1.5 * US
        checks = [
            ("locked before the reference stops", level(out, "lock", t_off) == 1),
            ("ref_lost within 250 ns", t_lost is not None and t_lost - t_off < 250e-9),
            ("lock and both pumps off while the reference is away",
             t_lost is not None and holds(out, "lock", 0, t_lost, t_on) and holds(out, "en_pump", 0, t_lost, t_on)
             and holds(out, "en_fll", 0, t_lost, t_on)),
            ("vtune held within 10 mV", abs(value_at(out, "vtune", t_on) - value_at(out, "vtune", t_off)) < 0.01),
            ("ref_lost cleared after the return", level(out, "ref_lost", out["t"][-1]) == 0),
            ("search restarts when the reference returns", state_entered(out, S_SEARCH, t_on, t_on + 2 * US) is not None),
        ]
        return checks, f"ref_lost {(t_lost - t_off) * 1e9:.0f} ns after the stop" if t_lost else "no ref_lost"
    return build, judge


def case_standby(f_ref=250e6, seed=7):
    sleeps = [(14 * US, 24 * US)]
    phase = int(np.random.default_rng(seed).integers(0, 64))

    def build(p):
        registers, _ = fast_start(p, f_ref)
        return {"f_ref_hz": f_ref, "standby": sleeps, "div_phase_at_wake": phase,
                "registers": registers, "t_stop_s": sleeps[0][1] + 5 * US}, {}

    def judge(out, p):
        t_sleep, t_wake = sleeps[0]
        a, b = t_sleep + 1 * US, t_wake
        band = value_at(out, "band", t_sleep)
        off = all(holds(out, n, 0, a, b) for n in ("en_vco", "en_pump", "en_fll", "en_div", "en_ref", "en_clk", "en_sspd"))
        checks = [
            ("locked before standby", level(out, "lock", t_sleep) == 1),
            ("standby: blocks off, hold and rst_div high, en_lpf on", off and holds(out, "hold", 1, a, b)
             and holds(out, "rst_div", 1, a, b) and holds(out, "en_lpf", 1, a, b)),
            ("band held", value_at(out, "band", b) == band and value_at(out, "band", out["t"][-1]) == band),
        ]
        t_lock = first_time(out, "lock", 1, t_wake)
        checks.append(("FLL stays off from wake to lock", holds(out, "en_fll", 0, t_wake, t_lock if t_lock else out["t"][-1])))
        checks.append(("lock flag within 3 us of wake", t_lock is not None and t_lock - t_wake < 3 * US))
        e = out["t_edges"]
        late = (e > t_wake + 2 * US) & (e < out["t"][-1])
        checks.append(("detector error under 10 ps from 2 us after wake", bool(late.any()) and bool(np.all(np.abs(out["err_ps"][late]) < 10.0))))
        return checks, f"divider phase {phase}, lock flag {(t_lock - t_wake) / US:.2f} us after wake" if t_lock else f"divider phase {phase}, no lock"
    return build, judge


def case_wake_step(f_ref=250e6):
    sleeps = [(14 * US, 20 * US)]
    f_new = f_ref * 1.005

    def build(p):
        registers, _ = fast_start(p, f_ref)
        return {"f_ref_hz": [(0.0, f_ref), (16 * US, f_new)], "standby": sleeps, "div_phase_at_wake": 17,
                "registers": registers, "t_stop_s": sleeps[0][1] + relock_span(p, f_ref, f_new)}, {}

    def judge(out, p):
        t_wake = sleeps[0][1]
        checks = [
            ("a relock that fails re-arms the FLL", first_time(out, "en_fll", 1, t_wake) is not None),
            ("lock never high for 5 us with the oscillator off 32 f_ref", not false_lock(out, t_wake, f_new)),
        ]
        more, t_lock = lock_checks(out, t_wake, 38 * US, p, f_new, "after the wake")
        return checks + more, f"locked {(t_lock - t_wake) / US:.2f} us after wake" if t_lock else "no lock"
    return build, judge


def lock_point(p, band, target):
    """vtune at which the fitted oscillator in band runs at target, or None outside 0.25-0.95 V."""
    import scenario
    low, high = 0.25, 0.95
    f_low, f_high = (scenario.oscillator_hz(p, band, v) - target for v in (low, high))
    if f_low * f_high > 0:
        return None
    for _ in range(40):
        mid = 0.5 * (low + high)
        if (scenario.oscillator_hz(p, band, mid) - target) * f_low > 0:
            low = mid
        else:
            high = mid
    return 0.5 * (low + high)


def case_window_reject():
    # The reference is set so that the band nearest mid vtune locks at 0.1 V under
    # mid, and the low trip is moved 0.05 V above that lock point, as the window
    # moves with vdd. That band must be tried in FLL and given up for the next.
    def plan(p):
        import scenario
        band = int(np.argmin([abs(scenario.oscillator_hz(p, b, p["vco_vmid_v"]) - 8e9) for b in range(32)]))
        v_lock = p["vco_vmid_v"] - 0.1
        f_ref = scenario.oscillator_hz(p, band, v_lock) / 32
        return band, f_ref, v_lock + 0.05

    def build(p):
        band, f_ref, trip = plan(p)
        return {"f_ref_hz": f_ref, "t_stop_s": 38 * US}, {"lpf_th_lo_v": trip}

    def judge(out, p):
        band, f_ref, trip = plan(p)
        next_lock = lock_point(p, band + 1, 32 * f_ref)
        tried = bool(np.any((out["state"] == S_FLL) & (out["band"] == band)))
        checks, t_lock = lock_checks(out, 0.0, COLD_LOCK_S, p, f_ref, "moved window")
        checks.insert(0, (f"band {band + 1} locks inside the moved window", next_lock is not None and trip < next_lock < p["lpf_th_hi_v"]))
        checks.append((f"band {band} tried in FLL and given up for {band + 1}", tried and out["band"][-1] == band + 1))
        return checks, f"trip {trip:.3f} V, lock in band {out['band'][-1]} at {value_at(out, 'vtune', out['t'][-1]):.3f} V"
    return build, judge


def case_drift(f_ref=250e6):
    t_ramp = 12 * US
    rate = 0.2 * MHZ / US              # on the reference, 6.4 MHz/us at the oscillator

    def plan(p):
        import scenario
        _, band = fast_start(p, f_ref)
        to_trip = scenario.oscillator_hz(p, band, p["lpf_th_hi_v"]) - 32 * f_ref
        return t_ramp + max(to_trip, 0.0) / (32 * rate) + 3 * US

    def build(p):
        registers, _ = fast_start(p, f_ref)
        t_stop = plan(p)
        ramp = [(t, f_ref + rate * (t - t_ramp + 0.25 * US)) for t in np.arange(t_ramp, t_stop, 0.25 * US)]
        return {"f_ref_hz": [(0.0, f_ref)] + ramp, "registers": registers, "t_stop_s": t_stop}, {}

    def judge(out, p):
        t_search = state_entered(out, S_SEARCH, t_ramp)
        checks = [("locked before the drift", level(out, "lock", t_ramp) == 1)]
        checks.append(("vtune leaving the window restarts the search", t_search is not None))
        if t_search is not None:
            checks.append(("vtune at the high trip when the search restarts",
                           value_at(out, "vtune", t_search - 100e-9) > p["lpf_th_hi_v"] - 0.02))
            checks.append(("lock held until the search", holds(out, "lock", 1, t_ramp, t_search - 100e-9)))
        return checks, f"search at {(t_search - t_ramp) / US:.2f} us into the drift" if t_search else "no search"
    return build, judge


def case_reset_search(f_ref=250e6):
    t_reset = 6 * US

    def build(p):
        return {"f_ref_hz": f_ref, "reset": [(0.0, 100e-9), (t_reset, t_reset + 200e-9)],
                "t_stop_s": t_reset + 4 * US}, {}

    def judge(out, p):
        during = t_reset + 100e-9
        checks = [
            ("reset given during the search", value_at(out, "state", t_reset - 10e-9) == S_SEARCH),
            ("outputs at reset values during reset",
             value_at(out, "state", during) == S_RESET and value_at(out, "band", during) == 16
             and all(level(out, n, during) == 0 for n in ("en_vco", "en_pump", "en_fll", "en_div", "lock", "cal_fail"))
             and level(out, "rst_div", during) == 1),
            ("search runs again after the release", state_entered(out, S_SEARCH, t_reset + 200e-9) is not None),
        ]
        return checks, ""
    return build, judge


CASES = {
    "cold_247":         case_cold(247e6),
    "cold_250":         case_cold(250e6),
    "cold_253":         case_cold(253e6),
    "unreachable_high": case_unreachable(290e6, 0),
    "unreachable_low":  case_unreachable(215e6, 31),
    "ref_step":         case_ref_step(250e6),
    "vco_stop_lock":    case_stop("vco", True),
    "div_stop_lock":    case_stop("div", True),
    "vco_stop_search":  case_stop("vco", False),
    "div_stop_search":  case_stop("div", False),
    "ref_lost":         case_ref_lost(),
    "standby_wake":     case_standby(),
    "wake_step":        case_wake_step(),
    "window_reject":    case_window_reject(),
    "drift_edge":       case_drift(),
    "reset_search":     case_reset_search(),
}


def run_case(name, params, work):
    """Run one case; return its checks, a note, and whether the simulation ran."""
    import scenario
    build, judge = CASES[name]
    spec, change = build(params)
    case_params = dict(params, **change)
    try:
        out = scenario.run(case_params, spec, Path(work) / name, logic_sv=WRAPPER)
    except (RuntimeError, ValueError, OSError) as error:
        return [("the model runs", False)], str(error).splitlines()[0], False
    checks, note = judge(out, case_params)
    return [("the model runs", True)] + checks, note, True


def model_cases(params, work, names, jobs=1):
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = list(pool.map(lambda name: run_case(name, params, work), names))
    failures = checks = 0
    all_ran = True
    for name, (results, note, ran) in zip(names, runs):
        all_ran &= ran
        for text, ok in results:
            print(f"check {name}: {text}: {'pass' if ok else 'fail'}")
        failed = sum(not ok for _, ok in results)
        print(f"case {name}: {'pass' if failed == 0 else 'fail'} ({len(results)} checks, {failed} failed){', ' + note if note else ''}")
        failures += failed
        checks += len(results)
    return failures, checks, all_ran


def fitted_parameters(workers=1):
    """The block parameters fitted at the typical corner, or None without model/fits.py."""
    if not (ROOT / "model" / "fits.py").is_file():
        return None
    import fits
    if not hasattr(fits, "parameters"):
        raise BenchError("model/fits.py has no parameters(corner)")
    return fits.parameters("tt", workers=workers)


def read_parameters(path):
    """Parameters saved by --save-params: the fitted set under "parameters"."""
    data = json.loads(Path(path).read_text())
    if not isinstance(data, dict) or not isinstance(data.get("parameters"), dict):
        raise BenchError(f"{path} holds no parameters")
    return data["parameters"]


#---- main ----------------------------------------------------------------------
def main(argv=None):
    ap = argparse.ArgumentParser(description="the logic bench")
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "runs" / "logic")))
    ap.add_argument("--params", help="parameters saved by --save-params, in place of the fits")
    ap.add_argument("--save-params", help="write the fitted parameters to this JSON file")
    ap.add_argument("--case", action="append", choices=list(CASES), help="run only this model case (repeatable)")
    ap.add_argument("--jobs", type=int, default=1, help="fits and model cases run side by side")
    a = ap.parse_args(argv)
    work = Path(a.dir).resolve()

    try:
        unknown = reset_unknown(work)
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknown = {unknown}")

    try:
        params = read_parameters(a.params) if a.params else fitted_parameters(a.jobs)
    except (BenchError, OSError, ValueError, RuntimeError, ImportError) as error:
        print(f"logic: the model's parameters: {error}", file=sys.stderr)
        return 1
    if a.save_params and params is not None:
        note = "fits.parameters('tt') through python3 benches/logic.py --save-params"
        Path(a.save_params).write_text(json.dumps({"generated_by": note, "parameters": params}, indent=1) + "\n")
    if params is None:
        print("logic: the model cases did not run: model/fits.py is not there to give their parameters",
              file=sys.stderr)
        return 0
    names = a.case or list(CASES)
    failures, checks, all_ran = model_cases(params, work, names, a.jobs)
    print(f"failures = {failures}")
    print(f"checks = {checks}")
    return 0 if all_ran else 1


if __name__ == "__main__":
    sys.exit(main())
