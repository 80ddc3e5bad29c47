#-------------------------------------------------------------------------------
# test_fits.py   known answers for the block fits' measurements
#-------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import fits  # noqa: E402

F0 = 8e9


#---- oscillator ----------------------------------------------------------------

def test_trap_frequency_undoes_the_rule():
    h = 3e-12
    f = 7.9e9
    measured = 2 * math.atan(2 * math.pi * f * h / 2) / h / (2 * math.pi)
    assert fits.trap_frequency(measured, h) == pytest.approx(f, rel=1e-12)
    assert measured < f


def test_trap_frequency_step_too_long():
    with pytest.raises(ValueError):
        fits.trap_frequency(8e9, 40e-12)


def test_window_frequency_and_amplitude():
    t = np.arange(0, 3e-9, 0.2e-12)
    vd = 0.55 * np.sin(2 * math.pi * 7.95e9 * t + 0.3)
    f = fits.window_frequency(t, vd, 1e-9, 2e-9, 1e-18)
    assert f == pytest.approx(7.95e9, rel=1e-5)
    assert fits.window_amplitude(t, vd, 1e-9, 2e-9) == pytest.approx(0.55, rel=1e-3)
    with pytest.raises(ValueError):
        fits.window_amplitude(t, vd, 5e-9, 6e-9)


def synthetic_tank(bands, vts):
    p = {f"vco_q{i}_per_ghz2": c for i, c in enumerate([0.0145, -3e-4, -2e-4, 1e-4, 1e-4, -5e-5, 2e-5])}
    p.update(vco_qb1_per_ghz2=1.2e-4, vco_qb2_per_ghz2=-5e-9, vco_qbx_per_ghz2=2e-7)
    return p, fits.tank_hz(p, bands, vts)


def test_fit_tank_recovers_a_known_tank():
    pts = [(b, v) for b, vs in fits.VCO_BANDS.items() for v in vs]
    bands, vts = np.array(pts).T
    p, f = synthetic_tank(bands, vts)
    coef, misfit = fits.fit_tank(bands, vts, f)
    assert misfit < 1e-3
    for k, v in p.items():
        assert coef[k] == pytest.approx(v, rel=1e-6, abs=1e-12)
    # the fitted tank gives 8 GHz where the known one does
    assert fits.tank_hz(coef, 12, 0.63) == pytest.approx(fits.tank_hz(p, 12, 0.63), rel=1e-9)


@pytest.mark.parametrize("where", [0, -1])
def test_fit_tank_misfit_is_the_worst_point(where):
    pts = [(b, v) for b, vs in fits.VCO_BANDS.items() for v in vs]
    bands, vts = np.array(pts).T
    _, f = synthetic_tank(bands, vts)
    f = f.copy()
    f[where] += 30e6
    _, misfit = fits.fit_tank(bands, vts, f)
    assert 10 < misfit < 30


def test_fit_tank_bad_inputs():
    with pytest.raises(ValueError):
        fits.fit_tank([16, 16, 16], [0.3, 0.6, 0.9], [7.8e9, 7.9e9, 8e9])     # too few
    with pytest.raises(ValueError):
        fits.fit_tank([16] * 12, np.linspace(0.25, 0.95, 12), np.full(12, 8e9))  # one band
    pts = [(b, v) for b, vs in fits.VCO_BANDS.items() for v in vs]
    bands, vts = np.array(pts).T
    _, f = synthetic_tank(bands, vts)
    f[3] = np.nan
    with pytest.raises(ValueError):
        fits.fit_tank(bands, vts, f)


def test_vco_schedule_windows():
    windows, vt, t_end = fits.vco_schedule((0.25, 0.6))
    assert windows[0] == pytest.approx((fits.T_FIRST, fits.T_FIRST + fits.T_WINDOW))
    assert windows[1][0] == pytest.approx(fits.T_FIRST + fits.T_WINDOW + fits.T_STEP)
    assert t_end == pytest.approx(windows[1][1])
    assert vt[0] == (0.0, 0.25) and vt[-1][1] == 0.6


#---- detector and pump --------------------------------------------------------

