#-------------------------------------------------------------------------------
# fits.py   block fits for the phase-domain model at one corner
#-------------------------------------------------------------------------------
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure   # noqa: E402
import spicerun  # noqa: E402

LEAVES = ["bias", "coil", "vco_core", "refbuf", "sspd", "sspd_pump", "lpf", "div_cml",
          "div_tspc", "pfd", "dz_pump", "quad_div", "pre_buf", "clk_buf"]
KIT_CELLS = spicerun.KIT_CELLS

N = 32
F_REF = 250e6
VMID, VHALF = 0.6, 0.35          # tuning variable x = (vtune - VMID)/VHALF
POLY = 6                         # degree of the varactor's polynomial in x
DECK_PARAMS = {"vdd", "coil_q"}  # braces that ngspice itself evaluates


#---- decks ---------------------------------------------------------------------

def corner_vdd(corner):
    value = os.environ.get("SIGNOFF_VDD")
    return float(value) if value else float(spicerun.corners()[corner]["vdd"])


def render(name, corner, run_dir, values, stdcells=False):
    """A fit deck: its title, the corner's header, the leaf cells, then its body."""
    text = (HERE / f"{name}.sp").read_text()
    text = spicerun.render(text, run_dir, {k: _fmt(v) for k, v in values.items()})
    text = spicerun.render(text, run_dir, {})
    title, _, body = text.partition("\n")
    parts = [title, spicerun.header_text(corner), spicerun.cells_text(LEAVES)]
    if stdcells:
        parts.append(f".include {KIT_CELLS}")
    left = set(re.findall(r"\{([A-Za-z_][A-Za-z0-9_]*)\}", body)) - DECK_PARAMS
    if left:
        raise ValueError(f"{name}.sp: fields not filled: {', '.join(sorted(left))}")
    return "\n".join(parts + [body])


def simulate(name, corner, run_dir, values, stdcells=False):
    """Run a fit deck in its own folder; return the figures its log prints."""
    folder = Path(run_dir) / name
    spicerun.prepare(folder)
    text = render(name, corner, folder, values, stdcells)
    figs, _ = spicerun.run(text, folder, name=name)
    return figs, folder


def _fmt(v):
    return v if isinstance(v, str) else repr(float(v))


def pwl(points):
    """A PWL argument from (t, v) pairs."""
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


#---- oscillator ----------------------------------------------------------------

# vtune points of each band, swept upwards in one transient a band
VCO_BANDS = {16: tuple(round(0.25 + 0.07 * k, 2) for k in range(11)), 0: (0.25, 0.60, 0.95),
             31: (0.25, 0.60, 0.95), 8: (0.60,), 24: (0.60,)}
T_FIRST = 3.0e-9                 # settle from the kick
T_STEP = 0.6e-9                  # settle after a vtune step
T_WINDOW = 1.0e-9                # frequency window: 8 cycles, an even number for the /2 loads
H_VCO = 4e-12                    # time step of the sweep


def vco_schedule(vtunes):
    """Windows (start, end) of one band's transient, its vtune PWL and its length."""
    t, windows, vt = 0.0, [], []
    for k, v in enumerate(vtunes):
        t0 = t
        t = t + (T_FIRST if k == 0 else T_STEP)
        windows.append((t, t + T_WINDOW))
        t = t + T_WINDOW
        vt += [(t0 + (20e-12 if k else 0.0), v), (t, v)]
    return windows, vt, t


def trap_frequency(f_meas, h):
    """Frequency corrected for the trapezoidal rule's phase error at a fixed step h: the
    rule turns a resonance w into 2 atan(w h/2)/h, so w = 2 tan(w_m h/2)/h."""
    x = math.pi * f_meas * h
    if not 0 < x < 0.5:
        raise ValueError(f"step {h:g} s is too long for {f_meas:g} Hz")
    return f_meas * math.tan(x) / x


def window_frequency(t, vd, t0, t1, h):
    """Mean frequency over whole periods of vd inside [t0, t1], trap-corrected."""
    return trap_frequency(measure.vco_frequency(t, vd, t0, t1), h)


def window_amplitude(t, vd, t0, t1):
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 10:
        raise ValueError(f"too few samples in [{t0:g}, {t1:g}]")
    return float(0.5 * (np.max(vd[sel]) - np.min(vd[sel])))


def tank_basis(band, vtune):
    """Columns of the tank model: 1/f^2 = sum q_i x^i + qb1 b + qb2 b^2 + qbx b x."""
    b = np.asarray(band, float)
    x = (np.asarray(vtune, float) - VMID) / VHALF
    cols = [x ** i for i in range(POLY + 1)] + [b, b * b, b * x]
    return np.column_stack(cols)


TANK_NAMES = [f"vco_q{i}_per_ghz2" for i in range(POLY + 1)] + \
             ["vco_qb1_per_ghz2", "vco_qb2_per_ghz2", "vco_qbx_per_ghz2"]


