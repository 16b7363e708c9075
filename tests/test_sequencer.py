# Sequencer race and wake-up test in Icarus

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def run_bench(tmp_path, rtl):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus Verilog is not installed")
    program = tmp_path / "race.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "tests/cases/sequencer_race_tb.sv"), str(rtl)],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=60)
    print(done.stdout)
    found = re.search(r"^failures = (\d+)$", done.stdout, re.M)
    if not found:
        pytest.fail("the bench printed no failure count")
    return int(found[1]), done.stdout


def test_write_wins_over_power_down_and_wake_timing(tmp_path):
    failures, _ = run_bench(tmp_path, ROOT / "rtl/knit_sequencer.sv")
    assert failures == 0


def test_bench_catches_power_down_that_wins(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests/cases/sleep_wins.patch")], cwd=copy, check=True)
    failures, output = run_bench(tmp_path, copy / "rtl/knit_sequencer.sv")
    assert failures > 0
    assert "FAIL the write reaches row 3" in output
