#-------------------------------------------------------------------------------
# vco.py   oscillator range, band overlap, stress and divider margin
#-------------------------------------------------------------------------------
import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import measure  # noqa: E402
import spicerun  # noqa: E402

ROOT = HERE.parent

#---- configuration -------------------------------------------------------------
LEAVES = ["bias", "coil", "vco_core", "lpf", "sspd", "div_cml", "div_tspc", "quad_div"]
BANDS = 32
T_STEP = 2.5e-12            # largest step, 50 a cycle at 8 GHz
T_FIRST = 6e-9              # from the preset and kick to the first band's window
T_HOP = 0.75e-9             # from a band step to its window
T_HOP_OFF = 0.6e-9          # added for each bit that turns off
T_HOP_LEG = 4e-9            # the same when the step switches a reference leg
T_HOP_LEGS = 7e-9           # and when it switches both (15 to 16)
T_EDGE = 20e-12             # band bit edges
T_WINDOW = 0.5e-9           # four cycles at 8 GHz
C_QUAD_OUT = 50e-15         # pre_buf input and route on each quad_div output (est.)
C_TSPC = 5e-15              # first TSPC clock pin and route (est.)
SWEEP_STEP = 2e-3           # window comparator sweep (V)
CHIRP_BELOW = 0.3e9         # divider chirp starts this far below fmax
CHIRP_SPAN = 1.9e9          # and sweeps this much
CHIRP_TIME = 60.8e-9        # 31.25 MHz/ns
T_RST = 1.5e-9              # divider reset released here
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
WORKERS = 2                 # tuning voltages side by side
# KLU took 8 % less CPU on this bench at tt with every tuning point within 0.03 MHz; the
# quadrature divider's latches are preset, so no reading rests on the solver's noise.
# Its first Newton pass warns of a singular matrix, which fails a run, so the operating
# point starts from gmin stepping.
KLU = "klu noopiter"


#---- measurements --------------------------------------------------------------
def trip_voltage(x, y, level):
    """The x at which y crosses level, from a sweep with exactly one crossing."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size != y.size or x.size < 2:
        raise ValueError("trip_voltage: sweep vectors missing or of unequal length")
    if np.any(np.diff(x) < 0):
        x, y = x[::-1], y[::-1]
    cross = np.concatenate([measure.crossings(x, y, level, "rise"),
                            measure.crossings(x, y, level, "fall")])
    if cross.size != 1:
        raise ValueError(f"trip_voltage: {cross.size} crossings of {level:.4g}, need exactly one")
    return float(cross[0])


def window_trips(lo_trips, hi_trips):
    """Narrowest window of the sweeps: the highest low trip and the lowest high trip."""
    lo = [float(v) for v in lo_trips]
    hi = [float(v) for v in hi_trips]
    if not lo or not hi or not np.all(np.isfinite(lo + hi)):
        raise ValueError("window_trips: missing or non-finite trip voltages")
    v_lo, v_hi = max(lo), min(hi)
    if not v_lo < v_hi:
        raise ValueError(f"window_trips: empty window {v_lo:.4g} to {v_hi:.4g} V")
    return v_lo, v_hi


def read_sweep(path):
    """Vectors of a DC sweep written by wrdata, by name (the sweep is 'v-sweep')."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    lines = [l for l in path.read_text().splitlines() if l.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two sweep points")
    names = lines[0].split()
    if names[0] != "v-sweep":
        raise ValueError(f"{path}: header does not start with v-sweep")
    try:
        rows = np.array([[float(x) for x in l.split()] for l in lines[1:]])
    except ValueError as exc:
        raise ValueError(f"{path}: {exc}") from exc
    if rows.ndim != 2 or rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: rows do not match the header")
    return {n: rows[:, k] for k, n in enumerate(names)}


def band_ranges(freq):
    """Lowest and highest frequency of each band from freq[band][point]."""
    f = np.asarray(freq, dtype=float)
    if f.ndim != 2 or f.shape[0] < 2 or f.shape[1] < 2 or not np.all(np.isfinite(f)):
        raise ValueError("band_ranges: need a finite table of bands by points")
    return f.min(axis=1), f.max(axis=1)


def overlaps(lo, hi):
    """Overlap of each band's range with the next one's (a gap is negative)."""
    lo = np.asarray(lo, dtype=float)
    hi = np.asarray(hi, dtype=float)
    if lo.shape != hi.shape or lo.size < 2 or np.any(hi < lo):
        raise ValueError("overlaps: ranges missing, unequal or upside down")
    return np.minimum(hi[:-1], hi[1:]) - np.maximum(lo[:-1], lo[1:])


