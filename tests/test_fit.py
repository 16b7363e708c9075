# Model fit measurement tests on synthetic runs

import math
import os

import numpy as np
import pytest

from measure import figures, waves
from model import decks, fit
from tests import synthetic

VDD = synthetic.VDD


def ramp_run(signals, stop=12e-9):
    run = synthetic.Run(stop, step_size=5e-12)
    for name, (start, changes) in signals.items():
        run.levels(name, start, changes)
    return waves.Waves(run.time, run.signals)


def test_event_delay_known_answer():
    data = ramp_run({"v(a)": (0.0, [(3e-9, VDD)])})
    assert fit.event_delay(data, "v(a)", VDD / 2, 1e-9, 5e-9, rising=True) == pytest.approx(2e-9, abs=5e-12)


def test_event_delay_without_crossing_fails():
    data = ramp_run({"v(a)": (0.0, [(3e-9, VDD)])})
    with pytest.raises(fit.FitError):
        fit.event_delay(data, "v(a)", VDD / 2, 1e-9, 5e-9, rising=False)


def test_launch_counts_the_host_step():
    # CLK at 50% on 1.30 and 3.80 ns; the copy's register rises at 1.64 ns and falls at 4.27 ns. The host sees
    # 1.6 and 4.2 ns, then waits 0.1 ns and the cosim 10 ps: 0.41 and 0.51 ns.
    data = ramp_run({"v(clk)": (0.0, [(1.30e-9, VDD), (2.55e-9, 0.0), (3.80e-9, VDD), (5.05e-9, 0.0)]),
                     "v(launch)": (0.0, [(1.64e-9, VDD), (4.27e-9, 0.0)])}, stop=6e-9)
    assert fit.launch_delay(data, VDD, 0.1e-9, 6e-9) == pytest.approx(0.46e-9, abs=2e-12)


def test_launch_without_the_copy_fails():
    data = ramp_run({"v(clk)": (0.0, [(1.30e-9, VDD), (2.55e-9, 0.0), (3.80e-9, VDD), (5.05e-9, 0.0)]),
                     "v(launch)": (0.0, [(1.64e-9, VDD)])}, stop=6e-9)
    with pytest.raises(fit.FitError):
        fit.launch_delay(data, VDD, 0.1e-9, 6e-9)


def test_coupling_ratio_known_answer():
    assert fit.coupling_ratio([0.28, 0.21], [0.4, 0.3]) == pytest.approx(0.7)


@pytest.mark.parametrize("splits, steps", [([0.3], [0.2]), ([0.1], [0.0]), ([], [])])
def test_coupling_ratio_outside_range_fails(splits, steps):
    with pytest.raises(fit.FitError):
        fit.coupling_ratio(splits, steps)


def test_own_capacitance_known_answer():
    own, couple, kick = 15e-15, 20e-15, 2e-15

    def restore(line, latch_input):
        return own * line + couple * (line - latch_input) + kick, line, latch_input

    moved, still = restore(0.30, 0.21), restore(0.01, 0.004)
    assert fit.own_capacitance(moved, still, couple) == pytest.approx(own, rel=1e-6)


def test_own_capacitance_in_the_wrong_order_fails():
    moved, still = (6e-15, 0.30, 0.21), (1e-15, 0.01, 0.004)
    with pytest.raises(fit.FitError):
        fit.own_capacitance(still, moved, 20e-15)


def test_latch_fit_known_answer():
    t0, tau = 0.3e-9, 0.05e-9
    points = [(split, t0 + tau * math.log(0.1 / split)) for split in (0.3, 0.15, 0.05, 0.02)]
    assert fit.fit_latch(points) == pytest.approx((t0, tau), rel=1e-6)
    assert fit.latch_delay(0.02, t0, tau) == pytest.approx(t0 + tau * math.log(5))


@pytest.mark.parametrize("points", [
    [(0.3, 0.3e-9), (0.15, 0.35e-9)],
    [(0.3, 0.4e-9), (0.15, 0.35e-9), (0.05, 0.3e-9)],
    [(0.3, 0.3e-9), (None, 0.35e-9), (0.05, None)],
])
def test_latch_fit_rejects_bad_points(points):
    with pytest.raises(fit.FitError):
        fit.fit_latch(points)


