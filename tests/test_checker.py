# Checker figure tests on a synthetic run with known answers

import os

import numpy as np
import pytest

from measure import checker, figures
from tests import synthetic

VDD = synthetic.VDD
PERIOD = synthetic.PERIOD
EVEN, ODD = 0x5555, 0xAAAA


def pattern(row, inverse=False):
    word = EVEN if row % 2 == 0 else ODD
    return word ^ 0xFFFF if inverse else word


def build(folder, access=None, splits=None, stuck=None, runt=0.0, pd_ua=1.5, dout_error=None, wake_reads=None, vgnd_slope=0.0):
    """A checker run: settled hold, wake-up, 16 retention reads, 16 writes, 16 pattern reads, sleep, wake, 2 reads.

    Reads alternate even and odd rows throughout, so that every bit changes on every read.
    """
    access = access or {}
    splits = splits or {}
    run = synthetic.Run(stop=900e-9, step_size=20e-12)
    wake_one = 62.5e-9
    run.clock(60e-9, 740e-9)
    clock_two = run.signals["v(clk)"].copy()
    run.clock(780e-9, 900e-9)
    run.signals["v(clk)"] = np.maximum(clock_two, run.signals["v(clk)"])
    lines = [f"wake {wake_one * 1e12:.0f}"]
    reads = []
    moment = wake_one + 7 * PERIOD
    for row in range(16):
        reads.append((moment, row, pattern(row, inverse=True), "retention"))
        moment += 4 * PERIOD
    for row in range(16):
        lines.append(f"write {moment * 1e12:.0f} {row} {pattern(row):04x}")
        moment += 4 * PERIOD
    for row in [15, *range(15)]:
        reads.append((moment, row, pattern(row), "pattern"))
        moment += 4 * PERIOD
    lines.append(f"sleep {moment * 1e12:.0f}")
    wake_two = 782.5e-9
    lines.append(f"wake {wake_two * 1e12:.0f}")
    moment = wake_two + 7 * PERIOD
    for row in wake_reads or [15, 14]:
        reads.append((moment, row, pattern(row), "retention"))
        moment += 4 * PERIOD

    changes = {bit: [] for bit in range(16)}
    inputs = {column: ([], []) for column in range(16)}
    selected = {row: [] for row in range(16)}
    sae = []
    for index, (start, row, word, group) in enumerate(reads):
        dout = word ^ (dout_error if dout_error and group == "pattern" and index == 20 else 0)
        lines.append(f"read {start * 1e12:.0f} {row} {word:04x} {dout:04x} {group}")
        for bit in range(16):
            if stuck and stuck == (index, bit):
                continue
            value = float(word >> bit & 1) * VDD
            changes[bit].append((start + access.get((index, bit), 2.0e-9), value))
        for column in range(16):
            split = splits.get((index, column), 0.2)
            one = word >> column & 1
            inputs[column][0].append((start + 1e-9, VDD - (0 if one else split)))
            inputs[column][1].append((start + 1e-9, VDD - (split if one else 0)))
            inputs[column][0].append((start + 7.5e-9, VDD))
            inputs[column][1].append((start + 7.5e-9, VDD))
        sae += [(start + 2.5e-9, VDD), (start + 7.5e-9, 0.0)]
        selected[row] += [(start + 0.8e-9, VDD), (start + 2.6e-9, 0.0)]
    lines.append("end 900000")

    first = reads[0][2] ^ 0xFFFF
    for bit in range(16):
        run.levels(f"v(sense{bit})", float(first >> bit & 1) * VDD, changes[bit])
    for column in range(16):
        run.levels(f"v(xdut.xcol{column}.inp)", VDD, inputs[column][0])
        run.levels(f"v(xdut.xcol{column}.inn)", VDD, inputs[column][1])
    run.levels("v(sae)", 0.0, sae)
    for row in range(16):
        run.levels(f"v(xdut.rwl{row})", 0.0, selected[row])
        run.constant(f"v(xdut.wwl{row})", 0.0)
    if runt:
        run.signals["v(xdut.rwl9)"] = run.signals["v(xdut.rwl9)"] + runt * synthetic.step(run.time, reads[16][0] + 1e-9, 0, 1)
    run.signals["v(clk_drive)"] = run.signals["v(clk)"]
    run.constant("i(vvdd)", -pd_ua * 0.7e-6)
    run.constant("i(vvp1)", -pd_ua * 0.2e-6)
    run.constant("i(vvp2)", -pd_ua * 0.1e-6)
    run.constant("i(vvddl)", -0.05e-6)
    run.signals["v(xdut.vgnd)"] = 0.3 + vgnd_slope * run.time
    run.write(folder / "checker.raw")
    (folder / "host.log").write_text("\n".join(lines) + "\n")


