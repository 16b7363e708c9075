Column leakage in power-down
============================

The column testbench in power-down (footer off, VGND floating, PRE_N and SAE low, WDATA low) at ff,
1.32 V, 105 C draws 116 nA from VDD, 27 nA from VP1 and 2 nA from VP2 after VGND has settled, which is
about 145 nA a column and 2.3 uA for 16 columns. That is more than twice the 1.0 uA that the plan
budgets for the cells.

The cause is the cell leakage of the third write sizing (8 to 10 nA a cell) and the L 4 um word
devices of the read stacks, which leak from VP1 into VGND through the precharge gates. This is not
fixed. The cell leakage trades against the write time, and the read stack length is set by the split.

The figures come from the schematic of the column in a column testbench that was run during sizing and is
not in the repository. Its loads for the other 15 columns were capacitor estimates. The macro figures in
the README come from the committed benches.
