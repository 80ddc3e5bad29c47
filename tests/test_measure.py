#-------------------------------------------------------------------------------
# test_measure.py   known answers for the measurements
#-------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

F_VCO = 8e9
F_REF = 250e6
T_VCO = 1 / F_VCO
T_REF = 1 / F_REF
PS = 1e-12


def sine(t, f, t_rise, amp=1.0, phase=0.0):
    """amp * sin(...) whose rising zero crossings are at t_rise + m / f (phase = 0)."""
    return amp * np.sin(2 * np.pi * f * (t - t_rise) + phase)


def grid(t_end, dt=1 * PS):
    return np.linspace(0.0, t_end, int(round(t_end / dt)) + 1)


#---- crossings ----------------------------------------------------------------

def test_crossings_of_a_sine_rise_and_fall():
    t = grid(5e-9, 7 * PS)  # a step that does not divide the period
    v = sine(t, 1e9, 0.3e-9)
    rise = measure.crossings(t, v, 0.0, "rise")
    fall = measure.crossings(t, v, 0.0, "fall")
    assert rise == pytest.approx(0.3e-9 + 1e-9 * np.arange(5), abs=0.01 * PS)
    assert fall == pytest.approx(0.8e-9 + 1e-9 * np.arange(5), abs=0.01 * PS)


def test_crossings_interpolate_at_a_level():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([1.75, 3.75])
    assert measure.crossings(t, v, 2.0, "rise").size == 0


@pytest.mark.parametrize("t, v, kw", [
    ([0.0, 1.0, 2.0], [0.0, 1.0], {}),                      # unequal lengths
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], {}),                 # time goes back
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], {}),                 # time stands still
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], {}),              # non-finite
    ([], [], {}),                                           # empty
    ([0.0, 1.0], [0.0, 1.0], {"edge": "up"}),               # no such edge
    ([0.0, 1.0], [0.0, 1.0], {"level": np.inf}),
])
def test_crossings_bad_input_raises(t, v, kw):
    with pytest.raises(ValueError):
        measure.crossings(np.array(t), np.array(v), **kw)


#---- detector error, timing and voltage forms ---------------------------------

def edges_250mhz(n=20, first=2e-9):
    return first + T_REF * np.arange(n)


def test_positive_peaks_of_a_growing_sine():
    f = 8e9
    t = np.arange(0, 2e-9, 0.1e-12)
    v = (0.2 + 0.1 * t / 1e-9) * np.sin(2 * np.pi * f * t)
    pt, pv = measure.positive_peaks(t, v)
    assert pt.size == 15                      # the sine starts at zero: no rise at t = 0
    assert pt[0] == pytest.approx(1.25 / f, abs=0.2e-12)
    assert np.all(np.diff(pt) == pytest.approx(1 / f, abs=0.2e-12))
    assert pv[0] == pytest.approx(0.2 + 0.1 * pt[0] / 1e-9, rel=1e-3)
    assert pv[-1] > pv[0]


def test_positive_peaks_not_the_troughs():
    t = np.arange(0, 1e-9, 0.1e-12)
    v = -0.3 + 0.1 * np.sin(2 * np.pi * 8e9 * t)
    assert measure.positive_peaks(t, v)[0].size == 0
    assert measure.positive_peaks(t, -v)[0].size == 0
    pt, pv = measure.positive_peaks(t, v + 0.35)
    assert np.all(pv == pytest.approx(0.15, abs=1e-4))


@pytest.mark.parametrize("t, v", [([], []), ([0, 1, 2], [0, 1]), ([0, 2, 1], [0, 1, 0])])
def test_positive_peaks_bad_input_raises(t, v):
    with pytest.raises(ValueError):
        measure.positive_peaks(t, v)


def test_detector_error_vco_early_and_late():
    t = grid(85e-9)
    ts = edges_250mhz()
    # VCO rising crossings 12 ps before each sampling edge: VCO early, error -12 ps
    early = measure.detector_error(t, sine(t, F_VCO, ts[0] - 12 * PS), ts)
    assert early == pytest.approx(np.full(ts.size, -12 * PS), abs=0.1 * PS)
    # the same offset the other way: the sign swaps
    late = measure.detector_error(t, sine(t, F_VCO, ts[0] + 12 * PS), ts)
    assert late == pytest.approx(np.full(ts.size, 12 * PS), abs=0.1 * PS)