def steps(freq):
    """Frequency drop from each band to the next at every point (positive if monotonic)."""
    f = np.asarray(freq, dtype=float)
    if f.ndim != 2 or f.shape[0] < 2:
        raise ValueError("steps: need a table of bands by points")
    return f[:-1] - f[1:]


def kvco_flatness(vts, freq, v_lo=0.4, v_hi=0.8):
    """Chord slope of each band over [v_lo, v_hi] (Hz/V), and its local slopes' largest deviation from it."""
    v = np.asarray(vts, dtype=float)
    f = np.asarray(freq, dtype=float)
    if f.ndim != 2 or f.shape[1] != v.size or not np.all(np.isfinite(f)):
        raise ValueError("kvco_flatness: need a finite table of bands by tuning voltages")
    inside = np.flatnonzero((v >= v_lo - 1e-9) & (v <= v_hi + 1e-9))
    if inside.size < 3 or np.any(np.diff(v[inside]) <= 0):
        raise ValueError("kvco_flatness: need three or more increasing points across the span")
    vi, fi = v[inside], f[:, inside]
    chord = (fi[:, -1] - fi[:, 0]) / (vi[-1] - vi[0])
    local = np.diff(fi, axis=1) / np.diff(vi)
    if np.any(chord <= 0):
        raise ValueError("kvco_flatness: a band does not tune upwards")
    return chord, np.max(np.abs(local / chord[:, None] - 1.0), axis=1)


def _logical_lines(text):
    out = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def subckts(text):
    """Subcircuits of a netlist: name -> (ports, instance lines)."""
    defs, cur = {}, None
    for line in _logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            cur = words[1].lower()
            ports = [w.lower() for w in words[2:] if "=" not in w]
            defs[cur] = (ports, [])
        elif key == ".ends":
            cur = None
        elif cur is not None and key.startswith("x"):
            defs[cur][1].append(line)
    return defs


def mos_terminals(text, instance):
    """Every MOS below a top-level instance line as (path, d, g, s, b), in ngspice's vector names."""
    defs = subckts(text)
    out = []

    def walk(path, sub, nodes):
        ports, lines = defs[sub]
        if len(nodes) != len(ports):
            raise ValueError(f"mos_terminals: {path} has {len(nodes)} nodes for {len(ports)} ports of {sub}")
        local = dict(zip(ports, nodes))

        def name(n):
            n = n.lower()
            if n in local:
                return local[n]
            return "0" if n in ("0", "gnd") else f"{path}.{n}"

        for line in lines:
            words = [w for w in line.split() if "=" not in w]
            inst, model, conn = words[0].lower(), words[-1].lower(), words[1:-1]
            if model in MOS:
                if len(conn) != 4:
                    raise ValueError(f"mos_terminals: {path}.{inst} has {len(conn)} terminals")
                out.append((f"{path}.{inst}", *[name(n) for n in conn]))
            elif model in defs:
                walk(f"{path}.{inst}", model, [name(n) for n in conn])

    words = [w for w in instance.split() if "=" not in w]
    top, model = words[0].lower(), words[-1].lower()
    if model not in defs:
        raise ValueError(f"mos_terminals: no subcircuit {model}")
    walk(top, model, [w.lower() for w in words[1:-1]])
    if not out:
        raise ValueError(f"mos_terminals: no MOS under {top}")
    return out


def terminal_pairs(devices):
    """Distinct pairs of distinct nodes among the terminals of each device."""
    pairs = set()
    for _, *nodes in devices:
        for i in range(4):
            for j in range(i + 1, 4):
                a, b = nodes[i], nodes[j]
                if a != b:
                    pairs.add(tuple(sorted((a, b))))
    return sorted(pairs)


def stress(data, pairs):
    """Largest |v(a) - v(b)| over the record and the pairs, and that pair."""
    def wave(n):
        if n == "0":
            return 0.0
        if f"v({n})" not in data:
            raise ValueError(f"stress: no vector v({n})")
        return measure._vector(data[f"v({n})"], n)

    worst, where = -1.0, None
    for a, b in pairs:
        s = float(np.max(np.abs(wave(a) - wave(b))))
        if s > worst:
            worst, where = s, (a, b)
    if where is None:
        raise ValueError("stress: no pairs")
    return worst, where


