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

The datasheet (`doc/datasheet.rst`) gives every row at every corner from the latest sign-off run, with
the real-number model, the sequencer's flow and the plots. Only a `signoff run` whose last line reads
SIGNOFF PASS is signed off, and the open items are in `signoff/pending`, which CI prints.

### Extracted and schematic column

The table below compares the two views of the column from the time it was drawn, before the routed
sequencer existed, when the co-simulation host delayed the sequencer's lines by an estimated 0.5 ns
(0.85 ns now, so the current figures of read access and write time are larger; see the datasheet). Each
figure is given as *extracted / schematic*:

- **extracted**: the sign-off run of CI, `signoff run signoff/knit_rail.toml` in a fresh clone with an empty
  HOME on 8 cores (`.ci/run`), on commit b219b4e, with the column extracted (capacitance only) and the
  decoder and footer as schematics, because they are not drawn. This is the view that the sign-off
  judges; signoff labels its rows "met on the schematic" because two of the three blocks are schematics.
  That run's march ran past its time-out (see `doc/failures/bench-march-time-out.rst`), so the march's
  figure comes from the CI run of commit 33a2c6b, which differs from b219b4e only in time-outs.
- **schematic**: `signoff sim signoff/knit_rail.toml mismatch sleep_zeros sleep_ones energy active
  --schematic` on the same tree (run `rail_schematic`), and `signoff sim signoff/knit_rail.toml checker
  march --schematic -j 4` on commit 2349d2e, which has the same circuits and benches (run
  `rail_schematic_final`). The benches name cell nodes in their initial conditions and probes as the
  extracted column flattens them (xcell5_q); the schematic nests them (xcell5.q), and signoff takes the
  ignored initial condition as an error, so these runs used a copy of the tree with those names
  rewritten. The schematic column has had no wire loads since the column was drawn, so its bitlines are
  lighter than the extracted column's (splits near twice as large), and this schematic is not the one
  with estimated wire loads that the specification's style asks for.

Both views are simulated by `signoff` in ngspice with the sequencer co-simulated in Icarus and the same
seeds as CI. Corners: tt 1.20 V 27 C, ss 1.08 V -40 C, ss_hot 1.08 V 105 C, ff 1.32 V 105 C, sf 1.08 V
-40 C, fs 1.08 V 105 C. A blank cell is a corner at which the row is not specified.

| Row (bench) | Limit | tt | ss | ss_hot | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| Checkerboard and inverse, bit errors (march) | 0 | 0 / 0 |  |  |  |  |  |
| Checkerboard, bit errors (checker) | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| Read access (ns) (checker) | 5.0 at ss | 3.499 / 3.396 | 3.862 / 3.698 | 3.848 / 3.661 | 3.438 / 3.358 | 3.645 / 3.516 | 3.689 / 3.553 |
| Split at SAE, stored 1 (mV) (checker) | 100 at ss | 263.9 / 558.6 | 210.3 / 517.7 | 157.9 / 504.0 | 259.5 / 538.9 | 236.0 / 537.0 | 196.8 / 504.6 |
| Split at SAE, stored 0 (mV) (checker) | 100 at ss | 346.4 / 799.7 | 289.2 / 724.5 | 201.3 / 699.9 | 341.3 / 746.7 | 313.1 / 732.2 | 253.2 / 729.2 |
| Read errors, 30 seeds (mismatch) | 0 at ss |  | 0 / 0 | 0 / 0 |  |  |  |
| Write, worst of 30 seeds (ns) (mismatch) | 2.0 at ss |  | 1.889 / 1.648 | 1.386 / 1.296 |  |  |  |
| Wake-up (ns) (checker) | 30 at ss | 21.0 / 20.9 | 21.4 / 21.2 | 21.4 / 21.2 | 20.9 / 20.9 | 21.2 / 21.0 | 21.2 / 21.1 |
| Power-down current, checkerboard (uA) (checker) | 3.0 at ff | 0.067 / 0.068 | 0.062 / 0.065 | 0.123 / 0.123 | 2.311 / 2.321 | 0.010 / 0.010 | 0.644 / 0.647 |
| Retention, bit errors (checker) | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| Active power (mW) (active) | 0.4 at tt | 0.151 / 0.105 |  |  |  |  |  |
| Read energy per word (pJ), stretch (energy) | 1.2 at tt | 2.11 / 1.44 |  |  |  |  |  |
| WWL around wake-up (mV), project row (checker) | 100 | 0.13 / 0.14 | 0.12 / 0.11 | 0.11 / 0.11 | 0.16 / 0.15 | 0.45 / 1.46 | 0.11 / 0.11 |
| VGND drift, power-down window (mV), project row (checker) | 10 | 0.004 / 0.005 | 0.054 / 0.022 | 0.006 / 0.008 | 0.561 / 0.770 | 0.001 / 0.002 | 0.243 / 0.329 |
| Power-down current, every cell 0 (uA), project row (sleep_zeros) | 3.0 at ff |  |  |  | 2.861 / 2.865 |  |  |
| Power-down current, every cell 1 (uA), project row (sleep_ones) | 3.0 at ff |  |  |  | 1.250 / 1.268 |  |  |
| VGND drift, every cell 0 (mV), project row (sleep_zeros) | 10 at ff |  |  |  | 1.035 / 1.324 |  |  |
| VGND drift, every cell 1 (mV), project row (sleep_ones) | 10 at ff |  |  |  | 1.123 / 2.665 |  |  |