def test_detector_error_uses_rising_crossings():
    t = grid(85e-9)
    ts = edges_250mhz()
    # inverted signal: its rising crossings are the falling ones of the original,
    # half a VCO period (62.5 ps) away: -12 + 62.5 = +50.5 ps
    inv = -sine(t, F_VCO, ts[0] - 12 * PS)
    assert measure.detector_error(t, inv, ts) == pytest.approx(np.full(ts.size, 50.5 * PS), abs=0.1 * PS)


def test_detector_error_instant_outside_crossings_raises():
    t = grid(10e-9)
    v = sine(t, F_VCO, 0.05e-9)
    with pytest.raises(ValueError):
        measure.detector_error(t, v, [0.01e-9])      # before the first rising crossing
    with pytest.raises(ValueError):
        measure.detector_error(t, v, [9.99e-9])      # after the last
    with pytest.raises(ValueError):
        measure.detector_error(t, np.ones_like(t), [5e-9])   # no crossing at all
    with pytest.raises(ValueError):
        measure.detector_error(t, v, [])


@pytest.mark.parametrize("offset", [12 * PS, -12 * PS, 25 * PS])
def test_held_error_matches_offset_and_timing_form(offset):
    amp = 0.3
    t = grid(85e-9)
    ts = edges_250mhz()
    v = sine(t, F_VCO, ts[0] + offset, amp)
    vhold = np.interp(ts, t, v)
    held = measure.held_error(vhold, amp, F_VCO)
    assert held == pytest.approx(np.full(ts.size, offset), abs=0.1 * PS)
    # late VCO: held voltage negative, error positive (and the reverse)
    assert np.all(np.sign(vhold) == -np.sign(offset))
    # the two forms agree, so a factor of 2 in either is caught
    assert held == pytest.approx(measure.detector_error(t, v, ts), abs=0.1 * PS)


def test_held_error_known_values():
    # a quarter period at full amplitude, and a factor of 2 in frequency is not 12 ps
    assert measure.held_error(-1.0, 1.0, F_VCO) == pytest.approx([T_VCO / 4], rel=1e-12)
    assert measure.held_error(1.0, 1.0, F_VCO) == pytest.approx([-T_VCO / 4], rel=1e-12)
    v = -0.3 * math.sin(2 * math.pi * F_VCO * 12 * PS)
    assert measure.held_error(v, 0.3, F_VCO)[0] == pytest.approx(12 * PS, abs=0.01 * PS)
    assert measure.held_error(v, 0.3, 2 * F_VCO)[0] == pytest.approx(6 * PS, abs=0.01 * PS)
    # arrays broadcast against per-cycle amplitudes
    out = measure.held_error(np.array([0.1, -0.2]), np.array([0.2, 0.4]), F_VCO)
    assert out == pytest.approx(-np.arcsin([0.5, -0.5]) / (2 * math.pi * F_VCO))


@pytest.mark.parametrize("vhold, amp, f", [
    (0.31, 0.3, F_VCO),        # |vhold| > amp is not clipped
    (-0.31, 0.3, F_VCO),
    (0.1, 0.0, F_VCO),
    (0.0, 0.0, F_VCO),
    (0.1, -0.3, F_VCO),
    (0.1, 0.3, 0.0),
    (np.nan, 0.3, F_VCO),
    (np.array([]), 0.3, F_VCO),
    (np.array([0.1, 0.2]), np.array([0.3, 0.3, 0.3]), F_VCO),
])
def test_held_error_bad_input_raises(vhold, amp, f):
    with pytest.raises(ValueError):
        measure.held_error(vhold, amp, f)


#---- cycle counts and slips ---------------------------------------------------

def count_case(f_vco, t_rise=1e-9, n_edges=21, phase=None):
    t = grid(1e-9 + T_REF * n_edges + 1e-9)
    edges = 1e-9 + T_REF * np.arange(n_edges)
    ph = 0.0 if phase is None else phase(t)
    return t, sine(t, f_vco, t_rise, phase=ph), edges


def test_cycle_counts_ratio_32_locked_on_the_edges():
    # the VCO's rising crossings sit exactly on the reference edges
    t, v, edges = count_case(F_VCO)
    counts = measure.cycle_counts(t, v, edges)
    assert counts.dtype.kind == "i"
    assert counts.tolist() == [32] * 20
    assert measure.slips(counts, 32) == 0


