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
    per_read = (stop - start) / READS
    macro = figures.power(data, start, stop, vdd) * per_read
    pins = figures.pin_power(data, start, stop, vdd) * per_read
    figures.report("read_energy_pj", macro, 1e12)
    figures.report("pins_energy_pj", pins, 1e12)
    figures.report("read_energy_with_pins_pj", macro + pins, 1e12)
    figures.report("bit_errors", hostlog.bit_errors(log.reads))

    # Break the read down by net group
    # The word lines draw their charge through the decoder's own supply pin, so they count with the decoder.
    groups = {
        "decoder_and_word_lines": figures.source_power(data, "vdd_decoder", vdd, start, stop) * per_read,
        "columns": figures.source_power(data, "vdd_columns", vdd, start, stop) * per_read,
        "bitlines": figures.reference_power(data, start, stop) * per_read,
        "footer": figures.source_power(data, "vdd_footer", vdd, start, stop) * per_read,
        "clock_pin": figures.clock_power(data, start, stop) * per_read,
        "sae_pin": figures.source_power(data, "vddo_sae", vdd, start, stop) * per_read,
        "pre_n_pin": figures.source_power(data, "vddo_pre", vdd, start, stop) * per_read,
        "other_pins": figures.source_power(data, "vddo", vdd, start, stop) * per_read,
    }
    for name, value in groups.items():
        figures.report(f"energy_{name}_pj", value, 1e12)


if __name__ == "__main__":
    figures.main(measure)
