#-------------------------------------------------------------------------------
# test_stress.py   known answers for the stress bench's measurements
#-------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import stress  # noqa: E402

F = 8e9
T = 1 / F


def record(t0=16e-9, span=1e-9, amp=0.5, slope=0.0, c0=0.78, step=T / 64):
    """A window of both cores at F: tanks at vdd +- amp, integrators ramping with ripple."""
    t = np.arange(t0, t0 + span + step / 2, step)
    s = np.sin(2 * np.pi * F * (t - t0) + 0.3)
    ripple = 2e-3 * np.cos(4 * np.pi * F * (t - t0))
    c = c0 + slope * (t - t0) + ripple
    return {"time": t, "v(pa)": 1.2 + amp * s, "v(na)": 1.2 - amp * s,
            "v(pb)": 1.2 + 0.98 * amp * s, "v(nb)": 1.2 - 0.98 * amp * s,
            "v(xvco.xa.c)": c, "v(xvco.xb.c)": c - 0.5 * slope * (t - t0)}


#---- cycle mean ----------------------------------------------------------------
def test_cycle_mean_of_whole_cycles_removes_the_ripple():
    t = np.linspace(0, 4 * T, 4001)
    v = 0.7 + 0.01 * np.sin(2 * np.pi * F * t)
    assert stress.cycle_mean(t, v, T, 3 * T) == pytest.approx(0.7, abs=1e-7)


def test_cycle_mean_of_a_ramp_is_its_midpoint():
    t = np.linspace(0, 1e-9, 101)
    assert stress.cycle_mean(t, 2e6 * t, 0.1e-9, 0.4e-9) == pytest.approx(5e-4, rel=1e-9)


@pytest.mark.parametrize("t0, t1", [(-1e-10, 5e-10), (5e-10, 2e-9), (5e-10, 5e-10)])
def test_cycle_mean_outside_the_record_raises(t0, t1):
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        stress.cycle_mean(t, t, t0, t1)


#---- integrator drift ----------------------------------------------------------
@pytest.mark.parametrize("slope", [2e6, -2e6])
def test_integrator_drift_follows_the_ramp_with_its_sign(slope):
    d = record(slope=slope)
    va = d["v(pa)"] - d["v(na)"]
    # eight crossings in 1 ns: the first two cycles centre on the second, the last two
    # on the seventh, five periods later
    drift = stress.integrator_drift(d["time"], va, d["v(xvco.xa.c)"])
    assert drift == pytest.approx(slope * 5 * T, rel=0.02)


def test_integrator_drift_of_a_settled_integrator_is_zero():
    d = record()
    drift = stress.integrator_drift(d["time"], d["v(pa)"] - d["v(na)"], d["v(xvco.xa.c)"])
    assert abs(drift) < 1e-7


def test_integrator_drift_needs_five_crossings():
    d = record(span=3.5 * T)
    with pytest.raises(ValueError):
        stress.integrator_drift(d["time"], d["v(pa)"] - d["v(na)"], d["v(xvco.xa.c)"])


def test_integrator_drift_garbled_input_raises():
    d = record()
    va = d["v(pa)"] - d["v(na)"]
    c = d["v(xvco.xa.c)"].copy()
    c[40] = np.nan
    with pytest.raises(ValueError):
        stress.integrator_drift(d["time"], va, c)
    with pytest.raises(ValueError):
        stress.integrator_drift(d["time"], va, c[:-3])


#---- window figures ------------------------------------------------------------
def test_window_figures_known_answers():
    d = record(amp=0.5, slope=1e6)
    fig = stress.window_figures(d, 16e-9, 17e-9)
    assert fig["amp"] == pytest.approx(1.0, abs=1e-3)
    assert fig["amp_b"] == pytest.approx(0.98, abs=1e-3)
    assert fig["f"] == pytest.approx(F, rel=1e-4)
    assert fig["drift_a"] == pytest.approx(1e6 * 5 * T, rel=0.02)
    assert fig["drift_b"] == pytest.approx(0.5e6 * 5 * T, rel=0.02)
    # whole cycles from the first crossing (0.952 T) to the last (7.952 T)
    assert fig["c"] == pytest.approx(0.78 + 1e6 * 4.452 * T, abs=1e-6)