def test_cycle_counts_jitter_across_the_edges():
    # crossings alternately 1 ps after and 1 ps before the reference edges: windows that
    # started on the edges would count 31 and 33; the half-period shift counts 32
    def jitter(t):
        return -2 * np.pi * F_VCO * 1 * PS * np.cos(np.pi * F_REF * (t - 1e-9))
    t, v, edges = count_case(F_VCO, phase=jitter)
    c = measure.crossings(t, v)
    naive = np.diff(np.searchsorted(c, edges))
    assert set(naive.tolist()) == {31, 33}
    assert measure.cycle_counts(t, v, edges).tolist() == [32] * 20


def test_cycle_counts_33_of_32_slips_every_cycle():
    t, v, edges = count_case(F_VCO * 33 / 32)
    counts = measure.cycle_counts(t, v, edges)
    assert counts.tolist() == [33] * 20
    assert measure.slips(counts, 32) == 20


def test_cycle_counts_31_of_32():
    t, v, edges = count_case(F_VCO * 31 / 32)
    assert measure.cycle_counts(t, v, edges).tolist() == [31] * 20


def test_cycle_counts_one_slip_in_twenty():
    # one VCO cycle more over 20 reference cycles
    t, v, edges = count_case(F_VCO * (1 + 1 / 640), t_rise=1.03e-9)
    counts = measure.cycle_counts(t, v, edges)
    assert sorted(counts.tolist()) == [32] * 19 + [33]
    assert measure.slips(counts, 32) == 1


def test_cycle_counts_window_includes_its_start_not_its_end():
    # a triangle through zero exactly at its samples: rising crossings at 4, 8 and 12,
    # period 4; edges 2 and 8 make the window [4, 10), edges 2 and 10 make [4, 12)
    t = np.arange(13.0)
    v = np.tile([0.0, 1.0, 0.0, -1.0], 4)[:13]
    assert measure.crossings(t, v).tolist() == [4.0, 8.0, 12.0]
    assert measure.cycle_counts(t, v, [2.0, 8.0]).tolist() == [2]
    assert measure.cycle_counts(t, v, [2.0, 10.0]).tolist() == [2]


def test_cycle_counts_bad_input_raises():
    t, v, edges = count_case(F_VCO)
    with pytest.raises(ValueError):
        measure.cycle_counts(t, v, np.append(edges, t[-1]))     # last window past the record
    with pytest.raises(ValueError):
        measure.cycle_counts(t, v, edges[:1])                   # one edge, no window
    with pytest.raises(ValueError):
        measure.cycle_counts(t, v, edges[::-1])                 # edges going back
    with pytest.raises(ValueError):
        measure.cycle_counts(t, np.full_like(t, 0.5), edges)    # no crossing: no period
    with pytest.raises(ValueError):
        measure.cycle_counts(t, v[:-1], edges)


def test_slips_counts_and_bad_input():
    assert measure.slips(np.array([32, 33, 32, 31]), 32) == 2
    assert measure.slips(np.array([32, 32]), 32) == 0
    assert measure.slips(np.array([0, 0]), 32) == 2
    for counts, n in [(np.array([]), 32), (np.array([32.5]), 32), (np.array([32]), 0),
                      (np.array([32]), 32.5)]:
        with pytest.raises(ValueError):
            measure.slips(counts, n)


#---- reductions ---------------------------------------------------------------

def test_rms_known_values():
    assert measure.rms(np.array([3.0, -4.0])) == pytest.approx(math.sqrt(12.5))
    assert measure.rms(np.array([3.0, 9.0])) == pytest.approx(math.sqrt(45))   # not the mean
    assert measure.rms(np.array([-2.0])) == pytest.approx(2.0)
    for x in ([], [1.0, np.nan], [np.inf]):
        with pytest.raises(ValueError):
            measure.rms(np.array(x))


