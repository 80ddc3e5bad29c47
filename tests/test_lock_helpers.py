#-------------------------------------------------------------------------------
# test_lock_helpers.py   known answers for the lock bench's own helpers
#-------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ipdeck  # noqa: E402
import lock  # noqa: E402
import measure  # noqa: E402

PS = 1e-12
F_VCO = 8e9
T_REF = 4e-9
E0 = 1e-9
P = ipdeck.PROBES


#---- synthetic run 2 ----------------------------------------------------------------
def run2_record(cycles=8, decay=0.7, flip=None, amp_ramp=2):
    """A loop started 20 ps late: the VCO's crossing k reference cycles on lies
    20 * decay**k ps after the edge. The tank's amplitude is half its final value
    over the first amp_ramp cycles. The pump puts 2 fC/ps of the error into the filter each cycle,
    with its sign flipped in cycle flip. One supply at 1.2 V and 25 mA; vtune rises
    1 mV a nanosecond."""
    n_edges = cycles + amp_ramp + 1
    t = np.arange(0.0, E0 + T_REF * n_edges + 0.3e-9, 1 * PS)
    edges = E0 + T_REF * np.arange(n_edges)
    k = np.arange(n_edges)
    err = np.where(k < amp_ramp, 20.0, 20.0 * decay ** (k - amp_ramp)) * PS
    e_t = np.interp(t, edges, err)
    amp = np.where(t < E0 + amp_ramp * T_REF + 0.1e-9, 0.5, 1.0)
    tank = 0.6 * amp * np.sin(2 * np.pi * F_VCO * (t - E0 - e_t))
    samp = 0.5 * amp * np.sin(2 * np.pi * F_VCO * (t - E0 - e_t))
    held = samp.copy()
    ipump = np.zeros_like(t)
    ref_t, ref_v = [0.0], [0.0]
    for j, e in enumerate(edges):
        hold = (t >= e) & (t < e + T_REF / 2)
        held[hold] = np.interp(e, t, samp)
        ref_t += [e - 5 * PS, e + 5 * PS, e + T_REF / 2 - 5 * PS, e + T_REF / 2 + 5 * PS]
        ref_v += [0.0, 1.2, 1.2, 0.0]
        sign = -1.0 if j == flip else 1.0
        pulse = (t >= e + 0.2e-9) & (t < e + 0.7e-9)
        ipump[pulse] = sign * 2e-15 * err[j] / PS / 0.5e-9
    return {
        "time": t,
        P["vp"]: 1.2 + tank / 2, P["vn"]: 1.2 - tank / 2,
        P["ref"]: np.interp(t, ref_t, ref_v),
        P["hp"]: 0.4 + held / 2, P["hn"]: 0.4 - held / 2,
        P["sp"]: 0.4 + samp / 2, P["sn"]: 0.4 - samp / 2,
        P["vdd"]: np.full_like(t, 1.2), P["idd"]: np.full_like(t, -25e-3),
        P["vtune"]: 0.6 + 1e6 * t, P["ipump"]: ipump,
    }


@pytest.fixture(scope="module")
def record():
    return run2_record()


def test_cycle_figures_known_answers(record):
    fig = lock.cycle_figures(record)
    want = 20.0 * 0.7 ** np.arange(fig["counts"].size)
    assert fig["timing_err_ps"] == pytest.approx(want, abs=0.1)
    assert fig["charge_fc"] == pytest.approx(2 * want, abs=0.05)
    assert fig["counts"].tolist() == [32] * fig["counts"].size
    assert fig["slips"] == 0
    assert measure.wrong_sign(fig["timing_err_ps"], fig["charge_fc"], lock.SIGN_FLOOR) == \
        (0, int(np.count_nonzero(want >= lock.SIGN_FLOOR)))
    assert fig["power_mw"] == pytest.approx(30.0, rel=1e-6)
    assert fig["vtune_v"] == pytest.approx(0.6 + 1e6 * (fig["t_ref"] + T_REF / 2), abs=1e-6)
    assert fig["t_ref"][0] == pytest.approx(E0 + 2 * T_REF, abs=0.01 * PS)


