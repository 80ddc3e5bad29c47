#-------------------------------------------------------------------------------
# loop.py   equations of the sampling loop in the phase domain
#-------------------------------------------------------------------------------
# theta is the oscillator's lag behind 32 x the reference in radians of its phase
# (positive = late); at the reference edge vp - vn = A_s sin(-theta).
#
#   Kpd  = Gm tau_p f_ref A_s                  mean pump current per radian (A/rad)
#   Z(s) = 1 / (s C2 + s C1 / (1 + s R C1))    impedance of the pump node
#   G(s) = Kpd Z(s) 2 pi Kvco / s              open loop, Kvco in Hz/V
#
# The continuous form holds while fc << f_ref; cycle_response is the exact per-cycle
# form for a sample at the edge and a rectangular pulse.
import math
import sys

import numpy as np

#---- plan targets; the model bench takes every value from the fits ---------------
PARAMS = {
    "fref_hz":       250e6,
    "n":             32,
    "kvco_hz_per_v": 150e6,
    "v0_v":          0.6,
    "as_v":          0.5,
    "tau_p_s":       0.5e-9,
    "gm_s":          2.27e-4,      # 5.0 MHz with the values above
    "r_ohm":         2.5e3,
    "c1_f":          50e-12,
    "c2_f":          50e-12 / 15,
    "pulse_delay_s": 50e-12,
}

FC_TARGET_HZ = 5e6            # open-loop unity-gain crossover
FC_SPREAD = 0.35              # over corners and bands
PM_MIN_DEG = 55.0


def _check(p):
    """Raise ValueError on a parameter set that the equations can't take."""
    need = ("fref_hz", "n", "kvco_hz_per_v", "as_v", "tau_p_s", "gm_s", "r_ohm", "c1_f", "c2_f")
    for k in need:
        if k not in p:
            raise ValueError(f"parameter {k} missing")
        v = p[k]
        if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v):
            raise ValueError(f"parameter {k} = {v!r} is not a finite number")
    for k in ("fref_hz", "n", "kvco_hz_per_v", "as_v", "tau_p_s", "gm_s", "c1_f"):
        if p[k] <= 0:
            raise ValueError(f"parameter {k} = {p[k]} must be > 0")
    for k in ("r_ohm", "c2_f"):
        if p[k] < 0:
            raise ValueError(f"parameter {k} = {p[k]} must be >= 0")
    if p["tau_p_s"] >= 1.0 / p["fref_hz"]:
        raise ValueError("pump pulse tau_p must be shorter than a reference cycle")
    return p


def params(**over):
    """PARAMS with some values replaced; unknown names raise."""
    for k in over:
        if k not in PARAMS:
            raise ValueError(f"unknown parameter {k}")
    return _check(dict(PARAMS, **over))


def kpd(p):
    """Detector-and-pump gain Kpd = Gm*tau_p*f_ref*A_s, mean amperes per radian of VCO phase."""
    _check(p)
    return p["gm_s"] * p["tau_p_s"] * p["fref_hz"] * p["as_v"]


def zero_hz(p):
    """Filter zero 1/(2 pi R C1)."""
    _check(p)
    if p["r_ohm"] == 0:
        raise ValueError("R = 0: the filter has no zero")
    return 1.0 / (2 * math.pi * p["r_ohm"] * p["c1_f"])


def pole_hz(p):
    """Filter pole 1/(2 pi R C1 C2/(C1 + C2)); infinite without C2."""
    _check(p)
    if p["c2_f"] == 0 or p["r_ohm"] == 0:
        return math.inf
    cs = p["c1_f"] * p["c2_f"] / (p["c1_f"] + p["c2_f"])
    return 1.0 / (2 * math.pi * p["r_ohm"] * cs)


def z_filter(s, p):
    """Impedance of the filter at the pump node: C2 in parallel with R + C1 (ohm)."""
    _check(p)
    s = np.asarray(s, dtype=complex)
    if np.any(s == 0):
        raise ValueError("Z(s) is infinite at s = 0")
    return 1.0 / (s * p["c2_f"] + s * p["c1_f"] / (1 + s * p["r_ohm"] * p["c1_f"]))


