"""Write a PNG of one cell of a GDS file, with the kit's layer colours.

    $PYTHON_EXE tools/render_gds.py FILE.gds OUT.png [--cell NAME] [--size 1200x500]
"""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path("sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def render(gds, png, cell=None, width=1200, height=500):
    if not Path(gds).is_file():
        raise FileNotFoundError(f"{gds} is missing")
    view = lay.LayoutView()
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    if cell:
        found = layout.cell(cell)
        if found is None:
            raise KeyError(f"{gds} has no cell {cell}")
        view.cellview(index).cell = found
    if not os.environ.get("PDK_ROOT"):
        raise KeyError("PDK_ROOT is not set")
    properties = Path(os.environ["PDK_ROOT"]) / LAYER_PROPERTIES
    if not properties.is_file():
        raise FileNotFoundError(f"{properties} is missing")
    view.load_layer_props(str(properties))
    view.add_missing_layers()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main(argv):
    parser = argparse.ArgumentParser(description="Write a PNG of a GDS cell.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="cell to show (default: the top cell)")
    parser.add_argument("--size", default="1200x500", help="width x height in pixels")
    arguments = parser.parse_args(argv)
    try:
        width, height = (int(value) for value in arguments.size.lower().split("x"))
    except ValueError:
        parser.error(f"--size {arguments.size} is not WIDTHxHEIGHT")
    try:
        render(arguments.gds, arguments.png, arguments.cell, width, height)
    except (FileNotFoundError, KeyError) as error:
        print(f"render_gds.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
