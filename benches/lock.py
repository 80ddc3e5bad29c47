"""The `lock` bench: the whole transistor IP closing its sub-sampling loop.

A command bench of signoff (also run by hand: `python3 benches/lock.py --corner tt`).
It reads the corner's header ($SIGNOFF_HEADER) and the leaf cells ($SIGNOFF_NETLIST),
adds the levels above them (ip/vco.sp, ip/div64.sp, ip/sumloc.sp) and the kit's
standard cells, and runs three ngspice transients of the whole IP in $SIGNOFF_DIR, each
from the preset band code and a vtune preset on the filter's capacitors, the reference
through 50 Ohm with 100 ps edges, the eight lane buffers loaded by 30 fF a side plus wire:

  1. `tune1`, `tune2`: both pumps off; the VCO's frequency at a first vtune guess and at
     the vtune that the nominal slope predicts (each read back as it stood), and from the
     two points the lock voltage, where the VCO runs at 32 x f_ref.
  2. From tune2's sampling instants: the reference delay that puts the detector phase
     error at +20 ps (VCO late) at the first instant after the oscillator has started.
  3. `lock`: the same start at the lock voltage with that reference delay, the SSPD pump
     on from the operating point and the FLL's pump off throughout (the state the
     logic's handoff leaves); the run goes on until the loop has settled and then 20
     more reference cycles.

It prints err_ps (rms detector phase error over the last 20 reference cycles),
slips (of those 20 cycles, how many had a VCO cycle count other than 32), power_mw
(supply power of the whole IP over the same window), and, for the record, err0_ps,
skew_ps, f_vco_ghz, vtune_v and minutes.  Any failed simulation exits non-zero.

At the slow and fast corners the closed-loop settle is not run yet (the two-run form of
the specification comes with the corners); there the command says so and exits 1.
"""
import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import measure  # noqa: E402
import spicerun  # noqa: E402

ROOT = HERE.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

LEAVES = ["bias", "coil", "vco_core", "refbuf", "sspd", "sspd_pump", "lpf", "div_cml",
          "div_tspc", "pfd", "dz_pump", "quad_div", "pre_buf", "clk_buf"]
LEVELS = ["vco", "div64", "sumloc"]

F_REF = 250e6           # reference frequency of the bench (Hz), mid-range
N = 32                  # sampling ratio
T_EDGE = 100e-12        # reference edges, 10-90 % (specification)
R_SRC = 50.0            # reference source impedance (Ohm)
C_LANE = 30e-15         # lane input load a side (specification)
C_LANE_WIRE = 20e-15    # lane buffer output wire a side, est. 150 um
ERR0 = 20e-12           # detector phase error at the start (VCO late)
T_ON = 8e-9             # the tuning runs' frequency window ends 2.5 reference cycles after
                        # this (the oscillator's amplitude has settled by ~6 ns)
T_STEP = 2.5e-12        # largest time step: 50 a VCO cycle (tools notes)
LAST = 20               # reference cycles judged at the end

# Preset band code and first vtune guess at each corner, from the oscillator bench
# (benches/vco_tune.sp at vtune 0.6 V, tt: band 10 8.065, band 12 7.999, band 14 7.935,
# band 16 7.874 GHz; the whole IP's loads pull it ~23 MHz lower): band 11 puts 32 x 250 MHz
# nearest mid-vtune.
PRESET = {"tt": {"band": 11, "vtune": 0.6}}

# Settle time of the closed loop after the handoff, from the loop's equations
# (model/loop.py) with the first-cut blocks' gains (detector 20.2 mV/ps, Gm*tau_p 108 fC/V,
# Kvco 77-150 MHz/V): the rms error of the 20 cycles that follow is 3.3-4 ps there, from
# a 20 ps start. The error is judged over the LAST reference cycles after it.
T_SETTLE = 120e-9
KVCO_NOM = 150e6        # VCO slope for the first step of the lock-voltage search (Hz/V)
SKEW_NOM = 0.59e-12     # the detector's zero against the tank's crossing at tt (s), from
                        # benches/sspd_tb.sp (delay at zero pump charge)

