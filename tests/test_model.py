# Real-number model tests under Icarus

import math
import pathlib
import shutil
import subprocess

import pytest

from model import fit

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "knit_rail_model.sv"
PINS_BENCH = ROOT / "tests" / "cases" / "model_pins_tb.sv"

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")

PARAMETERS = {
    "launch_ns": 0.5, "wl_delay_ns": 0.4, "wl_fall_ns": 0.3, "sae_delay_ns": 0.2,
    "i_stack_rbl_ua": 8.0, "i_stack_rblb_ua": 6.0, "c_rbl_ff": 40.0, "c_rblb_ff": 30.0,
    "c_couple_ff": 20.0, "c_in_ff": 5.0, "latch_t0_ns": 0.25, "latch_tau_ns": 0.04, "latch_ref_mv": 100.0,
    "sr_one_ns": 0.1, "sr_zero_ns": 0.2, "write_ns": 1.0, "wake_settle_ns": 4.0,
}


def simulate(tmp_path, sources, *plusargs):
    program = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, sources)], check=True)
    print(f"running {program.name} {' '.join(plusargs)}")
    return subprocess.run(["vvp", "-n", str(program), *plusargs], cwd=tmp_path, capture_output=True, text=True)


def test_pin_cases(tmp_path):
    # Lengthen the wake settle time, so that the bench's early read falls inside it
    (tmp_path / "model.params").write_text("wake_settle_ns 20\n")
    result = simulate(tmp_path, [PINS_BENCH, MODEL], "+model_params=model.params")
    print(result.stdout)
    assert result.returncode == 0
    lines = [line for line in result.stdout.splitlines() if line.startswith("pins:")]
    assert "pins: failures=0" in lines
    assert any(line.startswith("pins: write then read passed, SENSE=a5c3") for line in lines)
    assert any(line.startswith("pins: short write pulse passed, SENSE=xxxx") for line in lines)
    assert any(line.startswith("pins: write with precharge on passed, SENSE=xxxx") for line in lines)
    assert any(line.startswith("pins: read before VGND settles passed, SENSE=xxxx") for line in lines)


def test_read_and_write_through_the_sequencer(tmp_path):
    result = simulate(tmp_path, fit.MODEL_SOURCES)
    print(result.stdout)
    assert result.returncode == 0
    assert "bench: read row=5 expected=ffff dout=ffff" in result.stdout
    assert "bench: read row=10 expected=0000 dout=0000" in result.stdout
    assert "bench: failures=0" in result.stdout


def test_equations_give_known_access_and_split(tmp_path):
    fit.write_parameters(tmp_path / "model.params", PARAMETERS)
    result = simulate(tmp_path, fit.MODEL_SOURCES, "+model_report", "+model_params=model.params")
    assert result.returncode == 0
    found = fit.model_reads(result.stdout)

    # The enable falls as SAE rises, and SAE reaches the latches before RWL falls
    p = PARAMETERS
    discharge = 2.5 + p["sae_delay_ns"] - p["wl_delay_ns"]
    ratio = p["c_couple_ff"] / (p["c_couple_ff"] + p["c_in_ff"])
    for value, current, capacitance, output in ((1, "i_stack_rblb_ua", "c_rblb_ff", "sr_one_ns"),
                                                (0, "i_stack_rbl_ua", "c_rbl_ff", "sr_zero_ns")):
        split_mv = 1e3 * ratio * p[current] * discharge / p[capacitance]
        access = (p["launch_ns"] + 2.5 + p["sae_delay_ns"] + p[output]
                  + p["latch_t0_ns"] + p["latch_tau_ns"] * math.log(p["latch_ref_mv"] / split_mv))
        print(f"stored {value}: expected {split_mv:.2f} mV and {access:.4f} ns")
        assert found[value][1] * 1e3 == pytest.approx(split_mv, abs=0.02)
        assert found[value][0] * 1e9 == pytest.approx(access, abs=1e-3)


def test_small_split_reads_unknown(tmp_path):
    fit.write_parameters(tmp_path / "model.params", {**PARAMETERS, "i_stack_rbl_ua": 0.1})
    result = simulate(tmp_path, fit.MODEL_SOURCES, "+model_params=model.params")
    assert "bench: read row=10 expected=0000 dout=xxxx" in result.stdout
    assert "bench: read row=5 expected=ffff dout=ffff" in result.stdout


def test_unknown_parameter_is_fatal(tmp_path):
    (tmp_path / "model.params").write_text("wl_delay_ns 0.4\nword_line_ns 0.4\n")
    result = simulate(tmp_path, fit.MODEL_SOURCES, "+model_params=model.params")
    assert result.returncode != 0
    assert "names no parameter" in result.stdout + result.stderr


def test_garbled_value_is_fatal(tmp_path):
    (tmp_path / "model.params").write_text("wl_delay_ns fast\n")
    result = simulate(tmp_path, fit.MODEL_SOURCES, "+model_params=model.params")
    assert result.returncode != 0


def test_missing_parameter_file_is_fatal(tmp_path):
    result = simulate(tmp_path, fit.MODEL_SOURCES, "+model_params=absent.params")
    assert result.returncode != 0
