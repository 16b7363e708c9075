# Sequencer bench script tests on stand-in Icarus tools

import importlib.util
import pathlib
import stat

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("sequencer_script", ROOT / "benches/sequencer.py")
sequencer = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sequencer)

BENCH = """\
sequencer bench around the macro model, seed 1, 2000 operations
FAIL DOUT is xxxx after the read of row 0, expected a5c3 at 200.000 ns
FAIL READY is 0, expected 1 at 212.500 ns
FAIL macro lines in BUSY, period 0: SAE 1 at 222.500 ns
failures = 3
"""

RESET = """\
sequencer reset test, seed 11, 200 trials
FAIL 4 unknown output bits after reset is asserted at 12.000 ns: ROW
FAIL 1 unknown output bits after reset release at 15.000 ns: READY
unknown_outputs = 5
"""

CLEAN_BENCH = "failures = 0\n"
CLEAN_RESET = "unknown_outputs = 0\n"


def test_reads_both_counts_apart():
    assert sequencer.read_counts(BENCH, RESET) == (3, 5)
    assert sequencer.read_counts(CLEAN_BENCH, CLEAN_RESET) == (0, 0)


@pytest.mark.parametrize("bench, reset", [
    ("", CLEAN_RESET),
    (CLEAN_BENCH, ""),
    (CLEAN_BENCH + CLEAN_BENCH, CLEAN_RESET),
    ("failures = many\n", CLEAN_RESET),
    ("failures = -1\n", CLEAN_RESET),
    (CLEAN_BENCH, "unknown_outputs = \n"),
    ("failures = 2\nFAIL one\n", CLEAN_RESET),
    ("FAIL one\nfailures = 0\n", CLEAN_RESET),
    (CLEAN_BENCH, "FAIL 1 unknown output bits\nunknown_outputs = 0\n"),
    (CLEAN_BENCH, "unknown_outputs = 2\n"),
])
def test_missing_or_garbled_counts_fail(bench, reset):
    with pytest.raises(sequencer.BenchError):
        sequencer.read_counts(bench, reset)


def stand_in_tools(folder, bench, reset, vvp_status=0, compile_status=0):
    tools = folder / "tools"
    tools.mkdir()
    (folder / "bench.out").write_text(bench)
    (folder / "reset.out").write_text(reset)
    scripts = {
        "iverilog": f'#!/bin/sh\n[ "$2" = "-o" ] && touch "$3"\nexit {compile_status}\n',
        "vvp": (f'#!/bin/sh\ncase "$2" in\n*sequencer_bench.vvp) cat "{folder}/bench.out" ;;\n'
                f'*) cat "{folder}/reset.out" ;;\nesac\nexit {vvp_status}\n'),
    }
    for name, text in scripts.items():
        path = tools / name
        path.write_text(text)
        path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return tools


def run_main(tmp_path, monkeypatch, **kinds):
    tools = stand_in_tools(tmp_path, **kinds)
    work = tmp_path / "work"
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    monkeypatch.setenv("SIGNOFF_DIR", str(work))
    return sequencer.main()


def test_prints_counts_of_a_finished_run(tmp_path, monkeypatch, capsys):
    assert run_main(tmp_path, monkeypatch, bench=BENCH, reset=RESET) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 3" in lines
    assert "unknown_outputs = 5" in lines
    assert sum(line.startswith("failures = ") for line in lines) == 1


@pytest.mark.parametrize("kinds", [
    {"bench": BENCH, "reset": RESET, "vvp_status": 1},
    {"bench": BENCH, "reset": RESET, "compile_status": 2},
    {"bench": "sequencer bench around the macro model\n", "reset": RESET},
    {"bench": BENCH, "reset": "sequencer reset test\n"},
])
def test_crash_or_missing_count_fails(tmp_path, monkeypatch, capsys, kinds):
    assert run_main(tmp_path, monkeypatch, **kinds) != 0
    assert "failures = " not in capsys.readouterr().out


def test_missing_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sequencer, "PROGRAMS", [("sequencer_bench", ["benches/no_such_bench.sv"])])
    assert run_main(tmp_path, monkeypatch, bench=BENCH, reset=RESET) != 0
