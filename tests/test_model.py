#-------------------------------------------------------------------------------
# test_model.py   known answers for the phase-domain model and its bench
#-------------------------------------------------------------------------------
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import fits      # noqa: E402
import loop      # noqa: E402
import model     # noqa: E402  benches/model.py
import scenario  # noqa: E402


def params(**over):
    """A complete parameter set of the loop's blocks, typed in for the tests."""
    p = dict(vco_vmid_v=0.6, vco_vhalf_v=0.35, vco_amp_v=0.55, vco_q0_per_ghz2=0.014172,
             vco_q1_per_ghz2=-2.05e-4, vco_q2_per_ghz2=0.0, vco_q3_per_ghz2=0.0, vco_q4_per_ghz2=0.0,
             vco_q5_per_ghz2=0.0, vco_q6_per_ghz2=0.0, vco_qb1_per_ghz2=1.24e-4, vco_qb2_per_ghz2=0.0, vco_qbx_per_ghz2=0.0,
             det_gain_mv_per_ps=-20.0, det_sat_v=30.0, det_zero_ps=0.5, pump_gmtau_fc_per_v=108.0,
             pump_resid_fc=0.0, pulse_delay_ps=180.0, pulse_width_ps=460.0, lpf_r_ohm=2640.0,
             lpf_c1_pf=51.2, lpf_c2_pf=3.2, lpf_th_lo_v=0.3, lpf_th_hi_v=0.9, lpf_tap01_v=0.25,
             lpf_tap10_v=0.6, lpf_tap11_v=0.95, lpf_rtap01_ohm=3000.0, lpf_rtap10_ohm=3000.0,
             lpf_rtap11_ohm=3000.0, hold_droop_mv=1.0, hold_offset_mv=-2.0, hold_source_ua=3.0,
             hold_sink_ua=3.5, hold_rout_kohm=36.0, hold_low_v=0.04, hold_high_v=1.07, fll_cu1_per_v=0.0,
             fll_cu2_per_v2=0.0, fll_cd1_per_v=0.0, fll_cd2_per_v2=0.0, start_amp_ns=50.0,
             start_df_mhz=0.0, vdd_v=1.2)
    tables = {"up": [(56.5, 0), (63.7, 50), (71.8, 203), (86.4, 301), (151.4, 514), (301.4, 928), (401.4, 1204), (501.4, 1480)],
              "dn": [(53.6, 0), (60.6, 80), (68.6, 161), (83.6, 212), (148.6, 353), (298.6, 631), (398.6, 816), (498.6, 1001)]}
    for side, tab in tables.items():
        for k, (s, q) in enumerate(tab, start=1):
            p[f"fll_{side}{k}_ps"] = s
            p[f"fll_{side}{k}_fc"] = q
    p.update(over)
    return p


#---- parameters ------------------------------------------------------------------

def test_model_parameters_scale():
    m = scenario.model_parameters(params())
    assert m["gm_s"] == pytest.approx(108e-15 / 460e-12, rel=1e-12)
    # 20 mV/ps on an 8 GHz sine: k = 20e9 / (2 pi 8e9) V
    assert m["det_k"] == pytest.approx(20e9 / (2 * math.pi * 8e9), rel=1e-12)
    assert m["det_ph0"] == pytest.approx(-0.5e-12 * 8e9, rel=1e-12)
    assert m["tau_a"] == pytest.approx(50e-9 / 3.89, rel=1e-12)


def test_model_parameters_missing_and_garbled():
    p = params()
    del p["lpf_c1_pf"]
    with pytest.raises(ValueError, match="lpf_c1_pf"):
        scenario.model_parameters(p)
    with pytest.raises(ValueError):
        scenario.model_parameters(params(lpf_r_ohm=float("nan")))
    with pytest.raises(ValueError):
        scenario.model_parameters(params(det_gain_mv_per_ps=20.0))      # the wrong sign