@pytest.mark.parametrize("x, worst", [
    ([2.0, -7.0], -7.0), ([-7.0, 2.0], -7.0),
    ([7.0, -2.0], 7.0), ([-2.0, 7.0], 7.0),
    ([1.0, -5.0, 3.0], -5.0), ([3.0, -5.0, 1.0], -5.0),
    ([-1.0, 5.0, -3.0], 5.0), ([-3.0, 5.0, -1.0], 5.0),
    ([-4.0], -4.0),
])
def test_signed_worst_both_orders(x, worst):
    assert measure.signed_worst(np.array(x)) == worst


def test_signed_worst_bad_input_raises():
    for x in ([], [1.0, np.nan]):
        with pytest.raises(ValueError):
            measure.signed_worst(np.array(x))


#---- supply power -------------------------------------------------------------

def test_supply_power_sine_current_both_signs():
    t = grid(10e-9, 3 * PS)
    v = np.full_like(t, 1.2)
    i = -(1e-3 + 0.5e-3 * np.sin(2 * np.pi * 1e9 * t))   # the source delivers 1 mA on average
    # five whole periods, ends between samples
    assert measure.supply_power(t, v, i, 1.0e-9, 6.0e-9) == pytest.approx(1.2e-3, rel=1e-4)
    assert measure.supply_power(t, v, -i, 1.0e-9, 6.0e-9) == pytest.approx(-1.2e-3, rel=1e-4)
    # half a period on the positive lobe: 1.2 * (1 + 0.5 * 2 / pi) mA
    assert measure.supply_power(t, v, i, 1e-9, 1.5e-9) == pytest.approx(1.2e-3 * (1 + 1 / np.pi), rel=1e-4)


def test_supply_power_ramp_is_exact():
    t = np.array([0.0, 1.0, 2.0, 4.0])
    v = np.array([2.0, 2.0, 2.0, 2.0])
    i = -0.5 * t
    # mean of t over [0.5, 3] is 1.75; power 2 * 0.5 * 1.75
    assert measure.supply_power(t, v, i, 0.5, 3.0) == pytest.approx(1.75)


@pytest.mark.parametrize("t0, t1", [(-1.0, 2.0), (1.0, 5.0), (2.0, 2.0), (3.0, 1.0), (np.nan, 2.0)])
def test_supply_power_bad_window_raises(t0, t1):
    t = np.array([0.0, 1.0, 2.0, 4.0])
    with pytest.raises(ValueError):
        measure.supply_power(t, np.ones(4), -np.ones(4), t0, t1)


def test_supply_power_bad_vectors_raise():
    t = np.array([0.0, 1.0, 2.0, 4.0])
    with pytest.raises(ValueError):
        measure.supply_power(t, np.ones(3), -np.ones(4), 0.5, 1.5)
    with pytest.raises(ValueError):
        measure.supply_power(t, np.ones(4), np.array([1.0, np.nan, 1.0, 1.0]), 0.5, 1.5)
    with pytest.raises(ValueError):
        measure.supply_power(t[::-1], np.ones(4), -np.ones(4), 0.5, 1.5)


#---- reading wrdata -----------------------------------------------------------

# ngspice 45's layout with wr_singlescale and wr_vecnames: names and numbers in columns,
# a trailing space on each line
NGSPICE_TEXT = (
    " time            v(xdut.xsspd.hp) i(vdd)          \n"
    " 0.00000000e+00  6.00000000e-01 -1.20000000e-03 \n"
    " 1.00000000e-12  6.10000000e-01 -1.30000000e-03 \n"
    " 2.50000000e-12  6.20000000e-01 -1.40000000e-03 \n"
)


def write(tmp_path, text, name="w.txt"):
    p = tmp_path / name
    p.write_text(text)
    return p


def test_read_wrdata_ngspice_layout(tmp_path):
    d = measure.read_wrdata(write(tmp_path, NGSPICE_TEXT))
    assert list(d) == ["time", "v(xdut.xsspd.hp)", "i(vdd)"]
    assert d["time"] == pytest.approx([0.0, 1e-12, 2.5e-12])
    assert d["v(xdut.xsspd.hp)"] == pytest.approx([0.6, 0.61, 0.62])
    assert d["i(vdd)"] == pytest.approx([-1.2e-3, -1.3e-3, -1.4e-3])


def test_read_wrdata_comment_line_first(tmp_path):
    d = measure.read_wrdata(write(tmp_path, "* written by tests/test_measure.py\n" + NGSPICE_TEXT))
    assert d["time"].size == 3


