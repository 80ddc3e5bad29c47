#-------------------------------------------------------------------------------
# lock.py   two-run lock bench of the sampling loop
#-------------------------------------------------------------------------------
import argparse
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

sys.path.insert(0, str(HERE.parent / "model"))

import fits      # noqa: E402
import ipdeck    # noqa: E402
import loop      # noqa: E402
import measure   # noqa: E402
import scenario  # noqa: E402
import spicerun  # noqa: E402

ROOT = ipdeck.ROOT
PROBES = ipdeck.PROBES
ROLES = ipdeck.ROLES

#---- bench -----------------------------------------------------------------------
WORKERS     = 2
ERR0        = 20e-12     # detector phase error at the start, VCO late
LAST        = 20         # cycles judged by err_ps
SIGN_FLOOR  = 2.0        # ps, smallest error whose charge sign is judged
SETTLED     = 0.8        # share of the final amplitude that marks the start
SETTLE_RMS  = 5.0        # ps, the loop's equations' rms over the judged cycles of run 1
RUN1_MAX    = 40
RUN2_CYCLES = 10
FULL_SETTLE = 120e-9     # lock-full's settle before its judged cycles

# Band code preset at each corner: the band whose lock point lies nearest mid-vtune.
PRESET = {"tt": 13, "ss": 9, "ff": 19}

#---- oscillator fit --------------------------------------------------------------
FIT_ENDS    = (0.45, 0.75)
FIT_STOP    = 9.5e-9     # the tank's frequency settles to 0.1 MHz of its mean over run 2
ENDS_STOP   = 6e-9       # the ends set the slope alone, and their common offset cancels
FIT_PERIODS = 1          # reference periods of VCO cycles read at the end of each run
VMID        = 0.6        # fit in x = (vtune - VMID) / VHALF, as the oscillator model
VHALF       = 0.35

#---- behavioural oscillator of run 1 -------------------------------------------------
VA          = ROOT / "model" / "vco_phase.va"
C_VTUNE     = 0.1e-12    # varactor gates seen from vtune, estimate

# Run 1's tank is behavioural, so no frequency rests on its step. At 5 ps its 26 cycles
# at tt gave the balance and err_ps within 0.011 ps and every cycle's error within
# 0.05 ps of the 2.5 ps run, in half the time.
RUN1_STEP   = 5e-12

# The amplitude grows from zero with two TAU_START poles. A tank preset to its full swing
# would charge the detector's coupling capacitors to that instant's voltage at the
# operating point and offset the first held samples.
TAU_START   = 50e-12


#---- whole-IP deck ---------------------------------------------------------------
def ip_deck(corner, *, band, vtune, ref_delay, pump, t_stop, save_name):
    lines = ipdeck.preamble(f"* sumloc lock bench, whole IP ({corner})", corner)
    lines += ipdeck.supplies()
    lines += ipdeck.reference(ref_delay)
    lines += ipdeck.controls(band, pump=pump)
    lines += ipdeck.instance()
    lines += ipdeck.start(vtune, band, corner)
    lines += ipdeck.control(save_name, PROBES.values(), t_stop)
    return "\n".join(lines) + "\n"


def simulate(text, run_dir, name):
    start = time.time()
    spicerun.run(text, run_dir, name=name)
    data = measure.read_wrdata(Path(run_dir) / f"{name}.txt")
    return data, (time.time() - start) / 60.0


def vdiff(data):
    return data["time"], data[PROBES["vp"]] - data[PROBES["vn"]]


def window_mean(data, name, t0, t1):
    t = data["time"]
    sel = (t >= t0) & (t <= t1)
    if not np.any(sel):
        raise ValueError(f"no samples of {name} in [{t0:.4g}, {t1:.4g}]")
    return float(np.mean(data[name][sel]))


#---- oscillator fit with the IP's loads ------------------------------------------
def fit_point(corner, band, vtune, run_dir, t_stop=FIT_STOP):
    """Whole IP with both pumps off at one vtune."""
    name = f"fit_{vtune:.3f}".replace(".", "p")
    per = 1.0 / ipdeck.F_REF
    text = ip_deck(corner, band=band, vtune=vtune, ref_delay=per / 4, pump=False,
                   t_stop=t_stop, save_name=f"{name}.txt")
    data, minutes = simulate(text, run_dir, name)
    return dict(fit_figures(data, t_stop, FIT_PERIODS), minutes=minutes)