@pytest.mark.parametrize("model, reference, error", [
    ({1: 3.3e-9, 0: 3.5e-9}, {1: 3.0e-9, 0: 3.5e-9}, 10.0),
    ({1: 3.0e-9, 0: 3.15e-9}, {1: 3.0e-9, 0: 3.5e-9}, 10.0),
    ({1: 3.0e-9, 0: 3.5e-9}, {1: 3.0e-9, 0: 3.5e-9}, 0.0),
])
def test_access_error_takes_the_worse_value(model, reference, error):
    assert fit.access_error(model, reference) == pytest.approx(error)


def test_access_error_needs_both_values():
    with pytest.raises(fit.FitError):
        fit.access_error({1: 3e-9}, {1: 3e-9, 0: 3e-9})
    with pytest.raises(fit.FitError):
        fit.access_error({1: 3e-9}, {1: 0.0})


MODEL_OUTPUT = """model: parameters launch_ns=0.5
model: read row=5 start_ns=48.7 discharge_ns=2.3 split_one_mv=250.00 split_zero_mv=300.00 access_one_ns=3.4000 access_zero_ns=3.5000 valid=1
bench: read row=5 expected=ffff dout=ffff
model: read row=10 start_ns=58.7 discharge_ns=2.3 split_one_mv=251.00 split_zero_mv=301.00 access_one_ns=3.4100 access_zero_ns=3.5100 valid=1
bench: read row=10 expected=0000 dout=0000
bench: failures=0
"""


def test_model_reads_by_value():
    found = fit.model_reads(MODEL_OUTPUT)
    assert found[1] == pytest.approx((3.4e-9, 0.25))
    assert found[0] == pytest.approx((3.51e-9, 0.301))


@pytest.mark.parametrize("output", [
    MODEL_OUTPUT.replace("failures=0", "failures=1"),
    MODEL_OUTPUT.replace("bench: failures=0\n", ""),
    MODEL_OUTPUT.replace("access_one_ns=3.4000", "access_one_ns=fast"),
    MODEL_OUTPUT.replace("row=10 start", "row=11 start"),
    MODEL_OUTPUT.replace("valid=1\nbench: read row=5", "valid=0\nbench: read row=5"),
])
def test_model_reads_reject_bad_output(output):
    with pytest.raises(fit.FitError):
        fit.model_reads(output)


def test_coupling_size_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("X19 inn rblb cap_cmim l=3.6u w=3.6u\nX20 inp rbl cap_cmim l=3.5u w=3.7u\n")
    assert fit.coupling_size(netlist) == ("3.7u", "3.5u")
    netlist.write_text("X19 inn rblb cap_cmim l=3.6u w=3.6u\n")
    with pytest.raises(fit.FitError):
        fit.coupling_size(netlist)


def test_host_launch_guard(tmp_path):
    source = tmp_path / "host.sv"
    source.write_text("module h #(\n    parameter realtime LAUNCH_GUARD = 0.3,\n    parameter int N = 1\n) ();\nendmodule\n")
    assert fit.host_launch_guard(source) == pytest.approx(0.3e-9)
    source.write_text("module h;\nendmodule\n")
    with pytest.raises(fit.FitError):
        fit.host_launch_guard(source)


