#-------------------------------------------------------------------------------
# spicerun.py   run a plain deck at one corner outside signoff
#-------------------------------------------------------------------------------
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
KIT_CELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# kit corner sections
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = (None, "typ", "wcs", "bcs")

# a figure is a log line "name = number"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s|$)")


def corners():
    """The corners of the locked limits file, by name."""
    data = tomllib.loads((ROOT / "signoff" / "sumloc.limits.toml").read_text())
    return {c["name"]: c for c in data["corner"]}


def header(corner):
    """SPICE lines equal in effect to signoff's header for this corner."""
    return settings_header(corner, corners()[corner])


def settings_header(name, c):
    """The header of explicit settings: process, vdd, temp, res, cap, hbt and params."""
    for kind in ("res", "cap", "hbt"):
        if c.get(kind) not in PASSIVES:
            raise ValueError(f"settings {name}: {kind} must be typ, wcs or bcs, not {c.get(kind)!r}")
    if c.get("process") not in PROCESSES:
        raise ValueError(f"settings {name}: process must be one of {', '.join(PROCESSES)}, not {c.get('process')!r}")
    res = {"wcs": "res_wcs", "bcs": "res_bcs"}.get(c.get("res"), "res_typ")
    cap = {"wcs": "cap_wcs", "bcs": "cap_bcs"}.get(c.get("cap"), "cap_typ")
    hbt = {"wcs": "hbt_wcs", "bcs": "hbt_bcs"}.get(c.get("hbt"), "hbt_typ")
    p = c["process"]
    lines = [
        f"* {name}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{p}",
        f".lib {MODELS}/cornerMOShv.lib mos_{p}",
        f".lib {MODELS}/cornerRES.lib {res}",
        f".lib {MODELS}/cornerCAP.lib {cap}",
        f".lib {MODELS}/cornerHBT.lib {hbt}",
        f".lib {MODELS}/cornerDIO.lib dio_{p}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    for k, v in c.get("params", {}).items():
        lines.append(f".param {k}={v}")
    return "\n".join(lines) + "\n"


def header_text(corner):
    """The corner's model lines: signoff's header under signoff, else header(corner)."""
    path = os.environ.get("SIGNOFF_HEADER")
    if path:
        return Path(path).read_text()
    return header(corner)


def cells_text(leaves):
    """Leaf cells: signoff's netlist under signoff, else the ip/ files of leaves."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        return Path(path).read_text()
    return "\n".join((ROOT / "ip" / f"{b}.sp").read_text() for b in leaves)


def prepare(run_dir):
    """A run folder with the kit's .spiceinit beside the deck."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    # Decks that run side by side share a folder, and an ngspice that read a .spiceinit
    # while another run rewrote it loaded no OSDI models. The file is left alone when it
    # is already there, and otherwise renamed into place whole.
    source = KIT / "libs.tech" / "ngspice" / ".spiceinit"
    target = run_dir / ".spiceinit"
    if not (target.exists() and target.read_bytes() == source.read_bytes()):
        fd, tmp = tempfile.mkstemp(dir=run_dir, prefix=".spiceinit.")
        os.close(fd)
        shutil.copy(source, tmp)
        os.replace(tmp, target)
    return run_dir


def log_failures(log):
    """Lines of an ngspice log that void the run. Gmin and source stepping may fail on
    the way to an operating point that the transient then finds, so those two lines
    alone do not fail a run. A singular matrix met inside gmin stepping, when the very
    next line says that stepping completed, is a step that gmin then carried and passes
    too; anywhere else it fails."""
    lines = [l for l in log.splitlines() if l.strip()]
    bad = []
    for k, line in enumerate(lines):
        if not re.search(r"\berror\b|failed|singular|timestep too small", line, re.I):
            continue
        if re.search(r"gmin stepping failed|source stepping failed", line, re.I):
            continue
        after = lines[k + 1] if k + 1 < len(lines) else ""
        if (re.search(r"singular matrix", line, re.I)
                and re.search(r"gmin stepping completed", after, re.I)):
            continue
        bad.append(line)
    return bad


def run(deck_text, run_dir, name="deck"):
    """Run one deck in run_dir; return (figures, log). A failed run raises."""
    run_dir = prepare(run_dir)
    deck = run_dir / f"{name}.sp"
    deck.write_text(deck_text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent), ROOT=str(ROOT))
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, env=env,
                          capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (run_dir / f"{name}.log").write_text(log)
    bad = log_failures(log)
    if proc.returncode != 0 or bad:
        raise RuntimeError(f"ngspice run {deck} failed: " + "; ".join(bad[:5]))
    return figures(log), log


def cpu_minutes():
    """User and system time of this process and its finished children, in minutes."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    s = resource.getrusage(resource.RUSAGE_SELF)
    return (r.ru_utime + r.ru_stime + s.ru_utime + s.ru_stime) / 60.0


def figures(text):
    """Every 'name = number' line of a log, the last value of each name."""
    out = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def render(template, run_dir, values):
    """The deck with {ROOT}, {RUN}, {KITCELLS} and every --set name filled in."""
    text = template.replace("{ROOT}", str(ROOT)).replace("{RUN}", str(Path(run_dir).resolve()))
    text = text.replace("{KITCELLS}", str(KIT_CELLS))
    for k, v in values.items():
        text = text.replace("{" + k + "}", str(v))
    return text


def explicit_header(a):
    """The corner's header, or with any explicit setting given, the settings' header."""
    given = {k: getattr(a, k) for k in ("process", "vdd", "temp", "res", "cap", "hbt")
             if getattr(a, k) is not None}
    if not given and not a.param:
        return header(a.corner)
    settings = dict(corners()[a.corner])
    settings.update(given)
    params = dict(settings.get("params", {}))
    for kv in a.param:
        k, sep, v = kv.partition("=")
        if not sep or not k.strip() or not v.strip():
            raise ValueError(f"--param {kv!r}: expected k=v")
        params[k.strip()] = v.strip()
    settings["params"] = params
    name = a.corner + " with " + ", ".join(f"{k}={v}" for k, v in {**given, **params}.items())
    return settings_header(name, settings)


def main(argv=None):
    ap = argparse.ArgumentParser(
        description="Run a plain ngspice deck of the project at one corner, outside signoff.")
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--dir", required=True)
    ap.add_argument("--set", action="append", default=[], help="k=v substituted for {k}")

    # explicit settings, each replacing the corner's own
    ap.add_argument("--process", choices=PROCESSES)
    ap.add_argument("--vdd", type=float)
    ap.add_argument("--temp", type=float)
    ap.add_argument("--res", choices=PASSIVES[1:])
    ap.add_argument("--cap", choices=PASSIVES[1:])
    ap.add_argument("--hbt", choices=PASSIVES[1:])
    ap.add_argument("--param", action="append", default=[], help="k=v as .param k=v in the header")
    a = ap.parse_args(argv)
    values = dict(kv.split("=", 1) for kv in a.set)
    body = render(Path(a.deck).read_text(), a.dir, values)

    # the corner's header goes after the deck's title line
    title, _, rest = body.partition("\n")
    text = title + "\n" + explicit_header(a) + rest
    figs, _ = run(text, a.dir, name=Path(a.deck).stem)
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    sys.exit(main())
