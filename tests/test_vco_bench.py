#-------------------------------------------------------------------------------
# test_vco_bench.py   known answers for the oscillator bench's measurements
#-------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import vco  # noqa: E402


#---- window comparator trips ---------------------------------------------------
def comparator(x, trip, rising=True):
    y = np.where(x >= trip, 1.2, 0.0) if rising else np.where(x < trip, 1.2, 0.0)
    return y


def test_trip_voltage_both_sweep_directions():
    up = np.arange(0.1, 1.1, 0.002)
    y = comparator(up, 0.3012, rising=False)
    assert vco.trip_voltage(up, y, 0.6) == pytest.approx(0.3012, abs=0.002)
    down = up[::-1]
    assert vco.trip_voltage(down, comparator(down, 0.8996), 0.6) == pytest.approx(0.8996, abs=0.002)


def test_trip_voltage_interpolates_a_ramp():
    x = np.linspace(0.0, 1.0, 11)
    assert vco.trip_voltage(x, 2.0 * x, 0.5) == pytest.approx(0.25, abs=1e-12)


@pytest.mark.parametrize("y", [np.zeros(50), np.where(np.abs(np.linspace(0, 1, 50) - 0.5) < 0.2, 1.2, 0.0)])
def test_trip_voltage_needs_exactly_one_crossing(y):
    with pytest.raises(ValueError):
        vco.trip_voltage(np.linspace(0, 1, 50), y, 0.6)


def test_trip_voltage_garbled_input_raises():
    x = np.linspace(0, 1, 50)
    with pytest.raises(ValueError):
        vco.trip_voltage(x, comparator(x, 0.5)[:-1], 0.6)
    y = comparator(x, 0.5)
    y[3] = np.nan
    with pytest.raises(ValueError):
        vco.trip_voltage(x, y, 0.6)


@pytest.mark.parametrize("lo,hi", [([0.29, 0.31], [0.91, 0.89]), ([0.31, 0.29], [0.89, 0.91])])
def test_window_trips_takes_the_narrowest_in_both_orders(lo, hi):
    assert vco.window_trips(lo, hi) == (0.31, 0.89)


@pytest.mark.parametrize("lo,hi", [([], [0.9]), ([0.3], []), ([0.95], [0.9]), ([np.nan], [0.9])])
def test_window_trips_bad_input_raises(lo, hi):
    with pytest.raises(ValueError):
        vco.window_trips(lo, hi)


def test_read_sweep(tmp_path):
    p = tmp_path / "s.txt"
    p.write_text("v-sweep v(vtune) v(win_lo)\n 1.0 1.0 0\n 0.5 0.5 1.2\n")
    d = vco.read_sweep(p)
    assert list(d["v(vtune)"]) == [1.0, 0.5]
    p.write_text("time v(vtune)\n 1 2\n 2 3\n")
    with pytest.raises(ValueError):
        vco.read_sweep(p)
    p.write_text("v-sweep v(vtune)\n 1 2\n 2 x\n")
    with pytest.raises(ValueError):
        vco.read_sweep(p)
    with pytest.raises(ValueError):
        vco.read_sweep(tmp_path / "none.txt")


#---- bands ---------------------------------------------------------------------
def test_overlap_sign_and_value():
    # band 0 8.00-8.10, band 1 7.95-8.03 (30 MHz overlap), band 2 7.80-7.90 (a 50 MHz gap)
    f = np.array([[8.00, 8.10], [7.95, 8.03], [7.80, 7.90]]) * 1e9
    lo, hi = vco.band_ranges(f)
    ov = vco.overlaps(lo, hi)
    assert ov[0] == pytest.approx(30e6)
    assert ov[1] == pytest.approx(-50e6)


def test_overlap_of_a_contained_range_in_both_orders():
    lo, hi = np.array([7.9e9, 7.95e9]), np.array([8.1e9, 8.0e9])
    assert vco.overlaps(lo, hi)[0] == pytest.approx(50e6)
    assert vco.overlaps(lo[::-1], hi[::-1])[0] == pytest.approx(50e6)


def test_band_ranges_uses_both_points_whatever_their_order():
    lo, hi = vco.band_ranges(np.array([[8.1, 8.0], [7.9, 8.05]]))
    assert list(lo) == [8.0, 7.9] and list(hi) == [8.1, 8.05]


