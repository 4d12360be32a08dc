# ----------------------------------------------------------------------
# probe.py                Device probes of the OTA core in either view
# ----------------------------------------------------------------------
"""The schematic view of ota_core is a hierarchy (xota, xbp, xbn), the
extracted view one flat subcircuit with one device per finger. Both are
flattened here to the extractor's net names (xota/tail becomes xota_tail),
so a device of the main OTA is found by its terminal nets in either view."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

TOP = "ota_core"
MOS = re.compile(r"sg13_(?:lv|hv)_(nmos|pmos)")
NODES = {"c": 2, "r": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "e": 4, "g": 4, "m": 4}

# role: kind, drain, gate, source, body (nets of the flat core)
ROLES = {
    "xm1":  ("nmos", "xota_tail", "vbn",   "vss",       "vss"),
    "xm2":  ("nmos", "xpn",       "inp",   "xota_tail", "vss"),
    "xm3":  ("nmos", "xpp",       "inn",   "xota_tail", "vss"),
    "xm4":  ("pmos", "xpp",       "vbp",   "vdd",       "vdd"),
    "xm5":  ("pmos", "xpn",       "vbp",   "vdd",       "vdd"),
    "xm6":  ("pmos", "outp",      "gpp",   "xpp",       "vdd"),
    "xm7":  ("pmos", "outn",      "gpn",   "xpn",       "vdd"),
    "xm8":  ("nmos", "outp",      "gnp",   "xnp",       "vss"),
    "xm9":  ("nmos", "outn",      "gnn",   "xnn",       "vss"),
    "xm10": ("nmos", "xnp",       "vcmfb", "vss",       "vss"),
    "xm11": ("nmos", "xnn",       "vcmfb", "vss",       "vss"),
}

# booster instances of the core, by the prefix of their inner nets
BOOSTERS = {"booster_p": "xbp_", "booster_n": "xbn_"}


class ProbeError(Exception):
    """The netlist has no core, or no device for a role."""


@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    model: str = ""
    rest: tuple = ()

    @property
    def kind(self):
        match = MOS.fullmatch(self.model)
        return match[1] if match else ""

    @property
    def block(self):
        """booster_p or booster_n where a terminal is on a booster's inner net, else ota."""
        return next((block for block, prefix in BOOSTERS.items() if any(net.startswith(prefix) for net in self.nodes)),
                    "ota")

    def line(self):
        """The element as one card, with the flat name that ngspice accepts."""
        return " ".join([self.name.replace(".", "_"), *self.nodes, *([self.model] if self.model else []), *self.rest])


def cards(text):
    """Cards of the netlist as lower-case words, with continuations joined and comments dropped."""
    joined = []
    for line in text.split("\n"):
        line = re.split(r"\s(?:\$|;)", line)[0].strip()
        if not line or line[0] == "*":
            continue
        if line[0] == "+" and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [line.lower().split() for line in joined]


def subcircuits(text):
    """{name: (ports, cards)} of every .subckt in the text."""
    found, inside = {}, None
    for words in cards(text):
        if words[0] == ".subckt":
            if len(words) < 2:
                raise ProbeError("a .subckt card without a name")
            if any("=" in word for word in words[2:]) or "params:" in words:
                raise ProbeError(f"subcircuit {words[1]} takes parameters, which are not flattened")
            inside = words[1]
            found[inside] = (words[2:], [])
        elif words[0] == ".ends":
            inside = None
        elif inside:
            found[inside][1].append(words)
    return found


def element(words):
    """(name, nodes, model, the rest) of one card."""
    name, letter = words[0], words[0][0]
    if letter == "x":
        plain = [word for word in words[1:] if "=" not in word]
        if not plain:
            raise ProbeError(f"instance {name} names no subcircuit")
        return Element(name, tuple(plain[:-1]), plain[-1], tuple(words[len(plain) + 1:]))
    if letter not in NODES or len(words) <= NODES[letter]:
        raise ProbeError(f"card '{' '.join(words)[:60]}' is not read here")
    return Element(name, tuple(words[1:NODES[letter] + 1]), "", tuple(words[NODES[letter] + 1:]))


