Cell write sizing, third attempt
================================

The third sizing, which is the one in ``netlist/knit_cell.spice``, uses a 0.4/0.2 um access NMOS and a
0.4/0.2 um inverter A pull-down. ``measure/write_margin.py`` gave a worst written 1 of 1.198 ns at ss,
1.08 V, -40 C (seed 9, median 0.615 ns) and 0.897 ns at sf (seed 9), against the 0.8 ns target, and
a leakage of 8.3 nA (Q high) and 10.4 nA (Q low) at ff, 1.32 V, 105 C with WBL opposite to Q, against
about 4 nA.

The cause is that the written 1 and the leakage depend on the same thresholds. Near L 0.2 um the
current of an NMOS at 0.55 V gate and -40 C stays about 400 to 700 times its leakage at 1.32 V and
105 C, whatever its size, so a faster flip costs leakage in proportion. Seed 9 takes twice the median,
because mismatch moves the pull-down and the access device near their thresholds. No sizing of this
topology at 1.08 V reached both targets, so both rows stay missed with these figures. A boosted word
line, which the specification lists as later work, is the fix that would remove the trade.

The figures come from the schematic of the cell in ``benches/write_margin.sp``, run by ``make write-margin``.
