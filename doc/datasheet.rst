knit-rail datasheet
===================

knit-rail is a 256-bit static memory (16 words of 16 bits) for IHP SG13G2, built from sg13_lv devices alone
and run by a SystemVerilog sequencer at 400 MHz. It is meant for a sensor microcontroller that sleeps most
of the time, keeps its data in retention and must read correctly soon after it wakes. Each bit is a 10T
cell with a single-ended write port and a differential read port that never touches the stored nodes.
The read bitlines are precharged to two levels below the supply (RBL to VP1, RBLB to VP2), the selected
cell discharges one of them for one clock phase, and two MIM capacitors pass the step onto the inputs of
a StrongARM latch that were reset to VDD. A footer switch cuts the read stacks and the periphery in
power-down while the cell latches, the word-line drivers and the output latches stay supplied.

Every figure in this datasheet names the view it comes from: the *extracted* column (the drawn column's
capacitance-only extraction in all 16 places, with the decoder and footer as schematics), the
*schematic*, or the real-number *model*. Unless a figure says otherwise, it comes from the sign-off run
named in `Characteristics`_.

Features
--------

- 16 x 16 bits, one word a row, no column multiplexer
- Read access of at most 3.95 ns at ss, 1.08 V, at -40 C and 105 C, against 5 ns, with every bit correct
- Write within 1.69 ns over 30 mismatch seeds at ss and within 1.46 ns at ss_hot, against 2 ns
- Power-down current of at most 2.42 uA at ff, 1.32 V, 105 C, in every data state, with the data kept. This is
  the macro's current (VDD, VP1, VP2 and CLK). The sequencer stays powered in power-down, and its leakage
  is not included.
- First correct read 21.5 ns after the wake edge at ss
- One access each 10 ns (four periods of the 400 MHz clock), back to back

Block diagram
-------------

::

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

   knit_sequencer drives every control line above from CLK and the host's ports, and loads DOUT from SENSE.

The sequencer is delivered as RTL with its flow script, and is placed and routed beside the macro by your
own flow. The macro's control lines in the diagram are internal to the pair.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - CLK
     - input
     - 400 MHz clock; stop it low in power-down
   * - RST_N
     - input
     - Asynchronous reset of the sequencer, released synchronously; the macro is in power-down while it is low
   * - REQ, WE
     - input
     - Access request and write select, sampled while idle or at the end of phase 4
   * - ADDR[3:0]
     - input
     - Row address
   * - DIN[15:0]
     - input
     - Write data
   * - DOUT[15:0]
     - output
     - Registered read data, loaded 7.5 ns after the read edge and held until the next read
   * - SLEEP_REQ
     - input
     - Power-down request, synchronous to CLK
   * - READY
     - output
     - The next edge can take an access
   * - ASLEEP
     - output
     - The macro is in power-down, and CLK may be stopped
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, and ground
   * - VP1, VP2
     - supply
     - Precharge levels of RBL and RBLB, 0.80 V and 0.60 V, each fed through 100 ohm; they do not track VDD

Operation
---------

An access takes four periods of CLK. The edge that samples REQ high while READY is high starts phase 1,
and the edge that ends phase 4 samples REQ again, so accesses can follow each other without a gap. Hold
REQ, WE, ADDR and DIN until the edge that takes them.

.. list-table::
   :header-rows: 1
   :widths: 10 12 39 39

   * - Phase
     - From
     - Read
     - Write
   * - 1
     - 0.0 ns
     - PRE_N rises, the latch inputs are released, RWL_EN rises
     - PRE_N rises, WDATA is registered onto WBL
   * - 2
     - 2.5 ns
     - RWL_EN falls, SAE rises
     - nothing changes
   * - 3
     - 5.0 ns
     - SENSE settles; DOUT is loaded from it at the end of the phase
     - WWL_EN rises and WWLB falls
   * - 4
     - 7.5 ns
     - SAE and PRE_N fall
     - WWL_EN and PRE_N fall

Read access is measured from CLK at 50 % on the phase-1 edge to SENSE at 50 %, worst over the 16 bits,
with every bit changing. DOUT is loaded on the edge that ends phase 3, 7.5 ns after the read edge, which
leaves 2.5 ns of margin on the 5 ns access. Take DOUT at the edge that ends phase 4, the first one at which
READY is high again. Write time is measured from CLK at 50 % on the phase-3 edge until both nodes of the
written cell have crossed VDD/2.

To enter power-down, raise SLEEP_REQ while the macro is idle. If REQ and SLEEP_REQ are sampled high on the
same edge, the access runs first and power-down follows when it ends. WDATA is cleared on entry, and with
PRE_N low the write driver's pull-down is off, so every WBL floats and settles where its access devices
leak least. Once ASLEEP is high you
can stop CLK low. To wake, restart CLK and lower SLEEP_REQ. The edge that samples SLEEP_REQ low (W0) turns
the footer on, the word lines are released two periods later, READY rises after W6, and a REQ that you
hold starts the first read at W7, 17.5 ns after W0. Wake-up is measured from W0 to the last SENSE bit of
that first read crossing 50 % toward its correct value. After reset the sequencer runs the same wake-up.