def stress_lines(pairs):
    """Control lines that print the largest voltage across each pair over a run."""
    lines = []
    for a, b in pairs:
        va = "0" if a == "0" else f"v({a})"
        vb = "0" if b == "0" else f"v({b})"
        lines += [f"let st = vecmax(abs({va} - {vb}))", f'echo "pair {a} {b} $&st"']
    return lines


def parse_stress(log, pairs):
    """Worst of the pair maxima that stress_lines printed; every pair must be there."""
    seen = {}
    for line in log.splitlines():
        w = line.split()
        if len(w) == 4 and w[0] == "pair":
            try:
                seen[(w[1], w[2])] = float(w[3])
            except ValueError as exc:
                raise ValueError(f"parse_stress: {line!r}") from exc
    missing = [p for p in pairs if p not in seen]
    if missing or not pairs:
        raise ValueError(f"parse_stress: {len(missing)} pairs missing, first {missing[:1]}")
    worst = max(pairs, key=lambda p: seen[p])
    if not np.isfinite(seen[worst]):
        raise ValueError("parse_stress: non-finite value")
    return seen[worst], worst


def point_figures(data, pairs, t0, t1):
    """Frequencies (Hz), core A's peak (V), its drift and the stress over one window t0-t1."""
    t = measure._time(data["time"])
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 2 or t[-1] < t1 - 1e-12:
        raise ValueError(f"point_figures: the record does not cover {t0:.4g} to {t1:.4g} s")
    window = {k: np.asarray(v)[sel] for k, v in data.items()}
    t = window["time"]
    va = window["v(pa)"] - window["v(na)"]
    vb = window["v(pb)"] - window["v(nb)"]
    # a quarter of a 0.5 ns window is under one cycle at 7.2 GHz but holds a peak of |va|
    quarter = 0.25 * (t[-1] - t[0])
    first = np.abs(va[t <= t[0] + quarter])
    last = np.abs(va[t >= t[-1] - quarter])
    s, pair = stress(window, pairs)
    return {"f": measure.vco_frequency(t, va, t[0], t[-1]),
            "fb": measure.vco_frequency(t, vb, t[0], t[-1]),
            "amp": 0.5 * float(np.max(va) - np.min(va)),
            "drift": float(np.max(last) / np.max(first) - 1.0),
            "stress": s, "pair": pair}


def cycle_phase(t, vin):
    """Input cycles elapsed at each time, from its rising zero crossings (a function)."""
    c = measure.crossings(t, vin, 0.0, "rise")
    if c.size < 3:
        raise ValueError(f"cycle_phase: {c.size} rising crossings of the input")
    k = np.arange(c.size, dtype=float)

    def phase(x):
        x = np.asarray(x, dtype=float)
        if np.any(x < c[0]) or np.any(x > c[-1]):
            raise ValueError("cycle_phase: time outside the input's crossings")
        return np.interp(x, c, k)

    return phase, c


def exact_count_limit(t, vin, outputs, t_release, threshold):
    """Highest input frequency below which each output {ratio: wave} counts its ratio of
    input cycles without a miss, and whether a period failed (else a lower bound)."""
    t, vin = measure._series(t, vin, "vin")
    phase, c = cycle_phase(t, vin)
    ends = []
    for n, v in outputs.items():
        _, v = measure._series(t, v, f"d{n}")
        e = measure.crossings(t, v, threshold, "rise")
        # the first edge after the reset is the chain's release, not a count
        e = e[e > t_release][1:]
        e = e[(e >= c[1]) & (e <= c[-2])]
        if e.size < 3:
            raise ValueError(f"exact_count_limit: {e.size} edges of the /{n} output")
        # Under the chirp a count also gains rate x period x the chain's latency (0.3-0.5
        # cycle at ss), and that latency grows near the limit, while a miscount is a whole
        # cycle: the first period is held to n, every later one to the one before.
        cycles = np.diff(phase(e))
        bad = np.flatnonzero(np.abs(np.diff(cycles, prepend=n)) >= 0.5)
        ends.append((e[bad[0]] if bad.size else e[-1], bool(bad.size)))
    t_ok = min(tt for tt, _ in ends)
    failed = any(f for tt, f in ends if tt == t_ok)
    j = int(np.clip(np.searchsorted(c, t_ok), 1, c.size - 1))
    return float(1.0 / (c[j] - c[j - 1])), failed


