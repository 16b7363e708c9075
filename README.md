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

RESULTS_TABLE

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
an access can follow another without a gap. Hold REQ, WE, ADDR and DIN until the edge that takes them. DOUT
is valid from the end of phase 4 (the read edge plus four periods) until the next read ends. If REQ and
SLEEP_REQ are sampled high on the same edge, the access runs first and power-down follows when it ends.

To enter power-down, raise SLEEP_REQ while the macro is idle. Once ASLEEP is high you can stop CLK low. To
wake, restart CLK and lower SLEEP_REQ. The edge that samples SLEEP_REQ low turns the footer on, the word-line
hold (WL_HOLD) is released two periods later, READY rises six periods after that edge, and a REQ that you
hold starts the first read on the seventh edge, 17.5 ns after the wake edge.

## Building and testing

The project needs ngspice 45 with d_cosim and Icarus (ivlng), Icarus Verilog 13, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`, the project's sign-off tool. Only a run whose
last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list.

| Command | What it does |
|---|---|
| `make test` | Runs pytest on the measurement scripts, then `signoff run` on every configuration in `signoff/` |
| `make sim` | Runs the typical march and prints its figures |
| `make cosim` | Compiles one Icarus program for each bench into `build/cosim/` |
| `make write-margin` | Runs the cell's write-margin sweep over 30 seeds and rewrites `doc/write_margin.rst` |
| `make netlist`, `make benches` | Rewrite the generated netlists and bench data from their generators |

CI runs `.ci/run`, which installs what the checks use and calls `make test`.

## Sources

| Folder | Contents |
|---|---|
| `netlist/` | Hand-written cell, column and footer; the decoder and the macro, written by the generators beside them |
| `rtl/` | Sequencer |
| `benches/` | Bench decks, the co-simulation host and harness, the slice and the checker's initial conditions |
| `measure/` | Python measurement scripts that the benches call |
| `tests/` | pytest tests of the measurement scripts on synthetic runs with known answers |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, write-margin record and design-failure notes |
