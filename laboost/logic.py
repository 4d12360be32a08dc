# ----------------------------------------------------------------------
# logic.py                Runs the ctrl bench in Icarus Verilog
# ----------------------------------------------------------------------
"""The kit's Verilog cell models give every path a delay of zero, so the
phase order of ctrl cannot be seen with them alone. The bench is annotated
with an SDF file written here from the kit's typical Liberty instead."""

import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

from . import tool

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CELL_MODELS = KIT / "libs.ref/sg13g2_stdcell/verilog"
LIBERTY = KIT / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
DESIGN = ROOT / "rtl/ctrl.sv"
BENCH = ROOT / "benches/ctrl_tb.sv"
FIGURES = ("failures", "reset_unknown")

COMPILE_TIMEOUT_S = 120
RUN_TIMEOUT_S = 300

# delay operating point
# Inner nets carry one or two gate inputs. The outputs drive switch gates
# whose load is not extracted yet, so they get a round 65 fF.
SLEW_NS = 0.1
INNER_LOAD_PF = 0.005
OUTPUT_LOAD_PF = 0.0648

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\w+)\s*\((.*?)\)\s*;", re.M | re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(\w+)\s*\)")
OUTPUT_PORT = re.compile(r"^\s*output\s+(?:logic\s+|wire\s+)?(\w+)", re.M)
BRACE = re.compile(r"[{}]")
TOKEN = re.compile(r'"[^"]*"|[{}();:,]|[^\s{}();:,"]+')


class LogicError(Exception):
    """The logic bench could not be run or read."""


# ---------------------------------------------------------------- liberty

def _group(tokens, i):
    """One Liberty group body from tokens[i] (after its '{') to its '}'; returns (group, next index)."""
    group = {"attrs": {}, "groups": []}
    while tokens[i] != "}":
        name = tokens[i]
        if tokens[i + 1] == ":":
            group["attrs"][name] = tokens[i + 2].strip('"')
            i += 3
        elif tokens[i + 1] == "(":
            i += 2
            args = []
            while tokens[i] != ")":
                if tokens[i] != ",":
                    args.append(tokens[i].strip('"'))
                i += 1
            i += 1
            if tokens[i] == "{":
                child, i = _group(tokens, i + 1)
                child.update(name=name, args=args)
                group["groups"].append(child)
                continue
            group["attrs"][name] = args
        else:
            raise LogicError(f"unreadable Liberty near '{name} {tokens[i + 1]}'")
        if tokens[i] == ";":
            i += 1
    return group, i + 1


def liberty_cell(text, name):
    """The parsed cell group of one cell of a Liberty text."""
    match = re.search(rf"\bcell\s*\(\s*\"?{name}\"?\s*\)\s*\{{", text)
    if not match:
        raise LogicError(f"cell {name} is not in {LIBERTY}")
    depth, end = 1, match.end()
    while depth:
        brace = BRACE.search(text, end)
        if not brace:
            raise LogicError(f"cell {name} does not end in {LIBERTY}")
        depth += 1 if brace[0] == "{" else -1
        end = brace.end()
    body = re.sub(r"/\*.*?\*/", "", text[match.end():end], flags=re.S).replace("\\\n", " ")
    cell, _ = _group(TOKEN.findall(body), 0)
    return cell


def _interpolate(axis, value):
    """Lower index and weight of value on axis, extrapolating past its ends."""
    k = max(0, min(len(axis) - 2, sum(1 for point in axis if point <= value) - 1))
    return k, (value - axis[k]) / (axis[k + 1] - axis[k])


def table_value(table, slew_ns, load_pf):
    """Bilinear look-up of a delay table at one input slew and output load."""
    slews = [float(x) for x in table["attrs"]["index_1"][0].split(",")]
    loads = [float(x) for x in table["attrs"]["index_2"][0].split(",")]
    rows = [[float(x) for x in row.split(",")] for row in table["attrs"]["values"]]
    i, u = _interpolate(slews, slew_ns)
    j, v = _interpolate(loads, load_pf)
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def cell_arcs(cell, load_pf):
    """{(input, output): (rise ns, fall ns)} of a parsed cell at one load."""
    arcs = {}
    for pin in cell["groups"]:
        if pin["name"] != "pin" or pin["attrs"].get("direction") != "output":
            continue
        for timing in pin["groups"]:
            if timing["name"] != "timing":
                continue
            tables = {table["name"]: table for table in timing["groups"]}
            arcs[timing["attrs"]["related_pin"], pin["args"][0]] = (
                table_value(tables["cell_rise"], SLEW_NS, load_pf),
                table_value(tables["cell_fall"], SLEW_NS, load_pf))
    return arcs


