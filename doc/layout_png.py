"""Renders build/gds/rinola_core.gds to doc/layout.png with KLayout and the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "rinola_core.gds"
PNG = ROOT / "doc" / "layout.png"
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
SIZE = 640


def main():
    for path in (GDS, PROPERTIES):
        if not path.exists():
            print(f"layout_png: {path} is missing", file=sys.stderr)
            return 1
    view = lay.LayoutView()
    view.load_layout(str(GDS))
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(str(PNG), SIZE, SIZE)
    print(f"wrote {PNG.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
