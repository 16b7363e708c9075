#!/usr/bin/env python3
# Checker figures

import sys

import numpy as np

from measure import figures, hostlog, waves

HOLD_SETTLE = 10e-9
HOLD_MARGIN = 5e-9
ROWS = 16


def pattern_figures(data, log, vdd):
    reads = log.group("pattern")
    if len(reads) != ROWS:
        raise figures.FigureError(f"{len(reads)} pattern reads in the log, not {ROWS}")
    access, ones, zeros, stuck, runt = [], [], [], [], 0.0
    for read in reads:
        edge = figures.clock_edge(data, read.time, vdd)
        worst, unchanged = figures.worst_delay(figures.settle_times(data, edge, read.expected, vdd))
        access.append(worst)
        stuck += [(read.row, bit) for bit in unchanged]
        one, zero = figures.splits(data, edge, read.expected, vdd)
        ones.append(one)
        zeros.append(zero)
        runt = max(runt, unselected_peak(data, edge, read.row))
    return max(access), figures.least(ones), figures.least(zeros), stuck, runt


def unselected_peak(data, edge, row):
    inside = (data.time >= edge) & (data.time <= edge + 2 * figures.PERIOD)
    peaks = [np.max(data[f"v(xdut.rwl{other})"][inside]) for other in range(ROWS) if other != row]
    return float(max(peaks))


def wake_figures(data, log, vdd):
    if not log.wakes:
        raise figures.FigureError("the log has no wake-up")
    worst, stuck, word_line = 0.0, [], 0.0
    for wake in log.wakes:
        after = [read for read in log.reads if read.time > wake]
        if not after:
            raise figures.FigureError(f"no read follows the wake-up at {wake * 1e9:.3f} ns")
        first = min(after, key=lambda read: read.time)
        origin = figures.clock_edge(data, wake, vdd)
        edge = figures.clock_edge(data, first.time, vdd)
        times = figures.settle_times(data, edge, first.expected, vdd)
        slowest, unchanged = figures.worst_delay(times)
        worst = max(worst, edge - origin + slowest)
        stuck += [(first.row, bit) for bit in unchanged]
        inside = (data.time >= origin - 2 * figures.PERIOD) & (data.time <= edge)
        word_line = max(word_line, max(float(np.max(data[f"v(xdut.wwl{row})"][inside])) for row in range(ROWS)))
    return worst, stuck, word_line


def hold_window(log):
    if not log.wakes:
        raise figures.FigureError("the log has no wake-up, so the power-down hold has no end")
    start, stop = HOLD_SETTLE, log.wakes[0] - HOLD_MARGIN
    if stop - start < 20e-9:
        raise figures.FigureError(f"the first power-down hold leaves only {(stop - start) * 1e9:.1f} ns to average")
    return start, stop


def measure(argv):
    folder = figures.run_folder(argv)
    vdd = figures.supply()
    print(f"reading {folder}")
    log = hostlog.load(folder)
    data = waves.read_raw(folder / "checker.raw")

    figures.report("bit_errors", hostlog.bit_errors(log.group("pattern")))
    figures.report("retention_errors", hostlog.bit_errors(log.group("retention")))

    access, one, zero, stuck, runt = pattern_figures(data, log, vdd)
    for row, bit in stuck:
        print(f"note: SENSE{bit} never reached its value on the read of row {row}")
    figures.report("read_access_ns", access, 1e9)
    figures.report("split_one_mv", one, 1e3)
    figures.report("split_zero_mv", zero, 1e3)
    figures.report("unselected_rwl_max_mv", runt, 1e3)

    wake, stuck, word_line = wake_figures(data, log, vdd)
    for row, bit in stuck:
        print(f"note: SENSE{bit} never reached its value on the first read after wake-up, of row {row}")
    figures.report("wake_ns", wake, 1e9)
    figures.report("wake_wwl_max_mv", word_line, 1e3)

    start, stop = hold_window(log)
    figures.report("pd_current_ua", figures.supply_current(data, start, stop), 1e6)
    figures.report("pd_vddl_current_ua", -data.mean("i(vvddl)", start, stop), 1e6)
    figures.report("pd_vgnd_mv", data.mean("v(xdut.vgnd)", start, stop), 1e3)
    figures.report("pd_vgnd_drift_mv", abs(data.at("v(xdut.vgnd)", stop) - data.at("v(xdut.vgnd)", start)), 1e3)


if __name__ == "__main__":
    figures.main(measure)
