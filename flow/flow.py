#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# flow.py   stock OpenROAD flow and routed timing of the logic
#-------------------------------------------------------------------------------
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM_DIR = FLOW_HOME / "platforms" / "ihp-sg13g2"
STAGES = ("synth", "floorplan", "place", "cts", "route")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class ReportError(Exception):
    """A report that is missing, incomplete or not understood."""


#---- report parsing -----------------------------------------------------------
SECTIONS = ("summary", "annotation", "limits", "slack", "paths", "setup", "end")


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text(errors="replace")


def sections(text):
    """The report of timing.tcl cut at its '== name' lines, all of them present."""
    found = re.findall(r"^== (\w+)\s*$", text, re.M)
    if tuple(found) != SECTIONS:
        raise ReportError(f"sections {found}, expected {list(SECTIONS)}")
    parts = re.split(r"^== \w+\s*$", text, flags=re.M)
    return dict(zip(SECTIONS, parts[1:]))


def worst_slack(text, side):
    """The one 'worst slack max|min' figure of an OpenSTA report, in ns."""
    found = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise ReportError(f"{len(found)} 'worst slack {side}' lines, one expected")
    try:
        value = float(found[0])
    except ValueError:
        raise ReportError(f"worst slack {side}: '{found[0]}' is no number") from None
    if value != value or abs(value) > 1e6:
        raise ReportError(f"worst slack {side}: {found[0]}, so nothing is constrained")
    return value


def path_slacks(text):
    """Slack of each path of report_checks, by path type, in report order."""
    slacks = {"max": [], "min": []}
    side = None
    for line in text.splitlines():
        kind = re.match(r"^Path Type: (max|min)\s*$", line)
        if kind:
            side = kind.group(1)
            continue
        slack = re.match(rf"^\s*{NUMBER}\s+slack \((MET|VIOLATED)\)\s*$", line)
        if slack:
            if side is None:
                raise ReportError("a slack line outside a path")
            value = float(slack.group(1))
            if (value < 0) != (slack.group(2) == "VIOLATED"):
                raise ReportError(f"slack {value} marked {slack.group(2)}")
            slacks[side].append(value)
            side = None
    return slacks


def labelled(text, name, kind=float):
    found = re.findall(rf"^{name} (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise ReportError(f"{len(found)} '{name}' lines, one expected")
    try:
        return kind(found[0])
    except ValueError:
        raise ReportError(f"{name}: '{found[0]}' is no number") from None


def corner_figures(text):
    """Setup and hold slack, cells, area and checks of one corner's report."""
    part = sections(text)
    setup = worst_slack(part["slack"], "max")
    hold = worst_slack(part["slack"], "min")
    paths = path_slacks(part["paths"])
    for side, worst in (("max", setup), ("min", hold)):
        if not paths[side]:
            raise ReportError(f"no {side} path in the report")
        if abs(paths[side][0] - worst) > 1e-3:
            raise ReportError(f"the first {side} path's slack {paths[side][0]} is not the worst slack {worst}")
    figures = {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "cells": labelled(part["summary"], "cells", int),
        "cell_area_um2": labelled(part["summary"], "cell_area_um2"),
        "unannotated_nets": labelled(part["summary"], "unannotated_nets", int),
        "limit_violations": len(re.findall(r"\(VIOLATED\)", part["limits"])),
        "setup_warnings": len([line for line in part["setup"].splitlines() if line.strip()]),
    }
    if figures["cells"] <= 0 or figures["cell_area_um2"] <= 0:
        raise ReportError("no cells in the routed design")
    if figures["unannotated_nets"]:
        raise ReportError(f"{figures['unannotated_nets']} loaded nets have no parasitics")
    if figures["setup_warnings"]:
        raise ReportError(f"check_setup reports {figures['setup_warnings']} lines, so some paths go untimed")
    return figures


def worst_over(corners, figure):
    """The least value of a figure over the corners."""
    if not corners:
        raise ReportError("no corner timed")
    return min(figures[figure] for figures in corners.values())


def route_violations(log, drc):
    """Violations left by the detailed router, from its log and its marker report."""
    found = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log, re.M)
    if not found:
        raise ReportError("no violation count in the detailed routing log")
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", log, re.M):
        raise ReportError("detailed routing did not complete")
    markers = len(re.findall(r"^violation type:", drc, re.M))
    if markers != int(found[-1]):
        raise ReportError(f"the router counts {found[-1]} violations and its report holds {markers}")
    return markers


def antenna_violations(log):
    """Nets that break the antenna rule after detailed routing."""
    found = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$", log, re.M)
    if not found:
        raise ReportError("no antenna check in the detailed routing log")
    return int(found[-1])