def test_fit_detector_recovers_gain_and_zero():
    d = np.arange(-30, 31, 10) * 1e-12
    h = fits.detector_curve(d, 0.32, 0.48, 0.8e-12)
    out = fits.fit_detector(d, h)
    assert out["det_gain_mv_per_ps"] == pytest.approx(-0.32 * 2 * math.pi * F0 * 1e-9, rel=1e-4)
    assert out["det_zero_ps"] == pytest.approx(0.8, abs=1e-3)
    assert out["det_sat_v"] == pytest.approx(0.48, rel=1e-3)


def test_fit_detector_twice_the_gain():
    d = np.arange(-30, 31, 10) * 1e-12
    a = fits.fit_detector(d, fits.detector_curve(d, 0.2, 3.0, 0.0))
    b = fits.fit_detector(d, fits.detector_curve(d, 0.4, 3.0, 0.0))
    assert b["det_gain_mv_per_ps"] / a["det_gain_mv_per_ps"] == pytest.approx(2.0, rel=1e-3)


def test_fit_detector_rejects_the_wrong_sign_and_bad_input():
    d = np.arange(-30, 31, 10) * 1e-12
    h = fits.detector_curve(d, 0.3, 0.5, 0.0)
    with pytest.raises(ValueError):
        fits.fit_detector(d, -h)
    with pytest.raises(ValueError):
        fits.fit_detector(d[:3], h[:3])
    h2 = h.copy()
    h2[2] = np.nan
    with pytest.raises(ValueError):
        fits.fit_detector(d, h2)


def test_fit_pump_line():
    h = np.linspace(-0.3, 0.3, 7)
    q = -105.0 * h - 0.8
    out = fits.fit_pump(h, q)
    assert out["pump_gmtau_fc_per_v"] == pytest.approx(105.0, rel=1e-9)
    assert out["pump_resid_fc"] == pytest.approx(-0.8, abs=1e-9)
    with pytest.raises(ValueError):
        fits.fit_pump(h, -q)                      # charge rising with hp - hn
    assert out["pump_line_dev_fc"] == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ValueError):
        fits.fit_pump(h + 1.0, q)                 # nothing inside the span
    bent = q + np.where(np.abs(h) > 0.25, 3.0, 0.0)
    assert fits.fit_pump(h, bent)["pump_line_dev_fc"] > 1.0


def test_zero_crossing():
    assert fits.zero_crossing([1, 2, 3], [-1, 1, 3]) == pytest.approx(1.5)
    assert fits.zero_crossing([3, 2, 1], [3, 1, -1]) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        fits.zero_crossing([1, 2, 3], [1, 2, 3])
    with pytest.raises(ValueError):
        fits.zero_crossing([1, 2, 3, 4], [-1, 1, -1, 1])


def test_sweep_cycles_known_record():
    dt = 1e-12
    t = np.arange(0, 25e-9, dt)
    per = 4e-9
    ph = (t - 0.49e-9) % per
    ref = 1.2 * np.clip(np.minimum(ph / 20e-12, (2.02e-9 - ph) / 20e-12), 0, 1) * (t >= 0.49e-9)
    pulse = np.where(((t - 0.5e-9) % per > 0.18e-9) & ((t - 0.5e-9) % per < 0.64e-9), 1.2, 0.0) * (t >= 0.5e-9)
    delay = 7e-12
    vpn = np.sin(2 * math.pi * F0 * (t - 0.5e-9 - delay))
    hd = np.full(t.size, -0.12)
    iq = np.where(pulse > 0.6, 20e-6, 0.0)
    rows = fits.sweep_cycles(t, vpn, ref, hd, pulse, iq, 1.2)
    d, h, q, pd, pw = rows[0]
    assert d == pytest.approx(delay, abs=0.2e-12)
    assert h == pytest.approx(-0.12)
    assert q == pytest.approx(20e-6 * 0.46e-9 * 1e15, rel=5e-3)
    assert pd == pytest.approx(0.18e-9, abs=2e-12)
    assert pw == pytest.approx(0.46e-9, abs=2e-12)


#---- filter ------------------------------------------------------------------------

