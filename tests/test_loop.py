#-------------------------------------------------------------------------------
# test_loop.py   known answers for the loop's equations
#-------------------------------------------------------------------------------
# Values in seconds are compared with abs=0: pytest.approx's default absolute tolerance
# (1e-12) would pass any picosecond.
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import loop  # noqa: E402

F0 = 32 * 250e6


def r_only(**over):
    """A filter that is R alone above a few mHz: C1 huge, no C2."""
    return loop.params(c1_f=1.0, c2_f=0.0, **over)


# ---- loop.py: known answers ----

def test_kpd_known_answer():
    p = loop.params(gm_s=1e-3, tau_p_s=1e-9, fref_hz=1e8, as_v=0.5)
    assert loop.kpd(p) == pytest.approx(5e-5, rel=1e-12)
    assert loop.kpd(dict(p, as_v=1.0)) == pytest.approx(1e-4, rel=1e-12)


def test_r_only_crossover_is_kpd_r_kvco():
    p = r_only()
    want = loop.kpd(p) * p["r_ohm"] * (2 * math.pi * p["kvco_hz_per_v"]) / (2 * math.pi)
    assert loop.crossover_hz(p) == pytest.approx(want, rel=1e-6)
    # an R-only loop is a first-order loop: 90 deg of margin
    assert loop.phase_margin_deg(p) == pytest.approx(90.0, abs=0.01)


def test_kvco_factor_two_moves_fc_two():
    p = r_only()
    assert loop.crossover_hz(dict(p, kvco_hz_per_v=300e6)) / loop.crossover_hz(p) \
        == pytest.approx(2.0, rel=1e-6)
    # with the real filter near its zero the move is less than 2x, but not much less
    q = loop.params()
    up = loop.crossover_hz(dict(q, kvco_hz_per_v=300e6)) / loop.crossover_hz(q)
    down = loop.crossover_hz(q) / loop.crossover_hz(dict(q, kvco_hz_per_v=75e6))
    assert 1.7 < up < 2.0 and 1.7 < down < 2.0


def test_zero_and_pole():
    p = loop.params()
    assert loop.zero_hz(p) == pytest.approx(1 / (2 * math.pi * 2.5e3 * 50e-12), rel=1e-12)
    assert loop.pole_hz(p) == pytest.approx(16 * loop.zero_hz(p), rel=1e-12)   # C2 = C1/15
    # without C2, Z = R + 1/(s C1): -45 deg exactly at the zero, |Z| = R*sqrt(2)
    q = loop.params(c2_f=0.0)
    z = complex(loop.z_filter(2j * math.pi * loop.zero_hz(q), q))
    assert math.degrees(np.angle(z)) == pytest.approx(-45.0, abs=1e-9)
    assert abs(z) == pytest.approx(q["r_ohm"] * math.sqrt(2), rel=1e-12)
    assert loop.pole_hz(q) == math.inf


def test_phase_margin_matches_zero_pole_formula():
    p = loop.params()
    fc = loop.crossover_hz(p)
    want = math.degrees(math.atan(fc / loop.zero_hz(p)) - math.atan(fc / loop.pole_hz(p)))
    assert loop.phase_margin_deg(p) == pytest.approx(want, abs=1e-6)


def test_plan_parameters_meet_plan():
    p = loop.params()
    assert loop.crossover_hz(p) == pytest.approx(loop.FC_TARGET_HZ, rel=0.01)
    assert loop.phase_margin_deg(p) >= loop.PM_MIN_DEG
    assert loop.zero_hz(p) == pytest.approx(loop.FC_TARGET_HZ / 4, rel=0.05)


def test_gm_tau_p_for_hits_target():
    p = loop.params()
    for f in (3e6, 5e6, 8e6):
        g = loop.gm_tau_p_for(f, p)
        q = dict(p, gm_s=g / p["tau_p_s"])
        assert loop.crossover_hz(q) == pytest.approx(f, rel=1e-6)
    # twice the Kvco needs less Gm*tau_p, in the right direction
    assert loop.gm_tau_p_for(5e6, dict(p, kvco_hz_per_v=300e6)) < loop.gm_tau_p_for(5e6, p)


def test_step_response_sign_and_ends():
    p = loop.params()
    t = np.array([0.0, 4e-9, 40e-9, 3e-6])
    e = loop.step_response(t, p, 20e-12)
    assert e[0] == pytest.approx(20e-12, rel=1e-9, abs=0)
    assert 0 < e[1] < 20e-12 and e[2] < e[1]             # a late VCO is pulled in
    assert abs(e[3]) < 1e-16
    assert np.allclose(loop.step_response(t, p, -20e-12), -e, rtol=1e-9, atol=1e-20)


