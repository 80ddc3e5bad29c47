#-------------------------------------------------------------------------------
# test_quad_contrib.py   known answers for the mismatch contributors
#-------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import quad_contrib as qc  # noqa: E402

MOS_LIB = """
* mismatch parameters
.param sg13g2_lv_nmos_delvto_mm  = 0.004
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_nmos_dw_mm      = 4e-9
.param sg13g2_lv_nmos_dl_mm      = 2e-9
"""

RES_LIB = """
.subckt rsil 1 2 bn
+smm_rsh=5
.ends rsil
.subckt rppd 1 2 bn
NR1 1 bn 2 dt res_rppd L=leff W=weff m=m
.model res_rppd r3_cmc
+smm_rsh=1.5 ; relative standard deviation for rsh [%]
+smm_w=0.01  ; absolute standard deviation for w [um]
+smm_l=0.01  ; absolute standard deviation for l [um]
.ends rppd
"""

CAP_LIB = """
.subckt cap_cmim PLUS MINUS
.param cap_carea_mm='agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'
.ends cap_cmim
"""

# the divider's devices as Magic names them, drain and source of some swapped
DRAWN = """.subckt quad_div ip in i_p i_n q_p q_n en ib vdd vss
XM0 sm mq_p mi_p vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=3.18p as=2.28p pd=20.12u ps=13.52u pre_layout=0
XM1 mq_n mi_p sm2 vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u pre_layout=0
XM2 sm2 mi_n mq_p vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=3.18p as=2.28p pd=20.12u ps=13.52u pre_layout=0
XM3 sm2 ckn vss vss sg13_lv_nmos w=14u l=0.13u ng=4 ad=2.66p as=3.71p pd=15.52u ps=23.12u pre_layout=0
XM4 sl2 ckp vss vss sg13_lv_nmos w=14u l=0.13u ng=4 ad=2.66p as=3.71p pd=15.52u ps=23.12u pre_layout=0
XM5 i_n mi_p bi vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u pre_layout=0
XM6 mq_p mq_n sl2 vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u pre_layout=0
XM7 bq mq_n q_p vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=4.24p as=3.04p pd=26.12u ps=17.52u pre_layout=0
XM8 sm mq_n mi_n vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=3.18p as=2.28p pd=20.12u ps=13.52u pre_layout=0
XM9 sl mi_p mi_n vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=3.18p as=2.28p pd=20.12u ps=13.52u pre_layout=0
XM10 i_p mi_n bi vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u pre_layout=0
XM11 sl mi_n mi_p vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=3.18p as=2.28p pd=20.12u ps=13.52u pre_layout=0
XM12 mq_n mq_p sl2 vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u pre_layout=0
XM13 bq mq_p q_n vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=4.24p as=3.04p pd=26.12u ps=17.52u pre_layout=0
XM14 vdd en enb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u pre_layout=0
XM15 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u pre_layout=0
XM16 ib ib vss vss sg13_lv_nmos w=0.18u l=0.13u ng=1 ad=0.1026p as=0.1026p pd=1.34u ps=1.34u pre_layout=0
XM17 sm ckp vss vss sg13_lv_nmos w=14u l=0.13u ng=4 ad=2.66p as=3.71p pd=15.52u ps=23.12u pre_layout=0
XM18 vss ckn sl vss sg13_lv_nmos w=14u l=0.13u ng=4 ad=3.71p as=2.66p pd=23.12u ps=15.52u pre_layout=0
XM19 bi ib vss vss sg13_lv_nmos w=14.01u l=0.35u ng=3 ad=3.3624p as=3.3624p pd=20.12u ps=20.12u pre_layout=0
XM20 bq ib vss vss sg13_lv_nmos w=14.01u l=0.35u ng=3 ad=3.3624p as=3.3624p pd=20.12u ps=20.12u pre_layout=0
XM21 vss enb ib vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u pre_layout=0
X2 vdd i_p vss rppd l=9.6u w=4u
X3 vdd i_n vss rppd l=9.6u w=4u
X24 ib ckp vss rppd l=4.7u w=0.5u
X26 vdd mi_p vss rppd l=5.2u w=4u
X30 vdd mi_n vss rppd l=5.2u w=4u
X34 vdd q_n vss rppd l=9.6u w=4u
X35 vdd q_p vss rppd l=9.6u w=4u
X41 ckp ip cap_cmim l=7u w=7u
X62 ib ckn vss rppd l=4.7u w=0.5u
X65 vdd mq_n vss rppd l=5.2u w=4u
X66 vdd mq_p vss rppd l=5.2u w=4u
X79 ckn in cap_cmim l=7u w=7u
C0 ckp vss 1.3f
.ends quad_div
"""


