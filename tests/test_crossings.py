#-------------------------------------------------------------------------------
# test_crossings.py   crossing settings, verdicts and worst picks
#-------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import crossings  # noqa: E402
import spicerun  # noqa: E402


#---- crossing headers ----------------------------------------------------------
def test_crossing_headers_carry_their_settings():
    x3 = crossings.header_of("X3").splitlines()
    assert x3[0] == "* X3"
    assert any(l.endswith("cornerMOSlv.lib mos_ss") for l in x3)
    assert any(l.endswith("cornerRES.lib res_bcs") for l in x3)
    assert any(l.endswith("cornerCAP.lib cap_bcs") for l in x3)
    assert ".temp 125" in x3 and ".param vdd=1.14" in x3 and ".param coil_q=12" in x3
    x4 = crossings.header_of("X4").splitlines()
    assert any(l.endswith("cornerMOSlv.lib mos_ff") for l in x4)
    assert any(l.endswith("cornerCAP.lib cap_wcs") for l in x4)
    assert ".temp -40" in x4 and ".param vdd=1.26" in x4 and ".param coil_q=10" in x4


def test_every_crossing_differs_from_every_corner():
    for name, c in crossings.CROSSINGS.items():
        for corner in spicerun.corners().values():
            same = all(c.get(k) == corner.get(k) for k in ("process", "vdd", "temp", "res", "cap"))
            assert not same, f"{name} is corner {corner['name']}"


#---- verdicts ------------------------------------------------------------------
def test_judge_known_answers():
    assert crossings.judge(1.64, None, 1.65) == "pass"
    assert crossings.judge(1.66, None, 1.65) == "fail"
    assert crossings.judge(8.10, 8.15, None) == "fail"
    assert crossings.judge(8.20, 8.15, None) == "pass"
    assert crossings.judge(-2.1, -2.0, 2.0) == "fail"
    assert crossings.judge(2.1, -2.0, 2.0) == "fail"
    assert crossings.judge(0.5, -2.0, 2.0) == "pass"
    assert crossings.judge(16.6, None, None) == "info"


def test_judge_missing_or_garbled_fails():
    for bad in (None, "1.2V", "", float("nan"), math.inf, True):
        assert crossings.judge(bad, None, 1.65) == "fail"
        assert crossings.judge(bad, None, None) == "fail"


def test_margin_takes_the_tighter_side():
    assert crossings.margin(1.5, -2.0, 2.0) == pytest.approx(0.5)
    assert crossings.margin(-1.5, -2.0, 2.0) == pytest.approx(0.5)
    assert crossings.margin(1.7, None, 1.65) == pytest.approx(-0.05)
    with pytest.raises(ValueError):
        crossings.margin(1.0, None, None)


#---- worst pick ----------------------------------------------------------------
def test_worst_upper_limit_both_orders():
    assert crossings.worst({"X1": 1.40, "X2": 1.61}, None, 1.65) == "X2"
    assert crossings.worst({"X2": 1.61, "X1": 1.40}, None, 1.65) == "X2"


def test_worst_lower_limit_both_orders():
    assert crossings.worst({"X1": 8.34, "X3": 8.19}, 8.15, None) == "X3"
    assert crossings.worst({"X3": 8.19, "X1": 8.34}, 8.15, None) == "X3"


def test_worst_of_a_range_is_the_signed_extreme():
    assert crossings.worst({"X1": 0.3, "X2": -1.2, "X4": 0.9}, -2.0, 2.0) == "X2"
    assert crossings.worst({"X4": 0.9, "X2": -1.2, "X1": 0.3}, -2.0, 2.0) == "X2"


def test_worst_missing_or_garbled_value_is_the_worst():
    assert crossings.worst({"X1": 1.0, "X2": None}, None, 1.65) == "X2"
    assert crossings.worst({"X2": "abc", "X1": 1.0}, None, 1.65) == "X2"
    with pytest.raises(ValueError):
        crossings.worst({}, None, 1.65)


#---- derived figures -----------------------------------------------------------
def test_derived_known_answers():
    sspd = crossings.derived("sspd", {"pulse_delay_ps": 250.0, "pulse_width_ps": 780.0})
    assert sspd["pulse_end_ps"] == pytest.approx(1030.0)
    hold = crossings.derived("hold", {"droop_mv": -3.0, "step_mv": 2.0})
    assert hold["hold_sum_mv"] == pytest.approx(5.0)
    lpf = crossings.derived("lpf", {"th_lo_v": 0.30, "p01_v": 0.25, "th_hi_v": 0.92, "p11_v": 0.95})
    assert lpf["window_margin_mv"] == pytest.approx(30.0)
    lpf = crossings.derived("lpf", {"th_lo_v": 0.27, "p01_v": 0.25, "th_hi_v": 0.90, "p11_v": 0.95})
    assert lpf["window_margin_mv"] == pytest.approx(20.0)
    bias = crossings.derived("bias", {"istart_ua": 8.0, "ileg_mean_ua": 10.0})
    assert bias["start_share"] == pytest.approx(0.8)


