#-------------------------------------------------------------------------------
# quad_contrib.py   mismatch contributors to the quadrature spacing
#-------------------------------------------------------------------------------
import argparse
import math
import os
import re
import sys
import threading
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import spicerun  # noqa: E402

ROOT = HERE.parent
DECK = ROOT / "benches" / "quad_tb.sp"
MODELS = spicerun.MODELS
LANES = ("lane0_ps", "lane1_ps", "lane2_ps", "lane3_ps")

#---- steps ---------------------------------------------------------------------
# Each device is moved by one step and its change of spacing scaled to its own sigma.
# L takes a 10 nm step, five times its sigma, because err_ps is read to 1 fs.
STEP_VT = 5e-3
STEP_L = 10e-9
STEP_R = 0.01
STEP_C = 0.01

#---- kit mismatch coefficients ------------------------------------------------

PARAM = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def mos_coefficients(text):
    """sg13_lv_nmos mismatch: Vt in V um, L and W in m, from the kit's .param lines."""
    p = {k: float(v) for k, v in PARAM.findall(text)}
    names = {"vt": "sg13g2_lv_nmos_delvto_mm", "l": "sg13g2_lv_nmos_dl_mm",
             "w": "sg13g2_lv_nmos_dw_mm"}
    missing = [n for n in names.values() if n not in p]
    if missing:
        raise ValueError("MOS mismatch library: no " + ", ".join(missing))
    return {k: p[n] for k, n in names.items()}


def subckt_body(text, name):
    m = re.search(rf"^\.subckt\s+{name}\b(.*?)^\.ends\b", text, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"no subcircuit {name}")
    return m.group(1)


def rppd_coefficients(text):
    """rppd mismatch: sheet resistance in % um, W and L in um^1.5, from its model card."""
    body = subckt_body(text, "rppd")
    out = {}
    for key in ("smm_rsh", "smm_w", "smm_l"):
        m = re.search(rf"^\+\s*{key}\s*=\s*([-+0-9.eE]+)", body, re.M)
        if not m:
            raise ValueError(f"rppd mismatch library: no {key}")
        out[key] = float(m.group(1))
    return out


def cmim_coefficient(text):
    """cap_cmim mismatch: relative sigma of C times sqrt(area in um^2)."""
    body = subckt_body(text, "cap_cmim")
    m = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,", body)
    if not m:
        raise ValueError("MIM mismatch library: no cap_carea_mm")
    return float(m.group(1))


def kit_coefficients(models=MODELS):
    return {
        "mos": mos_coefficients((Path(models) / "sg13g2_moslv_mismatch.lib").read_text()),
        "rppd": rppd_coefficients((Path(models) / "resistors_mod_mismatch.lib").read_text()),
        "cmim": cmim_coefficient((Path(models) / "capacitors_mod_mismatch.lib").read_text()),
    }


#---- device sigmas -------------------------------------------------------------

def sigma_vt(k, w, l):
    return k["mos"]["vt"] / math.sqrt(w * l * 1e12)


def sigma_r(k, w, l):
    """Relative sigma of an rppd of drawn w and l (m), as R3-CMC adds its terms."""
    wu, lu = w * 1e6, l * 1e6
    c = k["rppd"]
    rsh = 0.01 * c["smm_rsh"] / math.sqrt(wu * lu)
    dw = c["smm_w"] / math.sqrt(lu) / wu
    dl = c["smm_l"] / math.sqrt(wu) / lu
    return math.sqrt(rsh ** 2 + dw ** 2 + dl ** 2)


def sigma_c(k, w, l):
    return k["cmim"] / math.sqrt(w * l * 1e12)


#---- netlists ------------------------------------------------------------------

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def number(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.strip())
    if not m:
        raise ValueError(f"not a number: {text!r}")
    return float(m.group(1)) * SI.get(m.group(2), 1.0)


class Device:
    def __init__(self, name, nodes, model, params, line):
        self.name, self.nodes, self.model, self.params, self.line = name, nodes, model, params, line

    @property
    def w(self):
        return number(self.params["w"])

    @property
    def l(self):
        return number(self.params["l"])


MODELS_OF = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3, "cap_cmim": 2}


