#!/usr/bin/env python3
# Datasheet result tables

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
TARGET = ROOT / "doc" / "datasheet_results.rst"
CORNERS = ["tt", "ss", "ss_hot", "ff", "sf", "fs"]
FIGURE = re.compile(r"^(\w+)\s*=\s*(-?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")
LOGS = ("post.log", "command.log")

# label, limit, bench, figure, digits, judged corners, worst of the samples
ROWS = [
    ("Checkerboard and inverse, bit errors", "0", "march", "bit_errors", 0, ["tt"], max),
    ("Checkerboard, bit errors", "0", "checker", "bit_errors", 0, CORNERS, max),
    ("Read access (ns)", "at most 5.0", "checker", "read_access_ns", 3, ["ss", "ss_hot"], max),
    ("Split at sense enable, stored 1 (mV)", "at least 100", "checker", "split_one_mv", 1, ["ss", "ss_hot"], min),
    ("Split at sense enable, stored 0 (mV)", "at least 100", "checker", "split_zero_mv", 1, ["ss", "ss_hot"], min),
    ("Read errors, 30 seeds", "0", "mismatch", "read_errors", 0, ["ss", "ss_hot"], max),
    ("Split, least of 30 seeds, stored 1 (mV)", "", "mismatch", "split_one_mv", 1, [], min),
    ("Split, least of 30 seeds, stored 0 (mV)", "", "mismatch", "split_zero_mv", 1, [], min),
    ("Write, worst of 30 seeds (ns)", "at most 2.0", "mismatch", "write_ns", 3, ["ss", "ss_hot"], max),
    ("WWLB ahead of WWL, least of 30 seeds (ps)", "", "mismatch", "wwlb_lead_ps", 1, [], min),
    ("Wake-up (ns)", "at most 30", "checker", "wake_ns", 2, ["ss", "ss_hot"], max),
    ("Power-down current of the macro, without the sequencer, checkerboard (uA)", "at most 3.0", "checker", "pd_current_ua", 3, ["ff"], max),
    ("Power-down current of the macro, without the sequencer, every cell 0 (uA)", "at most 3.0", "sleep_zeros", "pd_current_ua", 3, ["ff"], max),
    ("Power-down current of the macro, without the sequencer, every cell 1 (uA)", "at most 3.0", "sleep_ones", "pd_current_ua", 3, ["ff"], max),
    ("Retention, bit errors", "0", "checker", "retention_errors", 0, CORNERS, max),
    ("WWL around wake-up (mV)", "at most 100", "checker", "wake_wwl_max_mv", 2, CORNERS, max),
    ("VGND drift in the power-down window (mV)", "at most 10", "checker", "pd_vgnd_drift_mv", 3, CORNERS, max),
    ("Active power without the sequencer (mW)", "at most 0.4", "active", "power_mw", 3, ["tt"], max),
    ("Read energy per word (pJ), stretch", "at most 1.2", "energy", "read_energy_pj", 3, ["tt"], max),
    ("Model against extracted read access, the routed sequencer's launch at the corner (%)", "at most 15", "model", "access_error_pct", 2, CORNERS, max),
]

MODEL_FIGURES = [
    ("Model access, stored 1 / 0 (ns)", "model_access_one_ns", "model_access_zero_ns", 3),
    ("Extracted access, stored 1 / 0 (ns)", "reference_access_one_ns", "reference_access_zero_ns", 3),
    ("Model split, stored 1 / 0 (mV)", "model_split_one_mv", "model_split_zero_mv", 1),
    ("Extracted split, stored 1 / 0 (mV)", "reference_split_one_mv", "reference_split_zero_mv", 1),
]

PARAMETERS = [
    ("launch_ns", "Read clock edge to the control lines (ns)", 3),
    ("wl_delay_ns", "RWL_EN to RWL at the far column (ns)", 3),
    ("wl_fall_ns", "RWL_EN fall to RWL fall (ns)", 3),
    ("sae_delay_ns", "SAE to SAE at the latches (ns)", 3),
    ("i_stack_rbl_ua", "Stack current into RBL, stored 0 (uA)", 2),
    ("i_stack_rblb_ua", "Stack current into RBLB, stored 1 (uA)", 2),
    ("c_rbl_ff", "RBL as the stack sees it (fF)", 1),
    ("c_rblb_ff", "RBLB as the stack sees it (fF)", 1),
    ("c_couple_ff", "Coupling capacitor (fF)", 2),
    ("c_in_ff", "Latch input (fF)", 2),
    ("latch_t0_ns", "Latch delay at 100 mV (ns)", 3),
    ("latch_tau_ns", "Latch regeneration constant (ns)", 4),
    ("sr_one_ns", "SR latch, SENSE rising (ns)", 3),
    ("sr_zero_ns", "SR latch, SENSE falling (ns)", 3),
    ("write_ns", "WWL_EN to the flipped cell (ns)", 3),
    ("wake_settle_ns", "SLEEP fall to VGND settled (ns)", 3),
]

FLOW_FIGURES = [
    ("Setup slack, slow / fast (ns)", "setup_slack_slow_ns", "setup_slack_fast_ns", 3),
    ("Hold slack, slow / fast (ns)", "hold_slack_slow_ns", "hold_slack_fast_ns", 3),
    ("CLK to the slowest access line, slow / fast (ns)", "clock_to_output_ns", "clock_to_output_fast_ns", 3),
    ("CLK to the slowest register output, slow / fast (ns)", "clock_to_register_ns", "clock_to_register_fast_ns", 3),
    ("CLK to the slowest register output, typical (ns)", "clock_to_register_typical_ns", None, 3),
    ("Detailed-routing violations", "route_violations", None, 0),
    ("Power at the typical corner, 400 MHz (mW)", "power_mw", None, 2),
    ("Cells, without fillers", "cells", None, 0),
    ("Cell area (um2)", "area_um2", None, 0),
]


