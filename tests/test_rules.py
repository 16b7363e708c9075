# Tests of the latch-up and wide-metal rule script

import pytest

import klayout.db as db

from layout import rules


def draw(path, shapes):
    """Write a GDS of one top cell from (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def tie(x, y):
    return [(rules.ACTIV, x, y, x + 1, y + 1), (rules.PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            (rules.CONT, x + 0.4, y + 0.4, x + 0.56, y + 0.56)]


def test_tie_within_reach(tmp_path):
    figures = rules.measure(draw(tmp_path / "a.gds", tie(0, 0) + [(rules.ACTIV, 2, 0, 10, 1)]))
    assert figures["lu_b_violations"] == 0
    assert figures["lu_b_margin_um"] == pytest.approx(11.0, abs=0.05)


def test_far_end_beyond_reach(tmp_path):
    # The area starts near the tie, so only its far part breaks the rule
    figures = rules.measure(draw(tmp_path / "a.gds", tie(0, 0) + [(rules.ACTIV, 2, 0, 25, 1)]))
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_margin_um"] == pytest.approx(-4.0, abs=0.05)


@pytest.mark.parametrize("ends, farthest", [((12, 16), (15 ** 2 + 3 ** 2) ** 0.5), ((16, 12), 15.0)])
def test_farthest_area_counts_in_both_orders(tmp_path, ends, farthest):
    shapes = tie(0, 0) + [(rules.ACTIV, 2, 0, ends[0], 1), (rules.ACTIV, 2, 3, ends[1], 4)]
    figures = rules.measure(draw(tmp_path / "a.gds", shapes))
    assert figures["lu_b_margin_um"] == pytest.approx(20.0 - farthest, abs=0.05)


def test_area_in_nwell_and_tie_without_contact(tmp_path):
    shapes = tie(0, 0) + [(rules.ACTIV, 30, 0, 32, 1), (rules.NWELL, 29, -1, 33, 2),
                          (rules.ACTIV, 2, 0, 4, 1), (rules.ACTIV, 3, 30, 4, 31), (rules.PSD, 2.9, 29.9, 4.1, 31.1)]
    figures = rules.measure(draw(tmp_path / "a.gds", shapes))
    assert figures["lu_b_violations"] == 0
    assert figures["lu_b_margin_um"] == pytest.approx(17.0, abs=0.05)


def test_no_tie_at_all(tmp_path):
    figures = rules.measure(draw(tmp_path / "a.gds", [(rules.ACTIV, 0, 0, 1, 1)]))
    assert figures["lu_b_violations"] == 1
    assert "lu_b_margin_um" not in figures


@pytest.mark.parametrize("gap, violations", [(0.20, 1), (0.25, 0)])
def test_metal1_beside_wide_line(tmp_path, gap, violations):
    shapes = [(rules.METAL1, 0, 0, 0.4, 5), (rules.METAL1, 0.4 + gap, 0, 0.56 + gap, 5)]
    figures = rules.measure(draw(tmp_path / "a.gds", shapes))
    assert figures["m1_wide_violations"] == violations
    assert figures["m1_wide_margin_um"] == pytest.approx(gap - 0.22, abs=1e-6)


def test_metal1_narrow_or_short_run(tmp_path):
    shapes = [(rules.METAL1, 0, 0, 0.3, 5), (rules.METAL1, 0.5, 0, 0.66, 5),
              (rules.METAL1, 10, 0, 10.4, 5), (rules.METAL1, 10.6, 0, 10.76, 0.8)]
    figures = rules.measure(draw(tmp_path / "a.gds", shapes))
    assert figures["m1_wide_violations"] == 0
    assert "m1_wide_margin_um" not in figures


@pytest.mark.parametrize("gaps", [(0.23, 0.30), (0.30, 0.23)])
def test_upper_metal_least_space_in_both_orders(tmp_path, gaps):
    shapes = [(rules.METAL3, 0, 0, 0.5, 5), (rules.METAL3, 0.5 + gaps[0], 0, 0.7 + gaps[0], 5),
              (rules.METAL3, 10, 0, 10.5, 5), (rules.METAL3, 10.5 + gaps[1], 0, 10.7 + gaps[1], 5)]
    figures = rules.measure(draw(tmp_path / "a.gds", shapes))
    assert figures["mx_wide_violations"] == 1
    assert figures["mx_wide_margin_um"] == pytest.approx(-0.01, abs=1e-6)
    assert figures["m1_wide_violations"] == 0


def test_ten_micron_plate(tmp_path):
    shapes = [(rules.METAL2, 0, 0, 12, 12), (rules.METAL2, 12.5, 0, 12.7, 12)]
    figures = rules.measure(draw(tmp_path / "a.gds", shapes))
    assert figures["wide_10um_violations"] == 1
    assert figures["wide_10um_margin_um"] == pytest.approx(-0.1, abs=1e-6)
    assert figures["mx_wide_violations"] == 0


def test_top_metal2(tmp_path):
    shapes = [(rules.TOPMETAL2, 0, 0, 6, 60), (rules.TOPMETAL2, 10, 0, 12, 60)]
    figures = rules.measure(draw(tmp_path / "a.gds", shapes))
    assert figures["tm2_wide_violations"] == 1
    assert figures["tm2_wide_margin_um"] == pytest.approx(-1.0, abs=1e-6)


def test_missing_layout_fails(tmp_path, capsys):
    assert rules.main(["rules.py", str(tmp_path / "none.gds")]) == 1
    assert "no layout" in capsys.readouterr().err


def test_garbled_layout_fails(tmp_path, capsys):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage")
    assert rules.main(["rules.py", str(path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def labelled(path, names):
    """Write a GDS of one top cell with a tie and one Metal1 label for each name."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in tie(0, 0):
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    text = layout.layer(8, 25)
    for k, name in enumerate(names):
        top.shapes(text).insert(db.DText(name, db.DTrans(0.1 + k, 0.1)))
    layout.write(str(path))
    return path


def test_netlist_of_the_same_cell(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt top A\n+ VSS\nX0 A VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u\n.ends\n")
    figures = rules.measure(labelled(tmp_path / "a.gds", ["A", "VSS"]), netlist)
    assert figures["lu_b_violations"] == 0
    assert "has the 2 ports" in capsys.readouterr().out


@pytest.mark.parametrize("text, message", [
    (".subckt top A B VSS\n.ends\n", "not labelled ['B']"),
    (".subckt other A VSS\n.ends\n", "no subcircuit top"),
])
def test_netlist_of_another_cell_fails(tmp_path, capsys, text, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    path = labelled(tmp_path / "a.gds", ["A", "VSS"])
    assert rules.main(["rules.py", str(path), str(netlist)]) == 1
    assert message in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    path = labelled(tmp_path / "a.gds", ["A", "VSS"])
    assert rules.main(["rules.py", str(path), str(tmp_path / "none.spice")]) == 1
    assert "no netlist" in capsys.readouterr().err
