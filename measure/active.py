#!/usr/bin/env python3
# Active power figure

from measure import figures, hostlog, waves

ACCESSES = 8


def measure(argv):
    folder = figures.run_folder(argv)
    vdd = figures.supply()
    print(f"reading {folder}")
    log = hostlog.load(folder)
    data = waves.read_raw(folder / "active.raw")
    accesses = sorted([read.time for read in log.reads] + [write.time for write in log.writes])
    if len(accesses) != ACCESSES or not log.reads or not log.writes:
        raise figures.FigureError(f"the log holds {len(accesses)} accesses, not {ACCESSES} reads and writes")
    start = figures.clock_edge(data, accesses[0], vdd)
    stop = figures.clock_edge(data, accesses[-1], vdd) + 4 * figures.PERIOD
    macro = figures.power(data, start, stop, vdd)
    pins = figures.pin_power(data, start, stop, vdd)
    figures.report("power_mw", macro, 1e3)
    figures.report("pins_power_mw", pins, 1e3)
    figures.report("power_with_pins_mw", macro + pins, 1e3)
    figures.report("bit_errors", hostlog.bit_errors(log.reads))
    figures.report("window_ns", stop - start, 1e9)


if __name__ == "__main__":
    figures.main(measure)