# ---------------------------------------------------------------- sdf

def write_sdf(path, design=DESIGN, liberty=LIBERTY):
    """An SDF file with the typical Liberty delay of every kit cell that the design instantiates."""
    source = re.sub(r"//[^\n]*", "", design.read_text())
    outputs = set(OUTPUT_PORT.findall(source))
    instances = INSTANCE.findall(source)
    if not instances:
        raise LogicError(f"no kit cell found in {design}")
    text = liberty.read_text()
    cells = {}
    lines = ["(DELAYFILE", ' (SDFVERSION "3.0")', ' (DESIGN "ctrl")', " (DIVIDER .)", " (TIMESCALE 1ns)"]
    for cell_type, instance, pins in instances:
        connections = dict(CONNECTION.findall(pins))
        cells.setdefault(cell_type, liberty_cell(text, cell_type))
        output_nets = [net for net in connections.values() if net in outputs]
        arcs = cell_arcs(cells[cell_type], OUTPUT_LOAD_PF if output_nets else INNER_LOAD_PF)
        if not arcs:
            raise LogicError(f"{cell_type} has no delay arc in {liberty}")
        lines.append(f' (CELL (CELLTYPE "{cell_type}") (INSTANCE {instance})')
        lines.append("  (DELAY (ABSOLUTE")
        lines += [f"   (IOPATH {source_pin} {output_pin} ({rise:.3f}) ({fall:.3f}))"
                  for (source_pin, output_pin), (rise, fall) in sorted(arcs.items())]
        lines.append("  )))")
    lines.append(")")
    path.write_text("\n".join(lines) + "\n")
    return path


# ---------------------------------------------------------------- running

def run_tool(command, folder, timeout_s, log, env=None):
    return tool.run_tool(command, folder, timeout_s, log, LogicError, env)


def figures(text):
    """{name: int} of the figure lines of a bench output; raises LogicError if one is missing or unreadable."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match[1] not in FIGURES:
            continue
        if not re.fullmatch(r"\d+", match[2]):
            raise LogicError(f"unreadable figure line: {line.strip()!r}")
        value = int(match[2])
        if found.get(match[1], value) != value:
            raise LogicError(f"{match[1]} printed twice with different values")
        found[match[1]] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise LogicError(f"the bench printed no {' and no '.join(repr(name + ' = N') for name in missing)} line")
    return found


def run_bench(folder, design=DESIGN, bench=BENCH, iverilog="iverilog", vvp="vvp",
              compile_timeout_s=COMPILE_TIMEOUT_S, run_timeout_s=RUN_TIMEOUT_S):
    """Compile and run the bench in folder; returns (bench output, figures)."""
    folder.mkdir(parents=True, exist_ok=True)
    for tool in (iverilog, vvp):
        if not shutil.which(tool):
            raise LogicError(f"{tool} is not installed or not on PATH")
    sdf = write_sdf(folder / "ctrl_typ.sdf", design)

    # compile
    # -gspecify keeps the cells' path delays, which the SDF file then sets.
    program = folder / "ctrl_tb.vvp"
    run_tool([iverilog, "-g2012", "-gspecify", "-o", str(program), str(bench), str(design),
              "-l", str(CELL_MODELS / "sg13g2_stdcell.v"), "-l", str(CELL_MODELS / "sg13g2_udp.v")],
             folder, compile_timeout_s, folder / "compile.log")
    if not program.exists():
        raise LogicError(f"{iverilog} wrote no {program.name}; see {folder / 'compile.log'}")

    # simulate
    output = run_tool([vvp, "-n", str(program), f"+sdf={sdf}"], folder, run_timeout_s, folder / "simulate.log")
    sdf_problems = [line.strip() for line in output.splitlines() if re.match(r"\s*SDF (ERROR|WARNING)", line)]
    if sdf_problems:
        raise LogicError(f"the delays were not annotated: {sdf_problems[0]}")
    if "$finish called" not in output:
        raise LogicError("the simulation ended without reaching $finish")
    return output, figures(output)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic-"))
    try:
        output, found = run_bench(folder)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for line in output.splitlines():
        match = FIGURE_LINE.match(line)
        if not (match and match[1] in FIGURES):
            print(line)
    for name in FIGURES:
        print(f"{name} = {found[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