def test_fll_segments_reproduce_the_table():
    p = params()
    seg = scenario.fll_segments(p)
    for side, key in (("u", "up"), ("d", "dn")):
        for k in range(1, scenario.FLL_POINTS + 1):
            w = p[f"fll_{key}{k}_ps"] * 1e-12
            q = sum(seg[f"m{side}{j}"] * max(0.0, w - seg[f"s{side}{j}"]) for j in range(1, scenario.FLL_POINTS + 1))
            assert q * 1e15 == pytest.approx(p[f"fll_{key}{k}_fc"], abs=1e-6)
    with pytest.raises(ValueError):
        scenario.fll_segments(params(fll_up3_ps=60.0))                  # skews not rising


def test_oscillator_hz_known():
    f = scenario.oscillator_hz(params(), 0, 0.6)
    assert f == pytest.approx(1e9 / math.sqrt(0.014172), rel=1e-12)


#---- reference timing --------------------------------------------------------------

def test_rising_edges_with_a_step_and_a_gap():
    steps = scenario.reference_steps({"f_ref_hz": [(0.0, 250e6), (20e-9, 225e6)]})
    e = scenario.rising_edges(steps, 40e-9)
    # first edge half a cycle in, then every 4 ns; after 20 ns every 1/225 MHz
    assert e[:5] == pytest.approx([2e-9, 6e-9, 10e-9, 14e-9, 18e-9], abs=1e-18)
    assert e[5] == pytest.approx(20e-9 + (5 - 4.5) / 225e6, abs=1e-18)
    assert np.diff(e[5:]) == pytest.approx(1 / 225e6, abs=1e-18)
    e2 = scenario.rising_edges(steps, 40e-9, off=[(5e-9, 15e-9)])
    assert 6e-9 not in e2 and 14e-9 not in e2 and e2.size == e.size - 3


def test_reference_steps_bad():
    with pytest.raises(ValueError):
        scenario.reference_steps({"f_ref_hz": [(1e-9, 250e6)]})
    with pytest.raises(ValueError):
        scenario.reference_steps({"f_ref_hz": 25e6})
    with pytest.raises(ValueError):
        scenario.reference_steps({"f_ref_hz": [(0.0, 250e6), (0.0, 251e6)]})


def test_clock_edges_every_four_cycles():
    steps = scenario.reference_steps({"f_ref_hz": 250e6})
    rise, fall = scenario.clock_edges(steps, 50e-9)
    # high from phase 0.5 to 2.5 of each four: phase 0.5 is 4 ns after t = 0
    assert rise[:3] == pytest.approx([4e-9, 20e-9, 36e-9], abs=1e-18)
    assert fall[:3] == pytest.approx([12e-9, 28e-9, 44e-9], abs=1e-18)


def test_stimulus_register_write_spans_one_clock_edge():
    steps = scenario.reference_steps({"f_ref_hz": 250e6})
    text = scenario.stimulus({"registers": [(30e-9, 5, 0xA3)]}, steps, 200e-9)
    rows = [l.split() for l in text.strip().splitlines()]
    we_on = [float(r[0]) for r in rows if r[3] == "1s"]
    we_off = [float(r[0]) for r, prev in zip(rows[1:], rows) if r[3] == "0s" and prev[3] == "1s"]
    rise, _ = scenario.clock_edges(steps, 200e-9)
    assert len(we_on) == 1 and len(we_off) == 1
    inside = rise[(rise > we_on[0]) & (rise < we_off[0])]
    assert inside.size == 1
    on = next(r for r in rows if r[3] == "1s")
    assert "".join(b[0] for b in on[4:8]) == "0101"
    assert "".join(b[0] for b in on[8:16]) == "10100011"
    with pytest.raises(ValueError):
        scenario.stimulus({"registers": [(30e-9, 16, 0)]}, steps, 200e-9)


def test_stimulus_reset_at_start_joins_the_first_row():
    steps = scenario.reference_steps({"f_ref_hz": 250e6})
    rows = scenario.stimulus({"reset": [(0.0, 100e-9)]}, steps, 1e-6).strip().splitlines()
    assert rows[0].split()[1] == "0s"
    assert float(rows[1].split()[0]) == pytest.approx(100e-9) and rows[1].split()[1] == "1s"


