# ----------------------------------------------------------------------
# make_cases.py           Writes the rule cases of cases.toml as GDS
# ----------------------------------------------------------------------
"""    $PYTHON_EXE tests/cases/rules/make_cases.py OUTDIR

Writes OUTDIR/NAME.gds for every tie case, OUTDIR/LAYER_INDEX.gds for every
column of a pair case, and OUTDIR/empty.gds with no shapes."""

import sys
import tomllib
from pathlib import Path

import klayout.db as db

CASES = tomllib.loads((Path(__file__).parent / "cases.toml").read_text())
NEIGHBOUR = {"TopMetal2": 2.0}


def write(path, boxes):
    """boxes: [(layer name, left, bottom, right, top)] in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rules")
    for name, *corners in boxes:
        layer = layout.layer(*CASES["layers"][name])
        top.shapes(layer).insert(db.DBox(*corners))
    layout.write(str(path))


def tie_cases(folder):
    for case in CASES["tie"]:
        x, y = case["tie"]
        boxes = [("Activ.drawing", 0, 0, 1, 1),
                 ("Activ.drawing", x, y, x + 1, y + 1), ("pSD.drawing", x - 0.2, y - 0.2, x + 1.2, y + 1.2)]
        if "well" in case:
            x, y = case["well"]
            boxes += [("Activ.drawing", x, y, x + 1, y + 1), ("NWell.drawing", x - 1, y - 1, x + 2, y + 2)]
        write(folder / f"{case['name']}.gds", boxes)


def pair_cases(folder):
    for case in CASES["pair"]:
        layer = f"{case['layer']}.drawing"
        neighbour = NEIGHBOUR.get(case["layer"], 0.2)
        for index, (width, length, space) in enumerate(zip(case["width"], case["length"], case["space"])):
            left = width + space
            boxes = [(layer, 0, 0, width, length + 2), (layer, left, 1, left + neighbour, 1 + length)]
            write(folder / f"{case['layer'].lower()}_{index}.gds", boxes)


if __name__ == "__main__":
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    tie_cases(folder)
    pair_cases(folder)
    write(folder / "empty.gds", [])
