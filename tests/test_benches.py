# March, mismatch, active and energy figure tests on synthetic runs

import numpy as np
import pytest

from measure import active, energy, figures, march, mismatch, waves
from tests import synthetic

VDD = synthetic.VDD
PERIOD = synthetic.PERIOD


def printed(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


@pytest.fixture(autouse=True)
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def march_log(errors=0):
    lines = []
    for index in range(32):
        word = 0x5555 if index % 2 == 0 else 0xAAAA
        lines.append(f"read {index * 10000} {index % 16} {word:04x} {word ^ (errors if index == 5 else 0):04x} pattern")
    return "\n".join(lines + ["end 400000"]) + "\n"


def test_march_counts_errors(tmp_path, capsys):
    (tmp_path / "host.log").write_text(march_log(0x0003))
    march.measure(["march.py", str(tmp_path)])
    assert printed(capsys)["bit_errors"] == 2


def test_march_short_log_fails(tmp_path):
    (tmp_path / "host.log").write_text("\n".join(march_log().splitlines()[5:]) + "\n")
    with pytest.raises(figures.FigureError):
        march.measure(["march.py", str(tmp_path)])


def slice_run(folder, flips=(1.2e-9, 0.9e-9), splits=(0.18, 0.16), idle=0.004, errors=0, no_flip=None,
              leads=(0.3e-9, 0.2e-9), runts=(0.0, 0.0), drop=None):
    """Wake-up, write 1 to row 5, read it, idle read of row 6, write 0 to row 5, read it."""
    run = synthetic.Run(stop=160e-9, step_size=10e-12)
    run.clock(20e-9, 160e-9)
    start = 20e-9 + 7 * PERIOD
    events = [("write", 1), ("read", 1), ("idle", 0), ("write", 0), ("read", 0)]
    lines, q, qb, inp, inn, sae, wwl, wwlb, other = [], [], [], [], [], [], [], [], []
    flip = iter(flips)
    split = iter(splits)
    lead = iter(leads)
    runt = iter(runts)
    for index, (kind, bit) in enumerate(events):
        moment = start + index * 4 * PERIOD
        if kind == "write":
            lines.append(f"write {moment * 1e12:.0f} 5 {0xFFFF if bit else 0:04x}")
            delay = next(flip)
            if no_flip != bit:
                q.append((moment + 2 * PERIOD + delay - 0.05e-9, VDD * bit))
                qb.append((moment + 2 * PERIOD + delay, VDD * (1 - bit)))
            opened = moment + 2 * PERIOD + 0.5e-9
            wwlb += [(opened - next(lead), 0.0), (moment + 3 * PERIOD + 0.5e-9, VDD)]
            wwl += [(opened, VDD), (moment + 3 * PERIOD + 0.5e-9, 0.0)]
            other += [(moment + PERIOD, next(runt)), (moment + PERIOD + 0.3e-9, 0.0)]
        else:
            word = 0xFFFF if bit else 0
            dout = word ^ (1 if errors and kind == "read" else 0)
            group = "idle" if kind == "idle" else "pattern"
            lines.append(f"read {moment * 1e12:.0f} {6 if kind == 'idle' else 5} {word:04x} {dout:04x} {group}")
            value = idle if kind == "idle" else next(split)
            low = value if kind == "idle" else (value if bit else -value)
            inp.append((moment + 1e-9, VDD - max(-low, 0)))
            inn.append((moment + 1e-9, VDD - max(low, 0)))
            inp.append((moment + 7.5e-9, VDD))
            inn.append((moment + 7.5e-9, VDD))
            sae += [(moment + 2.5e-9, VDD), (moment + 7.5e-9, 0.0)]
    lines.append("end 160000")
    run.levels("v(xdut.xcol0.xcell5_q)", 0.0, q)
    run.levels("v(xdut.xcol0.xcell5_qb)", VDD, qb)
    run.levels("v(xdut.xcol0.inp)", VDD, inp)
    run.levels("v(xdut.xcol0.inn)", VDD, inn)
    run.levels("v(sae)", 0.0, sae)
    run.levels("v(xdut.wwlb5)", VDD, wwlb)
    run.levels("v(xdut.wwl5)", 0.0, wwl)
    for row in range(16):
        if row != 5:
            run.levels(f"v(xdut.wwl{row})", 0.0, other if row == 6 else [])
    if drop:
        del run.signals[drop]
    run.write(folder / "mismatch.raw")
    (folder / "host.log").write_text("\n".join(lines) + "\n")


def test_slice_known_figures(tmp_path, capsys):
    slice_run(tmp_path)
    mismatch.measure(["mismatch.py", str(tmp_path)])
    found = printed(capsys)
    assert found["read_errors"] == 0
    assert found["write_ns"] == pytest.approx(1.2, abs=0.02)
    assert found["split_one_mv"] == pytest.approx(180, abs=1)
    assert found["split_zero_mv"] == pytest.approx(160, abs=1)
    assert found["idle_split_mv"] == pytest.approx(4, abs=0.5)
    assert found["wwlb_lead_ps"] == pytest.approx(200, abs=15)
    assert found["wwl_other_max_mv"] == pytest.approx(0, abs=1)


@pytest.mark.parametrize("leads", [(0.3e-9, -0.1e-9), (-0.1e-9, 0.3e-9)])
def test_slice_shorter_lead_is_taken(tmp_path, capsys, leads):
    slice_run(tmp_path, leads=leads)
    mismatch.measure(["mismatch.py", str(tmp_path)])
    assert printed(capsys)["wwlb_lead_ps"] == pytest.approx(-100, abs=15)


@pytest.mark.parametrize("runts", [(0.05, 0.4), (0.4, 0.05)])
def test_slice_word_line_runt_is_taken(tmp_path, capsys, runts):
    slice_run(tmp_path, runts=runts)
    mismatch.measure(["mismatch.py", str(tmp_path)])
    assert printed(capsys)["wwl_other_max_mv"] == pytest.approx(400, abs=5)


@pytest.mark.parametrize("drop", ["v(xdut.wwlb5)", "v(xdut.wwl9)"])
def test_slice_missing_word_line_fails(tmp_path, drop):
    slice_run(tmp_path, drop=drop)
    with pytest.raises(waves.WaveError):
        mismatch.measure(["mismatch.py", str(tmp_path)])


@pytest.mark.parametrize("flips", [(0.7e-9, 1.6e-9), (1.6e-9, 0.7e-9)])
def test_slice_slower_write_is_taken(tmp_path, capsys, flips):
    slice_run(tmp_path, flips=flips)
    mismatch.measure(["mismatch.py", str(tmp_path)])
    assert printed(capsys)["write_ns"] == pytest.approx(1.6, abs=0.02)


def test_slice_write_that_never_flips_fails(tmp_path, capsys):
    slice_run(tmp_path, no_flip=0)
    mismatch.measure(["mismatch.py", str(tmp_path)])
    assert printed(capsys)["write_ns"] >= 5.0


def test_slice_read_error_is_counted(tmp_path, capsys):
    slice_run(tmp_path, errors=1)
    mismatch.measure(["mismatch.py", str(tmp_path)])
    assert printed(capsys)["read_errors"] == 2


def test_slice_wrong_sign_is_negative(tmp_path, capsys):
    slice_run(tmp_path, splits=(-0.03, 0.16))
    mismatch.measure(["mismatch.py", str(tmp_path)])
    assert printed(capsys)["split_one_mv"] == pytest.approx(-30, abs=1)


def test_slice_missing_waveform_fails(tmp_path):
    slice_run(tmp_path)
    (tmp_path / "mismatch.raw").write_bytes(b"garbage")
    with pytest.raises(Exception):
        mismatch.measure(["mismatch.py", str(tmp_path)])


def supply_run(folder, name, kinds, vdd_ma=0.1, clock_swing=True, pins_ma=0.02):
    """Accesses every 10 ns from 20 ns with a steady VDD current and a clock into a known load."""
    run = synthetic.Run(stop=20e-9 + 10e-9 * (len(kinds) + 1), step_size=10e-12)
    clock = run.clock(20e-9, run.time[-1])
    run.signals["v(clk_drive)"] = clock
    # A 50 ohm drop of 1 mV while the clock is high gives 20 uA into the pin at VDD.
    run.signals["v(clk)"] = clock - (1e-3 * clock / VDD if clock_swing else 0)
    # The decoder, footer and columns draw a fifth, a tenth and the rest of the VDD current.
    run.constant("i(vvdd_decoder)", -vdd_ma * 1e-3 * 0.2)
    run.constant("i(vvdd_footer)", -vdd_ma * 1e-3 * 0.1)
    run.constant("i(vvdd_columns)", -vdd_ma * 1e-3 * 0.7)
    run.constant("i(vvddo)", -pins_ma * 1e-3 * 0.5)
    run.constant("i(vvddo_sae)", -pins_ma * 1e-3 * 0.3)
    run.constant("i(vvddo_pre)", -pins_ma * 1e-3 * 0.2)
    run.constant("v(vp1_src)", 0.8)
    run.constant("i(vvp1)", -10e-6)
    run.constant("v(vp2_src)", 0.6)
    run.constant("i(vvp2)", -5e-6)
    lines = []
    for index, kind in enumerate(kinds):
        moment = 20e-9 + index * 10e-9
        lines.append(f"read {moment * 1e12:.0f} {index} 5555 5555 pattern" if kind == "r" else f"write {moment * 1e12:.0f} {index} 5555")
    lines.append(f"end {run.time[-1] * 1e12:.0f}")
    run.write(folder / f"{name}.raw")
    (folder / "host.log").write_text("\n".join(lines) + "\n")


def expected_power(vdd_ma):
    # The clock term is VDD times 20 uA for half of each period.
    return VDD * vdd_ma * 1e-3 + 0.8 * 10e-6 + 0.6 * 5e-6 + VDD * 20e-6 / 2


def test_active_power_known(tmp_path, capsys):
    supply_run(tmp_path, "active", "rwrwrwrw")
    active.measure(["active.py", str(tmp_path)])
    assert printed(capsys)["power_mw"] == pytest.approx(expected_power(0.1) * 1e3, rel=0.02)


def test_active_power_doubles_with_current(tmp_path, capsys):
    supply_run(tmp_path, "active", "rwrwrwrw", vdd_ma=0.2)
    active.measure(["active.py", str(tmp_path)])
    assert printed(capsys)["power_mw"] == pytest.approx(expected_power(0.2) * 1e3, rel=0.02)


def test_active_needs_both_kinds(tmp_path):
    supply_run(tmp_path, "active", "rrrrrrrr")
    with pytest.raises(figures.FigureError):
        active.measure(["active.py", str(tmp_path)])


def test_energy_per_read_known(tmp_path, capsys):
    supply_run(tmp_path, "energy", "rrrr")
    energy.measure(["energy.py", str(tmp_path)])
    assert printed(capsys)["read_energy_pj"] == pytest.approx(expected_power(0.1) * 10e-9 * 1e12, rel=0.02)


def test_energy_groups_known(tmp_path, capsys):
    supply_run(tmp_path, "energy", "rrrr", vdd_ma=0.1, pins_ma=0.04)
    energy.measure(["energy.py", str(tmp_path)])
    found = printed(capsys)
    per_read = 10e-9 * 1e12
    assert found["energy_decoder_and_word_lines_pj"] == pytest.approx(VDD * 0.1e-3 * 0.2 * per_read, rel=0.02)
    assert found["energy_columns_pj"] == pytest.approx(VDD * 0.1e-3 * 0.7 * per_read, rel=0.02)
    assert found["energy_bitlines_pj"] == pytest.approx((0.8 * 10e-6 + 0.6 * 5e-6) * per_read, rel=0.02)
    assert found["energy_sae_pin_pj"] == pytest.approx(VDD * 0.04e-3 * 0.3 * per_read, rel=0.02)
    assert found["pins_energy_pj"] == pytest.approx(VDD * 0.04e-3 * per_read, rel=0.02)
    assert found["read_energy_with_pins_pj"] == pytest.approx(found["read_energy_pj"] + found["pins_energy_pj"], rel=1e-3)


def test_active_pin_power_known(tmp_path, capsys):
    supply_run(tmp_path, "active", "rwrwrwrw", pins_ma=0.05)
    active.measure(["active.py", str(tmp_path)])
    found = printed(capsys)
    assert found["pins_power_mw"] == pytest.approx(VDD * 0.05, rel=0.02)
    assert found["power_with_pins_mw"] == pytest.approx(expected_power(0.1) * 1e3 + VDD * 0.05, rel=0.02)


def test_energy_write_among_reads_fails(tmp_path):
    supply_run(tmp_path, "energy", "rrwr")
    with pytest.raises(figures.FigureError):
        energy.measure(["energy.py", str(tmp_path)])


def test_energy_missing_log_fails(tmp_path):
    supply_run(tmp_path, "energy", "rrrr")
    (tmp_path / "host.log").unlink()
    with pytest.raises(Exception):
        energy.measure(["energy.py", str(tmp_path)])
