#-------------------------------------------------------------------------------
# noise.py   impulse sensitivity, device noise and the jitter estimate
#-------------------------------------------------------------------------------
import argparse
import importlib.util
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "model"))

import fits      # noqa: E402
import ipdeck    # noqa: E402
import lock      # noqa: E402
import loop      # noqa: E402
import measure   # noqa: E402
import spicerun  # noqa: E402
import vco       # noqa: E402

# model/noise.py shares this file's name, so it is loaded by path
_spec = importlib.util.spec_from_file_location("noise_model", ROOT / "model" / "noise.py")
model = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model)

LEAVES = ["bias", "coil", "vco_core", "refbuf", "sspd", "sspd_pump", "lpf", "div_cml", "quad_div"]
N = ipdeck.N
F_REF = ipdeck.F_REF

#---- kicked transient ------------------------------------------------------------
T_STEP      = 0.625e-12  # 200 steps a cycle at 8 GHz
T_SETTLE    = 1.0e-9     # start to the first kick, integrators preset
KICKS       = 20
SPACING     = 2.5        # cycles between kicks, plus 1/KICKS of a cycle
KICK_Q      = 2e-15      # C, about 10 mV on a 0.2 pF tank
KICK_W      = 2.5e-12    # triangle base
GUARD       = 0.5        # cycles after a kick left out of the fit
T_GUESS     = 1 / 8e9    # aims the kicks; the phases are read from the run
DV_KVCO     = 0.06       # V, vtune's move for the second frequency
T_MOVE      = 0.1e-9
T_KVCO      = 0.5e-9     # settle after the move
T_READ      = 0.375e-9   # frequency window of the second point
H_SSPD      = 10e-12     # detector fit's step: its gain 1.5 % below the fit's 4 ps at tt, in 60 % of the time
F_TOL       = 100e6      # the tank must run within this of N f_ref
HARMONICS   = 4          # Fourier terms of the ISF fit

# The kicks run DV_KVCO/2 below the lock bench's lock points (band 13, 9, 19 at tt, ss,
# ff: 0.550, 0.598 and 0.655 V), so that the tank runs within a few MHz of 8 GHz and the
# chord that gives Kvco is centred on the lock.
VTUNE = {"tt": 0.52, "ss": 0.57, "ff": 0.62}

#---- bias points and device noise ----------------------------------------------------
BIAS_POINTS = 8          # phases of one cycle at which .noise runs
L_FORCE     = 1.0        # H, holds a node at its transient value in dc, open at f0
L_HOLD      = 1e6        # H, holds vtune in the loop deck, open above 1 kHz
F_NOISE     = (10e3, 100e6, 10)    # the loop deck's .noise, points a decade
F_SAMPLE    = (1e5, 1e12, 5)       # track-mode noise integrated onto the hold caps

#---- source classes -------------------------------------------------------------------
CORE_CLASSES = [
    ("cross_pair", r"^xm[12]$"),
    ("varactor",  r"^(xmv\d|xcv\d|xrv\d|xmls|xrl\d)$"),
    ("bank",      r"^(xcp\d|xcn\d|xms\d|xrx\d|xry\d|xmi\d|xmj\d|xcf)$"),
    ("amplitude_loop", r"^(xrt|xct|xcc\d|xrb\d|xmr\d|xci|xmd|xmn1|xmen|xmpd|xmp2|xcpg|xmpl\d|xmsl\d|xmei|xmep|xmoff)$"),
]
OSC_ORDER = ["cross_pair", "amplitude_loop", "bias", "varactor", "bank", "coil", "coupling", "loads"]
LOOP_ORDER = ["reference", "sampler", "pump", "filter", "loop_bias"]