BAD_FILES = {
    "empty": "",
    "blank": "\n\n",
    "comment only": "* nothing\n",
    "header only": " time v(a) \n",
    "no time in header": " v(a) v(b)\n 1.0 2.0\n",
    "no header": " 0.0 1.0\n 1.0 2.0\n",
    "repeated name": " time v(a) v(a)\n 0.0 1.0 2.0\n 1.0 1.0 2.0\n",
    "short row": " time v(a) v(b)\n 0.0 1.0 2.0\n 1.0 2.0\n",
    "long row": " time v(a)\n 0.0 1.0\n 1.0 2.0 3.0\n",
    "cut last row": NGSPICE_TEXT + " 3.00000000e-12  6.3000\n",
    "non-numeric": " time v(a)\n 0.0 1.0\n 1.0 abc\n",
    "number with a unit": " time v(a)\n 0.0 1.0\n 1.0 2.0V\n",
    "nan": " time v(a)\n 0.0 1.0\n 1.0 nan\n",
    "inf time": " time v(a)\n 0.0 1.0\n inf 1.0\n",
    "time goes back": " time v(a)\n 0.0 1.0\n 2.0 1.0\n 1.0 1.0\n",
    "time repeats": " time v(a)\n 0.0 1.0\n 1.0 1.0\n 1.0 2.0\n",
    "comment after header": " time v(a)\n 0.0 1.0\n* note\n 1.0 2.0\n",
}


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_read_wrdata_bad_file_raises(tmp_path, case):
    with pytest.raises(ValueError):
        measure.read_wrdata(write(tmp_path, BAD_FILES[case]))


def test_read_wrdata_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "nowhere.txt")
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path)            # a folder


#---- a locked record ----------------------------------------------------------

NAMES = {
    "vp": "v(xip.pa)", "vn": "v(xip.na)", "ref": "v(xip.ref_s)",
    "hp": "v(xip.hp)", "hn": "v(xip.hn)", "sp": "v(xip.xsspd.sp)", "sn": "v(xip.xsspd.sn)",
    "vdd": ["v(vdd)", "v(vdda)"], "idd": ["i(vsup)", "i(vsupa)"],
}
E0 = 1e-9                     # first reference edge
N_EDGES = 26                  # edges at E0 + k * T_REF, k = 0..25
T_HIGH = 2e-9                 # ref_s high (hold phase) after each rising edge
SKEW = 3 * PS                 # tank crossings after the edges
DELAY = 7 * PS                # sampler input after the edges


def held_offset(k):
    """Held error of reference cycle k (s): -20 ps at the first, then 3 and 9 ps in turn."""
    return -20 * PS if k == 0 else (3 * PS if k % 2 == 0 else 9 * PS)


def lock_record(slip_cycle=1):
    """A locked loop written as the lock bench writes it: 8 GHz tank, 250 MHz ref_s,
    held nodes that track the sampler input while ref_s is low and hold a chosen value
    while it is high; one VCO cycle slipped (a 2 pi phase step over 1 ns) in reference
    cycle slip_cycle; two supplies, 1.2 V at 1 mA + 0.5 mA at 250 MHz and 1.2 V at 0.25 mA."""
    t = grid(E0 + T_REF * (N_EDGES - 1) + 1e-9)
    edges = E0 + T_REF * np.arange(N_EDGES)
    x = np.clip((t - (edges[slip_cycle] + 1e-9)) / 1e-9, 0.0, 1.0)
    slip = 2 * np.pi * x * x * (3 - 2 * x)
    tank = sine(t, F_VCO, E0 + SKEW, 0.8, slip)
    samp = sine(t, F_VCO, E0 + DELAY, 0.5, slip)
    held = samp.copy()
    for k, e in enumerate(edges):
        hold = (t >= e) & (t < e + T_HIGH)
        held[hold] = 0.5 * math.sin(-2 * math.pi * F_VCO * held_offset(k))
    bp_t, bp_v = [0.0], [0.0]
    for e in edges:
        bp_t += [e - 5 * PS, e + 5 * PS, e + T_HIGH - 5 * PS, e + T_HIGH + 5 * PS]
        bp_v += [0.0, 1.2, 1.2, 0.0]
    bp_t.append(t[-1])
    bp_v.append(0.0)
    return {
        "time": t,
        "v(xip.pa)": 0.9 + tank / 2, "v(xip.na)": 0.9 - tank / 2,
        "v(xip.ref_s)": np.interp(t, bp_t, bp_v),
        "v(xip.hp)": 0.6 + held / 2, "v(xip.hn)": 0.6 - held / 2,
        "v(xip.xsspd.sp)": 0.7 + samp / 2, "v(xip.xsspd.sn)": 0.7 - samp / 2,
        "v(vdd)": np.full_like(t, 1.2), "i(vsup)": -(1e-3 + 0.5e-3 * np.sin(2 * np.pi * F_REF * t)),
        "v(vdda)": np.full_like(t, 1.2), "i(vsupa)": np.full_like(t, -0.25e-3),
    }


