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
    ("Activ", 1.8, 0.12, 2.3, 1.0),
    ("Activ", 2.05, 1.0, 2.2, 1.58),
    ("Activ", 1.975, 1.58, 2.275, 1.88),

    # Access device: Q, xaccess (WWL), WBL shared at the top edge
    ("Activ", 0.7, 2.77, 1.7, 3.75),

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
    ("GatPoly", 1.32, 0.46, 2.48, 0.66),

    # QB gates: xpb, contact, xnb and xrbl_data
    ("GatPoly", 0.545, 1.07, 1.4, 1.27),
    ("GatPoly", 1.4, 0.985, 1.7, 1.285),
    ("GatPoly", 1.7, 1.07, 3.205, 1.2),

    # WWLB gate of xcut, taken up to its contact
    ("GatPoly", 1.87, 1.38, 2.475, 1.51),
    ("GatPoly", 2.345, 1.38, 2.475, 2.05),
    ("GatPoly", 2.215, 2.05, 2.515, 2.35),

    # WWL gate of xaccess
    ("GatPoly", 0.52, 3.11, 2.07, 3.41),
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
    (1.5, 2.92), (1.5, 3.6),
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

    # Join row 0's NWell to the periphery's top NWell, which would otherwise leave a notch
    rect(layout, top, "NWell", 0.34, -0.36, 1.26, 0)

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

# Bottom edge of the periphery, um
BOTTOM = -20.405

# Wells and implants of the rows reach this far past both edges, as far as the kit's PMOS cells do, so that
# the cells by the edges leave no notch in a column drawn alone and overlap alike when columns abut.
WELL_OVERHANG = 0.16

