# Read, write and supply figures from a bench's waveforms

import os
import pathlib
import sys

from measure import hostlog, waves

PERIOD = 2.5e-9
ACCESS_WINDOW = 4 * PERIOD
CLOCK_SEARCH = 0.6e-9
BITS = 16


class FigureError(Exception):
    pass


def run_folder(argv):
    """The folder that a post script reads: its argument, or signoff's run folder."""
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise FigureError("give the run folder as the argument or in SIGNOFF_DIR")
    return pathlib.Path(folder)


def supply(argv_vdd=None):
    """The corner's supply, from signoff's environment or the run's own record."""
    text = argv_vdd or os.environ.get("SIGNOFF_VDD")
    if not text:
        raise FigureError("the supply is unknown: SIGNOFF_VDD is not set")
    return float(text)


def clock_edge(data, moment, vdd):
    """The rising CLK crossing at VDD/2 that the host logged at moment."""
    start = moment - CLOCK_SEARCH
    edge = data.crossing("v(clk)", vdd / 2, start, moment + CLOCK_SEARCH, rising=True)
    if edge is None:
        raise FigureError(f"no rising CLK edge within {CLOCK_SEARCH * 1e9:g} ns of {moment * 1e9:.3f} ns")
    return edge


def settle_times(data, edge, expected, vdd, bits=range(BITS), window=ACCESS_WINDOW):
    """For each bit, when SENSE crosses VDD/2 toward its expected value after edge; None where it never does."""
    times = {}
    for bit in bits:
        rising = bool(expected >> bit & 1)
        moment = data.crossing(f"v(sense{bit})", vdd / 2, edge, edge + window, rising=rising)
        times[bit] = None if moment is None else moment - edge
    return times


def worst_delay(times, window=ACCESS_WINDOW):
    """The slowest bit. A bit that never reaches its value counts as the whole window, a lower bound that fails."""
    if not times:
        raise FigureError("no bit was measured")
    return max(window if value is None else value for value in times.values()), [bit for bit, value in times.items() if value is None]


def splits(data, edge, expected, vdd, columns=range(BITS), window=ACCESS_WINDOW):
    """INP - INN at SAE 50% for stored 1s and INN - INP for stored 0s: (least for ones, least for zeros)."""
    fire = data.crossing("v(sae)", vdd / 2, edge, edge + window, rising=True)
    if fire is None:
        raise FigureError(f"SAE never rose after the read at {edge * 1e9:.3f} ns")
    ones, zeros = [], []
    for column in columns:
        difference = data.at(f"v(xdut.xcol{column}.inp)", fire) - data.at(f"v(xdut.xcol{column}.inn)", fire)
        (ones if expected >> column & 1 else zeros).append(difference if expected >> column & 1 else -difference)
    return (min(ones) if ones else None), (min(zeros) if zeros else None)


def least(values):
    present = [value for value in values if value is not None]
    if not present:
        raise FigureError("no value to take the least of")
    return min(present)


def supply_current(data, start, stop, names=("vdd", "vp1", "vp2")):
    """Mean current drawn from the macro's supplies and its clock pin over [start, stop]."""
    total = sum(-data.mean(f"i(v{name})", start, stop) for name in names)
    return total + clock_current(data, start, stop)


def clock_current(data, start, stop):
    """Mean current into the CLK pin through its 50 ohm source resistor."""
    return (data.mean("v(clk_drive)", start, stop) - data.mean("v(clk)", start, stop)) / 50.0


# VDD sources of the metered macro, and of the sequencer's output cells
MACRO_SUPPLIES = ("vdd_decoder", "vdd_footer", "vdd_columns")
PIN_SUPPLIES = ("vddo", "vddo_sae", "vddo_pre")


def source_power(data, source, vdd, start, stop):
    """Mean power that the DC source v<source> at vdd delivers over [start, stop]."""
    return -vdd * data.mean(f"i(v{source})", start, stop)


def reference_power(data, start, stop):
    """Mean power from VP1 and VP2 over [start, stop]."""
    drawn = data["v(vp1_src)"] * -data["i(vvp1)"] + data["v(vp2_src)"] * -data["i(vvp2)"]
    return waves.window_mean(data.time, drawn, start, stop)


def clock_power(data, start, stop):
    """Mean power into the CLK pin through its 50 ohm source resistor over [start, stop]."""
    drawn = data["v(clk_drive)"] * (data["v(clk_drive)"] - data["v(clk)"]) / 50.0
    return waves.window_mean(data.time, drawn, start, stop)


def power(data, start, stop, vdd):
    """Mean power from VDD, VP1, VP2 and the clock pin over [start, stop]; the bench's own cells are left out."""
    supplies = sum(source_power(data, source, vdd, start, stop) for source in MACRO_SUPPLIES)
    return supplies + reference_power(data, start, stop) + clock_power(data, start, stop)


def pin_power(data, start, stop, vdd):
    """Mean power of the sequencer's output cells, which charge the macro's control inputs."""
    return sum(source_power(data, source, vdd, start, stop) for source in PIN_SUPPLIES)


def report(name, value, unit_scale=1.0, digits=4):
    print(f"{name} = {value * unit_scale:.{digits}g}")


def main(measure_run):
    """Runs a post script's measurement and turns a read failure into a message and exit status 1."""
    try:
        measure_run(sys.argv)
    except (FigureError, waves.WaveError, hostlog.LogError) as error:
        print(f"error: {error}")
        sys.exit(1)
