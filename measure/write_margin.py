#!/usr/bin/env python3
# Write margin of the cell over mismatch seeds

import argparse
import concurrent.futures
import os
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

BENCH = Path("benches/write_margin.sp")
CELL = Path("netlist/knit_cell.spice")
SCRATCH = Path("build/write_margin")
DOC = Path("doc/write_margin.rst")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

WRITE_CORNERS = (
    ("ss", "mos_ss_mismatch", -40, 1.08),
    ("sf", "mos_sf_mismatch", -40, 1.08),
)
LEAK_CORNER = ("ff", "mos_ff", 105, 1.32)
FOOTER_AWAKE = "20"
FOOTER_ASLEEP = "1e12"
WRITE_FIGURES = ("write1_ns", "write0_ns")
EDGE_FIGURES = ("wwl_rise_ns", "wwlb_fall_ns")
LEAK_FIGURES = ("leak1_na", "leak0_na")
TARGET_NS = 0.8
MEASURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)")


class RunError(Exception):
    pass


def arguments(argv):
    parser = argparse.ArgumentParser(description="Write margin of knit_cell at ss and sf, -40 C, over mismatch seeds")
    parser.add_argument("--ngspice", default="ngspice", help="ngspice executable")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="ngspice processes at once")
    parser.add_argument("--seeds", type=int, default=30, help="mismatch seeds 1..N at each corner")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"), help="PDK root")
    parser.add_argument("--timeout", type=float, default=300, help="seconds allowed for one run")
    return parser.parse_args(argv)


def substitute(text, pattern, replacement):
    """Replace exactly one line of the corner block."""
    new, count = re.subn(pattern, replacement, text, flags=re.M)
    if count != 1:
        raise RunError(f"the bench has {count} lines matching {pattern!r}, not 1")
    return new


def write_spiceinit(folder, pdk_root):
    osdi = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = [f"osdi '{osdi / name}'" for name in OSDI]
    lines.append("set num_threads=1")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def make_deck(template, root, section, seed, temp, vdd, footer, pdk_root):
    models = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    deck = substitute(template, r"^\.lib \S+cornerMOSlv\.lib \S+$", f".lib {models} {section}")
    deck = substitute(deck, r"^\.option seed=\d+$", f".option seed={seed}")
    deck = substitute(deck, r"^\.temp \S+$", f".temp {temp}")
    deck = substitute(deck, r"^\.param vdd=\S+$", f".param vdd={vdd}")
    deck = substitute(deck, r"^\.param footer_ohm=\S+$", f".param footer_ohm={footer}")
    return substitute(deck, r"^\.include netlist/knit_cell\.spice$", f".include {root / CELL}")


def parse(output, wanted):
    """Pick the named measures from the ngspice log, and refuse a failed one."""
    found = {}
    section = output.split("Measurements for Transient Analysis", 1)
    if len(section) != 2:
        raise RunError("the log has no measurements")
    for line in section[1].splitlines():
        match = MEASURE_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if value.lower() == "failed":
            raise RunError(f"measure {name} failed")
        try:
            found[name] = float(value)
        except ValueError:
            continue
    missing = [name for name in wanted if name not in found]
    if missing:
        raise RunError(f"measures missing: {', '.join(missing)}")
    return {name: found[name] for name in wanted}