#---- kit coefficients ------------------------------------------------------------

def test_mos_coefficients_read_from_text():
    k = qc.mos_coefficients(MOS_LIB)
    assert k == {"vt": 0.004, "l": 2e-9, "w": 4e-9}


def test_mos_coefficients_missing_fail():
    with pytest.raises(ValueError, match="delvto"):
        qc.mos_coefficients(MOS_LIB.replace("delvto", "dlvt"))


def test_rppd_coefficients_from_its_own_card():
    # rsil's 5 % comes first in the file and must not be taken
    assert qc.rppd_coefficients(RES_LIB) == {"smm_rsh": 1.5, "smm_w": 0.01, "smm_l": 0.01}


def test_rppd_coefficients_garbled_fail():
    with pytest.raises(ValueError):
        qc.rppd_coefficients(RES_LIB.replace("+smm_w=0.01", "+smm_w=oops"))
    with pytest.raises(ValueError):
        qc.rppd_coefficients("* no resistors here\n")


def test_cmim_coefficient():
    assert qc.cmim_coefficient(CAP_LIB) == 0.01
    with pytest.raises(ValueError):
        qc.cmim_coefficient(CAP_LIB.replace("cap_carea_mm", "cap_x"))


def test_kit_libraries_read():
    k = qc.kit_coefficients()
    assert 1e-3 < k["mos"]["vt"] < 1e-2
    assert k["rppd"]["smm_rsh"] > 0


#---- sigmas ----------------------------------------------------------------------

K = {"mos": {"vt": 0.004, "l": 2e-9, "w": 4e-9},
     "rppd": {"smm_rsh": 1.5, "smm_w": 0.01, "smm_l": 0.01}, "cmim": 0.01}


def test_sigma_vt_scales_with_area():
    assert qc.sigma_vt(K, 4e-6, 1e-6) == pytest.approx(0.002)
    assert qc.sigma_vt(K, 16e-6, 1e-6) == pytest.approx(0.001)


def test_sigma_r_terms():
    # 4 x 9 um: sheet 1.5 % / 6 = 0.25 %, width 0.01 / 3 / 4, length 0.01 / 2 / 9
    expect = math.sqrt(0.0025 ** 2 + (0.01 / 3 / 4) ** 2 + (0.01 / 2 / 9) ** 2)
    assert qc.sigma_r(K, 4e-6, 9e-6) == pytest.approx(expect)


def test_sigma_in_steps_sign_and_units():
    devs = qc.devices(DRAWN)
    d = devs["XM17"]
    scale, sig, unit = qc.sigma_in_steps(K, d, "vt")
    # a gate lifted by the step is a Vt lowered by it
    assert scale == pytest.approx(-qc.sigma_vt(K, 14e-6, 0.13e-6) / qc.STEP_VT)
    assert unit == "mV" and sig == pytest.approx(4.0 / math.sqrt(14 * 0.13))
    scale, sig, unit = qc.sigma_in_steps(K, d, "l")
    assert scale == pytest.approx(0.2) and unit == "nm"


#---- netlists and groups ---------------------------------------------------------

def test_drawn_groups_by_terminals():
    groups = qc.grouped(qc.devices(DRAWN), qc.quad_role, qc.QUAD_GROUPS)
    assert sorted(d.name for d in groups["clock devices"]) == ["XM17", "XM18", "XM3", "XM4"]
    assert [d.name for d in groups["reference"]] == ["XM16"]
    assert sorted(d.name for d in groups["buffer tails"]) == ["XM19", "XM20"]
    assert sorted(d.name for d in groups["output buffers"]) == ["XM10", "XM13", "XM5", "XM7"]
    assert sorted(d.name for d in groups["latch loads"]) == ["X26", "X30", "X65", "X66"]
    assert sorted(d.name for d in groups["bias resistors"]) == ["X24", "X62"]


def test_schematic_groups_match_drawn():
    text = (ROOT / "ip" / "quad_div.sp").read_text()
    groups = qc.grouped(qc.devices(text), qc.quad_role, qc.QUAD_GROUPS)
    assert sorted(d.name for d in groups["clock devices"]) == ["XMC1", "XMC2", "XMC3", "XMC4"]
    assert len(groups["track and latch pairs"]) == 8


def test_missing_device_fails():
    text = "\n".join(l for l in DRAWN.splitlines() if not l.startswith("XM18 "))
    with pytest.raises(ValueError, match="clock devices: 3"):
        qc.grouped(qc.devices(text), qc.quad_role, qc.QUAD_GROUPS)


