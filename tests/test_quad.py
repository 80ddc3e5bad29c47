#-------------------------------------------------------------------------------
# test_quad.py   known answers for the quad bench's measurements
#-------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spicerun  # noqa: E402

DECK = (ROOT / "benches" / "quad_tb.sp").read_text()
GATES = ["i0", "i1", "i2", "i3", "q0", "q1", "q2", "q3"]


#---- synthetic chain ------------------------------------------------------------

def lane(name, shift_ps, amp=0.3):
    """Lane outputs whose Q rising crossing is a quarter period plus shift_ps after I's."""
    k = name
    return "\n".join([
        f"vlip{k} oip{k} 0 pulse(-{amp} {amp} 1n 40p 40p {{1/fin-40p}} {{2/fin}})",
        f"vlin{k} oin{k} 0 pulse({amp} -{amp} 1n 40p 40p {{1/fin-40p}} {{2/fin}})",
        f"vlqp{k} oqp{k} 0 pulse(-{amp} {amp} {{1n+0.5/fin+{shift_ps}p}} 40p 40p {{1/fin-40p}} {{2/fin}})",
        f"vlqn{k} oqn{k} 0 pulse({amp} -{amp} {{1n+0.5/fin+{shift_ps}p}} 40p 40p {{1/fin-40p}} {{2/fin}})",
    ])


def synthetic(shifts_ps, gate_amps, lane_amp=0.3, drop_gate=None, core_b_ghz=8.0, core_b_amp=0.56,
              fin_ghz=None):
    """The bench's own title and measurements around ideal sources in place of the chain."""
    head, rest = DECK.split("\n", 1)
    known = rest[rest.index("*---- known spacing errors"):rest.index(".control")]
    control = rest[rest.index(".control"):]
    circuit = [
        f".param fin={fin_ghz or core_b_ghz}e9",
        ".csparam tout={2/fin}",
        ".csparam vddv=1.2",
        ".csparam rsrc=276",
        "vdiv vdd_div 0 1.2", "vpre vdd_pre 0 1.2", "vlan vdd_lan 0 1.2", "vbia vdd_ib 0 1.2",
        "ven en 0 1.2",
        "rdiv vdd_div 0 1.2k", "rpre vdd_pre 0 120", "rlan vdd_lan 0 240",
    ]
    circuit += [f"i{s} vdd_ib 0 10u" for s in
                "qd pi pq i0 i1 i2 i3 q0 q1 q2 q3".split()]
    circuit += [
        "vsp tp 0 sin(1.2 0.3 8e9) ac 1 0", "vsn tn 0 sin(1.2 -0.3 8e9) ac 1 180",
        "rsp tp ckp 276", "rsn tn ckn 276", "cckp ckp 0 30f", "cckn ckn 0 30f",
        # core B, a differential sine of known peak and frequency
        f"vpb pb 0 sin(1.2 {core_b_amp / 2} {core_b_ghz}e9)",
        f"vnb nb 0 sin(1.2 {-core_b_amp / 2} {core_b_ghz}e9)",
        # each fake lane buffer carries its gate pair as a sine of known amplitude
        ".subckt gates en a=0.2",
        "vgp gp 0 sin(0.9 {a/2} 4e9)",
        "vgn gn 0 sin(0.9 {-a/2} 4e9)",
        "rgp gp 0 1k", "rgn gn 0 1k", "ren en 0 1meg",
        ".ends gates",
    ]
    for b, a in zip(GATES, gate_amps):
        if b != drop_gate:
            circuit.append(f"x{b} en gates a={a}")
    for k, s in enumerate(shifts_ps):
        circuit.append(lane(k, s, lane_amp))
    return head + "\n" + "\n".join(circuit) + "\n" + known + control


def run(tmp_path, **kw):
    return spicerun.run(synthetic(**kw), tmp_path, name="quad_synth")


def slope_of(amp):
    """Zero-crossing slope, mV/ps, of a differential sine of peak amp at 4 GHz."""
    return 2 * 3.141592653589793 * 4e9 * amp * 1e-9


#---- spacing ------------------------------------------------------------------

@pytest.mark.parametrize("shifts, worst", [
    ([0.4, -0.9, 0.6, 0.2], -0.9),
    ([-0.4, 0.9, -0.6, 0.2], 0.9),
    ([0.1, 0.2, 0.3, 1.1], 1.1),
    ([-1.1, 0.3, 0.2, 0.1], -1.1),
])
def test_err_ps_is_the_signed_worst_lane(tmp_path, shifts, worst):
    figs, _ = run(tmp_path, shifts_ps=shifts, gate_amps=[0.3] * 8)
    assert figs["err_ps"] == pytest.approx(worst, abs=0.02)
    for k, s in enumerate(shifts):
        assert figs[f"lane{k}_ps"] == pytest.approx(s, abs=0.02)


#---- core B and division -----------------------------------------------------

@pytest.mark.parametrize("ghz, amp", [(8.0, 0.56), (7.6, 0.43)])
def test_core_b_amplitude_and_frequency(tmp_path, ghz, amp):
    figs, _ = run(tmp_path, shifts_ps=[0.0] * 4, gate_amps=[0.3] * 8, core_b_ghz=ghz, core_b_amp=amp)
    assert figs["core_b_amp_mv"] == pytest.approx(amp * 1e3, rel=0.01)
    assert figs["core_b_ghz"] == pytest.approx(ghz, rel=0.002)


def test_lanes_not_at_half_core_b_fail(tmp_path):
    with pytest.raises(RuntimeError, match="not dividing by 2"):
        run(tmp_path, shifts_ps=[0.0] * 4, gate_amps=[0.3] * 8, core_b_ghz=7.6, fin_ghz=8.0)
    log = (tmp_path / "quad_synth.log").read_text()
    assert not re.search(r"^err_ps\s*=", log, re.M)


def test_dead_chain_reports_no_spacing(tmp_path):
    with pytest.raises(RuntimeError, match="the chain is not dividing"):
        run(tmp_path, shifts_ps=[0.4, -0.9, 0.6, 0.2], gate_amps=[0.3] * 8, lane_amp=0.04)
    log = (tmp_path / "quad_synth.log").read_text()
    assert not re.search(r"^err_ps\s*=", log, re.M)


#---- slope --------------------------------------------------------------------

@pytest.mark.parametrize("amps", [
    [0.40, 0.35, 0.30, 0.22, 0.45, 0.50, 0.38, 0.33],
    [0.33, 0.38, 0.50, 0.45, 0.22, 0.30, 0.35, 0.40],
])
def test_slope_is_the_smallest_gate_pair(tmp_path, amps):
    figs, _ = run(tmp_path, shifts_ps=[0.0] * 4, gate_amps=amps)
    assert figs["slope_mvps"] == pytest.approx(slope_of(min(amps)), rel=0.02)


def test_missing_gate_pair_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run(tmp_path, shifts_ps=[0.0] * 4, gate_amps=[0.3] * 8, drop_gate="q2")
