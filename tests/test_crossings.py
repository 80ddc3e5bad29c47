#-------------------------------------------------------------------------------
# test_crossings.py   crossing settings, verdicts and worst picks
#-------------------------------------------------------------------------------
import math
import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import crossings  # noqa: E402
import lock  # noqa: E402
import model  # noqa: E402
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


#---- X5 and the loop's headers -----------------------------------------------------
def test_x5_is_the_fast_corner_at_125c():
    x5 = crossings.header_of("X5").splitlines()
    assert x5[0] == "* X5"
    assert any(l.endswith("cornerMOSlv.lib mos_ff") for l in x5)
    assert any(l.endswith("cornerRES.lib res_bcs") for l in x5)
    assert any(l.endswith("cornerCAP.lib cap_bcs") for l in x5)
    assert any(l.endswith("cornerHBT.lib hbt_bcs") for l in x5)
    assert ".temp 125" in x5 and ".param vdd=1.26" in x5 and ".param coil_q=12" in x5


def test_loop_headers_are_at_points_that_the_model_bench_reads():
    x1 = crossings.loop_header("X1")
    x5 = crossings.loop_header("X5")
    assert x1.splitlines()[0] == "* ss temp=-40 coil_q=12"
    assert x5.splitlines()[0] == "* ff temp=125"
    assert model.at_settings(x1) == {"temp": -40.0, "coil_q": 12.0}
    assert model.at_settings(x5) == {"temp": 125.0}
    assert x1.splitlines()[1:] == crossings.header_of("X1").splitlines()[1:]
    assert x5.splitlines()[1:] == crossings.header_of("X5").splitlines()[1:]


def test_loop_header_refuses_a_crossing_off_its_corner(monkeypatch):
    monkeypatch.setitem(crossings.LOOP_BASE, "X3", "ss")    # best-case passives on ss
    with pytest.raises(ValueError):
        crossings.loop_header("X3")
    monkeypatch.setitem(crossings.LOOP_BASE, "X2", "ff")    # 1.14 V on ff
    with pytest.raises(ValueError):
        crossings.loop_header("X2")


def test_loop_environment_as_signoff_sets_it(monkeypatch, tmp_path):
    monkeypatch.setattr(crossings, "bench_cells", lambda bench: f"* cells of {bench}\n")
    env = crossings.loop_environment("X1", tmp_path, "lock")
    assert env["SIGNOFF_CORNER"] == "ss" and env["SIGNOFF_PROCESS"] == "ss"
    assert env["SIGNOFF_TEMP"] == "-40" and env["SIGNOFF_VDD"] == "1.14"
    assert env["SIGNOFF_COIL_Q"] == "12" and env["SIGNOFF_RES"] == "wcs"
    assert env["SIGNOFF_DIR"] == str(tmp_path)
    assert Path(env["SIGNOFF_HEADER"]).read_text() == crossings.loop_header("X1")
    assert Path(env["SIGNOFF_NETLIST"]).read_text() == "* cells of lock\n"


#---- the bench's cells -----------------------------------------------------------
def cell_config(tmp_path, with_drawn=True):
    files = {}
    for name in ("bias", "quad_div", "quad_div_drawn"):
        files[name] = tmp_path / f"{name}.sp"
        files[name].write_text(f"* {name}\n")
    if not with_drawn:
        files["quad_div_drawn"].unlink()
    config = tmp_path / "c.toml"
    config.write_text(f"""
[[cell]]
name = "bias"
schematic = "{files['bias']}"
[[cell]]
name = "quad_div"
schematic = "{files['quad_div']}"
extracted = "{files['quad_div_drawn']}"
[[bench]]
name = "model"
cell = ["bias", "quad_div"]
""")
    return config


def test_bench_cells_put_the_extracted_divider_first(tmp_path):
    text = crossings.bench_cells("model", cell_config(tmp_path))
    lines = [l for l in text.splitlines() if l]
    assert lines == ["* The cells of bench model", "* quad_div_drawn", "* bias"]