def test_steps_sign():
    st = vco.steps(np.array([[8.0, 8.1], [7.96, 8.07], [7.97, 8.06]]))
    assert st[0] == pytest.approx([0.04, 0.03])
    assert st[1][0] == pytest.approx(-0.01)


@pytest.mark.parametrize("lo,hi", [([1.0], [2.0]), ([1.0, 2.0], [2.0]), ([1.0, 3.0], [2.0, 2.5])])
def test_overlaps_bad_input_raises(lo, hi):
    with pytest.raises(ValueError):
        vco.overlaps(lo, hi)


def test_band_ranges_bad_input_raises():
    with pytest.raises(ValueError):
        vco.band_ranges([[8e9, np.nan], [7.9e9, 8e9]])
    with pytest.raises(ValueError):
        vco.band_ranges([8e9, 7.9e9])


def test_hop_by_bits_turning_off_and_legs():
    h, off, leg = vco.T_HOP, vco.T_HOP_OFF, vco.T_HOP_LEG
    assert vco.hop(0, 1) == pytest.approx(h)
    assert vco.hop(1, 2) == pytest.approx(h + off)
    assert vco.hop(3, 4) == pytest.approx(h + 2 * off)
    assert vco.hop(4, 3) == pytest.approx(h + off)
    assert vco.hop(7, 8) == pytest.approx(leg)
    assert vco.hop(8, 24) == pytest.approx(leg)
    assert vco.hop(16, 15) == pytest.approx(vco.T_HOP_LEGS)
    assert vco.hop(15, 16) == pytest.approx(vco.T_HOP_LEGS)


def test_band_schedule_levels_and_windows():
    starts, bits = vco.band_schedule([6, 7, 8])
    w, hop, leg = vco.T_WINDOW, vco.T_HOP, vco.T_HOP_LEG
    assert np.allclose(starts, vco.T_FIRST + np.array([0, w + hop, 2 * w + hop + leg]))
    b0 = bits[0]                                    # 6 -> 7 -> 8: 0, 1, 0
    assert b0[0] == (0.0, 0)
    assert b0[1] == (pytest.approx(starts[0] + w), 0)
    assert b0[2] == (pytest.approx(starts[0] + w + vco.T_EDGE), 1)
    assert [lv for _, lv in bits[3]] == [0, 0, 0, 0, 1]          # b3 rises into band 8
    for pts in bits:
        times = [t for t, _ in pts]
        assert all(b > a for a, b in zip(times, times[1:]))


#---- stress --------------------------------------------------------------------
NETLIST = """
* a two-level netlist
.subckt leaf a b vdd vss
XM1 a b  mid vss sg13_lv_nmos w=1u l=0.13u ; comment
XM2 mid b
+ vdd vdd sg13_lv_pmos w=2u l=0.13u
XR1 a vss vss rppd w=1u l=1u
.ends leaf
.subckt top p n vdd vss
XL p n vdd vss leaf
XC p 0 cap_cmim w=1u l=1u
.ends top
"""


def test_mos_terminals_resolves_ports_inner_nodes_and_continuations():
    dev = vco.mos_terminals(NETLIST, "xdut pa na vdd vss top")
    assert dev == [("xdut.xl.xm1", "pa", "na", "xdut.xl.mid", "vss"),
                   ("xdut.xl.xm2", "xdut.xl.mid", "na", "vdd", "vdd")]


def test_terminal_pairs_distinct():
    pairs = vco.terminal_pairs([("m", "a", "b", "a", "vss")])
    assert pairs == [("a", "b"), ("a", "vss"), ("b", "vss")]


def test_mos_terminals_bad_input_raises():
    with pytest.raises(ValueError):
        vco.mos_terminals(NETLIST, "xdut pa na vdd top")
    with pytest.raises(ValueError):
        vco.mos_terminals(NETLIST, "xdut pa na vdd vss nosuch")
    with pytest.raises(ValueError):
        vco.mos_terminals(".subckt e a\nXR a 0 rppd\n.ends e\n", "x1 n e")


