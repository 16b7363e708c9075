Cell write sizing, first attempt
================================

The first sizing used a 0.5/0.3 um access NMOS, a 1/0.13 um inverter A pull-down, least PMOS in both
inverters and 0.3/0.13 um devices in inverter B's pull-down. ``measure/write_margin.py`` gave a worst
written 1 of 0.975 ns at ss, 1.08 V, -40 C (seed 9, median 0.640 ns), against the 0.8 ns target, and a
leakage of 15.6 nA a cell at ff, 1.32 V, 105 C with WBL opposite to Q, against about 4 nA.

The cause is the long, wide access device. At L 0.3 um the kit's NMOS leaks 20 nA/um at ff and 105 C,
and the short, wide pull-down of inverter A has too little current at the follower level of Q. The fix
tried next was a leakage-first sizing.

The figures come from the schematic of the cell in ``benches/write_margin.sp``, run by ``make write-margin``.
