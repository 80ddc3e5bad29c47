#-------------------------------------------------------------------------------
# test_spicerun.py   figure parser and corner header of spicerun
#-------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spicerun  # noqa: E402

# batch log with .meas results, echo lines and lines that are not figures
LOG = """\
Note: Compatibility modes selected: hs a
Circuit: * lock bench (tt)
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
 Reference value :  1.00000e-09
No. of Data Rows : 4123
tpd                 =  2.250000e-11 targ=  1.022500e-09 trig=  1.000000e-09
trise = 1.5e-11 targ= 2.015e-09 trig= 2.000e-09
fvco=8.0125e+09
err_ps = 3.125
power_mw = -0.5
slips = 0
tpd = 3.5e-11x
vdd = 1.2V
= 4.0
Warning: vtune = 0.6 is out of range
skew_ps = 1.5 ps
"""


def test_figures_reads_meas_and_echo_lines():
    figs = spicerun.figures(LOG)
    assert figs == {
        "tpd": 2.25e-11,
        "trise": 1.5e-11,
        "fvco": 8.0125e9,
        "err_ps": 3.125,
        "power_mw": -0.5,
        "slips": 0.0,
        "skew_ps": 1.5,
    }


def test_figures_garbled_line_is_not_a_figure():
    # '3.5e-11x' is not a number: tpd keeps its value, and '1.2V' gives no vdd
    figs = spicerun.figures(LOG)
    assert figs["tpd"] == 2.25e-11
    assert "vdd" not in figs
    assert "Warning" not in figs and "vtune" not in figs


def test_figures_last_value_wins():
    assert spicerun.figures("a = 1\nb = 2\na = 3e-3\n") == {"a": 3e-3, "b": 2.0}


def test_figures_of_text_without_figures_is_empty():
    assert spicerun.figures("") == {}
    assert spicerun.figures("ngspice done\nerr_ps = nan\n") == {}


def test_header_typical_corner():
    text = spicerun.header("tt")
    lines = text.splitlines()
    assert lines[0] == "* tt"
    assert any(l.startswith(".lib ") and l.endswith("cornerMOSlv.lib mos_tt") for l in lines)
    assert any(l.startswith(".lib ") and l.endswith("cornerMOShv.lib mos_tt") for l in lines)
    assert any(l.endswith("cornerRES.lib res_typ") for l in lines)
    assert ".temp 27" in lines
    assert ".param vdd=1.2" in lines
    assert ".param coil_q=11" in lines
    assert "mos_ss" not in text and "mos_ff" not in text


def test_header_slow_corner():
    lines = spicerun.header("ss").splitlines()
    assert any(l.endswith("cornerMOSlv.lib mos_ss") for l in lines)
    assert any(l.endswith("cornerRES.lib res_wcs") for l in lines)
    assert ".temp 125" in lines
    assert ".param vdd=1.14" in lines


def test_header_unknown_corner_raises():
    with pytest.raises(KeyError):
        spicerun.header("nokit")


def test_settings_header_of_explicit_settings():
    lines = spicerun.settings_header("X3", {"process": "ss", "vdd": 1.14, "temp": 125, "res": "bcs",
                                            "cap": "bcs", "params": {"coil_q": 12}}).splitlines()
    assert lines[0] == "* X3"
    assert any(l.endswith("cornerMOSlv.lib mos_ss") for l in lines)
    assert any(l.endswith("cornerRES.lib res_bcs") for l in lines)
    assert any(l.endswith("cornerHBT.lib hbt_typ") for l in lines)
    assert ".temp 125" in lines and ".param vdd=1.14" in lines and ".param coil_q=12" in lines


def test_settings_header_unknown_section_raises():
    with pytest.raises(ValueError):
        spicerun.settings_header("x", {"process": "nokit", "vdd": 1.2, "temp": 27})
    with pytest.raises(ValueError):
        spicerun.settings_header("x", {"process": "ss", "vdd": 1.2, "temp": 27, "res": "worst"})


