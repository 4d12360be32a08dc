# ----------------------------------------------------------------------
# rules.py                Latch-up reach and wide-metal spacing checks
# ----------------------------------------------------------------------
"""Measure LU.b and the wide-metal spacing rules on a GDS.

    $PYTHON_EXE layout/rules.py build/gds/ota_core.gds

Exits 1 on a violation and 2 when the check cannot run."""

import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

TIE_REACH = 20.0
CIRCLE_POINTS = 256
RESOLUTION = 0.001

# layer, space, wider than, run above (um)
SPACING = [
    ("Metal1",    0.22,  0.30,  1.0),
    ("Metal1",    0.60, 10.00, 10.0),
    ("Metal2",    0.24,  0.39,  1.0),
    ("Metal2",    0.60, 10.00, 10.0),
    ("Metal3",    0.24,  0.39,  1.0),
    ("Metal3",    0.60, 10.00, 10.0),
    ("Metal4",    0.24,  0.39,  1.0),
    ("Metal4",    0.60, 10.00, 10.0),
    ("Metal5",    0.24,  0.39,  1.0),
    ("Metal5",    0.60, 10.00, 10.0),
    ("TopMetal2", 5.00,  5.00, 50.0),
]

FRONT = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block"]


class RuleError(Exception):
    """The kit's layer table or the layout cannot be read."""


# ---------------------------------------------------------------- inputs

def kit_layers():
    """{name.purpose: (layer, datatype)} from the kit's KLayout layer properties."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
    table = kit / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not os.environ.get("PDK_ROOT") or not table.is_file():
        raise RuleError(f"no layer table at {table}")
    layers = {}
    for entry in ElementTree.parse(table).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            layers[name.strip()] = (int(layer), int(datatype))
    needed = FRONT + sorted({f"{metal}.drawing" for metal, *_ in SPACING})
    missing = [name for name in needed if name not in layers]
    if missing:
        raise RuleError(f"layers missing from {table}: {', '.join(missing)}")
    return layers


def read_layout(path, layers):
    """(dbu, {name: flat merged Region}) of the layout's single top cell."""
    if not Path(path).is_file():
        raise RuleError(f"cannot read {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells")
    regions = {}
    for name, (layer, datatype) in layers.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(tops[0].begin_shapes_rec(index))
        regions[name] = region.merged()
    return layout.dbu, regions


# ---------------------------------------------------------------- LU.b

def circle(radius):
    """A polygon inside the circle of this radius, so the reach is never overstated."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def reach(ties, distance):
    return ties.minkowski_sum(circle(distance)).merged() if distance > 0 else ties


def latchup(regions, dbu):
    """(N+ areas, areas beyond reach, farthest point from a tie in um)."""
    outside = regions["NWell.drawing"] + regions["PWell.block"]
    active = regions["Activ.drawing"] - outside
    nplus = (active - regions["pSD.drawing"] - regions["nSD.block"]).merged()
    ties = (active & regions["pSD.drawing"]).merged()
    if nplus.is_empty():
        return 0, 0, 0.0
    if ties.is_empty():
        return nplus.count(), nplus.count(), math.inf

    limit = round(TIE_REACH / dbu)
    beyond = nplus.interacting(nplus - reach(ties, limit)).count()

    # farthest point by bisection on the reach
    low, high = 0, limit
    while (nplus - reach(ties, high)).count():
        low, high = high, 2 * high
    step = max(1, round(RESOLUTION / dbu))
    while high - low > step:
        middle = (low + high) // 2
        if (nplus - reach(ties, middle)).count():
            low = middle
        else:
            high = middle
    return nplus.count(), beyond, high * dbu


# ---------------------------------------------------------------- wide metal

def wide_spacing(metal, space, width, run, dbu):
    """(violations, closest space in um) beside lines wider than width over a run above run.

    The search reaches twice the space so that a passing layout still reports its closest pair."""
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return 0, None
    pairs = metal.separation_check(wide, round(2 * space / dbu), min_projection=round(run / dbu) + 1)
    limit = round(space / dbu)
    close = [pair for pair in pairs.each() if pair.distance() < limit]
    markers = db.Region([pair.polygon(1) for pair in close]).merged()
    closest = min((pair.distance() for pair in pairs.each()), default=None)
    return markers.count(), None if closest is None else closest * dbu


# ---------------------------------------------------------------- report

def check(path):
    """Print one line per rule, return the number of violations."""
    layers = kit_layers()
    dbu, regions = read_layout(path, layers)
    if all(region.is_empty() for region in regions.values()):
        raise RuleError(f"{path} has no shapes on the checked layers")

    failures = 0
    areas, beyond, farthest = latchup(regions, dbu)
    failures += beyond
    distance = "none" if not areas else f"{farthest:8.3f} um"
    print(f"{'LU.b':<10} {'N+ within':<22} {TIE_REACH:6.2f} um   {beyond:4d} violations   "
          f"farthest {distance}   ({areas} N+ areas outside a well)")

    for metal, space, width, run in SPACING:
        count, closest = wide_spacing(regions[f"{metal}.drawing"], space, width, run, dbu)
        failures += count
        nearest = "none" if closest is None else f"{closest:8.3f} um"
        print(f"{metal:<10} {f'wider {width:g} run {run:g}':<22} {space:6.2f} um   {count:4d} violations   "
              f"closest  {nearest}")
    return failures


def main(argv):
    if len(argv) != 2:
        print("usage: rules.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        failures = check(argv[1])
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
