#-------------------------------------------------------------------------------
# test_vco_start.py   known answers for the oscillator start measurement
#-------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import vco_start  # noqa: E402

T_EN = 2e-9


def waveform(t_amp, t_freq, f0=8.0e9, df=20e6, amp=0.7, t_end=200e-9, dt=2e-12):
    """A sine that is silent until T_EN, then grows linearly to amp at T_EN + t_amp and
    stays; its frequency is f0 + df until T_EN + t_freq, then f0."""
    t = np.arange(0.0, t_end, dt)
    a = amp * np.clip((t - T_EN) / t_amp, 0.0, 1.0)
    f = np.where(t < T_EN + t_freq, f0 + df, f0)
    phase = 2 * np.pi * np.cumsum(f) * dt
    return t, a * np.sin(phase)


def test_start_and_settle_known():
    t, v = waveform(t_amp=30e-9, t_freq=60e-9)
    fig = vco_start.start_figures(t, v, t_en=T_EN)
    assert fig["start_ns"] == pytest.approx(27.0, abs=0.3)      # 90 % of a 30 ns ramp
    assert fig["settle_ns"] == pytest.approx(60.0, abs=2.1)     # 2 ns windows
    assert fig["f_final_ghz"] == pytest.approx(8.0, abs=1e-4)
    assert fig["amp_v"] == pytest.approx(0.7, rel=2e-3)


def test_start_scales_with_the_ramp_not_a_factor_two_off():
    slow = vco_start.start_figures(*waveform(t_amp=60e-9, t_freq=10e-9), t_en=T_EN)
    fast = vco_start.start_figures(*waveform(t_amp=30e-9, t_freq=10e-9), t_en=T_EN)
    assert slow["start_ns"] == pytest.approx(2 * fast["start_ns"], rel=0.03)


def test_frequency_settle_order_both_ways():
    a = vco_start.start_figures(*waveform(t_amp=10e-9, t_freq=40e-9), t_en=T_EN)
    b = vco_start.start_figures(*waveform(t_amp=10e-9, t_freq=80e-9, df=-20e6), t_en=T_EN)
    assert a["settle_ns"] < b["settle_ns"]
    assert b["settle_ns"] == pytest.approx(80.0, abs=2.1)


def test_no_oscillation_raises():
    t = np.arange(0.0, 100e-9, 2e-12)
    with pytest.raises(ValueError):
        vco_start.start_figures(t, np.zeros_like(t) + 1e-3, t_en=T_EN)


def test_oscillation_that_dies_raises():
    t, v = waveform(t_amp=10e-9, t_freq=10e-9)
    v = np.where(t > 150e-9, 0.0, v)
    with pytest.raises(ValueError):
        vco_start.start_figures(t, v, t_en=T_EN)
