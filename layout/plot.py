# ----------------------------------------------------------------------
# plot.py                 Generates doc/layout.png from the core GDS
# ----------------------------------------------------------------------
"""Draw the OTA core layout as a PNG with KLayout's Python module.

    $PYTHON_EXE layout/plot.py build/gds/ota_core.gds doc/layout.png
"""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# layer, datatype, name, colour, stipple
LAYERS = [
    (31, 0, "NWell",  0x8fbc8f, 1),
    (1,  0, "Activ",  0x2e8b57, 0),
    (5,  0, "GatPoly", 0xd62728, 0),
    (8,  0, "Metal1", 0x1f77b4, 0),
    (10, 0, "Metal2", 0xff7f0e, 0),
    (30, 0, "Metal3", 0x9467bd, 0),
    (50, 0, "Metal4", 0x17becf, 0),
    (67, 0, "Metal5", 0xe377c2, 0),
]

WIDTH = 1600
MARGIN = 1.05


def plot(gds, png, aspect):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, name, colour, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.width = 0
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(str(png), WIDTH, round(WIDTH * aspect * MARGIN))


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds OUTPUT.png")
    gds, png = Path(argv[1]), Path(argv[2])
    if not gds.is_file():
        sys.exit(f"plot.py: {gds} not found")
    layout = db.Layout()
    layout.read(str(gds))
    if layout.top_cell() is None or layout.top_cell().name != "ota_core":
        sys.exit(f"plot.py: {gds} has no top cell ota_core")
    box = layout.top_cell().dbbox()
    plot(gds, png, box.height() / box.width())


if __name__ == "__main__":
    main(sys.argv)
