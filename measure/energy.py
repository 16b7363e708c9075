#!/usr/bin/env python3
# Read energy figure

from measure import figures, hostlog, waves

READS = 4


def measure(argv):
    folder = figures.run_folder(argv)
    vdd = figures.supply()
    print(f"reading {folder}")
    log = hostlog.load(folder)
    data = waves.read_raw(folder / "energy.raw")
    if len(log.reads) != READS:
        raise figures.FigureError(f"the log holds {len(log.reads)} reads, not {READS}")
    if any(write.time > log.reads[0].time for write in log.writes):
        raise figures.FigureError("a write falls among the reads, so the window holds more than reads")
    start = figures.clock_edge(data, log.reads[0].time, vdd)
    stop = figures.clock_edge(data, log.reads[-1].time, vdd) + 4 * figures.PERIOD
    figures.report("read_energy_pj", figures.power(data, start, stop) * (stop - start) / READS, 1e12)
    figures.report("bit_errors", hostlog.bit_errors(log.reads))


if __name__ == "__main__":
    figures.main(measure)
