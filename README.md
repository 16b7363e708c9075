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

Each figure below is given as *extracted / schematic*:

- **extracted**: the sign-off run `make signoff` (`signoff run signoff/knit_rail.toml`) on 8 cores on
  commit 1066249, with the column extracted (capacitance only) in all 16 places and the decoder and
  footer as schematics, because they are not drawn. This is the view
  that the sign-off judges; signoff labels its rows "met on the schematic" because two of the three
  blocks are schematics. It ended SIGNOFF PASS.
- **schematic**: `signoff sim signoff/knit_rail.toml checker march mismatch sleep_zeros sleep_ones energy
  active --schematic -j 7` on commit 1066249. The benches name cell nodes
  in their initial conditions and probes as the extracted column flattens them (xcell5_q); the schematic
  nests them (xcell5.q), and signoff takes the ignored initial condition as an error, so this run used a
  copy of the tree with those names rewritten (failure note "Cell names in schematic runs"). The
  schematic column has no wire loads since the column was drawn, so its bitlines are lighter than the
  extracted column's (splits near twice as large), and this schematic is not the one with estimated wire
  loads that the specification's style asks for.

Both views are simulated by `signoff` in ngspice with the sequencer co-simulated in Icarus and the same
seeds. The host launches the sequencer's lines one 100 ps step after a kit-cell copy of the routed
sequencer's clock tree and SAE register, simulated at the corner, changes its output. Corners: tt 1.20 V
27 C, ss 1.08 V -40 C, ss_hot 1.08 V 105 C, ff 1.32 V 105 C, sf 1.08 V -40 C, fs 1.08 V 105 C. A blank
cell is a corner at which the row is not specified; the mismatch rows give the worst of 30 seeds.

| Row (bench) | Limit | tt | ss | ss_hot | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| Checkerboard and inverse, bit errors (march) | 0 | 0 / 0 |  |  |  |  |  |
| Checkerboard, bit errors (checker) | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| Read access (ns) (checker) | 5.0 at ss, ss_hot | 3.529 / 3.347 | 3.939 / 3.790 | 3.946 / 3.770 | 3.228 / 3.155 | 3.745 / 3.620 | 3.716 / 3.585 |
| Split at SAE, stored 1 (mV) (checker) | 100 at ss, ss_hot | 263.4 / 555.9 | 208.5 / 513.6 | 157.5 / 501.9 | 258.3 / 556.6 | 238.3 / 535.3 | 195.1 / 503.7 |
| Split at SAE, stored 0 (mV) (checker) | 100 at ss, ss_hot | 345.9 / 796.8 | 292.3 / 726.4 | 200.1 / 699.7 | 340.0 / 763.9 | 315.8 / 731.1 | 252.3 / 728.3 |
| Read errors, 30 seeds (mismatch) | 0 at ss, ss_hot |  | 0 / 0 | 0 / 0 |  |  |  |
| Write, worst of 30 seeds (ns) (mismatch) | 2.0 at ss, ss_hot |  | 1.688 / 1.598 | 1.456 / 1.407 |  |  |  |
| Split, least of 30 seeds, stored 1; stored 0 (mV) (mismatch) |  |  | 204.2 / 539.5; 275.1 / 729.5 | 142.9 / 498.4; 183.8 / 685.6 |  |  |  |
| Wake-up (ns) (checker) | 30 at ss, ss_hot | 20.95 / 20.85 | 21.45 / 21.30 | 21.46 / 21.28 | 20.73 / 20.66 | 21.25 / 21.12 | 21.22 / 21.08 |
| Power-down current of the macro, without the sequencer, checkerboard (uA) (checker) | 3.0 at ff | 0.067 / 0.068 | 0.060 / 0.062 | 0.140 / 0.141 | 2.420 / 2.452 | 0.011 / 0.011 | 0.758 / 0.766 |
| Retention, bit errors (checker) | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| Active power (mW) (active) | 0.4 at tt | 0.156 / 0.105 |  |  |  |  |  |
| Read energy per word (pJ), stretch (energy) | 1.2 at tt | 2.116 / 1.429 |  |  |  |  |  |
| WWL around wake-up (mV), project row (checker) | 100 | 0.67 / 0.50 | 0.71 / 0.52 | 1.27 / 0.60 | 1.69 / 0.97 | 1.12 / 0.68 | 0.15 / 0.13 |
| VGND drift, power-down window (mV), project row (checker) | 10 | 0.068 / 0.186 | 0.046 / 0.003 | 0.016 / 0.022 | 2.485 / 2.773 | 0.001 / 0.002 | 0.035 / 0.051 |
| Power-down current of the macro, without the sequencer, every cell 0 (uA), project row (sleep_zeros) | 3.0 at ff |  |  |  | 2.268 / 2.274 |  |  |
| Power-down current of the macro, without the sequencer, every cell 1 (uA), project row (sleep_ones) | 3.0 at ff |  |  |  | 1.263 / 1.283 |  |  |
| VGND drift, every cell 0 (mV), project row (sleep_zeros) | 10 at ff |  |  |  | 3.624 / 3.045 |  |  |
| VGND drift, every cell 1 (mV), project row (sleep_ones) | 10 at ff |  |  |  | 1.596 / 2.786 |  |  |

