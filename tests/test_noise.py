#-------------------------------------------------------------------------------
# test_noise.py   known answers for the noise budget and its bench
#-------------------------------------------------------------------------------
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import loop  # noqa: E402

_spec = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)
model = bench.model

F0 = 8e9
STEP = 0.625e-12


#---- helpers ----------------------------------------------------------------------
def kicked_sine(kicks, steps, f0=F0, amp=0.6, drift_hz=0.0, t_end=None):
    """A sine whose phase jumps by steps[k] at kicks[k] (an advance > 0), on a
    transient's step, with a slow frequency drift."""
    t_end = t_end or kicks[-1] + 4 / f0
    t = np.arange(0.0, t_end, STEP)
    theta = 2 * np.pi * f0 * t + np.pi * drift_hz * t * t / 1e-9 * 1e-9
    for tk, dk in zip(kicks, steps):
        theta = theta + dk * (t >= tk)
    return t, amp * np.sin(theta)


def write_raw(path, names, rows):
    """A binary ngspice raw file of real vectors."""
    rows = np.asarray(rows, dtype="<f8")
    head = ["Title: test", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {rows.shape[0]}", "Variables:"]
    head += [f"\t{k}\t{n}\tvoltage-density" for k, n in enumerate(names)]
    Path(path).write_bytes(("\n".join(head) + "\nBinary:\n").encode() + rows.tobytes())


#---- phase steps --------------------------------------------------------------------
def test_phase_steps_known_kicks():
    kicks = 1e-9 + np.arange(12) * 3.05 / F0
    want = 0.02 * np.cos(np.arange(12) * 0.9) - 0.004
    t, vd = kicked_sine(kicks, want)
    got, phase = bench.phase_steps(t, vd, kicks, 1 / F0)
    assert np.allclose(got, want, atol=2e-4)
    ideal = 2 * np.pi * F0 * kicks + np.concatenate(([0], np.cumsum(want)[:-1]))
    assert np.allclose(np.angle(np.exp(1j * (phase - ideal))), 0.0, atol=0.02)


def test_phase_steps_sign_and_scale():
    kicks = 1e-9 + np.arange(6) * 3.05 / F0
    want = np.array([0.01, -0.01, 0.02, -0.02, 0.005, -0.005])
    t, vd = kicked_sine(kicks, want, drift_hz=2e6)
    got, _ = bench.phase_steps(t, vd, kicks, 1 / F0)
    assert np.all(np.sign(got) == np.sign(want))
    assert np.allclose(got / want, 1.0, atol=0.05)


def test_phase_steps_of_an_lc_kick():
    # a charge kick dv on a sine of amplitude a at phase phi advances it by dv cos(phi) / a
    a, dv = 0.6, 0.006
    kicks = 1e-9 + np.arange(10) * 3.1 / F0
    t = np.arange(0.0, kicks[-1] + 4 / F0, STEP)
    theta = 2 * np.pi * F0 * t
    amp = np.full(t.size, a)
    want = []
    for tk in kicks:
        phi = (2 * np.pi * F0 * tk + sum(want)) % (2 * np.pi)
        x, y = a * np.sin(phi) + dv, a * np.cos(phi)
        d = math.atan2(x, y) - phi
        d = (d + np.pi) % (2 * np.pi) - np.pi
        want.append(d)
        after = t >= tk
        theta = theta + d * after
        amp = np.where(after, math.hypot(x, y), amp)
    got, phase = bench.phase_steps(t, amp * np.sin(theta), kicks, 1 / F0)
    assert np.allclose(got, want, atol=2e-4)
    assert np.allclose(got, dv / a * np.cos(phase), atol=5e-4)


def test_phase_steps_rejects_a_flat_record():
    t = np.arange(0.0, 3e-9, STEP)
    with pytest.raises(ValueError):
        bench.phase_steps(t, np.zeros(t.size) + 0.1, [1e-9, 1.4e-9], 1 / F0)


#---- impulse sensitivity to phase noise ------------------------------------------------------
def test_white_source_textbook_l():
    # Gamma = cos(phi), q_max = 0.1 pC, 1e-22 A^2/Hz: L = Gamma_rms^2 S / (2 q_max^2 dw^2)
    q_max, s_i, df = 1e-13, 1e-22, 1e6
    phase = 2 * np.pi * np.arange(24) / 24 + 0.1
    coef = model.isf_fit(phase, np.cos(phase) / q_max, 4)
    assert model.isf_rms(coef) * q_max == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert model.isf_dc(coef) * q_max == pytest.approx(0.0, abs=1e-9)
    points = 2 * np.pi * np.arange(8) / 8
    rate = model.white_rate(model.isf_eval(coef, points), np.full(8, s_i))
    l_lin = model.oscillator_l(df, rate)
    assert float(l_lin) == pytest.approx(6.3326e-11, rel=1e-3)
    assert float(model.dbc(l_lin)) == pytest.approx(-101.98, abs=0.01)


def test_robust_fit_drops_only_outliers():
    phase = 2 * np.pi * np.arange(20) / 20 + 0.05
    h = np.cos(phase) + 1e-4 * np.sin(7 * phase)
    coef, kept = model.isf_fit_robust(phase, h)
    assert kept.all()
    bad = h.copy()
    bad[[8, 9]] = [0.3, -0.2]
    coef, kept = model.isf_fit_robust(phase, bad)
    assert list(np.flatnonzero(~kept)) == [8, 9]
    assert model.isf_rms(coef) == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    worse = bad.copy()
    worse[[1, 3, 12, 15, 17]] = 2.0
    with pytest.raises(ValueError):
        model.isf_fit_robust(phase, worse)


def test_cyclostationary_weighting():
    # noise only where h is largest counts twice its mean; noise where h = 0 counts nothing
    h = np.array([1.0, 0.0, -1.0, 0.0])
    assert float(model.white_rate(h, np.array([0.0, 4.0, 0.0, 4.0]))) == 0.0
    assert float(model.white_rate(h, np.array([2.0, 0.0, 2.0, 0.0]))) == pytest.approx(1.0)
    # flicker goes through the mean: a symmetric h cancels, an offset one does not
    assert float(model.flicker_rate(h, np.ones(4))) == pytest.approx(0.0, abs=1e-15)
    assert float(model.flicker_rate(h + 0.5, np.full(4, 4.0))) == pytest.approx(1.0)


def test_dual_core_halves_one_source():
    # two cores in phase: each tank's kick moves the pair by half, so one source's
    # L falls by 6 dB and two sources' by 3 dB
    one = model.oscillator_l(1e6, model.white_rate(np.ones(4), np.ones(4)))
    two = 2 * model.oscillator_l(1e6, model.white_rate(np.full(4, 0.5), np.ones(4)))
    assert float(model.dbc(one) - model.dbc(two)) == pytest.approx(10 * math.log10(2), abs=1e-9)


#---- loop ------------------------------------------------------------------------------
def test_transfers_ends():
    p = loop.params()
    low, high = model.transfers(np.array([1e3, 1e9]), p)
    assert high[0] == pytest.approx(1.0, abs=1e-3) and low[0] < 1e-4
    assert low[1] == pytest.approx(1.0, abs=1e-2) and high[1] < 1e-2


def test_inband_densities():
    assert model.sampled_density(1e-6, 250e6, 0.5) == pytest.approx(3.2e-14)
    assert model.reference_density(32, -150) == pytest.approx(2 * 1e-15 * 1024)
    assert float(model.current_density(4e-22, 2e-5, duty=0.25)) == pytest.approx(0.25 * 4e-22 / 4e-10)


#---- jitter ----------------------------------------------------------------------------
def test_jitter_of_a_flat_spectrum():
    f = model.grid()
    l_lin = np.full(f.size, 1e-12)          # -120 dBc/Hz
    want = math.sqrt(2e-12 * (100e6 - 10e3)) / (2 * math.pi * F0)
    assert model.jitter_s(f, l_lin, F0) == pytest.approx(want, rel=1e-6)
    assert want == pytest.approx(281.35e-15, rel=1e-3)


def test_integral_of_a_falling_spectrum():
    f = model.grid()
    assert model.integrate(f, 1e3 / f ** 2) == pytest.approx(1e3 * (1 / 10e3 - 1 / 100e6), rel=1e-3)


#---- worst-of picks -----------------------------------------------------------------------
def test_dominant_both_orders():
    assert model.dominant({"pair": 1.0, "reference": 3.0}) == "reference"
    assert model.dominant({"reference": 3.0, "pair": 1.0}) == "reference"
    assert model.dominant({"reference": 1.0, "pair": 3.0}) == "pair"
    assert model.dominant({"pair": 3.0, "reference": 1.0}) == "pair"


def test_shares_sum():
    s = model.shares({"a": 1.0, "b": 3.0})
    assert s == {"a": 25.0, "b": 75.0}


#---- bad inputs ---------------------------------------------------------------------------
def test_missing_raw_fails(tmp_path):
    with pytest.raises(ValueError):
        bench.read_raw(tmp_path / "none.raw")


def test_cut_raw_fails(tmp_path):
    path = tmp_path / "cut.raw"
    write_raw(path, ["frequency", "inoise_spectrum", "onoise_spectrum"], [[1e9, 1.0, 2.0]])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(ValueError):
        bench.read_raw(path)


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_text("Title: x\nNo. Variables: two\nVariables:\nValues:\n 0 1 2\n")
    with pytest.raises(ValueError):
        bench.read_raw(path)


def test_noise_split_and_sum(tmp_path):
    names = ["frequency", "inoise_spectrum", "onoise_rl", "onoise_rl_thermal", "onoise_n.xa.xm1.nsg13_lv_nmos",
             "onoise_n.xa.xm1.nsg13_lv_nmos_flicker", "onoise_n.xa.xm1.nsg13_lv_nmos_idid", "onoise_spectrum"]
    row = [8e9, 1e-12, 3.0, 3.0, 4.0, 1.0, math.sqrt(15.0), 5.0]
    path = tmp_path / "point0.raw"
    write_raw(path, names, [row])
    got_names, data = bench.read_raw(path)
    devices, z = bench.split_noise(bench.noise_layout(got_names, "onoise_"), data[0], data[0, 1])
    assert devices == {"rl": (9.0, 0.0), "n.xa.xm1.nsg13_lv_nmos": (16.0, 1.0)}
    assert z == pytest.approx(5e12)
    bad = list(row)
    bad[-1] = 7.0
    with pytest.raises(ValueError):
        bench.split_noise(bench.noise_layout(names, "onoise_"), bad, 1e-12)


def test_unknown_device_fails():
    with pytest.raises(ValueError):
        bench.oscillator_class("n.xvco.xa.xnew.nsg13_lv_nmos")
    assert bench.oscillator_class("n.xvco.xa.xm2.nsg13_lv_nmos") == "cross_pair"
    assert bench.oscillator_class("r.xvco.xlb.r1") == "coil"
    assert bench.oscillator_class("n.xvco.xrcp.nr1") == "coupling"


def test_load_dummy_is_a_load():
    assert bench.oscillator_class("n.xvco.xdmpa.nsg13_lv_nmos") == "loads"
    assert bench.oscillator_class("r.xdrna.r1") == "loads"


def test_core_alone_takes_core_a_dummy():
    text = "\n".join([
        ".subckt vco pa na pb nb vtune b0 b1 b2 b3 b4 en ib_a ib_b vdd vss",
        "XDCPA  pa   spa   cap_cmim  w=7u  l=7u   ; a side",
        "XDRPA  spa  ib_a  vss  rppd  w=0.5u  l=6u",
        "XDPB   pb   vss   cap_cmim  w=2u  l=2u",
        ".ends vco"])
    assert bench.core_a_dummy(text) == ["XDCPA pa spa cap_cmim w=7u l=7u",
                                        "XDRPA spa ib_vcoa 0 rppd w=0.5u l=6u"]
    with pytest.raises(ValueError):
        bench.core_a_dummy(text.replace("XDCPA", "XCCPA").replace("XDRPA", "XRRPA"))


def test_bad_numbers_fail():
    with pytest.raises(ValueError):
        model.oscillator_l(1e6, -1.0)
    with pytest.raises(ValueError):
        model.jitter_s([1e4, 1e5], [1e-12, float("nan")], F0)
    with pytest.raises(ValueError):
        model.isf_fit([0.0, 1.0, 2.0], [1.0, 2.0, 3.0], 4)
    with pytest.raises(ValueError):
        model.dominant({})


@pytest.mark.parametrize("dual", [True, False])
def test_oscillator_legs_flat_and_beta(dual):
    """Ideal legs: the flat current into the cores and the detector, the beta multiplier's
    into the dividers, with unequal values so that a swap shows."""
    lines = bench.oscillator_lines("tt", 16, dual, (10e-6, 8e-6))
    legs = {w[2]: float(w[3]) for w in (line.split() for line in lines) if w[0].startswith("iib_")}
    want = {"ib_vcoa": 8e-6, "ib_sspd": 8e-6, "ib_div": 10e-6}
    if dual:
        want.update({"ib_vcob": 8e-6, "ib_quad": 10e-6})
    assert legs == pytest.approx(want, rel=1e-4)
    assert any(line.startswith("xbias ") for line in bench.oscillator_lines("tt", 16, dual))
