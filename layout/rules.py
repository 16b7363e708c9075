#!/usr/bin/env python3
# Latch-up and wide-metal spacing rules

import math
import pathlib
import sys

import klayout.db as db

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, METAL4, METAL5 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)
TOPMETAL2 = (134, 0)

TIE_REACH = 20.0

# name, layers, wider than, run above, least space (um)
SPACING = [
    ("m1_wide", [METAL1], 0.3, 1.0, 0.22),
    ("mx_wide", [METAL2, METAL3, METAL4, METAL5], 0.39, 1.0, 0.24),
    ("wide_10um", [METAL1, METAL2, METAL3, METAL4, METAL5], 10.0, 10.0, 0.6),
    ("tm2_wide", [TOPMETAL2], 5.0, 50.0, 5.0),
]

# Extra distance searched beyond each limit, so that the least margin is measured too
WINDOW = 2.0


class RuleError(Exception):
    pass


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RuleError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise RuleError(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def circle(radius, points=64):
    """Polygon inside the circle of the radius, in dbu, so that a grown tie reaches a little less than the rule."""
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                                round(radius * math.sin(2 * math.pi * k / points))) for k in range(points)])


def tie_reach(layout, top):
    """Count N+ areas in PWell with a part beyond TIE_REACH of a substrate tie, and give the farthest distance."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(region(layout, top, CONT))
    if nplus.is_empty():
        return 0, None
    if ties.is_empty():
        return nplus.count(), math.inf

    def beyond(reach_um):
        return nplus - ties.minkowski_sum(circle(reach_um / layout.dbu))

    violations = beyond(TIE_REACH).count()

    # Bisect for the farthest point, to 10 nm
    low, high = 0.0, TIE_REACH
    while not beyond(high).is_empty():
        low, high = high, 2 * high
    while high - low > 0.01:
        middle = (low + high) / 2
        if beyond(middle).is_empty():
            high = middle
        else:
            low = middle
    return violations, high


def wide_spacing(layout, top, layers, wider, run, space):
    """Count spaces under the limit beside lines wider than the limit, over a run above the limit."""
    dbu = layout.dbu
    violations, least = 0, None
    for layer in layers:
        metal = region(layout, top, layer)
        if metal.is_empty():
            continue
        half = round(wider / 2 / dbu)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        wide_edges = metal.edges() & wide.edges()
        pairs = metal.space_check(round((space + WINDOW) / dbu), False, db.Region.Euclidian, None,
                                  round(run / dbu) + 1, None)
        for pair in pairs.each():
            beside = [db.Edges([edge]) & wide_edges for edge in (pair.first, pair.second)]
            if max(edges.length() for edges in beside) * dbu <= run:
                continue
            distance = pair.distance() * dbu
            least = distance if least is None else min(least, distance)
            if distance < space - 1e-9:
                violations += 1
    return violations, (None if least is None else least - space)


def labels(top):
    """Text labels drawn in the top cell itself, which name its ports."""
    names = set()
    for index in top.layout().layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                names.add(shape.text_string)
    return names


def subcircuit_ports(path, name):
    """Ports of the subcircuit NAME in a SPICE netlist, with continuation lines joined."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RuleError(f"no netlist at {path}")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return set(word for word in words[2:] if "=" not in word)
    raise RuleError(f"{path} has no subcircuit {name}")


def check_netlist(top, netlist):
    """The layout measured must be the cell whose extraction the sign-off simulates: same name, same ports."""
    ports = subcircuit_ports(netlist, top.name)
    drawn = labels(top)
    if ports != drawn:
        missing = sorted(ports - drawn)
        extra = sorted(drawn - ports)
        raise RuleError(f"the labels of {top.name} are not the ports of its netlist: "
                        f"not labelled {missing}, labelled but no port {extra}")
    print(f"netlist {netlist}: subcircuit {top.name} has the {len(ports)} ports that the layout labels")


def measure(path, netlist=None):
    layout, top = load(path)
    print(f"reading {path}, top cell {top.name}", flush=True)
    if netlist is not None:
        check_netlist(top, netlist)
    figures = {}
    violations, farthest = tie_reach(layout, top)
    figures["lu_b_violations"] = violations
    if farthest is None:
        print("note: no N+ area outside NWell")
    elif math.isinf(farthest):
        print("note: no substrate tie")
    else:
        figures["lu_b_margin_um"] = TIE_REACH - farthest
    for name, layers, wider, run, space in SPACING:
        violations, margin = wide_spacing(layout, top, layers, wider, run, space)
        figures[f"{name}_violations"] = violations
        if margin is None:
            print(f"note: {name}: no line wider than {wider:g} um beside another within {space + WINDOW:g} um")
        else:
            figures[f"{name}_margin_um"] = margin
    return figures


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: rules.py LAYOUT.gds [NETLIST.spice]", file=sys.stderr)
        return 2
    try:
        figures = measure(argv[1], argv[2] if len(argv) == 3 else None)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