#---- flow ---------------------------------------------------------------------
def tool(name):
    found = shutil.which(name)
    if not found:
        raise SystemExit(f"flow.py: {name} is not on PATH")
    return found


def run_stage(stage, work, cores, log):
    command = [
        "make", "-C", str(FLOW_HOME),
        f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
        f"SUMLOC_ROOT={ROOT}",
        f"WORK_HOME={work}",
        f"NUM_CORES={cores}",
        f"OPENROAD_EXE={tool('openroad')}",
        f"OPENSTA_EXE={tool('sta')}",
        f"YOSYS_EXE={tool('yosys')}",
        stage,
    ]
    with open(log, "w") as stream:
        return subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT).returncode == 0


def run_timing(corner, routed, folder):
    environment = dict(
        os.environ,
        FLOW_CORNER=corner,
        FLOW_TIMING_DIR=str(folder),
        FLOW_LIBERTY=str(PLATFORM_DIR / "lib" / LIBERTY[corner]),
        FLOW_ROUTED_ODB=str(routed),
        FLOW_SDC=str(ROOT / "flow" / "sumloc_ctrl.sdc"),
        FLOW_RCX_RULES=str(PLATFORM_DIR / "rcx_patterns.rules"),
    )
    command = [tool("openroad"), "-exit", "-no_init", "-threads", "1", str(ROOT / "flow" / "timing.tcl")]
    with open(folder / f"{corner}.log", "w") as stream:
        return subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment,
                              cwd=folder).returncode == 0


def main():
    parser = argparse.ArgumentParser(description="stock OpenROAD flow of sumloc_ctrl")
    parser.add_argument("--dir", help="work folder (default $SIGNOFF_DIR/flow, else runs/flow)")
    parser.add_argument("--cores", type=int, default=2, help="threads of the flow's steps")
    args = parser.parse_args()

    if args.dir:
        work = Path(args.dir).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "runs" / "flow"
    scratch = [ROOT / "runs", ROOT / "build"]
    inside = work == ROOT or ROOT in work.parents
    if inside and not any(work == folder or folder in work.parents for folder in scratch):
        raise SystemExit(f"flow.py: {work} lies in the source tree")
    for folder in ("logs", "objects", "reports", "results", "timing"):
        shutil.rmtree(work / folder, ignore_errors=True)
    (work / "timing").mkdir(parents=True)
    start = time.monotonic()

    #---- stages ----
    failures = 0
    for stage in STAGES:
        if failures or not run_stage(stage, work, args.cores, work / f"{stage}.log"):
            print(f"flow.py: stage {stage} {'not run' if failures else 'failed'}, see {work / stage}.log",
                  file=sys.stderr)
            failures += 1

    #---- routed timing, one corner a session ----
    results = work / "results" / "ihp-sg13g2" / "sumloc_ctrl" / "base"
    timed = {}
    if failures:
        failures += len(LIBERTY)
    else:
        with ThreadPoolExecutor(max_workers=min(args.cores, len(LIBERTY))) as pool:
            runs = {corner: pool.submit(run_timing, corner, results / "5_route.odb", work / "timing")
                    for corner in LIBERTY}
        for corner, done in runs.items():
            if done.result():
                timed[corner] = corner_figures(read_report(work / "timing" / f"{corner}.rpt"))
            else:
                print(f"flow.py: timing at {corner} failed, see {work / 'timing' / corner}.log",
                      file=sys.stderr)
                failures += 1

    #---- figures ----
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {failures}")
    if not failures:
        logs = work / "logs" / "ihp-sg13g2" / "sumloc_ctrl" / "base"
        reports = work / "reports" / "ihp-sg13g2" / "sumloc_ctrl" / "base"
        route_log = read_report(logs / "5_2_route.log")
        print(f"setup_slack_ns = {worst_over(timed, 'setup_slack_ns'):.4f}")
        print(f"hold_slack_ns = {worst_over(timed, 'hold_slack_ns'):.4f}")
        print(f"route_violations = {route_violations(route_log, read_report(reports / '5_route_drc.rpt'))}")
        print(f"antenna_violations = {antenna_violations(route_log)}")
        for corner, figures in timed.items():
            print(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.4f}")
            print(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.4f}")
            print(f"limit_violations_{corner} = {figures['limit_violations']}")
        print(f"cells = {timed['slow']['cells']}")
        print(f"cell_area_um2 = {timed['slow']['cell_area_um2']:.1f}")
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    print(f"wall_minutes = {(time.monotonic() - start) / 60:.2f}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ReportError as error:
        print(f"flow.py: {error}", file=sys.stderr)
        sys.exit(1)
