# ----------------------------------------------------------------------
# flow.py                 Routes ctrl with ORFS and reads its timing
# ----------------------------------------------------------------------
"""The netlist of make ctrl goes through the kit's stock ORFS flow in a work
folder of its own. The routed block is then timed at the slow and the fast
corner, one Liberty at a time, with the routed SPEF and the SDC's 5 %
derate. The phase edges are read from path reports traced through the gate
input that decides each edge, and a difference of two edges gets back the
derate of the cells that both paths share, as for a clock."""

import os
import re
import shutil
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from . import tool

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow/ctrl"
NETLIST = ROOT / "build/ctrl/ctrl.v"
KIT_LIBS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {
    "slow": KIT_LIBS / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": KIT_LIBS / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
RESULTS = "results/ihp-sg13g2/ctrl/base"
ROUTE_LOG = "logs/ihp-sg13g2/ctrl/base/5_2_route.log"

CORES = 2
FLOW_TIMEOUT_S = 1200
TIMING_TIMEOUT_S = 300

# SR3: non-overlap, phi1e lead and break-before-make at every corner
EDGE_MIN_NS = 0.3
EDGE_FIGURES = ("p2_fall_to_p1_rise", "p1_fall_to_p2_rise", "p1e_lead", "break_before_make")
SELECTS = ("SELP", "SELZ", "SELN")

PATH_MARK = re.compile(r"^figure-path\s+(\w+)\s+(min|max)\s*$")
SLACK_LINE = re.compile(r"^worst slack (min|max)\s+(\S+)\s*$")
POINT_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([v^])\s+(\S+)\s+\((.*)\)\s*$")
LAUNCH_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+[v^]\s+input external delay\s*$")
ARRIVAL_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")
INSTANCE_LINE = re.compile(r"^\s*(sg13g2_\w+)\s+(\\?\S+)\s*\(", re.M)
PHYSICAL_ONLY = re.compile(r"sg13g2_(fill|decap|antennanp)")
VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations\s*=\s*(\S+?)\.?\s*$", re.M)


class FlowError(Exception):
    """The flow or a timing report could not be run or read."""


@dataclass
class EdgePath:
    """One traced edge: its points as (pin, edge, ns from launch) and its delay."""
    points: list
    delay_ns: float


# ---------------------------------------------------------------- reports

def _number(text, what):
    try:
        return float(text)
    except ValueError:
        raise FlowError(f"unreadable {what}: {text!r}") from None


def parse_path(text, name="path"):
    """The EdgePath of one report_checks -format full report."""
    launch = arrival = None
    points = []
    for line in text.splitlines():
        if launch is None:
            match = LAUNCH_LINE.match(line)
            if match:
                launch = float(match[2])
            continue
        match = ARRIVAL_LINE.match(line)
        if match:
            arrival = float(match[1])
            break
        match = POINT_LINE.match(line)
        if match:
            points.append((match[4], match[3], float(match[2]) - launch))
    if launch is None:
        raise FlowError(f"{name}: no input external delay line, so no path was found")
    if arrival is None:
        raise FlowError(f"{name}: no data arrival time")
    if not points:
        raise FlowError(f"{name}: the path has no pins")
    return EdgePath(points, arrival - launch)


def parse_timing(text):
    """({'max': setup, 'min': hold} worst slacks, {name: (delay kind, EdgePath)}) of one timing.tcl output."""
    if "figure-end" not in text:
        raise FlowError("the timing report stops before its end")
    errors = [line.strip() for line in text.splitlines() if line.startswith(("figure-error", "Error", "[ERROR"))]
    if errors:
        raise FlowError(f"the timing report has an error: {errors[0]}")
    slacks, paths = {}, {}
    name = kind = None
    block = []

    def close():
        if name is not None:
            paths[name] = (kind, parse_path("\n".join(block), name))

    for line in text.splitlines():
        mark = PATH_MARK.match(line)
        if mark or line.startswith("figure-end"):
            close()
            if mark:
                name, kind, block = mark[1], mark[2], []
            else:
                name = None
            continue
        slack = SLACK_LINE.match(line)
        if slack:
            if slack[1] in slacks:
                raise FlowError(f"worst {slack[1]} slack printed twice")
            slacks[slack[1]] = _number(slack[2], f"worst {slack[1]} slack")
            continue
        if name is not None:
            block.append(line)
    missing = [kind for kind in ("max", "min") if kind not in slacks]
    if missing:
        raise FlowError(f"the timing report has no worst {' or '.join(missing)} slack")
    return slacks, paths


def parse_route_log(text):
    """Violations left by the detailed router, from its last DRT-0199 line."""
    counts = VIOLATIONS_LINE.findall(text)
    if not counts:
        raise FlowError("the detailed-route log has no 'Number of violations' line")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise FlowError(f"unreadable violation count: {counts[-1]!r}")
    return int(counts[-1])


def cell_changes(synthesised, routed):
    """Cells that the flow added, removed or swapped, from the two Verilog netlists."""
    def cells(text):
        return {name: cell for cell, name in INSTANCE_LINE.findall(text) if not PHYSICAL_ONLY.match(cell)}
    before, after = cells(synthesised), cells(routed)
    if not before:
        raise FlowError("the synthesised netlist has no kit cell")
    changes = [f"{name} removed" for name in sorted(before.keys() - after.keys())]
    changes += [f"{name} ({after[name]}) added" for name in sorted(after.keys() - before.keys())]
    changes += [f"{name} {before[name]} became {after[name]}" for name in sorted(before.keys() & after.keys())
                if before[name] != after[name]]
    return changes


# ---------------------------------------------------------------- figures

def shared_ns(late, early):
    """Derate that two traced edges count twice on the pins they share from the launch."""
    credit = 0.0
    for (pin_late, edge_late, time_late), (pin_early, edge_early, time_early) in zip(late.points, early.points):
        if (pin_late, edge_late) != (pin_early, edge_early):
            break
        credit = time_late - time_early
    return credit


def gap(paths, later, earlier):
    """Least time from edge earlier (a max path) to edge later (a min path)."""
    for name, kind in ((later, "min"), (earlier, "max")):
        if name not in paths:
            raise FlowError(f"the timing report has no path {name}")
        if paths[name][0] != kind:
            raise FlowError(f"path {name} is a {paths[name][0]} path, {kind} expected")
    early, late = paths[later][1], paths[earlier][1]
    return early.delay_ns - late.delay_ns + shared_ns(late, early)


def edge_figures(paths):
    """{figure: ns} of SR3 at one corner."""
    return {
        "p2_fall_to_p1_rise": min(gap(paths, "p1_rise_on_rise", "p2_fall_on_rise"),
                                  gap(paths, "p1e_rise_on_rise", "p2_fall_on_rise")),
        "p1_fall_to_p2_rise": min(gap(paths, "p2_rise_on_fall", "p1_fall_on_fall_late"),
                                  gap(paths, "p2_rise_on_fall", "p1e_fall_on_fall")),
        "p1e_lead": gap(paths, "p1_fall_on_fall_early", "p1e_fall_on_fall"),
        "break_before_make": min(gap(paths, f"{rising}_rise", f"{falling}_fall")
                                 for rising in SELECTS for falling in SELECTS if rising != falling),
    }


def worst(values, kind):
    """The least of a figure over corners for kind 'min'; only 'min' is a worst here."""
    if kind != "min":
        raise FlowError(f"no worst rule for {kind!r}")
    values = list(values)
    if not values:
        raise FlowError("no corner gave the figure")
    return min(values)


def judge(figures):
    """Messages for every SR3 figure under EDGE_MIN_NS."""
    return [f"{name} = {value:.3f} ns is under {EDGE_MIN_NS} ns"
            for name, value in figures.items()
            if any(name.startswith(edge) for edge in EDGE_FIGURES) and value < EDGE_MIN_NS]


# ---------------------------------------------------------------- running

def run_tool(command, folder, timeout_s, log, env=None):
    return tool.run_tool(command, folder, timeout_s, log, FlowError, env)


def run_flow(folder, netlist=NETLIST):
    """ORFS from the netlist to a routed block in folder/orfs; returns its work folder."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").exists():
        raise FlowError("FLOW_HOME does not name an ORFS flow folder")
    if not netlist.exists():
        raise FlowError(f"{netlist} is missing; run make ctrl")
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    run_tool(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={work}",
              f"NUM_CORES={CORES}", f"CTRL_NETLIST={netlist}", f"CTRL_FLOW_DIR={FLOW_DIR}"],
             folder, FLOW_TIMEOUT_S, folder / "flow.log")
    return work


def run_timing(folder, work, corner):
    """timing.tcl on the routed block at one corner; returns its output."""
    results = work / RESULTS
    needed = [results / "6_final.odb", results / "6_final.spef", CORNERS[corner], FLOW_DIR / "ctrl.sdc"]
    missing = [str(path) for path in needed if not path.exists()]
    if missing:
        raise FlowError(f"missing for the {corner} timing: {', '.join(missing)}")
    env = dict(os.environ, CTRL_LIBERTY=str(CORNERS[corner]), CTRL_ODB=str(needed[0]),
               CTRL_SPEF=str(needed[1]), CTRL_SDC=str(needed[3]))
    return run_tool(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW_DIR / "timing.tcl")],
                    folder, TIMING_TIMEOUT_S, folder / f"timing_{corner}.log", env)


def route(folder):
    """The routed work folder and its violation count, once the cells are found unchanged."""
    work = run_flow(folder)
    if not (work / ROUTE_LOG).exists():
        raise FlowError(f"the flow wrote no {ROUTE_LOG}")
    violations = parse_route_log((work / ROUTE_LOG).read_text())
    routed = work / RESULTS / "6_final.v"
    if not routed.exists():
        raise FlowError(f"the flow wrote no {routed}")
    changes = cell_changes(NETLIST.read_text(), routed.read_text())
    if changes:
        raise FlowError(f"the flow changed the cells of ctrl: {', '.join(changes[:5])}")
    return work, violations


def measure(folder):
    """{figure: value} of one flow run in folder."""
    start = time.monotonic()
    work, violations = route(folder)
    figures = {"route_violations": violations}
    slacks = {}
    for corner in CORNERS:
        corner_slacks, paths = parse_timing(run_timing(folder, work, corner))
        slacks[corner] = corner_slacks
        for name, value in edge_figures(paths).items():
            figures[f"{name}_{corner}_ns"] = value
    figures["setup_slack_ns"] = worst((slacks[corner]["max"] for corner in CORNERS), "min")
    figures["hold_slack_ns"] = worst((slacks[corner]["min"] for corner in CORNERS), "min")
    figures["wall_s"] = round(time.monotonic() - start)
    return figures


def main(arguments):
    # route FOLDER: the routed block alone, for make routed-ctrl
    if arguments[:1] == ["route"] and len(arguments) == 2:
        try:
            work, violations = route(Path(arguments[1]).resolve())
        except FlowError as error:
            print(f"flow: {error}", file=sys.stderr)
            return 1
        print(f"route_violations = {violations}")
        return 1 if violations else 0
    if arguments:
        print("usage: python3 -m laboost.flow [route FOLDER]", file=sys.stderr)
        return 2

    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="flow-"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = measure(folder)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    problems = judge(figures)
    for problem in problems:
        print(f"flow: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