def fit_tank(bands, vtunes, f_hz):
    """Least-squares tank model from measured points; returns its coefficients (1/GHz^2)
    and the largest misfit in MHz. Too few points, or a band and vtune spread that
    leaves a coefficient undetermined, raises."""
    b, v, f = (np.asarray(a, float) for a in (bands, vtunes, f_hz))
    if not (b.shape == v.shape == f.shape) or b.ndim != 1:
        raise ValueError("fit_tank: bands, vtunes and frequencies must be equal 1-d arrays")
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("fit_tank: frequencies must be finite and positive")
    a = tank_basis(b, v)
    if a.shape[0] < a.shape[1] + 2 or np.linalg.matrix_rank(a) < a.shape[1]:
        raise ValueError("fit_tank: the points do not determine the tank model")
    y = (f / 1e9) ** -2
    coef, *_ = np.linalg.lstsq(a, y, rcond=None)
    model = (a @ coef) ** -0.5 * 1e9
    return dict(zip(TANK_NAMES, map(float, coef))), float(np.max(np.abs(model - f)) / 1e6)


def kvco_misfit(p, bands, vtunes, f_hz):
    """Largest difference (MHz/V) between the fitted tank's chord and the measured chord
    of each pair of neighbouring vtune points of one band."""
    b, v, f = (np.asarray(a, float) for a in (bands, vtunes, f_hz))
    worst = 0.0
    found = False
    for band in np.unique(b):
        sel = b == band
        vv, ff = v[sel], f[sel]
        order = np.argsort(vv)
        vv, ff = vv[order], ff[order]
        for k in range(vv.size - 1):
            chord = (ff[k + 1] - ff[k]) / (vv[k + 1] - vv[k])
            mid = 0.5 * (vv[k] + vv[k + 1])
            h = 0.5 * (vv[k + 1] - vv[k])
            fit = (tank_hz(p, band, mid + h) - tank_hz(p, band, mid - h)) / (2 * h)
            if chord <= 0:
                raise ValueError(f"kvco_misfit: band {band:g} does not rise from {vv[k]:g} to {vv[k + 1]:g} V")
            worst = max(worst, abs(fit - chord) / 1e6)
            found = True
    if not found:
        raise ValueError("kvco_misfit: no band has two vtune points")
    return float(worst)


def tank_hz(p, band, vtune):
    """f(band, vtune) of a fitted tank model, with vtune clipped as the oscillator model does."""
    x = np.clip((np.asarray(vtune, float) - p.get("vco_vmid_v", VMID)) / p.get("vco_vhalf_v", VHALF), -1.15, 1.15)
    q = sum(p[f"vco_q{i}_per_ghz2"] * x ** i for i in range(POLY + 1))
    b = np.asarray(band, float)
    q = q + p["vco_qb1_per_ghz2"] * b + p["vco_qb2_per_ghz2"] * b * b + p["vco_qbx_per_ghz2"] * b * x
    return 1e9 / np.sqrt(q)


def fit_vco(corner, run_dir, ileg, iflat, workers=1):
    """The oscillator with its real loads (detector buffer and divider on core A,
    quadrature divider on core B, the bias block's legs: iflat into both cores and the
    detector, ileg into the dividers), each band a run from a kicked
    start stepped up in vtune: the tank model f(band, vtune), its misfit, the amplitude
    near 8 GHz. workers above 1 run the bands side by side."""
    from concurrent.futures import ThreadPoolExecutor
    vdd = corner_vdd(corner)

    def band_run(band, vtunes):
        windows, vt, t_end = vco_schedule(vtunes)
        values = {f"b{i}": vdd * ((band >> i) & 1) for i in range(5)}
        values.update({
            "vtune_pwl": pwl(vt), "tstop": t_end, "tstep": H_VCO,
            "c0": round(0.807 + 1.0 * (1.2 - vdd), 4),
            "kick": 3.7e-3 + 14e-3 * (vdd - 1.2),
            "c_prebuf": 45e-15, "ileg": ileg * 1e-6, "iflat": iflat * 1e-6,
        })
        _, folder = simulate("fit_vco", corner, Path(run_dir) / f"band{band}", values)
        w = measure.read_wrdata(folder / "vco_sweep.txt")
        t, vd = w["time"], w["vd"]
        return [(band, v, window_frequency(t, vd, t0, t1, H_VCO), window_amplitude(t, vd, t0, t1))
                for v, (t0, t1) in zip(vtunes, windows)]

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        runs = [pool.submit(band_run, band, vtunes) for band, vtunes in VCO_BANDS.items()]
        points = [point for job in runs for point in job.result()]
    bands, vts, f, amp = (np.array(c) for c in zip(*points))
    coef, misfit = fit_tank(bands, vts, f)
    kv_err = kvco_misfit(coef, bands, vts, f)
    near = np.argsort(np.abs(f - N * F_REF))[:3]
    out = {"vco_vmid_v": VMID, "vco_vhalf_v": VHALF, **coef,
           "vco_misfit_mhz": misfit, "vco_kvco_misfit_mhz_per_v": kv_err,
           "vco_amp_v": float(np.mean(amp[near])),
           "vco_fmin_ghz": float(f.min()) / 1e9, "vco_fmax_ghz": float(f.max()) / 1e9}
    out["points"] = points
    return out


#---- detector and pump ----------------------------------------------------------

