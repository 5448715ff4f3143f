#!/usr/bin/env python3
"""Layout plot of the comparator core"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render a GDS cell to a PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=700)
    arguments = parser.parse_args(argv)

    gds = Path(arguments.gds)
    if not gds.is_file():
        print(f"no layout {gds}")
        return 1
    if not LAYER_PROPERTIES.is_file():
        print(f"no layer properties {LAYER_PROPERTIES}")
        return 1

    # load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # size the picture to the cell's aspect ratio
    box = view.cellview(0).cell.dbbox()
    height = max(1, int(arguments.width * box.height() / box.width()))
    print(f"rendering {gds} ({box.width():.1f} x {box.height():.1f} um) to {arguments.png}")
    Path(arguments.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(arguments.png, arguments.width, height)
    print(f"wrote {arguments.png}, {Path(arguments.png).stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
