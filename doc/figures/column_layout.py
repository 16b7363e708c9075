#!/usr/bin/env python3
# Column layout picture

import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[2]
LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(argv):
    source = pathlib.Path(argv[1]) if len(argv) > 1 else ROOT / "build/gds/knit_column.gds"
    target = pathlib.Path(argv[2]) if len(argv) > 2 else pathlib.Path(__file__).with_name("column_layout.png")
    if not source.is_file():
        print(f"error: no layout at {source}", file=sys.stderr)
        return 1

    # Draw the whole column, taller than wide
    view = lay.LayoutView()
    view.load_layout(str(source), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    height = 1200
    width = max(200, round(height * box.width() / box.height()))
    view.resize(width, height)
    view.zoom_fit()
    view.save_image(str(target), width, height)
    print(f"wrote {target} ({width} x {height}) from {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
