knit-rail power-down with every cell at 1
.include ../netlist/knit_column.spice
.include ../netlist/knit_decoder.spice
.include ../netlist/knit_footer.spice
.include ../netlist/knit_rail.spice
.include harness.inc
.include sleep_ones_initial.inc
.include sleep.inc
.end
