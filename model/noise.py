#-------------------------------------------------------------------------------
# noise.py   phase-noise and jitter budget of the locked loop
#-------------------------------------------------------------------------------
# Every figure here is an estimate: ngspice has no periodic noise analysis, so the
# oscillator's noise comes from a kicked transient and .noise at frozen bias points.
#
# Oscillator (impulse sensitivity, h = Gamma / q_max in rad/C, phi the phase after
# the tank's rising zero crossing, S_i the one-sided current density at the tank port):
#
#   d theta/dt      = h(phi) i(t)
#   S_w             = < h(phi)^2 S_i,white(phi) >                 white, cyclostationary
#   S_f(f)          = < h(phi) sqrt(S_i,flicker(phi, f)) >^2       flicker, through Gamma_dc
#   L_osc(f)        = (S_w + S_f(f)) / (2 (2 pi f)^2)              dBc/Hz = 10 log10
#
# Loop (G from model/loop.py, theta in radians of the oscillator's phase):
#
#   S_out(f)        = S_osc / |1 + G|^2 + S_in |G / (1 + G)|^2
#   S_in,sampler    = 2 sigma_held^2 / (f_ref A_d^2)               A_d in V/rad, held noise white
#   S_in,pump       = d S_i,on / Kpd^2                              d = tau_p f_ref
#   S_in,filter     = S_i,eq / Kpd^2                                current at the pump node
#   S_in,reference  = N^2 2 L_ref                                   the only N^2 term
#
# Jitter: sigma_theta^2 = int 2 L(f) df over 10 kHz to 100 MHz, sigma_t = sigma_theta /
# (2 pi f_vco). The lanes' 4 GHz clock is the oscillator halved, which halves the phase
# and keeps the time jitter.
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop  # noqa: E402

K_BOLTZMANN = 1.380649e-23
F_LO, F_HI = 10e3, 100e6        # jitter band
POINTS_DECADE = 50              # integration grid
REFERENCE_FLOOR_DBC = -150.0    # assumed reference floor at 250 MHz (a clean source)


#---- checks --------------------------------------------------------------------
def _array(x, name, positive=False):
    a = np.asarray(x, dtype=float)
    if a.size == 0 or not np.all(np.isfinite(a)):
        raise ValueError(f"{name}: empty or not finite")
    if positive and np.any(a <= 0):
        raise ValueError(f"{name}: must be positive")
    return a


def _number(x, name, positive=True):
    if isinstance(x, bool):
        raise ValueError(f"{name}: not a number")
    v = float(x)
    if not math.isfinite(v) or (positive and v <= 0):
        raise ValueError(f"{name} = {x!r} must be finite" + (" and positive" if positive else ""))
    return v


def grid(f_lo=F_LO, f_hi=F_HI, per_decade=POINTS_DECADE):
    """Offsets (Hz), logarithmic, both ends included."""
    n = int(round(per_decade * math.log10(f_hi / f_lo))) + 1
    return np.logspace(math.log10(f_lo), math.log10(f_hi), n)


#---- impulse sensitivity ---------------------------------------------------------
def isf_fit(phase, h, harmonics=4):
    """Fourier coefficients [c0, a1, b1, ...] of h(phi) = c0 + sum a_n cos(n phi) +
    b_n sin(n phi), least squares over samples at any phases (rad)."""
    phi = _array(phase, "phase")
    y = _array(h, "h")
    if phi.shape != y.shape or phi.ndim != 1:
        raise ValueError("isf_fit: phases and samples must be equal 1-d arrays")
    if isinstance(harmonics, bool) or int(harmonics) != harmonics or harmonics < 1:
        raise ValueError("isf_fit: harmonics must be a whole number >= 1")
    cols = 1 + 2 * int(harmonics)
    if phi.size < cols + 2:
        raise ValueError(f"isf_fit: {phi.size} samples for {cols} coefficients")
    a = _isf_basis(phi, int(harmonics))
    if np.linalg.matrix_rank(a) < cols:
        raise ValueError("isf_fit: the phases do not determine the series")
    coef, *_ = np.linalg.lstsq(a, y, rcond=None)
    return coef