def test_bench_cells_missing_bench_or_file_fails(tmp_path):
    with pytest.raises(ValueError):
        crossings.bench_cells("lock", cell_config(tmp_path))
    with pytest.raises(FileNotFoundError):
        crossings.bench_cells("model", cell_config(tmp_path, with_drawn=False))


def test_bench_cells_of_the_project_hold_the_drawn_divider():
    data = crossings.tomllib.loads((crossings.ROOT / "signoff" / "sumloc.toml").read_text())
    cells = {c["name"]: c for c in data["cell"]}
    assert cells["quad_div"]["extracted"] == "build/extracted/quad_div_merged.spice"
    assert {"model", "lock"} <= {b["name"] for b in data["bench"]}


#---- figures of the loop benches ---------------------------------------------------
MODEL_LOG = """# corner ss at -40 C; figures from the phase-domain model fitted to the schematic
# fit vco_q0_per_ghz2 = 0.0156
cold_lock_us = 21.5
# 247 MHz: band 9, vtune 0.5800 V, Kvco 350.0 MHz/V
bw_mhz = 4.81
pm_deg_247 = 60.10
cold_lock_us = 19.250
bw_mhz = 4.9
cold_lock_us = nan
relock_us = 1.2
"""


def test_figure_lists_keep_every_value_in_order():
    figs = crossings.figure_lists(MODEL_LOG)
    assert figs["cold_lock_us"] == [21.5, 19.25]       # the garbled third is no figure
    assert figs["bw_mhz"] == [4.81, 4.9]
    assert figs["pm_deg_247"] == 60.1 and figs["relock_us"] == 1.2
    assert "vco_q0_per_ghz2" not in figs


def test_fitted_reads_the_fit_lines_and_fails_a_garbled_one():
    assert crossings.fitted(MODEL_LOG) == {"vco_q0_per_ghz2": 0.0156}
    with pytest.raises(ValueError):
        crossings.fitted("# fit vco_q1_per_ghz2 = 1.2e-3x\n")
    with pytest.raises(ValueError):
        crossings.fitted("# fit vco_q1_per_ghz2 = nan\n")


def test_lists_judged_by_their_worst_value_in_both_orders():
    assert crossings.judge([30.0, 55.0], None, 50.0) == "fail"
    assert crossings.judge([55.0, 30.0], None, 50.0) == "fail"
    assert crossings.judge([30.0, 45.0], None, 50.0) == "pass"
    assert crossings.judge([3.0, 7.0], 3.25, 6.75) == "fail"
    assert crossings.judge([4.0, 5.0], None, None) == "info"
    assert crossings.judge([], None, 50.0) == "fail"
    assert crossings.judge([30.0, "x"], None, 50.0) == "fail"
    assert crossings.margin([40.0, 45.0, 30.0], None, 50.0) == pytest.approx(5.0)
    assert crossings.worst({"X1": [40.0, 45.0], "X5": [20.0, 55.0]}, None, 50.0) == "X5"
    assert crossings.worst({"X5": [20.0, 55.0], "X1": [40.0, 45.0]}, None, 50.0) == "X5"
    assert crossings.worst({"X1": [4.0, 6.5], "X5": [3.4, 5.0]}, 3.25, 6.75) == "X5"
    assert crossings.worst({"X5": [3.4, 5.0], "X1": [4.0, 6.5]}, 3.25, 6.75) == "X5"


def test_cell_marks_each_value_of_a_list():
    assert crossings.cell([21.5, 60.0, 19.25], None, 50.0) == "21.5 / 60 FAIL / 19.25"
    assert crossings.cell([], None, 50.0) == "missing"
    assert crossings.cell(None, None, 50.0) == "missing"