def fit_figures(data, t_end, periods):
    """Frequency over the last whole reference periods of VCO cycles before t_end, and
    vtune and the tank's amplitude over those periods; the start's instants. The
    sampler kicks the tank at every reference edge, so only whole periods read the
    frequency that a locked loop sees."""
    samples = measure.sample_errors(data, ROLES)
    k = measure.first_settled(samples["amp"], SETTLED)
    t, vd = vdiff(data)
    t0 = t_end - periods / ipdeck.F_REF
    return {
        "vtune": window_mean(data, PROBES["vtune"], t0, t_end),
        "f_hz": measure.cycles_frequency(t, vd, t_end, ipdeck.N * periods),
        "tank_v": float(np.max(np.abs(vd[(t >= t0) & (t <= t_end)]))),
        "t_ref0": float(samples["t_ref"][0]),
        "t_first": float(samples["t_ref"][k]),
        "timing_first": float(samples["timing_err_ps"][k]) * 1e-12,
    }


def block_fits(corner, run_dir, amp_v, v0):
    """The model's fits of the loop's other blocks at this corner: the bias legs, refbuf,
    sspd and sspd_pump around the tank's amplitude, and the filter. The detector fit's
    chain_skew_ps, the tank's crossing against ref_s at which the pump's charge a cycle
    is zero, aims both runs' starts."""
    start = time.time()
    run_dir = Path(run_dir) / "blocks"
    legs = fits.fit_bias(corner, run_dir)
    ileg, iflat = legs["bias_leg_ua"], legs["flat_leg_ua"]
    out = {k: v for k, v in fits.fit_sspd(corner, run_dir, amp_v, v0, ileg, iflat).items() if k != "sweep"}
    out.update(fits.fit_lpf(corner, run_dir, ileg, v0))
    out.update(legs)
    return out, (time.time() - start) / 60.0


def line_estimate(points, f_target):
    """vtune where the straight line through two fit points meets f_target."""
    (v0, f0), (v1, f1) = [(p["vtune"], p["f_hz"]) for p in points]
    if not f1 > f0:
        raise ValueError("line_estimate: the frequency does not rise with vtune")
    return v0 + (f_target - f0) * (v1 - v0) / (f1 - f0)


