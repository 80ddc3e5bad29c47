#-------------------------------------------------------------------------------
# test_spur.py   known answers for the spur bench's measurements
#-------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import spur     # noqa: E402

F_REF = 250e6
F_VCO = 32 * F_REF
T_REF = 1 / F_REF
KVCO = 180e6
FS = 1e-15


def uneven_time(periods, step=10e-12):
    """A time axis over whole reference periods with steps that wander as a
    transient's do, between 0.5 and 1.5 times step."""
    n = int(periods * T_REF / step)
    steps = step * (1.0 + 0.5 * np.sin(np.arange(n) * 0.37))
    return np.concatenate(([0.0], np.cumsum(steps))) * (periods * T_REF / np.sum(steps))


def ripple(t, tones, level=0.6, drift=0.0):
    """vtune at level with a drift (V/s) and tones {harmonic: amplitude}."""
    v = level + drift * t
    for n, a in tones.items():
        v = v + a * np.sin(2 * np.pi * n * F_REF * t + 0.3 * n)
    return v


def tank(t, tones, amp=0.6):
    """An 8 GHz tank whose crossings move by {harmonic: timing amplitude (s)}."""
    shift = sum(a * np.sin(2 * np.pi * n * F_REF * t + 0.7) for n, a in tones.items())
    return amp * np.sin(2 * np.pi * F_VCO * (t - shift) + 0.1)


#---- ripple as FM -------------------------------------------------------------

def test_a_tone_at_f_ref_gives_its_fm_sideband():
    t = uneven_time(10)
    amps = spur.ripple_harmonics(t, ripple(t, {1: 1e-3}, drift=2e4), F_REF, t[-1], 8)
    assert amps[0] == pytest.approx(1e-3, rel=0.01)
    assert np.all(amps[1:] < 2e-6)
    # 20 log10(180 MHz/V x 1 mV / (2 x 250 MHz)) = -68.87 dBc
    assert spur.fm_spur_dbc(KVCO, amps[0], 1, F_REF) == pytest.approx(-68.87, abs=0.1)


def test_fm_sideband_falls_with_the_harmonic_number():
    assert spur.fm_spur_dbc(KVCO, 1e-3, 2, F_REF) == pytest.approx(-68.87 - 6.02, abs=0.02)


def test_period_detrend_takes_a_drift_out_and_keeps_the_tone():
    k = np.arange(400 * 4)
    tone = np.sin(2 * np.pi * k / 400)
    out = spur.period_detrend(0.6 + 1e-4 * k + tone, 4)
    assert out == pytest.approx(tone, abs=1e-9)


@pytest.mark.parametrize("a1, a3, worst", [(1e-3, 0.1e-3, 0), (0.1e-3, 4e-3, 2)])
def test_the_largest_harmonic_is_picked_in_either_order(a1, a3, worst):
    t = uneven_time(8)
    amps = spur.ripple_harmonics(t, ripple(t, {1: a1, 3: a3}), F_REF, t[-1], 8, count=4)
    dbc = [spur.fm_spur_dbc(KVCO, a, n, F_REF) for n, a in enumerate(amps, start=1)]
    assert spur.largest(dbc)[0] == worst
    assert spur.largest(dbc)[1] == pytest.approx(spur.fm_spur_dbc(KVCO, [a1, 0, a3][worst], worst + 1, F_REF), abs=0.1)


#---- kick as PM ---------------------------------------------------------------

def test_a_timing_tone_at_f_ref_gives_its_pm_sideband():
    t = np.arange(0.0, 2 * T_REF + 0.3e-9, 0.5e-12)
    amps, f = spur.crossing_harmonics(t, tank(t, {1: 20 * FS}), F_REF, 32, t[-1], 2)
    assert f == pytest.approx(F_VCO, rel=1e-6)
    assert amps[0] == pytest.approx(20 * FS, rel=0.03)
    assert np.all(amps[1:] < 1 * FS)
    # 20 log10(pi x 8 GHz x 20 fs) = -65.97 dBc
    assert spur.pm_spur_dbc(amps[0], f) == pytest.approx(-65.97, abs=0.3)


@pytest.mark.parametrize("a1, a2, worst", [(30 * FS, 10 * FS, 0), (10 * FS, 30 * FS, 1)])
def test_the_largest_timing_harmonic_is_picked_in_either_order(a1, a2, worst):
    t = np.arange(0.0, T_REF + 0.3e-9, 0.5e-12)
    amps, f = spur.crossing_harmonics(t, tank(t, {1: a1, 2: a2}), F_REF, 32, t[-1], 1, count=4)
    assert spur.largest([spur.pm_spur_dbc(a, f) for a in amps])[0] == worst


