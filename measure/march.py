#!/usr/bin/env python3
# March figures

from measure import figures, hostlog

READS = 32


def measure(argv):
    folder = figures.run_folder(argv)
    print(f"reading {folder}")
    log = hostlog.load(folder)
    if len(log.reads) != READS:
        raise figures.FigureError(f"{len(log.reads)} reads in the log, not {READS}")
    figures.report("bit_errors", hostlog.bit_errors(log.reads))
    figures.report("reads", len(log.reads))


if __name__ == "__main__":
    figures.main(measure)