def isf_fit_robust(phase, h, harmonics=4, ratio=5.0, floor=0.02, keep=0.8, probe=2, smooth=0.1):
    """isf_fit with outliers left out one at a time: while the worst residual of a fit
    of probe harmonics exceeds ratio times its median residual (and floor times the
    largest |h|), that sample is dropped and the series refitted. A short series finds
    them, since a long one bends towards two neighbouring outliers. The coefficients of
    harmonics terms over the samples kept, and their mask. Fewer than keep of the
    samples left, or kept samples whose rms residual exceeds smooth times the fit's
    rms, raises."""
    phi = _array(phase, "phase")
    y = _array(h, "h")
    kept = np.ones(y.size, dtype=bool)
    while True:
        coef = isf_fit(phi[kept], y[kept], min(probe, harmonics))
        resid = np.where(kept, np.abs(y - isf_eval(coef, phi)), -1.0)
        worst = int(np.argmax(resid))
        limit = max(ratio * float(np.median(resid[kept])), floor * float(np.max(np.abs(y))))
        if resid[worst] <= limit:
            coef = isf_fit(phi[kept], y[kept], harmonics)
            spread = float(np.sqrt(np.mean((y[kept] - isf_eval(coef, phi[kept])) ** 2)))
            if spread > smooth * isf_rms(coef):
                raise ValueError(f"isf_fit_robust: the samples scatter by {spread:.3g} about a fit of rms "
                                 f"{isf_rms(coef):.3g}")
            return coef, kept
        kept[worst] = False
        if np.count_nonzero(kept) < keep * y.size:
            raise ValueError(f"isf_fit_robust: more than {1 - keep:.0%} of {y.size} samples off the fit")


def _isf_basis(phi, harmonics):
    cols = [np.ones_like(phi)]
    for n in range(1, harmonics + 1):
        cols += [np.cos(n * phi), np.sin(n * phi)]
    return np.column_stack(cols)