def simulate(job, options):
    name, deck, wanted = job
    folder = SCRATCH / name
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, options.pdk_root)
    (folder / "bench.sp").write_text(deck)
    environment = dict(os.environ, PDK_ROOT=options.pdk_root, PDK="ihp-sg13g2")
    try:
        result = subprocess.run([options.ngspice, "-b", "bench.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=options.timeout)
    except subprocess.TimeoutExpired:
        raise RunError(f"{name}: no result within {options.timeout:g} s")
    (folder / "bench.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"{name}: ngspice returned {result.returncode}")
    try:
        return name, parse(result.stdout, wanted)
    except RunError as error:
        raise RunError(f"{name}: {error}")


def run_all(jobs, options):
    results = {}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = {pool.submit(simulate, job, options): job[0] for job in jobs}
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            try:
                name, figures = future.result()
            except RunError as error:
                failures.append(str(error))
                print(f"[{done}/{len(jobs)}] FAILED {error}", flush=True)
                continue
            results[name] = figures
            shown = "  ".join(f"{key} {value:.4g}" for key, value in figures.items())
            print(f"[{done}/{len(jobs)}] {name}  {shown}", flush=True)
    return results, failures


def summarize(results, seeds):
    """Worst, median and best flip time with the seed of the worst, a row for each corner and direction."""
    rows = []
    for corner, *_ in WRITE_CORNERS:
        for figure in WRITE_FIGURES:
            samples = [(results[f"{corner}_seed{seed}"][figure], seed) for seed in seeds]
            worst, worst_seed = max(samples)
            values = [value for value, _ in samples]
            rows.append((corner, figure, worst, worst_seed, statistics.median(values), min(values)))
    return rows


def device_table(root):
    rows = []
    for line in (root / CELL).read_text().splitlines():
        match = re.match(r"^(x\w+)\s.*\b(sg13_lv_[np]mos)\s+w=(\S+)\s+l=(\S+)", line)
        if match:
            rows.append(match.groups())
    return rows


def table(header, rows):
    cells = [header] + [[str(item) for item in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    for row in cells[1:]:
        lines.append("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines)


def edge_range(results):
    """Word-line 10% to 90% edges over every write run, in ps."""
    values = [figures[name] * 1e12 for figures in results.values() for name in EDGE_FIGURES if name in figures]
    return min(values), max(values)


def write_doc(root, rows, leakage, seeds, edges):
    worst = max(row[2] for row in rows)
    flips = [(corner, "1" if figure == "write1_ns" else "0", f"{high:.3f}", seed, f"{middle:.3f}", f"{low:.3f}")
             for corner, figure, high, seed, middle, low in rows]
    corner, _, temp, vdd = LEAK_CORNER
    leaks = [("1", "low", f"{leakage['leak1_na']:.2f}"), ("0", "high", f"{leakage['leak0_na']:.2f}")]
    verdict = "meets" if worst <= TARGET_NS else "misses"
    text = f""".. Generated by measure/write_margin.py from benches/write_margin.sp. Do not edit.

Write margin of the cell
========================

The cell is written on Q alone. The access NMOS passes a 1 as a source follower, so Q stops about a
threshold below VDD, and inverter A must pull QB down from that level while the feedback cut holds
inverter B's pull-down open. A 0 only has to overcome the weak PMOS of inverter B. The figures below
come from the schematic of ``knit_cell`` in ``benches/write_margin.sp``.

Devices
-------

{table(("Device", "Type", "W", "L"), device_table(root))}

Bench
-----

WBL is driven by two inverters from a source with a 100 ps edge. WWL and WWLB are driven by inverters
loaded as a word line of 16 cells, and their 10% to 90% edges measure {edges[0]:.0f} to {edges[1]:.0f} ps
in the write runs. The bench first clears the cell, then writes a 1 and a 0, each
into a cell that holds the opposite value. A flip time runs from WWL at 50% until both Q and QB have
crossed VDD/2. Each corner runs mismatch seeds 1 to {seeds[-1]} at {WRITE_CORNERS[0][3]:.2f} V and
{WRITE_CORNERS[0][2]} C, with the process section ``_mismatch`` and ``.option seed``.

Flip times
----------

The target is {TARGET_NS} ns at the worst seed, so that a write fits the 2 ns row after the sequencer
and word-line delays. The worst seed {verdict} it at {worst:.3f} ns.

{table(("Corner", "Written", "Worst (ns)", "Seed of worst", "Median (ns)", "Best (ns)"), flips)}

Leakage
-------

The leakage is the mean current drawn from VDD, WBL, RBL and RBLB over the last 5 ns of a hold, with
WWL low, WWLB high, RWL low and VGND floating as in power-down. WBL is held opposite to Q, so the
access device leaks at full drain voltage. The run is at {corner}, {vdd:.2f} V and {temp} C without
mismatch.

{table(("Q", "WBL", "Leakage (nA)"), leaks)}
"""
    (root / DOC).write_text(text)


def main(argv):
    options = arguments(argv)
    root = Path.cwd()
    if not (root / BENCH).is_file() or not (root / CELL).is_file():
        print(f"error: run from the repository root ({BENCH} or {CELL} not found)", file=sys.stderr)
        return 2
    if options.seeds < 1:
        print("error: --seeds must be at least 1", file=sys.stderr)
        return 2
    template = (root / BENCH).read_text()
    if shutil.which(options.ngspice) is None:
        print(f"error: {options.ngspice} not found", file=sys.stderr)
        return 2

    # build one deck a run
    seeds = list(range(1, options.seeds + 1))
    jobs = []
    try:
        for corner, section, temp, vdd in WRITE_CORNERS:
            for seed in seeds:
                deck = make_deck(template, root, section, seed, temp, vdd, FOOTER_AWAKE, options.pdk_root)
                jobs.append((f"{corner}_seed{seed}", deck, WRITE_FIGURES + EDGE_FIGURES))
        corner, section, temp, vdd = LEAK_CORNER
        jobs.append((f"{corner}_leak", make_deck(template, root, section, 1, temp, vdd, FOOTER_ASLEEP, options.pdk_root), LEAK_FIGURES))
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # run them, two at most at once
    SCRATCH.mkdir(parents=True, exist_ok=True)
    print(f"running {len(jobs)} decks in {SCRATCH}, {options.jobs} at once", flush=True)
    results, failures = run_all(jobs, options)
    if failures:
        print(f"error: {len(failures)} of {len(jobs)} runs failed", file=sys.stderr)
        for failure in failures:
            print(f"  {failure}", file=sys.stderr)
        return 1

    # summarize and write the document
    rows = summarize(results, seeds)
    for corner, figure, worst, seed, middle, best in rows:
        print(f"{corner} {figure}: worst {worst:.3f} (seed {seed}), median {middle:.3f}, best {best:.3f}")
    leakage = results[f"{LEAK_CORNER[0]}_leak"]
    print(f"leakage at {LEAK_CORNER[0]}: Q=1 {leakage['leak1_na']:.2f} nA, Q=0 {leakage['leak0_na']:.2f} nA")
    write_doc(root, rows, leakage, seeds, edge_range(results))
    print(f"wrote {DOC}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
