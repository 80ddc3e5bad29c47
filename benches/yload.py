#-------------------------------------------------------------------------------
# yload.py   first-harmonic admittance of each tank load
#-------------------------------------------------------------------------------
import argparse
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import measure  # noqa: E402
import spicerun  # noqa: E402
import vco  # noqa: E402

ROOT = HERE.parent

#---- configuration -------------------------------------------------------------
T_SETTLE = 10e-9            # from the preset and kick to the window
T_WINDOW = 2e-9             # sixteen cycles at 8 GHz
T_STEP = 1e-12              # largest step
GRID = 256                  # uniform samples a cycle for the Fourier sums
TANK = ("pa", "na", "pb", "nb")

# sense sources between the tank and each block's input, by load and side
LOADS = {"sspd": ("pa", "na"), "div_cml": ("pa", "na"), "quad_div": ("pb", "nb")}
CORE = {"pa": "a", "na": "a", "pb": "b", "nb": "b"}


#---- harmonic extraction -------------------------------------------------------
def whole_cycles(t, vdiff, t0, t1):
    """First and last rising zero crossing of vdiff inside [t0, t1], and the frequency
    of the whole cycles between them (Hz). Fewer than four cycles raises."""
    t, vdiff = measure._series(t, vdiff, "vdiff")
    c = measure.crossings(t, vdiff, 0.0, "rise")
    c = c[(c >= t0) & (c <= t1)]
    if c.size < 5:
        raise ValueError(f"whole_cycles: {max(c.size - 1, 0)} whole cycles in [{t0:.4g}, {t1:.4g}] s")
    return float(c[0]), float(c[-1]), float((c.size - 1) / (c[-1] - c[0]))


def first_harmonic(t, x, t0, t1, f):
    """Complex amplitude of x at f over [t0, t1], a whole number of its cycles:
    x(t) ~ Re(X exp(j 2 pi f t))."""
    t, x = measure._series(t, x, "x")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"first_harmonic: [{t0:.4g}, {t1:.4g}] s is outside the record")
    cycles = (t1 - t0) * f
    if abs(cycles - round(cycles)) > 1e-3 or round(cycles) < 1:
        raise ValueError(f"first_harmonic: the window holds {cycles:.4f} cycles")
    n = int(round(cycles)) * GRID
    grid = t0 + (t1 - t0) * np.arange(n) / n
    return complex(2.0 / n * np.sum(np.interp(grid, t, x) * np.exp(-2j * np.pi * f * grid)))


def admittance(t, v, i, t0, t1, f):
    """First harmonic of i over that of v: G + j 2 pi f C, with i flowing into the load."""
    vh = first_harmonic(t, v, t0, t1, f)
    if abs(vh) < 1e-3:
        raise ValueError(f"admittance: {abs(vh) * 1e3:.3g} mV of first harmonic, no oscillation")
    return first_harmonic(t, i, t0, t1, f) / vh


def c_and_g(y, f):
    """Capacitance (F) and conductance (S) of an admittance at f."""
    return y.imag / (2 * np.pi * f), y.real


def mismatch(a, b):
    """(a - b) / b in percent, b the reference (core B's load)."""
    if b == 0 or not np.isfinite(a) or not np.isfinite(b):
        raise ValueError("mismatch: reference zero or values not finite")
    return 100.0 * (a - b) / b


#---- decks ---------------------------------------------------------------------
def sensed_vco(text):
    """vco.sp with a 0 V source between each tank node and the dummy devices on it (every
    instance whose name starts with XD), and the tank nodes that carry a dummy."""
    lines, sensed = [], []
    for line in text.splitlines():
        words = line.split(";", 1)[0].split()
        if words and re.match(r"XD\w*$", words[0], re.I):
            nodes = [w for w in words[1:] if "=" not in w][:-1]
            for node in {w.lower() for w in nodes} & set(TANK):
                line = re.sub(rf"(?<=\s){node}(?=\s)", f"{node}_yd", line, flags=re.I)
                if node not in sensed:
                    sensed.append(node)
        if words[:1] and words[0].lower() == ".ends":
            lines += [f"vyd{n}  {n}  {n}_yd  0" for n in sensed]
        lines.append(line)
    return "\n".join(lines) + "\n", sensed


def load_lines(legs):
    """The vco bench's loads, each input behind a sense source."""
    inputs = {"xsa": ("pa_s", "na_s"), "xda": ("pa_c", "na_c"), "xqb": ("pb_q", "nb_q")}
    lines = [
        "vys_pa pa pa_s 0", "vys_na na na_s 0",
        "vyc_pa pa pa_c 0", "vyc_na na na_c 0",
        "vyq_pb pb pb_q 0", "vyq_nb nb nb_q 0",
    ]
    for line in vco.loads(legs):
        words = line.split()
        if words[0] in inputs:
            words[1:3] = inputs.pop(words[0])
        lines.append(" ".join(words))
    if inputs:
        raise ValueError("yload: the vco bench has no load " + ", ".join(inputs))
    return lines


SENSE = {"sspd": "vys", "div_cml": "vyc", "quad_div": "vyq"}


def current_name(load, node):
    if load == "dummy":
        return f"i(v.xvco.vyd{node})"
    return f"i({SENSE[load]}_{node})"


