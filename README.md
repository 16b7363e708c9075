# knit-rail

knit-rail is a 256-bit low-power SRAM macro (16 words of 16 bits) for IHP SG13G2, built from sg13_lv
devices alone. It is meant for a sensor microcontroller that sleeps most of the time, keeps its data in
retention and must read correctly soon after it wakes. Each bit is a 10T cell with a single-ended write port
and a decoupled differential read port. The read bitlines are precharged to two levels below the supply
(RBL to VP1, RBLB to VP2, with VDD > VP1 > VP2), the selected cell discharges one of them, and MIM capacitors
couple both lines onto the inputs of a StrongARM latch that were reset to VDD. A footer switch removes the
periphery and the read stacks in power-down while the latches stay supplied. A SystemVerilog sequencer at
400 MHz runs each 10 ns access in four phases and orders power-down and wake-up.

```
            ROW[3:0] RWL_EN WWL_EN WL_HOLD           PRE_N SAE WDATA[15:0]     VP1  VP2
                 |                                        |                      |    |
   +-------------v-------------+    RWL[15:0]   +---------v----------------------v----v------+
   | knit_decoder              |--------------->| 16 x knit_column                           |
   | NAND-NOR predecode,       |    WWL[15:0]   |   16 x knit_cell (10T)                     |
   | replica-timed enables,    |--------------->|   dual-level precharge (transmission gates)|
   | always-on word drivers    |   WWLB[15:0]   |   MIM pre-sense with reset                 |
   +-------------+-------------+--------------->|   StrongARM latch, SR latch on VDD/VSS     |
                 |                              |   write driver on WBL                      |
                 |            VGND              +----+---------------------------------+-----+
                 +-------------------------+---------+                                 |
                                           |                                     SENSE[15:0]
                                    +------v------+
                          SLEEP --->| knit_footer |---> VSS
                                    +-------------+
   knit_sequencer (rtl/) drives every control line above and captures DOUT from SENSE.
```

## Results

Every figure below is from the schematic (no block is drawn yet), simulated by `signoff` in ngspice
with the sequencer co-simulated in Icarus. The run that made each figure is named in the last column.
Status says whether the figure meets the specification's limit. The full list of open items is
`signoff/pending`, which CI prints.

Figures come from `signoff sim signoff/knit_rail.toml BENCH --corner C`, one bench at one corner, on the
schematic of commit 597b30e (the sign-off configuration of this tree), and `signoff run` in CI repeats them
with the same seeds. Corners: tt 1.20 V 27 C, ss 1.08 V (-40 C and 105 C), ff 1.32 V 105 C, sf 1.08 V -40 C,
fs 1.08 V 105 C.

| Row | Limit | tt | ss -40 C | ss 105 C | ff | sf | fs | Status | Run |
|---|---|---|---|---|---|---|---|---|---|
| Checkerboard and inverse, bit errors | 0 | 0 | | | | | | met | march |
| Checkerboard, bit errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | met | checker |
| Read access (ns) | 5.0 at ss | 3.40 | 3.69 | 3.66 | 3.36 | 3.61 | 3.56 | met | checker |
| Split at SAE, stored 1 (mV) | 100 at ss | 351 | 281 | 180 | 330 | 346 | 227 | met | checker |
| Split at SAE, stored 0 (mV) | 100 at ss | 497 | 396 | 253 | 471 | 456 | 333 | met | checker |
| Read errors, 30 seeds | 0 at ss | | 0 | 0 | | | | met | mismatch (slice) |
| Write, worst of 30 seeds (ns) | 2.0 at ss | | 2.015 | 1.507 | | | | missed | mismatch (slice) |
| Wake-up (ns) | 30 at ss | 20.9 | 21.2 | 21.2 | 20.9 | 21.0 | 21.1 | met | checker |
| Power-down current (uA) | 3.0 at ff | 0.065 | 0.065 | 0.113 | 2.05 | 0.010 | 0.53 | met | checker |
| Retention, bit errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | met | checker |
| Active power (mW) | 0.4 at tt | 0.121 | | | | | | met | active |
| Read energy per word (pJ), stretch | 1.2 at tt | 1.59 | | | | | | missed, gates nothing | energy |
| Model against read access | 15% | | | | | | | not built | none |
| Sequencer bench, reset test, slack, routing | 0 failures, slack 0 | | | | | | | not built | none |
| WWL around wake-up (mV), project row | 100 | 0.07 | 0.08 | 0.08 | 0.24 | 5.8 | 0.07 | met | checker |
| VGND drift in the power-down window (mV), project row | 10 | 0.003 | 0.006 | 0.025 | 0.37 | 0.002 | 0.14 | met | checker |

