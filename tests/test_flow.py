# Sequencer flow report tests

import pathlib

import pytest

from flow import run

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def corner(setup, hold, clock_to_output=0.5, power=1.0, clock_to_register=0.4):
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "clock_to_output_ns": clock_to_output,
            "clock_to_register_ns": clock_to_register,
            "other_setup_slack_ns": 0.3, "timed_outputs": 26, "power_mw": power, "cells": 377, "area_um2": 6130.9,
            "die_area_um2": 21010.5}


def test_figures_are_read():
    figures = run.read_figures((CASES / "flow_figures_slow.txt").read_text(), "slow")
    assert figures["setup_slack_ns"] == -0.5888
    assert figures["hold_slack_ns"] == 0.1928
    assert figures["clock_to_output_ns"] == 0.9888
    assert figures["clock_to_register_ns"] == 0.6884
    assert figures["power_mw"] == 2.72093
    assert figures["other_setup_slack_ns"] == 0.3231
    assert figures["cells"] == 377
    assert figures["area_um2"] == 6130.9
    assert figures["die_area_um2"] == 21010.5


@pytest.mark.parametrize("text", [
    "",
    "setup_slack_ns = -0.5888\n",
    (CASES / "flow_figures_slow.txt").read_text().replace("-0.5888", "nan"),
    (CASES / "flow_figures_slow.txt").read_text().replace("-0.5888", "-0.69 ns"),
    (CASES / "flow_figures_slow.txt").read_text() + "Warning: no clock\n",
    (CASES / "flow_figures_slow.txt").read_text() + "hold_slack_ns = 0.2\n",
    (CASES / "flow_figures_slow.txt").read_text().replace("-0.5888", "1e30"),
])
def test_garbled_or_missing_figures_fail(text):
    with pytest.raises(run.FlowError):
        run.read_figures(text, "slow")


def test_final_violation_count_is_read():
    assert run.route_violations((CASES / "flow_route_metrics.json").read_text(), "metrics") == 7


def test_clean_route_reads_zero():
    text = (CASES / "flow_route_metrics.json").read_text().replace('"detailedroute__route__drc_errors": 7',
                                                                   '"detailedroute__route__drc_errors": 0')
    assert run.route_violations(text, "metrics") == 0


@pytest.mark.parametrize("text", [
    "",
    "{\"detailedroute__route__drc_errors\": ",
    '{"detailedroute__route__drc_errors__iter:0": 54}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": "0"}',
    '{"detailedroute__route__drc_errors": null}',
    '[0]',
])
def test_garbled_or_missing_metrics_fail(text):
    with pytest.raises(run.FlowError):
        run.route_violations(text, "metrics")


@pytest.mark.parametrize("slow, fast", [((-0.7, 0.07), (0.1, 0.01)), ((0.1, 0.01), (-0.7, 0.07))])
def test_worst_corner_in_both_orders(slow, fast):
    figures = run.combine(corner(*slow), corner(*fast), corner(0.0, 0.0, power=3.2), 0)
    assert figures["setup_slack_ns"] == -0.7
    assert figures["hold_slack_ns"] == 0.01
    assert figures["setup_slack_slow_ns"] == slow[0]
    assert figures["hold_slack_fast_ns"] == fast[1]


def test_corner_figures_come_from_their_corner():
    figures = run.combine(corner(0.1, 0.1, clock_to_output=1.1, power=2.6, clock_to_register=0.7),
                          corner(0.2, 0.2, clock_to_output=0.5, clock_to_register=0.3),
                          corner(0.3, 0.3, power=3.2, clock_to_register=0.45), 2)
    assert figures["clock_to_output_ns"] == 1.1
    assert figures["clock_to_output_fast_ns"] == 0.5
    assert figures["clock_to_register_ns"] == 0.7
    assert figures["clock_to_register_fast_ns"] == 0.3
    assert figures["clock_to_register_typical_ns"] == 0.45
    assert figures["power_mw"] == 3.2
    assert figures["route_violations"] == 2


def test_untimed_output_fails():
    short = dict(corner(0.1, 0.1), timed_outputs=25)
    with pytest.raises(run.FlowError):
        run.combine(corner(0.1, 0.1), short, corner(0.1, 0.1), 0)


def fake_flow_home(folder, recipe):
    library = folder / "platforms" / run.PLATFORM / "lib"
    library.mkdir(parents=True)
    for name in run.CORNERS.values():
        (library / name).write_text("library (fake) { }\n")
    (folder / "Makefile").write_text(f"route:\n\t{recipe}\n")
    return folder


def test_missing_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    assert run.main() != 0


@pytest.mark.parametrize("recipe", ["exit 1", "true"])
def test_failed_or_empty_flow_fails(tmp_path, monkeypatch, recipe):
    monkeypatch.setenv("FLOW_HOME", str(fake_flow_home(tmp_path / "orfs", recipe)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    assert run.main() == 1