#---- raw files --------------------------------------------------------------------------
def read_raw(path):
    """Vectors of an ngspice raw file (binary or ascii, real, one plot) in file order, as
    (names, array of points by vectors). A missing, empty or cut file raises."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as exc:
        raise ValueError(f"{path}: cannot be read ({exc.strerror or exc})") from exc
    for marker, binary in ((b"Binary:\n", True), (b"Values:\n", False)):
        k = blob.find(marker)
        if k >= 0:
            break
    else:
        raise ValueError(f"{path}: no Binary: or Values: section")
    head = blob[:k].decode(errors="replace").splitlines()
    fields = {}
    names = []
    in_vars = False
    for line in head:
        if line.startswith("Variables:"):
            in_vars = True
            continue
        if in_vars:
            parts = line.split("\t")
            if len(parts) >= 3 and parts[1].strip().isdigit():
                names.append(parts[2].strip())
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        nvar, npts = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError) as exc:
        raise ValueError(f"{path}: header without its counts") from exc
    if "complex" in fields.get("Flags", ""):
        raise ValueError(f"{path}: complex data")
    if len(names) != nvar or nvar == 0 or npts == 0:
        raise ValueError(f"{path}: {len(names)} names for {nvar} variables, {npts} points")
    body = blob[k + len(marker):]
    if binary:
        if len(body) < 8 * nvar * npts:
            raise ValueError(f"{path}: {len(body)} bytes of data, need {8 * nvar * npts}")
        data = np.frombuffer(body[:8 * nvar * npts], dtype="<f8").reshape(npts, nvar)
    else:
        words = body.split()
        if len(words) < npts * (nvar + 1):
            raise ValueError(f"{path}: cut short")
        try:
            rows = np.array([float(w) for w in words[:npts * (nvar + 1)]]).reshape(npts, nvar + 1)
        except ValueError as exc:
            raise ValueError(f"{path}: {exc}") from exc
        data = rows[:, 1:]
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    return names, np.array(data)


#---- phase steps ------------------------------------------------------------------------
def crossing_phase(t, vd):
    """Zero crossings of vd from its first rising one and the phase there (rad): pi a
    crossing. Crossings must alternate."""
    t, vd = measure._series(t, vd, "vd")
    rise = measure.crossings(t, vd, 0.0, "rise")
    fall = measure.crossings(t, vd, 0.0, "fall")
    if rise.size < 4:
        raise ValueError(f"crossing_phase: {rise.size} rising crossings")
    fall = fall[fall > rise[0]]
    c = np.sort(np.concatenate([rise, fall]))
    kind = np.isin(c, rise)
    if np.any(kind[1:] == kind[:-1]):
        raise ValueError("crossing_phase: rising and falling crossings do not alternate")
    return c, np.pi * np.arange(c.size)


def phase_steps(t, vd, kicks, period, guard=GUARD):
    """Phase step (rad, an advance > 0) and phase (rad after the rising zero crossing)
    of each kick at times kicks: on either side of a kick, the crossings between the
    neighbouring kicks less a guard after each, fitted by a line and curvature common
    to both sides plus a step."""
    c, theta = crossing_phase(t, vd)
    kicks = measure._vector(kicks, "kicks")
    if np.any(np.diff(kicks) <= 0):
        raise ValueError("phase_steps: kick times must increase")
    if kicks.size < 2:
        raise ValueError("phase_steps: need two or more kicks")
    gap = np.diff(kicks)
    edges = np.concatenate(([kicks[0] - gap[0]], kicks, [kicks[-1] + gap[-1]]))
    steps, phases = [], []
    for k, tk in enumerate(kicks):
        lo, hi = edges[k], edges[k + 2]
        # the first kick has no kick before it: its window is as long as the next one's
        before = (c > lo + (guard * period if k else 0.0)) & (c < tk)
        after = (c > tk + guard * period) & (c < hi)
        if np.count_nonzero(before) < 3 or np.count_nonzero(after) < 3:
            raise ValueError(f"phase_steps: too few crossings around the kick at {tk:.6g} s")
        sel = before | after
        x = (c[sel] - tk) / period
        a = np.column_stack([np.ones_like(x), x, x * x, (c[sel] > tk).astype(float)])
        coef, *_ = np.linalg.lstsq(a, theta[sel], rcond=None)
        steps.append(coef[3])
        phases.append(coef[0] % (2 * np.pi))
    return np.array(steps), np.array(phases)


def kick_times(t0=T_SETTLE, kicks=KICKS, spacing=SPACING, period=T_GUESS):
    """Kick centres: spacing cycles apart plus a share of a cycle, to spread the phases."""
    return np.array([t0 + k * (spacing + 1.0 / kicks) * period for k in range(kicks)])


def kick_pwl(times, q=KICK_Q, width=KICK_W):
    """A current PWL of triangles of charge q centred on times."""
    peak = 2 * q / width
    pts = ["0 0"]
    for tk in times:
        pts += [f"{tk - width / 2:.6e} 0", f"{tk:.6e} {peak:.6e}", f"{tk + width / 2:.6e} 0"]
    return " ".join(pts)


def line_frequency(t, vd, t0, t1):
    """Frequency (Hz) of a line through the phase of every crossing in [t0, t1]."""
    c, theta = crossing_phase(t, vd)
    sel = (c >= t0) & (c <= t1)
    if np.count_nonzero(sel) < 4:
        raise ValueError(f"line_frequency: {np.count_nonzero(sel)} crossings in [{t0:.6g}, {t1:.6g}]")
    return float(np.polyfit(c[sel], theta[sel], 1)[0] / (2 * np.pi))


#---- oscillator decks --------------------------------------------------------------------
def oscillator_lines(corner, band, dual, legs=None):
    """The dual-core oscillator with its loads as in the vco bench (detector buffer and
    divider on core A, quadrature divider on core B), or core A alone with its loads.
    The legs are ideal sources as in the vco bench, legs = (ileg, iflat) in A with iflat
    into the cores and the detector and ileg into the dividers, or the bias block itself."""
    lines = ["vsup vdd 0 {vdd}", "von on 0 {vdd}", "voff off 0 0", "vref ref_s 0 0"]
    for i in range(5):
        lines.append(f"vb{i} b{i} 0 " + ("{vdd}" if (band >> i) & 1 else "0"))
    if legs is None:
        lines += ["xbias on on off off on off on ib_vcoa ib_vcob ib_sspd ib_pump ib_fll ib_div ib_lpf ib_quad",
                  "+ ib_prei ib_preq ib_c0i ib_c0q ib_c1i ib_c1q ib_c2i ib_c2q ib_c3i ib_c3q vdd 0 bias"]
    else:
        ileg, iflat = legs
        flat = ["ib_vcoa", "ib_sspd"] + (["ib_vcob"] if dual else [])
        beta = ["ib_div"] + (["ib_quad"] if dual else [])
        lines += [f"i{leg} vdd {leg} {iflat:.5e}" for leg in flat]
        lines += [f"i{leg} vdd {leg} {ileg:.5e}" for leg in beta]
    if dual:
        lines += ["xvco pa na pb nb vtune b0 b1 b2 b3 b4 on ib_vcoa ib_vcob vdd 0 vco",
                  "xqb pb nb qip qin qqp qqn on ib_quad vdd 0 quad_div"]
        lines += [f"c{node} {node} 0 {vco.C_QUAD_OUT:.3e}" for node in ("qip", "qin", "qqp", "qqn")]
    else:
        # core A with the wire and load dummy of vco.sp, no coupling and no core B
        lines += ["xla pa na vdd 0 coil",
                  "xa pa na vtune b0 b1 b2 b3 b4 on ib_vcoa vdd 0 vco_core",
                  "cwpa pa 0 10f", "cwna na 0 10f"] + core_a_dummy()
    lines += ["xsa pa na ref_s hpa hna pla on ib_sspd vdd 0 sspd",
              "xda pa na opa ona cka on ib_div vdd 0 div_cml",
              f"cka cka 0 {vco.C_TSPC:.3e}"]
    return lines


def core_a_dummy(text=None):
    """Core A's load dummy as vco.sp draws it, at the top level of a core-alone deck."""
    text = (ROOT / "ip" / "vco.sp").read_text() if text is None else text
    nodes = {"vss": "0", "ib_a": "ib_vcoa"}
    out = []
    for line in text.splitlines():
        if re.match(r"^XD\w*A\s", line):
            words = line.split(";")[0].split()
            out.append(" ".join(nodes.get(w, w) for w in words))
    if not out:
        raise ValueError("vco.sp: no load dummy on core A")
    return out


