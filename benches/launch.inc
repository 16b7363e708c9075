* knit-rail sequencer launch copy

* The routed sequencer's slowest path from CLK to a macro-side register output, built from the kit's cells,
* so that the host launches the lines as late as that register would at the corner. The path is SAE's:
* clkbuf_0_CLK, clkbuf_3_4__f_CLK, then the SAE register, with each net loaded by the routed net's
* capacitance at the fast Liberty corner, the larger of the two (make flow), less the pins drawn here.
* The register toggles, so LAUNCH changes on every rising CLK edge.
.subckt knit_launch CLK LAUNCH RESET_B VDD VSS

* clock tree
xroot trunk CLK VDD VSS sg13g2_buf_8
ctrunk trunk VSS 88f $ 96 fF routed, 8 leaf buffers and wire, less this leaf's pin
xleaf leaf trunk VDD VSS sg13g2_buf_8
cleaf leaf VSS 27f $ 30 fF routed, 7 register clock pins and wire, less this register's pin

* SAE register, toggling
xregister LAUNCH leaf next RESET_B VDD VSS sg13g2_dfrbpq_2
xfeedback next LAUNCH VDD VSS sg13g2_inv_1
claunch LAUNCH VSS 21f $ 24 fF routed, the output buffer and wire, less the feedback inverter

.ends knit_launch