def test_filter_elements_known_network():
    r, c1, c2 = 2.5e3, 50e-12, 50e-12 / 15

    def z(f):
        s = 2j * math.pi * f
        return 1 / (s * c2 + s * c1 / (1 + s * r * c1))

    out = fits.filter_elements(z(1e3), z(5e6))
    assert out["lpf_r_ohm"] == pytest.approx(r, rel=1e-6)
    assert out["lpf_c1_pf"] == pytest.approx(50.0, rel=1e-6)
    assert out["lpf_c2_pf"] == pytest.approx(50 / 15, rel=1e-5)
    with pytest.raises(ValueError):
        fits.filter_elements(0, z(5e6))
    with pytest.raises(ValueError):
        fits.filter_elements(-z(1e3), z(5e6))


def test_settle_tau():
    t = np.linspace(0, 2e-6, 20001)
    v = 0.6 + (0.0 - 0.6) * np.exp(-(t - 0.1e-6).clip(0) / 170e-9)
    assert fits.settle_tau(t, v, 0.1e-6, 0.6, 0.15e-6, 0.45e-6) == pytest.approx(170e-9, rel=1e-4)
    with pytest.raises(ValueError):
        fits.settle_tau(t, np.full(t.size, 0.3), 0.1e-6, 0.6, 0.15e-6, 0.45e-6)


#---- helper pump ---------------------------------------------------------------------

SKEWS = np.array([0, 45, 55, 62, 70, 85, 150, 300, -45, -55, -62, -70, -85, -150, -300], float)


def known_pump(s):
    up = np.where(s > 58, 2.5 * (s + 30), 0.0)
    dn = np.where(s < -52, -1.8 * (-s + 40), 0.0)
    return up + dn


def test_fit_dead_zone_both_sides():
    q = known_pump(SKEWS)
    edge, gain, s0 = fits.fit_dead_zone(SKEWS, q, +1)
    assert 55 < edge < 62
    assert gain == pytest.approx(2.5, rel=1e-9)
    assert s0 == pytest.approx(-30, abs=1e-6)
    edge, gain, s0 = fits.fit_dead_zone(SKEWS, q, -1)
    assert 45 < edge < 55
    assert gain == pytest.approx(1.8, rel=1e-9)
    assert s0 == pytest.approx(-40, abs=1e-6)


def test_fit_dead_zone_bad_inputs():
    with pytest.raises(ValueError):
        fits.fit_dead_zone(SKEWS, np.zeros(SKEWS.size), +1)      # never passes 5 fC
    with pytest.raises(ValueError):
        fits.fit_dead_zone(SKEWS, -known_pump(SKEWS), +1)        # the wrong sign


def test_charge_table_starts_at_the_last_zero():
    q = known_pump(SKEWS)
    tab = fits.charge_table(SKEWS, q, +1)
    assert len(tab) == fits.FLL_SEGMENTS
    assert tab[0] == (55.0, 0.0)
    assert tab[1] == (62.0, pytest.approx(2.5 * 92))
    tab = fits.charge_table(SKEWS, q, -1)
    assert tab[0] == (45.0, 0.0)
    assert tab[6][0] == 300.0
    # padded with the last slope continued
    assert tab[7][0] == 400.0
    assert tab[7][1] == pytest.approx(tab[6][1] + 100 * (tab[6][1] - tab[5][1]) / 150)
    with pytest.raises(ValueError):
        fits.charge_table(SKEWS, q, -1, n=5)


def test_compliance_poly_known():
    c1, c2 = fits.compliance_poly(1.2, 0.7)
    for v, want in ((0.25, 1.2), (0.6, 1.0), (0.95, 0.7)):
        assert 1 + c1 * (v - 0.6) + c2 * (v - 0.6) ** 2 == pytest.approx(want, rel=1e-12)