def test_cycle_figures_flipped_pump_cycle():
    fig = lock.cycle_figures(run2_record(flip=4))
    assert fig["charge_fc"][2] < 0 < fig["timing_err_ps"][2]
    assert measure.wrong_sign(fig["timing_err_ps"], fig["charge_fc"], lock.SIGN_FLOOR)[0] == 1


def test_cycle_figures_swapped_pump_every_cycle(record):
    swapped = dict(record, **{P["ipump"]: -record[P["ipump"]]})
    fig = lock.cycle_figures(swapped)
    wrong, judged = measure.wrong_sign(fig["timing_err_ps"], fig["charge_fc"], lock.SIGN_FLOOR)
    assert wrong == judged > 0
    with pytest.raises(ValueError):
        measure.loop_zero(fig["timing_err_ps"], fig["charge_fc"])      # no balance either


def test_cycle_figures_missing_probe_raises(record):
    with pytest.raises((KeyError, ValueError)):
        lock.cycle_figures({k: v for k, v in record.items() if k != P["ipump"]})


#---- lock point and start ------------------------------------------------------------
def points(pairs):
    return [{"vtune": v, "f_hz": f} for v, f in pairs]


def tank(v, q=(0.0156, -0.0008, 0.0002)):
    """A tank whose 1/f^2 (1/GHz^2) is quadratic in x = (v - 0.6)/0.35."""
    x = (np.asarray(v) - 0.6) / 0.35
    return 1e9 / np.sqrt(q[0] + q[1] * x + q[2] * x * x)


def test_tuning_fit_recovers_the_tank_in_any_order():
    v = np.array([0.65, 0.45, 0.75, 0.55])
    fit = lock.tuning_fit(points(zip(v, tank(v))))
    assert [fit["q0"], fit["q1"], fit["q2"]] == pytest.approx([0.0156, -0.0008, 0.0002], rel=1e-9)
    assert (fit["v_lo"], fit["v_hi"]) == (0.45, 0.75)


def test_lock_point_voltage_and_slope():
    v = np.array([0.45, 0.55, 0.65, 0.75])
    fit = lock.tuning_fit(points(zip(v, tank(v))))
    v_lock, kvco = lock.lock_point(fit, float(tank(0.62)))
    assert v_lock == pytest.approx(0.62, abs=1e-9)
    assert kvco == pytest.approx((tank(0.62 + 1e-6) - tank(0.62 - 1e-6)) / 2e-6, rel=1e-5)
    assert kvco > 0


def test_lock_point_outside_the_span_raises():
    v = np.array([0.45, 0.55, 0.65, 0.75])
    fit = lock.tuning_fit(points(zip(v, tank(v))))
    for f in (tank(0.44), tank(0.76)):
        with pytest.raises(ValueError):
            lock.lock_point(fit, float(f))


@pytest.mark.parametrize("pairs", [
    [(0.45, 8.02e9), (0.55, 8.00e9), (0.65, 7.98e9)],      # falling
    [(0.45, 7.98e9), (0.55, 8.00e9)],                       # two points
    [(0.45, 7.98e9), (0.45, 7.99e9), (0.65, 8.02e9)],       # a repeated vtune
])
def test_tuning_fit_bad_points_raise(pairs):
    with pytest.raises(ValueError):
        lock.tuning_fit(points(pairs))


