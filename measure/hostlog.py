# Host log of a co-simulated bench

import dataclasses
import pathlib


class LogError(Exception):
    pass


@dataclasses.dataclass
class Read:
    time: float
    row: int
    expected: int
    dout: int
    group: str


@dataclasses.dataclass
class Write:
    time: float
    row: int
    data: int


@dataclasses.dataclass
class HostLog:
    reads: list
    writes: list
    wakes: list
    sleeps: list
    end: float

    def group(self, name):
        return [read for read in self.reads if read.group == name]


def _word(text, line_number):
    try:
        value = int(text, 16)
    except ValueError:
        raise LogError(f"line {line_number}: {text!r} is not a hexadecimal word") from None
    if not 0 <= value <= 0xFFFF:
        raise LogError(f"line {line_number}: {text!r} is wider than 16 bits")
    return value


def _time(text, line_number):
    try:
        value = float(text) * 1e-12
    except ValueError:
        raise LogError(f"line {line_number}: {text!r} is not a time in ps") from None
    if value < 0:
        raise LogError(f"line {line_number}: negative time")
    return value


def parse(text):
    """Reads the host's event lines. Any line that is not understood is an error."""
    reads, writes, wakes, sleeps, end = [], [], [], [], None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        kind = words[0]
        if kind == "read" and len(words) == 6:
            row = int(words[2]) if words[2].isdigit() else -1
            if not 0 <= row <= 15:
                raise LogError(f"line {number}: row {words[2]!r} is not 0 to 15")
            reads.append(Read(_time(words[1], number), row, _word(words[3], number), _word(words[4], number), words[5]))
        elif kind == "write" and len(words) == 4:
            row = int(words[2]) if words[2].isdigit() else -1
            if not 0 <= row <= 15:
                raise LogError(f"line {number}: row {words[2]!r} is not 0 to 15")
            writes.append(Write(_time(words[1], number), row, _word(words[3], number)))
        elif kind in ("wake", "sleep", "end") and len(words) == 2:
            moment = _time(words[1], number)
            if kind == "end":
                end = moment
            else:
                (wakes if kind == "wake" else sleeps).append(moment)
        else:
            raise LogError(f"line {number}: cannot read {line.strip()!r}")
    if end is None:
        raise LogError("the log has no end line, so the host program did not finish")
    return HostLog(reads, writes, wakes, sleeps, end)


def load(folder):
    path = pathlib.Path(folder) / "host.log"
    if not path.is_file():
        raise LogError(f"{path} does not exist")
    return parse(path.read_text())


def bit_errors(reads):
    return sum(bin(read.expected ^ read.dout).count("1") for read in reads)
