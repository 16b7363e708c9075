# Decks of the model fit

from dataclasses import dataclass

PERIOD = 2.5e-9
EDGE = 50e-12
COSIM_DELAY = 10e-12
NS = 1e-9

ROW_ONE = 5
ROW_ZERO = 10
WRITE_ROWS = {3: 1, 4: 0}
BITS = 16

SLEEP_RELEASE = 1.0 * NS
HOLD_RELEASE = 6.0 * NS
FIRST_WRITE = 7.5 * NS
FIRST_READ = 32.5 * NS

# Discharge phases of the block reads: the nominal phase, then shorter ones that give the latch smaller splits
READ_PHASES = (2.5 * NS, 1.6 * NS, 1.0 * NS)

# Output cells of the sequencer as the harness has them: cell, supply, inverted
OUTPUT_CELLS = {
    "SLEEP": ("sg13g2_inv_2", "vddo", True),
    "WL_HOLD": ("sg13g2_inv_2", "vddo", True),
    "SAE": ("sg13g2_buf_8", "vddo_sae", False),
    "PRE_N": ("sg13g2_buf_4", "vddo_pre", False),
    "WWL_EN": ("sg13g2_buf_4", "vddo", False),
    "RWL_EN": ("sg13g2_buf_4", "vddo", False),
    **{f"ROW{bit}": ("sg13g2_buf_4", "vddo", False) for bit in range(4)},
    **{f"WDATA{bit}": ("sg13g2_buf_2", "vddo", False) for bit in range(BITS)},
}

SLICE_PORTS = ("ROW0 ROW1 ROW2 ROW3 RWL_EN WWL_EN PRE_N SAE " + " ".join(f"WDATA{bit}" for bit in range(BITS))
               + " SLEEP WL_HOLD " + " ".join(f"SENSE{bit}" for bit in range(BITS)) + " vp1 vp2 vdd 0")

CELL = "xdut.xcol0.xcell{row}"


@dataclass
class Read:
    row: int
    start: float
    phase: float

    @property
    def value(self):
        return 1 if self.row == ROW_ONE else 0

    @property
    def sense_time(self):
        return self.start + self.phase

    @property
    def restore_time(self):
        return self.sense_time + 2 * PERIOD


@dataclass
class Write:
    row: int
    value: int
    start: float

    @property
    def enable_time(self):
        return self.start + 2 * PERIOD


def block_reads():
    """Reads of the block deck, alternating the stored value so that SENSE changes on every read."""
    reads, moment = [], FIRST_READ
    for phase in READ_PHASES:
        for row in (ROW_ONE, ROW_ZERO):
            reads.append(Read(row, moment, phase))
            moment += phase + 3 * PERIOD
    return reads


def block_writes():
    return [Write(row, value, FIRST_WRITE + index * 4 * PERIOD) for index, (row, value) in enumerate(WRITE_ROWS.items())]


def block_stop():
    return block_reads()[-1].restore_time + 1.0 * NS


def pwl(events, start_level, vdd):
    """A PWL source text that steps to each (time, level) with the host's edge; levels are 0 or 1."""
    points = [(0.0, start_level)]
    level = start_level
    for moment, target in sorted(events):
        if target == level:
            continue
        points += [(moment, level), (moment + EDGE, target)]
        level = target
    return "PWL(" + " ".join(f"{moment * 1e9:.4f}n {value * vdd:.4g}" for moment, value in points) + ")"


def block_events():
    """Logic events of every sequencer line in the block deck, as {line: (start level, [(time, level)])}."""
    lines = {name: (0, []) for name in OUTPUT_CELLS}
    lines["SLEEP"] = (0, [(SLEEP_RELEASE, 1)])      # the inverted line, so 0 is power-down
    lines["WL_HOLD"] = (0, [(HOLD_RELEASE, 1)])

    def set_row(moment, row):
        for bit in range(4):
            lines[f"ROW{bit}"][1].append((moment, row >> bit & 1))

    for write in block_writes():
        set_row(write.start, write.row)
        for bit in range(BITS):
            lines[f"WDATA{bit}"][1].append((write.start, write.value))
        lines["WWL_EN"][1].extend([(write.enable_time, 1), (write.enable_time + PERIOD, 0)])
        lines["PRE_N"][1].extend([(write.start, 1), (write.enable_time + PERIOD, 0)])

    # Settle each read's address two periods ahead of its enable, on the edge that ends the last read's phase 2
    for read in block_reads():
        set_row(read.start - 2 * PERIOD, read.row)
        lines["PRE_N"][1].extend([(read.start, 1), (read.restore_time, 0)])
        lines["RWL_EN"][1].extend([(read.start, 1), (read.sense_time, 0)])
        lines["SAE"][1].extend([(read.sense_time, 1), (read.restore_time, 0)])
    return lines


def supplies(vdd, vp_error):
    return [
        "* supplies and references",
        f"vvdd vdd 0 {vdd:g}",
        f"vvp1 vp1_src 0 {0.80 * (1 + vp_error):.6g}",
        "rvp1 vp1_src vp1 100",
        f"vvp2 vp2_src 0 {0.60 * (1 + vp_error):.6g}",
        "rvp2 vp2_src vp2 100",
    ]


def slice_instance():
    return [f"xdut {SLICE_PORTS} knit_slice"]