def open_loop(f_hz, p):
    """Open-loop gain G(j 2 pi f) = Kpd * Z * 2 pi Kvco / s, dimensionless."""
    f = np.asarray(f_hz, dtype=float)
    if np.any(~np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("frequency must be finite and > 0")
    s = 2j * math.pi * f
    return kpd(p) * z_filter(s, p) * 2 * math.pi * p["kvco_hz_per_v"] / s


def crossover_hz(p, f_lo=1e3, f_hi=1e10):
    """Unity-gain crossover of |G|, found by bisection in log f (|G| falls monotonically)."""
    g_lo, g_hi = abs(open_loop(f_lo, p)), abs(open_loop(f_hi, p))
    if not (g_lo > 1 > g_hi):
        raise ValueError(f"|G| does not cross 1 between {f_lo:g} and {f_hi:g} Hz")
    a, b = math.log(f_lo), math.log(f_hi)
    for _ in range(200):
        m = 0.5 * (a + b)
        if abs(open_loop(math.exp(m), p)) > 1:
            a = m
        else:
            b = m
        if b - a < 1e-12:
            break
    return math.exp(0.5 * (a + b))


def phase_margin_deg(p, fc_hz=None):
    """180 deg plus the phase of G at the crossover."""
    fc = crossover_hz(p) if fc_hz is None else fc_hz
    ph = math.degrees(np.angle(open_loop(fc, p)))
    if ph > 0:                      # type II: the phase lies in (-180, -90]
        ph -= 360
    return 180.0 + ph


def gm_tau_p_for(fc_hz, p):
    """Gm*tau_p (S*s) that puts the crossover at fc_hz with the other parameters of p."""
    if not (fc_hz > 0 and math.isfinite(fc_hz)):
        raise ValueError("fc must be finite and > 0")
    g = abs(open_loop(fc_hz, p))     # G is proportional to Gm*tau_p
    return p["gm_s"] * p["tau_p_s"] / g


def _expm(a):
    """Matrix exponential by scaling and squaring of a Taylor series (small dense matrices)."""
    a = np.asarray(a, dtype=float)
    norm = np.linalg.norm(a, 1)
    k = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    b = a / 2.0 ** k
    out = np.eye(a.shape[0])
    term = np.eye(a.shape[0])
    for i in range(1, 30):
        term = term @ b / i
        out = out + term
    for _ in range(k):
        out = out @ out
    return out


def state_matrix(p, with_detector=True):
    """Closed-loop state matrix for x = [theta (rad), v_in - v0, v_c1 - v0] (V).

    d theta/dt = -2 pi Kvco (v_in - v0)
    d v_in/dt  = (Kpd*theta - (v_in - v_c1)/R) / C2
    d v_c1/dt  = (v_in - v_c1) / (R C1)
    Without the detector the Kpd term is left out (the pump then enters as an input).
    """
    _check(p)
    if p["c2_f"] <= 0 or p["r_ohm"] <= 0:
        raise ValueError("the state form needs R > 0 and C2 > 0")
    w = 2 * math.pi * p["kvco_hz_per_v"]
    r, c1, c2 = p["r_ohm"], p["c1_f"], p["c2_f"]
    k = kpd(p) if with_detector else 0.0
    return np.array([
        [0.0, -w, 0.0],
        [k / c2, -1 / (r * c2), 1 / (r * c2)],
        [0.0, 1 / (r * c1), -1 / (r * c1)],
    ])


def step_response(t_s, p, err0_s):
    """Detector phase error (s, VCO late > 0) after a phase step err0_s, linear continuous loop.

    Starts at vtune = v0 (VCO exactly at n*f_ref), filter at rest.
    """
    t = np.asarray(t_s, dtype=float)
    if np.any(t < 0) or np.any(~np.isfinite(t)):
        raise ValueError("times must be finite and >= 0")
    w0 = 2 * math.pi * p["n"] * p["fref_hz"]
    a = state_matrix(p)
    x0 = np.array([err0_s * w0, 0.0, 0.0])
    out = np.empty(t.shape)
    for i, ti in np.ndenumerate(t):
        out[i] = (_expm(a * ti) @ x0)[0] / w0
    return out


def cycle_response(n_cycles, p, err0_s, detector="sin"):
    """Detector phase error at each reference edge: the per-cycle (sampled) loop, exact.

    Edge k at t = k/f_ref samples vp - vn = A_s*sin(-theta) (or its linear part with
    detector='linear'), holds it, and the pump drives Gm*(hn - hp) for tau_p from
    pulse_delay after the edge; between pulses the filter and the VCO run free.
    Returns (t_edges_s, err_s) with err_s[0] = err0_s.
    """
    _check(p)
    if detector not in ("sin", "linear"):
        raise ValueError("detector must be 'sin' or 'linear'")
    if int(n_cycles) != n_cycles or n_cycles < 1:
        raise ValueError("n_cycles must be a whole number >= 1")
    t_ref = 1.0 / p["fref_hz"]
    d, tp = p.get("pulse_delay_s", 0.0), p["tau_p_s"]
    if d < 0 or d + tp >= t_ref:
        raise ValueError("pulse must lie inside the reference cycle")
    a = state_matrix(p, with_detector=False)
    b = np.array([0.0, 1.0 / p["c2_f"], 0.0])
    # constant-input step over tau_p: augmented exponential [[A, b], [0, 0]]
    aug = np.zeros((4, 4))
    aug[:3, :3], aug[:3, 3] = a, b
    e_pulse = _expm(aug * tp)
    phi_p, gam_p = e_pulse[:3, :3], e_pulse[:3, 3]
    e_d, e_rest = _expm(a * d), _expm(a * (t_ref - d - tp))
    w0 = 2 * math.pi * p["n"] * p["fref_hz"]
    x = np.array([err0_s * w0, 0.0, 0.0])
    err = np.empty(int(n_cycles))
    for k in range(int(n_cycles)):
        err[k] = x[0] / w0
        held = -p["as_v"] * (math.sin(x[0]) if detector == "sin" else x[0])  # hp - hn
        i_pump = -p["gm_s"] * held                                           # Gm*(hn - hp)
        x = e_d @ x
        x = phi_p @ x + gam_p * i_pump
        x = e_rest @ x
    return np.arange(int(n_cycles)) * t_ref, err


def sweep(p, kvcos_hz_per_v=(100e6, 150e6, 200e6, 250e6), as_scale=(0.7, 1.0, 1.3)):
    """Crossover and margin over Kvco and A_s (A_s times each scale), Gm*tau_p fixed."""
    rows = []
    for kv in kvcos_hz_per_v:
        for sc in as_scale:
            q = dict(p, kvco_hz_per_v=kv, as_v=p["as_v"] * sc)
            fc = crossover_hz(q)
            rows.append((kv, q["as_v"], fc, phase_margin_deg(q, fc)))
    return rows


def main(argv=None):
    p = params()
    fc = crossover_hz(p)
    pm = phase_margin_deg(p, fc)
    need = gm_tau_p_for(FC_TARGET_HZ, p)
    print("# loop equations with the plan's target parameters; figures from the model")
    for k, v in p.items():
        print(f"#   {k:15s} {v:.6g}")
    print(f"kpd_ua_per_rad = {kpd(p) * 1e6:.6g}")
    print(f"zero_mhz = {zero_hz(p) / 1e6:.6g}")
    print(f"pole_mhz = {pole_hz(p) / 1e6:.6g}")
    print(f"fc_mhz = {fc / 1e6:.6g}")
    print(f"pm_deg = {pm:.6g}")
    print(f"gm_tau_p_needed_us_ns = {need * 1e15:.6g}")   # Gm*tau_p in uS*ns (1e-15 S*s)
    print(f"gm_needed_ms = {need / p['tau_p_s'] * 1e3:.6g}")
    print("# sweep at fixed Gm*tau_p: kvco_mhz_per_v  as_v  fc_mhz  pm_deg  fc/5MHz-1")
    rows = sweep(p)
    for kv, a_s, f, m in rows:
        print(f"#   {kv / 1e6:6.0f}  {a_s:5.3f}  {f / 1e6:6.3f}  {m:6.2f}  {f / FC_TARGET_HZ - 1:+6.1%}")
    print("# Gm*tau_p (uS*ns) for fc = 5 MHz at each Kvco, nominal A_s:")
    for kv in (100e6, 150e6, 200e6, 250e6):
        g = gm_tau_p_for(FC_TARGET_HZ, dict(p, kvco_hz_per_v=kv))
        print(f"#   {kv / 1e6:6.0f} MHz/V  {g * 1e15:8.2f}")
    fcs = [r[2] for r in rows]
    pms = [r[3] for r in rows]
    print(f"sweep_fc_min_mhz = {min(fcs) / 1e6:.6g}")
    print(f"sweep_fc_max_mhz = {max(fcs) / 1e6:.6g}")
    print(f"sweep_pm_min_deg = {min(pms):.6g}")
    inside = all(abs(f / FC_TARGET_HZ - 1) <= FC_SPREAD for f in fcs)
    print(f"# sweep crossover within +-{FC_SPREAD:.0%} of 5 MHz: {'yes' if inside else 'no'}; "
          f"margin >= {PM_MIN_DEG:g} deg: {'yes' if min(pms) >= PM_MIN_DEG else 'no'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
