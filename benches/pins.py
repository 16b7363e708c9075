#!/usr/bin/env python3
# Input capacitance of the column's control pins

import os
import pathlib
import re
import subprocess
import sys

# pin, idle level as a fraction of VDD
PINS = [("PRE_N", 0), ("SAE", 0), ("WDATA", 0), ("RWL0", 0), ("WWL0", 0), ("WWLB0", 1),
        ("RWL15", 0), ("WWL15", 0), ("WWLB15", 1)]
ROWS = range(16)
START = 2e-9
SLOT = 4e-9
EDGE = 100e-12
SETTLE = 1.5e-9


class PinError(Exception):
    pass


def ports():
    return " ".join([*(f"RWL{r}" for r in ROWS), *(f"WWL{r}" for r in ROWS), *(f"WWLB{r}" for r in ROWS),
                     "PRE_N SAE WDATA SENSE VP1 VP2 VDD 0 VGND"])


def deck(header, netlist, vdd, vp_error):
    lines = ["knit-rail column pin capacitance", f".include {header}", f".include {netlist}", ""]

    # Hold every other input at its idle level
    measured = dict(PINS)
    lines.append("* idle inputs")
    for row in ROWS:
        for name, level in ((f"RWL{row}", 0), (f"WWL{row}", 0), (f"WWLB{row}", 1)):
            if name not in measured:
                lines.append(f"v_{name.lower()} {name} 0 {level * vdd:g}")

    # Step each measured pin in a slot of its own
    lines.append("* measured inputs, one slot each")
    for slot, (name, level) in enumerate(PINS):
        start = START + slot * SLOT
        away = (1 - level) * vdd
        points = [(0, level * vdd), (start, level * vdd), (start + EDGE, away),
                  (start + SLOT / 2, away), (start + SLOT / 2 + EDGE, level * vdd)]
        lines.append(f"v_{name.lower()} {name} 0 PWL(" + " ".join(f"{t:.4g} {v:g}" for t, v in points) + ")")

    lines += [
        "* supplies and references",
        f"vvdd VDD 0 {vdd:g}",
        "vvgnd VGND 0 0",
        f"vvp1 vp1_src 0 {0.80 * (1 + vp_error):g}",
        "rvp1 vp1_src VP1 100",
        f"vvp2 vp2_src 0 {0.60 * (1 + vp_error):g}",
        "rvp2 vp2_src VP2 100",
        "xsense_load sense_seen SENSE VDD 0 sg13g2_buf_1",
        "",
        f"xcolumn {ports()} knit_column",
        "",
    ]

    # Integrate each pin's charge over its first edge
    for slot, (name, _) in enumerate(PINS):
        start = START + slot * SLOT
        lines.append(f".meas tran q_{name.lower()} integ i(v_{name.lower()}) from={start - EDGE:.4g} to={start + SETTLE:.4g}")
    lines += [f".tran 10p {START + len(PINS) * SLOT:.4g}", ".end", ""]
    return "\n".join(lines)


def charges(output):
    found = {}
    for name, _ in PINS:
        match = re.search(rf"^q_{name.lower()}\s*=\s*(\S+)", output, re.MULTILINE)
        if not match:
            raise PinError(f"no charge measured for {name}")
        found[name] = float(match.group(1))
    return found


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        vp_error = float(os.environ.get("SIGNOFF_VP_ERROR", "0"))
    except KeyError as missing:
        print(f"error: {missing} is not set", file=sys.stderr)
        return 2

    print(f"simulating the column's pins at {vdd:g} V in {folder}", flush=True)
    (folder / "pins.sp").write_text(deck(header, netlist, vdd, vp_error))
    result = subprocess.run(["ngspice", "-b", "pins.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "pins.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(f"error: ngspice returned {result.returncode}, see {folder / 'pins.log'}", file=sys.stderr)
        return 1
    try:
        found = charges(result.stdout)
    except PinError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # A pin idle high gives up charge on its first edge, so take the magnitude
    for name, level in PINS:
        print(f"{name.lower()}_ff = {abs(found[name]) / vdd * 1e15:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