def tuning_fit(points):
    """1/f^2 (1/GHz^2) as a quadratic in x = (vtune - VMID)/VHALF, least squares: the
    form of the behavioural oscillator's tank."""
    v = np.array([p["vtune"] for p in points], dtype=float)
    f = np.array([p["f_hz"] for p in points], dtype=float)
    if v.size < 3:
        raise ValueError(f"tuning_fit: {v.size} points, need 3")
    order = np.argsort(v)
    v, f = v[order], f[order]
    if np.any(np.diff(v) <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("tuning_fit: the frequency does not rise with vtune over the points")
    q2, q1, q0 = np.polyfit((v - VMID) / VHALF, 1e18 / f ** 2, 2)
    return {"q0": float(q0), "q1": float(q1), "q2": float(q2), "v_lo": float(v[0]), "v_hi": float(v[-1])}


def lock_point(fit, f_target):
    """Lock voltage inside the fitted span and the slope there (Hz/V)."""
    c = [fit["q2"], fit["q1"], fit["q0"] - 1e18 / f_target ** 2]
    roots = np.roots(c) if c[0] != 0 else np.array([-c[2] / c[1]])
    roots = roots[np.isreal(roots)].real * VHALF + VMID
    roots = roots[(roots >= fit["v_lo"]) & (roots <= fit["v_hi"])]
    if roots.size != 1:
        raise ValueError(f"lock_point: {f_target / 1e9:.5f} GHz has no single lock voltage in "
                         f"{fit['v_lo']:.3f}-{fit['v_hi']:.3f} V")
    v_lock = float(roots[0])
    x = (v_lock - VMID) / VHALF
    q = fit["q0"] + x * (fit["q1"] + x * fit["q2"])
    dq = (fit["q1"] + 2 * x * fit["q2"]) / VHALF
    return v_lock, float(-0.5e9 * dq * q ** -1.5)


def ref_delay_for(point, f_target, err0, zero):
    """Reference delay that puts the detector error at err0 at the first settled
    instant, from a fit run whose reference rose at per/4: the run's timing error
    there, less the phase that the step to f_target adds by then."""
    per = 1.0 / ipdeck.F_REF
    drift = (f_target - point["f_hz"]) / f_target * point["t_first"]
    return (per / 4 + point["timing_first"] - drift - (err0 + zero)) % per


#---- run 1: loop blocks on transistors around the behavioural oscillator --------
LOOP = """\
xbias en_vco en_sspd en_pump en_fll en_div en_lpf en_clk
+ ib_vcoa ib_vcob ib_sspd ib_pump ib_fll ib_div ib_lpf ib_quad ib_prei ib_preq
+ ib_c0i ib_c0q ib_c1i ib_c1q ib_c2i ib_c2q ib_c3i ib_c3q vdd 0 bias
xref   ref_in ref_s ref_pfd clk_ctrl en_ref vdd 0 refbuf
cw_refs ref_s   0 10f
cw_refp ref_pfd 0 10f
xsspd  pa na ref_s hp hn pulse en_sspd ib_sspd vdd 0 sspd
xpump  hp hn pulse en_pump hold pump ib_pump vdd 0 sspd_pump
vpump  pump lf 0
xlpf   lf vtune hold preset0 preset1 win_lo win_hi en_lpf ib_lpf vdd 0 lpf
cw_vt  vtune 0 20f
xpfd   ref_pfd d32 up dn en_fll vdd 0 pfd
xdz    up dn lf en_fll ib_fll vdd 0 dz_pump
cw_d32 d32 0 8f
cclk   clk_ctrl 0 3f
cwl    win_lo 0 2f
cwh    win_hi 0 2f
"""

# Run 1's probes: the loop blocks sit at the top level of the deck.
RUN1_PROBES = {
    "vp": "v(pa)", "vn": "v(na)", "ref": "v(ref_s)", "hp": "v(hp)", "hn": "v(hn)",
    "sp": "v(xsspd.fp)", "sn": "v(xsspd.fn)", "vdd": "v(vdd)", "idd": "i(vsup)",
    "vtune": "v(vtune)", "ipump": "i(vpump)",
}
RUN1_IC = ["lf", "vtune", "xlpf.nr", "xlpf.mid", "xlpf.c1"]


def oscillator(fit, amp_v, phase):
    """Behavioural oscillator and dividers at the fitted tuning, its excess phase
    preset to phase (cycles)."""
    return [
        f"vfr    fr    0 {ipdeck.F_REF / 1e8:.6g}",
        "vth    th    0 0",
        "venosc enosc 0 1",
        "vdgate dgate 0 1",
        "vnil   nil   0 0",
        "nosc vtune nil nil nil nil nil enosc fr th nil nil dgate nil nil nil",
        "+ ph a1 amp pa na d32a d64a refa plsa clka osc",
        f".model osc vco_phase nratio={ipdeck.N} vmid={VMID} vhalf={VHALF} q0={fit['q0']:.9e}",
        f"+ q1={fit['q1']:.9e} q2={fit['q2']:.9e} amp_v={amp_v:.4f} tau_a={TAU_START:.3e} vcm={{vdd}}",
        "bd32 d32 0 v = {vdd}*v(d32a)",
        f"cvt  vtune 0 {C_VTUNE:.3e}",
        f".ic v(ph)={phase:.6f} v(a1)=0 v(amp)=0",
    ]


def run1_phase(t_sample, err0, zero):
    """Excess phase (cycles) that puts the tank's rising crossing err0 + zero after
    the sampling instant t_sample, for a tank at exactly N x f_ref."""
    f0 = ipdeck.N * ipdeck.F_REF
    return float((-f0 * (t_sample + err0 + zero)) % 1.0)


def run1_deck(corner, *, lines, vtune, band, ref_delay, t_stop, save_name, osdi):
    """Loop blocks as transistors around the given oscillator lines."""
    deck = [f"* sumloc lock bench, run 1 ({corner})", spicerun.header_text(corner),
            spicerun.cells_text(ipdeck.LEAVES), f".include {ipdeck.KIT_CELLS}"]
    deck += ipdeck.supplies()
    deck += ipdeck.reference(ref_delay)
    deck += ipdeck.controls(band, pump=True, vco=False, div=False, clk=False)
    deck += LOOP.splitlines()
    deck += lines
    deck.append(".ic " + " ".join(f"v({n})={vtune:.4f}" for n in RUN1_IC))
    deck += ipdeck.control(save_name, RUN1_PROBES.values(), t_stop, t_step=RUN1_STEP, osdi=osdi)
    return "\n".join(deck) + "\n"


def build_oscillator(run_dir):
    """The behavioural oscillator's OSDI in the run folder."""
    osdi = Path(run_dir).resolve() / "vco_phase.osdi"
    done = subprocess.run(["openvaf", str(VA), "-o", str(osdi)], capture_output=True, text=True)
    if done.returncode != 0 or not osdi.exists():
        raise RuntimeError("openvaf failed on vco_phase.va:\n" + done.stdout + done.stderr)
    return osdi


#---- figures of a run's cycles --------------------------------------------------
def cycle_figures(data, probes=PROBES, n=ipdeck.N):
    """Timing error, count, charge, vtune and power of every cycle from the first
    settled instant."""
    roles = {k: probes[k] for k in ROLES}
    samples = measure.sample_errors(data, roles)
    k = measure.first_settled(samples["amp"], SETTLED)
    t = data["time"]
    vd = data[probes["vp"]] - data[probes["vn"]]
    half = 0.5 / measure.vco_frequency(t, vd, t[0] + 0.5 * (t[-1] - t[0]), t[-1])
    edges = samples["t_ref"][k:]
    edges = edges[edges + half <= t[-1]]
    if edges.size < 2:
        raise ValueError("cycle_figures: fewer than two settled sampling instants")
    counts = measure.cycle_counts(t, vd, edges)
    charge = measure.cycle_charge(t, data[probes["ipump"]], edges)
    vtune = measure.cycle_charge(t, data[probes["vtune"]], edges) / np.diff(edges)
    timing = samples["timing_err_ps"][k:k + edges.size - 1]
    held = samples["held_err_ps"][k:k + edges.size - 1]
    power = measure.supply_power(t, data[probes["vdd"]], data[probes["idd"]], edges[0], edges[-1])
    return {
        "t_ref": edges[:-1].copy(),
        "timing_err_ps": timing,
        "held_err_ps": held,
        "charge_fc": charge * 1e15,
        "vtune_v": vtune,
        "counts": counts,
        "slips": measure.slips(counts, n),
        "power_mw": power * 1e3,
    }


def save_cycles(path, figures, zero):
    cols = [figures["t_ref"], figures["timing_err_ps"] - zero, figures["held_err_ps"],
            figures["charge_fc"], figures["counts"], figures["vtune_v"]]
    np.savetxt(path, np.column_stack(cols), fmt="%.9e",
               header=f"t_ref_s err_ps held_err_ps charge_fc count vtune_v  (benches/lock.py; "
                      f"err_ps is the tank's crossing less the loop's balance point {zero:.3f} ps)")


#---- lock-full: the whole IP settling on its own --------------------------------
def run_full(corner, band, v_lock, delay, t_first, run_dir):
    per = 1.0 / ipdeck.F_REF
    t_stop = t_first + FULL_SETTLE + (LAST + 0.6) * per
    text = ip_deck(corner, band=band, vtune=v_lock, ref_delay=delay, pump=True,
                   t_stop=t_stop, save_name="full.txt")
    data, minutes = simulate(text, run_dir, "full")
    fig = cycle_figures(data)
    balance = measure.loop_zero(fig["timing_err_ps"], fig["charge_fc"])
    err = fig["timing_err_ps"] - balance
    save_cycles(run_dir / "full_cycles.txt", fig, balance)
    print(f"full_balance_ps = {balance:.3f}")
    print(f"full_err0_ps = {err[0]:.3f}")
    print(f"full_cycles = {fig['counts'].size}")
    print(f"full_minutes = {minutes:.1f}")
    print(f"err_ps = {measure.rms(err[-LAST:]):.3f}")
    print(f"slips = {fig['slips']}")
    print(f"power_mw = {fig['power_mw']:.3f}")
    return 0


#---- the two runs ------------------------------------------------------------------
def run1(corner, band, fit, v_lock, point, zero, run_dir, cycles):
    per = 1.0 / ipdeck.F_REF
    osdi = build_oscillator(run_dir)
    phase = run1_phase(point["t_ref0"], ERR0, zero)
    lines = oscillator(fit, point["tank_v"], phase)
    text = run1_deck(corner, lines=lines, vtune=v_lock, band=band, ref_delay=per / 4,
                     t_stop=point["t_ref0"] + (cycles + 0.6) * per, save_name="run1.txt", osdi=osdi)
    data, minutes = simulate(text, run_dir, "run1")
    return cycle_figures(data, RUN1_PROBES), minutes


def run2(corner, band, v_lock, point, zero, run_dir, cycles):
    per = 1.0 / ipdeck.F_REF
    f_target = ipdeck.N * ipdeck.F_REF
    delay = ref_delay_for(point, f_target, ERR0, zero)
    text = ip_deck(corner, band=band, vtune=v_lock, ref_delay=delay, pump=True,
                   t_stop=point["t_first"] + (cycles + 0.6) * per, save_name="run2.txt")
    data, minutes = simulate(text, run_dir, "run2")
    return cycle_figures(data), minutes


#---- the model's response to run 2's step -------------------------------------------
# A run started in lock begins at full amplitude, with the helper, hold and presets off,
# so the model's start, helper and hold are not fitted here: the helper stands as a pump
# that delivers no charge, the hold as one without droop or offset.
HELPER_OFF = {f"fll_{side}{k}_{unit}": (100.0 * k if unit == "ps" else 0.0)
              for side in ("up", "dn") for k in range(1, scenario.FLL_POINTS + 1) for unit in ("ps", "fc")}
HELPER_OFF.update({k: 0.0 for k in ("fll_cu1_per_v", "fll_cu2_per_v2", "fll_cd1_per_v", "fll_cd2_per_v2")})
START_OFF = {"start_amp_ns": 1.0, "start_df_mhz": 0.0, "hold_droop_mv": 0.0, "hold_offset_mv": 0.0}


def locked_model(blocks, fit, amp_v, vdd):
    """The model's parameters for a start in lock: the bench's block fits, and as its
    tank the quadratic in x that the whole IP's points give near the lock, which the
    same 2.5 ps step as run 2 measured."""
    tank = {f"vco_q{i}_per_ghz2": 0.0 for i in range(scenario.TANK_POLY + 1)}
    tank.update({"vco_q0_per_ghz2": fit["q0"], "vco_q1_per_ghz2": fit["q1"], "vco_q2_per_ghz2": fit["q2"],
                 "vco_qb1_per_ghz2": 0.0, "vco_qb2_per_ghz2": 0.0, "vco_qbx_per_ghz2": 0.0,
                 "vco_vmid_v": VMID, "vco_vhalf_v": VHALF, "vco_amp_v": amp_v})
    return {**blocks, **tank, **HELPER_OFF, **START_OFF, "vdd_v": vdd}


def loop_equations(params, kvco):
    """The loop's equations (model/loop.py) with the model's parameters and a slope."""
    m = scenario.model_parameters(params)
    return loop.params(fref_hz=ipdeck.F_REF, kvco_hz_per_v=kvco, as_v=m["det_k"],
                       tau_p_s=m["pulse_width"], gm_s=m["gm_s"], r_ohm=m["r"], c1_f=m["c1"],
                       c2_f=m["c2"], pulse_delay_s=m["pulse_delay"])


def run1_length(equations, err0=ERR0, last=LAST, settle_rms=SETTLE_RMS, most=RUN1_MAX):
    """Cycles of run 1: the fewest whose last `last` have an rms error of at most
    settle_rms ps in the loop's per-cycle equations after a step of err0."""
    _, err = loop.cycle_response(most, equations, err0)
    err = err * 1e12
    for n in range(last, most + 1):
        if measure.rms(err[n - last:n]) <= settle_rms:
            return n
    raise ValueError(f"run1_length: the loop's equations do not settle to {settle_rms} ps rms "
                     f"within {most} cycles")


def model_response(params, v_lock, band, err0_ps, cycles, run_dir):
    """The phase-domain loop started at the lock voltage with run 2's error: the error
    at each reference edge (ps)."""
    locked = {"band": band, "vtune_v": v_lock, "err0_ps": float(err0_ps)}
    out = scenario.run(params, {"f_ref_hz": ipdeck.F_REF, "t_stop_s": (cycles + 1.5) / ipdeck.F_REF,
                                "start_locked": locked}, Path(run_dir) / "model")
    err = np.asarray(out["err_ps"], dtype=float)
    if err.size < cycles:
        raise ValueError(f"the model gave {err.size} reference edges, need {cycles}")
    return {"t_edges": np.asarray(out["t_edges"][:cycles]), "err_ps": err[:cycles]}


#---- bench -----------------------------------------------------------------------
def main(argv=None):
    ap = argparse.ArgumentParser(description="lock bench")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "runs" / "lock")))
    ap.add_argument("--run1-cycles", type=int, help="run 1's cycles, instead of the loop's equations' count")
    ap.add_argument("--run2-cycles", type=int, default=RUN2_CYCLES)
    ap.add_argument("--full", action="store_true", help="whole IP settling on its own (lock-full)")
    ap.add_argument("--band", type=int, help="preset band code, instead of the corner's PRESET entry")
    a = ap.parse_args(argv)
    corner = a.corner
    run_dir = Path(a.dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    if not spicerun.cells_text(ipdeck.LEAVES).strip() or not spicerun.header_text(corner).strip():
        print("lock: empty header or netlist", file=sys.stderr)
        return 1
    if a.band is None and corner not in PRESET:
        print(f"lock: no preset band for corner {corner}", file=sys.stderr)
        return 1
    band = PRESET[corner] if a.band is None else a.band
    if not 0 <= band <= 31:
        print(f"lock: band {band} is not a code of 0-31", file=sys.stderr)
        return 1
    f_target = ipdeck.N * ipdeck.F_REF
    start = time.time()

    with ThreadPoolExecutor(WORKERS) as pool:
        # The oscillator with the IP's loads at both ends of the fit's span, then at the
        # point where the ends put the lock, beside the other blocks' fits at the ends'
        # mean amplitude. The quadratic through the three gives the lock. The ends stop
        # while the tank still settles, 0.1-0.3 MHz fast of the middle point's reading,
        # which moves the slope at the lock by under 0.5 %.
        ends = list(pool.map(lambda v: fit_point(corner, band, v, run_dir, ENDS_STOP), FIT_ENDS))
        v_est = line_estimate(ends, f_target)
        if not FIT_ENDS[0] < v_est < FIT_ENDS[1]:
            # The next band, as the calibration would take it; a set band bit lowers the
            # frequency, so a lock above the span wants the lower code.
            step = -1 if v_est > FIT_ENDS[1] else 1
            print(f"# lock: band {band} locks at {v_est:.3f} V, outside {FIT_ENDS[0]}-{FIT_ENDS[1]} V, "
                  f"so band {band + step} is taken")
            band += step
            ends = list(pool.map(lambda v: fit_point(corner, band, v, run_dir, ENDS_STOP), FIT_ENDS))
            v_est = line_estimate(ends, f_target)
        if not FIT_ENDS[0] < v_est < FIT_ENDS[1]:
            print(f"lock: band {band} runs at {ends[0]['f_hz'] / 1e9:.5f} and "
                  f"{ends[1]['f_hz'] / 1e9:.5f} GHz at {FIT_ENDS[0]} and {FIT_ENDS[1]} V, so its "
                  f"lock at {v_est:.3f} V lies outside them", file=sys.stderr)
            return 1
        amp = float(np.mean([p["tank_v"] for p in ends]))
        blocks_future = pool.submit(block_fits, corner, run_dir, amp, v_est)
        points = ends + [pool.submit(fit_point, corner, band, round(v_est, 3), run_dir).result()]
        blocks, block_minutes = blocks_future.result()
        fit = tuning_fit(points)
        v_lock, kvco = lock_point(fit, f_target)
        point = min(points, key=lambda p: abs(p["vtune"] - v_lock))
        zero = blocks["chain_skew_ps"] * 1e-12
        params = locked_model(blocks, fit, point["tank_v"], ipdeck.corner_vdd(corner))
        cycles1 = a.run1_cycles or run1_length(loop_equations(params, kvco))
        print(f"band = {band}")
        for p in points:
            print(f"fit_f_ghz_{p['vtune']:.3f}".replace(".", "p") + f" = {p['f_hz'] / 1e9:.5f}")
        print(f"vtune_lock_v = {v_lock:.4f}")
        print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
        print(f"tank_v = {point['tank_v']:.4f}")
        print(f"fit_zero_ps = {zero * 1e12:.3f}")
        print(f"fit_minutes = {(time.time() - start) / 60:.1f}")
        fit_core = sum(p["minutes"] for p in points) + block_minutes
        print(f"fit_core_minutes = {fit_core:.1f}")
        if a.full:
            delay = ref_delay_for(point, f_target, ERR0, zero)
            return run_full(corner, band, v_lock, delay, point["t_first"], run_dir)

        # settling run and transistor cycles, one worker each; the model shares their tank
        job1 = pool.submit(run1, corner, band, fit, v_lock, point, zero, run_dir, cycles1)
        job2 = pool.submit(run2, corner, band, v_lock, point, zero, run_dir, a.run2_cycles)
        fig1, minutes1 = job1.result()
        if fig1["counts"].size < LAST:
            print(f"lock: run 1 has {fig1['counts'].size} cycles, fewer than {LAST}", file=sys.stderr)
            return 1
        balance1 = measure.loop_zero(fig1["timing_err_ps"], fig1["charge_fc"])
        fig2, minutes2 = job2.result()
        model = model_response(params, v_lock, band, fig2["timing_err_ps"][0] - balance1,
                               fig2["counts"].size, run_dir)

    # run 1: settling from preset codes on the behavioural oscillator, judged against
    # the point where its charge a cycle balances
    err1 = fig1["timing_err_ps"] - balance1
    save_cycles(run_dir / "run1_cycles.txt", fig1, balance1)
    print(f"run1_balance_ps = {balance1:.3f}")
    print(f"run1_err0_ps = {err1[0]:.3f}")
    print(f"run1_cycles = {fig1['counts'].size}")
    print(f"run1_minutes = {minutes1:.1f}")

    # run 2: whole IP started in lock. It does not reach its balance in its cycles, so
    # its error, the sign of its charge and the model's step are taken against run 1's
    # balance, which the same detector and pump set and run 2's own charges do not.
    err2 = fig2["timing_err_ps"] - balance1
    wrong, judged = measure.wrong_sign(err2, fig2["charge_fc"], SIGN_FLOOR)
    save_cycles(run_dir / "run2_cycles.txt", fig2, balance1)
    np.savetxt(run_dir / "model_cycles.txt", np.column_stack([model["t_edges"], model["err_ps"]]),
               fmt="%.9e", header="t_edge_s err_ps  (benches/lock.py; model/scenario.py, run 2's step)")
    print(f"run2_err0_ps = {err2[0]:.3f}")
    print(f"run2_cycles = {fig2['counts'].size}")
    print(f"run2_sign_cycles = {judged}")
    print(f"run2_minutes = {minutes2:.1f}")
    print(f"core_minutes = {fit_core + minutes1 + minutes2:.1f}")
    print(f"minutes = {(time.time() - start) / 60:.1f}")

    # judged figures: the error from run 1, slips from each run, the rest from run 2
    print(f"err_ps = {measure.rms(err1[-LAST:]):.3f}")
    print(f"slips = {fig1['slips']}")
    print(f"slips = {fig2['slips']}")
    print(f"wrong_sign = {wrong}")
    print(f"power_mw = {fig2['power_mw']:.3f}")
    print(f"agree_pct = {measure.agreement(model['err_ps'], err2, err2[0]):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
