#!/usr/bin/env python3
# Datasheet plots

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure import hostlog, waves  # noqa: E402

sys.path.insert(0, str(ROOT / "doc"))

from datasheet_tables import CORNERS, TableError, figures  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent


class PlotError(Exception):
    pass


def figure(folder, name):
    found = figures(folder)
    if name not in found:
        raise PlotError(f"{folder} prints no {name}")
    return found[name]


def style(axes, title, xlabel, ylabel):
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)


def save(fig, name):
    path = HERE / name
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
    print(f"wrote {path.relative_to(ROOT)}")


# Split of the 30 seeds
def mismatch_split(spec):
    fig, axes = plt.subplots(figsize=(6.4, 3.6))
    for offset, corner in enumerate(("ss", "ss_hot")):
        samples = sorted((spec / "mismatch").glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
        if len(samples) != 30:
            raise PlotError(f"{len(samples)} mismatch samples at {corner}, not 30")
        seeds = [int(path.name.rsplit("_", 1)[1]) for path in samples]
        ones = [figure(path, "split_one_mv") for path in samples]
        zeros = [figure(path, "split_zero_mv") for path in samples]
        shift = 0.15 if offset else -0.15
        axes.plot([seed + shift for seed in seeds], ones, "o", ms=4, label=f"stored 1, {corner}")
        axes.plot([seed + shift for seed in seeds], zeros, "s", ms=4, label=f"stored 0, {corner}")
    axes.axhline(100, color="red", lw=1, label="limit 100 mV")
    axes.set_ylim(bottom=0)
    style(axes, "Split at sense enable, 30 seeds, extracted column (slice)", "seed", "split (mV)")
    axes.legend(fontsize=7, ncol=3, loc="lower right")
    save(fig, "mismatch_split.png")


# Power-down current by corner and data state
def power_down(spec):
    fig, axes = plt.subplots(figsize=(6.4, 3.6))
    # Place the three data states side by side at ff, where all are judged
    ff = CORNERS.index("ff")
    checker = [figure(spec / "checker" / corner, "pd_current_ua") for corner in CORNERS]
    places = [index - 0.27 if index == ff else index for index in range(len(CORNERS))]
    widths = [0.25 if index == ff else 0.6 for index in range(len(CORNERS))]
    axes.bar(places, checker, width=widths, color="tab:blue", label="checkerboard (checker)")
    states = [("sleep_zeros", "every cell 0", "tab:orange"), ("sleep_ones", "every cell 1", "tab:green")]
    for offset, (bench, label, colour) in enumerate(states):
        value = figure(spec / bench / "ff", "pd_current_ua")
        axes.bar(ff + 0.27 * offset, value, width=0.25, color=colour, label=f"{label} ({bench})")
    axes.axhline(3.0, color="red", lw=1, label="limit 3 uA at ff")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_yscale("log")
    style(axes, "Power-down current of the macro, extracted column", "corner", "current (uA)")
    axes.legend(fontsize=7, loc="upper left")
    save(fig, "power_down.png")


# A read of each value at ss
def read_at_slow(spec):
    folder = spec / "model" / "ss"
    data = waves.read_raw(folder / "model_read.raw")
    reads = hostlog.load(folder).reads
    values = {}
    for read in reads:
        values.setdefault(read.expected & 1, read)
    if set(values) != {0, 1}:
        raise PlotError(f"the reference reads in {folder} do not hold both values")
    fig, grid = plt.subplots(2, 2, figsize=(7.2, 5.0), sharex=True)
    for column, value in enumerate((1, 0)):
        read = values[value]
        start = read.time
        window = (data.time >= start - 0.5e-9) & (data.time <= start + 7.5e-9)
        time = (data.time[window] - start) * 1e9
        lines = grid[0][column]
        for name, label in (("v(xdut.xcol0.rbl)", "RBL"), ("v(xdut.xcol0.rblb)", "RBLB"),
                            ("v(xdut.xcol0.inp)", "INP"), ("v(xdut.xcol0.inn)", "INN")):
            lines.plot(time, data[name][window], label=label)
        style(lines, f"Read of a stored {value}, row {read.row}, ss", "", "V")
        lines.legend(fontsize=7, loc="lower left")
        controls = grid[1][column]
        for name, label in (("v(clk)", "CLK"), (f"v(xdut.rwl{read.row})", f"RWL{read.row}"), ("v(sae)", "SAE"),
                            ("v(sense0)", "SENSE0")):
            controls.plot(time, data[name][window], label=label)
        style(controls, "", "time from the read access's start (ns)", "V")
        controls.legend(fontsize=7, loc="center right")
    fig.suptitle("Column 0 of the extracted column in the slice, ss, 1.08 V, -40 C (model bench reference)", fontsize=9)
    save(fig, "read_ss.png")


# Read access and split against temperature at slow
def temperature(sweep):
    runs = sorted((sweep / "model").glob("ss_temp_*"), key=lambda path: float(path.name.rsplit("_", 1)[1]))
    if len(runs) < 3:
        raise PlotError(f"{len(runs)} temperatures in {sweep / 'model'}, fewer than 3")
    temps = [float(path.name.rsplit("_", 1)[1]) for path in runs]
    found = [figures(path) for path in runs]
    fig, (access, split) = plt.subplots(1, 2, figsize=(7.2, 3.2))
    for value, bit in (("one", 1), ("zero", 0)):
        access.plot(temps, [run[f"reference_access_{value}_ns"] for run in found], "o-", label=f"extracted, stored {bit}")
        access.plot(temps, [run[f"model_access_{value}_ns"] for run in found], "x--", label=f"model, stored {bit}")
        split.plot(temps, [run[f"reference_split_{value}_mv"] for run in found], "o-", label=f"extracted, stored {bit}")
        split.plot(temps, [run[f"model_split_{value}_mv"] for run in found], "x--", label=f"model, stored {bit}")
    access.axhline(5.0, color="red", lw=1, label="limit 5 ns")
    split.axhline(100, color="red", lw=1, label="limit 100 mV")
    split.set_ylim(bottom=0)
    style(access, "Read access, ss, 1.08 V", "temperature (C)", "ns")
    style(split, "Split at sense enable, ss, 1.08 V", "temperature (C)", "mV")
    access.legend(fontsize=6)
    split.legend(fontsize=6)
    save(fig, "temperature_ss.png")


def main(argv):
    parser = argparse.ArgumentParser(description="Write the datasheet's plots from a signoff run of the macro")
    parser.add_argument("out", nargs="?", default=str(ROOT / "build/signoff/knit_rail"),
                        help="signoff's out folder of signoff/knit_rail.toml")
    parser.add_argument("--sweep", default=str(ROOT / "build/signoff/temperature"),
                        help="out folder of signoff sim signoff/knit_rail.toml model --corner ss --at temp=...")
    args = parser.parse_args(argv[1:])
    spec = pathlib.Path(args.out) / "spec"
    if not spec.is_dir():
        print(f"error: no spec folder under {args.out}", file=sys.stderr)
        return 1
    print(f"reading {spec}")
    try:
        mismatch_split(spec)
        power_down(spec)
        read_at_slow(spec)
        temperature(pathlib.Path(args.sweep) / "spec")
    except (PlotError, TableError, waves.WaveError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