# Cut sizes and the metal stack
CUTS = {"Cont": 0.16, "Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


class Sketch:
    """Rectangles, cuts and stacked vias in um, drawn into one cell."""

    def __init__(self, layout, top):
        self.layout, self.top = layout, top

    def box(self, layer, x1, y1, x2, y2):
        rect(self.layout, self.top, layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def hwire(self, layer, x1, x2, y, width=0.2):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width=0.2):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def cut(self, layer, x, y):
        self.centred(layer, x, y, CUTS[layer], CUTS[layer])

    def stack(self, x, y, bottom, upper, pads=None):
        """Vias from metal bottom up to metal upper at (x, y); pads maps a metal to its (width, height)."""
        pads = pads or {}
        low, high = METALS.index(bottom), METALS.index(upper)
        for level in range(low, high + 1):
            metal = METALS[level]
            inner = low < level < high
            width, height = pads.get(metal, (0.38, 0.38) if inner else (0.29, 0.21))
            self.centred(metal, x, y, width, height)
            if level < high:
                self.cut(f"Via{level + 1}", x, y)

    def poly_contact(self, x, y, across=True):
        """A gate contact; across puts the Metal1 endcaps left and right."""
        self.centred("GatPoly", x, y, 0.3, 0.3)
        self.cut("Cont", x, y)
        self.centred("Metal1", x, y, 0.26 if across else 0.16, 0.16 if across else 0.26)


def mos(sketch, kind, finger, length, fingers, x, y, angle=0):
    """A kit transistor of fingers gates, each finger um wide; (x, y) is the origin of its PCell.

    Unturned, the origin is the lower left corner of Activ, the contact columns sit 0.15 um in from the
    ends and repeat every 0.38 um plus the length (0.44 um for fingers under 0.3 um), and the gates
    reach 0.18 um past Activ. Turned by 270 degrees, the first contact column is the top one.
    """
    cell = device(sketch.layout, kind, w=f"{finger * fingers:.3f}u", l=f"{length:.3f}u", ng=str(fingers))
    place(sketch.top, cell, x, y, angle=angle)


def draw_periphery(layout, top):
    sketch = Sketch(layout, top)

    # Run the supply tracks down the whole periphery and join each to its Metal3 line
    for name, y in (("VDD", -5.4), ("VSS", -10.27), ("VGND", -18.81)):
        sketch.vwire("Metal2", TRACKS[name], BOTTOM, 0.2, TRACK_WIDTH)
        sketch.hwire("Metal3", 0, PITCH, y)
        sketch.cut("Via2", TRACKS[name], y)

    draw_precharge(sketch)
    draw_drivers(sketch)
    draw_output_latch(sketch)
    draw_strongarm(sketch)
    draw_capacitors(sketch)

    # Label the supplies at the bottom edge
    for name in ("VDD", "VSS", "VGND"):
        label(sketch.layout, sketch.top, "Metal2", name, TRACKS[name], BOTTOM + 0.3)


# Precharge gates and their driver
def draw_precharge(sketch):
    sketch.box("NWell", -WELL_OVERHANG, -1.78, PITCH + WELL_OVERHANG, -0.35)

    # Place the matched gate pairs, turned so that each line sees the same pair under its own track
    for net, line in (("RBL", -1.62), ("RBLB", -2.03)):
        centre = TRACKS[net]
        mos(sketch, "pmos", 0.5, 0.13, 1, centre - 0.25, -0.66, angle=270)
        mos(sketch, "nmos", 0.5, 0.13, 1, centre - 0.25, -2.2, angle=270)
        sketch.vwire("Metal1", centre, -2.35, -1.32, 0.21)
        sketch.stack(centre, line, "Metal1", "Metal3", {"Metal1": (0.21, 0.29), "Metal3": (0.29, 0.2)})

        # End the track on the PMOS and carry the line on Metal4 past the NMOS to the capacitors
        sketch.vwire("Metal2", centre, -0.91, 0.2, TRACK_WIDTH)
        sketch.centred("Metal1", centre, -0.81, 0.29, 0.21)
        sketch.cut("Via1", centre, -0.81)
        sketch.stack(centre, -0.81, "Metal2", "Metal5" if net == "RBL" else "Metal4", {"Metal2": (0.3, 0.21)})
        sketch.vwire("Metal1", centre, -3.0, -2.8, 0.21)
        sketch.stack(centre, -2.95, "Metal1", "Metal4", {"Metal2": (0.3, 0.5), "Metal3": (0.5, 0.3), "Metal4": (0.3, 0.21)})
        sketch.vwire("Metal4", centre, -7.2, -0.81, TRACK_WIDTH)

    # Run VP1, VP2 and PRE_N across the column
    for name, y in (("VP1", -1.62), ("VP2", -2.03), ("PRE_N", -2.44)):
        sketch.hwire("Metal3", 0, PITCH, y)
        label(sketch.layout, sketch.top, "Metal3", name, 0.2, y)

    # Draw the PRE driver, whose input poly also gates the PMOS pair
    mos(sketch, "pmos", 0.6, 0.13, 1, 1.0, -1.4)
    mos(sketch, "nmos", 0.3, 0.13, 1, 1.0, -2.755)
    sketch.box("GatPoly", 1.34, -2.3, 1.47, -1.55)
    sketch.poly_contact(1.2, -2.0)
    sketch.centred("Metal1", 1.2, -2.0, 0.29, 0.32)
    sketch.cut("Via1", 1.2, -2.0)
    sketch.vwire("Metal2", 1.2, -2.6, -1.85)
    sketch.cut("Via2", 1.2, -2.44)
    sketch.box("GatPoly", 1.34, -0.62, 2.5, -0.49)
    sketch.box("GatPoly", 2.34, -1.13, 2.5, -0.49)
    sketch.poly_contact(2.34, -2.605)
    sketch.box("GatPoly", 2.34, -2.67, 2.55, -2.54)
    sketch.hwire("Metal1", 1.58, 2.47, -2.605, 0.16)
    sketch.vwire("Metal1", 1.66, -2.755, -1.4, 0.16)

    # Tie the driver and the well to their supplies. The well ties are drawn from their layers, because
    # the kit's ntap1 cell adds nBuLay, which must keep 1 um from unrelated N+ Activ (NBL.e).
    sketch.vwire("Metal1", 1.15, -3.3, -2.755, 0.16)
    sketch.hwire("Metal1", 0, PITCH, -3.43, 0.26)
    sketch.cut("Via1", TRACKS["VGND"], -3.43)
    sketch.hwire("Metal1", 0.395, 1.23, -1.1, 0.21)
    sketch.cut("Via1", TRACKS["VDD"], -1.1)
    sketch.box("Activ", 0.35, -1.35, 0.65, -0.85)
    sketch.cut("Cont", 0.5, -1.1)
    sketch.centred("Metal1", 0.5, -1.1, 0.21, 0.29)

    # Take WBL from its track onto Metal4
    sketch.vwire("Metal2", TRACKS["WBL"], -0.91, 0.2, TRACK_WIDTH)
    sketch.stack(TRACKS["WBL"], -0.81, "Metal2", "Metal4", {"Metal2": (0.3, 0.21)})


# Write driver and release delay, NMOS under the VGND rail and PMOS over the VDD rail
def draw_drivers(sketch):
    gap = -4.65
    sketch.box("NWell", -WELL_OVERHANG, -7.6, PITCH + WELL_OVERHANG, gap)

    # Draw the write driver
    mos(sketch, "nmos", 0.5, 0.13, 1, 0.2, -4.3)
    mos(sketch, "pmos", 1.0, 0.13, 1, 0.2, -6.0)
    mos(sketch, "nmos", 0.3, 0.13, 1, 1.25, -4.1)
    mos(sketch, "pmos", 0.6, 0.13, 1, 1.25, -5.6)
    sketch.box("GatPoly", 0.54, -4.82, 0.67, -4.48)
    sketch.box("GatPoly", 0.54, gap - 0.065, 1.1, gap + 0.065)
    sketch.poly_contact(1.2, gap, across=False)
    sketch.box("Metal1", 1.12, gap - 0.13, 1.48, gap + 0.13)
    sketch.vwire("Metal1", 0.86, -5.0, -4.3, 0.16)
    sketch.vwire("Metal1", 1.4, -5.0, -4.1, 0.16)
    sketch.box("GatPoly", 1.59, -4.82, 1.72, -4.28)
    sketch.box("GatPoly", 1.37, -6.1, 1.72, -5.78)
    sketch.poly_contact(1.52, -5.95)
    sketch.box("Metal1", 1.33, -6.08, 1.65, -5.78)
    sketch.cut("Via1", 1.505, -5.95)
    sketch.vwire("Metal2", 1.505, -6.75, -5.805)
    sketch.stack(1.505, -6.39, "Metal2", "Metal4", {"Metal2": (0.2, 0.29), "Metal4": (0.2, 0.29)})
    sketch.vwire("Metal4", 1.505, -19.945, -6.39)
    sketch.box("Metal1", 0.78, -4.3, 1.06, -3.8)
    sketch.stack(0.96, -4.05, "Metal1", "Metal4", {"Metal1": (0.21, 0.29), "Metal2": (0.2, 0.72)})
    sketch.hwire("Metal4", 0.81, 1.45, -4.05, 0.3)
    sketch.vwire("Metal4", TRACKS["WBL"], -4.2, -0.81, TRACK_WIDTH)

    # Draw the release delay
    mos(sketch, "nmos", 0.15, 0.13, 1, 2.3, -4.1)
    mos(sketch, "pmos", 0.3, 0.13, 1, 2.33, -5.3)
    mos(sketch, "nmos", 0.15, 0.13, 2, 3.41, -4.1)
    mos(sketch, "pmos", 0.3, 0.13, 2, 3.44, -5.3)
    sketch.box("GatPoly", 2.67, -5.48, 2.8, -3.995)
    sketch.box("GatPoly", 2.45, gap - 0.15, 2.75, gap + 0.15)
    sketch.poly_contact(2.6, gap, across=False)
    sketch.box("Metal1", 2.495, -4.82, 2.705, -4.36)
    sketch.cut("Via1", 2.6, gap)
    sketch.box("Metal1", 2.91, -5.0, 3.1, -3.8)
    sketch.box("Metal1", 2.91, gap - 0.13, 3.21, gap + 0.13)
    sketch.box("GatPoly", 3.78, -5.48, 3.91, -3.995)
    sketch.box("GatPoly", 2.98, gap - 0.065, 3.91, gap + 0.065)
    sketch.poly_contact(3.13, gap, across=False)
    sketch.box("GatPoly", 4.29, -4.82, 4.48, -4.2)
    sketch.box("GatPoly", 4.1, gap - 0.15, 4.48, gap + 0.15)
    sketch.poly_contact(4.25, gap, across=False)
    sketch.box("Metal1", 3.48, -5.0, 3.67, -3.8)
    sketch.hwire("Metal1", 3.48, 4.33, gap, 0.16)
    sketch.box("Metal1", 4.53, -5.0, 4.78, -3.8)
    sketch.hwire("Metal1", 4.53, 5.11, gap, 0.21)
    sketch.cut("Via1", 4.96, gap)
    sketch.vwire("Metal2", 4.96, -7.53, gap + 0.145)

    # Bring PRE down beside its driver and across on Metal3 to the first stage
    sketch.centred("Metal1", 1.64, -2.0, 0.21, 0.29)
    sketch.cut("Via1", 1.64, -2.0)
    sketch.vwire("Metal2", 1.64, -3.75, -2.0 + 0.145)
    sketch.cut("Via2", 1.64, -3.6)
    sketch.hwire("Metal3", 1.495, 2.745, -3.6)
    sketch.cut("Via2", 2.6, -3.6)
    sketch.vwire("Metal2", 2.6, gap - 0.145, -3.45)

    # Carry the implant of the last PMOS over the edge onto the first one of the next column, closing the gap
    # that the two kit cells leave between them
    sketch.box("pSD", 4.9, -5.6, PITCH + WELL_OVERHANG, -4.7)
    sketch.box("pSD", -WELL_OVERHANG, -5.6, 0.05, -4.7)

    # Tie the sources to the rails
    for x in (1.91, 2.45, 4.13):
        sketch.vwire("Metal1", x, -3.9, -3.4, 0.16)

    # Foot the WBL pull-down with a PRE_N gate above it, drawn on the pull-down's source diffusion
    # The diffusion stays narrow beside the end of the WDATA_B gate and widens above it for the VGND contact.
    sketch.box("Activ", 0.2, -3.8, 0.46, -3.22)
    sketch.box("Activ", 0.2, -3.22, 0.55, -2.9)
    sketch.box("GatPoly", 0.02, -3.43, 0.95, -3.3)
    sketch.box("GatPoly", 0.65, -3.43, 0.95, -2.84)
    sketch.cut("Cont", 0.375, -3.06)
    sketch.box("Metal1", 0.295, -3.3, 0.455, -2.93)
    sketch.cut("Cont", 0.8, -2.99)
    sketch.box("Metal1", 0.72, -3.12, 0.88, -1.84)
    sketch.box("Metal1", 0.72, -2.16, 1.1, -1.84)

    # Give the contact column between the two pull-down gates the Metal1 area that the rules ask for
    sketch.box("Metal1", 0.2, -4.3, 0.46, -3.8)
    sketch.hwire("Metal1", 0, PITCH, -6.39, 0.26)
    for x in (0.35, 1.91, 2.48, 4.10):
        sketch.vwire("Metal1", x, -6.39, -5.0, 0.16)
    sketch.cut("Via1", TRACKS["VDD"], -6.39)
    sketch.box("Activ", 2.9, -6.2, 3.4, -5.9)
    sketch.cut("Cont", 3.15, -6.05)
    sketch.box("Metal1", 3.07, -6.39, 3.23, -5.92)


# Output SR latch and the latch input reset, under the VDD rail of the drivers
def draw_output_latch(sketch):
    sketch.box("pSD", -WELL_OVERHANG, -7.35, PITCH + WELL_OVERHANG, -6.3)
    mos(sketch, "pmos", 0.4, 0.13, 2, 0.155, -7.15)
    mos(sketch, "pmos", 0.4, 0.13, 2, 1.685, -7.15)
    mos(sketch, "pmos", 0.3, 0.13, 3, 3.215, -7.05)
    mos(sketch, "nmos", 0.6, 0.13, 4, 0.155, -9.45)
    for x in (0.815, 2.345, 3.365, 4.895):
        sketch.vwire("Metal1", x, -6.75, -6.39, 0.16)

    # Join the SR latch gates; SENSE and RESET_N jog from the PMOS to the NMOS pitch
    for x in (0.56, 1.07):
        sketch.vwire("GatPoly", x, -9.63, -7.33, 0.13)
    sketch.vwire("GatPoly", 2.09, -7.765, -7.33, 0.13)
    sketch.hwire("GatPoly", 1.515, 2.155, -7.7, 0.13)
    sketch.vwire("GatPoly", 1.58, -9.27, -7.635, 0.13)
    sketch.vwire("GatPoly", 2.6, -8.365, -7.33, 0.13)
    sketch.hwire("GatPoly", 2.025, 2.665, -8.3, 0.13)
    sketch.vwire("GatPoly", 2.09, -9.95, -8.235, 0.13)
    sketch.vwire("GatPoly", 0.56, -9.95, -9.27, 0.13)

    # Route SENSE over to the right edge channel
    sketch.vwire("Metal1", 0.305, -9.45, -7.15, 0.16)
    sketch.vwire("Metal1", 1.325, -7.53, -7.15, 0.16)
    sketch.box("Metal1", 0.225, -7.555, 1.405, -7.345)
    sketch.poly_contact(1.58, -8.55, across=False)
    sketch.box("Metal1", 0.225, -8.63, 1.66, -8.47)
    sketch.box("Metal1", 0.815, -7.555, 1.105, -7.345)
    sketch.cut("Via1", 0.96, -7.45)
    sketch.vwire("Metal2", 0.96, -9.15, -7.305)
    sketch.cut("Via2", 0.96, -9.0)
    sketch.hwire("Metal3", 0.815, 5.095, -9.0)
    sketch.box("Metal3", 4.82, -9.145, 5.095, -8.855)
    sketch.cut("Via2", 4.96, -9.0)
    sketch.vwire("Metal2", 4.96, BOTTOM, -8.855)

    # Route SENSE_N
    sketch.poly_contact(1.07, -7.95, across=False)
    sketch.box("Metal1", 0.99, -8.03, 2.935, -7.87)
    for x in (1.835, 2.855):
        sketch.vwire("Metal1", x, -7.95, -7.15, 0.16)
    sketch.vwire("Metal1", 2.345, -8.85, -7.95, 0.16)

    # Take SET_N and RESET_N from below the NMOS down to the StrongARM latch
    for gate, via in ((0.56, 0.96), (2.09, 2.56)):
        sketch.poly_contact(gate, -9.8)
        sketch.box("Metal1", gate - 0.08, -9.945, via + 0.105, -9.655)
        sketch.cut("Via1", via, -9.8)
    sketch.box("Metal2", 0.86, -11.51, 1.1, -9.655)
    sketch.vwire("Metal2", 2.56, -11.98, -9.655)

    # Draw the latch input reset
    sketch.box("GatPoly", 3.555, -7.365, 4.75, -7.22)
    sketch.box("GatPoly", 4.75, -7.53, 5.05, -7.22)
    sketch.cut("Cont", 4.9, -7.38)
    sketch.box("Metal1", 4.75, -7.53, 5.065, -7.23)
    sketch.cut("Via1", 4.96, -7.38)
    sketch.vwire("Metal1", 3.875, -7.85, -7.05, 0.21)
    sketch.stack(3.875, -7.75, "Metal1", "Metal4", {"Metal1": (0.21, 0.29), "Metal2": (0.2, 0.72), "Metal3": (0.29, 0.5)})
    sketch.vwire("Metal1", 4.385, -8.305, -7.05, 0.16)
    sketch.box("Metal1", 3.195, -8.305, 4.465, -8.095)
    sketch.stack(3.3, -8.2, "Metal1", "Metal4", {"Metal2": (0.2, 0.72), "Metal3": (0.29, 0.5)})

    # Run INP and INN on Metal4 from the top plates past the reset to the input pair
    sketch.vwire("Metal4", 2.16, -7.65, -5.62)
    sketch.hwire("Metal4", 2.06, 4.6, -7.55)
    sketch.vwire("Metal4", 3.875, -7.75, -7.55)
    sketch.vwire("Metal4", 4.5, -15.77, -7.55)
    sketch.hwire("Metal4", 3.475, 4.6, -15.77, 0.21)
    sketch.hwire("Metal4", 3.0, 3.4, -8.2)
    sketch.vwire("Metal4", 3.1, -16.17, -8.2)
    sketch.hwire("Metal4", 2.06, 3.2, -12.07)

    # Tie the NMOS source to the VSS track on Metal2
    sketch.vwire("Metal1", 1.325, -9.8, -9.45, 0.16)
    sketch.box("Metal1", 1.245, -9.905, 1.595, -9.695)
    sketch.cut("Via1", 1.45, -9.8)
    sketch.box("Metal2", 1.35, -9.945, 1.55, -9.655)
    sketch.hwire("Metal2", 1.35, 2.25, -9.8)


# StrongARM latch
def draw_strongarm(sketch):
    sketch.box("NWell", -WELL_OVERHANG, -11.61, PITCH + WELL_OVERHANG, -9.87)
    sketch.hwire("Metal1", 0, PITCH, -10.26, 0.26)
    sketch.cut("Via1", TRACKS["VDD"], -10.26)
    sketch.box("Activ", 2.35, -10.41, 2.85, -10.11)
    sketch.cut("Cont", 2.6, -10.26)

    # Place the output resets and the cross-coupled PMOS under their own VDD rail
    mos(sketch, "pmos", 0.3, 0.13, 2, 0.41, -11.06)
    mos(sketch, "pmos", 0.4, 0.13, 2, 1.94, -11.16)
    mos(sketch, "pmos", 0.3, 0.13, 2, 3.47, -11.06)
    for x in (1.07, 2.6, 4.13):
        sketch.vwire("Metal1", x, -10.76, -10.26, 0.16)

    # Tie the substrate beside the coupled NMOS
    sketch.box("pSD", 0.75, -13.73, 1.17, -13.02)
    sketch.box("Activ", 0.81, -13.61, 1.11, -13.11)
    sketch.cut("Cont", 0.96, -13.36)
    sketch.box("Metal1", 0.855, -13.585, 1.065, -13.135)
    sketch.cut("Via1", 0.96, -13.36)
    sketch.box("Metal2", 0.86, -13.505, 1.06, -13.215)
    sketch.hwire("Metal2", 0.86, 2.25, -13.36)

    # Place and cross the coupled NMOS
    mos(sketch, "nmos", 0.8, 0.13, 1, 1.43, -13.61)
    mos(sketch, "nmos", 0.8, 0.13, 1, 2.96, -13.61)
    sketch.vwire("Metal1", 1.58, -11.465, -11.06, 0.16)
    sketch.box("Metal1", 0.855, -11.465, 2.17, -11.255)
    sketch.cut("Via1", 1.0, -11.36)
    sketch.vwire("Metal1", 2.09, -12.81, -11.16, 0.16)
    sketch.vwire("Metal1", 3.62, -11.44, -11.06, 0.16)
    sketch.hwire("Metal1", 3.03, 3.7, -11.36, 0.16)
    sketch.vwire("Metal1", 3.11, -12.81, -11.16, 0.16)
    sketch.vwire("GatPoly", 2.345, -12.725, -11.34, 0.13)
    sketch.hwire("GatPoly", 1.77, 2.41, -12.66, 0.13)
    sketch.vwire("GatPoly", 2.855, -12.725, -11.34, 0.13)
    sketch.hwire("GatPoly", 2.79, 3.43, -12.66, 0.13)
    sketch.box("GatPoly", 2.3, -11.98, 2.6, -11.68)
    sketch.cut("Cont", 2.45, -11.83)
    sketch.box("Metal1", 2.37, -11.935, 3.19, -11.725)
    sketch.box("Metal1", 2.37, -11.96, 2.53, -11.7)
    sketch.cut("Via1", 2.56, -11.83)
    sketch.box("GatPoly", 2.6, -12.46, 2.9, -12.16)
    sketch.cut("Cont", 2.75, -12.31)
    sketch.box("Metal1", 2.01, -12.39, 2.83, -12.23)
    sketch.box("Metal1", 2.67, -12.44, 2.83, -12.18)

    # Drop SAE from Metal3 to both reset pairs, and on Metal2 to the tail
    sketch.hwire("Metal3", 0, PITCH, -11.83)
    label(sketch.layout, sketch.top, "Metal3", "SAE", 0.2, -11.83)
    for first, second, pad in ((0.815, 1.325, 1.54), (3.875, 4.385, 4.04)):
        sketch.box("GatPoly", first - 0.065, -11.31, second + 0.065, -11.18)
        stem = second if pad < 2.6 else pad
        sketch.vwire("GatPoly", stem, -11.83, -11.24, 0.13)
        sketch.centred("GatPoly", pad, -11.83, 0.3, 0.3)
        sketch.box("GatPoly", min(stem, pad), -11.895, max(stem, pad), -11.765)
        sketch.cut("Cont", pad, -11.83)
        sketch.stack(pad, -11.83, "Metal1", "Metal3", {"Metal1": (0.29, 0.32), "Metal2": (0.2, 0.72), "Metal3": (0.29, 0.2)})
    sketch.vwire("Metal2", 4.04, -19.81, -11.83)

    # Collect DP and DN from the resets and the coupled pair
    sketch.vwire("Metal1", 0.56, -18.09, -11.06, 0.16)
    sketch.vwire("Metal1", 4.64, -11.38, -11.06, 0.16)
    sketch.hwire("Metal1", 4.56, 5.04, -11.3, 0.16)
    sketch.vwire("Metal1", 4.96, -14.2, -11.3, 0.16)
    sketch.vwire("Metal1", 1.58, -14.12, -13.61, 0.16)
    sketch.vwire("Metal1", 3.62, -14.12, -13.61, 0.16)
    sketch.hwire("Metal1", 0.48, 2.0, -14.12, 0.16)
    sketch.hwire("Metal1", 3.2, 5.04, -14.12, 0.16)

    # Place the input pair as two rows in common centroid, each row with a shorted dummy at both ends
    mos(sketch, "nmos", 0.9, 0.3, 4, 1.09, -15.26)
    mos(sketch, "nmos", 0.9, 0.3, 4, 1.77, -17.36)
    for x in (1.24, 1.92, 3.28, 3.96):
        sketch.vwire("Metal1", x, -14.36, -14.12, 0.16)
    for x in (1.58, 3.62):
        sketch.box("GatPoly", x - 0.15, -14.27, x + 0.15, -13.97)
        sketch.cut("Cont", x, -14.12)
    sketch.box("Metal1", 2.495, -14.96, 2.705, -14.66)
    sketch.cut("Via1", 2.6, -14.81)
    sketch.vwire("Metal2", 2.6, -18.52, -14.665)
    sketch.box("Metal1", 3.175, -17.06, 3.385, -16.76)
    sketch.cut("Via1", 3.28, -16.91)
    sketch.hwire("Metal2", 2.5, 3.43, -16.91)
    sketch.box("GatPoly", 2.11, -15.92, 2.41, -15.26)
    sketch.box("GatPoly", 3.47, -16.46, 3.77, -15.62)
    sketch.box("GatPoly", 2.79, -16.46, 3.09, -15.26)
    for x in (2.26, 3.62):
        sketch.cut("Cont", x, -15.77)
    sketch.box("Metal1", 2.13, -15.85, 3.765, -15.69)
    sketch.stack(3.62, -15.77, "Metal1", "Metal4", {"Metal2": (0.2, 0.72), "Metal3": (0.29, 0.5)})
    sketch.cut("Cont", 2.94, -16.17)
    sketch.box("Metal1", 2.81, -16.275, 3.245, -16.065)
    sketch.stack(3.1, -16.17, "Metal1", "Metal4", {"Metal2": (0.2, 0.72), "Metal3": (0.29, 0.5)})
    for x in (2.26, 4.3):
        sketch.box("GatPoly", x - 0.15, -17.73, x + 0.15, -17.36)
        sketch.cut("Cont", x, -17.58)
    for x in (1.92, 2.6, 3.96, 4.64):
        sketch.vwire("Metal1", x, -17.58, -17.36, 0.16)
    sketch.hwire("Metal1", 0.855, 2.68, -17.58, 0.21)
    sketch.hwire("Metal1", 3.88, 4.72, -17.58, 0.16)

    # Cross DN on Metal3 and DP under the second row
    sketch.stack(1.0, -17.58, "Metal1", "Metal3", {"Metal2": (0.2, 0.72), "Metal3": (0.2, 0.29)})
    sketch.vwire("Metal3", 1.0, -17.58, -14.12)
    sketch.hwire("Metal3", 0.9, 3.5, -14.12)
    sketch.stack(3.4, -14.12, "Metal1", "Metal3", {"Metal1": (0.29, 0.21), "Metal2": (0.2, 0.72), "Metal3": (0.2, 0.29)})
    sketch.hwire("Metal1", 0.48, 4.38, -18.01, 0.16)
    sketch.vwire("Metal1", 4.3, -18.01, -17.58, 0.16)

    # Draw the tail as four fingers, TAIL joined over them and VGND taken down to its rail
    mos(sketch, "nmos", 0.75, 0.13, 4, 1.43, -19.41)
    sketch.box("Metal1", 1.5, -18.48, 3.7, -18.27)
    for x in (1.58, 2.6, 3.62):
        sketch.vwire("Metal1", x, -18.66, -18.4, 0.16)
    sketch.cut("Via1", 2.6, -18.375)
    sketch.box("GatPoly", 1.77, -19.66, 4.19, -19.53)
    sketch.centred("GatPoly", 4.04, -19.66, 0.3, 0.3)
    sketch.cut("Cont", 4.04, -19.66)
    sketch.centred("Metal1", 4.04, -19.66, 0.45, 0.21)
    sketch.cut("Via1", 4.04, -19.66)
    for x in (2.09, 3.11):
        sketch.vwire("Metal1", x, -20.075, -19.41, 0.16)
    sketch.hwire("Metal1", 0, PITCH, -20.075, 0.26)
    sketch.cut("Via1", TRACKS["VGND"], -20.075)

    # Bring WDATA and SENSE out at the bottom edge
    sketch.hwire("Metal4", 0.9, 1.605, -19.8, 0.29)
    sketch.stack(1.0, -19.8, "Metal2", "Metal4", {"Metal2": (0.2, 0.29), "Metal4": (0.2, 0.29)})
    sketch.vwire("Metal2", 1.0, BOTTOM, -19.8)
    label(sketch.layout, sketch.top, "Metal2", "WDATA", 1.0, BOTTOM + 0.1)
    label(sketch.layout, sketch.top, "Metal2", "SENSE", 4.96, BOTTOM + 0.1)


# Coupling capacitors
def draw_capacitors(sketch):
    # Stack both alike, each with its top plate brought out below it to a Metal5 island.
    # The 6.45 um pitch keeps the upper island's TopMetal1 1.64 um from the lower top plate.
    for index in range(2):
        roof = -0.9 - 6.45 * index
        cell = device(sketch.layout, "cmim", w="3.6u", l="3.6u")
        place(sketch.top, cell, 0.8, roof - 3.6)
        island = roof - 4.72
        sketch.box("TopMetal1", 1.34, island - 0.63, 2.98, roof - 2.0)
        sketch.centred("Metal5", 2.16, island, 0.62, 0.62)
        sketch.cut("TopVia1", 2.16, island)
        sketch.cut("Via4", 2.16, island)
        sketch.centred("Metal4", 2.16, island, 0.29, 0.21)

    # Tie the lower bottom plate to RBLB; the upper one sits on the RBL via stack of the precharge gates
    sketch.cut("Via4", TRACKS["RBLB"], -7.0)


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