SSPD_CYCLES = 8                  # cycle 0 leads in, cycles 1-7 are judged
SSPD_RAMP_PS = 10.0              # the oscillator's delay grows this much a cycle
SSPD_MID = 4                     # cycle that sees the middle delay
H_SSPD = 4e-12                   # within 0.05 % of the gain at 2.5 ps


def detector_curve(d_s, k_v, vs_v, d0_s, f_vco=N * F_REF):
    """hp - hn against the oscillator's delay d (late > 0): a sine of the tank sampled
    at the edge, compressed by the follower as tanh."""
    return -vs_v * np.tanh(k_v * np.sin(2 * np.pi * f_vco * (np.asarray(d_s, float) - d0_s)) / vs_v)


def fit_detector(d_s, h_v, f_vco=N * F_REF):
    """k, vs and d0 of detector_curve by least squares; the gain at d0 in mV/ps is
    -k 2 pi f. Fewer than five points, no zero crossing of h, or a crossing with the
    wrong sign (h must fall as d grows) raises."""
    from scipy.optimize import curve_fit
    d, h = np.asarray(d_s, float), np.asarray(h_v, float)
    if d.shape != h.shape or d.size < 5 or not np.all(np.isfinite(d)) or not np.all(np.isfinite(h)):
        raise ValueError("fit_detector: need five or more finite (delay, held) pairs")
    order = np.argsort(d)
    d, h = d[order], h[order]
    cross = np.flatnonzero((h[:-1] > 0) & (h[1:] <= 0))
    if cross.size != 1 or np.any((h[:-1] < 0) & (h[1:] >= 0)):
        raise ValueError("fit_detector: hp - hn must cross zero once, falling as the delay grows")
    k = cross[0]
    d0 = d[k] + h[k] / (h[k] - h[k + 1]) * (d[k + 1] - d[k])
    slope = (h[k + 1] - h[k]) / (d[k + 1] - d[k])
    k0 = -slope / (2 * np.pi * f_vco)
    vs0 = max(np.max(np.abs(h)) * 1.05, 1e-3)
    (kv, vs, dz), _ = curve_fit(lambda x, a, b, c: detector_curve(x, a, b, c, f_vco), d, h,
                               p0=(k0, vs0, d0), bounds=([1e-4, 1e-3, d0 - 20e-12], [5.0, 5.0, d0 + 20e-12]))
    return {"det_gain_mv_per_ps": float(-kv * 2 * np.pi * f_vco * 1e-9), "det_sat_v": float(vs),
            "det_zero_ps": float(dz * 1e12)}


def fit_pump(h_v, q_fc, span_v=0.45):
    """Charge per cycle against hp - hn, a line over |hp - hn| <= span: the charge per volt
    of hn - hp (Gm tau_p), the charge at zero and the largest departure from the line (fC).
    Fewer than four points inside the span, or charge that rises with hp - hn (the wrong
    sign), raises."""
    h, q = np.asarray(h_v, float), np.asarray(q_fc, float)
    if h.shape != q.shape or not np.all(np.isfinite(h)) or not np.all(np.isfinite(q)):
        raise ValueError("fit_pump: held voltages and charges must be equal finite arrays")
    sel = np.abs(h) <= span_v
    if np.count_nonzero(sel) < 4:
        raise ValueError(f"fit_pump: fewer than four points within +-{span_v} V")
    slope, icpt = np.polyfit(h[sel], q[sel], 1)
    if slope >= 0:
        raise ValueError("fit_pump: the charge rises with hp - hn, the wrong sign for the loop")
    dev = float(np.max(np.abs(q[sel] - (slope * h[sel] + icpt))))
    return {"pump_gmtau_fc_per_v": float(-slope), "pump_resid_fc": float(icpt), "pump_line_dev_fc": dev}


