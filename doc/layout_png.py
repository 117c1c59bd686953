"""Renders a drawn leaf from build/gds to a PNG in doc/ with KLayout and the kit's layer colours
(rinola_core to doc/layout.png, every other leaf to doc/layout_CELL.png)."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("rinola_core", "bias", "out_stage", "fb_divider")
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
SIZE = 640


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1 or args[0] not in CELLS:
        print(f"usage: layout_png.py CELL, CELL one of {', '.join(CELLS)}", file=sys.stderr)
        return 2
    cell = args[0]
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    png = ROOT / "doc" / ("layout.png" if cell == "rinola_core" else f"layout_{cell}.png")
    for path in (gds, PROPERTIES):
        if not path.exists():
            print(f"layout_png: {path} is missing", file=sys.stderr)
            return 1
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(str(png), SIZE, SIZE)
    print(f"wrote {png.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