def test_steps_pwl_and_gate():
    assert scenario.steps_pwl(1.0, []) == "0.0 1.0"
    text = scenario.gate_pwl([(1e-6, 2e-6)])
    v = [float(x) for x in text.split()[1::2]]
    assert v == [1.0, 1.0, 0.0, 0.0, 1.0]
    with pytest.raises(ValueError):
        scenario.gate_pwl([(2e-6, 1e-6)])


def test_render_rejects_unknown_keys(tmp_path):
    with pytest.raises(ValueError, match="unknown"):
        scenario.render(params(), {"t_stop_s": 1e-6, "fref": 250e6}, tmp_path)
    with pytest.raises(ValueError, match="t_stop_s"):
        scenario.render(params(), {}, tmp_path)


#---- measurements on the run ----------------------------------------------------------

def test_edge_errors_sign_and_wrap():
    t = np.array([0.0, 1e-6])
    f = 8e9
    ph0 = -0.004
    # the phase 0.1 cycle behind the detector's zero: the oscillator is late by 12.5 ps
    ph = np.array([ph0 - 0.1, ph0 - 0.1])
    err = scenario.edge_errors(t, ph, [0.5e-6], ph0, f)
    assert err[0] == pytest.approx(12.5, rel=1e-9)
    # a whole cycle more is the same error
    err = scenario.edge_errors(t, ph + 3.0, [0.5e-6], ph0, f)
    assert err[0] == pytest.approx(12.5, rel=1e-6)
    with pytest.raises(ValueError):
        scenario.edge_errors(t, ph, [2e-6], ph0, f)


def test_edge_counts():
    t = np.array([0.0, 10e-9])
    ph = np.array([0.0, 2.0])          # two cycles gained in 10 ns
    c = scenario.edge_counts(t, ph, [0.0, 5e-9, 10e-9])
    assert c.tolist() == [33, 33]
    with pytest.raises(ValueError):
        scenario.edge_counts(t, ph, [0.0])


@pytest.mark.parametrize("bad_at", [3, 40])
def test_lock_time_picks_the_last_bad_edge(bad_at):
    e = np.arange(600) * 4e-9
    err = np.full(600, 1.0)
    err[bad_at] = 15.0
    counts = np.full(599, 32)
    assert scenario.lock_time(e, err, counts) == pytest.approx(e[bad_at + 1])
    counts[100] = 33
    assert scenario.lock_time(e, err, counts) == pytest.approx(e[101])


def test_lock_time_needs_a_long_enough_hold():
    e = np.arange(300) * 4e-9
    err = np.full(300, 1.0)
    err[100] = -11.0
    assert scenario.lock_time(e, err, np.full(299, 32)) is None
    with pytest.raises(ValueError):
        scenario.lock_time(e, err, np.full(300, 32))


def test_read_vcd_known_and_garbled(tmp_path):
    good = tmp_path / "a.vcd"
    good.write_text("$timescale 1 ps $end\n$var wire 1 ! lockd $end\n$var wire 1 \" st0 $end\n"
                    "$enddefinitions $end\n$dumpvars\n0!\n0\"\n$end\n#1000\n1!\n#2500\n0!\n1\"\n")
    h = scenario.read_vcd(good, ["lockd", "st0"])
    assert h["lockd"][0] == pytest.approx([0.0, 1e-9, 2.5e-9])
    assert h["lockd"][1].tolist() == [0, 1, 0]
    lv = scenario.sample_levels(h, np.array([0.5e-9, 1.5e-9, 3e-9]))
    assert lv["lockd"].tolist() == [0, 1, 0] and lv["st0"].tolist() == [0, 0, 1]
    with pytest.raises(ValueError):
        scenario.read_vcd(good, ["hold"])
    bad = tmp_path / "b.vcd"
    bad.write_text("$var wire 1 ! lockd $end\n$enddefinitions $end\n")
    with pytest.raises(ValueError):
        scenario.read_vcd(bad, ["lockd"])