def block_read(value, start=30e-9, phase=2.5e-9):
    """One block read with known delays: RWL 0.4 ns, SAE 0.2 ns, latch 0.3 ns and SR 0.1 ns."""
    read = decks.Read(decks.ROW_ONE if value else decks.ROW_ZERO, start, phase)
    fire = read.sense_time + 0.2e-9
    decided, sensed = fire + 0.3e-9, fire + 0.4e-9
    line_drop = 0.4 * (fire - read.start - 0.4e-9) / 2.3e-9
    moving, still = ("v(xdut.xcol0.rblb)", "v(xdut.xcol0.rbl)") if value else ("v(xdut.xcol0.rbl)", "v(xdut.xcol0.rblb)")
    falling_input, steady_input = ("v(xdut.xcol0.inn)", "v(xdut.xcol0.inp)") if value else ("v(xdut.xcol0.inp)", "v(xdut.xcol0.inn)")
    signals = {
        f"v(xdut.rwl{read.row})": (0.0, [(read.start + 0.4e-9, VDD), (read.sense_time + 0.3e-9, 0.0)]),
        "v(sae)": (0.0, [(fire, VDD), (read.restore_time + 0.2e-9, 0.0)]),
        moving: (0.7, [(read.start + 0.4e-9 + (fire - read.start - 0.4e-9) / 2, 0.7 - line_drop)]),
        still: (0.7, []),
        falling_input: (VDD, [(read.start + 0.4e-9 + (fire - read.start - 0.4e-9) / 2, VDD - 0.7 * line_drop)]),
        steady_input: (VDD, []),
        "v(xdut.xcol0.set_n)": (VDD, [(decided, 0.0)] if value else []),
        "v(xdut.xcol0.reset_n)": (VDD, [] if value else [(decided, 0.0)]),
        "v(sense0)": (VDD * (1 - value), [(sensed, VDD * value)]),
    }
    return read, ramp_run(signals, stop=read.restore_time + 2e-9)


@pytest.mark.parametrize("value", [1, 0])
def test_read_figures_known_answer(value):
    read, data = block_read(value)
    found = fit.read_figures(data, read, VDD)
    assert found["wl_delay"] == pytest.approx(0.4e-9, abs=5e-12)
    assert found["wl_fall"] == pytest.approx(0.3e-9, abs=5e-12)
    assert found["sae_delay"] == pytest.approx(0.2e-9, abs=5e-12)
    assert found["latch"] == pytest.approx(0.3e-9, abs=5e-12)
    assert found["sr"] == pytest.approx(0.1e-9, abs=5e-12)
    assert found["discharge"] == pytest.approx(2.3e-9, abs=10e-12)
    assert found["bitline_step"] == pytest.approx(0.4, abs=1e-3)
    assert found["split"] == pytest.approx(0.28, abs=1e-3)


def test_read_figures_with_the_wrong_sign_is_negative():
    read, data = block_read(1)
    flipped = waves.Waves(data.time, {**data.signals, "v(xdut.xcol0.inp)": data["v(xdut.xcol0.inn)"],
                                      "v(xdut.xcol0.inn)": data["v(xdut.xcol0.inp)"]})
    assert fit.read_figures(flipped, read, VDD)["split"] == pytest.approx(-0.28, abs=1e-3)


def test_read_figures_without_word_line_fails():
    read, data = block_read(1)
    quiet = waves.Waves(data.time, {**data.signals, f"v(xdut.rwl{read.row})": np.zeros_like(data.time)})
    with pytest.raises(fit.FitError):
        fit.read_figures(quiet, read, VDD)


def reference_run(folder, accesses, splits, stuck=False):
    """A reference run of three reads (1, 0, 1) with known access and split on column 0."""
    starts = [10e-9, 20e-9, 30e-9]
    run = synthetic.Run(45e-9)
    run.clock(0.0, 45e-9)
    values = [1, 0, 1]
    sense, sae, inp, inn = [], [], [], []
    for start, value in zip(starts, values):
        fire = start + 3.0e-9
        index = 0 if value else 1
        sae += [(fire, VDD), (start + 7.5e-9, 0.0)]
        if not (stuck and value == 0):
            sense.append((start + accesses[index], VDD * value))
        split = splits[index]
        inp += [(start + 1e-9, VDD - (0.0 if value else split)), (start + 7.6e-9, VDD)]
        inn += [(start + 1e-9, VDD - (split if value else 0.0)), (start + 7.6e-9, VDD)]
    run.levels("v(sense0)", 0.0, sense)
    run.levels("v(sae)", 0.0, sae)
    run.levels("v(xdut.xcol0.inp)", VDD, inp)
    run.levels("v(xdut.xcol0.inn)", VDD, inn)
    run.write(folder / "model_read.raw")
    words = ["ffff", "0000", "ffff"]
    log = [f"read {int(start * 1e12)} {5 if value else 10} {word} {word} pattern" for start, value, word in zip(starts, values, words)]
    (folder / "host.log").write_text("\n".join(log + ["end 45000"]) + "\n")


