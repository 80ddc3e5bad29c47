#-------------------------------------------------------------------------------
# test_logic.py   logic unit bench, reset test and synthesis sanity
#-------------------------------------------------------------------------------
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

CASES = [
    "cold_247", "cold_250", "cold_253",
    "unreachable_high", "unreachable_low",
    "ref_step",
    "vco_stop_lock", "div_stop_lock", "vco_stop_search", "div_stop_search",
    "ref_lost", "ref_lost_search",
    "standby_wake", "wake_fallback", "standby_search",
    "window_reject", "window_reject_two", "window_gap",
    "drift_edge",
    "reset_search",
    "registers", "pump_gate",
]


#---- reset_unknown parsing ---------------------------------------------------------
def test_parse_reset_unknown_reads_the_count():
    assert logic.parse_reset_unknown("unknown output dout[3]\nreset_unknown = 2\n") == 2
    assert logic.parse_reset_unknown("reset_unknown = 0\n$finish called\n") == 0


@pytest.mark.parametrize("text", [
    "",
    "reset_unknown =\n",
    "reset_unknown = x\n",
    "reset_unknown = -1\n",
    "reset_unknown = 0\nreset_unknown = 0\n",
])
def test_parse_reset_unknown_refuses_missing_or_garbled(text):
    with pytest.raises(logic.BenchError):
        logic.parse_reset_unknown(text)


#---- reset test ------------------------------------------------------------------
def test_reset_leaves_no_output_unknown(tmp_path):
    assert logic.reset_unknown(tmp_path) == 0


def test_reset_test_finds_an_output_without_reset(tmp_path):
    # Deliberate test bug, applied to a copy of the RTL: the sequencer's lock
    # register loses its reset value, so exactly one output stays unknown.
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    seq = copy / "ctrl_seq.sv"
    text = seq.read_text()
    planted = text.replace("    lock           <= 1'b0;\n    cal_fail       <= 1'b0;\n",
                           "    cal_fail       <= 1'b0;\n", 1)
    assert planted != text
    seq.write_text(planted)
    assert logic.reset_unknown(tmp_path / "run", rtl=sorted(copy.glob("*.sv"))) == 1


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.reset_unknown(tmp_path, rtl=[tmp_path / "absent.sv"])


#---- unit bench ------------------------------------------------------------------
@pytest.fixture(scope="module")
def unit_bench(tmp_path_factory):
    work = tmp_path_factory.mktemp("unit")
    sources = [ROOT / "rtl" / "tb" / "tb_ctrl.sv", ROOT / "rtl" / "tb" / "plant.sv", *logic.RTL]
    return logic.compile_vvp(sources, work / "tb.vvp", top="tb_ctrl")


@pytest.mark.parametrize("name", CASES)
def test_unit_case(unit_bench, name):
    text = logic.run_vvp(unit_bench, [f"+case={name}"])
    failed = re.findall(r"^check (.*): fail$", text, re.M)
    assert not failed, text
    assert re.search(rf"^case {name}: pass ", text, re.M), text


def test_unit_bench_refuses_an_unknown_case(unit_bench):
    text = logic.run_vvp(unit_bench, ["+case=nokit"])
    assert re.search(r"^case nokit: fail ", text, re.M)


#---- synthesis -------------------------------------------------------------------
def synthesis_faults(sources, top, work):
    """Latches and check-pass problems of a yosys read_slang synthesis."""
    script = f"read_slang {' '.join(str(p) for p in sources)} --top {top}; synth -top {top}; stat"
    done = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, cwd=work)
    assert done.returncode == 0, done.stderr
    assert f"=== {top} ===" in done.stdout
    latches = re.findall(r"\$_DLATCH\w*|\$dlatch|Latch inferred", done.stdout, re.I)
    # read_slang turns an incomplete always_comb into a mux looped on itself,
    # which only the check pass reports.
    problems = [int(n) for n in re.findall(r"Found and reported (\d+) problems", done.stdout)]
    assert problems
    return len(latches) + sum(problems)


def test_synthesis_has_no_latch(tmp_path):
    assert synthesis_faults(logic.RTL, "sumloc_ctrl", tmp_path) == 0


def test_synthesis_check_finds_a_latch(tmp_path):
    source = tmp_path / "latchy.sv"
    source.write_text("module latchy(input logic en, d, output logic q);\n"
                      "  always_comb if (en) q = d;\nendmodule\n")
    assert synthesis_faults([source], "latchy", tmp_path) > 0


#---- reading the model's run -------------------------------------------------------
def synthetic_run():
    t = np.arange(0.0, 5e-6, 1e-9)
    state = np.where(t < 2e-6, 3, 8)
    events = {"lockd": (np.array([1e-6, 3e-6]), np.array([1, 0])),
              "en_flld": (np.array([0.5e-6]), np.array([1]))}
    return {"t": t, "state": state, "events": events, "vtune": 0.5 + 0.0 * t}


