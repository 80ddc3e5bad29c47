#-------------------------------------------------------------------------------
# test_wake.py   known answers for the wake bench's measurements
#-------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import wake  # noqa: E402

NS = 1e-9
FIT = {"start_amp_ns": 130.0, "start_df_mhz": 150.0, "start_final_amp_v": 0.6, "start_freq_ns": 140.0}


#---- schedule -----------------------------------------------------------------
def test_schedule_default_waits_nine_cycles_each():
    s = wake.schedule(50 * NS)
    assert s["pump"] == pytest.approx(50 * NS + 144 * NS, abs=1e-15)
    assert s["hold"] == pytest.approx(50 * NS + 288 * NS, abs=1e-15)


def test_schedule_keeps_wake_and_lead_apart():
    s = wake.schedule(0.0, wake_time=3, lead=5)
    assert s["pump"] == pytest.approx(64 * NS, abs=1e-15)
    assert s["hold"] - s["pump"] == pytest.approx(96 * NS, abs=1e-15)
    s = wake.schedule(0.0, wake_time=5, lead=3)
    assert s["pump"] == pytest.approx(96 * NS, abs=1e-15)
    assert s["hold"] - s["pump"] == pytest.approx(64 * NS, abs=1e-15)


@pytest.mark.parametrize("kw", [{"wake_time": -1}, {"lead": 2.5}, {"wake_time": True}])
def test_schedule_refuses_a_bad_count(kw):
    with pytest.raises(ValueError):
        wake.schedule(0.0, **kw)


#---- oscillator's start -------------------------------------------------------
def test_start_source_reaches_its_fit():
    s = wake.start_source(FIT)
    t_wake = 10 * NS
    assert wake.swing(t_wake + 130 * NS, s, t_wake) == pytest.approx(0.54, rel=1e-4)
    assert wake.swing(t_wake, s, t_wake) == 0.0
    assert wake.swing(t_wake + 2e-6, s, t_wake) == pytest.approx(0.6, rel=1e-6)
    assert wake.offset(t_wake, s, t_wake) == pytest.approx(150e6, rel=1e-9)
    assert wake.offset(t_wake + 140 * NS, s, t_wake) == pytest.approx(1e6, rel=1e-6)


def test_start_source_keeps_the_offset_sign():
    s = wake.start_source({**FIT, "start_df_mhz": -150.0})
    assert wake.offset(0.0, s, 0.0) == pytest.approx(-150e6, rel=1e-9)
    assert wake.offset(140 * NS, s, 0.0) == pytest.approx(-1e6, rel=1e-6)


def test_start_source_drops_an_offset_within_1_mhz():
    s = wake.start_source({**FIT, "start_df_mhz": 0.5})
    assert s["df"] == 0.0


@pytest.mark.parametrize("bad", [{"start_amp_ns": float("nan")}, {"start_final_amp_v": 0.0},
                                 {"start_freq_ns": "140"}, {"start_amp_ns": None}])
def test_start_source_refuses_a_garbled_fit(bad):
    with pytest.raises(ValueError):
        wake.start_source({**FIT, **bad})


def test_start_source_refuses_a_missing_figure():
    fit = dict(FIT)
    del fit["start_freq_ns"]
    with pytest.raises(ValueError):
        wake.start_source(fit)


#---- value, excursion and charge ----------------------------------------------
def ramp():
    t = np.linspace(0.0, 10 * NS, 11)
    return t, 0.1 + 0.01 * t / NS


def test_value_at_interpolates():
    t, v = ramp()
    assert wake.value_at(t, v, 2.5 * NS) == pytest.approx(0.125, abs=1e-12)


@pytest.mark.parametrize("at", [-1 * NS, 11 * NS, float("nan")])
def test_value_at_refuses_a_time_outside(at):
    t, v = ramp()
    with pytest.raises(ValueError):
        wake.value_at(t, v, at)


def test_measures_refuse_a_garbled_record():
    t, v = ramp()
    bad = v.copy()
    bad[3] = np.nan
    with pytest.raises(ValueError):
        wake.value_at(t, bad, 5 * NS)
    with pytest.raises(ValueError):
        wake.excursion(t[::-1], v, 0.0, 1 * NS, 2 * NS)
    with pytest.raises(ValueError):
        wake.charge(t, v[:-1], 1 * NS, 2 * NS)