def waves(amp_a, amp_b):
    t = np.linspace(0, 1e-9, 1001)
    s = np.sin(2 * np.pi * 8e9 * t)
    return {"time": t, "v(pa)": 1.2 + amp_a * s, "v(na)": 1.2 - amp_a * s,
            "v(pb)": 1.2 + amp_b * s, "v(nb)": 1.2 - amp_b * s, "v(vss)": 0 * t}


@pytest.mark.parametrize("a,b,worst,pair", [(0.4, 0.3, 1.6, ("pa", "vss")), (0.3, 0.4, 1.6, ("pb", "vss"))])
def test_stress_picks_the_worst_pair_in_both_orders(a, b, worst, pair):
    d = waves(a, b)
    pairs = [("pa", "vss"), ("pb", "vss"), ("na", "pa")]
    s, p = vco.stress(d, pairs)
    assert s == pytest.approx(worst, abs=1e-4)
    assert p == pair


def test_stress_differential_pair_and_ground():
    d = waves(0.45, 0.1)
    s, p = vco.stress(d, [("na", "pa"), ("nb", "pb")])
    assert s == pytest.approx(0.9, abs=1e-4) and p == ("na", "pa")
    s, p = vco.stress(d, [("na", "pa"), ("pb", "0")])
    assert s == pytest.approx(1.3, abs=1e-4) and p == ("pb", "0")


def test_stress_missing_vector_raises():
    with pytest.raises(ValueError):
        vco.stress(waves(0.3, 0.3), [("pa", "nosuch")])
    with pytest.raises(ValueError):
        vco.stress(waves(0.3, 0.3), [])


def test_point_figures_known_answers():
    t = np.arange(0, 3e-9, 1e-12)
    grow = np.where(t < 1e-9, 3.0, 1.0 + 0.05 * (t - 1e-9) / 2e-9)   # kick, then +5 % over the window
    d = {"time": t, "v(pa)": 1.2 + 0.3 * grow * np.sin(2 * np.pi * 8.0e9 * t),
         "v(na)": 1.2 - 0.3 * grow * np.sin(2 * np.pi * 8.0e9 * t),
         "v(pb)": 1.2 + 0.3 * np.sin(2 * np.pi * 7.9e9 * t),
         "v(nb)": 1.2 - 0.3 * np.sin(2 * np.pi * 7.9e9 * t)}
    fig = vco.point_figures(d, [("pa", "na")], 1e-9, 3e-9)
    assert fig["f"] == pytest.approx(8.0e9, rel=1e-5)
    assert fig["fb"] == pytest.approx(7.9e9, rel=1e-5)
    assert fig["amp"] == pytest.approx(0.63, rel=2e-3)          # not the kick's 1.8
    assert fig["stress"] == pytest.approx(0.63, rel=2e-3)
    assert fig["drift"] == pytest.approx(0.0375, abs=0.004)     # rises: positive
    assert vco.point_figures(d, [("pa", "na")], 0.0, 3e-9)["amp"] == pytest.approx(1.8, rel=2e-3)
    assert vco.point_figures(d, [("pa", "na")], 1e-9, 2e-9)["amp"] == pytest.approx(0.615, rel=2e-3)


def test_point_figures_empty_window_raises():
    t = np.arange(0, 1e-9, 1e-12)
    d = {"time": t, "v(pa)": t, "v(na)": t, "v(pb)": t, "v(nb)": t}
    with pytest.raises(ValueError):
        vco.point_figures(d, [("pa", "na")], 2e-9, 3e-9)
    with pytest.raises(ValueError):
        vco.point_figures(d, [("pa", "na")], 0.5e-9, 1.5e-9)


#---- divider count -------------------------------------------------------------
def chirp(f0=8.0e9, f1=10.0e9, t_end=60e-9, dt=2.5e-12):
    t = np.arange(0.0, t_end, dt)
    k = (f1 - f0) / t_end
    cycles = f0 * t + 0.5 * k * t * t
    return t, np.sin(2 * np.pi * cycles), cycles, f0, k


def divided(t, cycles, n, lose_after=None):
    """A divider's output: high for the first half of every n input cycles; past
    lose_after (s) it swallows one input cycle in each output period."""
    c = cycles.copy()
    if lose_after is not None:
        late = t > lose_after
        c[late] = c[late] - np.floor((cycles[late] - np.interp(lose_after, t, cycles)) / n)
    return np.where((c % n) < n / 2, 1.2, 0.0)


