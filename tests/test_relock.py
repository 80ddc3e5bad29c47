#-------------------------------------------------------------------------------
# test_relock.py   wake schedule, relock judgement and the model's follower
#-------------------------------------------------------------------------------
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import fits      # noqa: E402
import model     # noqa: E402  benches/model.py
import scenario  # noqa: E402
from test_model import params  # noqa: E402

US = 1e-6


#---- worst over the wakes -------------------------------------------------------------

@pytest.mark.parametrize("values, want", [([0.3, 1.7, 0.9], (1, 1.7)), ([0.9, 0.2], (0, 0.9)),
                                          ([0.5], (0, 0.5))])
def test_worst_wake_both_orders(values, want):
    assert model.worst_wake(values) == want
    k, v = model.worst_wake(values[::-1])
    assert v == want[1] and k == len(values) - 1 - want[0]


def test_worst_wake_first_of_equals_and_garbled():
    assert model.worst_wake([0.4, 1.2, 1.2]) == (1, 1.2)
    for bad in ([], [0.3, float("nan")], [float("inf")]):
        with pytest.raises(ValueError):
            model.worst_wake(bad)


#---- the schedule of wakes ------------------------------------------------------------

def test_wake_schedule_stratified_and_ordered():
    plan = model.wake_schedule(30 * US)
    assert len(plan) == model.WAKES == 8
    div = [w["div_phase"] for w in plan]
    osc = [w["osc_phase"] for w in plan]
    # one draw in each eighth of either cycle
    assert sorted(d // 8 for d in div) == list(range(8))
    assert sorted(int(o * 8) for o in osc) == list(range(8))
    assert all(isinstance(d, int) and 0 <= d < 64 for d in div)
    assert all(0 <= o < 1 for o in osc)
    assert plan[0]["sleep"] == 30 * US
    for w in plan:
        assert w["wake"] - w["sleep"] == pytest.approx(model.T_STANDBY, rel=1e-12)
    for a, b in zip(plan, plan[1:]):
        assert b["sleep"] - a["wake"] == pytest.approx(model.T_AFTER, rel=1e-12)
    # the slices are not drawn in order, and the seed fixes the draw
    assert div != sorted(div) or osc != sorted(osc)
    assert model.wake_schedule(30 * US) == plan
    assert model.wake_schedule(30 * US, seed=1) != plan


def test_wake_schedule_lengths_and_garbled():
    assert len(model.wake_schedule(10 * US, wakes=4)) == 4
    assert sorted(w["div_phase"] // 16 for w in model.wake_schedule(10 * US, wakes=4)) == [0, 1, 2, 3]
    for bad in ({"wakes": 0}, {"wakes": 6}):
        with pytest.raises(ValueError):
            model.wake_schedule(10 * US, **bad)
    with pytest.raises(ValueError):
        model.wake_schedule(0.0)


#---- the relock of one wake ------------------------------------------------------------

def synthetic_run(settle_s, wake, until, locked_at_sleep=True, sleep=None, late_ps=30.0):
    """A run sampled every ns with reference edges every 4 ns: the error is late_ps from
    the wake until settle_s after it, then 1 ps; counts are 32 throughout."""
    t = np.arange(0.0, until + 1e-9, 1e-9)
    e = np.arange(2e-9, until, 4e-9)
    err = np.where(e < wake + settle_s, late_ps, 1.0)
    lock = np.ones(t.size, int)
    if sleep is not None and not locked_at_sleep:
        lock[t <= sleep] = 0
    return {"t": t, "lock": lock, "t_edges": e, "err_ps": err, "counts": np.full(e.size - 1, 32)}


def test_wake_relock_known_answer():
    sleep, wake, until = 1 * US, 2 * US, 6 * US
    for settle, sign in ((0.5 * US, 1), (1.3 * US, -1)):
        run = synthetic_run(settle, wake, until, sleep=sleep, late_ps=30.0 * sign)
        locked, t_relock = model.wake_relock(run, sleep, wake, until)
        assert locked
        # the first edge after wake + settle, every 4 ns from 2 ns
        assert t_relock == pytest.approx(settle + 2e-9, abs=1e-12)


def test_wake_relock_misses():
    sleep, wake, until = 1 * US, 2 * US, 6 * US
    run = synthetic_run(0.5 * US, wake, until, locked_at_sleep=False, sleep=sleep)
    assert model.wake_relock(run, sleep, wake, until)[0] is False
    # settled too late to hold for 256 cycles before the next standby
    run = synthetic_run(3.5 * US, wake, until, sleep=sleep)
    assert model.wake_relock(run, sleep, wake, until) == (True, None)
    # a miscount after the settle voids it
    run = synthetic_run(0.5 * US, wake, until, sleep=sleep)
    run["counts"][-100] = 33
    assert model.wake_relock(run, sleep, wake, until) == (True, None)


#---- the scenario's per-wake phases ----------------------------------------------------

def test_wake_values():
    assert scenario.wake_values(7, 3, "x") == [7.0, 7.0, 7.0]
    assert scenario.wake_values(0.2, 0, "x") == [0.2]
    assert scenario.wake_values([1, 2], 2, "x") == [1.0, 2.0]
    for bad, n in (([1, 2], 3), ([1, 2, 3], 2), ([], 0), ([1.0, float("nan")], 2), ("3", 1), (True, 1)):
        with pytest.raises(ValueError):
            scenario.wake_values(bad, n, "x")


def _pwl(text, name):
    line = next(l for l in text.splitlines() if l.split()[:2] == [f"V{name}", name])
    values = [float(x) for x in re.search(r"PWL\((.*)\)", line).group(1).split()]
    return values[0::2], values[1::2]


def test_render_gives_each_wake_its_phases(tmp_path):
    sleeps = [(10 * US, 20 * US), (25 * US, 35 * US), (40 * US, 50 * US)]
    sc = {"t_stop_s": 55 * US, "standby": sleeps, "div_phase_at_wake": [17, 3, 60],
          "osc_phase_at_wake": [0.1, 0.9, 0.5]}
    text, _ = scenario.render(params(), sc, tmp_path, tmp_path / "ctl.vvp")
    t, v = _pwl(text, "cdiv")
    assert v[-6:] == [0.0, 17.0, 17.0, 3.0, 3.0, 60.0]
    assert t[-5] == pytest.approx(10 * US + 1e-9) and t[-1] == pytest.approx(40 * US + 1e-9)
    t, v = _pwl(text, "ph0")
    assert v[0] == scenario.START_PHASE and v[-6:] == [scenario.START_PHASE, 0.1, 0.1, 0.9, 0.9, 0.5]
    # one number serves every wake and the cold start, as before
    text, _ = scenario.render(params(), dict(sc, div_phase_at_wake=9, osc_phase_at_wake=0.25), tmp_path,
                              tmp_path / "ctl.vvp")
    assert set(_pwl(text, "cdiv")[1]) == {0.0, 9.0}
    assert set(_pwl(text, "ph0")[1]) == {0.25}


@pytest.mark.parametrize("change", [{"div_phase_at_wake": [17, 3]}, {"osc_phase_at_wake": [0.1, 0.2, 0.3, 0.4]},
                                    {"div_phase_at_wake": [17, 3, 64]},
                                    {"standby": [(10 * US, 20 * US), (15 * US, 30 * US), (40 * US, 50 * US)]},
                                    {"standby": [(10 * US, 20 * US), (30 * US, 25 * US), (40 * US, 50 * US)]}])
def test_render_rejects_wrong_wake_lists(tmp_path, change):
    sc = {"t_stop_s": 55 * US, "standby": [(10 * US, 20 * US), (25 * US, 35 * US), (40 * US, 50 * US)],
          "div_phase_at_wake": [17, 3, 60], "osc_phase_at_wake": [0.1, 0.9, 0.5]}
    with pytest.raises(ValueError):
        scenario.render(params(), dict(sc, **change), tmp_path)


#---- the follower's fit ------------------------------------------------------------------

HOLD_LOG = {"hold_droop_mv": 2.09, "hold_step_mv": -0.25, "hold_total_mv": -0.25, "hold_offset_mv": -1.97,
            "hold_source_ua": 2.97, "hold_sink_ua": 3.54, "hold_rout_kohm": 36.5, "hold_low_v": 0.039,
            "hold_high_v": 1.069}


def test_hold_figures_parse():
    assert fits.hold_figures(dict(HOLD_LOG, other=1.0)) == HOLD_LOG
    for key in HOLD_LOG:
        short = {k: v for k, v in HOLD_LOG.items() if k != key}
        with pytest.raises(RuntimeError, match=key):
            fits.hold_figures(short)
    for bad in ({"hold_sink_ua": -3.5}, {"hold_source_ua": 0.0}, {"hold_rout_kohm": float("nan")},
                {"hold_low_v": 1.1}):
        with pytest.raises(RuntimeError):
            fits.hold_figures(dict(HOLD_LOG, **bad))


def test_hold_figures_from_a_log():
    log = "\n".join(f"{k} = {v}" for k, v in HOLD_LOG.items() if k != "hold_rout_kohm")
    log += "\nhold_rout_kohm = \nError: measure  fol_z failed:\n"
    with pytest.raises(RuntimeError, match="hold_rout_kohm"):
        fits.hold_figures(fits.spicerun.figures(log))


def test_model_parameters_follower():
    m = scenario.model_parameters(params())
    assert m["r_fol"] == 36e3 and m["fol_source"] == pytest.approx(3.0e-6) and m["fol_sink"] == pytest.approx(3.5e-6)
    assert (m["fol_low"], m["fol_high"]) == (0.04, 1.07)
    for bad in ({"hold_sink_ua": 0.0}, {"hold_rout_kohm": -1.0}, {"hold_low_v": 1.2}):
        with pytest.raises(ValueError):
            scenario.model_parameters(params(**bad))
    p = params()
    del p["hold_high_v"]
    with pytest.raises(ValueError, match="hold_high_v"):
        scenario.model_parameters(p)


#---- the deck's follower and pump gate against their equations ---------------------------------

def deck_lines(names, tmp_path):
    """The rendered loop deck's lines of the named elements."""
    text, _ = scenario.render(params(), {"t_stop_s": 1e-6}, tmp_path, tmp_path / "ctl.vvp")
    return [l for l in text.splitlines() if l.split()[:1] and l.split()[0] in names]


def op_values(tmp_path, body, probes):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "probe.sp"
    deck.write_text("* probe\n" + body + "\n.control\nop\n" +
                    "".join(f"print {p}\n" for p in probes) + "quit\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    found = dict(re.findall(r"^(\S+) = ([-+0-9.eE]+)", done.stdout, re.M))
    missing = [p for p in probes if p not in found]
    assert not missing, done.stdout + done.stderr
    return {p: float(found[p]) for p in probes}


@pytest.mark.parametrize("c1, vin, hold, want_ua", [
    (0.6, 0.3, 1, 3.0),                               # far below: the source limit
    (0.6, 0.9, 1, -3.5),                              # far above: the sink limit
    (0.6, 0.6 - 0.002 - 0.036, 1, 1.0),               # 36 mV under c1 + offset through 36 kOhm
    (0.6, 0.6 - 0.002 + 0.018, 1, -0.5),
    (1.15, 1.07 - 0.018, 1, 0.5),                     # c1 above the range: held at its top
    (0.0, 0.04 + 0.036, 1, -1.0),                     # c1 below the range: held at its bottom
    (0.6, 0.3, 0, 0.0),                               # out of hold: no current
])
def test_deck_follower(tmp_path, c1, vin, hold, want_ua):
    body = "\n".join(deck_lines({"Bfol", "Bhold"}, tmp_path) +
                     [f"Vc1 c1 0 {c1}", f"Vhold hold 0 {hold}", f"Vin in 0 {vin}"])
    got = op_values(tmp_path, body, ["i(vin)"])["i(vin)"]
    assert got * 1e6 == pytest.approx(want_ua, abs=1e-3)


@pytest.mark.parametrize("hold, want", [(0, 1.0), (1, 0.0)])
def test_deck_pump_gate_follows_hold(tmp_path, hold, want):
    body = "\n".join(deck_lines({"Bpgate"}, tmp_path) +
                     ["Vp en_pump 0 1", "Vs en_sspd 0 1", "Vr en_ref 0 1", f"Vh hold 0 {hold}", "Rp pgate 0 1k"])
    assert op_values(tmp_path, body, ["v(pgate)"])["v(pgate)"] == pytest.approx(want, abs=1e-9)


def test_follower_keys_needed_with_standby(tmp_path):
    lean = {k: v for k, v in params().items() if k not in scenario.FOLLOWER_KEYS}
    m = scenario.model_parameters(lean)
    assert (m["r_fol"], m["fol_low"], m["fol_high"]) == (2e3, 0.0, 1.2)
    with pytest.raises(ValueError, match="hold_source_ua"):
        scenario.model_parameters(lean, standby=True)
    with pytest.raises(ValueError, match="hold_rout_kohm"):
        scenario.model_parameters(dict(lean, hold_source_ua=3.0))
    assert scenario.render(lean, {"t_stop_s": 1e-6}, tmp_path, tmp_path / "ctl.vvp")
    with pytest.raises(ValueError, match="hold_low_v"):
        scenario.render(lean, {"t_stop_s": 30 * US, "standby": [(10 * US, 20 * US)]}, tmp_path)