def bumps(up, down):
    """0.6 V with a bump of up at 3 ns and a dip of down at 7 ns (V)."""
    t = np.linspace(0.0, 10 * NS, 1001)
    v = 0.6 + up * np.exp(-((t - 3 * NS) / (0.2 * NS)) ** 2) - down * np.exp(-((t - 7 * NS) / (0.2 * NS)) ** 2)
    return t, v


def test_excursion_picks_the_larger_side_in_both_orders():
    t, v = bumps(0.030, 0.020)
    assert wake.excursion(t, v, 0.6, 1 * NS, 9 * NS) == pytest.approx(0.030, abs=1e-6)
    t, v = bumps(0.020, 0.030)
    assert wake.excursion(t, v, 0.6, 1 * NS, 9 * NS) == pytest.approx(-0.030, abs=1e-6)


def test_excursion_keeps_to_its_window():
    t, v = bumps(0.030, 0.020)
    assert wake.excursion(t, v, 0.6, 5 * NS, 9 * NS) == pytest.approx(-0.020, abs=1e-6)


def test_excursion_reads_an_end_between_samples():
    t, v = ramp()
    assert wake.excursion(t, v, 0.1, 1 * NS, 4.5 * NS) == pytest.approx(0.045, abs=1e-12)


def test_excursion_refuses_an_empty_window():
    t, v = ramp()
    with pytest.raises(ValueError):
        wake.excursion(t, v, 0.1, 4 * NS, 4 * NS)


def test_charge_of_a_known_pulse_and_its_sign():
    t = np.linspace(0.0, 10 * NS, 1001)
    i = np.where((t >= 2 * NS) & (t <= 7 * NS), 10e-6, 0.0)
    assert wake.charge(t, i, 0.0, 10 * NS) == pytest.approx(50e-15, rel=0.01)
    assert wake.charge(t, -i, 0.0, 10 * NS) == pytest.approx(-50e-15, rel=0.01)
    assert wake.charge(t, i, 0.0, 4.5 * NS) == pytest.approx(25e-15, rel=0.01)


#---- figures of a wake record -------------------------------------------------
def record():
    """A wake at 10 ns, en_pump at 154 ns, hold falling at 298 ns. c1 holds 0.9 V, loses
    12 mV over the pump lead and settles 5 mV above its held value after hold falls; mid
    dips 80 mV over the pump lead, in 150 mV. 20 uA flows into the filter over the pump
    lead, 2 uA after it. hp - hn reads 300 mV."""
    times = wake.schedule(10 * NS)
    t = np.arange(0.0, times["hold"] + 50 * NS, 0.1 * NS)
    lead = np.clip((t - times["pump"]) / (times["hold"] - times["pump"]), 0.0, 1.0)
    after = t > times["hold"]
    c1 = 0.9 - 0.012 * lead + np.where(after, 0.017 * (1 - np.exp(-(t - times["hold"]) / (5 * NS))), 0.0)
    bump = np.sin(np.pi * lead)
    data = {"time": t,
            "v(xl.c1)": c1,
            "v(xl.mid)": 0.9 - 0.080 * bump,
            "v(in)": 0.9 - 0.150 * bump,
            "v(vtune)": 0.9 - 0.150 * bump + np.where(after, 0.010, 0.0),
            "i(vpm)": np.where(lead > 0, np.where(after, 2e-6, 20e-6), 0.0) * (t > times["pump"]),
            "v(hp)": np.full_like(t, 0.55), "v(hn)": np.full_like(t, 0.25)}
    return data, times


def test_wake_figures_known_answers():
    data, times = record()
    f = wake.wake_figures(data, times, times["hold"] - 2 * NS)
    assert f["c1_step_mv"] == pytest.approx(5.0, abs=0.01)
    assert f["vtune_step_mv"] == pytest.approx(10.0, abs=0.01)
    assert f["mid_excursion_mv"] == pytest.approx(-80.0, abs=0.01)
    assert f["in_excursion_mv"] == pytest.approx(-150.0, abs=0.01)
    assert f["c1_lead_mv"] == pytest.approx(-12.0, abs=0.01)
    assert f["q_lead_fc"] == pytest.approx(20e-6 * 144 * NS * 1e15, rel=0.002)
    assert f["q_read_fc"] == pytest.approx(2e-6 * 40 * NS * 1e15, rel=0.02)
    assert f["det_mv"] == pytest.approx(300.0, abs=0.01)
    assert f["v_held"] == pytest.approx(0.9, abs=1e-9)