def test_exact_count_limit_finds_the_frequency_where_counting_fails():
    t, v, cyc, f0, k = chirp()
    t_fail = 40e-9
    out = {32: divided(t, cyc, 32), 64: divided(t, cyc, 64, lose_after=t_fail)}
    f, failed = vco.exact_count_limit(t, v, out, 1e-9, 0.6)
    assert failed
    # the first period with a swallowed cycle starts within one /64 period (~7 ns) of t_fail
    assert f0 + k * (t_fail - 7.5e-9) < f < f0 + k * (t_fail + 7.5e-9)


def test_exact_count_limit_no_failure_is_a_lower_bound():
    t, v, cyc, f0, k = chirp()
    f, failed = vco.exact_count_limit(t, v, {32: divided(t, cyc, 32), 64: divided(t, cyc, 64)}, 1e-9, 0.6)
    assert not failed
    assert f == pytest.approx(f0 + k * t[-1], rel=0.02)


def test_exact_count_limit_catches_a_factor_of_two():
    t, v, cyc, f0, k = chirp()
    f, failed = vco.exact_count_limit(t, v, {64: divided(t, cyc, 32)}, 1e-9, 0.6)
    assert failed and f < f0 + k * 10e-9


def test_exact_count_limit_skips_the_release_edge():
    t, v, cyc, f0, k = chirp()
    out = divided(t, cyc, 64)
    out[t < 1.2e-9] = 0.0                          # released at 1.2 ns, mid-period
    f, failed = vco.exact_count_limit(t, v, {64: out}, 1e-9, 0.6)
    assert not failed



def test_exact_count_limit_earliest_failure_of_either_output():
    t, v, cyc, f0, k = chirp()
    a = {32: divided(t, cyc, 32, lose_after=20e-9), 64: divided(t, cyc, 64, lose_after=45e-9)}
    b = {32: divided(t, cyc, 32, lose_after=45e-9), 64: divided(t, cyc, 64, lose_after=20e-9)}
    fa, _ = vco.exact_count_limit(t, v, a, 1e-9, 0.6)
    fb, _ = vco.exact_count_limit(t, v, b, 1e-9, 0.6)
    for f in (fa, fb):
        assert f0 + k * 12.5e-9 < f < f0 + k * 27.5e-9


def late(t, cycles, n, lose_after=None):
    """divided() behind a chain whose latency grows from 1.5 to 1.62 ns over the chirp,
    so its counts read 64.46 rising to 64.57 as the /64 does at ss."""
    latency = 1.5e-9 + 0.12e-9 * (t / 60e-9) ** 2
    c = np.interp(t - latency, t, cycles, left=0.0)
    return divided(t, c, n, lose_after=lose_after)


def test_exact_count_limit_takes_a_growing_latency_under_the_chirp():
    t, v, cyc, f0, k = chirp()
    f, failed = vco.exact_count_limit(t, v, {64: late(t, cyc, 64)}, 1e-9, 0.6)
    assert not failed


def test_exact_count_limit_finds_a_miss_behind_the_latency():
    t, v, cyc, f0, k = chirp()
    f, failed = vco.exact_count_limit(t, v, {64: late(t, cyc, 64, lose_after=40e-9)}, 1e-9, 0.6)
    assert failed
    assert f0 + k * (40e-9 - 7.5e-9) < f < f0 + k * (40e-9 + 7.5e-9)


def test_exact_count_limit_bad_input_raises():
    t, v, cyc, f0, k = chirp()
    with pytest.raises(ValueError):
        vco.exact_count_limit(t, v, {64: np.zeros_like(t)}, 1e-9, 0.6)
    w = v.copy()
    w[100] = np.nan
    with pytest.raises(ValueError):
        vco.exact_count_limit(t, w, {64: divided(t, cyc, 64)}, 1e-9, 0.6)
    with pytest.raises(ValueError):
        vco.exact_count_limit(t, v, {64: divided(t, cyc, 64)[:-5]}, 1e-9, 0.6)