#---- preset band ------------------------------------------------------------------
def tank(offset, per_band=0.0002, slope=-0.001):
    """A fitted tank whose band b locks at 8 GHz at x = (slope_b)(b - offset), vtune
    0.6 + 0.35 x."""
    p = {k: 0.0 for k in crossings.TANK_KEYS}
    p.update({"vco_q0_per_ghz2": 1 / 64 - per_band * offset, "vco_q1_per_ghz2": slope,
              "vco_qb1_per_ghz2": per_band, "vco_vmid_v": 0.6, "vco_vhalf_v": 0.35})
    return p


def test_preset_band_known_answers_both_sides():
    band, v = crossings.preset_band(tank(7.3))         # band 7 at 0.579 V, 8 at 0.649 V
    assert band == 7 and v == pytest.approx(0.579, abs=1e-4)
    band, v = crossings.preset_band(tank(7.7))         # band 7 at 0.551 V, 8 at 0.621 V
    assert band == 8 and v == pytest.approx(0.621, abs=1e-4)


def test_preset_band_skips_bands_that_do_not_reach():
    # 1.75 V a band: only band 7 locks inside 0.25-0.95 V
    band, v = crossings.preset_band(tank(7.1, slope=-0.00004))
    assert band == 7 and v == pytest.approx(0.425, abs=1e-4)
    with pytest.raises(ValueError):
        crossings.preset_band(tank(60.0))


def test_preset_band_garbled_tank_fails():
    with pytest.raises(ValueError):
        crossings.preset_band(tank(100.0))            # q below zero: no frequency
    p = tank(7.3)
    p["vco_q2_per_ghz2"] = float("nan")
    with pytest.raises(ValueError):
        crossings.preset_band(p)


def test_preset_band_missing_fit_fails():
    p = tank(7.3)
    del p["vco_qb1_per_ghz2"]
    with pytest.raises(ValueError):
        crossings.preset_band(p)


def test_model_job_gives_the_lock_bench_its_band(monkeypatch, tmp_path):
    p = tank(11.6)
    log = "\n".join(f"# fit {k} = {v:.6g}" for k, v in p.items()) + "\ncold_lock_us = 20.1\n"
    monkeypatch.setattr(crossings, "loop_run", lambda *a: (crossings.figure_lists(log), log))
    figs = crossings.model_job("X1", tmp_path, {})
    assert figs["preset_band"] == 12.0 and figs["cold_lock_us"] == 20.1
    assert figs["preset_vtune_v"] == pytest.approx(0.6 + 0.07 * 0.4, abs=1e-3)


def test_lock_job_without_a_band_fails_before_running(monkeypatch, tmp_path):
    monkeypatch.setattr(crossings, "loop_run", lambda *a: pytest.fail("ran without a band"))
    with pytest.raises(ValueError):
        crossings.lock_job("X1", tmp_path, {"model": {"cold_lock_us": 20.0}})
    with pytest.raises(ValueError):
        crossings.lock_job("X1", tmp_path, {"model": {"preset_band": "x"}})