def test_window_figures_missing_vector_raises():
    d = record()
    del d["v(xvco.xb.c)"]
    with pytest.raises(ValueError):
        stress.window_figures(d, 16e-9, 17e-9)


def test_window_figures_short_record_raises():
    d = record(span=0.6e-9)
    with pytest.raises(ValueError):
        stress.window_figures(d, 16e-9, 17e-9)


#---- worst band and settling ---------------------------------------------------
def test_worst_band_both_orders():
    assert stress.worst_band({8: {"stress": 1.7745}, 0: {"stress": 1.7736}}) == 8
    assert stress.worst_band({0: {"stress": 1.7745}, 8: {"stress": 1.7736}}) == 0
    assert stress.worst_band({24: {"stress": 1.6}, 16: {"stress": 1.6}}) == 16


@pytest.mark.parametrize("points", [{}, {8: {"stress": np.nan}}, {8: {}}])
def test_worst_band_garbled_input_raises(points):
    with pytest.raises(ValueError):
        stress.worst_band(points)


def test_unsettled_names_every_core_over_the_limit_either_sign():
    points = {0: {"drift_a": 0.1e-3, "drift_b": -0.6e-3},
              8: {"drift_a": 0.6e-3, "drift_b": np.nan}}
    bad = stress.unsettled(points, limit=0.5e-3)
    assert len(bad) == 3
    assert "band 0, core B" in bad[0] and "-0.600 mV" in bad[0]
    assert "band 8, core A" in bad[1] and "band 8, core B" in bad[2]
    assert stress.unsettled({0: {"drift_a": 0.4e-3, "drift_b": -0.4e-3}}, limit=0.5e-3) == []


#---- deck ----------------------------------------------------------------------
def test_stress_deck_sets_the_band_and_the_window():
    legs = {"ib_vcoa": 10e-6, "ib_vcob": 10e-6, "ib_sspd": 10e-6, "ib_div": 10e-6, "ib_quad": 10e-6}
    pairs = [("0", "pa"), ("na", "xvco.xa.t")]
    deck = stress.stress_deck("* header", "* cells", legs, 24, 0.943, "tt", 1.2, 16e-9, pairs, "/x/w.txt")
    lines = deck.splitlines()
    for i, level in enumerate((0, 0, 0, 1, 1)):
        assert f"vb{i} b{i} vss {{vdd*{level}}}" in lines
    assert "vtune vtune vss 0.9430" in lines
    tran = next(l for l in lines if l.startswith("tran "))
    assert tran.split()[2:4] == ["1.7000e-08", "1.6000e-08"]
    assert 'echo "pair 0 pa $&st"' in lines and 'echo "pair na xvco.xa.t $&st"' in lines
    assert any(l.startswith(".save ") and "v(xvco.xa.t)" in l and "v(xvco.xb.c)" in l for l in lines)


#---- bench ---------------------------------------------------------------------
def fake_band(drift):
    def run_band(header, cells, legs, band, vt, corner, vdd, settle, pairs, run_dir):
        return {"stress": 1.70 + 1e-3 * band, "pair": ("pa", "0"), "amp": 1.0, "amp_b": 1.0,
                "f": F, "drift_a": drift, "drift_b": 0.0, "c": 0.78, "preset": 0.76}
    return run_band


@pytest.mark.parametrize("drift, code", [(0.01e-3, 0), (2e-3, 1)])
def test_main_prints_the_worst_band_and_fails_when_unsettled(monkeypatch, tmp_path, capsys, drift, code):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(stress.vco, "bias_legs", lambda h, c, d: {k: 10e-6 for k in stress.vco.LEGS})
    monkeypatch.setattr(stress.vco, "trips", lambda h, c, l, d, v: (0.31, 0.94))
    monkeypatch.setattr(stress, "run_band", fake_band(drift))
    assert stress.main(["--corner", "tt", "--dir", str(tmp_path), "--jobs", "1"]) == code
    out = capsys.readouterr()
    assert "stress_v = 1.7240" in out.out and "band = 24" in out.out and "vtune_v = 0.9400" in out.out
    assert ("not settled" in out.err) == bool(code)
