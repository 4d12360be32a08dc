#!/usr/bin/env python3
# ----------------------------------------------------------------------
# ctrl_spice.py           Writes the ctrl gate netlist as SPICE
# ----------------------------------------------------------------------
"""Turns the Yosys JSON netlist of ctrl into a SPICE subcircuit of kit cells.

Usage: ctrl_spice.py NETLIST.json CELLS.spice OUT.spice
"""

import json
import re
import sys
from pathlib import Path

TOP = "ctrl"
SUPPLIES = ["VDD", "VSS"]


class NetlistError(Exception):
    pass


def kit_pin_orders(path):
    """Cell name to its pin order, from the .subckt lines of the kit's SPICE."""
    orders = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            orders[words[1]] = words[2:]
    if not orders:
        raise NetlistError(f"{path}: no .subckt found")
    return orders


def net_names(module):
    """Bit number to net name, ports first, then public wires."""
    names = {}
    for port, body in module["ports"].items():
        for index, bit in enumerate(body["bits"]):
            names.setdefault(bit, port if len(body["bits"]) == 1 else f"{port}[{index}]")
    for wire, body in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(body["bits"]):
            label = wire if len(body["bits"]) == 1 else f"{wire}[{index}]"
            names.setdefault(bit, re.sub(r"[^A-Za-z0-9_\[\]]", "_", label.lstrip("\\$")))
    return names


def subcircuit(module, orders):
    names = net_names(module)
    ports = [port for port in module["ports"]]
    lines = [f".subckt {TOP} {' '.join(ports + SUPPLIES)}"]
    generated = 0
    for instance, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in orders:
            raise NetlistError(f"instance {instance}: cell {kind} is not in the kit's SPICE")
        nodes = []
        for pin in orders[kind]:
            if pin in SUPPLIES:
                nodes.append(pin)
                continue
            bits = cell["connections"].get(pin)
            if not bits:
                raise NetlistError(f"instance {instance} ({kind}): pin {pin} is not connected")
            if len(bits) != 1 or not isinstance(bits[0], int):
                raise NetlistError(f"instance {instance} ({kind}): pin {pin} is tied to {bits}, map constants to tie cells")
            nodes.append(names[bits[0]])
        extra = set(cell["connections"]) - set(orders[kind])
        if extra:
            raise NetlistError(f"instance {instance} ({kind}): pins {sorted(extra)} are not in the kit's SPICE")
        if instance.startswith("$"):
            generated += 1
            label = f"gate_{generated}"
        else:
            label = re.sub(r"[^A-Za-z0-9_]", "_", instance.lstrip("\\"))
        lines.append(f"X{label} {' '.join(nodes)} {kind}")
    lines.append(f".ends {TOP}")
    return lines


def main(arguments):
    if len(arguments) != 3:
        raise NetlistError("usage: ctrl_spice.py NETLIST.json CELLS.spice OUT.spice")
    source, cells, target = arguments
    design = json.loads(Path(source).read_text())
    if TOP not in design.get("modules", {}):
        raise NetlistError(f"{source}: no module {TOP}")
    body = subcircuit(design["modules"][TOP], kit_pin_orders(cells))
    banner = [
        "* " + "-" * 70,
        f"* {Path(target).name:<23} Gate netlist of ctrl in kit cells",
        "* " + "-" * 70,
    ]
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("\n".join(banner + body) + "\n")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (NetlistError, OSError, ValueError, KeyError) as error:
        sys.exit(f"ctrl_spice.py: {error}")
