#!/usr/bin/env python3
# knit-rail sequencer flow

import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

PROJECT = pathlib.Path(__file__).resolve().parent.parent
FLOW = PROJECT / "flow"
DESIGN = "knit_sequencer"
PLATFORM = "ihp-sg13g2"
CORES = 2

# Liberty corners of the platform, by file name under its lib folder
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}

FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")
CORNER_FIGURES = ("setup_slack_ns", "hold_slack_ns", "other_setup_slack_ns", "clock_to_output_ns", "clock_to_register_ns",
                  "timed_outputs",
                  "power_mw", "cells", "area_um2", "die_area_um2")
MACRO_OUTPUTS = 26


class FlowError(Exception):
    pass


def read_figures(text, source):
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise FlowError(f"{source}, line {number}: cannot read '{line.strip()}'")
        name, value = match.group(1), float(match.group(2))
        if name in figures:
            raise FlowError(f"{source}: {name} is given twice")
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{source}: {name} = {value} is out of range")
        figures[name] = value
    missing = [name for name in CORNER_FIGURES if name not in figures]
    if missing:
        raise FlowError(f"{source}: no {', '.join(missing)}")
    return figures


def route_violations(text, source):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{source}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or "detailedroute__route__drc_errors" not in metrics:
        raise FlowError(f"{source}: no detailedroute__route__drc_errors")
    count = metrics["detailedroute__route__drc_errors"]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{source}: detailedroute__route__drc_errors is {count!r}")
    return count


def combine(slow, fast, typical, violations):
    for corner, figures in (("slow", slow), ("fast", fast)):
        if figures["timed_outputs"] != MACRO_OUTPUTS:
            raise FlowError(f"{corner}: {figures['timed_outputs']:g} of {MACRO_OUTPUTS} macro-side outputs timed")
    return {
        "setup_slack_ns": min(slow["setup_slack_ns"], fast["setup_slack_ns"]),
        "hold_slack_ns": min(slow["hold_slack_ns"], fast["hold_slack_ns"]),
        "setup_slack_slow_ns": slow["setup_slack_ns"],
        "setup_slack_fast_ns": fast["setup_slack_ns"],
        "hold_slack_slow_ns": slow["hold_slack_ns"],
        "hold_slack_fast_ns": fast["hold_slack_ns"],
        "other_setup_slack_slow_ns": slow["other_setup_slack_ns"],
        "other_setup_slack_fast_ns": fast["other_setup_slack_ns"],
        "route_violations": violations,
        "power_mw": typical["power_mw"],
        "clock_to_output_ns": slow["clock_to_output_ns"],
        "clock_to_output_fast_ns": fast["clock_to_output_ns"],
        "clock_to_register_ns": slow["clock_to_register_ns"],
        "clock_to_register_fast_ns": fast["clock_to_register_ns"],
        "clock_to_register_typical_ns": typical["clock_to_register_ns"],
        "cells": slow["cells"],
        "area_um2": slow["area_um2"],
        "die_area_um2": slow["die_area_um2"],
    }


def run(command, log, env, cwd=PROJECT):
    print(f"running {' '.join(str(part) for part in command[:3])} ... (log {log})", flush=True)
    start = time.monotonic()
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT)
    print(f"  done in {time.monotonic() - start:.0f} s, exit {result.returncode}", flush=True)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} returned {result.returncode}, see {log}")


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    return PROJECT / "build" / "flow"


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        print("error: FLOW_HOME does not name an ORFS flow folder", file=sys.stderr)
        return 2
    library = pathlib.Path(flow_home) / "platforms" / PLATFORM / "lib"
    for name in CORNERS.values():
        if not (library / name).is_file():
            print(f"error: {library / name} is missing", file=sys.stderr)
            return 2

    # Start from an empty work folder, so that no stale result is timed
    work = work_folder()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    env = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=flow_home, NUM_CORES=str(CORES),
               KNIT_SEQUENCER_SDC=str(FLOW / "knit_sequencer.sdc"))
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    started = time.monotonic()

    try:
        # Run the stock flow through detailed routing
        run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
             f"NUM_CORES={CORES}", "route"], work / "make.log", env)
        odb = results / "5_route.odb"
        if not odb.is_file():
            raise FlowError(f"{odb} is missing")
        metrics = logs / "5_2_route.json"
        if not metrics.is_file():
            raise FlowError(f"{metrics} is missing")
        violations = route_violations(metrics.read_text(), metrics)

        # Extract the routed parasitics
        spef = work / f"{DESIGN}.spef"
        env.update(KNIT_ODB=str(odb), KNIT_SPEF=str(spef),
                   RCX_RULES=str(pathlib.Path(flow_home) / "platforms" / PLATFORM / "rcx_patterns.rules"))
        run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "extract.tcl")], work / "extract.log", env)
        if not spef.is_file():
            raise FlowError(f"{spef} is missing")

        # Time each Liberty corner in a session of its own
        corners = {}
        for corner, name in CORNERS.items():
            figures_file = work / f"figures_{corner}.txt"
            env.update(KNIT_LIBS=str(library / name), KNIT_FIGURES=str(figures_file))
            run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "timing.tcl")],
                work / f"timing_{corner}.log", env)
            if not figures_file.is_file():
                raise FlowError(f"{figures_file} is missing")
            corners[corner] = read_figures(figures_file.read_text(), figures_file)
            print(f"  {corner}: setup {corners[corner]['setup_slack_ns']:.3f} ns, "
                  f"hold {corners[corner]['hold_slack_ns']:.3f} ns", flush=True)

        figures = combine(corners["slow"], corners["fast"], corners["typical"], violations)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"flow finished in {time.monotonic() - started:.0f} s", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