def zero_crossing(x, y):
    """x where y crosses zero, interpolated; exactly one crossing or it raises."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    order = np.argsort(x)
    x, y = x[order], y[order]
    k = np.flatnonzero(np.sign(y[:-1]) * np.sign(y[1:]) <= 0)
    k = k[~((y[k] == 0) & (y[k + 1] == 0))]
    if k.size != 1:
        raise ValueError(f"zero_crossing: {k.size} crossings, need one")
    k = k[0]
    if y[k] == y[k + 1]:
        return float(x[k])
    return float(x[k] + y[k] / (y[k] - y[k + 1]) * (x[k + 1] - x[k]))


def sweep_cycles(t, vpn, ref_s, hd, pulse, iq, vdd, period=1 / F_REF):
    """Per reference cycle of the sweep: delay of the tank's rising zero crossing after
    the ref_s edge (s), hp - hn in the middle of the pulse (V), charge into the filter
    over the cycle (fC), pulse delay and width (s)."""
    level = 0.5 * vdd
    edges = measure.crossings(t, ref_s, level, "rise")
    p_rise = measure.crossings(t, pulse, level, "rise")
    p_fall = measure.crossings(t, pulse, level, "fall")
    zc = measure.crossings(t, vpn, 0.0, "rise")
    rows = []
    for e in edges:
        if e + period > t[-1]:
            break
        j = np.searchsorted(zc, e - 0.5 / (N * F_REF))
        if j >= zc.size:
            break
        d = zc[j] - e
        r = p_rise[(p_rise > e) & (p_rise < e + period)]
        f = p_fall[(p_fall > e) & (p_fall < e + period)]
        if r.size != 1 or f.size != 1 or not f[0] > r[0]:
            raise ValueError(f"sweep_cycles: no single pump pulse after the edge at {e:.4g} s")
        h = float(np.interp(0.5 * (r[0] + f[0]), t, hd))
        sel = (t >= e) & (t <= e + period)
        tt = np.concatenate(([e], t[sel], [e + period]))
        ii = np.concatenate(([np.interp(e, t, iq)], iq[sel], [np.interp(e + period, t, iq)]))
        q = float(np.trapezoid(ii, tt)) * 1e15
        rows.append((d, h, q, r[0] - e, f[0] - r[0]))
    if len(rows) < 5:
        raise ValueError(f"sweep_cycles: {len(rows)} whole cycles in the record")
    return np.array(rows)


def fit_sspd(corner, run_dir, amp_v, v0, ileg, iflat, h=H_SSPD):
    """Reference buffer, detector, pump and filter as in the loop, the oscillator a sine
    of the tank's own amplitude at this corner through the tank's impedance, its delay
    swept cycle by cycle: the detector curve, Gm tau_p, the pulse's timing. iflat feeds
    the detector, ileg the pump."""
    vdd = corner_vdd(corner)
    t_stop = (SSPD_CYCLES + 0.5) / F_REF
    values = {"amp_v": amp_v, "v0": v0, "n": N, "ramp_ps": SSPD_RAMP_PS, "k_mid": SSPD_MID,
              "d_mid_ps": 0.0, "tstep": h, "tstop": t_stop, "ileg": ileg * 1e-6, "iflat": iflat * 1e-6}
    _, folder = simulate("fit_sspd", corner, run_dir, values, stdcells=True)
    w = measure.read_wrdata(folder / "sweep.txt")
    rows = sweep_cycles(w["time"], w["vpn"], w["v(ref_s)"], w["hd"], w["v(pulse)"], w["i(vq)"], vdd)
    rows = rows[1:]
    d, h, q, pd, pw = rows.T
    out = fit_detector(d, h)
    out.update(fit_pump(h, q))
    out["det_amp_v"] = float(amp_v)
    out["chain_skew_ps"] = zero_crossing(d, q) * 1e12
    out["pulse_delay_ps"] = float(np.mean(pd)) * 1e12
    out["pulse_width_ps"] = float(np.mean(pw)) * 1e12
    out["sweep"] = rows
    return out


#---- bias legs -------------------------------------------------------------------

def fit_bias(corner, run_dir, vpin=0.5):
    """Mean currents of the bias block's legs into a mid pin voltage, which the other
    fits feed each block's ib: the beta multiplier's legs (pump, div, lpf, quad) and the
    temperature-flat reference's legs (vcoa, sspd, fll)."""
    figs, _ = simulate("fit_bias", corner, run_dir, {"vpin": vpin})
    return bias_legs(figs)


def bias_legs(figs):
    """bias_leg_ua and flat_leg_ua from the figures of fit_bias.sp."""
    out = {}
    for key, name in (("beta_ua", "bias_leg_ua"), ("flat_ua", "flat_leg_ua")):
        if key not in figs:
            raise RuntimeError(f"fit_bias: the deck printed no {key}")
        if not 3 < figs[key] < 30:
            raise RuntimeError(f"fit_bias: leg current {key} = {figs[key]:.3g} uA is not a bias leg's")
        out[name] = float(figs[key])
    return out


#---- loop filter -----------------------------------------------------------------

def filter_elements(z1k, z5m, f1=1e3, f2=5e6):
    """R, C1, C2 of C2 || (R + C1) from its impedance at a low and a mid frequency: the
    admittance at f1 gives C1 + C2, and at f2 j w Z (C1 + C2) = (1 + j w tz)/(1 + j w tp)
    gives the zero tz = R C1 and the pole tp = R C1 C2/(C1 + C2)."""
    z1, z2 = complex(z1k), complex(z5m)
    if z1 == 0 or z2 == 0 or not all(map(math.isfinite, (z1.real, z1.imag, z2.real, z2.imag))):
        raise ValueError("filter_elements: impedances must be finite and non-zero")
    ct = (1 / z1).imag / (2 * math.pi * f1)
    w = 2 * math.pi * f2
    m = 1j * w * z2 * ct
    a, b = m.real, m.imag
    if ct <= 0 or b == 0:
        raise ValueError("filter_elements: the impedance is not capacitive")
    tp = (a - 1) / (w * b)
    tz = b / w + a * tp
    if not (tz > tp > 0):
        raise ValueError("filter_elements: no zero below the pole")
    c2 = ct * tp / tz
    c1 = ct - c2
    return {"lpf_r_ohm": tz / c1, "lpf_c1_pf": c1 * 1e12, "lpf_c2_pf": c2 * 1e12}


def settle_tau(t, v, t0, target, t_a, t_b):
    """Time constant of an exponential approach to target, from two samples at t0 + t_a
    and t0 + t_b."""
    ea = np.interp(t0 + t_a, t, v) - target
    eb = np.interp(t0 + t_b, t, v) - target
    if ea == 0 or eb == 0 or np.sign(ea) != np.sign(eb) or abs(eb) >= abs(ea):
        raise ValueError("settle_tau: the samples do not approach the target")
    return (t_b - t_a) / math.log(ea / eb)


