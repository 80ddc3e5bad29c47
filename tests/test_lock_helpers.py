"""Known answers for the lock bench's own small measurements (benches/lock.py)."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lock  # noqa: E402


def test_first_settled_picks_the_first_instant_over_the_share():
    s = {"amp": np.array([0.1, 0.3, 0.45, 0.5, 0.49])}
    assert lock.first_settled(s) == 2                  # 0.45 >= 0.8 * 0.5, 0.3 is not
    assert lock.first_settled(s, share=0.95) == 3
    # the same amplitudes in the other order: the first one over the share wins
    r = {"amp": s["amp"][::-1].copy()}
    assert lock.first_settled(r) == 0


def test_first_settled_bad_input_raises():
    with pytest.raises(ValueError):
        lock.first_settled({"amp": np.array([])})


def test_window_mean_known_and_bad_window():
    t = np.linspace(0.0, 10e-9, 1001)
    d = {"time": t, "v(x)": np.where(t < 5e-9, 0.4, 0.8)}
    assert lock.window_mean(d, "v(x)", 6e-9, 9e-9) == pytest.approx(0.8)
    assert lock.window_mean(d, "v(x)", 1e-9, 4e-9) == pytest.approx(0.4)
    with pytest.raises(ValueError):
        lock.window_mean(d, "v(x)", 11e-9, 12e-9)
    with pytest.raises(KeyError):
        lock.window_mean(d, "v(y)", 1e-9, 2e-9)


def test_vco_start_follows_band_and_supply():
    a = lock.vco_start(11, 1.2)
    b = lock.vco_start(11, 1.14)
    c = lock.vco_start(0, 1.2)
    assert a["ic"]["xip.xvco.xa.c"] == pytest.approx(0.756 + 0.0028 * 11, abs=1e-4)
    assert b["ic"]["xip.xvco.xa.c"] > a["ic"]["xip.xvco.xa.c"] > c["ic"]["xip.xvco.xa.c"]
    assert float(a["kick"]) == pytest.approx(4.6e-3)