def isf_eval(coef, phase):
    """h at the phases from its Fourier coefficients."""
    c = _array(coef, "coef")
    if c.size % 2 != 1:
        raise ValueError("isf_eval: coefficients must be c0 and pairs")
    return _isf_basis(_array(phase, "phase"), (c.size - 1) // 2) @ c


def isf_rms(coef):
    """rms of h over a cycle."""
    c = _array(coef, "coef")
    return math.sqrt(c[0] ** 2 + 0.5 * float(np.sum(c[1:] ** 2)))


def isf_dc(coef):
    """Mean of h over a cycle."""
    return float(_array(coef, "coef")[0])


#---- oscillator ------------------------------------------------------------------
def white_rate(h, s_white):
    """< h^2 S_i > over the bias points: the density of d theta/dt (rad^2/s^2/Hz)."""
    h = _array(h, "h")
    s = _array(s_white, "s_white")
    if h.shape != s.shape:
        raise ValueError("white_rate: one density a bias point")
    if np.any(s < 0):
        raise ValueError("white_rate: negative density")
    return float(np.mean(h ** 2 * s))


def flicker_rate(h, s_flicker):
    """< h sqrt(S_i) >^2 over the bias points, at the frequency of S_i (rad^2/s^2/Hz)."""
    h = _array(h, "h")
    s = _array(s_flicker, "s_flicker")
    if h.shape != s.shape:
        raise ValueError("flicker_rate: one density a bias point")
    if np.any(s < 0):
        raise ValueError("flicker_rate: negative density")
    return float(np.mean(h * np.sqrt(s))) ** 2


def oscillator_l(f, rate_white, rate_flicker_1hz=0.0):
    """L(f) (linear, 1/Hz) from the rates of d theta/dt: white, and flicker at 1 Hz
    falling as 1/f."""
    f = _array(f, "f", positive=True)
    w = _number(rate_white, "rate_white", positive=False)
    fl = _number(rate_flicker_1hz, "rate_flicker", positive=False)
    if w < 0 or fl < 0:
        raise ValueError("oscillator_l: negative rate")
    return (w + fl / f) / (2 * (2 * math.pi * f) ** 2)


def dbc(l_linear):
    return 10 * np.log10(_array(l_linear, "L", positive=True))


#---- loop ------------------------------------------------------------------------
def transfers(f, p):
    """|1/(1+G)|^2 (oscillator and vtune sources) and |G/(1+G)|^2 (sources at the
    detector, in the oscillator's phase)."""
    g = loop.open_loop(_array(f, "f", positive=True), p)
    return np.abs(1 / (1 + g)) ** 2, np.abs(g / (1 + g)) ** 2


def sampled_density(variance_v2, f_ref, gain_v_per_rad):
    """One-sided phase density (rad^2/Hz) of a held voltage that is white from cycle to
    cycle, referred through the detector's gain."""
    var = _number(variance_v2, "variance", positive=False)
    if var < 0:
        raise ValueError("sampled_density: negative variance")
    return 2 * var / (_number(f_ref, "f_ref") * _number(gain_v_per_rad, "gain") ** 2)


def current_density(s_i, kpd, duty=1.0):
    """Phase density (rad^2/Hz) of a current density at the pump node, on for duty of
    every reference cycle, referred through Kpd (A/rad)."""
    s = _array(s_i, "s_i")
    if np.any(s < 0):
        raise ValueError("current_density: negative density")
    d = _number(duty, "duty")
    if d > 1:
        raise ValueError("current_density: duty above 1")
    return d * s / _number(kpd, "kpd") ** 2


def reference_density(n, floor_dbc=REFERENCE_FLOOR_DBC):
    """Reference floor in the oscillator's phase (rad^2/Hz): multiplied by N^2."""
    return 2 * 10 ** (_number(floor_dbc, "floor", positive=False) / 10) * _number(n, "n") ** 2


#---- jitter ----------------------------------------------------------------------
def integrate(f, s):
    """int S df over the grid f (trapezoids in log f)."""
    f = _array(f, "f", positive=True)
    s = _array(s, "s")
    if f.shape != s.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("integrate: need an increasing grid and one density a point")
    x = np.log(f)
    y = s * f
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def jitter_s(f, l_linear, f_vco):
    """rms time jitter (s) of L(f) (linear, 1/Hz) over the grid f."""
    return math.sqrt(2 * integrate(f, l_linear)) / (2 * math.pi * _number(f_vco, "f_vco"))


def shares(variances):
    """Each source's share (%) of the summed variance, in the given order."""
    names = list(variances)
    v = _array([variances[k] for k in names], "variances")
    if np.any(v < 0) or v.sum() <= 0:
        raise ValueError("shares: variances must be >= 0 with a positive sum")
    return {k: float(100 * x / v.sum()) for k, x in zip(names, v)}


def dominant(values):
    """The name of the largest value; a tie goes to the first."""
    if not values:
        raise ValueError("dominant: no values")
    names = list(values)
    v = _array([values[k] for k in names], "values")
    return names[int(np.argmax(v))]


#---- budget ----------------------------------------------------------------------
def budget(f, p, oscillator, inband):
    """Output phase density by source (rad^2/Hz one-sided, on the grid f): oscillator
    sources {name: S_theta open loop} through 1/(1+G), in-band sources {name: S at the
    detector} through G/(1+G)."""
    low, high = transfers(f, p)
    out = {}
    for name, s in oscillator.items():
        out[name] = _array(s, name) * low
    for name, s in inband.items():
        s = np.broadcast_to(_array(s, name), np.shape(f))
        out[name] = s * high
    total = sum(out.values())
    return out, total


def locked_jitter(f, p, f_vco, oscillator, inband):
    """rms jitter (s), the per-source variances (rad^2) and the total density."""
    parts, total = budget(f, p, oscillator, inband)
    variances = {k: integrate(f, v) for k, v in parts.items()}
    return jitter_s(f, total / 2, f_vco), variances, total
