#!/usr/bin/env python3
"""Generates the layout pictures layout/CELL.png of the drawn cells from the built GDS."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
CELLS = ("gd_ea", "gd_tnet", "gd_mirror", "gd_pass", "gd_trim", "gd_rsw", "gd_bias", "gd_fvf")


def render(gds, png, width):
    if not gds.is_file():
        raise SystemExit(f"layout_png: {gds}: no such GDS, run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    height = max(1, round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--width", type=int, default=800, help="picture width in pixels")
    parser.add_argument("--build", default=str(ROOT / "build/layout"), help="folder of the built GDS")
    parser.add_argument("--out", default=str(ROOT / "layout"), help="folder for the pictures")
    arguments = parser.parse_args(argv)
    for cell in arguments.cells:
        render(Path(arguments.build) / f"{cell}.gds", Path(arguments.out) / f"{cell}.png", arguments.width)
    return 0


if __name__ == "__main__":
    sys.exit(main())