Aims of the work that drew the column, beyond the limits, on the extracted column: read access at most 4.0 ns (met, 3.862 ns at
ss), split at least 150 mV (met, 157.9 mV at ss_hot in the checker and 154.7 mV at the worst of 30 seeds),
wake-up at most 25 ns (met, 21.4 ns), write at most 1.8 ns at the worst of 30 seeds (missed: 1.889 ns at
ss, seed 19; 1.386 ns at ss_hot) and power-down current at most 2.0 uA at ff (missed: 2.311 uA with the
checkerboard, 2.861 uA with every cell at 0, 1.250 uA with every cell at 1). The five write attempts of
that time are in `doc/failures/` and `doc/write_margin.rst`; a sixth, on the decoder, followed when the
benches took the routed sequencer's delay, and the write row is now missed at ss (see the datasheet). The
seventh, a longer access device with WBL floating in power-down, meets it (failure note "Write time,
seventh attempt").

Figures that no row judges, from the same extracted runs. The slice's worst of 30 seeds: WWLB leads WWL
by at least 14.4 ps at ss and at ss_hot, and a write lifts no other row's WWL above 2.43 mV. The largest
unselected RWL during reads is 6.0 mV (ff). VGND settles in power-down at 440 mV (tt), 738 mV (ss),
274 mV (ss_hot), 514 mV (ff), 894 mV (sf) and 101 mV (fs) with the checkerboard; with every cell at 0 WBL
rests at 253 mV and with every cell at 1 at 1.31 V, each with WDATA held at 0 by the sequencer. The bench
cells' own supply VDDL draws 0.49 uA at ff in the same window, the leakage of the kit cells that stand for
the sequencer and the host. At tt the read of one word takes 2.109 pJ from VDD, VP1, VP2 and CLK: 0.773 pJ
in the decoder and word lines, 1.151 pJ in the columns, 0.180 pJ from VP1 and VP2 into the read bitlines
and 0.04 fJ in the footer. The pins that the sequencer drives add 0.674 pJ (SAE 0.344, PRE_N 0.161, the
rest 0.169), 2.783 pJ in all. Active power is 0.151 mW, and 0.195 mW with the pins.

### Drawn column

![The drawn column](doc/figures/column_layout.png)

One column of 16 cells over its periphery, drawn by `make layout` into `build/gds/knit_column.gds`, is
5.2 um wide, the pitch at which 16 columns abut, and 78.2 um tall: 431.72 um² by signoff's area figure,
so the 16-column array with its periphery spans 83.2 x 78.2 um before the decoder and footer. The cells
are mirrored in pairs that share supply and bitline contacts. The two 3.6 x 3.6 um MIM coupling
capacitors are stacked in the periphery, so the cell, not the capacitors, sets the pitch. The sign-off of
the column in the same CI run ended SIGNOFF PASS:

| Check | Figure | Status |
|---|---|---|
| DRC, kit rules | 0 errors | passed |
| LVS against `netlist/knit_column.spice` | matched | passed |
| Extraction | capacitance only | passed |
| column_split on the extracted column (mV) | 227.4 at ss, 160.1 at ss_hot (at least 100) | met |
| LU.b: N+ areas farther than 20 um from a substrate tie (`layout/rules.py`) | 0, least margin 12 um | met |
| Metal1 space beside lines wider than 0.3 um | 0; no such line has a neighbour within 2.22 um | met |
| Metal2 to Metal5 space beside lines wider than 0.39 um | 0, least margin 1.41 um | met |
| Space where width and run pass 10 um; TopMetal2 space | 0; no such lines | met |
| Planted faults: footer gate on SLEEP instead of its buffer (column_split); lower capacitor on RBL (LVS) | 2 of 2 caught | passed |

The same column bench on the schematic column gave 544.4 mV at ss and 508.4 mV at ss_hot (run
`col_schematic`, `signoff sim signoff/knit_column.toml column --schematic` on commit 60627f3, the same
cell, with the schematic's cell names as above): the column's extracted netlist carries about 20 fF of
wiring on each read bitline, which the schematic no longer has. Each control input's capacitance for one
column, from the extracted column at tt (`signoff sim signoff/knit_column.toml pins --corner tt` on
commit 111d5ed, with the seventh attempt's cell and write driver): RWL 5.49 fF, WWL 3.32 fF, WWLB 2.34 fF,
PRE_N 5.97 fF, SAE 11.96 fF and WDATA 4.12 fF. The sequencer's flow loads its outputs with these.

### Corner crossings

`make crossings` (its last run is committed in d05e700) runs the slice and the all-0 power-down bench once, without mismatch, on the extracted
column at slow and cold, fast and hot at low supply, and slow transistors with fast passives and the
reverse, with the decoder of the sixth write attempt and the routed sequencer's 0.85 ns delay. Every
figure there meets its limit: write 1.261 to 1.952 ns, splits of at least 209.5 mV, the all-0 power-down
current 2.478 uA (ff, 1.08 V) and 2.780 uA (ff, wcs passives), and WWLB ahead of WWL by 14.1 ps at the
least (ff, wcs passives). Without mismatch these do not show the write row's miss at ss, which only the
worst seeds reach. The table is `doc/corner_crossings.rst`.

### Run times

The last whole `.ci/run` timed alone, in a fresh clone with an empty HOME on 8 cores, on commit 97f8a43,
took 43 min 43 s (2,619 s in `make test`) and ended SIGNOFF PASS for the column and for the macro. That is
over the aim of 30 minutes and the cap of 40, and the time stays in `signoff/pending`. The run is bound by
processor time: 306 minutes of it, 38 minutes on 8 cores even with no core idle. The time goes to the
macro's transistor benches on the extracted column. signoff starts the march and the six checker runs at
once; each checker run takes 28 to 32 minutes and the march 36. The slice's 60 mismatch runs take about
50 s each on the eighth worker, then the active, energy and two sleep benches 7 to 8 minutes each, the
model bench about 2 minutes a corner and its planted fault 3 minutes more, and the sequencer's flow about
1.3 minutes. Packages, pytest (13 s), the co-simulation builds and the drawing take about 2 minutes, and
the column's sign-off (drawing checks, extraction, its split and rule benches and its two faults) about 2
more. `.ci/run` prints its own time at the end. The failure note "CI over its time cap" gives the cost of
each access on the extracted column and why a longer analog step cannot be taken.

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
`$PDK_ROOT`, the stock OpenROAD flow with its ihp-sg13g2 platform at `$FLOW_HOME` (OpenROAD and Yosys), Python 3
with numpy, pytest and the klayout module (matplotlib for the datasheet's plots), and `signoff`, the project's sign-off tool. Only a run whose
last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list.

| Command | What it does |
|---|---|
| `make test` | Runs pytest on the measurement scripts, then `signoff run` on every configuration in `signoff/` |
| `make sim` | Runs the typical march and prints its figures |
| `make cosim` | Compiles one Icarus program for each bench into `build/cosim/` |
| `make layout` | Draws the column into `build/gds/knit_column.gds` with the kit's KLayout technology |
| `make crossings` | Runs the slice and the power-down bench at the corner crossings and rewrites `doc/corner_crossings.rst` |
| `make flow` | Runs the sequencer through the kit's stock OpenROAD flow into `build/flow` and times it at the slow and fast corners |
| `make flow-pins` | Measures the decoder's and footer's input capacitance that the flow's constraints load the sequencer with |
| `make figures` | Rewrites the datasheet's plots and result tables from a sign-off run and a temperature sweep (see the datasheet) |
| `make write-margin` | Runs the cell's write-margin sweep over 30 seeds and rewrites `doc/write_margin.rst` |
| `make netlist`, `make benches` | Rewrite the generated netlists and bench data from their generators |

CI runs `.ci/run`, which installs what the checks use and calls `make test`.

## Sources

| Folder | Contents |
|---|---|
| `netlist/` | Hand-written cell, column and footer; the decoder and the macro, written by the generators beside them |
| `layout/` | The column's layout script and the project's own latch-up and wide-metal rule script |
| `rtl/` | Sequencer |
| `model/` | Real-number model of the macro and its parameter fit (the `model` bench) |
| `flow/` | The sequencer's flow script, ORFS configuration and constraints |
| `benches/` | Bench decks, the co-simulation host and harness, the slice and the checker's initial conditions |
| `measure/` | Python measurement scripts that the benches call |
| `tests/` | pytest tests of the measurement and rule scripts on synthetic runs and small layouts with known answers, and the planted faults |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet with its tables' generator, design review, write-margin record, corner crossings, design-failure notes, and the plots and column picture with their scripts |