def test_fll_cycles_known_record():
    dt = 1e-12
    t = np.arange(0, 10e-9, dt)
    times = np.array([1.5e-9, 5.5e-9])
    skews = [80e-12, -120e-12]
    ref = np.zeros(t.size)
    div = np.zeros(t.size)
    iout = np.zeros(t.size)
    for t0, s in zip(times, skews):
        ref[(t >= t0) & (t < t0 + 2e-9)] = 1.2
        div[(t >= t0 + s) & (t < t0 + s + 2e-9)] = 1.2
        a, b = sorted((t0, t0 + s))
        iout[(t >= a) & (t < b)] = 2e-3 * np.sign(s)
    skew, q = fits.fll_cycles(t, ref, div, iout, times, 1.2)
    assert skew == pytest.approx(skews, abs=2e-12)
    assert q == pytest.approx([160.0, -240.0], rel=0.02)


#---- start -------------------------------------------------------------------------

def test_start_times_known():
    dt = 2e-12
    t = np.arange(0, 150e-9, dt)
    t_en = fits.T_EN
    a = 0.6 * np.clip((t - t_en) / 40e-9, 0, 1)
    f = np.where(t < t_en + 70e-9, F0 + 30e6, F0)
    v = a * np.sin(2 * math.pi * np.cumsum(f) * dt)
    out = fits.start_times(t, v, h=1e-18)
    assert out["start_amp_ns"] == pytest.approx(36.0, abs=0.5)
    assert out["start_freq_ns"] == pytest.approx(70.0, abs=2.1)
    assert out["start_df_mhz"] == pytest.approx(30.0, abs=1.0)
    with pytest.raises(ValueError):
        fits.start_times(t, np.zeros(t.size), h=1e-18)


def test_settled_amplitude_recovers_the_asymptote():
    t = np.arange(0, 60e-9, 125e-12)
    for final in (0.5, 1.0):
        peaks = final - 0.08 * final * np.exp(-t / 25e-9)
        assert fits.settled_amplitude(t, peaks, 0.0) == pytest.approx(final, rel=2e-3)


def test_settled_amplitude_from_above():
    t = np.arange(0, 60e-9, 125e-12)
    peaks = 0.55 + 0.04 * np.exp(-t / 15e-9)
    assert fits.settled_amplitude(t, peaks, 0.0) == pytest.approx(0.55, rel=2e-3)


def test_settled_amplitude_refuses_a_short_or_garbled_record():
    t = np.arange(0, 60e-9, 125e-12)
    peaks = 0.5 - 0.04 * np.exp(-t / 25e-9)
    with pytest.raises(ValueError):
        fits.settled_amplitude(t, peaks, 50e-9)
    with pytest.raises(ValueError):
        fits.settled_amplitude(t[:30], peaks[:30], 0.0)
    bad = peaks.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        fits.settled_amplitude(t, bad, 0.0)


#---- fits side by side ---------------------------------------------------------

def _stand_ins(monkeypatch, seen):
    """Each fit returns a value that names its inputs, so a wrong argument shows."""
    def fit(name, keys):
        def run(corner, run_dir, *args):
            seen.append(name)
            return {key: (name, args) for key in keys} | {"points": [], "sweep": []}
        return run
    monkeypatch.setattr(fits, "fit_bias", lambda corner, run_dir: {"bias_leg_ua": 10.0, "flat_leg_ua": 8.0})
    monkeypatch.setattr(fits, "fit_vco", fit("vco", ["vco_amp_v_copy"]))
    monkeypatch.setattr(fits, "operating_vtune", lambda p, f: 0.61)
    monkeypatch.setattr(fits, "fit_sspd", fit("sspd", ["det_gain"]))
    monkeypatch.setattr(fits, "fit_hold", fit("hold", ["hold_droop_mv"]))
    for name in ("lpf", "fll", "start"):
        monkeypatch.setattr(fits, f"fit_{name}", fit(name, [f"{name}_value"]))