# Probe names inside the IP instance xip (see ip/sumloc.sp and the blocks).
PROBES = {
    "vp": "v(xip.pa)", "vn": "v(xip.na)",
    "ref": "v(xip.ref_s)",
    "hp": "v(xip.hp)", "hn": "v(xip.hn)",
    "sp": "v(xip.xsspd.fp)", "sn": "v(xip.xsspd.fn)",
    "vtune": "v(vtune_mon)",
    "vdd": "v(vdd)", "idd": "i(vsup)",
}
PROBES_ROLES = {k: v for k, v in PROBES.items() if k != "vtune"}
# internal nodes of the filter that hold vtune (preset by .ic)
FILTER_IC = ["xip.lf", "vtune_mon", "xip.xlpf.nr", "xip.xlpf.mid", "xip.xlpf.c1"]


def cells_text():
    """The leaf cells: signoff's netlist under signoff, else the ip/ files."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        return Path(path).read_text()
    return "\n".join((ROOT / "ip" / f"{b}.sp").read_text() for b in LEAVES)


def header_text(corner):
    path = os.environ.get("SIGNOFF_HEADER")
    if path:
        return Path(path).read_text()
    return spicerun.header(corner)


def band_levels(code):
    return {f"b{i}": (code >> i) & 1 for i in range(5)}


def preamble(title, corner):
    """A whole-IP deck's start: title, the corner's header, the leaf cells, the kit's
    standard cells and the levels above the leaves."""
    lines = [title, header_text(corner), cells_text(), f".include {KIT_CELLS}"]
    return lines + [f".include {ROOT}/ip/{b}.sp" for b in LEVELS]


def deck(corner, *, vtune, band, ref_delay, pump_on, t_stop, save_name):
    """One transient of the whole IP with the bench around it."""
    lines = preamble(f"* sumloc lock bench ({corner})", corner)
    per = 1.0 / F_REF
    lv = band_levels(band)
    lanes = " ".join(f"l{k}{p}_{s}" for k in range(4) for p in "iq" for s in "pn")
    lines += [
        "* supply of the whole IP, and the bench's own supply for its stimuli",
        "vsup vdd 0 {vdd}",
        "vstim vst 0 {vdd}",
        "* reference: a 0/vdd square through 50 Ohm with 100 ps edges",
        f"vref refsrc 0 pulse(0 {{vdd}} {ref_delay:.6e} {T_EDGE / 0.8:.4e} {T_EDGE / 0.8:.4e} "
        f"{per / 2 - T_EDGE / 0.8:.6e} {per:.6e})",
        f"rref refsrc ref_in {R_SRC}",
        "cpad ref_in 0 100f  ; pad and input wire",
        "* control levels that the logic will drive (standing in for rtl/ here)",
    ]
    for k, v in lv.items():
        lines.append(f"v{k} {k} 0 {'{vdd}' if v else 0}")
    on = "{vdd}"
    lines += [
        f"ven_ref en_ref 0 {on}", f"ven_vco en_vco 0 {on}", f"ven_sspd en_sspd 0 {on}",
        f"ven_fll en_fll 0 0", f"ven_div en_div 0 {on}", f"ven_lpf en_lpf 0 {on}",
        f"ven_clk en_clk 0 {on}", "vhold hold 0 0", "vpre0 preset0 0 0", "vpre1 preset1 0 0",
        "* the divider is held in reset for the first nanosecond (its TSPC nodes are dynamic)",
        "vrst rst_div 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)",
    ]
    # the SSPD pump is on from the operating point (its bias settled), or off throughout
    lines.append(f"ven_pump en_pump 0 {on if pump_on else 0}")
    lines += [
        f"xip ref_in b0 b1 b2 b3 b4 en_ref en_vco en_sspd en_pump en_fll en_div en_lpf en_clk",
        f"+ hold preset0 preset1 rst_div clk_ctrl d64 win_lo win_hi vtune_mon {lanes} vdd 0 sumloc",
        "* the logic's inputs: a flip-flop's clock pin each (est.)",
        "cclk clk_ctrl 0 3f", "cd64 d64 0 3f", "cwl win_lo 0 2f", "cwh win_hi 0 2f",
        "* lane inputs: 30 fF a side plus the buffer's output wire",
    ]
    for k in range(4):
        for p in "iq":
            for s in "pn":
                lines.append(f"cl{k}{p}{s} l{k}{p}_{s} 0 {(C_LANE + C_LANE_WIRE):.3e}")
    ic = " ".join(f"v({n})={vtune:.4f}" for n in FILTER_IC)
    start = vco_start(band, spicerun.corners()[corner]["vdd"])
    ic += " " + " ".join(f"v({n})={v}" for n, v in start["ic"].items())
    lines += [
        f".ic {ic}",
        "* start of both cores: the amplitude loops' integrators preset near their steady",
        "* value and a 25 ps differential kick into each tank (vco bench's start)",
        f"ika xip.na xip.pa pulse(0 {start['kick']} 10p 5p 5p 20p 1)",
        f"ikb xip.nb xip.pb pulse(0 {start['kick']} 10p 5p 5p 20p 1)",
    ]
    save = " ".join(PROBES.values())
    lines += [
        f".tran {T_STEP:.3e} {t_stop:.6e} 0 {T_STEP:.3e}",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "run",
        "rusage totiter trantime",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {save_name} {save}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def vco_start(band, vdd):
    """The oscillator's start: both amplitude-loop integrators preset near their steady
    value (the vco bench's formula, benches/vco_tune.sp) and a 25 ps differential current
    kick into each tank. The kick is the one the vco bench used when this bench was set up
    (4.6 mA at 1.2 V); the vco bench now uses 3.7 mA, which overshoots less in the first
    nanosecond."""
    c0 = 0.756 + 0.0028 * band + 1.2 * (1.2 - vdd)
    kick = 4.6e-3 + 20e-3 * (vdd - 1.2)
    return {"ic": {"xip.xvco.xa.c": round(c0, 4), "xip.xvco.xb.c": round(c0, 4)}, "kick": f"{kick:.4g}"}


def simulate(corner, run_dir, name, **kw):
    text = deck(corner, save_name=f"{name}.txt", **kw)
    t0 = time.time()
    spicerun.run(text, run_dir, name=name)
    data = measure.read_wrdata(Path(run_dir) / f"{name}.txt")
    return data, (time.time() - t0) / 60.0


def vdiff(data):
    return data["time"], data[PROBES["vp"]] - data[PROBES["vn"]]


def window_mean(data, name, t0, t1):
    t = data["time"]
    sel = (t >= t0) & (t <= t1)
    if not np.any(sel):
        raise ValueError(f"no samples of {name} in [{t0:.4g}, {t1:.4g}]")
    return float(np.mean(data[name][sel]))


def first_settled(samples, share=0.8):
    """Index of the first sampling instant at which the sampler's input amplitude has
    reached `share` of its largest value in the record: the oscillator has started."""
    ok = np.flatnonzero(samples["amp"] >= share * float(np.max(samples["amp"])))
    if ok.size == 0:
        raise ValueError("the oscillator never reaches its amplitude in the record")
    return int(ok[0])


def main(argv=None):
    ap = argparse.ArgumentParser(description="the lock bench")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "runs" / "lock")))
    ap.add_argument("--settle-ns", type=float, default=T_SETTLE * 1e9,
                    help="closed-loop time after the handoff before the judged cycles")
    a = ap.parse_args(argv)
    corner = a.corner
    run_dir = Path(a.dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    cells = cells_text()   # read under signoff, also at corners not run yet
    hdr = header_text(corner)
    if not cells.strip() or not hdr.strip():
        print("lock: empty header or netlist", file=sys.stderr)
        return 1
    if corner not in PRESET:
        print(f"lock: the closed-loop settle at corner {corner} is not run yet "
              f"(its preset band and the two-run form come with the corners)", file=sys.stderr)
        return 1
    start = time.time()
    p = PRESET[corner]
    per = 1.0 / F_REF
    f_target = N * F_REF
    win = (T_ON - 2e-9, T_ON + 2.5 * per)   # frequency window of the tuning runs
    pre = dict(band=p["band"], ref_delay=per / 4, pump_on=False, t_stop=T_ON + 3 * per)

    # 1. the free-running frequency at the first guess of vtune, then at the vtune that the
    #    nominal slope predicts; the lock voltage from the two points (vtune as it stood
    #    in each run's window, read back, not as it was preset)
    v1 = p["vtune"]
    d1, _ = simulate(corner, run_dir, "tune1", vtune=v1, **pre)
    f1 = measure.vco_frequency(*vdiff(d1), *win)
    v1 = window_mean(d1, PROBES["vtune"], *win)
    v2 = min(max(v1 + (f_target - f1) / KVCO_NOM, 0.25), 0.95)
    if abs(v2 - v1) < 0.03:
        v2 = v1 + (0.03 if v1 < 0.6 else -0.03)
    d2, _ = simulate(corner, run_dir, "tune2", vtune=v2, **pre)
    f2 = measure.vco_frequency(*vdiff(d2), *win)
    v2 = window_mean(d2, PROBES["vtune"], *win)
    kvco = (f2 - f1) / (v2 - v1)
    print(f"f_tune1_ghz = {f1 / 1e9:.5f}")
    print(f"vtune1_v = {v1:.4f}")
    print(f"f_tune2_ghz = {f2 / 1e9:.5f}")
    print(f"vtune2_v = {v2:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    if kvco <= 0:
        print(f"lock: the VCO's slope is not positive ({kvco / 1e6:.1f} MHz/V)", file=sys.stderr)
        return 1
    v_lock = v2 + (f_target - f2) / kvco
    print(f"vtune_lock_v = {v_lock:.4f}")
    if not 0.25 <= v_lock <= 0.95:
        print(f"lock: the lock voltage {v_lock:.3f} V is outside the window of band {p['band']}",
              file=sys.stderr)
        return 1

    # 2. the reference delay that gives the detector phase error ERR0 at the first sampling
    #    instant after the oscillator has started: from the second run's timing error
    #    there, moved by the phase that the small frequency change to the lock voltage adds
    #    by then, and by the sampler's own skew (its zero against the tank's crossing)
    s2 = measure.sample_errors(d2, PROBES_ROLES)
    k = first_settled(s2)
    t_first = s2["t_ref"][k]
    tau = s2["timing_err_ps"][k] * 1e-12 - (f_target - f2) / f_target * t_first
    ref_delay = (per / 4 + tau - (ERR0 + SKEW_NOM)) % per

    # 3. the closed loop: the same start with the SSPD pump on from the operating point
    #    (FLL pump off), run to settle, then LAST cycles judged
    t_stop = t_first + a.settle_ns * 1e-9 + (LAST + 1.5) * per
    d3, minutes = simulate(corner, run_dir, "lock", vtune=v_lock, band=p["band"], ref_delay=ref_delay,
                           pump_on=True, t_stop=t_stop)
    s3 = measure.sample_errors(d3, PROBES_ROLES)
    fig = measure.lock_figures(d3, PROBES_ROLES, n=N, last=LAST)
    k = first_settled(s3)
    # the start's error in the timing form, less the detector's own zero (the mean of timing
    # less held form over the judged cycles, where both are small and agree in scale)
    zero = float(np.mean(fig["timing_err_ps"] - fig["held_err_ps"]))
    print(f"t_first_ns = {s3['t_ref'][k] * 1e9:.3f}")
    print(f"err0_ps = {s3['timing_err_ps'][k] - zero:.3f}")
    print(f"detector_zero_ps = {zero:.3f}")
    print(f"skew_ps = {fig['skew_ps']:.3f}")
    print(f"f_vco_ghz = {fig['f_vco_ghz']:.5f}")
    print(f"vtune_end_v = {float(d3[PROBES['vtune']][-1]):.4f}")
    np.savetxt(run_dir / "lock_cycles.txt",
               np.column_stack([s3["t_ref"], s3["held_err_ps"], s3["timing_err_ps"]]),
               header="t_ref_s held_err_ps timing_err_ps  (written by benches/lock.py)")
    print(f"lock_run_minutes = {minutes:.1f}")
    print(f"minutes = {(time.time() - start) / 60:.1f}")
    print(f"err_ps = {fig['err_ps']:.3f}")
    print(f"slips = {fig['slips']:d}")
    print(f"power_mw = {fig['power_mw']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