def integrators(dual):
    return ["xvco.xa.c", "xvco.xb.c"] if dual else ["xa.c"]


def preamble(title, corner, dual):
    return [title, spicerun.header_text(corner), spicerun.cells_text(LEAVES)] + \
        ([f".include {ROOT}/ip/vco.sp"] if dual else [])


def kicked_deck(corner, band, vt, dual, kicks, legs, run_dir):
    """The kicked transient: the start, KICKS charge kicks into core A, then vtune moved
    up by DV_KVCO (dual only). All node voltages are written just before the first kick."""
    osc = ipdeck.vco_start(band, corner)
    c0 = osc["ic"]["xip.xvco.xa.c"]
    t_end = kicks[-1] + SPACING * T_GUESS
    if dual:
        move = t_end + 0.05e-9
        t_stop = move + T_MOVE + T_KVCO + T_READ
        tune = f"vtune vtune 0 pwl(0 {vt:.4f} {move:.4e} {vt:.4f} {move + T_MOVE:.4e} {vt + DV_KVCO:.4f})"
    else:
        t_stop = t_end
        tune = f"vtune vtune 0 {vt:.4f}"
    lines = preamble(f"* sumloc noise bench: kicked {'pair' if dual else 'core'} ({corner})", corner, dual)
    lines += oscillator_lines(corner, band, dual, legs) + [tune]
    lines += [f"ika na pa pulse(0 {osc['kick']} 10p 5p 5p 20p 1)",
              f"iisf na pa pwl({kick_pwl(kicks)})"]
    # the dividers' latches preset as in the vco bench, since from a symmetric start
    # they take nanoseconds to divide and load the tank differently until they do
    ic = {n: c0 for n in integrators(dual)}
    ic.update({"opa": 0.8, "ona": "{vdd}"})
    if dual:
        lines.append(f"ikb nb pb pulse(0 {osc['kick']} 10p 5p 5p 20p 1)")
        ic.update({"xqb.mi_p": "{vdd}", "xqb.mi_n": 0.9})
    lines += [".ic " + " ".join(f"v({n})={v}" for n, v in ic.items()),
              f".tran {T_STEP:.4e} {t_stop:.6e} 0 {T_STEP:.4e}",
              ".options method=trap",
              ".control", "set num_threads=1",
              f"stop when time > {kicks[0] - 4 * KICK_W:.6e}",
              "run",
              f"write {run_dir}/bias.raw",
              "delete all",
              "resume",
              "rusage totiter trantime",
              "let vd = v(pa) - v(na)",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {run_dir}/kicked.txt vd",
              ".endc", ".end", ""]
    return "\n".join(lines), t_stop


