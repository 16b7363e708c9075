#!/usr/bin/env python3
# Split of the drawn column

from measure import figures, mismatch


def measure(argv):
    vdd, log, data, reads = mismatch.load(argv)
    if sorted(read.expected & 1 for read in reads) != [0, 1]:
        raise figures.FigureError(f"the log holds {len(reads)} reads, not one of each stored value")

    one, zero = mismatch.read_splits(data, reads, vdd)
    figures.report("read_errors", mismatch.read_errors(reads))
    figures.report("split_one_mv", one, 1e3)
    figures.report("split_zero_mv", zero, 1e3)
    figures.report("split_mv", min(one, zero), 1e3)


if __name__ == "__main__":
    figures.main(measure)