H_LPF = 20e-9                    # largest step of the presets' run: within 0.2 % of 5 ns


def fit_lpf(corner, run_dir, ileg, v0=0.6):
    """The filter with both pumps' outputs and both cores' varactors on its nodes: R, C1,
    C2 as built, the window trips, each preset tap and its settling resistance."""
    figs, folder = simulate("fit_lpf", corner, run_dir, {"ileg": ileg * 1e-6, "v0": v0, "tmax": H_LPF})
    for k in ("z1k_re", "z1k_im", "z5m_re", "z5m_im", "th_lo_v", "th_hi_v"):
        if k not in figs:
            raise RuntimeError(f"fit_lpf: the deck printed no {k}")
    out = filter_elements(complex(figs["z1k_re"], figs["z1k_im"]), complex(figs["z5m_re"], figs["z5m_im"]))
    out["lpf_th_lo_v"], out["lpf_th_hi_v"] = figs["th_lo_v"], figs["th_hi_v"]
    w = measure.read_wrdata(folder / "presets.txt")
    t, c1 = w["time"], w["v(xl.c1)"]
    c_tot = (out["lpf_c1_pf"] + out["lpf_c2_pf"]) * 1e-12
    for name, t0 in (("01", 11e-9), ("11", 2.001e-6), ("10", 4.001e-6)):
        tap = float(np.interp(t0 + 1.95e-6, t, c1))
        out[f"lpf_tap{name}_v"] = tap
        out[f"lpf_rtap{name}_ohm"] = settle_tau(t, c1, t0, tap, 0.15e-6, 0.45e-6) / c_tot
    return out


#---- frequency-locked helper -----------------------------------------------------

FLL_SKEWS_PS = [0, 45, 55, 62, 70, 85, 150, 300, -45, -55, -62, -70, -85, -150, -300]
FLL_COMPLIANCE = [(300, 0.25), (-300, 0.25), (300, 0.95), (-300, 0.95)]
FLL_PERIOD = 4e-9
FLL_START = 1.5e-9
FLL_DZ_FC = 5.0                  # a dead-zone edge is where the charge passes 5 fC
H_FLL = 15e-12                   # largest step: skews and dead-zone edges within 0.8 ps of 10 ps


def fll_schedule(vdd, skews=FLL_SKEWS_PS, compliance=FLL_COMPLIANCE):
    """PWLs of the reference and divider sources (the divider's is inverted by its kit
    inverter) and of the filter node, one skew a cycle, and the cycles' edge times."""
    edge = 50e-12
    cycles = [(s, 0.6) for s in skews] + list(compliance)
    ref, div, out, times = [(0.0, 0.0)], [(0.0, vdd)], [(0.0, 0.6)], []
    for k, (s, vo) in enumerate(cycles):
        t = FLL_START + k * FLL_PERIOD
        times.append(t)
        ref += [(t - edge / 2, 0.0), (t + edge / 2, vdd), (t + 2e-9 - edge / 2, vdd), (t + 2e-9 + edge / 2, 0.0)]
        td = t + s * 1e-12
        div += [(td - edge / 2, vdd), (td + edge / 2, 0.0), (td + 2e-9 - edge / 2, 0.0), (td + 2e-9 + edge / 2, vdd)]
        out += [(t - 1.9e-9, out[-1][1]), (t - 1.8e-9, vo)]
    t_end = FLL_START + len(cycles) * FLL_PERIOD
    return pwl(ref), pwl(div), pwl(out), np.array(times), cycles, t_end


def fll_cycles(t, ref, div, iout, times, vdd):
    """Pin skew (div rising after ref rising, s; + = reference first = UP) and the charge
    into the filter node (fC, + = UP) of each cycle."""
    level = 0.5 * vdd
    r = measure.crossings(t, ref, level, "rise")
    d = measure.crossings(t, div, level, "rise")
    skew, q = [], []
    for t0 in times:
        rr = r[np.abs(r - t0) < 0.5e-9]
        dd = d[np.abs(d - t0) < 1.0e-9]
        if rr.size != 1 or dd.size != 1:
            raise ValueError(f"fll_cycles: no single pair of edges at {t0:.4g} s")
        skew.append(dd[0] - rr[0])
        a, b = t0 - 1.0e-9, t0 + 3.0e-9
        sel = (t > a) & (t < b)
        tt = np.concatenate(([a], t[sel], [b]))
        ii = np.concatenate(([np.interp(a, t, iout)], iout[sel], [np.interp(b, t, iout)]))
        q.append(float(np.trapezoid(ii, tt)) * 1e15)
    return np.array(skew), np.array(q)