def test_stress_lines_and_parse_both_orders():
    pairs = [("pa", "vss"), ("na", "0")]
    lines = vco.stress_lines(pairs)
    assert "let st = vecmax(abs(v(na) - 0))" in lines
    log = "x\npair pa vss 1.5\npair na 0 1.6\n"
    assert vco.parse_stress(log, pairs) == (1.6, ("na", "0"))
    log = "pair pa vss 1.6\npair na 0 1.5\n"
    assert vco.parse_stress(log, pairs) == (1.6, ("pa", "vss"))


def test_parse_stress_missing_or_garbled_raises():
    pairs = [("pa", "vss"), ("na", "0")]
    with pytest.raises(ValueError):
        vco.parse_stress("pair pa vss 1.5\n", pairs)
    with pytest.raises(ValueError):
        vco.parse_stress("pair pa vss 1.5\npair na 0 x\n", pairs)


#---- tuning slope --------------------------------------------------------------
def test_kvco_flatness_known_answer_and_order_of_bands():
    v = np.round(np.arange(0.3, 0.91, 0.05), 2)
    flat = 8e9 + 150e6 * v
    bent = 8e9 + 150e6 * v + np.where(v > 0.6, 30e6 * (v - 0.6), 0.0)   # 180 MHz/V above 0.6 V
    chord, dev = vco.kvco_flatness(v, np.array([flat, bent]))
    assert chord[0] == pytest.approx(150e6)
    assert dev[0] == pytest.approx(0.0, abs=1e-9)
    assert chord[1] == pytest.approx(165e6)                        # (0.2*180 + 0.2*150) / 0.4
    assert dev[1] == pytest.approx(180 / 165 - 1, rel=1e-6)
    chord2, dev2 = vco.kvco_flatness(v, np.array([bent, flat]))
    assert list(dev2) == pytest.approx(list(dev[::-1]))


def test_kvco_flatness_bad_input_raises():
    v = np.array([0.4, 0.6, 0.8])
    with pytest.raises(ValueError):
        vco.kvco_flatness(v, np.array([[8e9, 8.1e9]]))
    with pytest.raises(ValueError):
        vco.kvco_flatness(np.array([0.4, 0.8]), np.array([[8e9, 8.1e9]]))
    with pytest.raises(ValueError):
        vco.kvco_flatness(v, np.array([[8.1e9, 8.05e9, 8.0e9]]))    # tunes the wrong way


@pytest.mark.parametrize("f", [8.0e9, 7.2e9])
@pytest.mark.parametrize("rise,sign", [(0.04, 1), (-0.04, -1)])
def test_point_figures_drift_over_a_short_window_both_ways(rise, sign, f):
    t = np.arange(0, 1e-9, 1e-12)
    grow = 1.0 + rise * np.clip((t - 0.5e-9) / 0.5e-9, 0.0, None)    # linear over the window 0.5-1 ns
    # at 7.2 GHz the first quarter (125 ps) holds no positive peak of this phase
    s = 0.3 * grow * np.sin(2 * np.pi * f * (t - 0.5e-9) + np.pi / 2 + 0.31)
    d = {"time": t, "v(pa)": 1.2 + s, "v(na)": 1.2 - s, "v(pb)": 1.2 + s, "v(nb)": 1.2 - s}
    fig = vco.point_figures(d, [("pa", "na")], 0.5e-9, 0.999e-9)
    assert fig["f"] == pytest.approx(f, rel=1e-4)
    assert sign * fig["drift"] == pytest.approx(0.03, abs=0.008)   # first and last quarter peaks


def test_preset_by_corner_and_supply():
    c_tt, kick = vco.preset("tt", 1.2, 0)
    assert c_tt == pytest.approx(vco.INTEGRATOR["tt"])
    assert kick == pytest.approx(3.7e-3)
    assert vco.preset("ss", 1.14, 0)[0] - c_tt == pytest.approx(0.054, abs=1e-9)
    assert vco.preset("tt", 1.2, 10)[0] - c_tt == pytest.approx(0.028)
    # a supply 60 mV low raises it as the old supply-only preset did
    assert vco.preset("tt", 1.14, 0)[0] - c_tt == pytest.approx(0.072)
    with pytest.raises(KeyError):
        vco.preset("nocorner", 1.2, 0)