The checker also prints figures that no row judges. The largest unselected RWL during reads stays at or
below 4.0 mV (ff). VGND settles in power-down at 0.68 V (tt), 0.77 V (ss -40 C), 0.60 V (ss 105 C), 0.81 V
(ff), 0.89 V (sf) and 0.13 V (fs). The bench cells' own supply VDDL draws 1.2 uA at ff during the same
window, which is the leakage of the kit cells that stand for the sequencer and the host, not of the macro.
The slice's read with no row selected gives an idle split of 1.6 to 3.8 mV over the 60 samples at ss.

Read access, split and read errors are specified on the extracted column, and the write and the read energy
too are judged here on the schematic, because no block is drawn yet. The write row misses by 15 ps at its
worst seed and stays on the pending list with that figure. Its causes and the three sizing attempts of the
cell are in `doc/failures/` and `doc/write_margin.rst`.

### Run times

The first macro netlist, about 3,900 PSP devices with the bench cells, takes 2.3 s of CPU for each
simulated ns at tt with the KLU solver (137 s for the first 60 ns of the march, one thread). With the default
solver it took 2.5 s at 27 C and 14 s at -40 C (see `doc/failures/bench-cold-fill-in.rst`). Under the load of
eight runs at once, the checker (648 ns) and the march (673 ns) took 30 to 40 minutes each, against the
plan's 25 minutes, and a slice run of the mismatch bench about one minute. A whole `.ci/run` in a fresh clone with an empty HOME on
8 cores took 38 minutes (`make test` 2,291 s, of which the sign-off's spec check 2,276 s) and ended SIGNOFF OPEN,
against the plan's 30 minutes. `.ci/run` prints its own time at the end.

## Using the macro

| Port | Direction | Description |
|---|---|---|
| CLK | input | 400 MHz clock |
| RST_N | input | Asynchronous reset of the sequencer, released synchronously; the macro sits in power-down while it is low |
| REQ, WE | input | Access request and write select, sampled while idle or at the end of phase 4 |
| ADDR[3:0] | input | Row address |
| DIN[15:0], DOUT[15:0] | input, output | Write data and registered read data |
| SLEEP_REQ | input | Power-down request, synchronous to CLK |
| READY, ASLEEP | output | The next edge can take an access; the macro is in power-down |
| VDD, VSS | supply | 1.08 to 1.32 V and ground |
| VP1, VP2 | supply | Precharge levels, 0.80 V and 0.60 V, each through 100 ohm |

An access takes four clock periods. The edge that samples REQ high while READY is high starts phase 1, and
an access can follow another without a gap. Hold REQ, WE, ADDR and DIN until the edge that takes them. The
edge that ends phase 3, three periods (7.5 ns) after the read edge, loads DOUT from SENSE, and DOUT then holds
until the same edge of the next read. The edge that ends phase 4 is the first one at which READY is high again
and the usual one at which to take DOUT. If REQ and
SLEEP_REQ are sampled high on the same edge, the access runs first and power-down follows when it ends.

To enter power-down, raise SLEEP_REQ while the macro is idle. Once ASLEEP is high you can stop CLK low. To
wake, restart CLK and lower SLEEP_REQ. The edge that samples SLEEP_REQ low turns the footer on, the word-line
hold (WL_HOLD) is released two periods later, READY rises six periods after that edge, and a REQ that you
hold starts the first read on the seventh edge, 17.5 ns after the wake edge.

## Building and testing

The project needs ngspice 45 with d_cosim and Icarus (ivlng), Icarus Verilog 13, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3 with numpy, pytest and the klayout module, and `signoff`, the project's sign-off tool. Only a run whose
last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list.

| Command | What it does |
|---|---|
| `make test` | Runs pytest on the measurement scripts, then `signoff run` on every configuration in `signoff/` |
| `make sim` | Runs the typical march and prints its figures |
| `make cosim` | Compiles one Icarus program for each bench into `build/cosim/` |
| `make layout` | Draws the column into `build/gds/knit_column.gds` with the kit's KLayout technology |
| `make crossings` | Runs the slice and the power-down bench at the corner crossings and rewrites `doc/corner_crossings.rst` |
| `make write-margin` | Runs the cell's write-margin sweep over 30 seeds and rewrites `doc/write_margin.rst` |
| `make netlist`, `make benches` | Rewrite the generated netlists and bench data from their generators |

CI runs `.ci/run`, which installs what the checks use and calls `make test`.

## Sources

| Folder | Contents |
|---|---|
| `netlist/` | Hand-written cell, column and footer; the decoder and the macro, written by the generators beside them |
| `layout/` | The column's layout script and the project's own latch-up and wide-metal rule script |
| `rtl/` | Sequencer |
| `benches/` | Bench decks, the co-simulation host and harness, the slice and the checker's initial conditions |
| `measure/` | Python measurement scripts that the benches call |
| `tests/` | pytest tests of the measurement and rule scripts on synthetic runs and small layouts with known answers, and the planted faults |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, write-margin record, corner crossings, design-failure notes, and the column picture with its script |