def devices(text):
    """Instances of kit devices in a subcircuit's text, by name."""
    out = {}
    for k, raw in enumerate(text.splitlines()):
        line = raw.split(";")[0].strip()
        if not line.upper().startswith("X"):
            continue
        words = line.split()
        model = next((w for w in words[1:] if w in MODELS_OF), None)
        if model is None:
            continue
        at = words.index(model)
        nodes = words[1:at]
        if len(nodes) != MODELS_OF[model]:
            raise ValueError(f"{words[0]}: {len(nodes)} nodes for {model}")
        params = {}
        for p in words[at + 1:]:
            key, sep, value = p.partition("=")
            if not sep:
                raise ValueError(f"{words[0]}: unparsed {p!r}")
            params[key.lower()] = value
        out[words[0]] = Device(words[0], nodes, model, params, k)
    return out


#---- groups by terminals -------------------------------------------------------
# Devices are found by their nets, so the schematic and Magic's merged netlist (drain
# and source in either order, own instance names) give the same groups.
LATCH = {"mi_p", "mi_n", "mq_p", "mq_n"}
CLOCK = {"ckp", "ckn"}
SOURCES = {"sm", "sl", "sm2", "sl2"}
BUFFER_TAILS = {"bi", "bq"}
OUTPUTS = {"i_p", "i_n", "q_p", "q_n"}

QUAD_GROUPS = {
    "clock devices": 4, "track and latch pairs": 8, "output buffers": 4, "buffer tails": 2,
    "reference": 1, "latch loads": 4, "buffer loads": 4, "bias resistors": 2, "couplings": 2,
}


def quad_role(d):
    if d.model == "sg13_lv_nmos":
        drain, gate, source = d.nodes[0], d.nodes[1], d.nodes[2]
        ends = {drain, source}
        if gate in CLOCK:
            return "clock devices"
        if gate in LATCH and ends & SOURCES:
            return "track and latch pairs"
        if gate in LATCH and ends & BUFFER_TAILS:
            return "output buffers"
        if gate == "ib" and ends & BUFFER_TAILS:
            return "buffer tails"
        if gate == "ib" and "ib" in ends:
            return "reference"
        return None
    if d.model == "rppd":
        ends = set(d.nodes[:2])
        if "vdd" in ends and ends & LATCH:
            return "latch loads"
        if "vdd" in ends and ends & OUTPUTS:
            return "buffer loads"
        if "ib" in ends and ends & CLOCK:
            return "bias resistors"
        return None
    if d.model == "cap_cmim":
        return "couplings"
    return None


def buffer_role(d):
    """pre_buf and clk_buf: the input pair and the loads on its drains."""
    if d.model == "sg13_lv_nmos" and d.nodes[1] in ("gp", "gn"):
        return "pairs"
    if d.model == "rppd" and "vdd" in d.nodes[:2] and set(d.nodes[:2]) & {"outp", "outn", "dop", "don"}:
        return "loads"
    return None


def grouped(devs, role, counts):
    out = {g: [] for g in counts}
    for d in devs.values():
        g = role(d)
        if g is not None:
            out[g].append(d)
    for g, n in counts.items():
        if len(out[g]) != n:
            raise ValueError(f"{g}: {len(out[g])} devices found, {n} expected")
    return out


#---- perturbations -------------------------------------------------------------

def set_param(line, key, value):
    new, n = re.subn(rf"(\s{key}=)\S+", lambda m: m.group(1) + value, line, count=1, flags=re.I)
    if n != 1:
        raise ValueError(f"no {key}= in {line.split()[0]}")
    return new


def perturbed(text, d, kind):
    """The subcircuit text with one device moved by one step of its kind."""
    lines = text.splitlines()
    line = lines[d.line]
    if kind == "vt":
        # A source in series with the gate lifts it by STEP_VT, as a Vt lower by as much.
        words = line.split()
        gate = d.nodes[1]
        words[2] = f"{gate}_off"
        lines[d.line] = " ".join(words)
        lines.insert(d.line + 1, f"VOFF_{d.name} {gate}_off {gate} dc {STEP_VT}")
    elif kind == "l":
        lines[d.line] = set_param(line, "l", f"{(d.l + STEP_L) * 1e6:.6g}u")
    elif kind == "r":
        lines[d.line] = set_param(line, "l", f"{d.l * (1 + STEP_R) * 1e6:.6g}u")
    elif kind == "c":
        lines[d.line] = set_param(line, "w", f"{d.w * (1 + STEP_C) * 1e6:.6g}u")
    else:
        raise ValueError(f"unknown kind {kind}")
    return "\n".join(lines) + "\n"


