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

PERIPHERY_LAYERS = {"MIM": (36, 0), "Vmim": (129, 0)}
BOTTOM = -20.0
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
    """A kit transistor; (x, y) is the origin of its PCell, the lower left of Activ when not turned."""
    cell = device(sketch.layout, kind, w=f"{finger * fingers:.3f}u", l=f"{length:.3f}u", ng=str(fingers))
    place(sketch.top, cell, x, y, angle=angle)
    pitch = (0.44 if finger < 0.3 else 0.38) + length
    first = 0.37 if finger < 0.3 else 0.34
    height = max(finger, 0.3)
    contacts = [0.15 + index * pitch for index in range(fingers + 1)]
    gates = [first + length / 2 + index * pitch for index in range(fingers)]
    if angle == 270:
        return ([(x + height / 2, y - along) for along in contacts], [(x + height / 2, y - along) for along in gates])
    return ([(x + along, y + height / 2) for along in contacts], [(x + along, y + height / 2) for along in gates])


def draw_periphery(layout, top):
    sketch = Sketch(layout, top)
    for name, layer in PERIPHERY_LAYERS.items():
        LAYERS.setdefault(name, layer)
    for name in ("VDD", "VSS", "VGND"):
        sketch.vwire("Metal2", TRACKS[name], BOTTOM, 0.2, TRACK_WIDTH)
    draw_precharge(sketch)
    draw_drivers(sketch)
    draw_capacitors(sketch)


# Precharge gates and their driver
def draw_precharge(sketch):
    sketch.box("NWell", 0, -1.78, PITCH, -0.35)

    # Matched gate pairs, turned so that both lines see the same device under their track
    for net, supply, line in (("RBL", "VP1", -1.62), ("RBLB", "VP2", -2.03)):
        centre = TRACKS[net]
        mos(sketch, "pmos", 0.5, 0.13, 1, centre - 0.25, -0.66, angle=270)
        mos(sketch, "nmos", 0.5, 0.13, 1, centre - 0.25, -2.2, angle=270)
        sketch.vwire("Metal1", centre, -2.35, -1.32, 0.21)
        sketch.stack(centre, line, "Metal1", "Metal3", {"Metal1": (0.21, 0.29), "Metal3": (0.29, 0.2)})
        sketch.vwire("Metal2", centre, -0.91, 0.2, TRACK_WIDTH)
        sketch.centred("Metal1", centre, -0.81, 0.29, 0.21)
        sketch.cut("Via1", centre, -0.81)
        sketch.stack(centre, -0.81, "Metal2", "Metal5" if net == "RBL" else "Metal4", {"Metal2": (0.3, 0.21)})
        sketch.vwire("Metal1", centre, -3.0, -2.8, 0.21)
        sketch.stack(centre, -2.95, "Metal1", "Metal4", {"Metal2": (0.3, 0.5), "Metal3": (0.5, 0.3), "Metal4": (0.3, 0.21)})
        sketch.vwire("Metal4", centre, -7.2, -0.81, TRACK_WIDTH)
    for name, y in (("VP1", -1.62), ("VP2", -2.03), ("PRE_N", -2.44)):
        sketch.hwire("Metal3", 0, PITCH, y)
        label(sketch.layout, sketch.top, "Metal3", name, 0.2, y)

    # PRE driver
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

    # Supplies of the driver and the well tie
    sketch.vwire("Metal1", 1.15, -3.3, -2.755, 0.16)
    sketch.hwire("Metal1", 0, PITCH, -3.43, 0.26)
    sketch.cut("Via1", TRACKS["VGND"], -3.43)
    sketch.hwire("Metal1", 0.395, 1.23, -1.1, 0.21)
    sketch.cut("Via1", TRACKS["VDD"], -1.1)
    sketch.box("Activ", 0.35, -1.35, 0.65, -0.85)
    sketch.cut("Cont", 0.5, -1.1)
    sketch.centred("Metal1", 0.5, -1.1, 0.21, 0.29)

    # WBL leaves its track for Metal4 here
    sketch.vwire("Metal2", TRACKS["WBL"], -0.91, 0.2, TRACK_WIDTH)
    sketch.stack(TRACKS["WBL"], -0.81, "Metal2", "Metal4", {"Metal2": (0.3, 0.21)})


# Write driver and release delay, NMOS under the VGND rail and PMOS over the VDD rail
def draw_drivers(sketch):
    gap = -4.65
    sketch.box("NWell", 0, -7.0, PITCH, gap)

    # Write driver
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
    sketch.vwire("Metal2", 1.505, BOTTOM, -5.805)
    sketch.box("Metal1", 0.78, -4.3, 1.06, -3.8)
    sketch.stack(0.96, -4.05, "Metal1", "Metal4", {"Metal1": (0.21, 0.29), "Metal2": (0.2, 0.72)})
    sketch.hwire("Metal4", 0.81, 1.45, -4.05, 0.3)
    sketch.vwire("Metal4", TRACKS["WBL"], -4.2, -0.81, TRACK_WIDTH)

    # Release delay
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
    sketch.vwire("Metal2", 4.96, BOTTOM, gap + 0.145)

    # PRE comes down beside its driver and crosses on Metal3 to the first stage
    sketch.centred("Metal1", 1.64, -2.0, 0.21, 0.29)
    sketch.cut("Via1", 1.64, -2.0)
    sketch.vwire("Metal2", 1.64, -3.75, -2.0 + 0.145)
    sketch.cut("Via2", 1.64, -3.6)
    sketch.hwire("Metal3", 1.495, 2.745, -3.6)
    sketch.cut("Via2", 2.6, -3.6)
    sketch.vwire("Metal2", 2.6, gap - 0.145, -3.45)

    # Supplies
    for x in (0.35, 1.91, 2.45, 4.13):
        sketch.vwire("Metal1", x, -3.9, -3.4, 0.16)
    sketch.hwire("Metal1", 0, PITCH, -6.39, 0.26)
    for x in (0.35, 1.91, 2.48, 4.10):
        sketch.vwire("Metal1", x, -6.39, -5.0, 0.16)
    sketch.cut("Via1", TRACKS["VDD"], -6.39)
    sketch.box("Activ", 2.9, -6.75, 3.4, -6.45)
    sketch.cut("Cont", 3.15, -6.6)
    sketch.box("Metal1", 3.07, -6.73, 3.23, -6.39)


# Coupling capacitors, stacked and alike, each with its top plate brought out below it
def draw_capacitors(sketch):
    for index, (bottom, top_plate) in enumerate((("RBL", "INP"), ("RBLB", "INN"))):
        roof = -0.9 - 6.45 * index
        cell = device(sketch.layout, "cmim", w="3.6u", l="3.6u")
        place(sketch.top, cell, 0.8, roof - 3.6)
        island = roof - 4.72
        sketch.box("TopMetal1", 1.34, island - 0.63, 2.98, roof - 2.0)
        sketch.centred("Metal5", 2.16, island, 0.62, 0.62)
        sketch.cut("TopVia1", 2.16, island)
        sketch.cut("Via4", 2.16, island)
        sketch.centred("Metal4", 2.16, island, 0.29, 0.21)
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