#---- decks ---------------------------------------------------------------------
def header_value(header, name):
    m = re.search(rf"^\s*\.param\s+{name}\s*=\s*([-+0-9.eE]+)", header, re.M)
    if not m:
        raise ValueError(f"header has no .param {name}")
    return float(m.group(1))


def coil_inductance(cells):
    m = re.search(r"\.param\s+ldiff\s*=\s*([0-9.]+)n", cells)
    if not m:
        raise ValueError("coil: no .param ldiff in the cells")
    return float(m.group(1)) * 1e-9


# bias legs and the receiving diodes (w, l) of the blocks they feed
LEGS = {"ib_vcoa": ("2u", "4u"), "ib_vcob": ("2u", "4u"), "ib_sspd": ("1u", "0.13u"),
        "ib_div": ("0.3u", "0.13u"), "ib_lpf": ("4u", "2u"), "ib_quad": ("0.18u", "0.13u")}
BIAS_PORTS = ("ib_vcoa ib_vcob ib_sspd ib_pump ib_fll ib_div ib_lpf ib_quad ib_prei ib_preq "
              "ib_c0i ib_c0q ib_c1i ib_c1q ib_c2i ib_c2q ib_c3i ib_c3q").split()


def bias_deck(header, cells):
    """The bias block's legs at the corner, each into its block's reference diode."""
    lines = ["* sumloc vco bench: bias legs", header, cells, "vdd vdd 0 {vdd}"]
    for en in ("vco", "sspd", "pump", "fll", "div", "lpf", "clk"):
        lines.append(f"ven_{en} en_{en} 0 {{vdd}}")
    lines.append("xbias en_vco en_sspd en_pump en_fll en_div en_lpf en_clk " + " ".join(BIAS_PORTS) + " vdd 0 bias")
    for leg in BIAS_PORTS:
        w, l = LEGS.get(leg, ("2u", "1u"))
        lines += [f"vm_{leg} {leg} d_{leg} 0",
                  f"xd_{leg} d_{leg} d_{leg} 0 0 sg13_lv_nmos w={w} l={l} ng=1"]
    lines += [".control", "set num_threads=1", "op"]
    for leg in LEGS:
        lines += [f"let x = i(vm_{leg})*1e6", f'echo "{leg}_ua = $&x"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def trips_deck(header, cells, legs, out):
    return "\n".join([
        "* sumloc vco bench: window comparator trips", header, cells,
        "vdd vdd 0 {vdd}",
        "vin in 0 0.6",
        "ven en 0 {vdd}",
        "vhold hold 0 0",
        "vp0 preset0 0 0",
        "vp1 preset1 0 0",
        f"iib vdd ib {legs['ib_lpf']:.4e}",
        "xlpf in vtune hold preset0 preset1 win_lo win_hi en ib vdd 0 lpf",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vin 0.1 1.1 {SWEEP_STEP:g}",
        f"wrdata {out}_up.txt v(vtune) v(win_lo) v(win_hi)",
        f"dc vin 1.1 0.1 {-SWEEP_STEP:g}",
        f"wrdata {out}_down.txt v(vtune) v(win_lo) v(win_hi)",
        ".endc", ".end", ""])


VCO_LINE = "xvco pa na pb nb vtune b0 b1 b2 b3 b4 en ib_a ib_b vdd vss vco"


def loads(legs):
    """Core A's detector buffer and /2, core B's quadrature divider, estimated loads behind them."""
    lines = [
        "xsa pa na ref_s hpa hna pla en ib_s vdd vss sspd",
        "xda pa na opa ona cka en ib_d vdd vss div_cml",
        f"cka cka vss {C_TSPC:g}",
        "xqb pb nb ip_ in_ qp_ qn_ en ib_q vdd vss quad_div",
    ]
    for leg, name in (("s", "ib_sspd"), ("d", "ib_div"), ("q", "ib_quad")):
        lines.append(f"ii{leg} vdd ib_{leg} {legs[name]:.4e}")
    for node in ("ip_", "in_", "qp_", "qn_"):
        lines.append(f"c{node} {node} vss {C_QUAD_OUT:g}")
    return lines


# Settled amplitude-loop integrator at band 0 in this bench, the mean of both tuning
# ends, with the flat reference's legs. A preset from the supply alone lies off by
# 10-20 mV, since process and temperature move it too.
INTEGRATOR = {"tt": 0.755, "ss": 0.809, "ff": 0.696}


def preset(corner, vdd, band):
    """Amplitude-loop integrator preset (V) and tank kick (A) near the steady state."""
    c0 = INTEGRATOR[corner] + 0.0028 * band - 1.2 * (vdd - float(spicerun.corners()[corner]["vdd"]))
    kick = 3.7e-3 + 14e-3 * (vdd - 1.2)
    return c0, kick


def hop(prev, band):
    """Settle after a band step."""
    # A bit that turns off lets its plates rise through 20 kohm, a few hundred ps. A
    # step that switches a reference leg (b3, b4) waits for the amplitude loop, and one
    # that switches both rings longest: 12 % of amplitude low at ss after 4 ns.
    legs = (prev ^ band) & 0b11000
    if legs == 0b11000:
        return T_HOP_LEGS
    if legs:
        return T_HOP_LEG
    return T_HOP + T_HOP_OFF * bin(prev & ~band & 0b111).count("1")


def band_schedule(bands):
    """Window start of each band in one tuning run, and the PWL levels of the band bits."""
    starts, t = [], T_FIRST
    for k, band in enumerate(bands):
        if k:
            t += T_WINDOW + hop(bands[k - 1], band)
        starts.append(t)
    bits = []
    for i in range(5):
        pts = [(0.0, (bands[0] >> i) & 1)]
        for k in range(1, len(bands)):
            t_on = starts[k - 1] + T_WINDOW
            pts += [(t_on, (bands[k - 1] >> i) & 1), (t_on + T_EDGE, (bands[k] >> i) & 1)]
        bits.append(pts)
    return np.array(starts), bits


def sweep_deck(header, cells, legs, bands, vt, corner, vdd, save, out):
    """One transient at one tuning voltage, the band code stepping through the bands."""
    starts, bits = band_schedule(bands)
    t_stop = starts[-1] + T_WINDOW
    c0, kick = preset(corner, vdd, bands[0])
    lines = ["* sumloc vco bench: band sweep", header, cells,
             f".include {ROOT}/ip/vco.sp",
             "vdd vdd 0 {vdd}", "vss vss 0 0", f"vtune vtune vss {vt:.4f}", "ven en vss {vdd}",
             "vref ref_s vss 0"]
    for i, pts in enumerate(bits):
        pwl = " ".join(f"{t:.4e} {{vdd*{lv}}}" for t, lv in pts)
        lines.append(f"vb{i} b{i} vss pwl({pwl})")
    lines += [f"iiba vdd ib_a {legs['ib_vcoa']:.4e}", f"iibb vdd ib_b {legs['ib_vcob']:.4e}", VCO_LINE]
    lines += loads(legs)
    lines += [f"ika na pa pulse(0 {kick:.4e} 10p 5p 5p 20p 1)",
              f"ikb nb pb pulse(0 {kick:.4e} 10p 5p 5p 20p 1)",
              f".ic v(xvco.xa.c)={c0:.4f} v(xvco.xb.c)={c0:.4f} v(opa)=0.8 v(ona)={{vdd}}"
              " v(xqb.mi_p)={vdd} v(xqb.mi_n)=0.9",
              ".save " + " ".join(save),
              f".options method=trap {KLU}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 0.5p {t_stop:.4e} {T_FIRST - T_HOP:.4e} {T_STEP:.4e}",
              f"wrdata {out} " + " ".join(save),
              "rusage totiter trantime", ".endc", ".end", ""]
    return "\n".join(lines), starts


def divider_deck(header, cells, legs, f0, f1, amp, r_tank, out):
    """div64 driven by a chirp of core A's amplitude through the tank's impedance."""
    # Keep the rate: the first count, held to exactly n, also gains the rate times a
    # period times the chain's latency (0.33 cycle at ss).
    k = (f1 - f0) / CHIRP_TIME
    ph = f"2*pi*({f0:.6e}*time+{0.5 * k:.6e}*time*time)"
    t_stop = CHIRP_TIME
    return "\n".join([
        "* sumloc vco bench: divider margin", header, cells,
        f".include {ROOT}/ip/div64.sp",
        "vdd vdd 0 {vdd}", "ven en 0 {vdd}", f"iib vdd ib {legs['ib_div']:.4e}",
        f"vrst rst 0 pwl(0 {{vdd}} {T_RST:.3e} {{vdd}} {T_RST + 50e-12:.3e} 0)",
        f"bsp sp 0 v={{vdd}}+{amp:.5f}*sin({ph})",
        f"bsn sn 0 v={{vdd}}-{amp:.5f}*sin({ph})",
        f"rsp sp ip {r_tank:.1f}", f"rsn sn in {r_tank:.1f}",
        "xd ip in d32 d64 en ib rst vdd 0 div64",
        "cw32 d32 0 15f", "cw64 d64 0 25f",
        ".ic v(xd.op)=0.8 v(xd.on)={vdd}",
        f".options method=trap {KLU}",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"tran 0.5p {t_stop:.4e} 0 {T_STEP:.4e}",
        f"wrdata {out} v(sp) v(sn) v(d32) v(d64)",
        "rusage totiter trantime",
        ".endc", ".end", ""])


#---- bench ---------------------------------------------------------------------
def run_deck(text, run_dir, name):
    t0 = time.time()
    spicerun.run(text, run_dir, name=name)
    return (time.time() - t0) / 60.0


def bias_legs(header, cells, run_dir):
    figures, _ = spicerun.run(bias_deck(header, cells), run_dir, name="bias")
    legs = {}
    for leg in LEGS:
        if f"{leg}_ua" not in figures:
            raise ValueError(f"bias: no figure for {leg}")
        legs[leg] = figures[f"{leg}_ua"] * 1e-6
        if not 1e-6 < legs[leg] < 100e-6:
            raise ValueError(f"bias: {leg} carries {legs[leg] * 1e6:.3g} uA")
    return legs


def trips(header, cells, legs, run_dir, vdd):
    run_deck(trips_deck(header, cells, legs, f"{run_dir}/trips"), run_dir, "trips")
    lo, hi = [], []
    for way in ("up", "down"):
        d = read_sweep(Path(run_dir) / f"trips_{way}.txt")
        x = d["v(vtune)"]
        lo.append(trip_voltage(x, d["v(win_lo)"], vdd / 2))
        hi.append(trip_voltage(x, d["v(win_hi)"], vdd / 2))
    return window_trips(lo, hi)


def main(argv=None):
    ap = argparse.ArgumentParser(description="oscillator range, band overlap, stress and divider margin")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--vtune", default=None, help="comma list of tuning voltages instead of the trips")
    ap.add_argument("--bands", default=None, help="comma list of bands (default all)")
    ap.add_argument("--no-divider", action="store_true")
    ap.add_argument("--leg-ua", type=float, default=None, help="every bias leg ideal, in uA")
    ap.add_argument("--jobs", type=int, default=WORKERS, help="tuning voltages side by side")
    a = ap.parse_args(argv)
    run_dir = Path(a.dir or ROOT / "runs" / "vco" / a.corner).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    t_start = time.time()

    header = spicerun.header_text(a.corner)
    cells = spicerun.cells_text(LEAVES)
    vdd = header_value(header, "vdd")
    coil_q = header_value(header, "coil_q")

    # bias legs, then the window comparator trips
    legs = bias_legs(header, cells, run_dir)
    if a.leg_ua is not None:
        legs = {leg: a.leg_ua * 1e-6 for leg in legs}
    for leg in ("ib_vcoa", "ib_sspd", "ib_div", "ib_quad"):
        print(f"{leg}_ua = {legs[leg] * 1e6:.3f}")
    v_lo, v_hi = trips(header, cells, legs, run_dir, vdd)
    print(f"trip_lo_v = {v_lo:.4f}")
    print(f"trip_hi_v = {v_hi:.4f}")
    (run_dir / "trips.txt").write_text(f"{v_lo:.4f} {v_hi:.4f}\n")

    # band sweep
    vts = [v_lo, v_hi] if a.vtune is None else [float(v) for v in a.vtune.split(",")]
    bands = list(range(BANDS)) if a.bands is None else [int(b) for b in a.bands.split(",")]
    devices = mos_terminals(cells + open(ROOT / "ip" / "vco.sp").read(), VCO_LINE)
    pairs = terminal_pairs(devices)
    nodes = sorted({n for p in pairs for n in p if n != "0"} | {"pa", "na", "pb", "nb"})
    save = [f"v({n})" for n in nodes]
    decks = [sweep_deck(header, cells, legs, bands, vt, a.corner, vdd, save, f"{run_dir}/tune{j}.txt")
             for j, vt in enumerate(vts)]
    starts = decks[0][1]
    t_sweep = time.time()
    with ThreadPoolExecutor(max(1, a.jobs)) as pool:
        list(pool.map(lambda j: run_deck(decks[j][0], run_dir, f"sweep{j}"), range(len(vts))))
    minutes_sweep = (time.time() - t_sweep) / 60.0
    freq = np.zeros((len(bands), len(vts)))
    freq_b = np.zeros_like(freq)
    amp = np.zeros_like(freq)
    worst, worst_pair, worst_point, drift = -1.0, None, None, 0.0
    with open(run_dir / "tuning.txt", "w") as table:
        table.write("band vtune_v f_ghz fb_ghz amp_v stress_v drift_pct\n")
        for j, vt in enumerate(vts):
            d = measure.read_wrdata(run_dir / f"tune{j}.txt")
            for i, band in enumerate(bands):
                fig = point_figures(d, pairs, starts[i], starts[i] + T_WINDOW)
                freq[i, j], freq_b[i, j], amp[i, j], s = fig["f"], fig["fb"], fig["amp"], fig["stress"]
                drift = max(drift, abs(fig["drift"]))
                if s > worst:
                    worst, worst_pair, worst_point = s, fig["pair"], (band, vt)
                table.write(f"{band} {vt:.4f} {freq[i, j] / 1e9:.6f} {freq_b[i, j] / 1e9:.6f} "
                            f"{amp[i, j]:.4f} {s:.4f} {100 * fig['drift']:.2f}\n")

    print(f"fmin_ghz = {freq.min() / 1e9:.4f}")
    print(f"fmax_ghz = {freq.max() / 1e9:.4f}")
    if len(bands) > 1 and len(vts) > 1 and bands == list(range(bands[0], bands[0] + len(bands))):
        ov = overlaps(*band_ranges(freq))
        st = steps(freq)
        print(f"overlap_mhz = {ov.min() / 1e6:.2f}")
        print(f"overlap_worst_band = {bands[int(np.argmin(ov))]}")
        print(f"step_min_mhz = {st.min() / 1e6:.2f}")
        print(f"step_max_mhz = {st.max() / 1e6:.2f}")
    if len(vts) > 2:
        chord, dev = kvco_flatness(vts, freq)
        print(f"kvco_min_mhz_per_v = {chord.min() / 1e6:.1f}")
        print(f"kvco_max_mhz_per_v = {chord.max() / 1e6:.1f}")
        print(f"kvco_dev_pct = {100 * dev.max():.2f}")
        print(f"kvco_dev_worst_band = {bands[int(np.argmax(dev))]}")
    print(f"stress_v = {worst:.4f}")
    print(f"# worst pair {worst_pair[0]} - {worst_pair[1]} at band {worst_point[0]}, vtune {worst_point[1]:.3f} V")
    print(f"amp_min_v = {amp.min():.4f}")
    print(f"amp_max_v = {amp.max():.4f}")
    print(f"core_split_mhz = {np.max(np.abs(freq - freq_b)) / 1e6:.3f}")
    print(f"amp_drift_pct = {100 * drift:.2f}")
    print(f"sweep_minutes = {minutes_sweep:.2f}")

    # divider margin
    if not a.no_divider:
        i_top, j_top = np.unravel_index(np.argmax(freq), freq.shape)
        fmax = float(freq[i_top, j_top])
        amp_top = float(amp[i_top, j_top]) / 2.0
        r_tank = 2 * np.pi * fmax * coil_inductance(cells) * coil_q / 4.0
        f0, f1 = fmax - CHIRP_BELOW, fmax - CHIRP_BELOW + CHIRP_SPAN
        minutes_div = run_deck(divider_deck(header, cells, legs, f0, f1, amp_top, r_tank,
                                            f"{run_dir}/divider.txt"), run_dir, "divider")
        d = measure.read_wrdata(run_dir / "divider.txt")
        f_ok, failed = exact_count_limit(d["time"], d["v(sp)"] - d["v(sn)"],
                                         {32: d["v(d32)"], 64: d["v(d64)"]}, T_RST, vdd / 2)
        if f_ok < fmax and failed:
            print(f"# the divider miscounts below fmax ({f_ok / 1e9:.3f} GHz)")
        print(f"div_margin_ghz = {(f_ok - fmax) / 1e9:.3f}")
        print(f"div_limit_found = {1 if failed else 0}")
        print(f"divider_minutes = {minutes_div:.2f}")
    print(f"minutes = {(time.time() - t_start) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