def sigma_in_steps(k, d, kind):
    """A device's sigma of one kind over the step taken, with its unit per sigma."""
    if kind == "vt":
        s = sigma_vt(k, d.w, d.l)
        return -s / STEP_VT, s * 1e3, "mV"
    if kind == "l":
        s = k["mos"]["l"]
        return s / STEP_L, s * 1e9, "nm"
    if kind == "r":
        s = sigma_r(k, d.w, d.l)
        return s / STEP_R, s * 100, "%"
    s = sigma_c(k, d.w, d.l)
    return s / STEP_C, s * 100, "%"


def kinds(d):
    return {"sg13_lv_nmos": ("vt", "l"), "rppd": ("r",), "cap_cmim": ("c",)}[d.model]


#---- deck ----------------------------------------------------------------------

def include(deck, cell, text):
    line = f".include $ROOT/ip/{cell}.sp"
    if line not in deck:
        raise ValueError(f"deck has no {line}")
    return deck.replace(line, text.rstrip() + "\n")


def renamed(text, cell, new):
    text = re.sub(rf"^\.subckt\s+{cell}\b", f".subckt {new}", text, flags=re.M)
    return re.sub(rf"^\.ends\s+{cell}\b", f".ends {new}", text, flags=re.M)


def use_cell(deck, instance, cell, new):
    pat = re.compile(rf"^({instance}\s.*\s){cell}\s*$", re.M)
    if not pat.search(deck):
        raise ValueError(f"deck has no instance {instance} of {cell}")
    return pat.sub(lambda m: m.group(1) + new, deck)


def build(deck, cells, change=None):
    """The deck with its cells inlined and, if change = (cell, instance, text), that one
    instance switched to a moved copy of its cell."""
    for cell, text in cells.items():
        deck = include(deck, cell, text)
    if change:
        cell, instance, text = change
        deck = use_cell(deck, instance, cell, cell + "_moved")
        deck = deck.rstrip() + "\n"
        deck = deck[:deck.rindex(".control")] + renamed(text, cell, cell + "_moved") + "\n" + deck[deck.rindex(".control"):]
    return deck


def lanes(figs):
    """The four lanes' spacing errors of a run; a run without them fails."""
    missing = [n for n in LANES if n not in figs]
    if missing:
        raise ValueError("run gave no " + ", ".join(missing))
    return [figs[n] for n in LANES]


#---- shares --------------------------------------------------------------------

def share(base, moved, scale, lane=None):
    """err_ps at one sigma: the lanes' mean change, or one lane's, times sigma in steps."""
    if lane is None:
        delta = sum(m - b for m, b in zip(moved, base)) / len(base)
    else:
        delta = moved[lane] - base[lane]
    return delta * scale


def quadrature(values):
    return math.sqrt(sum(v * v for v in values))


def ranked(rows):
    """Rows (name, ps) largest first."""
    return sorted(rows, key=lambda r: -abs(r[1]))


#---- jobs ----------------------------------------------------------------------

def jobs(quad_text, pre_text, lane_text):
    """(group, section, cell, instance, device, kind) for every offset to apply."""
    out = []
    for g, devs in grouped(devices(quad_text), quad_role, QUAD_GROUPS).items():
        for d in devs:
            for kind in kinds(d):
                out.append((f"quad_div {g}", "common", "quad_div", "xdiv", d, kind))
    buffers = (("pre_buf", pre_text, ("xpi", "xpq"), "common", ""),
               ("clk_buf", lane_text, ("xi0", "xq0"), "lane", ", lane 0"))
    for cell, text, instances, section, suffix in buffers:
        groups = grouped(devices(text), buffer_role, {"pairs": 2, "loads": 2})
        for inst in instances:
            for g, devs in groups.items():
                for d in devs:
                    for kind in kinds(d):
                        out.append((f"{cell} {g}{suffix}", section, cell, inst, d, kind))
    return out