def test_explicit_header_without_settings_is_the_corner():
    a = argparse.Namespace(corner="ss", process=None, vdd=None, temp=None, res=None, cap=None,
                           hbt=None, param=[])
    assert spicerun.explicit_header(a) == spicerun.header("ss")


def test_explicit_header_replaces_the_given_settings():
    a = argparse.Namespace(corner="ss", process=None, vdd=None, temp=-40.0, res="bcs", cap=None,
                           hbt=None, param=["coil_q=12"])
    lines = spicerun.explicit_header(a).splitlines()
    assert ".temp -40.0" in lines and ".temp 125" not in lines
    assert any(l.endswith("cornerRES.lib res_bcs") for l in lines)
    assert any(l.endswith("cornerCAP.lib cap_wcs") for l in lines)
    assert any(l.endswith("cornerMOSlv.lib mos_ss") for l in lines)
    assert ".param coil_q=12" in lines and ".param coil_q=10" not in lines
    assert ".param vdd=1.14" in lines


def test_explicit_header_garbled_param_raises():
    a = argparse.Namespace(corner="tt", process=None, vdd=None, temp=None, res=None, cap=None,
                           hbt=None, param=["coil_q"])
    with pytest.raises(ValueError):
        spicerun.explicit_header(a)


#---- log failures --------------------------------------------------------------------
def test_log_failures_passes_a_singular_step_that_gmin_carried():
    log = ("Note: Starting dynamic gmin stepping\n"
           "Warning: singular matrix:  check node n.xlpf.xch2.nsg13_lv_nmos#NOI\n\n"
           "Note: Dynamic gmin stepping completed\n")
    assert spicerun.log_failures(log) == []


def test_log_failures_fails_a_singular_matrix_elsewhere():
    carried = "Warning: singular matrix:  check node a\nNote: Dynamic gmin stepping completed\n"
    alone = "Warning: singular matrix:  check node b\nNote: Starting true gmin stepping\n"
    assert spicerun.log_failures(alone) == ["Warning: singular matrix:  check node b"]
    # order matters: the completion must follow the warning
    assert spicerun.log_failures("Note: Dynamic gmin stepping completed\n"
                                 "Warning: singular matrix:  check node c\n") == [
        "Warning: singular matrix:  check node c"]
    assert spicerun.log_failures(carried + alone) == ["Warning: singular matrix:  check node b"]
    assert spicerun.log_failures("Warning: singular matrix:  check node d") == [
        "Warning: singular matrix:  check node d"]


def test_log_failures_keeps_the_other_rules():
    log = ("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
           "Error: no such vector v(pa)\ndoAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert spicerun.log_failures(log) == ["Error: no such vector v(pa)",
                                          "doAnalyses: TRAN:  Timestep too small; time = 1e-9"]


#---- run folder -------------------------------------------------------------------------
def test_prepare_places_the_kits_spiceinit_once(tmp_path):
    kit = (spicerun.KIT / "libs.tech" / "ngspice" / ".spiceinit").read_bytes()
    spicerun.prepare(tmp_path)
    target = tmp_path / ".spiceinit"
    assert target.read_bytes() == kit
    inode = target.stat().st_ino
    spicerun.prepare(tmp_path)
    assert target.stat().st_ino == inode          # left alone, not rewritten under a reader
    target.write_text("* stale\n")
    spicerun.prepare(tmp_path)
    assert target.read_bytes() == kit
    assert [p.name for p in tmp_path.iterdir()] == [".spiceinit"]


def test_cpu_minutes_counts_a_finished_child():
    import subprocess
    before = spicerun.cpu_minutes()
    subprocess.run([sys.executable, "-c", "sum(i * i for i in range(3_000_000))"], check=True)
    after = spicerun.cpu_minutes()
    assert 0 < after - before < 1.0