Characteristics
---------------

The rows below are the specification's binding rows and the project's own rows, each at the corners of
the sign-off. Corners: tt (1.20 V, 27 C), ss (1.08 V, -40 C), ss_hot (1.08 V, 105 C), ff (1.32 V,
105 C, fast passives), sf (1.08 V, -40 C) and fs (1.08 V, 105 C). ss and ss_hot take slow resistors and
capacitors, and VP1 and VP2 carry a reference error of -3 % at the 1.08 V corners and +3 % at ff. Every
transistor bench simulates the whole macro, or one column with the decoder and footer and real loads
standing for the other 15 columns (the slice), in ngspice with the sequencer co-simulated in Icarus.
The column is the extracted one (capacitance only) in every place, and the decoder and footer are
schematics because they are not drawn, which is why signoff labels these rows as met on the schematic.
The host launches the sequencer's lines one 100 ps co-simulation step after a copy of the routed
sequencer's slowest path from CLK to a macro-side register (its two clock buffers and the SAE register, in
kit cells with the routed nets' capacitance) changes its output. The copy and the kit output cells that
carry the lines to the macro are simulated at the corner, so the lines leave as the routed sequencer's
would there; the model's ``launch_ns`` in `Fitted parameters`_ is that launch at each corner.

.. include:: datasheet_results.rst

Read energy and power
^^^^^^^^^^^^^^^^^^^^^

From the sign-off run named above, on the extracted column: at typical, one read of a word takes
2.116 pJ from VDD, VP1, VP2 and CLK: 0.777 pJ in the decoder
and word lines, 1.155 pJ in the 16 columns, 0.178 pJ from VP1 and VP2 into the read bitlines, and
0.007 pJ at the clock pin; the footer's share is below 0.1 fJ. That is above the stretch goal of 1.2 pJ.
The lines that the sequencer drives add 0.693 pJ (SAE 0.344 pJ, PRE_N 0.180 pJ, the rest 0.169 pJ),
2.809 pJ in all (energy bench). With reads and writes alternating at 100 MHz, the macro takes 0.156 mW,
and 0.220 mW with the sequencer's lines (active bench), against 0.4 mW. The sequencer itself takes
3.31 mW at 400 MHz by the flow's estimate at the typical Liberty corner, with every input toggling on a
tenth of the periods, which the active-power row excludes.

Real-number model
-----------------

``model/knit_rail_model.sv`` stands for the macro behind the sequencer in logic simulation. It holds the
data, reads and writes it with the timing of the transistors, and computes each read's bitline split from
the read path's equations. Its ports are the sequencer's macro-side lines (ROW, RWL_EN, WWL_EN, PRE_N,
SAE, WDATA, SLEEP, WL_HOLD) and SENSE. A read's discharge time t runs from the word line reaching the
cells to sense enable reaching the latches, or to the word line falling, whichever is first:

.. code-block:: text

   t        = min(t_SAE + sae_delay, t_RWL_EN_fall + wl_fall) - (t_RWL_EN_rise + wl_delay)
   dV_bl    = I_stack * t / C_bl                      (at most the precharge level)
   dV_in    = dV_bl * C_c / (C_c + C_in)              (split at the latch inputs)
   t_latch  = latch_t0 + latch_tau * ln(100 mV / dV_in)
   t_access = launch + 2.5 ns + sae_delay + t_latch + t_sr

A split below 30 mV, the four-sigma offset budget of the latch's input pair, leaves the bits of that
value unknown (X). Each stored value has its own stack current, bitline capacitance and SR-latch delay.
A write takes ``write_ns`` of WWL_EN, a read within ``wake_settle_ns`` of SLEEP falling is unknown, and
any overlap that the sequencer must never make (RWL_EN with WWL_EN, ROW changing under an enable, SAE
without a discharge, activity in power-down) gives X.

The parameters are fitted at each corner by the model bench (``python3 -m model.fit``), which simulates
block reads of the extracted column with the decoder and footer at that corner through signoff, fits the
parameters, runs the model in Icarus, and compares its read access with a read of the extracted slice
through the co-simulated sequencer in the same run. `Model against the extracted column`_ gives both
figures at every corner, and `Fitted parameters`_ the parameters. The model's error is judged against
15 % at every corner.

Sequencer
---------

``rtl/knit_sequencer.sv`` runs through the kit's stock OpenROAD flow (``make flow``, script
``flow/run.py``) at 400 MHz with a 5 % derate, and is timed after detailed routing with extracted
parasitics at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners. Its constraints load
each line with the macro's input capacitance (16 columns of the extracted column's SAE and PRE_N, one
column's WDATA, the decoder's and footer's inputs from their schematics) and hold every access line
within 0.9 ns of the CLK port. The transistor benches launch the lines from a kit-cell copy of the
routed path to the slowest register, with this routing's net loads, and simulate an output cell after
it. SLEEP and WL_HOLD get two periods, because they change only on power-down entry and during wake-up. SENSE is captured three periods after
the read edge, and is constrained as valid 5.0 ns after it. The self-checking bench drives the
sequencer around the model with directed and seeded random sequences (seed 1, 2,000 operations): reads,
writes, back-to-back accesses, power-down with CLK stopped and wake-up, REQ and SLEEP_REQ on one edge,
and reset in the middle of an access. The reset test checks every output bit for X or Z after reset
is asserted and after its release, with unknown inputs. `Sequencer bench and flow`_ gives the figures of the same run.

