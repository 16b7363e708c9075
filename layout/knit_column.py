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

# Row height and cell shapes in um, in the frame of an unmirrored row
# Every shape that crosses y = 0 or y = ROW_HEIGHT is symmetric about that edge, so the mirrored
# neighbour draws it on the same place and the pair shares it.
ROW_HEIGHT = 3.6
ROWS = 16
TRACK_BOTTOM = -0.2
TRACK_TOP = ROWS * ROW_HEIGHT + 0.2

# Word lines on Metal3, centre y in the cell
WORD_LINES = {"RWL": 1.53, "WWLB": 2.2, "WWL": 3.235}
WORD_WIDTH = 0.3

# The cell's devices are drawn from layers, not PCells, so that series devices share uncontacted diffusion.
CELL_SHAPES = [
    # PMOS strip: QB, xpa (Q), VDD, xpb (QB), Q from the bottom
    ("Activ", 0.725, 0.105, 0.875, 1.64),
    ("Activ", 0.65, 0.105, 0.95, 0.405),
    ("Activ", 0.65, 0.675, 0.95, 1.0),
    ("Activ", 0.65, 1.34, 0.95, 1.64),
    ("pSD", 0.425, -0.075, 1.175, 1.82),

    # NWell tie
    ("Activ", 0.6, 1.85, 0.95, 2.2),
    ("NWell", 0.34, -0.205, 1.26, 2.44),

    # NMOS strip: QB, xna (Q), VSS, xnb (QB), cut, xcut (WWLB), Q from the bottom
    ("Activ", 1.8, 0.12, 2.2, 1.0),
    ("Activ", 2.05, 1.0, 2.2, 1.58),
    ("Activ", 1.975, 1.58, 2.275, 1.88),

    # Access device: Q, xaccess (WWL), WBL shared at the top edge
    ("Activ", 1.3, 2.87, 1.7, 3.75),

    # Read stacks: VGND, data device, tail, word device, bitline shared at the top edge
    ("Activ", 2.875, 0.7, 3.025, 3.75),
    ("Activ", 2.8, 0.7, 3.1, 1.0),
    ("Activ", 2.8, 3.45, 3.1, 3.75),
    ("Activ", 3.675, 0.7, 3.825, 3.75),
    ("Activ", 3.6, 0.7, 3.9, 1.0),
    ("Activ", 3.6, 3.45, 3.9, 3.75),

    # Substrate tie shared at the top edge
    ("Activ", 2.15, 3.445, 2.545, 3.755),
    ("pSD", 2.0, 3.16, 2.575, 4.04),

    # Q gates: xpa, contact, xna
    ("GatPoly", 0.545, 0.475, 1.02, 0.605),
    ("GatPoly", 1.02, 0.46, 1.32, 0.81),
    ("GatPoly", 1.32, 0.46, 2.38, 0.66),

    # QB gates: xpb, contact, xnb and xrbl_data
    ("GatPoly", 0.545, 1.07, 1.4, 1.27),
    ("GatPoly", 1.4, 0.985, 1.7, 1.285),
    ("GatPoly", 1.7, 1.07, 3.205, 1.2),

    # WWLB gate of xcut, taken up to its contact
    ("GatPoly", 1.87, 1.38, 2.475, 1.51),
    ("GatPoly", 2.345, 1.38, 2.475, 2.05),
    ("GatPoly", 2.215, 2.05, 2.515, 2.35),

    # WWL gate of xaccess
    ("GatPoly", 1.12, 3.21, 2.07, 3.41),
    ("GatPoly", 1.77, 3.085, 2.07, 3.385),

    # RWL gates of both word devices and their contact
    ("GatPoly", 2.695, 1.38, 4.005, 3.38),
    ("GatPoly", 4.005, 1.38, 4.66, 1.68),

    # Q gate of xrblb_data, taken out to its contact
    ("GatPoly", 3.495, 1.07, 4.27, 1.2),
    ("GatPoly", 3.97, 0.9, 4.27, 1.2),

    # Metal1: QB
    ("Metal1", 0.67, 0.175, 2.13, 0.35),
    ("Metal1", 1.47, 0.175, 1.63, 1.265),

    # Metal1: Q
    ("Metal1", 0.67, 1.41, 1.25, 1.57),
    ("Metal1", 1.09, 0.53, 1.25, 1.81),
    ("Metal1", 1.09, 1.65, 4.2, 1.81),
    ("Metal1", 1.42, 1.65, 1.58, 3.15),
    ("Metal1", 4.04, 0.92, 4.2, 1.81),

    # Metal1: supplies and bitlines
    ("Metal1", 0.355, 0.705, 0.88, 0.965),
    ("Metal1", 0.355, 1.92, 0.905, 2.13),
    ("Metal1", 1.87, 0.725, 2.245, 0.975),
    ("Metal1", 1.955, 3.495, 2.49, 3.705),
    ("Metal1", 1.155, 3.495, 1.63, 3.705),
    ("Metal1", 2.7, 3.495, 3.13, 3.705),
    ("Metal1", 3.5, 3.495, 3.93, 3.705),
    ("Metal1", 2.87, -0.105, 4.65, 0.105),
    ("Metal1", 2.87, -0.105, 3.03, 0.98),
    ("Metal1", 3.67, -0.105, 3.83, 0.98),

    # Metal1: word lines out to the drop column
    ("Metal1", 4.38, 1.385, 5.075, 1.675),
    ("Metal1", 2.235, 2.095, 5.075, 2.305),
    ("Metal1", 4.865, 2.055, 5.075, 2.345),
    ("Metal1", 1.79, 3.155, 5.075, 3.315),
    ("Metal1", 4.865, 3.09, 5.075, 3.38),

    # Word line drops to Metal3, right of the VGND track
    ("Metal2", 4.865, 1.02, 5.085, 1.675),
    ("Metal2", 4.865, 1.885, 5.085, 2.54),
    ("Metal2", 4.865, 2.75, 5.085, 3.405),
]

