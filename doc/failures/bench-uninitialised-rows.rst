Bench reads of cells that were never set
========================================

Two benches read cells whose start the operating point chose. In the first mismatch runs at ss
(schematic, 30 seeds at each temperature), 16 of 60 samples printed ``write_ns = 5``, the whole window,
although every read returned the right data: row 5 already held a 1 before the first write of a 1, so
the cell never flipped. In the first energy run at tt the host expected the checkerboard on rows 0 to 3
and read 0000.

The mismatch deck now starts row 5 at 0 with an initial condition, and the energy program writes its
rows before it reads them, with the energy taken over the reads alone. The mismatch rerun gave
write times of 1.375 to 2.015 ns over the 60 samples.