class TableError(Exception):
    pass


def figures(folder):
    """Every "name = number" line that a run printed."""
    for name in LOGS:
        path = folder / name
        if path.is_file():
            found = {}
            for line in path.read_text().splitlines():
                match = FIGURE.match(line.strip())
                if match:
                    found[match[1]] = float(match[2])
            if found:
                return found
    raise TableError(f"no figures in {folder}")


def corner_runs(spec, bench):
    """Figures of a bench by corner, and by corner and seed for its mismatch samples."""
    plain, samples = {}, {}
    folder = spec / bench
    if not folder.is_dir():
        raise TableError(f"no runs of {bench} under {spec}")
    for run in sorted(folder.iterdir()):
        if not run.is_dir():
            continue
        if "_sample_" in run.name:
            corner, seed = run.name.split("_sample_")
            samples.setdefault(corner, {})[int(seed)] = figures(run)
        else:
            plain[run.name] = figures(run)
    return plain, samples


def cell(value, digits, judged):
    text = f"{value:.{digits}f}"
    return f"**{text}**" if judged else text


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {entry}".rstrip() for entry in row[1:]]
    return lines + [""]


def characteristics(spec):
    runs = {}
    rows = []
    for label, limit, bench, name, digits, judged, worst in ROWS:
        if bench not in runs:
            runs[bench] = corner_runs(spec, bench)
        plain, samples = runs[bench]
        entries = []
        for corner in CORNERS:
            if corner in samples:
                seeds = {seed: found[name] for seed, found in samples[corner].items() if name in found}
                if len(seeds) != len(samples[corner]):
                    raise TableError(f"{bench} at {corner}: {name} is missing from some samples")
                seed = worst(seeds, key=seeds.get)
                entries.append(f"{cell(seeds[seed], digits, corner in judged)} (seed {seed})")
            elif corner in plain:
                if name not in plain[corner]:
                    raise TableError(f"{bench} at {corner} printed no {name}")
                entries.append(cell(plain[corner][name], digits, corner in judged))
            else:
                entries.append("")
        rows.append([label, limit or "not judged", bench, *entries])
    return list_table(["Row", "Limit", "Bench", *CORNERS], rows, [24, 10, 8] + [9] * len(CORNERS))


def model_tables(spec):
    plain, _ = corner_runs(spec, "model")
    missing = [corner for corner in CORNERS if corner not in plain]
    if missing:
        raise TableError(f"no model run at {', '.join(missing)}")
    rows = []
    for label, one, zero, digits in MODEL_FIGURES:
        rows.append([label, *(f"{plain[corner][one]:.{digits}f} / {plain[corner][zero]:.{digits}f}" for corner in CORNERS)])
    figures_table = list_table(["Figure", *CORNERS], rows)
    rows = []
    for name, label, digits in PARAMETERS:
        values = []
        for corner in CORNERS:
            if name not in plain[corner]:
                raise TableError(f"the model run at {corner} printed no {name}")
            values.append(f"{plain[corner][name]:.{digits}f}")
        rows.append([f"``{name}``", label, *values])
    return figures_table, list_table(["Parameter", "Meaning", *CORNERS], rows)


def flow_table(spec):
    plain, _ = corner_runs(spec, "flow")
    sequencer, _ = corner_runs(spec, "sequencer")
    if len(plain) != 1 or len(sequencer) != 1:
        raise TableError("the flow and the sequencer bench must each have one run")
    found = next(iter(plain.values()))
    logic = next(iter(sequencer.values()))
    rows = [["Sequencer bench failures", f"{logic['failures']:.0f}"],
            ["Outputs unknown after reset", f"{logic['unknown_outputs']:.0f}"]]
    for label, first, second, digits in FLOW_FIGURES:
        if first not in found or (second and second not in found):
            raise TableError(f"the flow printed no {first if first not in found else second}")
        text = f"{found[first]:.{digits}f}"
        if second:
            text += f" / {found[second]:.{digits}f}"
        rows.append([label, text])
    return list_table(["Figure", "Value"], rows)


def main(argv):
    parser = argparse.ArgumentParser(description="Write the datasheet's result tables from a signoff run of the macro")
    parser.add_argument("out", help="signoff's out folder of signoff/knit_rail.toml")
    parser.add_argument("--run", required=True, help="the words that name the run in the tables' heading")
    args = parser.parse_args(argv[1:])
    spec = pathlib.Path(args.out) / "spec"
    print(f"reading {spec}")
    try:
        rows = characteristics(spec)
        model_figures, parameters = model_tables(spec)
        logic = flow_table(spec)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    lines = [".. Generated by doc/datasheet_tables.py from a signoff run; edit the generator, not this file.", "",
             f"All figures below come from {args.run}.", "",
             "Rows at every corner", "^^^^^^^^^^^^^^^^^^^^", "",
             "A figure in bold is judged against its limit at that corner, and a plain one is printed by the same run "
             "for information. The mismatch rows give the worst of the 30 seeds with its seed number.", "",
             *rows,
             "Model against the extracted column", "^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^", "",
             *model_figures,
             "Fitted parameters", "^^^^^^^^^^^^^^^^^", "",
             *parameters,
             "Sequencer bench and flow", "^^^^^^^^^^^^^^^^^^^^^^^^", "",
             *logic]
    TARGET.write_text("\n".join(lines))
    print(f"wrote {TARGET.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
