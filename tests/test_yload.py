#-------------------------------------------------------------------------------
# test_yload.py   known answers for the load admittance bench
#-------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import yload  # noqa: E402

F = 8.0e9
W = 2 * np.pi * F


def tank(c, g, f=F, amp=0.28, phase=0.3, dt=0.37e-12, t_end=4e-9, dc=1.2):
    """Tank voltage with a third harmonic and a dc level, and the current of a load
    G + jwC into it, with a second-harmonic current the load rectifies."""
    t = np.arange(0.0, t_end, dt)
    w = 2 * np.pi * f
    v = dc + amp * np.cos(w * t + phase) + 0.05 * amp * np.cos(3 * w * t)
    i = (g * amp * np.cos(w * t + phase) - c * w * amp * np.sin(w * t + phase)
         + 40e-6 * np.cos(2 * w * t + 1.0) + 3e-6)
    return t, v, i


def figures(t, v, i, f=None):
    t0, t1, f_found = yload.whole_cycles(t, v - 1.2, 0.5e-9, t[-1])
    y = yload.admittance(t, v, i, t0, t1, f or f_found)
    return yload.c_and_g(y, f or f_found), f_found


#---- harmonic extraction -------------------------------------------------------
def test_known_load():
    (c, g), f = figures(*tank(20.6e-15, 204e-6))
    assert f == pytest.approx(F, rel=1e-5)
    assert c == pytest.approx(20.6e-15, rel=2e-3)
    assert g == pytest.approx(204e-6, rel=2e-3)


def test_negative_conductance_keeps_its_sign():
    (c, g), _ = figures(*tank(26.7e-15, -63e-6))
    assert g == pytest.approx(-63e-6, rel=5e-3)
    assert c == pytest.approx(26.7e-15, rel=2e-3)


def test_current_of_the_other_sign_is_a_negative_load():
    t, v, i = tank(20e-15, 200e-6)
    (c, g), _ = figures(t, v, -i)
    assert c == pytest.approx(-20e-15, rel=2e-3)
    assert g == pytest.approx(-200e-6, rel=2e-3)


def test_capacitance_and_conductance_not_swapped_or_doubled():
    (c1, g1), _ = figures(*tank(10e-15, 400e-6))
    (c2, g2), _ = figures(*tank(20e-15, 200e-6))
    assert c2 / c1 == pytest.approx(2.0, rel=3e-3)
    assert g1 / g2 == pytest.approx(2.0, rel=3e-3)


def test_amplitude_does_not_enter():
    (c1, g1), _ = figures(*tank(30e-15, 150e-6, amp=0.2))
    (c2, g2), _ = figures(*tank(30e-15, 150e-6, amp=0.4))
    assert c1 == pytest.approx(c2, rel=1e-3)
    assert g1 == pytest.approx(g2, rel=1e-3)


def test_another_frequency():
    (c, g), f = figures(*tank(58.9e-15, 190e-6, f=7.2e9))
    assert f == pytest.approx(7.2e9, rel=1e-5)
    assert c == pytest.approx(58.9e-15, rel=2e-3)
    assert g == pytest.approx(190e-6, rel=2e-3)


def test_first_harmonic_of_a_sine():
    t = np.linspace(0.0, 1e-9, 4001)
    x = 0.5 * np.sin(W * t)
    assert yload.first_harmonic(t, x, 0.0, 1e-9, F) == pytest.approx(-0.5j, abs=1e-4)


def test_mismatch_in_both_orders():
    assert yload.mismatch(101.0, 100.0) == pytest.approx(1.0)
    assert yload.mismatch(100.0, 101.0) == pytest.approx(-0.990099, rel=1e-5)


#---- garbled or missing input --------------------------------------------------
def test_window_of_partial_cycles_fails():
    t, v, _ = tank(20e-15, 200e-6)
    with pytest.raises(ValueError):
        yload.first_harmonic(t, v, 0.0, 1.3 / F, F)


def test_window_outside_the_record_fails():
    t, v, _ = tank(20e-15, 200e-6)
    with pytest.raises(ValueError):
        yload.first_harmonic(t, v, 0.0, 5e-9, F)


def test_no_oscillation_fails():
    t = np.linspace(0.0, 2e-9, 2001)
    with pytest.raises(ValueError):
        yload.whole_cycles(t, np.zeros_like(t), 0.0, 2e-9)
    with pytest.raises(ValueError):
        yload.admittance(t, np.full_like(t, 1.2), np.zeros_like(t), 0.0, 1e-9, F)