def bias_points(names, data, count=BIAS_POINTS):
    """Node voltages at count phases of the last whole cycle in the record, from its
    rising zero crossing: {node: values}, and the phases (rad)."""
    col = {n: k for k, n in enumerate(names)}
    if not {"time", "v(pa)", "v(na)"} <= col.keys():
        raise ValueError("bias_points: the record lacks time, v(pa) or v(na)")
    t = data[:, col["time"]]
    vd = data[:, col["v(pa)"]] - data[:, col["v(na)"]]
    rise = measure.crossings(t, vd, 0.0, "rise")
    if rise.size < 2:
        raise ValueError("bias_points: no whole cycle in the record")
    t0, t1 = rise[-2], rise[-1]
    phases = 2 * np.pi * np.arange(count) / count
    at = t0 + (t1 - t0) * phases / (2 * np.pi)
    nodes = {}
    for n, k in col.items():
        if n.startswith("v(") and "#" not in n:
            nodes[n[2:-1]] = np.interp(at, t, data[:, k])
    return nodes, phases


FIXED_NODES = {"0", "vdd", "on", "off", "ref_s", "vtune", "b0", "b1", "b2", "b3", "b4"}


def noise_deck(corner, band, vt, dual, nodes, f0, run_dir):
    """The oscillator frozen at each bias point: every node held at its transient value
    through L_FORCE in dc, then .noise of the tank's differential voltage at f0 against
    a test current into the tank."""
    # The coil's inner nodes stay free: a coil held at both ends would close a loop of
    # inductors and sources in dc. Its series R then carries the dc that holds the
    # tank's ends, which moves no noise of a linear resistor.
    free = sorted(n for n in nodes if n not in FIXED_NODES and not re.search(r"(^|\.)xl[ab]\.", n))
    lines = preamble(f"* sumloc noise bench: bias points of the {'pair' if dual else 'core'} ({corner})",
                     corner, dual)
    lines += oscillator_lines(corner, band, dual) + [f"vtune vtune 0 {vt:.4f}", "itest na pa dc 0 ac 1"]
    for k, n in enumerate(free):
        lines += [f"lf{k} {n} ff{k} {L_FORCE:g}", f"vf{k} ff{k} 0 dc {nodes[n][0]:.6f}"]
    lines += [".control", "set num_threads=1"]
    for j in range(len(next(iter(nodes.values())))):
        if j:
            lines += [f"alter vf{k} dc = {nodes[n][j]:.6f}" for k, n in enumerate(free)]
        lines += [f"noise v(pa,na) itest lin 1 {f0:.6e} {f0:.6e} 1",
                  f"write {run_dir}/point{j}.raw"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


#---- device noise by source -------------------------------------------------------------
FLICKER = re.compile(r"flicker|1overf|1/f")


def noise_layout(names, prefix):
    """Devices of a noise plot whose output vectors are prefix + device (total) and
    prefix + device + '_' + part: {device: (total column, [flicker columns])}, and the
    column of the plot's own total (the bare prefix, or prefix + 'spectrum')."""
    bare = [re.sub(r"^[vi]\((.*)\)$", r"\1", n) for n in names]
    index = {b: k for k, b in enumerate(bare)}
    total = index.get(prefix.rstrip("_"), index.get(prefix + "spectrum"))
    mine = {b: k for k, b in enumerate(bare) if b.startswith(prefix) and k != total}
    if total is None:
        raise ValueError(f"noise_layout: no total {prefix.rstrip('_')!r} in the plot")
    out = {}
    parts = []
    for b, k in mine.items():
        cuts = [m.start() for m in re.finditer("_", b) if m.start() > len(prefix)]
        owner = next((b[:c] for c in cuts if b[:c] in mine), None)
        if owner is None:
            out.setdefault(b[len(prefix):], (k, []))
        else:
            parts.append((owner[len(prefix):], b, k))
    for dev, b, k in parts:
        if FLICKER.search(b[len(prefix) + len(dev):]):
            out[dev][1].append(k)
    if not out:
        raise ValueError("noise_layout: no device in the plot")
    return out, total


def split_noise(layout, row, in_total):
    """Per-device squared densities at the output, total and flicker part:
    {device: (total, flicker)}; the layout from noise_layout. The devices must sum to
    the plot's own total."""
    devices, total = layout
    out_total = float(row[total])
    if not (out_total > 0 and in_total > 0):
        raise ValueError("split_noise: no noise at the output")
    out = {d: (float(row[k]) ** 2, sum(float(row[j]) ** 2 for j in fl)) for d, (k, fl) in devices.items()}
    check = sum(v[0] for v in out.values())
    if abs(check / out_total ** 2 - 1) > 0.02:
        raise ValueError(f"split_noise: the devices sum to {math.sqrt(check):.4g}, the total is {out_total:.4g}")
    return out, out_total / in_total


def device_path(name):
    """Instance path of a noise entry: 'n.xvco.xa.xm1.nsg13_lv_nmos' -> ['xvco', 'xa', 'xm1'],
    'r.xvco.xla.r1' -> ['xvco', 'xla', 'r1'], 'rl' -> ['rl']."""
    words = name.lower().split(".")
    if len(words) == 1:
        return words
    if words[-1].startswith(("nsg13", "nr")) and len(words) > 2:
        words = words[:-1]
    return words[1:]


def oscillator_class(name):
    path = device_path(name)
    if path[0] == "xbias":
        return "bias"
    if path[0] in ("xsa", "xda", "xqb"):
        return "loads"
    if path[0] == "xvco":
        path = path[1:]
    if not path:
        raise ValueError(f"oscillator_class: {name}")
    if path[0] in ("xrcp", "xrcn"):
        return "coupling"
    if path[0].startswith("xd"):
        return "loads"
    if path[0] in ("xla", "xlb"):
        return "coil"
    if path[0] in ("xa", "xb") and len(path) > 1:
        for cls, pattern in CORE_CLASSES:
            if re.match(pattern, path[1]):
                return cls
    raise ValueError(f"oscillator_class: no class for {name}")


def port_densities(folder, count, classify=oscillator_class):
    """For each class, the white and flicker current densities at the tank port (A^2/Hz)
    at each bias point, and |Z| at each."""
    white, flick, zs = {}, {}, []
    for j in range(count):
        names, data = read_raw(Path(folder) / f"point{j}.raw")
        if "inoise_spectrum" not in names:
            raise ValueError(f"point{j}.raw: no inoise_spectrum")
        devices, z = split_noise(noise_layout(names, "onoise_"), data[0], data[0, names.index("inoise_spectrum")])
        zs.append(z)
        for d, (total, fl) in devices.items():
            cls = classify(d)
            white.setdefault(cls, np.zeros(count))[j] += (total - fl) / z ** 2
            flick.setdefault(cls, np.zeros(count))[j] += fl / z ** 2
    return white, flick, np.array(zs)


#---- loop deck ------------------------------------------------------------------------------
def loop_deck(corner, vt, run_dir):
    """Detector, pump and filter at the lock point, the tank at its zero crossing (both
    inputs at vdd through bench resistors that make no noise): the track-mode noise on
    the hold caps integrated, the pump on, and the current at the pump node that gives
    vtune's noise; the filter's impedance with the pump idle."""
    lo, hi, per = F_NOISE
    slo, shi, sper = F_SAMPLE
    lines = [f"* sumloc noise bench: detector, pump and filter ({corner})", spicerun.header_text(corner),
             spicerun.cells_text(LEAVES), f".include {ROOT}/ip/vco.sp",
             "vsup vdd 0 {vdd}", "von on 0 {vdd}", "voff off 0 0", "vref ref_s 0 0", "vhold hold 0 0",
             "xbias on on on off off on off ib_vcoa ib_vcob ib_sspd ib_pump ib_fll ib_div ib_lpf ib_quad",
             "+ ib_prei ib_preq ib_c0i ib_c0q ib_c1i ib_c1q ib_c2i ib_c2q ib_c3i ib_c3q vdd 0 bias",
             "vtp tp 0 dc {vdd} ac 0", "vtn tn 0 dc {vdd}",
             "rtp tp vp 140 noisy=0", "rtn tn vn 140 noisy=0",
             "xs vp vn ref_s hp hn pls on ib_sspd vdd 0 sspd",
             "cpls pls 0 10f",
             "vpulse pulse 0 0",
             "xp hp hn pulse on 0 in ib_pump vdd 0 sspd_pump",
             "xl in vtune hold off off wlo whi on ib_lpf vdd 0 lpf",
             "cwl wlo 0 5f", "cwh whi 0 5f",
             "xv pa na pb nb vtune 0 0 0 0 0 off 0 0 vdd 0 vco",
             f"lhold vtune vh {L_HOLD:g}", f"vvh vh 0 dc {vt:.4f}",
             "itest 0 in dc 0 ac 1",
             ".control", "set num_threads=1",
             "ac lin 1 1k 1k",
             "let z1r = real(v(in))", "let z1i = imag(v(in))",
             'echo "z1k_re = $&z1r"', 'echo "z1k_im = $&z1i"',
             "ac lin 1 5meg 5meg",
             "let z5r = real(v(in))", "let z5i = imag(v(in))",
             'echo "z5m_re = $&z5r"', 'echo "z5m_im = $&z5i"',
             f"noise v(hp,hn) vtp dec {sper} {slo:g} {shi:g} 1",
             "setplot previous",
             f"write {run_dir}/held.raw",
             f"alter vpulse dc = {fits.corner_vdd(corner):.4f}",
             f"noise v(vtune) itest dec {per} {lo:g} {hi:g} 1",
             "setplot previous",
             f"write {run_dir}/pump.raw",
             ".endc", ".end", ""]
    return "\n".join(lines)


def loop_class(name):
    path = device_path(name)
    if path[0] == "xbias":
        return "loop_bias"
    if path[0] == "xs":
        return "sampler"
    if path[0] == "xp":
        return "pump"
    if path[0] in ("xl", "xv"):
        return "filter"
    raise ValueError(f"loop_class: no class for {name}")


def held_variance(names, data):
    """Variance (V^2) on the hold caps by class: each device's track-mode density
    integrated over the analysis (the sample takes all of it, aliased)."""
    if "frequency" not in names:
        raise ValueError("held_variance: no frequency")
    f = data[:, names.index("frequency")]
    devices, total = noise_layout(names, "onoise_")
    out = {}
    for d, (k, _) in devices.items():
        cls = loop_class(d)
        out[cls] = out.get(cls, 0.0) + model.integrate(f, data[:, k] ** 2)
    whole = model.integrate(f, data[:, total] ** 2)
    if not whole > 0 or abs(sum(out.values()) / whole - 1) > 0.02:
        raise ValueError("held_variance: the devices do not sum to the total")
    return out


def pump_densities(names, data, duty):
    """Current densities at the pump node (A^2/Hz) by class on the analysis' grid, the
    sampler's left out (it is counted as held noise). The pump's noise flows only during
    its pulse, a share duty of the cycle: white noise keeps duty of its density, slow
    (flicker) noise duty squared."""
    for need in ("frequency", "inoise_spectrum"):
        if need not in names:
            raise ValueError(f"pump_densities: no {need}")
    f = data[:, names.index("frequency")]
    layout = noise_layout(names, "onoise_")
    out = {}
    for j in range(f.size):
        devices, z = split_noise(layout, data[j], data[j, names.index("inoise_spectrum")])
        for d, (total, flicker) in devices.items():
            cls = loop_class(d)
            if cls == "sampler":
                continue
            if cls == "pump":
                total = duty * (total - flicker) + duty ** 2 * flicker
            out.setdefault(cls, np.zeros(f.size))[j] += total / z ** 2
    return f, out


#---- bench ------------------------------------------------------------------------------------
def kicked(corner, band, vt, dual, legs, run_dir):
    """The kicked run and its analysis: ISF samples, frequency, amplitude, bias points."""
    run_dir = Path(run_dir)
    spicerun.prepare(run_dir)
    kicks = kick_times()
    text, t_stop = kicked_deck(corner, band, vt, dual, kicks, legs, run_dir.resolve())
    spicerun.run(text, run_dir, name="kicked")
    w = measure.read_wrdata(run_dir / "kicked.txt")
    t, vd = w["time"], w["vd"]
    if t[-1] < t_stop - 2 * T_STEP:
        raise RuntimeError(f"{run_dir}/kicked: the run ends at {t[-1]:.6g} s, before {t_stop:.6g} s")
    f0 = fits.trap_frequency(line_frequency(t, vd, kicks[0] + GUARD * T_GUESS, kicks[-1] + SPACING * T_GUESS),
                             T_STEP)
    steps, phases = phase_steps(t, vd, kicks, 1 / f0)
    sel = (t > kicks[0]) & (t < kicks[-1])
    out = {"f0": f0, "amp": float(np.max(np.abs(vd[sel]))), "h": steps / KICK_Q, "phase": phases}
    if dual:
        t_move = kicks[-1] + SPACING * T_GUESS + 0.05e-9
        f2 = fits.trap_frequency(line_frequency(t, vd, t_move + T_MOVE + T_KVCO, t[-1]), T_STEP)
        f1 = fits.trap_frequency(line_frequency(t, vd, kicks[-1] + GUARD * T_GUESS, t_move), T_STEP)
        out["kvco"] = (f2 - f1) / DV_KVCO
    names, data = read_raw(run_dir / "bias.raw")
    out["nodes"], out["bias_phase"] = bias_points(names, data)
    spicerun.run(noise_deck(corner, band, vt, dual, out["nodes"], f0, run_dir.resolve()), run_dir, name="points")
    out["white"], out["flicker"], out["z"] = port_densities(run_dir, BIAS_POINTS)
    return out


def oscillator_noise(osc, f):
    """Open-loop phase density (rad^2/Hz) by class on the grid f, and the ISF fit."""
    coef, kept = model.isf_fit_robust(osc["phase"], osc["h"], HARMONICS)
    osc["dropped"] = int(np.count_nonzero(~kept))
    h = model.isf_eval(coef, osc["bias_phase"])
    out = {}
    for cls in osc["white"]:
        w = float(model.white_rate(h, osc["white"][cls]))
        fl = float(model.flicker_rate(h, osc["flicker"][cls])) * osc["f0"]
        out[cls] = 2 * model.oscillator_l(f, w, fl)
    return out, coef


def main(argv=None):
    ap = argparse.ArgumentParser(description="noise budget: impulse sensitivity, device noise, jitter (estimates)")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "runs" / "noise")))
    ap.add_argument("--plot", default=None, help="write the phase noise by source to this PNG")
    a = ap.parse_args(argv)
    corner = a.corner
    run_dir = Path(a.dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    if not spicerun.cells_text(LEAVES).strip() or not spicerun.header_text(corner).strip():
        print("noise: empty header or netlist", file=sys.stderr)
        return 1
    if corner not in lock.PRESET or corner not in VTUNE:
        print(f"noise: no band or vtune for corner {corner}", file=sys.stderr)
        return 1
    band, vt = lock.PRESET[corner], VTUNE[corner]
    start = time.time()

    # the pair on one worker; the core alone, the loop deck and the detector's fit on the other
    bias = fits.fit_bias(corner, run_dir / "fits")
    ileg, iflat = bias["bias_leg_ua"], bias["flat_leg_ua"]
    legs = (ileg * 1e-6, iflat * 1e-6)
    with ThreadPoolExecutor(2) as pool:
        pair_job = pool.submit(kicked, corner, band, vt, True, legs, run_dir / "pair")

        def rest():
            core = kicked(corner, band, vt, False, legs, run_dir / "core")
            figs, _ = spicerun.run(loop_deck(corner, vt, (run_dir / "loop").resolve()), run_dir / "loop", name="loop")
            pair = pair_job.result()
            sspd = fits.fit_sspd(corner, run_dir / "fits", pair["amp"], vt, ileg, iflat, h=H_SSPD)
            return core, figs, sspd

        rest_job = pool.submit(rest)
        pair = pair_job.result()
        core, figs, sspd = rest_job.result()

    # loop at this corner
    for k in ("z1k_re", "z1k_im", "z5m_re", "z5m_im"):
        if k not in figs:
            raise RuntimeError(f"noise: the loop deck printed no {k}")
    lpf = fits.filter_elements(complex(figs["z1k_re"], figs["z1k_im"]), complex(figs["z5m_re"], figs["z5m_im"]))
    det_k = -sspd["det_gain_mv_per_ps"] * 1e9 / (2 * math.pi * N * F_REF)
    tau_p = sspd["pulse_width_ps"] * 1e-12
    p = loop.params(kvco_hz_per_v=pair["kvco"], as_v=det_k, tau_p_s=tau_p,
                    gm_s=sspd["pump_gmtau_fc_per_v"] * 1e-15 / tau_p, r_ohm=lpf["lpf_r_ohm"],
                    c1_f=lpf["lpf_c1_pf"] * 1e-12, c2_f=lpf["lpf_c2_pf"] * 1e-12,
                    pulse_delay_s=sspd["pulse_delay_ps"] * 1e-12)
    if abs(pair["f0"] - N * F_REF) > F_TOL:
        print(f"noise: the pair runs at {pair['f0'] / 1e9:.4f} GHz at {vt} V in band {band}, not near "
              f"{N * F_REF / 1e9:.3f} GHz", file=sys.stderr)
        return 1
    fc = loop.crossover_hz(p)
    kpd = loop.kpd(p)
    duty = tau_p * F_REF

    # oscillator sources, open loop
    f = model.grid()
    osc_pair, coef_pair = oscillator_noise(pair, f)
    osc_core, coef_core = oscillator_noise(core, f)

    # in-band sources, in the oscillator's phase at the detector
    names, data = read_raw(run_dir / "loop" / "held.raw")
    held = held_variance(names, data)
    names, data = read_raw(run_dir / "loop" / "pump.raw")
    f_pump, pump = pump_densities(names, data, duty)
    inband = {"reference": np.full(f.size, model.reference_density(N))}
    for cls, var in held.items():
        inband[cls] = np.full(f.size, model.sampled_density(var, F_REF, det_k))
    for cls, s in pump.items():
        s = np.interp(np.log(f), np.log(f_pump), s)
        inband[cls] = inband.get(cls, 0) + model.current_density(s, kpd)

    rj, variances, total = model.locked_jitter(f, p, pair["f0"], osc_pair, inband)
    share = model.shares(variances)
    i1 = int(np.argmin(np.abs(f - 1e6)))
    pn_pair = float(model.dbc(sum(osc_pair.values())[i1] / 2))
    pn_core = float(model.dbc(sum(osc_core.values())[i1] / 2))

    print("# estimate: every figure of this bench is an estimate from the schematic (impulse")
    print("# sensitivity from charge kicks, device noise from .noise at frozen bias points, the")
    print(f"# loop's equations at this corner); reference floor assumed {model.REFERENCE_FLOOR_DBC:.0f} dBc/Hz at 250 MHz")
    print(f"band = {band}")
    print(f"vtune_v = {vt:.3f}")
    print(f"f_vco_ghz = {pair['f0'] / 1e9:.5f}")
    print(f"f_core_ghz = {core['f0'] / 1e9:.5f}")
    print(f"tank_v = {pair['amp']:.4f}")
    print(f"core_tank_v = {core['amp']:.4f}")
    print(f"kvco_mhz_per_v = {pair['kvco'] / 1e6:.1f}")
    print(f"det_mv_per_ps = {sspd['det_gain_mv_per_ps']:.3f}")
    print(f"pump_gmtau_fc_per_v = {sspd['pump_gmtau_fc_per_v']:.2f}")
    print(f"lpf_r_ohm = {lpf['lpf_r_ohm']:.1f}")
    print(f"lpf_c1_pf = {lpf['lpf_c1_pf']:.2f}")
    print(f"lpf_c2_pf = {lpf['lpf_c2_pf']:.3f}")
    print(f"fc_mhz = {fc / 1e6:.3f}")
    print(f"pm_deg = {loop.phase_margin_deg(p, fc):.2f}")
    print(f"isf_h_rms_rad_per_fc = {model.isf_rms(coef_pair) * 1e-15:.5f}")
    print(f"isf_h_dc_rad_per_fc = {model.isf_dc(coef_pair) * 1e-15:.5f}")
    print(f"core_isf_h_rms_rad_per_fc = {model.isf_rms(coef_core) * 1e-15:.5f}")
    print(f"core_isf_h_dc_rad_per_fc = {model.isf_dc(coef_core) * 1e-15:.5f}")
    print(f"isf_kicks = {KICKS}")
    print(f"isf_dropped = {pair['dropped']}")
    print(f"core_isf_dropped = {core['dropped']}")
    print(f"ref_floor_dbc = {model.REFERENCE_FLOOR_DBC:.1f}")
    print("# phase noise at 1 MHz from the 8 GHz carrier (the 4 GHz lanes are 6 dB lower)")
    for cls in OSC_ORDER:
        if cls in osc_pair:
            print(f"pn_src_{cls}_1mhz_dbc = {float(model.dbc(osc_pair[cls][i1] / 2)):.2f}")
    print(f"pn_osc_pair_1mhz_dbc = {pn_pair:.2f}")
    print(f"pn_osc_core_1mhz_dbc = {pn_core:.2f}")
    print(f"pn_locked_1mhz_dbc = {float(model.dbc(total[i1] / 2)):.2f}")
    for name in OSC_ORDER + LOOP_ORDER:
        if name in share:
            print(f"share_{name}_pct = {share[name]:.2f}")
    print(f"# dominant source: {model.dominant(share)}")
    print(f"minutes = {(time.time() - start) / 60:.2f}")
    print(f"cpu_minutes = {spicerun.cpu_minutes():.2f}")
    if a.plot:
        plot(a.plot, corner, f, osc_pair, inband, p, rj)
    print(f"dual_gain_db = {pn_core - pn_pair:.2f}")
    print(f"rj_ps = {rj * 1e12:.4f}")
    return 0


# doc/plots/phase_noise_tt.png is made by
#   python3 benches/noise.py --corner tt --dir runs/noise/tt --plot doc/plots/phase_noise_tt.png
def plot(path, corner, f, osc, inband, p, rj):
    """Phase noise by source at the output, closed loop."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    parts, total = model.budget(f, p, osc, inband)
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    # oscillator sources solid, the loop's dashed
    for style, names in (("-", OSC_ORDER), ("--", LOOP_ORDER)):
        for name in names:
            if name in parts and np.max(parts[name]) > 0:
                ax.semilogx(f, 10 * np.log10(np.maximum(parts[name] / 2, 1e-30)), style, lw=1, label=name)
    ax.semilogx(f, 10 * np.log10(total / 2), "k", lw=2, label="total")
    ax.set_ylim(-180, -80)
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L (dBc/Hz) at 8 GHz")
    ax.set_title(f"Phase noise by source, {corner}, locked, estimate (rj {rj * 1e12:.3f} ps)", fontsize=10)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(path)


if __name__ == "__main__":
    sys.exit(main())