def fit_dead_zone(skew_ps, q_fc, side):
    """Dead-zone edge (ps, positive), current beyond it (mA) and the intercept of that
    line (ps) on one side (+1 UP, -1 DN), from charge against skew. The edge is where
    |q| passes FLL_DZ_FC between the last point below and the first above; the line runs
    through the two points of largest skew."""
    s, q = side * np.asarray(skew_ps, float), side * np.asarray(q_fc, float)
    sel = s > 0
    s, q = s[sel], q[sel]
    if s.size < 4:
        raise ValueError("fit_dead_zone: fewer than four skews on this side")
    order = np.argsort(s)
    s, q = s[order], q[order]
    above = np.flatnonzero(q > FLL_DZ_FC)
    if above.size == 0 or above[0] == 0:
        raise ValueError("fit_dead_zone: the charge does not start below the threshold and pass it")
    if np.any(q[above[0]:] <= FLL_DZ_FC):
        raise ValueError("fit_dead_zone: the charge falls back below the threshold at a larger skew")
    k = above[0]
    edge = s[k - 1] + (FLL_DZ_FC - q[k - 1]) / (q[k] - q[k - 1]) * (s[k] - s[k - 1])
    gain = (q[-1] - q[-2]) / (s[-1] - s[-2])
    if gain <= 0:
        raise ValueError("fit_dead_zone: the charge does not grow with the skew")
    return float(edge), float(gain), float(s[-1] - q[-1] / gain)


def compliance_poly(r_lo, r_hi, v_lo=0.25, v_hi=0.95, v0=0.6):
    """c1, c2 of 1 + c1 (v - v0) + c2 (v - v0)^2 through (v_lo, r_lo), (v0, 1), (v_hi, r_hi)."""
    a, b = v_lo - v0, v_hi - v0
    m = np.array([[a, a * a], [b, b * b]])
    c1, c2 = np.linalg.solve(m, [r_lo - 1, r_hi - 1])
    return float(c1), float(c2)


FLL_SEGMENTS = 8                 # charge-against-skew table points a side: the last zero and
                                 # at most every skew above it, zero skew included


def charge_table(skew_ps, q_fc, side, n=FLL_SEGMENTS):
    """The table (skew, charge) of one side that the model interpolates: the largest
    skew with no charge, then every point beyond it, n in all (padded with the last
    slope continued)."""
    s, q = side * np.asarray(skew_ps, float), side * np.asarray(q_fc, float)
    sel = s > 0
    s, q = s[sel], q[sel]
    order = np.argsort(s)
    s, q = s[order], q[order]
    above = np.flatnonzero(q > FLL_DZ_FC)
    if above.size == 0 or above[0] == 0:
        raise ValueError("charge_table: no point below the dead zone's threshold")
    pts = [(s[above[0] - 1], 0.0)] + [(s[k], q[k]) for k in range(above[0], s.size)]
    if len(pts) > n:
        raise ValueError(f"charge_table: {len(pts)} points, the model takes {n}")
    while len(pts) < n:
        (s1, q1), (s2, q2) = pts[-2], pts[-1]
        pts.append((s2 + 100.0, q2 + (q2 - q1) / (s2 - s1) * 100.0))
    return pts


def fit_fll(corner, run_dir, iflat):
    """PFD and dead-zone pump on the flat leg iflat, the reference and divider edges from
    kit cells, one skew a cycle into the filter node held at 0.6 V (and at 0.25 and
    0.95 V for the pump's compliance): dead zone, current and intercept on each side."""
    vdd = corner_vdd(corner)
    ref, div, outp, times, cycles, t_end = fll_schedule(vdd)
    values = {"iflat": iflat * 1e-6, "ref_pwl": ref, "div_pwl": div, "out_pwl": outp,
              "tstep": 5e-12, "tstop": t_end, "tmax": H_FLL}
    _, folder = simulate("fit_fll", corner, run_dir, values, stdcells=True)
    w = measure.read_wrdata(folder / "fll.txt")
    skew, q = fll_cycles(w["time"], w["v(ref)"], w["v(div)"], w["i(vout)"], times, vdd)
    skew_ps = skew * 1e12
    main = len(FLL_SKEWS_PS)
    up = fit_dead_zone(skew_ps[:main], q[:main], +1)
    dn = fit_dead_zone(skew_ps[:main], q[:main], -1)
    q300 = {(s, v): qq for (s, v), qq in zip(cycles, q)}
    i_up = [q300[(300, v)] / q300[(300, 0.6)] for v in (0.25, 0.95)]
    i_dn = [q300[(-300, v)] / q300[(-300, 0.6)] for v in (0.25, 0.95)]
    cu1, cu2 = compliance_poly(*i_up)
    cd1, cd2 = compliance_poly(*i_dn)
    tables = {}
    for name, side in (("up", +1), ("dn", -1)):
        for k, (sk, qk) in enumerate(charge_table(skew_ps[:main], q[:main], side), start=1):
            tables[f"fll_{name}{k}_ps"] = float(sk)
            tables[f"fll_{name}{k}_fc"] = float(qk)
    return {**tables, "fll_dz_up_ps": up[0], "fll_i_up_ma": up[1], "fll_s0_up_ps": up[2],
            "fll_dz_dn_ps": dn[0], "fll_i_dn_ma": dn[1], "fll_s0_dn_ps": dn[2],
            "fll_cu1_per_v": cu1, "fll_cu2_per_v2": cu2, "fll_cd1_per_v": cd1, "fll_cd2_per_v2": cd2,
            "fll_q0_fc": float(q[0]),
            "sweep": np.column_stack([skew_ps, q])}