The model's error against the extracted read access, from the same sign-off run, is 2.91 % (tt),
2.00 % (ss), 2.42 % (ss_hot), 2.17 % (ff), 2.13 % (sf) and 1.70 % (fs), against 15 %. Its fitted
`launch_ns`, the read clock edge to the lines at the macro, is 0.421, 0.673, 0.678, 0.340, 0.593 and
0.601 ns there. The same error is judged by model_access and by model_access_routed; the datasheet has the
model's figures and parameters.

Aims of the work that drew the column, beyond the limits, on the extracted column: read access at most
4.0 ns (met: 3.939 ns at ss and 3.946 ns at ss_hot), split at least 150 mV (met in the checker, 157.5 mV
at ss_hot; missed at the least of 30 seeds, 142.9 mV for a stored 1 at ss_hot, seed 11), wake-up at most
25 ns (met, 21.46 ns), write at most 1.8 ns at the worst of 30 seeds (met: 1.688 ns at ss, seed 19;
1.456 ns at ss_hot) and power-down current at most 2.0 uA at ff (missed: 2.420 uA with the checkerboard,
2.268 uA with every cell at 0, 1.263 uA with every cell at 1). The write row took seven attempts, the last a longer access device with WBL floating in
power-down; they are in `doc/failures/` and `doc/write_margin.rst`.

Figures that no row judges, from the same extracted run. The slice's worst of 30 seeds: WWLB leads WWL
by at least 37.6 ps at ss and 40.8 ps at ss_hot, and a write lifts no other row's WWL above 2.32 mV. The
largest unselected RWL during reads is 6.4 mV (ff). VGND settles in power-down at 949 mV (tt), 787 mV
(ss), 891 mV (ss_hot), 1,121 mV (ff), 895 mV (sf) and 259 mV (fs) with the checkerboard. WDATA is
cleared on entry and the write driver's pull-down is off, so WBL floats: it rests at 3.8 mV with every
cell at 0 and at 1.33 V with every cell at 1 (ff). The bench cells' own supply VDDL draws 0.49 uA at ff
in the same window, the leakage of the bench's clock and SENSE-load cells. The sequencer's own leakage is
not simulated. The read
energy and active power by net group, with the pins that the sequencer drives, are in the datasheet's
section "Read energy and power", from the same run.

### Drawn column

![The drawn column](doc/figures/column_layout.png)

