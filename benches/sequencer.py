#!/usr/bin/env python3
# Sequencer bench and reset test in Icarus

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SEQUENCER = "rtl/knit_sequencer.sv"
MODEL = "model/knit_rail_model.sv"
PROGRAMS = [
    ("sequencer_bench", ["benches/sequencer_bench.sv", SEQUENCER, MODEL]),
    ("sequencer_reset", ["benches/sequencer_reset.sv", SEQUENCER]),
]
SHOWN_FAILS = 20


class BenchError(Exception):
    pass


def count(name, text):
    found = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(found)}")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise BenchError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


def fail_lines(text):
    return [line for line in text.splitlines() if line.startswith("FAIL")]


def read_counts(bench_output, reset_output):
    failures = count("failures", bench_output)
    unknown = count("unknown_outputs", reset_output)

    # Every failure of the bench prints one FAIL line, so a mismatch means a garbled log
    bench_fails = len(fail_lines(bench_output))
    if bench_fails != failures:
        raise BenchError(f"the bench printed {bench_fails} FAIL lines but failures = {failures}")
    if (unknown == 0) != (not fail_lines(reset_output)):
        raise BenchError(f"the reset test printed FAIL lines that disagree with unknown_outputs = {unknown}")
    return failures, unknown


def run(command, log, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} returned {result.returncode}, see {log}")
    return result.stdout


def show(name, output):
    for line in output.splitlines():
        if line.startswith("FAIL") or re.match(r"^\w+ = ", line):
            continue
        print(f"{name}: {line}", flush=True)
    fails = fail_lines(output)
    for line in fails[:SHOWN_FAILS]:
        print(f"{name}: {line}", flush=True)
    if len(fails) > SHOWN_FAILS:
        print(f"{name}: {len(fails) - SHOWN_FAILS} more FAIL lines in {name}.log", flush=True)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/sequencer"))
    folder.mkdir(parents=True, exist_ok=True)

    outputs = {}
    try:
        for name, sources in PROGRAMS:
            missing = [source for source in sources if not (ROOT / source).is_file()]
            if missing:
                raise BenchError(f"{name}: missing {', '.join(missing)}")

            # Compile and run each program in the work folder
            program = folder / f"{name}.vvp"
            print(f"compiling {name}", flush=True)
            run(["iverilog", "-g2012", "-o", str(program), *sources], folder / f"{name}.compile.log", ROOT)
            print(f"running {name}", flush=True)
            outputs[name] = run(["vvp", "-n", str(program)], folder / f"{name}.log", folder)
            show(name, outputs[name])

        failures, unknown = read_counts(outputs["sequencer_bench"], outputs["sequencer_reset"])
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