#---- hold path -------------------------------------------------------------------

H_HOLD = 500e-9                  # largest step over the hold: figures within 5 uV of 20 ns
T_RECONNECT = 100e-6


HOLD_KEYS = ("hold_droop_mv", "hold_step_mv", "hold_total_mv", "hold_offset_mv", "hold_source_ua",
             "hold_sink_ua", "hold_rout_kohm", "hold_low_v", "hold_high_v")


def fit_hold(corner, run_dir, ileg, v0=0.6):
    """The whole hold path (filter with both pumps off and both cores' varactors on its
    nodes) held 100 us at the header's temperature, then reconnected: the droop of C1,
    the follower's offset, the step at reconnection and the total change of vtune. Two
    dc sweeps with hold high then give the follower's largest source and sink current
    into vtune forced over the presets' span (5/24 to 19/24 of vdd) with c1 at v0, its
    output resistance over 10 mV about the current's zero, and the lowest and highest
    vtune it holds as c1 spans the supply."""
    vdd = corner_vdd(corner)
    grid = pwl([(T_RECONNECT - 100e-9 + k * 10e-9, k % 2) for k in range(61)])
    figs, _ = simulate("fit_hold", corner, run_dir, {"ileg": ileg * 1e-6, "v0": v0, "tmax": H_HOLD,
                                                     "grid_pwl": grid, "v_from": vdd * 5 / 24,
                                                     "v_to": vdd * 19 / 24, "v_rail": vdd})
    return hold_figures(figs)


def hold_figures(figs):
    """The hold fit's figures from its log, checked: every key present, the currents and
    the resistance positive, the output range rising."""
    missing = [k for k in HOLD_KEYS if k not in figs]
    if missing:
        raise RuntimeError(f"fit_hold: the deck printed no {', '.join(missing)}")
    out = {k: float(figs[k]) for k in HOLD_KEYS}
    bad = [k for k in ("hold_source_ua", "hold_sink_ua", "hold_rout_kohm") if not out[k] > 0]
    if bad or not out["hold_low_v"] < out["hold_high_v"]:
        raise RuntimeError(f"fit_hold: the follower's figures make no sense: {out}")
    return out


#---- start from standby ------------------------------------------------------------

START_BAND, START_VT = 16, 0.6
T_EN = 2e-9                      # en rises here in fit_start.sp
H_START = 6e-12
START_TRIP = 0.1                 # the run's end is timed from pa first passing vdd + this
START_TAIL = 60e-9               # and it runs this long after
START_CAP = 400e-9               # or stops here if the oscillator has not started
START_FIT_FROM = 25e-9           # the settle is fitted from this long after the rise


def settled_amplitude(peaks_t, peaks_v, t_from, span=20e-9):
    """Amplitude that the peaks approach after t_from: a - b exp(-(t - t_end)/tau) fitted
    by least squares. Fewer than 40 peaks or less than span after t_from raises."""
    from scipy.optimize import curve_fit
    pt, pv = np.asarray(peaks_t, float), np.asarray(peaks_v, float)
    sel = pt >= t_from
    if np.count_nonzero(sel) < 40 or pt[-1] - t_from < span or not np.all(np.isfinite(pv[sel])):
        raise ValueError("settled_amplitude: the record ends too soon after the oscillator starts")
    x, y = (pt[sel] - pt[-1]) * 1e9, pv[sel]
    try:
        (a, _, _), _ = curve_fit(lambda x, a, b, tau: a - b * np.exp(-x / tau), x, y,
                                 p0=(y[-1], y[-1] - y[0], 20.0),
                                 bounds=([0.0, -2.0, 2.0], [5.0, 2.0, 300.0]))
    except RuntimeError as error:
        raise ValueError(f"settled_amplitude: {error}") from None
    return float(a)


def start_times(t, vd, t_en=T_EN, share=0.9, tol_hz=1e6, window=2e-9, h=H_START):
    """Time from en to the amplitude staying above share of its settled value, and to
    the frequency staying within tol of its final value (windows of whole periods), and
    the frequency offset of the first window that has cycles, against the final. The
    settled amplitude is the asymptote of the peaks fitted from START_FIT_FROM after
    they first reach half their largest value; the final frequency is that of the last
    10 ns."""
    t, vd = np.asarray(t, float), np.asarray(vd, float)
    peaks_t, peaks_v = measure.positive_peaks(t, vd)
    t_end = t[-1]
    if peaks_t.size < 20 or peaks_t[-1] < t_end - 10e-9:
        raise ValueError("start_times: the oscillator has not started")
    t_rise = peaks_t[np.argmax(peaks_v >= 0.5 * peaks_v.max())]
    final = settled_amplitude(peaks_t, peaks_v, t_rise + START_FIT_FROM)
    low = np.flatnonzero(peaks_v < share * final)
    first = 0 if low.size == 0 else low[-1] + 1
    if first >= peaks_t.size:
        raise ValueError("start_times: the amplitude never settles")
    t_amp = peaks_t[first] - t_en
    f_final = trap_frequency(measure.vco_frequency(t, vd, t_end - 10e-9, t_end), h)
    starts = np.arange(t_en, t_end - window, window)
    settled, f_first = None, None
    for a in starts[::-1]:
        try:
            fw = trap_frequency(measure.vco_frequency(t, vd, a, a + window), h)
        except ValueError:
            break
        if abs(fw - f_final) > tol_hz:
            break
        settled = a + window
    for a in starts:
        try:
            f_first = trap_frequency(measure.vco_frequency(t, vd, a, a + window), h)
            break
        except ValueError:
            continue
    if settled is None or f_first is None:
        raise ValueError("start_times: the frequency does not settle")
    return {"start_amp_ns": t_amp * 1e9, "start_freq_ns": (settled - t_en) * 1e9,
            "start_df_mhz": (f_first - f_final) / 1e6, "start_final_amp_v": final}


