"""Render built GDS layouts to small PNG pictures with KLayout and the kit's layer colours.

Usage: $PYTHON_EXE scripts/layout_png.py OUT_DIR GDS [GDS ...]
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 400  # pixels; the height follows the cell's aspect
TALLEST = 2  # a taller cell is shown with white margins at its sides, so no picture is over 800 pixels high
MARGIN = 1.04


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("layout_png: PDK_ROOT is not set")
    path = Path(root, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not path.is_file():
        raise SystemExit(f"layout_png: no layer properties {path}")
    return path


def render(gds: Path, out: Path, properties: Path):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    if box.empty() or box.width() <= 0:
        raise SystemExit(f"layout_png: {gds} holds no shapes")
    sides = max(0, box.height() / TALLEST - box.width()) / 2
    box = box.enlarged(sides, 0)
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.zoom_box(box.enlarged(box.width() * (MARGIN - 1) / 2, box.height() * (MARGIN - 1) / 2))
    view.save_image(str(out), WIDTH, height)


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__.strip())
    out_dir = Path(argv[1])
    out_dir.mkdir(parents=True, exist_ok=True)
    properties = layer_properties()
    for name in argv[2:]:
        gds = Path(name)
        if not gds.is_file():
            raise SystemExit(f"layout_png: no GDS {gds}")
        out = out_dir / (gds.stem + ".png")
        render(gds, out, properties)
        print(out)


if __name__ == "__main__":
    main(sys.argv)