def flatten(text, top=TOP):
    """Every element below subcircuit top, with dotted names (xota.xm1) and the extractor's net names."""
    found = subcircuits(text)
    if top not in found:
        raise ProbeError(f"the netlist has no .subckt {top}")

    def walk(name, nets, prefix, path, above):
        for words in found[name][1]:
            if words[0][0] == ".":
                raise ProbeError(f"subcircuit {name} holds '{words[0]}', which is not flattened")
            part = element(words)
            nodes = tuple(nets.get(node, f"{prefix}{node}" if node != "0" else node) for node in part.nodes)
            if part.model not in found:
                yield Element(f"{path}{part.name}", nodes, part.model, part.rest)
                continue
            if part.model in above:
                raise ProbeError(f"subcircuit {part.model} holds itself")
            inner = found[part.model][0]
            if len(inner) != len(nodes):
                raise ProbeError(f"{part.name} gives {len(nodes)} nodes to {part.model}, which has {len(inner)} ports")
            yield from walk(part.model, dict(zip(inner, nodes)), f"{prefix}{part.name}_", f"{path}{part.name}.",
                            (*above, part.model))

    ports = found[top][0]
    return list(walk(top, dict(zip(ports, ports)), "", "", (top,)))


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def find(elements, role, roles=ROLES):
    """The device of a role: its gate and body on the role's nets, drain and source in either order.

    The extractor writes drain and source in no fixed order, and the model
    reports vds of the device as biased, so a device drawn the other way
    round probes the same.
    """
    drain = roles[role][1]
    return min(fingers(elements, role, roles), key=lambda part: (part.nodes[0] != drain, natural(part.name)))


def fingers(elements, role, roles=ROLES):
    """Every device of a role: one in the schematic, one a finger once extracted."""
    kind, drain, gate, source, body = roles[role]
    found = [part for part in elements if part.kind == kind and len(part.nodes) == 4
             and part.nodes[1] == gate and part.nodes[3] == body and {part.nodes[0], part.nodes[2]} == {drain, source}]
    if not found:
        raise ProbeError(f"the core has no {kind} device for {role} (drain {drain}, gate {gate}, source {source}, "
                         f"body {body})")
    return found


def path(instance, part, written=False):
    """The probe of a device without its quantity, such as @n.xcore.x17.nsg13_lv_nmos.

    written: the name that the device has once flat() has written the core.
    """
    name = part.name.replace(".", "_") if written else part.name
    return f"@n.{instance}.{name}.n{part.model}"


def probes(text, instance="xcore", roles=ROLES, top=TOP, written=False):
    """{role: probe} of every role, for the core placed as instance."""
    elements = flatten(text, top)
    return {role: path(instance, find(elements, role, roles), written) for role in roles}


def blocks(text, instance="xcore", top=TOP):
    """{instance path of each device, ending in a dot: ota, booster_p or booster_n}."""
    return {f"{instance}.{part.name}.": part.block for part in flatten(text, top) if part.kind}


def margins(found, names):
    """Control lines that print each device's vds less vdss in mV as sat_NAME_mv."""
    lines = [f"let sat_{name}_mv = 1e3 * ({found[name]}[vds] - {found[name]}[vdss])" for name in names]
    return lines + [f"print sat_{name}_mv" for name in names]


def flat(text, top=TOP, parts=None, extra=()):
    """The text with subcircuit top written out flat, in place of its own definition.

    parts: the flat elements to write, if not those of flatten(); extra: more cards inside.
    """
    parts = flatten(text, top) if parts is None else parts
    ports = subcircuits(text)[top][0]
    body = [f".subckt {top} {' '.join(ports)}", *(part.line() for part in parts), *extra, f".ends {top}"]
    return "\n".join([*without(text, top), *body, ""])


def without(text, top):
    """The lines of the text outside the definition of top."""
    out, inside = [], False
    for line in text.split("\n"):
        words = line.lower().split()
        if words[:2] == [".subckt", top]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            inside = False
        elif not inside:
            out.append(line)
    return out


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: python3 -m laboost.probe NETLIST [INSTANCE]")
    try:
        found = probes(Path(argv[1]).read_text(), argv[2] if len(argv) > 2 else "xcore")
    except (OSError, ProbeError) as error:
        sys.exit(f"probe: {error}")
    for role, probe in found.items():
        print(f"{role:5s} {probe}")


if __name__ == "__main__":
    main(sys.argv)