def test_derived_worst_of_two_cores_both_orders():
    a = crossings.derived("start", {"start_ns_a": 120.0, "start_ns_b": 180.0,
                                    "settle_ns_a": 300.0, "settle_ns_b": 250.0})
    b = crossings.derived("start", {"start_ns_a": 180.0, "start_ns_b": 120.0,
                                    "settle_ns_a": 250.0, "settle_ns_b": 300.0})
    assert a["start_ns_worst"] == b["start_ns_worst"] == 180.0
    assert a["settle_ns_worst"] == b["settle_ns_worst"] == 300.0


def test_derived_leaves_a_missing_input_missing():
    out = crossings.derived("pfd", {"i_up_025_ma": 2.0, "i_up_095_ma": 1.5, "i_dn_025_ma": 1.2})
    assert "i_min_ma" not in out
    out = crossings.derived("pfd", {"i_up_025_ma": 2.0, "i_up_095_ma": 1.5,
                                    "i_dn_025_ma": 1.2, "i_dn_095_ma": 0.9})
    assert out["i_min_ma"] == pytest.approx(0.9)


#---- deck edits ----------------------------------------------------------------
DECK = """* title
Iibs vdds ibs PWL(0 10u {tsb} 10u {tsb+50p} 0)
Iib  vdd  ib  10u
Iibx vdd  ibx 110u
.param amp = {coil_q < 10.5 ? 0.52 : 0.585}
"""


def test_with_legs_replaces_only_the_named_lines():
    out = crossings.with_legs(DECK, {"iibs": 16.6e-6, "Iib": 6.5e-6})
    lines = out.splitlines()
    assert lines[1] == "Iibs vdds ibs PWL(0 16.6u {tsb} 16.6u {tsb+50p} 0)"
    assert lines[2] == "Iib  vdd  ib  6.5u"
    assert lines[3] == "Iibx vdd  ibx 110u"


def test_with_legs_missing_line_or_value_fails():
    with pytest.raises(ValueError):
        crossings.with_legs(DECK, {"iqd": 10e-6})
    with pytest.raises(ValueError):
        crossings.with_legs(DECK, {"iibx": 10e-6})


def test_with_param_sets_one_line():
    out = crossings.with_param(DECK, "amp", "0.4512")
    assert ".param amp = 0.4512" in out.splitlines()
    with pytest.raises(ValueError):
        crossings.with_param(DECK, "rtank", "1")


#---- table ---------------------------------------------------------------------
def test_rows_fail_a_missing_figure_and_name_the_worst():
    results = {"X1": {"vco": {"stress_v": 1.41}}, "X2": {"vco": {"stress_v": 1.70}},
               "X3": {"vco": {}}, "X4": {"vco": {"stress_v": 1.52}}}
    row = next(r for r in crossings.rows(results, list(results)) if r["figure"] == "stress_v")
    assert row["verdicts"] == {"X1": "pass", "X2": "fail", "X3": "fail", "X4": "pass"}
    assert row["worst"] == "X3"
    results["X3"]["vco"]["stress_v"] = 1.60
    row = next(r for r in crossings.rows(results, list(results)) if r["figure"] == "stress_v")
    assert row["worst"] == "X2"


def test_table_again_rebuilds_a_recorded_run(tmp_path):
    data = {"crossings": {"X1": {}, "X2": {}}, "minutes": 1.0, "commit": "abc1234",
            "figures": {"X1": {"vco": {"stress_v": 1.40}}, "X2": {"vco": {"stress_v": 1.70}}},
            "runs": {"X1 vco": {"error": None, "minutes": 0.5}, "X2 vco": {"error": None, "minutes": 0.5}}}
    path = tmp_path / "results.json"
    path.write_text(crossings.json.dumps(data))
    assert crossings.table_again(path) == 1
    text = (tmp_path / "results.md").read_text()
    assert "at commit abc1234" in text
    assert "| stress_v (vco) | 1.4 | 1.7 FAIL | ≤ 1.65 V, vco_stress | fail X2, worst X2 |" in text


def test_table_again_garbled_record_fails(tmp_path):
    path = tmp_path / "results.json"
    path.write_text("{\"crossings\": ")
    with pytest.raises(ValueError):
        crossings.table_again(path)
