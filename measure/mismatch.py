#!/usr/bin/env python3
# Slice figures for one mismatch sample

import numpy as np

from measure import figures, hostlog, waves

# Cell nodes carry the extracted column's flattened names (xcell5/q becomes xcell5_q)
CELL = "xdut.xcol0.xcell{row}"
ROWS = 16
WRITE_EDGE = 2 * figures.PERIOD
WRITE_WINDOW = 2 * figures.PERIOD
IDLE_GROUP = "idle"


def write_time(data, write, vdd):
    """From the phase-3 clock edge until Q and QB of the written cell have both crossed VDD/2."""
    edge = figures.clock_edge(data, write.time + WRITE_EDGE, vdd)
    cell = CELL.format(row=write.row)
    bit = write.data & 1
    q = data.crossing(f"v({cell}_q)", vdd / 2, edge, edge + WRITE_WINDOW, rising=bool(bit))
    qb = data.crossing(f"v({cell}_qb)", vdd / 2, edge, edge + WRITE_WINDOW, rising=not bit)
    if q is None or qb is None:
        print(f"note: the write of {bit} into row {write.row} did not flip the cell within {WRITE_WINDOW * 1e9:g} ns")
        return WRITE_WINDOW
    return max(q, qb) - edge


def read_errors(reads):
    return sum((read.expected ^ read.dout) & 1 for read in reads)


def read_splits(data, reads, vdd):
    """Least split of column 0 over the reads: (stored 1, stored 0)."""
    ones, zeros = [], []
    for read in reads:
        edge = figures.clock_edge(data, read.time, vdd)
        one, zero = figures.splits(data, edge, read.expected, vdd, columns=[0])
        ones.append(one)
        zeros.append(zero)
    return figures.least(ones), figures.least(zeros)


def wwlb_lead(data, write, vdd):
    """From WWLB of the written row falling through VDD/2 until its WWL rises through VDD/2."""
    edge = figures.clock_edge(data, write.time + WRITE_EDGE, vdd)
    cut = data.crossing(f"v(xdut.wwlb{write.row})", vdd / 2, edge, edge + WRITE_WINDOW, rising=False)
    opened = data.crossing(f"v(xdut.wwl{write.row})", vdd / 2, edge, edge + WRITE_WINDOW, rising=True)
    if cut is None or opened is None:
        raise figures.FigureError(f"WWLB or WWL of row {write.row} did not switch on the write at {edge * 1e9:.3f} ns")
    return opened - cut


def other_word_lines(data, write, vdd):
    """Highest WWL of any other row from the write's phase-1 edge to the end of its phase 4."""
    edge = figures.clock_edge(data, write.time, vdd)
    window = (data.time >= edge) & (data.time <= edge + 4 * figures.PERIOD)
    if not window.any():
        raise figures.FigureError(f"no time point in the write at {edge * 1e9:.3f} ns")
    return max(float(np.max(data[f"v(xdut.wwl{row})"][window])) for row in range(ROWS) if row != write.row)


def load(argv):
    """Supply, host log, waveforms and the pattern reads of the slice run named on the command line."""
    folder = figures.run_folder(argv)
    vdd = figures.supply()
    print(f"reading {folder}")
    log = hostlog.load(folder)
    data = waves.read_raw(folder / "mismatch.raw")
    reads = [read for read in log.reads if read.group != IDLE_GROUP]
    return vdd, log, data, reads


def measure(argv):
    vdd, log, data, reads = load(argv)
    idle = log.group(IDLE_GROUP)
    if len(log.writes) != 2 or len(reads) != 2 or len(idle) != 1:
        raise figures.FigureError(f"the log holds {len(log.writes)} writes, {len(reads)} reads and {len(idle)} idle reads, not 2, 2 and 1")
    if {write.data & 1 for write in log.writes} != {0, 1}:
        raise figures.FigureError("the writes do not store both values")

    figures.report("read_errors", read_errors(reads))
    figures.report("write_ns", max(write_time(data, write, vdd) for write in log.writes), 1e9)
    figures.report("wwlb_lead_ps", min(wwlb_lead(data, write, vdd) for write in log.writes), 1e12)
    figures.report("wwl_other_max_mv", max(other_word_lines(data, write, vdd) for write in log.writes), 1e3)

    one, zero = read_splits(data, reads, vdd)
    figures.report("split_one_mv", one, 1e3)
    figures.report("split_zero_mv", zero, 1e3)

    edge = figures.clock_edge(data, idle[0].time, vdd)
    fire = data.crossing("v(sae)", vdd / 2, edge, edge + figures.ACCESS_WINDOW, rising=True)
    if fire is None:
        raise figures.FigureError("SAE never rose on the idle read")
    figures.report("idle_split_mv", data.at("v(xdut.xcol0.inp)", fire) - data.at("v(xdut.xcol0.inn)", fire), 1e3)


if __name__ == "__main__":
    figures.main(measure)