def fit_start(corner, run_dir, iflat, c_load_a=38e-15, c_load_b=61e-15, r_load_b=6.0e3,
              t_stop=START_CAP):
    """Both cores from standby (integrators at vss, no current) to en high at 2 ns, the
    flat legs iflat switching on with en, a 20 aC seed in each tank, run until START_TAIL
    after the swing first passes START_TRIP: time to 90 % of the settled amplitude and
    to 1 MHz of the final frequency. The loads are their first harmonic at tt a side
    (core A's capacitance beside vco.sp's dummy, core B's capacitance and loss)."""
    vdd = corner_vdd(corner)
    values = {f"b{i}": vdd * ((START_BAND >> i) & 1) for i in range(5)}
    values.update({"vt": START_VT, "iflat": iflat * 1e-6, "c_load_a": c_load_a, "c_load_b": c_load_b,
                   "r_load_b": r_load_b, "tstep": H_START, "tstop": t_stop, "trip": vdd + START_TRIP, "tail": START_TAIL})
    _, folder = simulate("fit_start", corner, run_dir, values)
    w = measure.read_wrdata(folder / "start.txt")
    return start_times(w["time"], w["vda"])


#---- every fit at a corner ----------------------------------------------------------

def parameters(corner, run_dir=None, hold=True, helper=True, minutes=None, workers=1):
    """Every fit at this corner, merged into the block parameters that the model reads.
    The hold path is fitted only when hold is set (the relock reads it); otherwise its
    parameters are zero. Without helper the start and the helper's pump are not fitted
    and their parameters are absent, which leaves what the loop's crossover needs.
    minutes, a dict, gets each fit's wall-clock minutes. workers above 1 run the fits
    that don't wait for the oscillator's beside its chain, and the oscillator's bands
    side by side."""
    import time
    from concurrent.futures import ThreadPoolExecutor
    if run_dir is None:
        base = os.environ.get("SIGNOFF_DIR")
        run_dir = Path(base) / "fits" if base else ROOT / "runs" / "fits" / corner
    run_dir = Path(run_dir)
    times = {} if minutes is None else minutes
    p = {"vdd_v": corner_vdd(corner)}

    def timed(name, fn, *args):
        t0 = time.time()
        out = fn(*args)
        times[name] = (time.time() - t0) / 60
        return {k: v for k, v in out.items() if k not in ("points", "sweep")}

    p.update(timed("bias", fit_bias, corner, run_dir))
    ileg, iflat = p["bias_leg_ua"], p["flat_leg_ua"]

    # oscillator chain: the detector and the hold path read its amplitude and lock point
    def chain():
        q = dict(p)
        q.update(timed("vco", fit_vco, corner, run_dir, ileg, iflat, workers))
        v0 = operating_vtune(q, N * F_REF)
        q.update(timed("sspd", fit_sspd, corner, run_dir, q["vco_amp_v"], v0, ileg, iflat))
        if hold:
            q.update(timed("hold", fit_hold, corner, run_dir, ileg, v0))
        else:
            q.update({"hold_droop_mv": 0.0, "hold_offset_mv": 0.0})
        return q

    # fits beside the chain, the longest first
    alone = [("start", fit_start, iflat), ("lpf", fit_lpf, ileg), ("fll", fit_fll, iflat)]
    if not helper:
        alone = [job for job in alone if job[0] == "lpf"]
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        first = pool.submit(chain)
        rest = [pool.submit(timed, name, fn, corner, run_dir, leg) for name, fn, leg in alone]
        p.update(first.result())
        for job in rest:
            p.update(job.result())
    return p


def lock_vtune(p, band, f_target, lo=0.25, hi=0.95):
    """vtune at which the fitted tank of band runs at f_target, by bisection over the
    window; None if it does not reach it."""
    f_lo = tank_hz(p, band, lo) - f_target
    f_hi = tank_hz(p, band, hi) - f_target
    if f_lo * f_hi > 0:
        return None
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if (tank_hz(p, band, mid) - f_target) * f_lo > 0:
            lo = mid
        else:
            hi = mid
    return float(0.5 * (lo + hi))


def operating_vtune(p, f_target):
    """The lock vtune nearest mid-window over every band, where the pumps are fitted."""
    best = None
    for band in range(32):
        v = lock_vtune(p, band, f_target)
        if v is not None and (best is None or abs(v - 0.6) < abs(best - 0.6)):
            best = v
    if best is None:
        raise ValueError("no band of the fitted tank reaches the target frequency")
    return best
