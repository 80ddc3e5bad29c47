#-------------------------------------------------------------------------------
# test_logic.py   logic unit bench, reset test and synthesis sanity
#-------------------------------------------------------------------------------
import re
import shutil
import subprocess
import sys
from pathlib import Path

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
    "window_reject", "window_gap",
    "drift_edge",
    "reset_search",
    "registers",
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
