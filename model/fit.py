#!/usr/bin/env python3
# Model parameter fit against the slice

import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

from measure import figures, hostlog, waves
from model import decks

ROOT = pathlib.Path(__file__).resolve().parent.parent
HOST = ROOT / "benches" / "knit_host.sv"
MODEL_SOURCES = [ROOT / "model" / "knit_model_bench.sv", ROOT / "model" / "knit_rail_model.sv", ROOT / "rtl" / "knit_sequencer.sv"]
SEQUENCER = ROOT / "rtl" / "knit_sequencer.sv"

HOST_STEP = 100e-12
LATCH_REFERENCE = 0.100
SETTLED_VGND = 0.050
REFERENCE_STOP = 83e-9
NS, FF, UA, MV = 1e-9, 1e-15, 1e-6, 1e-3


class FitError(Exception):
    pass


# Block figures

def event_delay(data, node, level, event, stop, rising):
    """From a logic event to node crossing level, searching up to stop."""
    moment = data.crossing(node, level, event, stop, rising=rising)
    if moment is None:
        raise FitError(f"{node} did not cross {level:.3g} V between {event * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return moment - event


def launch_delay(data, vdd, guard, stop):
    """Read clock edge at 50% to the host's launch: the copy of the clock tree and register, host step, guard and cosim delay."""
    delays, moment = [], 0.0
    while True:
        edge = data.crossing("v(clk)", vdd / 2, moment, stop, rising=True)
        if edge is None:
            break
        toggle = [data.crossing("v(launch)", vdd / 2, edge, edge + decks.PERIOD / 2, rising=rising) for rising in (True, False)]
        toggle = [time for time in toggle if time is not None]
        if not toggle:
            raise FitError(f"the launch copy did not follow the edge at {edge * 1e9:.3f} ns")
        # The host sees the change at the start of the time step that holds it
        host = math.floor(min(toggle) / HOST_STEP + 1e-6) * HOST_STEP
        delays.append(host - edge + guard + decks.COSIM_DELAY)
        moment = edge + decks.PERIOD / 2
    if not delays:
        raise FitError("no clock edge in the block run")
    return float(np.mean(delays))


def wake_settle(data, vdd):
    """From SLEEP's release until VGND is below the footer's 50 mV budget."""
    event = decks.SLEEP_RELEASE
    if data.at("v(xdut.vgnd)", event) < SETTLED_VGND:
        return 0.0
    return event_delay(data, "v(xdut.vgnd)", SETTLED_VGND, event, decks.HOLD_RELEASE + decks.PERIOD, rising=False)


def write_time(data, write, vdd):
    """From WWL_EN's event until Q and QB of the written cell have both crossed VDD/2."""
    cell = decks.CELL.format(row=write.row)
    stop = write.enable_time + decks.PERIOD
    q = event_delay(data, f"v({cell}_q)", vdd / 2, write.enable_time, stop, rising=bool(write.value))
    qb = event_delay(data, f"v({cell}_qb)", vdd / 2, write.enable_time, stop, rising=not write.value)
    return max(q, qb)


def read_figures(data, read, vdd):
    """Delays, split, bitline step and latch timing of one block read."""
    word_line = f"v(xdut.rwl{read.row})"
    line, latch_input = ("rblb", "inn") if read.value else ("rbl", "inp")
    output = "set_n" if read.value else "reset_n"
    found = {"value": read.value, "phase": read.phase}

    found["wl_delay"] = event_delay(data, word_line, vdd / 2, read.start, read.sense_time + decks.PERIOD, rising=True)
    found["wl_fall"] = event_delay(data, word_line, vdd / 2, read.sense_time, read.restore_time, rising=False)
    found["sae_delay"] = event_delay(data, "v(sae)", vdd / 2, read.sense_time, read.restore_time, rising=True)
    fire = read.sense_time + found["sae_delay"]

    difference = data.at("v(xdut.xcol0.inp)", fire) - data.at("v(xdut.xcol0.inn)", fire)
    found["split"] = difference if read.value else -difference
    found["bitline_step"] = data.at(f"v(xdut.xcol0.{line})", read.start) - data.at(f"v(xdut.xcol0.{line})", fire)
    found["input_step"] = data.at(f"v(xdut.xcol0.{latch_input})", read.start) - data.at(f"v(xdut.xcol0.{latch_input})", fire)
    found["discharge"] = min(fire, read.sense_time + found["wl_fall"]) - (read.start + found["wl_delay"])

    decided = data.crossing(f"v(xdut.xcol0.{output})", vdd / 2, fire, read.restore_time, rising=False)
    sense = data.crossing("v(sense0)", vdd / 2, fire, read.restore_time, rising=bool(read.value))
    found["latch"] = None if decided is None else decided - fire
    found["sr"] = None if decided is None or sense is None else sense - decided
    found["sense"] = None if sense is None else sense - fire
    return found


def restore_charge(data, read, source, line, latch_input):
    """Charge that VP1 or VP2 gives in the precharge phase after a read, with the line's and the latch input's rise."""
    start, stop = read.restore_time, read.restore_time + decks.PERIOD
    charge = -data.mean(f"i({source})", start, stop) * (stop - start)
    line_rise = data.at(f"v(xdut.xcol0.{line})", stop) - data.at(f"v(xdut.xcol0.{line})", start)
    input_rise = data.at(f"v(xdut.xcol0.{latch_input})", stop) - data.at(f"v(xdut.xcol0.{latch_input})", start)
    return charge, line_rise, input_rise


def own_capacitance(moved, still, couple):
    """Bitline capacitance outside the coupling path, from the restores after a read that moved the line and one that did not.

    Each restore is (charge, line rise, latch input rise). The source charges the line's own capacitance by the
    line's rise and the coupling capacitor by the line's rise less the latch input's, which its reset lifts.
    Taking the difference cancels the charge that the precharge gates and the latch put in either way.
    """
    charge = moved[0] - still[0]
    line = moved[1] - still[1]
    latch_input = moved[2] - still[2]
    if line <= 0.0:
        raise FitError(f"the restore lifted the line by {line * 1e3:.2f} mV more after its own read, so it was not discharged")
    return (charge - couple * (line - latch_input)) / line


def coupling_ratio(splits, steps):
    """Share of the bitline step that reaches the latch inputs, by least squares through the origin."""
    splits, steps = np.asarray(splits, dtype=float), np.asarray(steps, dtype=float)
    if splits.size == 0 or splits.size != steps.size or not np.all(steps > 0):
        raise FitError("no bitline step to take the coupling ratio from")
    ratio = float(np.dot(splits, steps) / np.dot(steps, steps))
    if not 0.0 < ratio < 1.0:
        raise FitError(f"coupling ratio {ratio:.3f} lies outside 0 to 1")
    return ratio


def fit_latch(points, reference=LATCH_REFERENCE):
    """t0 and tau of delay = t0 + tau * ln(reference / split), by least squares over (split, delay) points."""
    usable = [(split, delay) for split, delay in points if split is not None and delay is not None and split > 0]
    if len({round(split, 4) for split, _ in usable}) < 3:
        raise FitError(f"the latch delay needs three different splits, not {len(usable)} points")
    x = np.array([math.log(reference / split) for split, _ in usable])
    y = np.array([delay for _, delay in usable])
    tau, t0 = np.polyfit(x, y, 1)
    if tau <= 0:
        raise FitError(f"the latch delay does not grow as the split shrinks (tau {tau * 1e12:.1f} ps)")
    return float(t0), float(tau)


def latch_delay(split, t0, tau, reference=LATCH_REFERENCE):
    return t0 + tau * math.log(reference / split)


def fit_parameters(data, vdd, vp_error, couple, launch):
    """Fitted model parameters, in the model's units, and the block reads they came from."""
    reads = [read_figures(data, read, vdd) for read in decks.block_reads()]
    nominal = {read["value"]: read for read in reads if read["phase"] == decks.READ_PHASES[0]}
    if set(nominal) != {0, 1}:
        raise FitError("the block run has no nominal read of each value")
    for value, read in nominal.items():
        if read["latch"] is None or read["sense"] is None or read["split"] <= 0:
            raise FitError(f"the nominal block read of {value} did not change SENSE")

    # A short phase can leave too small a split to resolve, so such a read only drops out of the latch fit
    resolved = [read for read in reads if read["latch"] is not None and read["sense"] is not None and read["split"] > 0]
    for read in reads:
        if read not in resolved:
            print(f"note: the block read of {read['value']} with a {read['phase'] * 1e9:g} ns phase did not resolve "
                  f"({read['split'] * 1e3:.1f} mV), so the latch fit leaves it out")

    ratio = coupling_ratio([nominal[value]["split"] for value in (0, 1)], [nominal[value]["bitline_step"] for value in (0, 1)])
    latch_input = couple * (1 - ratio) / ratio
    series = couple * latch_input / (couple + latch_input)

    zero_read, one_read = (read for read in decks.block_reads()[:2])
    if zero_read.value:
        zero_read, one_read = one_read, zero_read
    restores = {
        ("vvp1", "rbl", "inp"): (zero_read, one_read),
        ("vvp2", "rblb", "inn"): (one_read, zero_read),
    }
    capacitance = {}
    for (source, line, node), (moved, still) in restores.items():
        own = own_capacitance(restore_charge(data, moved, source, line, node), restore_charge(data, still, source, line, node), couple)
        capacitance[line] = own + series

    # Take each stack's current from its nominal split, so that the model meets the nominal read exactly
    current = {}
    for value, line in ((0, "rbl"), (1, "rblb")):
        read = nominal[value]
        if read["discharge"] <= 0:
            raise FitError(f"the word line of the read of {value} did not rise before SAE")
        current[line] = capacitance[line] * read["split"] / (ratio * read["discharge"])

    # Take the SR delay from the nominal reads, whose latch outputs fall sharply, and give the latch the rest of
    # each read's delay, since a small split also slows the last part of the latch output's fall.
    output = {value: nominal[value]["sr"] for value in (0, 1)}
    t0, tau = fit_latch([(read["split"], read["sense"] - output[read["value"]]) for read in resolved])

    parameters = {
        "launch_ns": launch / NS,
        "wl_delay_ns": np.mean([read["wl_delay"] for read in reads]) / NS,
        "wl_fall_ns": np.mean([read["wl_fall"] for read in reads]) / NS,
        "sae_delay_ns": np.mean([read["sae_delay"] for read in reads]) / NS,
        "i_stack_rbl_ua": current["rbl"] / UA,
        "i_stack_rblb_ua": current["rblb"] / UA,
        "c_rbl_ff": capacitance["rbl"] / FF,
        "c_rblb_ff": capacitance["rblb"] / FF,
        "c_couple_ff": couple / FF,
        "c_in_ff": latch_input / FF,
        "vp1_v": 0.80 * (1 + vp_error),
        "vp2_v": 0.60 * (1 + vp_error),
        "latch_t0_ns": t0 / NS,
        "latch_tau_ns": tau / NS,
        "latch_ref_mv": LATCH_REFERENCE / MV,
        "sr_one_ns": output[1] / NS,
        "sr_zero_ns": output[0] / NS,
    }
    return {name: float(value) for name, value in parameters.items()}, resolved


# Reference read

def reference_figures(data, log, vdd):
    """Access and split of the reads that change SENSE0, by stored value: {value: (access, split)}."""
    reads = log.group("pattern")
    if len(reads) != 3:
        raise FitError(f"the reference log holds {len(reads)} reads, not 3")
    found = {}
    for previous, read in zip(reads, reads[1:]):
        value = read.expected & 1
        if (previous.expected & 1) == value:
            raise FitError("two reference reads in a row hold the same value, so SENSE0 need not change")
        edge = figures.clock_edge(data, read.time, vdd)
        times = figures.settle_times(data, edge, read.expected, vdd, bits=[0])
        access, _ = figures.worst_delay(times)
        if times[0] is None:
            print(f"note: SENSE0 never reached {value} on the reference read of row {read.row}; its access counts as the whole window")
        one, zero = figures.splits(data, edge, read.expected, vdd, columns=[0])
        found[value] = (access, one if value else zero)
    if set(found) != {0, 1}:
        raise FitError("the reference reads do not cover both values")
    return found


def access_error(model, reference):
    """Largest |model - reference| / reference over the values, in %."""
    if set(model) != set(reference) or not model:
        raise FitError("the model and the reference cover different values")
    worst = 0.0
    for value, measured in reference.items():
        if measured <= 0:
            raise FitError(f"reference access of {value} is {measured:g}")
        worst = max(worst, abs(model[value] - measured) / measured)
    return 100.0 * worst


# Model run

READ_LINE = re.compile(r"^model: read (.*)$")
PAIR = re.compile(r"(\w+)=(\S+)")


def model_reads(output):
    """Predicted access and split by stored value from the model's report: {value: (access, split)}."""
    failures = re.search(r"^bench: failures=(\d+)$", output, re.MULTILINE)
    if not failures:
        raise FitError("the model bench did not finish")
    if int(failures.group(1)):
        raise FitError(f"the model bench read {failures.group(1)} words wrong")
    found = {}
    for line in output.splitlines():
        match = READ_LINE.match(line)
        if not match:
            continue
        fields = dict(PAIR.findall(match.group(1)))
        try:
            row = int(fields["row"])
            valid = int(fields["valid"])
            one = (float(fields["access_one_ns"]) * NS, float(fields["split_one_mv"]) * MV)
            zero = (float(fields["access_zero_ns"]) * NS, float(fields["split_zero_mv"]) * MV)
        except (KeyError, ValueError):
            raise FitError(f"cannot read the model's line {line!r}") from None
        if not valid:
            raise FitError(f"the model marked its read of row {row} invalid")
        if row == decks.ROW_ONE:
            found[1] = one
        elif row == decks.ROW_ZERO:
            found[0] = zero
    if set(found) != {0, 1}:
        raise FitError("the model reported no read of each value")
    return found


def write_parameters(path, parameters):
    lines = ["# knit-rail model parameters", "# Written by model/fit.py from the block run of this folder."]
    lines += [f"{name} {value:.6g}" for name, value in parameters.items()]
    path.write_text("\n".join(lines) + "\n")


def host_launch_guard(source=HOST):
    match = re.search(r"parameter\s+realtime\s+LAUNCH_GUARD\s*=\s*([0-9.]+)", pathlib.Path(source).read_text())
    if not match:
        raise FitError(f"no LAUNCH_GUARD in {source}")
    return float(match.group(1)) * NS


def coupling_size(netlist):
    """Width and length of the coupling capacitor between RBL and INP in the extracted column."""
    for line in pathlib.Path(netlist).read_text().splitlines():
        words = line.lower().split()
        if len(words) >= 4 and words[0].startswith("x") and "cap_cmim" in words and {"inp", "rbl"} <= set(words[1:3]):
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            if "w" in sizes and "l" in sizes:
                return sizes["w"], sizes["l"]
    raise FitError(f"no cap_cmim between INP and RBL in {netlist}")


# Runs

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, folder, log_name):
    start = cpu_seconds()
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log_name).write_text(result.stdout + result.stderr)
    print(f"ran {' '.join(str(part) for part in command)}: exit {result.returncode}, {cpu_seconds() - start:.1f} s CPU", flush=True)
    if result.returncode != 0:
        raise FitError(f"{command[0]} returned {result.returncode}, see {folder / log_name}")
    return result.stdout