Physical data
-------------

.. image:: figures/column_layout.png
   :width: 120px
   :align: right

One column of 16 cells over its periphery is 5.2 um wide and 78.2 um tall (431.72 um2), and 16 columns
abut at that pitch, so the array with its periphery spans 83.2 x 78.2 um before the decoder and footer,
which are not drawn. The cells are mirrored in pairs that share supply and bitline contacts, and the two
3.6 x 3.6 um MIM coupling capacitors are stacked in the periphery. The column is clean in the kit's DRC
and matches its netlist in LVS. Each control input of one column, from the extracted column at tt
(``signoff sim signoff/knit_column.toml pins --corner tt`` on commit 111d5ed): RWL 5.49 fF, WWL 3.32 fF,
WWLB 2.34 fF, PRE_N 5.97 fF, SAE 11.96 fF and WDATA 4.12 fF.

Plots
-----

The plots are written by ``doc/figures/datasheet_plots.py`` from the sign-off run named above and from
the temperature sweep named under the second plot.

.. figure:: figures/read_ss.png

   A read of each value at ss on column 0 of the slice (model bench reference run at ss). The selected
   stack discharges RBLB for a stored 1 and RBL for a stored 0, the latch inputs follow the step from
   VDD, and SENSE0 changes after SAE.

.. figure:: figures/temperature_ss.png

   Read access and split against temperature at ss and 1.08 V, extracted slice and model, from
   ``signoff sim signoff/knit_rail.toml model --corner ss --at
   temp=-40,-10,20,50,80,105`` (``make temperature``) on commit 1066249, the commit of the sign-off
   run.

.. figure:: figures/mismatch_split.png

   Split at sense enable over the 30 mismatch seeds at ss and ss_hot (mismatch bench, slice).

.. figure:: figures/power_down.png

   Power-down current of the whole macro by corner with the checkerboard, and at ff with every cell at 0
   and at 1 (checker, sleep_zeros and sleep_ones benches).

What is not met or not checked
------------------------------

Every binding row is met, on the extracted column with the decoder and footer as schematics. Write time
was the last row to be met: at ss (1.08 V, -40 C) it is 1.688 ns at the worst of 30 seeds (seed 19),
after the cell's access device was lengthened and the write driver's pull-down footed by PRE_N, so that
WBL floats in power-down (design-failure note on the seventh write attempt). The whole CI run takes
longer than its aim of 30 minutes and its cap of 40 (84 min 4 s on 8 cores for commit dc9ab0c, since the
benches simulate the sequencer's launch copy), which the README's run times explain; that is listed as
open.

These are printed but gate nothing, or are aims that the work set itself beyond the limits:

- Read energy is 2.116 pJ per word at typical, against the stretch goal of 1.2 pJ.
- Power-down current at ff is below 3 uA in every data state but above the aim of 2 uA: 2.420 uA with
  the checkerboard, 2.268 uA with every cell at 0 and 1.263 uA with every cell at 1.
- The least split of the 30 mismatch seeds at ss_hot is 142.9 mV for a stored 1 (seed 11), below the aim
  of 150 mV; the limit is 100 mV.

These are not checked:

- The decoder and footer are not drawn, so every bench simulates their schematics with estimated wire
  loads, and only the column's wiring is extracted.
- No noise analysis was made. The latch's offset is covered by the 30 mismatch seeds, but its
  input-referred noise is not added to the split margin.
- The design has no feedback amplifier or self-biased block, so no stability or start-up figure applies.
- The sequencer's power is the flow's estimate with every input toggling on a tenth of the periods, and
  both Liberty corners are timed with the platform's one set of extraction rules.
- The benches do not simulate the routed sequencer's netlist. Its launch comes from the kit-cell copy of
  its slowest clock-to-register path, with routed net loads from the fast Liberty corner, the larger, and
  the host adds one 100 ps step; the copy's own clock load is outside the CLK pin's power. At the flow's
  three Liberty corners the copy alone, in ngspice, is 0.06 to 0.07 ns faster than the flow's derated
  timing of the same path, a difference that the host's 100 ps step covers in part (failure note
  "Model launch at the slow corner's delay").
- The model is fitted at each sign-off corner and is not meant to interpolate between them. The
  sequencer's bench runs it with the typical parameters.
- In the read plot, the read bitline that the cell does not discharge also droops by about 0.1 V before
  sense enable at ss, and RBLB starts a read that follows a stored-1 read about 0.1 V below VP2. Both
  move the lines in common mode, which the differential latch rejects, and neither was analysed further.

