#-------------------------------------------------------------------------------
# test_standby.py   standby bench deck and its figure
#-------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ipdeck  # noqa: E402
import standby  # noqa: E402


def test_deck_takes_the_corner_cells_in_place_of_its_includes():
    text = standby.deck("ss")
    lines = text.splitlines()
    assert lines[0] == "* sumloc standby bench"
    assert not any("{ROOT}" in l for l in lines)
    assert ".temp 125" in lines
    assert ".param vdd=1.14" in lines
    assert sum(l.startswith(".subckt sumloc") for l in lines) == 0      # sumloc.sp is included
    assert f".include {ipdeck.ROOT}/ip/sumloc.sp" in lines
    assert any(l.startswith("xip ref_in") for l in lines)


def test_unknown_corner_raises():
    with pytest.raises(KeyError):
        standby.deck("nokit")


def test_missing_power_figure_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(standby.spicerun, "run", lambda *a, **k: ({"vt_end": 0.6}, ""))
    assert standby.main(["--corner", "tt", "--dir", str(tmp_path)]) == 1


def test_power_figure_printed(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(standby.spicerun, "run", lambda *a, **k: ({"power_uw": 53.61}, ""))
    assert standby.main(["--corner", "tt", "--dir", str(tmp_path)]) == 0
    assert capsys.readouterr().out.strip() == "power_uw = 53.610"