def block_deck(header, netlist, root, vdd, vp_error):
    lines = [
        "knit-rail model fit: slice reads and writes from the sequencer's output cells",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/benches/knit_slice.spice",
        "",
        *supplies(vdd, vp_error),
        "vvddl vddl 0 {vdd}",
        "vvddo vddo 0 {vdd}",
        "vvddo_sae vddo_sae 0 {vdd}",
        "vvddo_pre vddo_pre 0 {vdd}",
        "",
        "* clock input with the host's root buffer",
        "vclk_free clk_free 0 PULSE(0 {vdd} 1.25n 100p 100p 1.15n 2.5n)",
        "xclock_gate clk_drive clk_free vddl vddl 0 sg13g2_and2_2",
        "rclock clk_drive clk 50",
        "xclock_root clk_seen clk vddl 0 sg13g2_buf_2",
        "",
        "* copy of the sequencer's clock tree and register, which times the host's launch",
        f".include {root}/benches/launch.inc",
        "vvddseq vddseq 0 {vdd}",
        "xlaunch_gate launch_clock_drive clk_free vddl vddseq 0 sg13g2_and2_2",
        "rlaunch_clock launch_clock_drive launch_clock 50",
        "vlaunch_reset launch_reset_src 0 PWL(0 0 0.2n 0 0.3n {vdd})",
        "rlaunch_reset launch_reset_src launch_reset_b 50",
        "xlaunch launch_clock launch launch_reset_b vddseq 0 knit_launch",
        "",
        "* sequencer lines, each a PWL with the host's edge into its output cell",
    ]
    for name, (start, events) in block_events().items():
        cell, supply, inverted = OUTPUT_CELLS[name]
        source = f"seq_{name.lower()}" + ("_n" if inverted else "")
        lines.append(f"v{source} {source} 0 {pwl(events, start, vdd)}")
        lines.append(f"xout_{name.lower()} {name} {source} {supply} 0 {cell}")
    lines += ["", "* SENSE loads"]
    lines += [f"xsense{bit} sense_seen{bit} SENSE{bit} vddl 0 sg13g2_buf_1" for bit in range(BITS)]
    lines += ["", *slice_instance(), ""]

    # Start every cell opposite to its first write, and the read rows at their values
    states = {**{row: 1 - value for row, value in WRITE_ROWS.items()}, ROW_ONE: 1, ROW_ZERO: 0}
    conditions = []
    for row, value in states.items():
        cell = CELL.format(row=row)
        conditions.append(f"v({cell}_q)={value * vdd:g} v({cell}_qb)={(1 - value) * vdd:g}")
    lines += ["* cell states and SENSE before the first read", *[f".ic {text}" for text in conditions], ".ic v(SENSE0)=0", ""]

    saves = ["v(clk)", "v(launch)", "v(xdut.vgnd)", f"v(xdut.rwl{ROW_ONE})", f"v(xdut.rwl{ROW_ZERO})", "v(sae)",
             "v(sense0)", "i(vvp1)", "i(vvp2)"]
    saves += [f"v(xdut.xcol0.{node})" for node in ("rbl", "rblb", "inp", "inn", "set_n", "reset_n")]
    for row in WRITE_ROWS:
        cell = CELL.format(row=row)
        saves += [f"v({cell}_q)", f"v({cell}_qb)"]
    lines += [
        "* The macro starts in power-down with VGND floating, which needs more Newton steps at the operating point.",
        ".option itl1=500",
        f".tran 0.1n {block_stop() * 1e9:.4f}n",
        ".control",
        "set filetype=binary",
        *[f"save {' '.join(saves[index:index + 8])}" for index in range(0, len(saves), 8)],
        "run",
        "write block.raw",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def capacitor_deck(header, width, length):
    """One coupling capacitor charged through 1 kohm by a 1 V step."""
    return "\n".join([
        "knit-rail model fit: coupling capacitor",
        f".include {header}",
        "vstep step 0 PWL(0 0 1n 0 1.05n 1)",
        "rstep step top 1k",
        f"xcouple top 0 cap_cmim w={width} l={length}",
        ".tran 10p 11n",
        ".meas tran charge integ i(vstep) from=0.9n to=11n",
        ".end",
        "",
    ])


def reference_deck(header, netlist, root, vdd, vp_error, stop):
    saves = ["v(clk)", "v(sae)", "v(sense0)", f"v(xdut.rwl{ROW_ONE})", f"v(xdut.rwl{ROW_ZERO})"]
    saves += [f"v(xdut.xcol0.{node})" for node in ("rbl", "rblb", "inp", "inn")]
    return "\n".join([
        "knit-rail model reference: the slice read through the co-simulated sequencer",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/benches/knit_slice.spice",
        f".include {root}/benches/harness.inc",
        "",
        "* ngspice lowers the case of sim_args, so the program is named relative to the run folder",
        f'.model knit_host d_cosim simulation="ivlng" delay={COSIM_DELAY * 1e12:g}p sim_args=["reference.vvp"]',
        "",
        *supplies(vdd, vp_error),
        "",
        *slice_instance(),
        "",
        ".option itl1=500",
        f".tran 0.1n {stop * 1e9:g}n",
        ".control",
        "set filetype=binary",
        f"save {' '.join(saves)}",
        "run",
        "write model_read.raw",
        ".endc",
        ".end",
        "",
    ])