def test_wake_figures_swapped_detector_pins_change_sign():
    data, times = record()
    data["v(hp)"], data["v(hn)"] = data["v(hn)"], data["v(hp)"]
    assert wake.wake_figures(data, times, times["hold"])["det_mv"] == pytest.approx(-300.0, abs=0.01)


def test_wake_figures_refuse_a_missing_vector():
    data, times = record()
    del data["v(xl.mid)"]
    with pytest.raises(ValueError):
        wake.wake_figures(data, times, times["hold"])


def test_wake_figures_refuse_a_record_cut_before_the_read():
    data, times = record()
    cut = data["time"] < times["hold"] + 10 * NS
    with pytest.raises(ValueError):
        wake.wake_figures({k: v[cut] for k, v in data.items()}, times, times["hold"])


#---- decks --------------------------------------------------------------------
NEW = ".subckt sspd_pump hp hn pulse en hold out ib vdd vss\n.ends\n"
OLD = ".subckt sspd_pump hp hn pulse en out ib vdd vss\n.ends\n"


def test_pump_nodes_follow_the_pins():
    assert wake.pump_nodes(NEW) == "hp hn pulse en_pump hold pout ib_pump vdd 0"
    assert wake.pump_nodes(OLD) == "hp hn pulse en_pump pout ib_pump vdd 0"


@pytest.mark.parametrize("text", [".subckt sspd_pump hp hn pulse en hold out ib bulk vdd vss\n",
                                  ".subckt sspd hp hn\n", ""])
def test_pump_nodes_refuse_another_netlist(text):
    with pytest.raises(ValueError):
        wake.pump_nodes(text)


def test_the_deck_fills_every_field(tmp_path):
    values = {**wake.reference_values(), **wake.start_source(FIT), "v_hold": 0.9, "theta": 0.0,
              "f_vco": 8e9, "t_sample": 300 * NS, "pump_nodes": wake.pump_nodes(NEW),
              **{k: 1 * NS for k in ("t_wake", "t_wake_end", "t_pump", "t_pump_end", "t_hold",
                                     "t_hold_end", "t_stop")}}
    text = wake.render("wake", "* header", "* cells", values, tmp_path)
    assert "XPU hp hn pulse en_pump hold pout ib_pump vdd 0 sspd_pump" in text
    del values["t_sample"]
    with pytest.raises(ValueError):
        wake.render("wake", "* header", "* cells", values, tmp_path)


#---- sampling phase -----------------------------------------------------------
def test_sampled_phase_known_answers_in_every_quadrant():
    for deg in (30.0, 120.0, 210.0, 300.0):
        h0, h90 = 80 * math.sin(math.radians(deg)), 80 * math.cos(math.radians(deg))
        assert math.degrees(wake.sampled_phase(h0, h90)) == pytest.approx(deg, abs=1e-9)


def test_sampled_phase_tells_the_two_runs_apart():
    h0, h90 = 80 * math.sin(math.radians(30)), 80 * math.cos(math.radians(30))
    assert math.degrees(wake.sampled_phase(h90, h0)) == pytest.approx(60.0, abs=1e-9)


@pytest.mark.parametrize("h", [(0.1, -0.2), (float("nan"), 10.0), (10.0, float("inf"))])
def test_sampled_phase_refuses_an_output_without_phase(h):
    with pytest.raises(ValueError):
        wake.sampled_phase(*h)


#---- reading ------------------------------------------------------------------
def test_read_record_drops_a_repeated_time(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(a)\n0.0 1.0\n1e-9 2.0\n1e-9 2.5\n2e-9 3.0\n")
    data = wake.read_record(path)
    assert list(data["time"]) == [0.0, 1e-9, 2e-9]
    assert list(data["v(a)"]) == [1.0, 2.0, 3.0]


@pytest.mark.parametrize("text", ["time v(a)\n0.0 1.0\n2e-9 2.0\n1e-9 3.0\n",
                                  "time v(a)\n0.0 1.0\n1e-9 x\n",
                                  "time v(a)\n0.0 1.0\n1e-9\n", ""])
def test_read_record_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        wake.read_record(path)


def test_read_record_refuses_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        wake.read_record(tmp_path / "none.txt")