#---- the bench's helpers -------------------------------------------------------------

def test_lock_vtune_and_kvco_of_a_known_tank():
    p = params()
    v = fits.lock_vtune(p, 12, 8e9)
    # 1/f^2 = q0 + qb1 b + q1 x at 8 GHz
    x = (1 / 64 - 0.014172 - 12 * 1.24e-4) / -2.05e-4
    assert v == pytest.approx(0.6 + 0.35 * x, abs=1e-9)
    kv = model.local_kvco(p, 12, v)
    assert kv == pytest.approx(8e9 ** 3 / 2 * 2.05e-4 / 0.35 * 1e-27 * 1e9, rel=1e-3)
    assert fits.lock_vtune(p, 0, 8e9) is None


@pytest.mark.parametrize("mirror", [False, True])
def test_operating_vtune_nearest_mid(mirror):
    """The same tank with its bands numbered the other way round: the scan meets the
    nearest lock point first in one case and last in the other."""
    p = params()
    if mirror:
        p = params(vco_q0_per_ghz2=0.014172 + 31 * 1.24e-4, vco_qb1_per_ghz2=-1.24e-4)
    v = fits.operating_vtune(p, 8e9)
    # 1/f^2 at 8 GHz less q0 over qb1: band 11.72; band 12 (19 mirrored) locks at 0.66 V
    assert v == pytest.approx(fits.lock_vtune(params(), 12, 8e9), abs=1e-9)
    with pytest.raises(ValueError):
        fits.operating_vtune(p, 20e9)


def test_lock_point_end_of_run():
    t = np.linspace(0, 10e-6, 1001)
    run = {"t": t, "band": np.where(t < 5e-6, 16, 11), "vtune": np.where(t < 5e-6, 0.6, 0.62)}
    assert model.lock_point(run, 6e-6) == (11, pytest.approx(0.62))
    with pytest.raises(ValueError):
        model.lock_point(run, 0.0, share=0.9)


def test_at_settings_from_the_header_title():
    assert model.at_settings("* ss\n.temp 125\n") == {}
    assert model.at_settings("* ss temp=125\n.temp 125\n") == {"temp": 125.0}
    assert model.at_settings("\n* tt temp=-40 vdd=1.08\n") == {"temp": -40.0, "vdd": 1.08}
    for bad in ("", ".temp 125\n", "* ss temp\n", "* ss temp=hot\n", "* ss =125\n"):
        with pytest.raises(ValueError):
            model.at_settings(bad)


#---- the deck against the loop's per-cycle equations ----------------------------------