def test_unequal_or_non_finite_vectors_fail():
    t, v, i = tank(20e-15, 200e-6)
    with pytest.raises(ValueError):
        yload.admittance(t, v, i[:-3], 0.0, 2e-9, F)
    i = i.copy()
    i[100] = np.nan
    with pytest.raises(ValueError):
        yload.admittance(t, v, i, 0.0, 2e-9, F)


def test_cores_apart_fail(tmp_path):
    t, v, i = tank(20e-15, 200e-6, t_end=13e-9)
    _, vb, _ = tank(20e-15, 200e-6, f=7.9e9, t_end=13e-9)
    data = {"time": t, "v(pa)": v, "v(na)": 2.4 - v, "v(pb)": vb, "v(nb)": 2.4 - vb}
    for load, nodes in yload.LOADS.items():
        for n in nodes:
            data[yload.current_name(load, n)] = i
    with pytest.raises(ValueError, match="apart"):
        yload.load_table(data, [])


def test_missing_current_fails():
    t, v, i = tank(20e-15, 200e-6, t_end=13e-9)
    data = {"time": t, "v(pa)": v, "v(na)": 2.4 - v, "v(pb)": v, "v(nb)": 2.4 - v}
    for load, nodes in yload.LOADS.items():
        for n in nodes:
            data[yload.current_name(load, n)] = i
    with pytest.raises(ValueError, match="no vector"):
        yload.load_table(data, ["pa"])


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "yload.txt"
    path.write_text("time v(pa) v(na)\n0 1.2 1.2\n1e-12 1.3 oops\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path)
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "missing.txt")


#---- the whole table -----------------------------------------------------------
def test_table_sums_each_core_a_side():
    t, v, _ = tank(0, 0, t_end=13e-9)
    vn = 2.4 - v
    data = {"time": t, "v(pa)": v, "v(na)": vn, "v(pb)": v, "v(nb)": vn}
    known = {"sspd": (26.7e-15, -63e-6), "div_cml": (11.6e-15, 44e-6), "quad_div": (58.9e-15, 190e-6),
             "dummy": (20.6e-15, 209e-6)}
    for load, (c, g) in known.items():
        for node in ("pa", "na", "pb", "nb"):
            vv = data[f"v({node})"]
            dv = np.gradient(vv, t)
            data[yload.current_name(load, node)] = g * (vv - 1.2) + c * dv
    table, f, amp = yload.load_table(data, ["pa", "na"])
    assert f == pytest.approx(F, rel=1e-5)
    assert amp["a"] == pytest.approx(0.28 * 2, rel=0.06)
    assert table["dummy_a"][0] == pytest.approx(20.6e-15, rel=3e-3)
    assert table["core_a"][0] == pytest.approx((26.7 + 11.6 + 20.6) * 1e-15, rel=3e-3)
    assert table["core_a"][1] == pytest.approx((-63 + 44 + 209) * 1e-6, rel=3e-3)
    assert table["core_b"][0] == pytest.approx(58.9e-15, rel=3e-3)
    assert table["core_b"][1] == pytest.approx(190e-6, rel=3e-3)


def test_sensed_netlist():
    text = ("* vco\n.subckt vco pa na pb nb vdd vss\n"
            "XDCPA  pa   dpa  cap_cmim  w=6u l=6u\n"
            "XDRPA  dpa  ib_a vss  rppd  w=0.5u l=4u\n"
            "XCWNA  na   vss  cap_cmim  w=6u l=6u\n"
            ".ends vco\n")
    out, sensed = yload.sensed_vco(text)
    assert sensed == ["pa"]
    assert "XDCPA  pa_yd   dpa" in out
    assert "XCWNA  na   vss" in out
    assert out.index("vydpa  pa  pa_yd  0") < out.index(".ends vco")


def test_each_load_behind_its_sense_source(monkeypatch):
    legs = {"ib_sspd": 10e-6, "ib_div": 12e-6, "ib_quad": 12e-6}
    lines = yload.load_lines(legs)
    assert "xsa pa_s na_s ref_s hpa hna pla en ib_s vdd vss sspd" in lines
    assert "xda pa_c na_c opa ona cka en ib_d vdd vss div_cml" in lines
    assert "xqb pb_q nb_q ip_ in_ qp_ qn_ en ib_q vdd vss quad_div" in lines
    monkeypatch.setattr(yload.vco, "loads", lambda legs: ["xsa pa na ref_s hpa hna pla en ib_s vdd vss sspd"])
    with pytest.raises(ValueError, match="xda"):
        yload.load_lines(legs)