@pytest.fixture(scope="module")
def record():
    return lock_record()


















#---- frequency over a window, and every sampling instant's error --------------

def test_vco_frequency_known_and_factor_two():
    t = grid(6e-9)
    v = sine(t, F_VCO, 0.1e-9)
    assert measure.vco_frequency(t, v, 1e-9, 5e-9) == pytest.approx(F_VCO, rel=1e-5)
    assert measure.vco_frequency(t, sine(t, 2 * F_VCO, 0.1e-9), 1e-9, 5e-9) == pytest.approx(2 * F_VCO, rel=1e-5)
    # a frequency that changes half-way: the window picks the half it covers
    f2 = 8.1e9
    v2 = np.where(t < 3e-9, v, sine(t, f2, 3e-9))
    assert measure.vco_frequency(t, v2, 3.2e-9, 5.9e-9) == pytest.approx(f2, rel=1e-4)


def test_vco_frequency_bad_input_raises():
    t = grid(2e-9)
    with pytest.raises(ValueError):
        measure.vco_frequency(t, sine(t, F_VCO, 0.0), 1e-9, 1e-9)          # empty window
    with pytest.raises(ValueError):
        measure.vco_frequency(t, np.zeros_like(t) + 0.1, 0.0, 2e-9)        # no crossing
    with pytest.raises(ValueError):
        measure.vco_frequency(t, sine(t, F_VCO, 0.0), 1.00e-9, 1.05e-9)    # one crossing at most


def test_cycles_frequency_takes_the_last_cycles_in_either_order():
    t = grid(8e-9)
    v = sine(t, F_VCO, 0.1e-9)
    assert measure.cycles_frequency(t, v, 5e-9, 32) == pytest.approx(F_VCO, rel=1e-6)
    assert measure.cycles_frequency(t, sine(t, F_VCO / 2, 0.1e-9), 5e-9, 16) == pytest.approx(F_VCO / 2, rel=1e-6)
    # slow then fast, and fast then slow: the last cycles before t_end decide
    f2 = 8.1e9
    up = np.where(t < 3e-9, v, sine(t, f2, 3e-9))
    down = np.where(t < 3e-9, sine(t, f2, 0.1e-9), sine(t, F_VCO, 3e-9))
    assert measure.cycles_frequency(t, up, 7.5e-9, 32) == pytest.approx(f2, rel=1e-5)
    assert measure.cycles_frequency(t, down, 7.5e-9, 32) == pytest.approx(F_VCO, rel=1e-5)
    assert measure.cycles_frequency(t, up, 2.9e-9, 16) == pytest.approx(F_VCO, rel=1e-5)


def test_cycles_frequency_bad_input_raises():
    t = grid(2e-9)
    v = sine(t, F_VCO, 0.0)
    with pytest.raises(ValueError):
        measure.cycles_frequency(t, v, 2e-9, 32)                          # too few crossings
    with pytest.raises(ValueError):
        measure.cycles_frequency(t, v, 2e-9, 0)                           # no cycle
    with pytest.raises(ValueError):
        measure.cycles_frequency(t, np.where(t > 1e-9, np.nan, v), 2e-9, 4)  # garbled record


