# Waveform access for the post scripts

import pathlib
import re

import numpy as np


class WaveError(Exception):
    pass


class Waves:
    def __init__(self, time, signals):
        self.time = np.asarray(time, dtype=float)
        self.signals = {name.lower(): np.asarray(values, dtype=float) for name, values in signals.items()}
        if len(self.time) < 2 or np.any(np.diff(self.time) < 0):
            raise WaveError("time axis is missing or not increasing")
        for name, values in self.signals.items():
            if values.shape != self.time.shape:
                raise WaveError(f"{name} has {values.size} points against {self.time.size} times")

    def __getitem__(self, name):
        try:
            return self.signals[name.lower()]
        except KeyError:
            raise WaveError(f"no vector {name} in the waveform file") from None

    def at(self, name, time):
        return float(np.interp(time, self.time, self[name]))

    def mean(self, name, start, stop):
        return window_mean(self.time, self[name], start, stop)

    def crossing(self, name, level, start, stop=None, rising=None):
        return crossing(self.time, self[name], level, start, stop, rising)


def read_raw(path):
    """The first transient plot of an ngspice binary raw file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveError(f"{path} does not exist")
    data = path.read_bytes()
    names, points, offset, binary = [], None, None, None
    position = 0
    while position < len(data):
        end = data.find(b"\n", position)
        if end < 0:
            raise WaveError(f"{path} ends inside its header")
        line = data[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        if line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise WaveError(f"{path} holds a complex plot, not a transient")
        elif line.startswith("Variables:"):
            while True:
                end = data.find(b"\n", position)
                entry = data[position:end].decode("ascii", "replace")
                if not re.match(r"^\s+\d+\s", entry):
                    break
                names.append(entry.split()[1])
                position = end + 1
        elif line.startswith("Binary:") or line.startswith("Values:"):
            binary, offset = line.startswith("Binary:"), position
            break
    if offset is None or points is None or not names:
        raise WaveError(f"{path} is not an ngspice raw file")
    if names[0].lower() != "time":
        raise WaveError(f"{path} holds no transient (first vector {names[0]})")
    width = len(names)
    if not binary:
        raise WaveError(f"{path} is an ASCII raw file; the decks write binary ones")
    count = points * width
    values = np.frombuffer(data, dtype="<f8", count=min(count, (len(data) - offset) // 8), offset=offset)
    if values.size < count:
        raise WaveError(f"{path} is cut short: {values.size} of {count} values")
    table = values.reshape(points, width)
    time = np.abs(table[:, 0])
    return Waves(time, {name: table[:, index] for index, name in enumerate(names) if index})


def crossing(time, values, level, start, stop=None, rising=None):
    """The first time in [start, stop] at which values crosses level, or None."""
    time, values = np.asarray(time), np.asarray(values)
    stop = time[-1] if stop is None else stop
    lo = max(int(np.searchsorted(time, start, "right")) - 1, 0)
    hi = min(int(np.searchsorted(time, stop, "right")), len(time) - 1)
    for index in range(lo, hi):
        a, b = values[index] - level, values[index + 1] - level
        up, down = a < 0 <= b, a >= 0 > b
        if (up and rising is not False) or (down and rising is not True):
            moment = time[index] + (time[index + 1] - time[index]) * (-a / (b - a))
            if start <= moment <= stop:
                return float(moment)
    return None


def window_mean(time, values, start, stop):
    """Time average of values over [start, stop], by the trapezoid rule."""
    time, values = np.asarray(time), np.asarray(values)
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"window {start:g} to {stop:g} lies outside the run ({time[0]:g} to {time[-1]:g})")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(grid, time, values)
    return float(np.trapezoid(samples, grid) / (stop - start))
