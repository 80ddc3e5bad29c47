#-------------------------------------------------------------------------------
# ipdeck.py   whole-IP deck: preamble, stimuli and probes
#-------------------------------------------------------------------------------
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import spicerun  # noqa: E402

ROOT = HERE.parent
KIT_CELLS = spicerun.KIT_CELLS

LEAVES = ["bias", "coil", "vco_core", "refbuf", "sspd", "sspd_pump", "lpf", "div_cml",
          "div_tspc", "pfd", "dz_pump", "quad_div", "pre_buf", "clk_buf"]
LEVELS = ["vco", "div64", "sumloc"]

#---- bench constants -----------------------------------------------------------
F_REF       = 250e6      # Hz, middle of 247-253 MHz
N           = 32
T_EDGE      = 100e-12    # reference 10-90 %
R_SRC       = 50.0
C_PAD       = 100e-15    # reference pad and input wire
C_LANE      = 30e-15     # lane input a side
C_LANE_WIRE = 20e-15     # lane buffer output wire a side, est. 150 um
T_STEP      = 2.5e-12    # 50 steps a VCO cycle
T_RESET     = 1e-9       # divider reset at the start

LANES = [f"l{k}{p}_{s}" for k in range(4) for p in "iq" for s in "pn"]

#---- probes --------------------------------------------------------------------
# Roles of measure.sample_errors, plus vtune at the monitor pin and the pump current.
PROBES = {
    "vp":    "v(xip.pa)",
    "vn":    "v(xip.na)",
    "ref":   "v(xip.ref_s)",
    "hp":    "v(xip.hp)",
    "hn":    "v(xip.hn)",
    "sp":    "v(xip.xsspd.fp)",
    "sn":    "v(xip.xsspd.fn)",
    "vdd":   "v(vdd)",
    "idd":   "i(vsup)",
    "vtune": "v(vtune_mon)",
    "ipump": "i(v.xip.vpump)",
}
ROLES = {k: v for k, v in PROBES.items() if k not in ("vtune", "ipump")}

# Nodes that hold vtune, preset by .ic. The IP's vtune port is the top-level net
# vtune_mon: an .ic on xip.vtune would be ignored.
FILTER_IC = ["xip.lf", "vtune_mon", "xip.xlpf.nr", "xip.xlpf.mid", "xip.xlpf.c1"]


#---- text of the corner --------------------------------------------------------
def corner_vdd(corner):
    return float(spicerun.corners()[corner]["vdd"])


def preamble(title, corner, levels=LEVELS):
    """Title, the corner's header, leaf cells, kit cells and the levels above."""
    lines = [title, spicerun.header_text(corner), spicerun.cells_text(LEAVES), f".include {KIT_CELLS}"]
    return lines + [f".include {ROOT}/ip/{b}.sp" for b in levels]


#---- stimuli -------------------------------------------------------------------
def band_levels(code):
    if isinstance(code, bool) or int(code) != code or not 0 <= code <= 31:
        raise ValueError(f"band code must be 0-31, not {code!r}")
    return {f"b{i}": (int(code) >> i) & 1 for i in range(5)}


def supplies():
    return ["vsup vdd 0 {vdd}"]


def reference(delay, f_ref=F_REF, node="ref_in"):
    """0/vdd square through 50 Ohm with 100 ps edges, first rise at delay."""
    per = 1.0 / f_ref
    ramp = T_EDGE / 0.8
    return [
        f"vref refsrc 0 pulse(0 {{vdd}} {delay:.6e} {ramp:.4e} {ramp:.4e} "
        f"{per / 2 - ramp:.6e} {per:.6e})",
        f"rref refsrc {node} {R_SRC:g}",
        f"cpad {node} 0 {C_PAD:.3e}",
    ]