def test_sample_errors_every_instant(record):
    # the last edge's hold phase ends after the record: 25 instants of the 26 edges
    s = measure.sample_errors(record, NAMES)
    assert s["t_ref"] == pytest.approx(E0 + T_REF * np.arange(N_EDGES - 1), abs=0.01 * PS)
    want = [held_offset(k) / PS for k in range(N_EDGES - 1)]
    assert s["held_err_ps"] == pytest.approx(want, abs=0.05)
    assert s["held_err_ps"][0] == pytest.approx(-20.0, abs=0.05)     # sign kept, early VCO
    assert s["timing_err_ps"][2:] == pytest.approx(np.full(N_EDGES - 3, 3.0), abs=0.05)
    assert s["f_loc"][3] == pytest.approx(F_VCO, rel=1e-4)
    swapped = measure.sample_errors(record, dict(NAMES, hp=NAMES["hn"], hn=NAMES["hp"]))
    assert swapped["held_err_ps"][0] == pytest.approx(20.0, abs=0.05)


def test_sample_errors_bad_input_raises(record):
    with pytest.raises(ValueError):
        measure.sample_errors(record, {k: v for k, v in NAMES.items() if k != "hn"})
    stuck = dict(record, **{"v(xip.ref_s)": np.zeros_like(record["time"])})
    with pytest.raises(ValueError):
        measure.sample_errors(stuck, NAMES)


#---- first settled instant ----------------------------------------------------
def test_first_settled_picks_the_first_instant_over_the_share():
    amp = np.array([0.1, 0.3, 0.45, 0.5, 0.49])
    assert measure.first_settled(amp) == 2                 # 0.45 >= 0.8 * 0.5, 0.3 is not
    assert measure.first_settled(amp, share=0.95) == 3
    assert measure.first_settled(amp[::-1].copy()) == 0    # the other order: the first wins


@pytest.mark.parametrize("amp, share", [
    ([], 0.8), ([0.1, np.nan], 0.8), ([0.0, 0.0], 0.8), ([0.1, 0.2], 0.0), ([0.1, 0.2], 1.5),
])
def test_first_settled_bad_input_raises(amp, share):
    with pytest.raises(ValueError):
        measure.first_settled(np.array(amp, dtype=float), share)


#---- charge a cycle and its sign ----------------------------------------------
def pump_pulses(signs, amp=50e-6, width=0.5e-9, delay=0.2e-9, dt=3 * PS):
    """Current pulses of amp for width, delay after each 4 ns edge, with the given signs;
    a 1 nA leak under them."""
    t = grid(E0 + T_REF * len(signs) + 1e-9, dt)
    i = np.full_like(t, 1e-9)
    for k, s in enumerate(signs):
        on = (t >= E0 + k * T_REF + delay) & (t < E0 + k * T_REF + delay + width)
        i[on] += s * amp
    return t, i, E0 + T_REF * np.arange(len(signs) + 1)


def test_cycle_charge_pulses_and_leak():
    t, i, edges = pump_pulses([1, -1, 0.5, -2])
    q = measure.cycle_charge(t, i, edges)
    leak = 1e-9 * T_REF
    assert q == pytest.approx(np.array([25, -25, 12.5, -50]) * 1e-15 + leak, abs=0.2e-15)


def test_cycle_charge_window_ends_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    i = np.array([0.0, 2.0, 2.0, 2.0, 0.0])
    # [0.5, 1] gives 0.5 * (1 + 2) / 2; [1, 3.5] gives 2 * 2 + 0.5 * (2 + 1) / 2
    assert measure.cycle_charge(t, i, [0.5, 1.0, 3.5]) == pytest.approx([0.75, 4 + 0.75])
    assert measure.cycle_charge(t, -i, [0.5, 1.0]) == pytest.approx([-0.75])


@pytest.mark.parametrize("edges", [
    [-1.0, 2.0], [1.0, 5.0], [2.0, 1.0], [1.0, 1.0], [1.0], [], [1.0, np.nan],
])
def test_cycle_charge_bad_edges_raise(edges):
    t = np.array([0.0, 1.0, 2.0, 4.0])
    with pytest.raises(ValueError):
        measure.cycle_charge(t, np.ones(4), np.array(edges, dtype=float))


def test_cycle_charge_bad_current_raises():
    t = np.array([0.0, 1.0, 2.0, 4.0])
    with pytest.raises(ValueError):
        measure.cycle_charge(t, np.ones(3), [0.5, 1.5])
    with pytest.raises(ValueError):
        measure.cycle_charge(t, np.array([1.0, np.nan, 1.0, 1.0]), [0.5, 1.5])