def test_parameters_same_with_workers(monkeypatch, tmp_path):
    runs = []
    for workers in (1, 4):
        seen = []
        _stand_ins(monkeypatch, seen)
        monkeypatch.setattr(fits, "fit_vco", lambda c, d, ileg, iflat, workers=1:
                            {"vco_amp_v": 0.58, "vco_legs": (ileg, iflat), "points": []})
        runs.append((fits.parameters("tt", tmp_path, workers=workers), sorted(seen)))
    assert runs[0] == runs[1]
    p = runs[0][0]
    assert p["bias_leg_ua"] == 10.0 and p["flat_leg_ua"] == 8.0
    assert p["vco_legs"] == (10.0, 8.0)
    assert p["det_gain"] == ("sspd", (0.58, 0.61, 10.0, 8.0))
    assert p["hold_droop_mv"] == ("hold", (10.0, 0.61))
    assert p["start_value"] == ("start", (8.0,))
    assert p["fll_value"] == ("fll", (8.0,))
    assert p["lpf_value"] == ("lpf", (10.0,))
    assert "points" not in p and "sweep" not in p


def test_parameters_without_hold(monkeypatch, tmp_path):
    seen = []
    _stand_ins(monkeypatch, seen)
    monkeypatch.setattr(fits, "fit_vco", lambda c, d, ileg, iflat, workers=1: {"vco_amp_v": 0.5})
    p = fits.parameters("tt", tmp_path, hold=False, workers=3)
    assert "hold" not in seen
    assert p["hold_droop_mv"] == 0.0 and p["hold_offset_mv"] == 0.0


@pytest.mark.parametrize("workers", [1, 3])
def test_parameters_for_the_crossover_alone(monkeypatch, tmp_path, workers):
    seen = []
    _stand_ins(monkeypatch, seen)
    monkeypatch.setattr(fits, "fit_vco", lambda c, d, ileg, iflat, workers=1: {"vco_amp_v": 0.5})
    p = fits.parameters("tt", tmp_path, hold=False, helper=False, workers=workers)
    assert sorted(seen) == ["lpf", "sspd"]
    assert "start_value" not in p and "fll_value" not in p
    assert p["lpf_value"] == ("lpf", (10.0,))


def test_parameters_fit_failure_raises(monkeypatch, tmp_path):
    seen = []
    _stand_ins(monkeypatch, seen)
    monkeypatch.setattr(fits, "fit_vco", lambda c, d, ileg, iflat, workers=1: {"vco_amp_v": 0.5})

    def broken(corner, run_dir, iflat):
        raise RuntimeError("ngspice failed")
    monkeypatch.setattr(fits, "fit_fll", broken)
    with pytest.raises(RuntimeError):
        fits.parameters("tt", tmp_path, workers=4)


#---- bias legs -------------------------------------------------------------------

def test_bias_legs_known():
    assert fits.bias_legs({"beta_ua": 10.2, "flat_ua": 9.4}) == {"bias_leg_ua": 10.2, "flat_leg_ua": 9.4}
    assert fits.bias_legs({"flat_ua": 10.2, "beta_ua": 9.4}) == {"bias_leg_ua": 9.4, "flat_leg_ua": 10.2}


@pytest.mark.parametrize("figs", [{"beta_ua": 10.0}, {"flat_ua": 10.0}, {"ileg_ua": 10.0},
                                  {"beta_ua": 10.0, "flat_ua": 0.01}, {"beta_ua": 100.0, "flat_ua": 10.0}])
def test_bias_legs_missing_or_not_a_leg(figs):
    with pytest.raises(RuntimeError):
        fits.bias_legs(figs)


def test_fit_decks_feed_each_leg_its_own_current():
    """Flat legs (both cores, the detector, the helper's pump) take iflat, the others ileg."""
    flat = {"ib_vcoa", "ib_vcob", "ib_sspd", "ib_a", "ib_b", "ib"}
    beta = {"ib_pump", "ib_div", "ib_lpf", "ib_quad"}
    found = {}
    for deck in sorted((ROOT / "model").glob("fit_*.sp")):
        for line in deck.read_text().splitlines():
            words = line.split()
            if words and words[0].upper().startswith("I") and len(words) > 3 and words[2].startswith("ib"):
                field = "iflat" if "{iflat}" in line else "ileg" if "{ileg}" in line else None
                found[(deck.name, words[2])] = field
    assert found, "no bias leg sources in the fit decks"
    for (deck, node), field in found.items():
        assert field == ("iflat" if node in flat else "ileg"), (deck, node, field)
        assert node in flat | beta