def controls(band, *, pump, fll=False, vco=True, div=True, clk=True, hold=False):
    """Levels that the logic drives, standing in for the logic itself."""
    on = "{vdd}"
    level = {True: on, False: "0", 1: on, 0: "0"}
    lines = [f"v{k} {k} 0 {level[v]}" for k, v in band_levels(band).items()]
    enables = {"en_ref": True, "en_vco": vco, "en_sspd": True, "en_pump": pump,
               "en_fll": fll, "en_div": div, "en_lpf": True, "en_clk": clk, "hold": hold,
               "preset0": False, "preset1": False}
    lines += [f"v{k} {k} 0 {level[bool(v)]}" for k, v in enables.items()]
    # the TSPC nodes are dynamic while their clock rests, so the divider starts in reset
    lines.append(f"vrst rst_div 0 pwl(0 {{vdd}} {T_RESET:.3e} {{vdd}} {T_RESET + 50e-12:.3e} 0)")
    return lines


def instance():
    """The IP with its loads: logic inputs and eight lane buffers."""
    lines = [
        "xip ref_in b0 b1 b2 b3 b4 en_ref en_vco en_sspd en_pump en_fll en_div en_lpf en_clk",
        "+ hold preset0 preset1 rst_div clk_ctrl d64 win_lo win_hi vtune_mon",
        "+ " + " ".join(LANES[:8]),
        "+ " + " ".join(LANES[8:]) + " vdd 0 sumloc",
        "cclk clk_ctrl 0 3f",
        "cd64 d64    0 3f",
        "cwl  win_lo 0 2f",
        "cwh  win_hi 0 2f",
    ]
    lines += [f"c{name} {name} 0 {C_LANE + C_LANE_WIRE:.3e}" for name in LANES]
    return lines


# Settled amplitude-loop integrator of the whole IP at band 0, from runs at vtune near
# 0.6 V in bands 13, 8 and 19 less 2.8 mV a band, then moved by the vco bench's own
# change at band 0 when the flat reference took over the core's legs. At ss the old
# supply-only preset lay 37 mV low, and the amplitude then grew for 15 ns.
INTEGRATOR = {"tt": 0.7596, "ss": 0.8271, "ff": 0.6888}


def vco_start(band, corner):
    """Amplitude-loop integrators preset at their settled value, 25 ps kick a tank."""
    c0 = INTEGRATOR[corner] + 0.0028 * band
    kick = 4.6e-3 + 20e-3 * (corner_vdd(corner) - 1.2)
    return {"ic": {"xip.xvco.xa.c": round(c0, 4), "xip.xvco.xb.c": round(c0, 4)},
            "kick": f"{kick:.4g}"}


def start(vtune, band, corner):
    """Initial conditions of the filter and both cores, and the kicks."""
    ic = {n: f"{vtune:.4f}" for n in FILTER_IC}
    osc = vco_start(band, corner)
    ic.update({n: str(v) for n, v in osc["ic"].items()})
    # The quadrature divider's latches start balanced and at ss take 8 ns to divide,
    # with the tank 1.5 MHz slow until they do, so a 10 fC kick sets their state.
    return [
        ".ic " + " ".join(f"v({n})={v}" for n, v in ic.items()),
        f"ika xip.na xip.pa pulse(0 {osc['kick']} 10p 5p 5p 20p 1)",
        f"ikb xip.nb xip.pb pulse(0 {osc['kick']} 10p 5p 5p 20p 1)",
        "ikq xip.xquad.mi_n xip.xquad.mi_p pulse(0 0.4m 10p 5p 5p 20p 1)",
    ]


def control(save_name, vectors, t_stop, t_step=T_STEP, osdi=None):
    # KLU took 24 % less CPU than the default solver on 6 ns of the whole IP, with the
    # same operating point and waveforms within a few millivolts. Its first Newton pass
    # at the operating point warns of a singular matrix, which fails a run, so the
    # operating point starts from gmin stepping (noopiter).
    vectors = " ".join(vectors)
    return [
        f".tran {t_step:.3e} {t_stop:.6e} 0 {t_step:.3e}",
        ".options method=trap klu noopiter",
        ".control",
        "set num_threads=1",
    ] + ([f"pre_osdi {osdi}"] if osdi else []) + [
        "run",
        "rusage totiter trantime",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {save_name} {vectors}",
        ".endc",
        ".end",
    ]