def start_spice(folder, name, text):
    """Start an ngspice run of TEXT in the background, with its output in NAME.log."""
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish_spice(folder, name, process):
    start = cpu_seconds()
    code = process.wait()
    print(f"ran ngspice -b {name}.sp: exit {code}, {cpu_seconds() - start:.1f} s CPU", flush=True)
    if code != 0:
        raise FitError(f"ngspice returned {code}, see {folder / name}.log")
    output = (folder / f"{name}.log").read_text()
    for line in output.splitlines():
        if re.match(r"^\s*(error|fatal)\b", line, re.IGNORECASE) or "simulation(s) aborted" in line:
            raise FitError(f"ngspice reported '{line.strip()}' in {name}.sp")
    return output


def spice(folder, name, text):
    return finish_spice(folder, name, start_spice(folder, name, text))


def stop_spice(process):
    if process is not None and process.poll() is None:
        process.kill()
        process.wait()


def measured(output, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE)
    if not match:
        raise FitError(f"no {name} in the ngspice output")
    return float(match.group(1))


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        vp_error = float(os.environ.get("SIGNOFF_VP_ERROR", "0"))
    except KeyError as missing:
        print(f"error: {missing} is not set", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    reference_run = None
    try:
        # Measure the coupling capacitor
        width, length = coupling_size(netlist)
        print(f"fitting the model at {corner}, {vdd:g} V, in {folder}", flush=True)
        couple = -measured(spice(folder, "capacitor", decks.capacitor_deck(header, width, length)), "charge")
        if couple <= 0:
            raise FitError(f"the coupling capacitor took {couple * 1e15:.3g} fF")

        # Start the reference read on the slice
        # It needs nothing from the fit, so it runs beside the block runs on a core of its own.
        run(["iverilog", "-g2012", "-DPROGRAM_REFERENCE", "-o", "reference.vvp", str(HOST), str(SEQUENCER)], folder,
            "reference_build.log")
        reference_run = start_spice(folder, "reference",
                                    decks.reference_deck(header, netlist, ROOT, vdd, vp_error, REFERENCE_STOP))

        # Fit the blocks' read, write and wake-up timing
        spice(folder, "block", decks.block_deck(header, netlist, ROOT, vdd, vp_error))
        block = waves.read_raw(folder / "block.raw")
        parameters, reads = fit_parameters(block, vdd, vp_error, couple, 0.0)
        parameters["launch_ns"] = launch_delay(block, vdd, host_launch_guard(), decks.block_stop()) / NS
        parameters["write_ns"] = max(write_time(block, write, vdd) for write in decks.block_writes()) / NS
        parameters["wake_settle_ns"] = wake_settle(block, vdd) / NS
        for read in reads:
            print(f"block read of {read['value']}, phase {read['phase'] * 1e9:g} ns: split {read['split'] * 1e3:.1f} mV, "
                  f"latch {read['latch'] * 1e9:.4f} ns, SR {read['sr'] * 1e9:.4f} ns")
        write_parameters(folder / "model.params", parameters)

        # Run the model on the sequencer
        run(["iverilog", "-g2012", "-o", "model.vvp", *map(str, MODEL_SOURCES)], folder, "model_build.log")
        model = model_reads(run(["vvp", "-n", "model.vvp", "+model_report", "+model_params=model.params"], folder, "model.log"))

        # Measure the reference read
        finish_spice(folder, "reference", reference_run)
        reference_run = None
        reference = reference_figures(waves.read_raw(folder / "model_read.raw"), hostlog.load(folder), vdd)

        error = access_error({value: model[value][0] for value in model}, {value: reference[value][0] for value in reference})
    except (FitError, figures.FigureError, waves.WaveError, hostlog.LogError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    finally:
        stop_spice(reference_run)

    figures.report("access_error_pct", error)
    for label, found in (("model", model), ("reference", reference)):
        for value, name in ((1, "one"), (0, "zero")):
            figures.report(f"{label}_access_{name}_ns", found[value][0], 1e9)
            figures.report(f"{label}_split_{name}_mv", found[value][1], 1e3)
    for name, value in parameters.items():
        figures.report(name, value)
    figures.report("cpu_s", cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