One column of 16 cells over its periphery, drawn by `make layout` into `build/gds/knit_column.gds`, is
5.2 um wide, the pitch at which 16 columns abut, and 78.2 um tall: 431.72 um² by signoff's area figure,
so the 16-column array with its periphery spans 83.2 x 78.2 um before the decoder and footer. The cells
are mirrored in pairs that share supply and bitline contacts. The two 3.6 x 3.6 um MIM coupling
capacitors are stacked in the periphery, so the cell, not the capacitors, sets the pitch. The sign-off of
the column in the same run (commit 1066249) ended SIGNOFF PASS, and `signoff run signoff/knit_column.toml
--release` on commit 6cf618b, whose column circuits are those of 1066249, ended SIGNOFF PASS too:

| Check | Figure | Status |
|---|---|---|
| DRC, kit rules | 0 errors | passed |
| LVS against `netlist/knit_column.spice` | matched | passed |
| Extraction | capacitance only | passed |
| column_split on the extracted column (mV) | 224.0 at ss, 160.2 at ss_hot (at least 100) | met |
| LU.b: N+ areas farther than 20 um from a substrate tie (`layout/rules.py`) | 0, least margin 12 um | met |
| Metal1 space beside lines wider than 0.3 um | 0; no such line has a neighbour within 2.22 um | met |
| Metal2 to Metal5 space beside lines wider than 0.39 um | 0, least margin 1.41 um | met |
| Space where width and run pass 10 um; TopMetal2 space | 0; no such lines | met |
| Planted faults: footer gate on SLEEP instead of its buffer (column_split); lower capacitor on RBL (LVS) | 2 of 2 caught | passed |

The same column bench on the schematic column gave 542.2 mV at ss and 506.5 mV at ss_hot (`signoff
sim signoff/knit_column.toml column --schematic` on commit 1066249, with the schematic's cell names as
above): the column's extracted netlist carries about 20 fF of
wiring on each read bitline, which the schematic no longer has. Each control input's capacitance for one
column, from the extracted column at tt (`signoff sim signoff/knit_column.toml pins --corner tt` on
commit 111d5ed, with the seventh attempt's cell and write driver): RWL 5.49 fF, WWL 3.32 fF, WWLB 2.34 fF,
PRE_N 5.97 fF, SAE 11.96 fF and WDATA 4.12 fF. The sequencer's flow loads its outputs with these.

### Corner crossings

`make crossings` (its last run was on commit 22e2a55, whose circuits and benches are those of 1066249)
runs the slice and the all-0 power-down bench once, without mismatch, on the extracted column at slow and
cold, fast and hot at low supply, and slow transistors with fast passives and the reverse, with the lines
launched from the copy of the routed clock tree and register at each crossing. Every figure there meets
its limit: write 0.678 to 1.532 ns, splits of at least 203.7 mV, the all-0 power-down current 2.015 uA
(ff, 1.08 V) and 2.268 uA (ff, wcs passives), and WWLB ahead of WWL by 21.27 ps at the least (ff, wcs
passives). Without mismatch these do not show the worst seeds, which the sign-off's mismatch rows judge.
The table is `doc/corner_crossings.rst`.

### Run times

A whole `.ci/run` in a fresh clone with an empty HOME on 8 cores took 84 min 4 s on commit dc9ab0c, with
about 600 minutes of processor time, twice the runs before commit 1066249 (39 min 45 s to 46 min 43 s),
because the harness now simulates the sequencer's launch copy. That run ended SIGNOFF PASS for the macro
and SIGNOFF FAIL for the column, on a time-out since raised; no whole run has been timed since. The time
is over the aim of 30 minutes and the cap of 40 and stays in `signoff/pending`. `.ci/run` prints its own
time at the end. The failure note "CI over its time cap" gives each run, the parts of a run, and what was
done to shorten it.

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
| `make test` | Runs pytest on the measurement scripts, then `signoff run` on every configuration in `signoff/`: the macro's in the foreground, the others beside it at low priority, their logs in `build/logs/` and printed after the macro's |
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