def test_deck_follows_the_per_cycle_equations(tmp_path):
    """The deck started in lock with a small phase step, against loop.cycle_response: a
    factor of 2 in the pump or a swapped sign would move the error by whole picoseconds."""
    for tool in ("ngspice", "openvaf"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    p = params()
    v = fits.lock_vtune(p, 12, 8e9)
    run = scenario.run(p, {"f_ref_hz": 250e6, "t_stop_s": 0.3e-6,
                           "start_locked": {"band": 12, "vtune_v": v, "err0_ps": 2.0}}, tmp_path)
    lp = model.loop_parameters(p, 12, v, 250e6)
    n = run["err_ps"].size
    _, ref = loop.cycle_response(n, lp, 2e-12, detector="sin")
    dev = np.max(np.abs(run["err_ps"] - ref * 1e12))
    assert run["err_ps"][0] == pytest.approx(2.0, abs=1e-6)
    assert dev < 0.03
    assert run["err_ps"][20] < 0.5 * run["err_ps"][0]
    assert np.all(run["counts"] == 32) and np.all(run["band"] == 12)


def test_loop_parameters_units_and_crossover():
    """At a lock point of the typed-in tank: the detector's 20 mV/ps on an 8 GHz sine is
    k = 20e9/(2 pi 8e9) V a radian, Gm tau_p is 108 fC/V, and with C1 very large and no C2
    the crossover is Kpd R Kvco exactly (Kpd = Gm tau_p f_ref k)."""
    p = params(lpf_c1_pf=1e9, lpf_c2_pf=1e-6)
    v = fits.lock_vtune(p, 12, 8e9)
    lp = model.loop_parameters(p, 12, v, 250e6)
    k = 20e9 / (2 * math.pi * 8e9)
    assert lp["as_v"] == pytest.approx(k, rel=1e-12)
    assert lp["gm_s"] * lp["tau_p_s"] == pytest.approx(108e-15, rel=1e-12)
    kvco = model.local_kvco(p, 12, v)
    want = 108e-15 * 250e6 * k * 2640.0 * kvco
    assert loop.crossover_hz(lp) == pytest.approx(want, rel=1e-3)
    # twice the pump, twice the crossover
    lp2 = model.loop_parameters(params(lpf_c1_pf=1e9, lpf_c2_pf=1e-6, pump_gmtau_fc_per_v=216.0), 12, v, 250e6)
    assert loop.crossover_hz(lp2) / loop.crossover_hz(lp) == pytest.approx(2.0, rel=1e-3)


def test_loop_parameters_as_the_model_scales_them():
    """The crossover needs only the tank, detector, pump and filter fits, and scales them
    as the model's deck does."""
    p = params()
    v = fits.lock_vtune(p, 12, 8e9)
    m = scenario.model_parameters(p, f_ref=250e6)
    lp = model.loop_parameters(p, 12, v, 250e6)
    for name, key in (("as_v", "det_k"), ("tau_p_s", "pulse_width"), ("gm_s", "gm_s"), ("r_ohm", "r"),
                      ("c1_f", "c1"), ("c2_f", "c2"), ("pulse_delay_s", "pulse_delay")):
        assert lp[name] == pytest.approx(m[key], rel=1e-12), name
    lean = {k: v for k, v in params().items() if not k.startswith(("fll_", "start_", "hold_"))}
    assert model.loop_parameters(lean, 12, v, 250e6) == lp
    del lean["pump_gmtau_fc_per_v"]
    with pytest.raises(ValueError, match="pump_gmtau_fc_per_v"):
        model.loop_parameters(lean, 12, v, 250e6)


#---- the calibration's band ------------------------------------------------------------

PRESETS = (0.25, 0.6, 0.95)
RAILS = (0.05, 1.15)


def plant(kv_scale=1.0, offset=0.0):
    """The tank of the logic's unit testbench (rtl/tb/plant.sv): band 0 at 8.445 GHz at
    0.6 V, 35 MHz a band, 96 MHz/V below 0.6 V and 250 MHz/V above."""
    def freq(band, v):
        kv = kv_scale * (96e6 if v < 0.6 else 250e6)
        return 8.445e9 - 35e6 * band + kv * (v - 0.6) + offset
    return freq


@pytest.mark.parametrize("f_ref, trips, kv_scale, want", [
    (247e6, (0.3, 0.9), 1.0, {15: 0.4333}),              # cold_247
    (253e6, (0.3, 0.9), 1.0, {10: 0.604}),               # cold_253: band 9 does not reach at 0.25 V
    (250.09375e6, (0.45, 0.9), 1.0, {13: 0.652}),        # window_reject
    (250.09375e6, (0.7, 0.9), 1.0, {14: 0.792}),         # window_reject_two
    (250.421875e6, (0.3, 0.9), 0.3, {}),                 # window_gap
    (272e6, (0.3, 0.9), 1.0, {}),                        # unreachable_high
    (225e6, (0.3, 0.9), 1.0, {}),                        # unreachable_low
])
def test_calibration_as_the_logic_testbench(f_ref, trips, kv_scale, want):
    """The cases of the logic's unit testbench on its own plant, with the bands and lock
    points it prints."""
    bands, failed = model.calibration_bands(plant(kv_scale), 32 * f_ref, PRESETS, trips, RAILS)
    assert sorted(bands) == sorted(want)
    for band, v in want.items():
        assert bands[band] == pytest.approx(v, abs=1e-3)
    assert failed == (not want)


def test_calibration_either_band_within_a_count():
    """At 250 MHz band 12 lies 8.6 MHz (0.55 of a final count) under 8 GHz at the low
    preset, so the final window reads either way: band 12 at 0.34 V, or its neighbour 13
    at 0.64 V (the unit testbench's lock). Band 12 at mid vtune is 0.8 of a search count
    above the target, so the search can also end on 11, which leads to 12 again."""
    bands, failed = model.calibration_bands(plant(), 8e9, PRESETS, (0.3, 0.9), RAILS)
    assert list(bands) == [12, 13]
    assert bands[12] == pytest.approx(0.6 - 25e6 / 96e6, abs=1e-9)
    assert bands[13] == pytest.approx(0.6 + 10e6 / 250e6, abs=1e-9)
    assert not failed


def test_calibration_ties():
    """A count equal to its target is not fast, and a lock point on a trip is inside the
    window. Band 12 runs at exactly 8 GHz at mid vtune: the search drops it and ends on 11,
    which overshoots at the low preset, so the final choice takes 12 at 0.6 V."""
    bands, _ = model.calibration_bands(plant(offset=-25e6), 8e9, PRESETS, (0.3, 0.9), RAILS)
    assert bands == {12: pytest.approx(0.6, abs=1e-9)}
    v12 = model.fll_lock_point(plant(), 12, 8e9, RAILS)
    on_trip, _ = model.calibration_bands(plant(), 8e9, PRESETS, (v12, 0.9), RAILS)
    over_trip, _ = model.calibration_bands(plant(), 8e9, PRESETS, (v12 + 1e-6, 0.9), RAILS)
    assert list(on_trip) == [12, 13]
    assert list(over_trip) == [13]


@pytest.mark.parametrize("trips, want, want_failed", [((0.5, 1.1), 16, False), ((0.05, 0.4), 14, True)])
def test_calibration_helper_moves_either_way(trips, want, want_failed):
    """Band 15's lock point at 247 MHz (0.433 V) under the low trip moves the helper up a
    band, over the high trip down a band. Band 15 is 0.5 of a search count above the
    target at mid vtune, so the search can end on 14, which overshoots at the low preset
    and leaves 15 to the final choice; from there the move down to 14 is barred, so that
    reading ends in cal_fail."""
    bands, failed = model.calibration_bands(plant(), 32 * 247e6, PRESETS, trips, RAILS)
    assert list(bands) == [want]
    assert failed == want_failed


def test_calibration_band_that_does_not_reach():
    """No band reaches 7.2 GHz: the search runs down to band 31, whose low-preset
    frequency stays above the target, and there is no neighbour; the helper's rails
    drive a band that cannot reach to the trip on the far side."""
    bands, failed = model.calibration_bands(plant(), 32 * 225e6, PRESETS, (0.3, 0.9), RAILS)
    assert bands == {} and failed
    assert model.fll_lock_point(plant(), 31, 7.2e9, RAILS) == RAILS[0]
    assert model.fll_lock_point(plant(), 0, 9e9, RAILS) == RAILS[1]
    assert model.fll_lock_point(plant(), 12, 8e9, RAILS) == pytest.approx(0.6 - 25e6 / 96e6, abs=1e-9)


def test_calibration_on_a_fitted_tank():
    """The typed-in tank falls with the band code: its rule picks the band that the tank's
    own lock points place inside the window."""
    p = params()
    bands, failed = model.rule_bands(p, 250e6)
    assert bands and not failed
    for band, v in bands.items():
        assert 0.3 <= v <= 0.9
        assert fits.tank_hz(p, band, v) == pytest.approx(8e9, rel=1e-9)


def test_window_outcomes():
    def fast(c):
        return c > 256
    assert model.window_outcomes(256.4, fast) == [False, True]
    assert model.window_outcomes(257.0, fast) == [True]
    assert model.window_outcomes(256.0, fast) == [False]
    assert model.window_outcomes(255.9, fast) == [False]
    for bad in (float("nan"), -1.0, float("inf")):
        with pytest.raises(ValueError):
            model.window_outcomes(bad, fast)


@pytest.mark.parametrize("values, want", [([4.0e6, 6.5e6], 6.5e6), ([5.5e6, 3.9e6], 3.9e6),
                                          ([4.0e6, 6.0e6], 4.0e6), ([5.2e6], 5.2e6)])
def test_farthest_from_design_both_orders(values, want):
    assert model.farthest_from_design(values) == want
    assert model.farthest_from_design(values[::-1]) == want


def test_farthest_from_design_garbled():
    for bad in ([], [float("nan")], [5e6, float("inf")]):
        with pytest.raises(ValueError):
            model.farthest_from_design(bad)


#---- the bench's points -----------------------------------------------------------------

class _Stop(Exception):
    pass


def _bench(monkeypatch, tmp_path, title, argv=()):
    """main() with the fits typed in and the header's title given; a cold run stops it."""
    calls = []

    def fake_parameters(corner, run_dir, hold=True, helper=True, minutes=None, workers=1):
        calls.append({"hold": hold, "helper": helper})
        return params()

    def no_run(*args, **kwargs):
        raise _Stop()
    monkeypatch.setattr(model.fits, "parameters", fake_parameters)
    monkeypatch.setattr(model.spicerun, "header_text", lambda corner: f"{title}\n.temp 0\n")
    monkeypatch.setattr(model, "cold_run", no_run)
    monkeypatch.setattr(model.scenario, "run", no_run)
    return calls, lambda: model.main(["--corner", "tt", "--dir", str(tmp_path), *argv])


def test_bench_cold_at_point_prints_three_crossovers(monkeypatch, tmp_path, capsys):
    calls, run = _bench(monkeypatch, tmp_path, "* tt temp=-40")
    assert run() == 0
    out = capsys.readouterr().out
    assert calls == [{"hold": False, "helper": False}]
    assert out.count("\nbw_mhz = ") == 3
    assert "calibration's rule" in out
    assert "cold_lock_us" not in out and "relock_us" not in out
    values = [float(line.split("=")[1]) for line in out.splitlines() if line.startswith("bw_mhz")]
    assert all(1.0 < v < 20.0 for v in values)


@pytest.mark.parametrize("title, argv, want", [
    ("* tt temp=125", [], {"hold": True, "helper": True}),       # the relock, after the crossovers
    ("* tt", [], {"hold": False, "helper": True}),               # the cold locks
    ("* tt temp=-40", ["--full"], {"hold": True, "helper": True}),
])
def test_bench_points_fit_what_they_run(monkeypatch, tmp_path, capsys, title, argv, want):
    calls, run = _bench(monkeypatch, tmp_path, title, argv)
    with pytest.raises(_Stop):
        run()
    assert calls == [want]
    out = capsys.readouterr().out
    assert out.count("\nbw_mhz = ") == (3 if title == "* tt temp=125" else 0)


def test_bench_no_band_fails(monkeypatch, tmp_path, capsys):
    calls, run = _bench(monkeypatch, tmp_path, "* tt temp=-40")
    slow = params(vco_q0_per_ghz2=0.02)
    monkeypatch.setattr(model.fits, "parameters", lambda *a, **k: slow)
    assert run() == 1
    assert "\nbw_mhz = " not in capsys.readouterr().out


#---- loop deck's log ----------------------------------------------------------------
def test_log_failures_catches_a_logic_that_never_ran():
    log = "\n".join(["Note: Starting dynamic gmin stepping",
                     "Warning: Dynamic gmin stepping failed",
                     "Warning: source stepping failed",
                     "Unable to open input file /work/runs/x/ctl.vvp",
                     "Transient analysis time = 1.2"])
    assert scenario.log_failures(log) == ["Unable to open input file /work/runs/x/ctl.vvp"]
    assert scenario.log_failures("Error: no such vector v(ph)") == ["Error: no such vector v(ph)"]
    assert scenario.log_failures("Note: Transient op finished successfully") == []