def run_all(deck, cells, todo, corner, run_dir, workers=2):
    """The base run and one run a job, each worker in its own folder."""
    head = spicerun.header(corner)
    title, _, rest = deck.partition("\n")

    def simulate(text, folder, name):
        figs, _ = spicerun.run(title + "\n" + head + text, folder, name=name)
        return figs

    base_figs = simulate(build(rest, cells), Path(run_dir) / "w0", "base")
    results = [None] * len(todo)
    errors = []

    def worker(w):
        folder = Path(run_dir) / f"w{w}"
        for i in range(w, len(todo), workers):
            _, _, cell, inst, d, kind = todo[i]
            try:
                text = perturbed(cells[cell], d, kind)
                figs = simulate(build(rest, cells, (cell, inst, text)), folder, f"j{i:03d}")
                results[i] = lanes(figs)
            except Exception as e:  # noqa: BLE001
                errors.append(f"{inst} {d.name} {kind}: {e}")

    threads = [threading.Thread(target=worker, args=(w,)) for w in range(workers)]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    if errors:
        raise RuntimeError("; ".join(errors[:5]))
    return base_figs, results


def table(base, todo, results, k):
    """Per-device lines and per-group shares, in ps at one sigma."""
    groups, sections, devs = {}, {}, []
    for (group, section, cell, inst, d, kind), moved in zip(todo, results):
        scale, sig, unit = sigma_in_steps(k, d, kind)
        s = share(base, moved, scale, lane=0 if section == "lane" else None)
        label = f"{group}, {'Vt' if kind == 'vt' else kind.upper()}" if d.model.startswith("sg13") else group
        groups.setdefault(label, []).append(s)
        sections.setdefault(section, []).append(s)
        devs.append((f"{inst}.{d.name}", kind, sig, unit, s))
    rows = [(g, quadrature(v), len(v)) for g, v in groups.items()]
    return devs, rows, {s: quadrature(v) for s, v in sections.items()}


def report(base_figs, devs, rows, sections):
    out = [f"base: err_ps {base_figs.get('err_ps')}, lanes "
           + " ".join(f"{base_figs[n]:.3f}" for n in LANES)
           + f", swing {base_figs.get('swing_mv')} mV, p_div {base_figs.get('p_div_mw')} mW", ""]
    out.append(f"{'device':<16} {'kind':<4} {'sigma':>10} {'ps at 1 sigma':>14}")
    for name, kind, sig, unit, s in devs:
        out.append(f"{name:<16} {kind:<4} {sig:>7.3f} {unit:<2} {s:>14.4f}")
    out.append("")
    out.append(f"{'group':<44} {'n':>3} {'ps at 1 sigma':>14}")
    for g, v in ranked([(g, v) for g, v, _ in rows]):
        n = next(c for gg, _, c in rows if gg == g)
        out.append(f"{g:<44} {n:>3} {v:>14.4f}")
    out.append("")
    out.append(f"{'common to the lanes, sum':<48} {sections.get('common', 0.0):>14.4f}")
    out.append(f"{'lane 0 own, sum':<48} {sections.get('lane', 0.0):>14.4f}")
    out.append(f"{'one lane, total':<48} {quadrature(sections.values()):>14.4f}")
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description="Mismatch contributors to the quad bench's err_ps.")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--divider", default=str(ROOT / "ip" / "quad_div.sp"),
                    help="quad_div netlist: the schematic or build/extracted/quad_div_merged.spice")
    ap.add_argument("--dir", required=True)
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    os.environ.setdefault("ROOT", str(ROOT))

    divider = Path(a.divider)
    cells = {
        "quad_div": divider.read_text(),
        "pre_buf": (ROOT / "ip" / "pre_buf.sp").read_text(),
        "clk_buf": (ROOT / "ip" / "clk_buf.sp").read_text(),
    }
    k = kit_coefficients()
    todo = jobs(cells["quad_div"], cells["pre_buf"], cells["clk_buf"])
    base_figs, results = run_all(DECK.read_text(), cells, todo, a.corner, a.dir, a.jobs)
    devs, rows, sections = table(lanes(base_figs), todo, results, k)
    text = f"quad_contrib: {divider}, corner {a.corner}\n" + report(base_figs, devs, rows, sections)
    Path(a.dir, "contrib.txt").write_text(text + "\n")
    print(text)


if __name__ == "__main__":
    sys.exit(main())