def test_levels_and_first_times_have_known_answers():
    out = synthetic_run()
    assert logic.level(out, "lock", 0.5e-6) == 0
    assert logic.level(out, "lock", 2e-6) == 1
    assert logic.level(out, "lock", 3e-6) == 0
    assert logic.first_time(out, "lock", 1) == 1e-6
    assert logic.first_time(out, "lock", 1, after=2e-6) == 2e-6
    assert logic.first_time(out, "lock", 0, after=1.5e-6) == 3e-6
    assert logic.first_time(out, "lock", 1, after=3.5e-6) is None
    assert logic.first_time(out, "lock", 0, after=1.5e-6, before=2.5e-6) is None
    assert logic.holds(out, "lock", 1, 1.5e-6, 2.5e-6)
    assert not logic.holds(out, "lock", 1, 1.5e-6, 3.5e-6)
    assert not logic.holds(out, "lock", 1, 0.5e-6, 2.5e-6)
    assert logic.state_entered(out, 8) == pytest.approx(2e-6)
    assert logic.state_entered(out, 3, after=2e-6) is None


def test_saved_parameters_must_hold_a_parameter_set(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps({"generated_by": "x", "parameters": {"vdd_v": 1.2}}))
    assert logic.read_parameters(path) == {"vdd_v": 1.2}
    path.write_text(json.dumps({"vdd_v": 1.2}))
    with pytest.raises(logic.BenchError):
        logic.read_parameters(path)


def test_a_missing_logic_signal_fails():
    with pytest.raises(logic.BenchError):
        logic.level(synthetic_run(), "cal_fail", 1e-6)


def test_oscillator_offset_from_counts_keeps_its_sign():
    f_ref = 250e6
    edges = np.arange(41) / f_ref
    fast = np.full(40, 32)
    fast[::10] = 33
    slow = np.full(40, 32)
    slow[::20] = 31
    assert logic.vco_offset_hz({"t_edges": edges, "counts": fast}, 0.0, edges[-1], f_ref) == pytest.approx(0.1 * f_ref)
    assert logic.vco_offset_hz({"t_edges": edges, "counts": slow}, 0.0, edges[-1], f_ref) == pytest.approx(-0.05 * f_ref)
    with pytest.raises(logic.BenchError):
        logic.vco_offset_hz({"t_edges": edges, "counts": fast}, 0.0, edges[10], f_ref)


def oscillator_params():
    p = {"vco_vmid_v": 0.6, "vco_vhalf_v": 0.35, "vco_qb1_per_ghz2": 1.37e-4,
         "vco_qb2_per_ghz2": 0.0, "vco_qbx_per_ghz2": 0.0}
    p.update({f"vco_q{i}_per_ghz2": 0.0 for i in range(10)})
    p["vco_q0_per_ghz2"] = 1 / 64 - 13 * 1.37e-4
    p["vco_q1_per_ghz2"] = -1e-4
    return p


def test_lock_point_and_fast_start_band_have_known_answers():
    p = oscillator_params()
    assert logic.lock_point(p, 13, 8e9) == pytest.approx(0.6, abs=1e-6)
    q = 1 / 64 - 1e-4 * 0.5
    assert logic.lock_point(p, 13, 1e9 / np.sqrt(q)) == pytest.approx(0.775, abs=1e-6)
    assert logic.lock_point(p, 13, 9e9) is None
    registers, band = logic.fast_start(p, 250e6)
    assert band == 13
    assert (3, 13) in [(a, d) for _, a, d in registers]


def test_a_case_whose_model_fails_counts_as_failed(monkeypatch, tmp_path):
    import scenario

    def broken(*args, **kwargs):
        raise RuntimeError("ngspice run failed: timestep too small")
    monkeypatch.setattr(scenario, "run", broken)
    results, note, ran = logic.run_case("cold_250", oscillator_params(), tmp_path)
    assert not ran
    assert results == [("the model runs", False)]
    assert "timestep" in note


def test_last_rise_finds_the_lock_that_lasts():
    t = np.arange(0.0, 10e-6, 1e-9)
    out = {"t": t, "events": {"lockd": (np.array([1e-6, 3e-6, 6e-6]), np.array([1, 0, 1]))}}
    assert logic.last_rise(out, "lock") == 6e-6
    assert logic.last_rise(out, "lock", after=7e-6) == 7e-6
    out["events"]["lockd"] = (np.array([1e-6, 3e-6]), np.array([1, 0]))
    assert logic.last_rise(out, "lock") is None


def test_false_lock_needs_both_lock_and_an_offset_for_the_whole_span():
    f_ref = 250e6
    edges = np.arange(0, 4001) / f_ref
    t = np.arange(0.0, edges[-1], 1e-9)
    off = np.full(4000, 32)
    off[::50] = 31
    on = np.full(4000, 32)
    long_lock = {"lockd": (np.array([1e-6]), np.array([1]))}
    short_lock = {"lockd": (np.array([1e-6, 4e-6]), np.array([1, 0]))}
    assert logic.false_lock({"t": t, "t_edges": edges, "counts": off, "events": long_lock}, 0.0, f_ref)
    assert not logic.false_lock({"t": t, "t_edges": edges, "counts": on, "events": long_lock}, 0.0, f_ref)
    assert not logic.false_lock({"t": t, "t_edges": edges, "counts": off, "events": short_lock}, 0.0, f_ref)


#---- one case around the model ------------------------------------------------------
def test_logic_runs_in_the_model(tmp_path):
    params = logic.read_parameters(ROOT / "rtl" / "tb" / "model_tt_params.json")
    results, note, ran = logic.run_case("reset_search", params, tmp_path)
    assert ran, note
    assert all(ok for _, ok in results), results