def load_reference(folder):
    from measure import hostlog
    return fit.reference_figures(waves.read_raw(folder / "model_read.raw"), hostlog.load(folder), VDD)


def test_reference_figures_known_answer(tmp_path):
    reference_run(tmp_path, accesses=(3.4e-9, 3.6e-9), splits=(0.25, 0.33))
    found = load_reference(tmp_path)
    assert found[1] == pytest.approx((3.4e-9, 0.25), abs=(0.02e-9))
    assert found[0] == pytest.approx((3.6e-9, 0.33), abs=(0.02e-9))


def test_reference_bit_that_never_changes_counts_the_window(tmp_path):
    reference_run(tmp_path, accesses=(3.4e-9, 3.6e-9), splits=(0.25, 0.33), stuck=True)
    assert load_reference(tmp_path)[0][0] == pytest.approx(figures.ACCESS_WINDOW)


def test_reference_with_a_missing_read_fails(tmp_path):
    reference_run(tmp_path, accesses=(3.4e-9, 3.6e-9), splits=(0.25, 0.33))
    log = tmp_path / "host.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith("read 20000")))
    with pytest.raises(fit.FitError):
        load_reference(tmp_path)


def test_reference_with_a_garbled_raw_file_fails(tmp_path):
    reference_run(tmp_path, accesses=(3.4e-9, 3.6e-9), splits=(0.25, 0.33))
    (tmp_path / "model_read.raw").write_bytes(b"garbage")
    with pytest.raises(waves.WaveError):
        load_reference(tmp_path)


def test_pwl_steps_with_the_host_edge():
    text = decks.pwl([(2e-9, 1), (1e-9, 1), (4e-9, 0)], 0, 1.2)
    assert text == "PWL(0.0000n 0 1.0000n 0 1.0500n 1.2 4.0000n 1.2 4.0500n 0)"


def test_block_reads_alternate_with_the_address_settled():
    reads = decks.block_reads()
    assert [read.value for read in reads] == [1, 0] * len(decks.READ_PHASES)
    events = decks.block_events()
    for read in reads:
        changes = [moment for bit in range(4) for moment, _ in events[f"ROW{bit}"][1]
                   if read.start - 2 * decks.PERIOD - 1e-12 <= moment < read.start + decks.PERIOD]
        assert changes and max(changes) == pytest.approx(read.start - 2 * decks.PERIOD)


# Background ngspice run, with a stand-in ngspice on the PATH

def stand_in_ngspice(tmp_path, monkeypatch, text, code):
    tool = tmp_path / "tools" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(f"#!/bin/sh\nprintf '%s\\n' '{text}'\nexit {code}\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:{os.environ['PATH']}")


def test_background_run_returns_its_output(tmp_path, monkeypatch):
    stand_in_ngspice(tmp_path, monkeypatch, "charge = 1e-15", 0)
    started = fit.start_spice(tmp_path, "reference", "* deck\n")
    assert fit.measured(fit.finish_spice(tmp_path, "reference", started), "charge") == pytest.approx(1e-15)
    assert (tmp_path / "reference.sp").read_text() == "* deck\n"


@pytest.mark.parametrize("text, code", [("done", 1), ("Error: no such vector", 0), ("simulation(s) aborted", 0)])
def test_background_run_that_fails(tmp_path, monkeypatch, text, code):
    stand_in_ngspice(tmp_path, monkeypatch, text, code)
    started = fit.start_spice(tmp_path, "reference", "* deck\n")
    with pytest.raises(fit.FitError):
        fit.finish_spice(tmp_path, "reference", started)


def test_stopping_a_background_run(tmp_path, monkeypatch):
    stand_in_ngspice(tmp_path, monkeypatch, "start", 0)
    (tmp_path / "tools" / "ngspice").write_text("#!/bin/sh\nsleep 30\n")
    started = fit.start_spice(tmp_path, "reference", "* deck\n")
    fit.stop_spice(started)
    assert started.returncode is not None
    fit.stop_spice(None)