def triangle(rise_shift, fall_shift, periods=1):
    """A +-1 triangle at F_VCO, sampled at its corners, whose rising and falling
    crossings move by the given functions of time (s)."""
    t, v = [], []
    for k in range(32 * periods + 2):
        r = k / F_VCO
        t += [r + rise_shift(r), r + 0.25 / F_VCO, r + 0.5 / F_VCO + fall_shift(r + 0.5 / F_VCO), r + 0.75 / F_VCO]
        v += [0.0, 1.0, 0.0, -1.0]
    return np.array(t), np.array(v)


def test_only_rising_crossings_are_read():
    def tone(x):
        return 30 * FS * np.sin(2 * np.pi * F_REF * x)

    def still(x):
        return 0.0

    t, v = triangle(tone, still)
    assert spur.crossing_harmonics(t, v, F_REF, 32, t[-1], 1)[0][0] == pytest.approx(30 * FS, rel=0.02)
    t, v = triangle(still, tone)
    assert spur.crossing_harmonics(t, v, F_REF, 32, t[-1], 1)[0][0] < 0.1 * FS


def test_sidebands_add_in_amplitude():
    assert spur.add_dbc(-60.0, -60.0) == pytest.approx(-60.0 + 20 * math.log10(2), abs=1e-9)
    assert spur.add_dbc(-60.0, -200.0) == pytest.approx(-60.0, abs=1e-6)


#---- tuning -------------------------------------------------------------------

def test_tuning_finds_the_lock_and_the_slope():
    points = [{"vtune": 0.7, "f_hz": 8.018e9}, {"vtune": 0.5, "f_hz": 7.982e9}]
    _, v_lock, kvco = spur.tuning(points, 8e9)
    q = [1 / f ** 2 for f in (7.982e9, 8e9, 8.018e9)]
    assert v_lock == pytest.approx(0.5 + 0.2 * (q[1] - q[0]) / (q[2] - q[0]), abs=1e-6)
    assert kvco == pytest.approx(180e6, rel=0.01)


def test_two_point_zero_of_a_known_line():
    # charge = 1.7 fC/ps x (err - 3 ps), points given in either order
    for err in ([0.0, 8.0], [8.0, 0.0]):
        zero, slope = spur.two_point_zero(err, [1.7 * (e - 3.0) for e in err])
        assert zero == pytest.approx(3.0, abs=1e-9)
        assert slope == pytest.approx(1.7, rel=1e-9)


@pytest.mark.parametrize("err, charge", [([0.0, 8.0], [5.0, -5.0]), ([0.0, 8.0], [1.0, 1.0]),
                                         ([4.0, 4.0], [0.0, 1.0]), ([0.0], [1.0]),
                                         ([0.0, 8.0], [0.0, np.nan])])
def test_two_point_zero_bad_input_raises(err, charge):
    with pytest.raises(ValueError):
        spur.two_point_zero(err, charge)


#---- bad inputs ---------------------------------------------------------------

def test_a_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "spur_loop.txt")
    bad = tmp_path / "garbled.txt"
    bad.write_text("time v(vtune)\n0 0.6\n1e-12 0.6 0.7\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(bad)


@pytest.mark.parametrize("change", ["short", "nan", "backwards", "no_periods", "too_many"])
def test_ripple_harmonics_bad_input_raises(change):
    t = uneven_time(4)
    v = ripple(t, {1: 1e-3})
    end, periods, count = t[-1], 4, 8
    if change == "short":
        end = t[-1] + T_REF
    elif change == "nan":
        v[100] = np.nan
    elif change == "backwards":
        t[50], t[51] = t[51], t[50]
    elif change == "no_periods":
        periods = 0
    else:
        count = 200
    with pytest.raises(ValueError):
        spur.ripple_harmonics(t, v, F_REF, end, periods, count)


def test_crossing_harmonics_without_a_tank_raises():
    t = np.arange(0.0, T_REF + 1e-12, 1e-12)
    with pytest.raises(ValueError):
        spur.crossing_harmonics(t, np.full(t.size, 0.3), F_REF, 32, T_REF, 1)
    with pytest.raises(ValueError):  # a tank at half the frequency
        spur.crossing_harmonics(t, np.sin(np.pi * F_VCO * t), F_REF, 32, T_REF, 1)


@pytest.mark.parametrize("args", [(0.0, 1e-3, 1, F_REF), (KVCO, 0.0, 1, F_REF), (KVCO, 1e-3, 0, F_REF),
                                  (KVCO, -1e-3, 1, F_REF), (KVCO, float("nan"), 1, F_REF)])
def test_fm_spur_bad_input_raises(args):
    with pytest.raises(ValueError):
        spur.fm_spur_dbc(*args)


def test_tuning_that_does_not_rise_or_lock_raises():
    with pytest.raises(ValueError):
        spur.tuning([{"vtune": 0.5, "f_hz": 8.02e9}, {"vtune": 0.7, "f_hz": 7.98e9}], 8e9)
    with pytest.raises(ValueError):
        spur.tuning([{"vtune": 0.5, "f_hz": 8.01e9}, {"vtune": 0.7, "f_hz": 8.05e9}], 8e9)
