#-------------------------------------------------------------------------------
# test_merge_fingers.py   finger merge of the extracted divider
#-------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import merge_fingers  # noqa: E402

NETLIST = """* test
.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.76p ps=4.38u w=3u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X2 a b vss rppd l=9.6u w=4u
X3 a g vss vss sg13_lv_nmos ad=0.2p pd=1u as=0.3p ps=2u w=1u l=0.35u pre_layout=0
Cw0 a b 2.5e-15
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def test_flipped_fingers_merge_by_side():
    text, (n_in, n_out) = merge_fingers.merge(NETLIST)
    assert (n_in, n_out) == (3, 2)
    first = devices(text)[0]
    assert first[1:6] == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    fields = dict(f.split("=") for f in first[6:])
    assert fields["w"] == "6u" and fields["ng"] == "2" and fields["l"] == "0.13u"
    # X1 runs b to a, so its source area joins the drain side
    assert fields["ad"] == "1.14p" and fields["as"] == "1.78p"
    assert fields["pd"] == "6.76u" and fields["ps"] == "11.06u"


def test_other_lengths_and_elements_pass():
    text, _ = merge_fingers.merge(NETLIST)
    second = dict(f.split("=") for f in devices(text)[1][6:])
    assert second["w"] == "1u" and second["ng"] == "1" and second["l"] == "0.35u"
    assert "X2 a b vss rppd l=9.6u w=4u" in text
    assert "Cw0 a b 2.5e-15" in text


def test_missing_width_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(NETLIST.replace(" w=3u l=0.13u pre_layout=0\nX1", " l=0.13u pre_layout=0\nX1"))


def test_garbled_field_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(NETLIST.replace("ad=0.57p pd=3.38u", "ad=0.57p pd"))


def test_no_mos_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge("* empty\n.subckt x a b\nR1 a b 1k\n.ends\n")