def test_ref_delay_moves_the_edge_by_the_error():
    per = 1 / ipdeck.F_REF
    point = {"f_hz": 8e9, "t_first": 10e-9, "timing_first": 30 * PS}
    # at the target frequency: the edge moves 30 - 20 - 1 = 9 ps later than per/4
    d = lock.ref_delay_for(point, 8e9, 20 * PS, 1 * PS)
    assert d == pytest.approx(per / 4 + 9 * PS, abs=1e-3 * PS)
    # a VCO 1 MHz slow in the fit runs faster at the lock voltage: its crossing comes
    # 1.25 ps earlier by 10 ns, so the edge must move 1.25 ps earlier too
    slow = dict(point, f_hz=8e9 - 1e6)
    assert lock.ref_delay_for(slow, 8e9, 20 * PS, 1 * PS) == pytest.approx(d - 1.25 * PS, abs=1e-3 * PS)
    # an error larger than the fit's timing wraps into the reference period
    late = lock.ref_delay_for(dict(point, timing_first=-60 * PS), 8e9, 20 * PS, 0.0)
    assert 0 <= late < per
    assert late == pytest.approx(per / 4 - 80 * PS, abs=1e-3 * PS)


def test_window_mean_known_and_bad_window():
    t = np.linspace(0.0, 10e-9, 1001)
    d = {"time": t, "v(x)": np.where(t < 5e-9, 0.4, 0.8)}
    assert lock.window_mean(d, "v(x)", 6e-9, 9e-9) == pytest.approx(0.8)
    assert lock.window_mean(d, "v(x)", 1e-9, 4e-9) == pytest.approx(0.4)
    with pytest.raises(ValueError):
        lock.window_mean(d, "v(x)", 11e-9, 12e-9)
    with pytest.raises(KeyError):
        lock.window_mean(d, "v(y)", 1e-9, 2e-9)


#---- whole-IP deck ---------------------------------------------------------------------
def test_vco_start_follows_band_and_corner():
    a = ipdeck.vco_start(11, "tt")
    b = ipdeck.vco_start(11, "ss")
    c = ipdeck.vco_start(0, "tt")
    assert a["ic"]["xip.xvco.xa.c"] == pytest.approx(0.7596 + 0.0028 * 11, abs=1e-4)
    assert b["ic"]["xip.xvco.xa.c"] > a["ic"]["xip.xvco.xa.c"] > c["ic"]["xip.xvco.xa.c"]
    assert float(a["kick"]) == pytest.approx(4.6e-3)
    assert float(b["kick"]) < float(a["kick"]) < float(ipdeck.vco_start(11, "ff")["kick"])
    with pytest.raises(KeyError):
        ipdeck.vco_start(11, "none")


def test_start_kicks_both_tanks_and_the_quadrature_divider():
    lines = ipdeck.start(0.6, 8, "ss")
    assert lines[0].count("=0.6000") == len(ipdeck.FILTER_IC)
    assert "v(xip.xvco.xa.c)=0.8495" in lines[0]
    kicks = {l.split()[1] + " " + l.split()[2] for l in lines[1:]}
    assert kicks == {"xip.na xip.pa", "xip.nb xip.pb", "xip.xquad.mi_n xip.xquad.mi_p"}


def test_band_levels_lsb_first_and_range():
    assert ipdeck.band_levels(11) == {"b0": 1, "b1": 1, "b2": 0, "b3": 1, "b4": 0}
    assert ipdeck.band_levels(16) == {"b0": 0, "b1": 0, "b2": 0, "b3": 0, "b4": 1}
    for bad in (-1, 32, 1.5, True):
        with pytest.raises(ValueError):
            ipdeck.band_levels(bad)


def test_controls_pump_and_helper_levels():
    lines = ipdeck.controls(11, pump=True)
    assert "ven_pump en_pump 0 {vdd}" in lines
    assert "ven_fll en_fll 0 0" in lines
    assert "vhold hold 0 0" in lines
    assert "ven_pump en_pump 0 0" in ipdeck.controls(11, pump=False)


def test_instance_loads_every_lane():
    lines = ipdeck.instance()
    loads = [l for l in lines if l.startswith("cl")]
    assert len(loads) == 16
    assert all(math.isclose(float(l.split()[-1]), 50e-15) for l in loads)