def test_garbled_instance_fails():
    with pytest.raises(ValueError):
        qc.devices(DRAWN.replace("XM3 sm2 ckn vss vss", "XM3 sm2 ckn vss"))
    with pytest.raises(ValueError):
        qc.devices(DRAWN.replace("l=0.35u ng=3", "l=0.35u ng 3"))


#---- perturbations ---------------------------------------------------------------

def test_vt_source_lifts_that_gate_only():
    devs = qc.devices(DRAWN)
    text = qc.perturbed(DRAWN, devs["XM17"], "vt")
    lines = text.splitlines()
    assert any(l.startswith("XM17 sm ckp_off vss vss") for l in lines)
    assert f"VOFF_XM17 ckp_off ckp dc {qc.STEP_VT}" in lines
    assert any(l.startswith("XM4 sl2 ckp vss vss") for l in lines)


def test_l_and_r_steps():
    devs = qc.devices(DRAWN)
    text = qc.perturbed(DRAWN, devs["XM3"], "l")
    assert "XM3 sm2 ckn vss vss sg13_lv_nmos w=14u l=0.14u" in text
    text = qc.perturbed(DRAWN, devs["X26"], "r")
    assert "X26 vdd mi_p vss rppd l=5.252u w=4u" in text
    text = qc.perturbed(DRAWN, devs["X41"], "c")
    assert "X41 ckp ip cap_cmim l=7u w=7.07u" in text


def test_build_switches_one_instance():
    deck = (".include $ROOT/ip/pre_buf.sp\n"
            "xpi a b c d en ib vdd 0 pre_buf\nxpq e f g h en ib vdd 0 pre_buf\n.control\n.endc\n")
    cell = ".subckt pre_buf inp inn outp outn en ib vdd vss\nR1 inp inn 1k\n.ends pre_buf\n"
    out = qc.build(deck, {"pre_buf": cell}, ("pre_buf", "xpq", cell.replace("1k", "2k")))
    assert "xpi a b c d en ib vdd 0 pre_buf\n" in out
    assert "xpq e f g h en ib vdd 0 pre_buf_moved" in out
    assert ".subckt pre_buf_moved" in out and "R1 inp inn 2k" in out
    assert out.index(".subckt pre_buf_moved") < out.index(".control")
    with pytest.raises(ValueError):
        qc.build(deck, {"pre_buf": cell}, ("pre_buf", "xpz", cell))


#---- shares ----------------------------------------------------------------------

def test_share_common_mean_and_lane():
    base = [0.10, 0.12, 0.08, 0.10]
    moved = [0.30, 0.32, 0.28, 0.50]
    # the mean moves by 0.25 ps; lane 3 alone by 0.40 ps
    assert qc.share(base, moved, -0.5) == pytest.approx(-0.125)
    assert qc.share(base, moved, 2.0, lane=3) == pytest.approx(0.8)
    assert qc.share(base, moved, 1.0, lane=0) == pytest.approx(0.2)


def test_quadrature_and_ranking_both_orders():
    assert qc.quadrature([0.3, -0.4]) == pytest.approx(0.5)
    rows = [("a", 0.1), ("b", -0.3)]
    assert [r[0] for r in qc.ranked(rows)] == ["b", "a"]
    assert [r[0] for r in qc.ranked(rows[::-1])] == ["b", "a"]


def test_lanes_missing_fail():
    with pytest.raises(ValueError, match="lane2_ps"):
        qc.lanes({"lane0_ps": 0.1, "lane1_ps": 0.1, "lane3_ps": 0.1})


def test_table_sums_groups():
    devs = qc.devices(DRAWN)
    todo = [("quad_div clock devices", "common", "quad_div", "xdiv", devs["XM3"], "l"),
            ("quad_div clock devices", "common", "quad_div", "xdiv", devs["XM4"], "l"),
            ("clk_buf pairs, lane 0", "lane", "clk_buf", "xi0", devs["XM3"], "l")]
    base = [0.0, 0.0, 0.0, 0.0]
    results = [[0.3, 0.3, 0.3, 0.3], [-0.4, -0.4, -0.4, -0.4], [0.5, 0.0, 0.0, 0.0]]
    _, rows, sections = qc.table(base, todo, results, K)
    got = {g: v for g, v, _ in rows}
    assert got["quad_div clock devices, L"] == pytest.approx(0.2 * 0.5)
    assert sections["lane"] == pytest.approx(0.1)