def deck(header, cells, vco_text, sensed, legs, band, vt, corner, vdd, out):
    c0, kick = vco.preset(corner, vdd, band)
    t_stop = T_SETTLE + T_WINDOW
    save = [f"v({n})" for n in TANK]
    save += [current_name(l, n) for l, nodes in LOADS.items() for n in nodes]
    save += [current_name("dummy", n) for n in sensed]
    lines = ["* sumloc yload bench", header, cells, vco_text,
             "vdd vdd 0 {vdd}", "vss vss 0 0", f"vtune vtune vss {vt:.4f}", "ven en vss {vdd}",
             "vref ref_s vss 0"]
    for i in range(5):
        lines.append(f"vb{i} b{i} vss " + ("{vdd}" if (band >> i) & 1 else "0"))
    lines += [f"iiba vdd ib_a {legs['ib_vcoa']:.4e}", f"iibb vdd ib_b {legs['ib_vcob']:.4e}", vco.VCO_LINE]
    lines += load_lines(legs)
    lines += [f"ika na pa pulse(0 {kick:.4e} 10p 5p 5p 20p 1)",
              f"ikb nb pb pulse(0 {kick:.4e} 10p 5p 5p 20p 1)",
              f".ic v(xvco.xa.c)={c0:.4f} v(xvco.xb.c)={c0:.4f} v(opa)=0.8 v(ona)={{vdd}}"
              " v(xqb.mi_p)={vdd} v(xqb.mi_n)=0.9",
              f".options method=trap {vco.KLU}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 0.5p {t_stop:.4e} {T_SETTLE - 0.2e-9:.4e} {T_STEP:.4e}",
              f"wrdata {out} " + " ".join(save),
              ".endc", ".end", ""]
    return "\n".join(lines), save


#---- figures -------------------------------------------------------------------
def load_table(data, sensed):
    """Admittance a side of each load, each dummy and each core's total as name -> (C, G),
    the mean of the p and n sides, with the frequency and each core's differential peak."""
    t = measure._time(data["time"])
    va = data["v(pa)"] - data["v(na)"]
    vb = data["v(pb)"] - data["v(nb)"]
    t0, t1, f = whole_cycles(t, va, T_SETTLE, T_SETTLE + T_WINDOW)
    fb = whole_cycles(t, vb, T_SETTLE, T_SETTLE + T_WINDOW)[2]
    if abs(fb / f - 1) > 1e-3:
        raise ValueError(f"load_table: the cores run apart, {f / 1e9:.4f} and {fb / 1e9:.4f} GHz")
    entries = [(l, n) for l, nodes in LOADS.items() for n in nodes] + [("dummy", n) for n in sensed]
    ys = {}
    for load, node in entries:
        name = current_name(load, node)
        if name not in data:
            raise ValueError(f"load_table: no vector {name}")
        ys[(load, node)] = admittance(t, data[f"v({node})"], data[name], t0, t1, f)

    table = {}
    for load in list(LOADS) + ["dummy"]:
        for core in ("a", "b"):
            nodes = [n for (l, n) in ys if l == load and CORE[n] == core]
            if nodes:
                y = np.mean([ys[(load, n)] for n in nodes])
                key = load if load != "dummy" else f"dummy_{core}"
                table[key] = c_and_g(y, f)
    for core in ("a", "b"):
        per_side = [sum(y for (l, n), y in ys.items() if n == node)
                    for node in TANK if CORE[node] == core and any(n == node for _, n in ys)]
        if len(per_side) != 2:
            raise ValueError(f"load_table: core {core} has a load on {len(per_side)} sides")
        table[f"core_{core}"] = c_and_g(np.mean(per_side), f)
    amp = {"a": 0.5 * float(np.ptp(va[(t >= t0) & (t <= t1)])),
           "b": 0.5 * float(np.ptp(vb[(t >= t0) & (t <= t1)]))}
    return table, f, amp


def main(argv=None):
    ap = argparse.ArgumentParser(description="first-harmonic admittance of each tank load")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--band", type=int, required=True)
    ap.add_argument("--vt", type=float, default=0.6)
    ap.add_argument("--quad-netlist", default=None, help="quad_div from this netlist (the extracted one)")
    a = ap.parse_args(argv)
    run_dir = Path(a.dir or ROOT / "runs" / "yload" / f"{a.corner}_{a.band}").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    t_start = time.time()

    header = spicerun.header_text(a.corner)
    if a.quad_netlist is None:
        cells = spicerun.cells_text(vco.LEAVES)
    elif os.environ.get("SIGNOFF_NETLIST"):
        raise ValueError("--quad-netlist: signoff's netlist already holds quad_div")
    else:
        cells = "\n".join([spicerun.cells_text([b for b in vco.LEAVES if b != "quad_div"]),
                           Path(a.quad_netlist).read_text()])
    vdd = vco.header_value(header, "vdd")
    vco_text, sensed = sensed_vco((ROOT / "ip" / "vco.sp").read_text())
    legs = vco.bias_legs(header, cells, run_dir)
    text, _ = deck(header, cells, vco_text, sensed, legs, a.band, a.vt, a.corner, vdd,
                   f"{run_dir}/yload.txt")
    spicerun.run(text, run_dir, name="yload")
    table, f, amp = load_table(measure.read_wrdata(run_dir / "yload.txt"), sensed)

    print(f"f_ghz = {f / 1e9:.4f}")
    print(f"amp_a_v = {amp['a']:.4f}")
    print(f"amp_b_v = {amp['b']:.4f}")
    for key, (c, g) in table.items():
        print(f"{key}_c_ff = {c * 1e15:.2f}")
        print(f"{key}_g_us = {g * 1e6:.1f}")
    (ca, ga), (cb, gb) = table["core_a"], table["core_b"]
    print(f"match_c_pct = {mismatch(ca, cb):.2f}")
    print(f"match_g_pct = {mismatch(ga, gb):.2f}")
    print(f"minutes = {(time.time() - t_start) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
