# Synthetic runs with known answers for the measurement tests

import numpy as np

VDD = 1.2
PERIOD = 2.5e-9
EDGE = 100e-12


def write_raw(path, time, signals):
    """An ngspice binary raw file holding one transient plot."""
    names = ["time", *signals]
    header = [
        "Title: synthetic",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(time)}",
        "Variables:",
        *[f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)],
        "Binary:",
    ]
    table = np.column_stack([time, *signals.values()]).astype("<f8")
    with open(path, "wb") as stream:
        stream.write(("\n".join(header) + "\n").encode())
        stream.write(table.tobytes())


def step(time, moment, low, high, rising=True, edge=EDGE):
    """A ramp from one level to the other, centred on moment."""
    fraction = np.clip((time - moment) / edge + 0.5, 0.0, 1.0)
    return low + (high - low) * (fraction if rising else 1.0 - fraction)


class Run:
    """Waveforms of a macro run built edge by edge on a fine grid."""

    def __init__(self, stop, step_size=10e-12):
        self.time = np.arange(0.0, stop + step_size / 2, step_size)
        self.signals = {}

    def constant(self, name, value):
        self.signals[name] = np.full_like(self.time, value)

    def clock(self, start, stop, name="v(clk)"):
        wave = np.zeros_like(self.time)
        moment = start
        while moment < stop:
            wave = np.maximum(wave, step(self.time, moment, 0, VDD) * step(self.time, moment + PERIOD / 2, 0, VDD, rising=False) / VDD)
            moment += PERIOD
        self.signals[name] = wave
        return wave

    def levels(self, name, start_value, changes):
        """A signal that starts at start_value and steps at each (moment, value)."""
        wave = np.full_like(self.time, start_value, dtype=float)
        value = start_value
        for moment, target in changes:
            wave = np.where(self.time >= moment - EDGE / 2, value + (target - value) * np.clip((self.time - moment) / EDGE + 0.5, 0, 1), wave)
            value = target
        self.signals[name] = wave

    def write(self, path):
        write_raw(path, self.time, self.signals)