def test_reference_edges_and_period():
    src = ipdeck.reference(1e-9)[0].split("(")[1].rstrip(")").split()
    rise, width, period = float(src[3]), float(src[5]), float(src[6])
    assert rise == pytest.approx(125e-12)          # 100 ps from 10 to 90 %
    assert period == pytest.approx(4e-9)
    assert width + rise == pytest.approx(2e-9)     # 50 % duty at the mid points


def test_line_estimate_and_falling_ends():
    pts = points([(0.45, 7.97e9), (0.75, 8.03e9)])
    assert lock.line_estimate(pts, 8.0e9) == pytest.approx(0.6)
    with pytest.raises(ValueError):
        lock.line_estimate(points([(0.45, 8.03e9), (0.75, 7.97e9)]), 8.0e9)


#---- the model of a start in lock and run 1's length -----------------------------------
BLOCKS = {
    "det_gain_mv_per_ps": -12.4, "det_sat_v": 0.3, "det_zero_ps": 0.5, "pump_gmtau_fc_per_v": 170.0,
    "pump_resid_fc": 0.0, "pulse_delay_ps": 250.0, "pulse_width_ps": 620.0, "lpf_r_ohm": 3.08e3,
    "lpf_c1_pf": 50.0, "lpf_c2_pf": 3.41, "lpf_th_lo_v": 0.3, "lpf_th_hi_v": 0.9, "lpf_tap01_v": 0.25,
    "lpf_tap10_v": 0.6, "lpf_tap11_v": 0.95, "lpf_rtap01_ohm": 1e3, "lpf_rtap10_ohm": 1e3,
    "lpf_rtap11_ohm": 1e3,
}


def test_locked_model_oscillator_is_the_points_tank():
    v = np.array([0.45, 0.62, 0.75])
    fit = lock.tuning_fit(points(zip(v, tank(v))))
    p = lock.locked_model(BLOCKS, fit, 0.5, 1.14)
    for band in (0, 8, 31):
        for vt in (0.5, 0.62, 0.7):
            assert lock.scenario.oscillator_hz(p, band, vt) == pytest.approx(float(tank(vt)), rel=1e-12)
    m = lock.scenario.model_parameters(p)
    assert m["vdd"] == 1.14 and m["amp_v"] == 0.5
    assert m["det_k"] == pytest.approx(12.4e9 / (2 * math.pi * 8e9))
    # the helper delivers no charge at any skew
    assert all(m[f"m{side}{k}"] == 0.0 for side in "ud" for k in range(1, 9))


def test_run1_length_grows_as_the_loop_slows():
    fit = lock.tuning_fit(points(zip([0.45, 0.62, 0.75], tank([0.45, 0.62, 0.75]))))
    p = lock.locked_model(BLOCKS, fit, 0.5, 1.14)
    fast = lock.run1_length(lock.loop_equations(p, 185e6))
    slow = lock.run1_length(lock.loop_equations(p, 92.5e6))
    assert lock.LAST <= fast < slow <= lock.RUN1_MAX
    # the rule itself: the last 20 of the chosen count meet the rms, one cycle fewer does not
    eq = lock.loop_equations(p, 185e6)
    _, err = lock.loop.cycle_response(fast, eq, lock.ERR0)
    assert measure.rms(err[-lock.LAST:] * 1e12) <= lock.SETTLE_RMS
    assert measure.rms(err[-lock.LAST - 1:-1] * 1e12) > lock.SETTLE_RMS


def test_run1_length_raises_when_the_loop_does_not_settle():
    fit = lock.tuning_fit(points(zip([0.45, 0.62, 0.75], tank([0.45, 0.62, 0.75]))))
    p = lock.locked_model(BLOCKS, fit, 0.5, 1.14)
    with pytest.raises(ValueError):
        lock.run1_length(lock.loop_equations(p, 5e6))
    with pytest.raises(ValueError):
        lock.loop_equations(dict(p, lpf_r_ohm=float("nan")), 185e6)