def test_loop_zero_line_and_offset():
    err = np.array([20.0, 9.0, 6.0, 3.0, 1.0])
    charge = 1.5 * (err - 0.4)                      # balance at 0.4 ps
    charge[0] = 24.0                                # compressed, outside the span
    assert measure.loop_zero(err, charge) == pytest.approx(0.4)
    assert measure.loop_zero(err, charge + 1.5) == pytest.approx(-0.6)
    assert measure.loop_zero(err[::-1].copy(), charge[::-1].copy()) == pytest.approx(0.4)


@pytest.mark.parametrize("err, charge", [
    ([9.0, 6.0, 3.0], [-9.0, -6.0, -3.0]),          # swapped pump: no balance point
    ([20.0, 15.0, 3.0], [20.0, 15.0, 3.0]),         # two cycles only inside the span
    ([9.0, 6.0], [9.0, 6.0, 3.0]),
    ([9.0, np.nan, 3.0], [9.0, 6.0, 3.0]),
])
def test_loop_zero_bad_input_raises(err, charge):
    with pytest.raises(ValueError):
        measure.loop_zero(np.array(err), np.array(charge))


def test_wrong_sign_right_loop():
    err = np.array([20.0, 10.0, -5.0, 1.0, -0.5])
    charge = np.array([40.0, 20.0, -10.0, -2.0, 1.0])     # the last two under the floor
    assert measure.wrong_sign(err, charge, 2.0) == (0, 3)
    assert measure.wrong_sign(err, charge, 0.1) == (2, 5)


def test_wrong_sign_swapped_pump():
    err = np.array([20.0, 10.0, -5.0])
    assert measure.wrong_sign(err, -np.array([40.0, 20.0, -10.0]), 2.0) == (3, 3)


@pytest.mark.parametrize("err, charge, wrong", [
    ([5.0, -5.0], [-1.0, -1.0], 1), ([-5.0, 5.0], [-1.0, -1.0], 1),
    ([5.0, 3.0], [2.0, 0.0], 1), ([3.0, 5.0], [0.0, 2.0], 1),     # no charge is wrong too
])
def test_wrong_sign_one_wrong_either_order(err, charge, wrong):
    assert measure.wrong_sign(np.array(err), np.array(charge), 2.0) == (wrong, 2)


@pytest.mark.parametrize("err, charge, floor", [
    ([5.0, 3.0], [1.0], 2.0), ([5.0, np.nan], [1.0, 1.0], 2.0), ([], [], 2.0),
    ([5.0], [1.0], 0.0), ([5.0], [1.0], np.inf), ([1.0, -1.5], [1.0, -1.0], 2.0),
])
def test_wrong_sign_bad_input_raises(err, charge, floor):
    with pytest.raises(ValueError):
        measure.wrong_sign(np.array(err, dtype=float), np.array(charge, dtype=float), floor)


#---- model against circuit ----------------------------------------------------
def test_agreement_largest_difference_as_share_of_the_step():
    model = np.array([20.0, 15.0, 10.0, 6.0])
    circuit = np.array([20.0, 14.0, 13.0, 5.0])
    assert measure.agreement(model, circuit, 20.0) == pytest.approx(15.0)
    assert measure.agreement(circuit, model, 20.0) == pytest.approx(15.0)
    assert measure.agreement(model, circuit, -20.0) == pytest.approx(15.0)
    assert measure.agreement(model, circuit, 10.0) == pytest.approx(30.0)


@pytest.mark.parametrize("model, circuit", [
    ([1.0, 5.0], [1.0, 1.0]), ([5.0, 1.0], [1.0, 1.0]), ([1.0, 1.0], [1.0, -3.0]), ([1.0, -3.0], [1.0, 1.0]),
])
def test_agreement_worst_in_either_order_and_sign(model, circuit):
    assert measure.agreement(np.array(model), np.array(circuit), 20.0) == pytest.approx(20.0)


@pytest.mark.parametrize("model, circuit, step", [
    ([1.0, 2.0], [1.0], 20.0), ([], [], 20.0), ([1.0], [np.nan], 20.0), ([1.0], [1.0], 0.0),
    ([1.0], [1.0], np.nan),
])
def test_agreement_bad_input_raises(model, circuit, step):
    with pytest.raises(ValueError):
        measure.agreement(np.array(model, dtype=float), np.array(circuit, dtype=float), step)
