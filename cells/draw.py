#!/usr/bin/env python3
# ----------------------------------------------------------------------
# draw.py                 Types out xschem schematics from cell tables
# ----------------------------------------------------------------------
"""Reads cells/NAME.cir and writes cells/NAME.sch.

The table is an ngspice subcircuit with one kit device a line and the
reason for its size after a '$'. Every pin gets a net label, so the
schematic netlists to exactly the devices of the table.
"""

import re
import sys
from pathlib import Path

# symbol, pin offsets in the order of the table's nodes
SYMBOLS = {
    "sg13_lv_nmos": ("sg13g2_pr/sg13_lv_nmos.sym", [(20, -30), (-20, 0), (20, 30), (20, 0)]),
    "sg13_lv_pmos": ("sg13g2_pr/sg13_lv_pmos.sym", [(20, 30), (-20, 0), (20, -30), (20, 0)]),
    "cap_cmim": ("sg13g2_pr/cap_cmim.sym", [(0, -30), (0, 30)]),
    "cparasitic": ("sg13g2_pr/cap_cpara.sym", [(0, -30), (0, 30)]),
    "rppd": ("sg13g2_pr/rppd.sym", [(0, -30), (0, 30)]),
    "rhigh": ("sg13g2_pr/rhigh.sym", [(0, -30), (0, 30)]),
}
COLUMN, ROW, PER_ROW = 700, 160, 3


class TableError(Exception):
    pass


def read_table(path):
    """(name, ports, devices); each device is (name, nodes, model, values, reason)."""
    name, ports, devices = None, [], []
    for number, line in enumerate(path.read_text().split("\n"), 1):
        body, _, reason = line.partition("$")
        words = body.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name, ports = words[1], words[2:]
        elif words[0].lower() == ".ends":
            break
        elif words[0][0] in "Xx":
            model = next((word for word in words[1:] if word in SYMBOLS), None)
            if model is None:
                raise TableError(f"{path}:{number}: no kit device in '{line.strip()}'")
            at = words.index(model)
            values = dict(word.split("=", 1) for word in words[at + 1:])
            nodes = words[1:at]
            if model in ("rppd", "rhigh"):
                values["body"] = nodes.pop(2)
            if len(nodes) != len(SYMBOLS[model][1]):
                raise TableError(f"{path}:{number}: {model} takes {len(SYMBOLS[model][1])} nodes")
            if not reason.strip():
                raise TableError(f"{path}:{number}: {words[0]} has no reason after '$'")
            devices.append((words[0][1:], nodes, model, values, reason.strip()))
        else:
            raise TableError(f"{path}:{number}: only kit devices are allowed, not '{line.strip()}'")
    if not name:
        raise TableError(f"{path}: no .subckt line")
    return name, ports, devices


def escape(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def schematic(source, name, ports, devices):
    lines = [
        "v {xschem version=3.4.8RC file_version=1.2}",
        "G {}",
        "K {}",
        "V {}",
        "S {}",
        "E {}",
        f"T {{{escape(name)}.sch  typed out by cells/draw.py from {source.name}}} -600 -400 0 0 0.4 0.4 {{}}",
    ]
    for index, port in enumerate(ports):
        lines.append(f"C {{iopin.sym}} -600 {index * 20 - 300} 0 0 {{name=p{index + 1} lab={port}}}")
    labels = 0
    for index, (device, nodes, model, values, reason) in enumerate(devices):
        x = (index % PER_ROW) * COLUMN
        y = (index // PER_ROW) * ROW
        symbol, pins = SYMBOLS[model]
        attributes = " ".join([f"name={device}", *(f"{key}={escape(value)}" for key, value in values.items()),
                               f"model={model}", "spiceprefix=X"])
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        for node, (dx, dy) in zip(nodes, pins):
            labels += 1
            flip = 1 if dx < 0 else 0
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{labels} lab={node}}}")
        lines.append(f"T {{{escape(reason)}}} {x + 120} {y - 10} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def main(paths):
    for path in map(Path, paths):
        name, ports, devices = read_table(path)
        if name != path.stem:
            raise TableError(f"{path}: the subcircuit is {name}, not {path.stem}")
        path.with_suffix(".sch").write_text(schematic(path, name, ports, devices))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except TableError as error:
        sys.exit(f"draw.py: {error}")