# Contacts (0.16 um) and vias (0.19 um), by centre
CELL_CONTACTS = [
    (0.8, 0.255), (0.8, 0.835), (0.8, 1.49), (0.775, 2.025),
    (2.0, 0.27), (2.0, 0.85), (2.125, 1.73),
    (1.5, 3.02), (1.5, 3.6),
    (2.95, 0.85), (2.95, 3.6), (3.75, 0.85), (3.75, 3.6),
    (2.36, 3.6),
    (1.17, 0.66), (1.55, 1.135), (2.365, 2.2), (1.92, 3.235), (4.51, 1.53), (4.12, 1.05),
]
CELL_VIA1 = [
    (0.5, 0.835), (0.5, 2.025), (2.1, 0.85), (2.1, 3.6), (1.3, 3.6),
    (2.9, 3.6), (3.7, 3.6), (4.5, 0.0),
    (4.97, WORD_LINES["RWL"]), (4.97, WORD_LINES["WWLB"]), (4.97, WORD_LINES["WWL"]),
]
CELL_VIA2 = [(4.97, y) for y in WORD_LINES.values()]


def draw_knit_cell(layout):
    cell = layout.create_cell("knit_cell")
    for layer, x1, y1, x2, y2 in CELL_SHAPES:
        rect(layout, cell, layer, x1, y1, x2, y2)
    for layer, size, centres in (("Cont", 0.16, CELL_CONTACTS), ("Via1", 0.19, CELL_VIA1), ("Via2", 0.19, CELL_VIA2)):
        for x, y in centres:
            rect(layout, cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for y in WORD_LINES.values():
        rect(layout, cell, "Metal3", 0, y - WORD_WIDTH / 2, PITCH, y + WORD_WIDTH / 2)
    return cell


def array_y(row, y):
    """Layout y of a cell coordinate in a row. Odd rows are mirrored, with the cell's bottom edge on top."""
    return row * ROW_HEIGHT + y if row % 2 == 0 else (row + 1) * ROW_HEIGHT - y


def draw_array(layout, top):
    cell = draw_knit_cell(layout)

    # Place the rows, mirrored in pairs
    for row in range(ROWS):
        if row % 2 == 0:
            place(top, cell, 0, row * ROW_HEIGHT)
        else:
            place(top, cell, 0, (row + 1) * ROW_HEIGHT, mirror=True)

    # Draw the bitline and supply tracks
    for x in TRACKS.values():
        rect(layout, top, "Metal2", x - TRACK_WIDTH / 2, TRACK_BOTTOM, x + TRACK_WIDTH / 2, TRACK_TOP)

    # Label the word lines and supplies
    for row in range(ROWS):
        for name, y in WORD_LINES.items():
            label(layout, top, "Metal3", f"{name}{row}", 0.2, array_y(row, y))
    for name in ("VDD", "VSS", "VGND"):
        label(layout, top, "Metal2", name, TRACKS[name], ROWS * ROW_HEIGHT / 2)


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
