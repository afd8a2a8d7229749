# ----------------------------------------------------------------------------
# plot.py  PNG of a drawn block for the datasheet
# ----------------------------------------------------------------------------
"""Writes a PNG of a GDS with the kit's layer colours.

Usage: $PYTHON_EXE layout/plot.py IN.gds OUT.png
The PNGs in doc/ are made by this script (make plots).
"""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 800
HEIGHT = 600


def main(argv):
    if len(argv) != 3:
        print("usage: plot.py IN.gds OUT.png", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    if not source.is_file():
        print(f"plot.py: {source}: no such file", file=sys.stderr)
        return 1
    properties = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not properties.is_file():
        print(f"plot.py: {properties}: no such file", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(source), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(str(target), WIDTH, HEIGHT)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