def figures_of(folder, capsys):
    os.environ["SIGNOFF_VDD"] = str(VDD)
    checker.measure(["checker.py", str(folder)])
    found = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def test_clean_run_gives_known_figures(tmp_path, capsys):
    build(tmp_path)
    found = figures_of(tmp_path, capsys)
    assert found["bit_errors"] == 0
    assert found["retention_errors"] == 0
    assert found["read_access_ns"] == pytest.approx(2.0, abs=0.02)
    assert found["split_one_mv"] == pytest.approx(200, abs=1)
    assert found["split_zero_mv"] == pytest.approx(200, abs=1)
    assert found["wake_ns"] == pytest.approx(17.5 + 2.0, abs=0.05)
    assert found["pd_current_ua"] == pytest.approx(1.5, rel=1e-3)
    assert found["pd_vddl_current_ua"] == pytest.approx(0.05, rel=1e-3)


@pytest.mark.parametrize("slow_read", [17, 30])
def test_slowest_bit_of_any_read_sets_access(tmp_path, capsys, slow_read):
    other = 47 - slow_read
    build(tmp_path, access={(slow_read, 3): 3.1e-9, (other, 9): 2.6e-9})
    assert figures_of(tmp_path, capsys)["read_access_ns"] == pytest.approx(3.1, abs=0.02)


def test_retention_reads_do_not_set_access(tmp_path, capsys):
    build(tmp_path, access={(2, 3): 4.5e-9})
    assert figures_of(tmp_path, capsys)["read_access_ns"] == pytest.approx(2.0, abs=0.02)


@pytest.mark.parametrize("first, second", [(0.12, 0.16), (0.16, 0.12)])
def test_least_split_by_stored_value(tmp_path, capsys, first, second):
    # Read 17 is row 0 (even, bit 0 holds 1); read 16 is row 15 (bit 0 holds 0).
    build(tmp_path, splits={(17, 0): first, (19, 0): second, (16, 0): 0.09})
    found = figures_of(tmp_path, capsys)
    assert found["split_one_mv"] == pytest.approx(120, abs=1)
    assert found["split_zero_mv"] == pytest.approx(90, abs=1)


def test_wrong_sign_split_is_negative(tmp_path, capsys):
    build(tmp_path, splits={(20, 5): -0.05})
    assert figures_of(tmp_path, capsys)["split_one_mv"] == pytest.approx(-50, abs=1)


def test_bit_that_never_changes_fails_access(tmp_path, capsys):
    build(tmp_path, stuck=(20, 6))
    found = figures_of(tmp_path, capsys)
    assert found["read_access_ns"] >= 10.0


def test_bit_that_never_changes_fails_wake(tmp_path, capsys):
    build(tmp_path, stuck=(32, 2))
    assert figures_of(tmp_path, capsys)["wake_ns"] >= 17.5 + 10.0


@pytest.mark.parametrize("index", [0, 32])
def test_slower_wake_of_two_is_taken(tmp_path, capsys, index):
    build(tmp_path, access={(index, 5): 3.0e-9})
    assert figures_of(tmp_path, capsys)["wake_ns"] == pytest.approx(17.5 + 3.0, abs=0.05)


def test_pattern_error_is_counted(tmp_path, capsys):
    build(tmp_path, dout_error=0x0101)
    found = figures_of(tmp_path, capsys)
    assert found["bit_errors"] == 2
    assert found["retention_errors"] == 0


def test_power_down_current_scales(tmp_path, capsys):
    build(tmp_path, pd_ua=3.0)
    assert figures_of(tmp_path, capsys)["pd_current_ua"] == pytest.approx(3.0, rel=1e-3)


def test_settled_ground_has_no_drift(tmp_path, capsys):
    build(tmp_path)
    assert figures_of(tmp_path, capsys)["pd_vgnd_drift_mv"] == pytest.approx(0, abs=0.01)


def test_rising_ground_shows_drift(tmp_path, capsys):
    # 1 mV/ns over the window from 10 ns to 5 ns before the wake edge at 62.5 ns
    build(tmp_path, vgnd_slope=1e6)
    assert figures_of(tmp_path, capsys)["pd_vgnd_drift_mv"] == pytest.approx(47.5, abs=0.1)


def test_unselected_word_line_peak(tmp_path, capsys):
    build(tmp_path, runt=0.08)
    assert figures_of(tmp_path, capsys)["unselected_rwl_max_mv"] == pytest.approx(80, abs=1)


def test_missing_waveform_fails(tmp_path):
    build(tmp_path)
    (tmp_path / "checker.raw").unlink()
    os.environ["SIGNOFF_VDD"] = str(VDD)
    with pytest.raises(Exception):
        checker.measure(["checker.py", str(tmp_path)])


def test_short_log_fails(tmp_path):
    build(tmp_path)
    log = tmp_path / "host.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "pattern" not in line or "read" not in line) + "\n")
    os.environ["SIGNOFF_VDD"] = str(VDD)
    with pytest.raises(figures.FigureError):
        checker.measure(["checker.py", str(tmp_path)])


def test_main_exits_non_zero_on_a_broken_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr("sys.argv", ["checker.py", str(tmp_path)])
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(SystemExit) as stop:
        figures.main(checker.measure)
    assert stop.value.code == 1
    assert "error:" in capsys.readouterr().out