def test_lock_bench_refuses_a_band_off_the_code(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert lock.main(["--corner", "ss", "--band", "32", "--dir", str(tmp_path)]) == 1
    assert lock.main(["--corner", "ss", "--band", "-1", "--dir", str(tmp_path)]) == 1
    with pytest.raises(SystemExit):
        lock.main(["--corner", "ss", "--band", "x", "--dir", str(tmp_path)])


#---- loop rows and the runner ------------------------------------------------------
def test_loop_rows_cover_x1_and_x5_alone():
    results = {"X1": {"model": {"cold_lock_us": [21.0, 19.0, 60.0]}},
               "X2": {"vco": {"stress_v": 1.5}},
               "X5": {"model": {"cold_lock_us": [18.0, 17.0, 16.0]}}}
    table = crossings.rows(results, ["X1", "X2", "X5"])
    row = next(r for r in table if r["figure"] == "cold_lock_us")
    assert list(row["values"]) == ["X1", "X5"]
    assert row["verdicts"] == {"X1": "fail", "X5": "pass"} and row["worst"] == "X1"
    text = crossings.markdown(table, ["X1", "X2", "X5"], {}, "abc1234", 1.0)
    assert "| cold_lock_us (model) | 21 / 19 / 60 FAIL | 18 / 17 / 16 | ≤ 50 µs at 247, 250, 253 MHz, cold_lock | fail X1, worst X1 |" in text
    assert "| figure (bench) | X1 | X5 | requirement | verdict |" in text


def test_rows_of_a_bench_not_scheduled_are_left_out():
    results = {"X1": {"vco": {"stress_v": 1.4}}}
    table = crossings.rows(results, ["X1"], {("X1", "vco")})
    assert {r["bench"] for r in table} == {"vco"}


def test_runner_never_runs_more_simulations_than_slots(monkeypatch, tmp_path):
    active, peak, order = [0], [0], []
    guard = threading.Lock()

    def job(name, need):
        def run(cross, run_dir, done):
            with guard:
                active[0] += need
                peak[0] = max(peak[0], active[0])
                order.append(f"{cross} {name}")
            time.sleep(0.05)
            with guard:
                active[0] -= need
            return {"x": 1.0}
        return run

    monkeypatch.setattr(crossings, "JOBS", [("model", (), job("model", 1)),
                                            ("lock", ("model",), job("lock", 2)),
                                            ("vco", (), job("vco", 1)),
                                            ("bias", (), job("bias", 1))])
    results, status = crossings.run_all(["X1", "X2", "X5"], tmp_path, 2)
    assert peak[0] == 2
    assert set(status) == {("X1", "model"), ("X5", "model"), ("X1", "lock"), ("X5", "lock"),
                           ("X1", "vco"), ("X2", "vco"), ("X5", "vco"),
                           ("X1", "bias"), ("X2", "bias"), ("X5", "bias")}
    assert order.index("X1 lock") < order.index("X1 vco")  # the loop goes first


def test_loop_run_refuses_a_folder_with_capitals(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings.subprocess, "run", lambda *a, **k: pytest.fail("ran"))
    with pytest.raises(ValueError):
        crossings.loop_run("model.py", (), "X5", tmp_path / "X5" / "model", "model")


#---- flat legs ---------------------------------------------------------------------
def test_legs_from_feeds_beta_and_flat_legs_apart():
    done = {"bias": {"ileg_mean_ua": 6.5, "flat_mean_ua": 9.75}, "vco": {"ib_sspd_ua": 9.8}}
    legs = crossings.legs_from(["iibp"], {"iibs": "ib_sspd_ua"}, ["iib"])(done)
    assert legs == pytest.approx({"iibp": 6.5e-6, "iibs": 9.8e-6, "iib": 9.75e-6})
    with pytest.raises(ValueError):
        crossings.legs_from(flat_names=["iib"])({"bias": {"ileg_mean_ua": 6.5}})


def test_derived_flat_start_share():
    out = crossings.derived("bias", {"istart_flat_ua": 9.0, "flat_mean_ua": 10.0,
                                     "istart_ua": 12.0, "ileg_mean_ua": 10.0})
    assert out["flat_start_share"] == pytest.approx(0.9)
    assert out["start_share"] == pytest.approx(1.2)
    assert "flat_start_share" not in crossings.derived("bias", {"istart_flat_ua": 9.0})


def test_pfd_job_sets_the_ramp_current_to_the_flat_leg(monkeypatch, tmp_path):
    seen = {}

    def fake_run(text, run_dir, name):
        seen["text"] = text
        return {"dz_up_ps": 50.0}, ""
    monkeypatch.setattr(crossings.spicerun, "run", fake_run)
    job = dict((name, fn) for name, _, fn in crossings.JOBS)["pfd"]
    figs = job("X5", tmp_path, {"bias": {"ileg_mean_ua": 17.2, "flat_mean_ua": 10.33}})
    assert figs == {"dz_up_ps": 50.0}
    lines = seen["text"].splitlines()
    assert ".param iib = 10.33u" in lines
    assert lines[1] == "* X5"
    with pytest.raises(ValueError):
        job("X5", tmp_path, {"bias": {"ileg_mean_ua": 17.2}})