def test_cycle_response_sign():
    p = loop.params()
    _, up = loop.cycle_response(3, p, 20e-12)
    _, dn = loop.cycle_response(3, p, -20e-12)
    assert up[0] == pytest.approx(20e-12, rel=1e-9, abs=0) and 0 < up[1] < up[0]
    assert dn[0] == pytest.approx(-20e-12, rel=1e-9, abs=0) and dn[0] < dn[1] < 0
    assert np.allclose(up, -dn, rtol=1e-9, atol=1e-20)


def test_cycle_response_first_cycle_known_answer():
    # R so large that C2 alone integrates the pulse: v_in ramps to Q/C2 during the pulse
    # and stays; the VCO gains Kvco*Q/C2*(T - d - tau_p/2) cycles' worth of time.
    p = loop.params(r_ohm=1e15, pulse_delay_s=2e-9)   # a long delay, so that it shows
    err0 = 5e-12
    th0 = 2 * math.pi * F0 * err0
    q = p["gm_s"] * p["as_v"] * math.sin(th0) * p["tau_p_s"]
    t_ref = 1 / p["fref_hz"]
    dt = p["kvco_hz_per_v"] * q / p["c2_f"] * (t_ref - p["pulse_delay_s"] - p["tau_p_s"] / 2) / F0
    _, e = loop.cycle_response(3, p, err0)
    assert e[1] == pytest.approx(err0 - dt, rel=1e-6, abs=0)
    # second cycle: the first charge stays on C2 the whole cycle, the second from its pulse
    q2 = p["gm_s"] * p["as_v"] * math.sin(2 * math.pi * F0 * e[1]) * p["tau_p_s"]
    dt2 = p["kvco_hz_per_v"] / p["c2_f"] / F0 * (
        q * t_ref + q2 * (t_ref - p["pulse_delay_s"] - p["tau_p_s"] / 2))
    assert e[2] == pytest.approx(e[1] - dt2, rel=1e-6, abs=0)
    _, el = loop.cycle_response(2, p, err0, detector="linear")
    dtl = dt * th0 / math.sin(th0)
    assert el[1] == pytest.approx(err0 - dtl, rel=1e-6, abs=0)


def test_cycle_and_continuous_agree_on_small_step():
    p = loop.params()
    t, e = loop.cycle_response(200, p, 1e-12, detector="linear")
    ec = loop.step_response(t, p, 1e-12)
    assert np.max(np.abs(e - ec)) < 0.06e-12           # within 6 % of the step


def test_sweep_orders():
    p = loop.params()
    rows = loop.sweep(p, kvcos_hz_per_v=(250e6, 100e6), as_scale=(1.3, 0.7))
    fcs = {(kv, round(a, 3)): f for kv, a, f, _ in rows}
    assert fcs[(250e6, 0.65)] > fcs[(250e6, 0.35)] > fcs[(100e6, 0.35)]
    assert fcs[(100e6, 0.65)] > fcs[(100e6, 0.35)]


def test_main_prints_figures(capsys):
    assert loop.main([]) == 0
    out = capsys.readouterr().out
    for name in ("fc_mhz", "pm_deg", "gm_tau_p_needed_us_ns", "sweep_fc_min_mhz", "sweep_pm_min_deg"):
        assert f"\n{name} = " in out


# ---- loop.py: bad inputs ----

@pytest.mark.parametrize("over", [
    {"kvco_hz_per_v": -150e6}, {"fref_hz": 0.0}, {"as_v": float("nan")}, {"gm_s": -1e-4},
    {"r_ohm": -1.0}, {"c1_f": 0.0}, {"tau_p_s": 5e-9}, {"gm_s": "2e-4"}, {"n": True},
])
def test_bad_parameters_raise(over):
    with pytest.raises(ValueError):
        loop.params(**over)


def test_bad_calls_raise():
    p = loop.params()
    with pytest.raises(ValueError):
        loop.params(kvco=150e6)                          # unknown name
    q = dict(p)
    del q["gm_s"]
    with pytest.raises(ValueError):
        loop.kpd(q)
    with pytest.raises(ValueError):
        loop.open_loop(0.0, p)
    with pytest.raises(ValueError):
        loop.crossover_hz(p, f_lo=1e8, f_hi=1e9)         # no crossing in range
    with pytest.raises(ValueError):
        loop.cycle_response(0, p, 1e-12)
    with pytest.raises(ValueError):
        loop.cycle_response(5, p, 1e-12, detector="cos")
    with pytest.raises(ValueError):
        loop.step_response([-1e-9], p, 1e-12)
    with pytest.raises(ValueError):
        loop.state_matrix(dict(p, c2_f=0.0))
    with pytest.raises(ValueError):
        loop.gm_tau_p_for(0.0, p)
