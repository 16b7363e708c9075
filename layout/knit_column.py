#!/usr/bin/env python3
# knit-rail column layout

import os
import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

# Column frame, um
# The array sits above y = 0 with row 0 at the bottom, and the periphery below it.
PITCH = 5.2

# Bitline and supply tracks on Metal2, centre x in um, crossing y = 0
# RBL and RBLB run side by side between two grounds, away from WBL.
TRACK_WIDTH = 0.3
TRACKS = {"VDD": 0.5, "WBL": 1.3, "VSS": 2.1, "RBL": 2.9, "RBLB": 3.7, "VGND": 4.5}

# Layers, (layer, datatype)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25)}


# Load the kit's PCells
def load_kit():
    sys.path.append(str(KIT / "python"))
    sys.path.append(str(KIT / "python" / "pycell4klayout-api" / "source" / "python"))
    technology = db.Technology.create_technology("sg13g2")
    technology.load(str(KIT / "tech" / "sg13g2.lyt"))
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


# Shared drawing steps, in um
def device(layout, name, **params):
    """A variant of a kit PCell, such as device(layout, "nmos", w="0.4u", l="0.2u")."""
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    return cell


def place(top, cell, x, y, mirror=False, angle=0):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, angle, mirror, x, y)))


def rect(layout, top, layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def label(layout, top, layer, text, x, y):
    top.shapes(layout.layer(*LABELS[layer])).insert(db.DText(text, x, y))


def via(layout, top, bottom, upper, x, y, columns=1, rows=1):
    """A kit via stack from metal bottom up to metal upper, centred on (x, y)."""
    cell = device(layout, "via_stack", b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows)
    place(top, cell, x, y)
    return cell


# Draw the array


def draw_array(layout, top):
    pass


# Draw the periphery


def draw_periphery(layout, top):
    pass


def main():
    target = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "gds" / "knit_column.gds")
    layout = load_kit()
    top = layout.create_cell("knit_column")
    draw_array(layout, top)
    draw_periphery(layout, top)
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
