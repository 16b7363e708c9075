Cell write sizing, second attempt
=================================

The second sizing put leakage first: a 0.2/0.13 um access NMOS, a 0.6/0.13 um inverter A pull-down,
least PMOS in inverter A and a 0.15/0.2 um PMOS in inverter B. ``measure/write_margin.py`` failed at
ss and sf, 1.08 V, -40 C, because the written 1 did not flip the cell within the 2 ns word-line pulse
in 46 of the 60 runs.

The cause is the follower level. A short access device stops Q near 0.47 V at ss and -40 C, where a
short pull-down of inverter A carries well under 1 uA. The fix tried next used devices near L 0.2 um,
where the reverse short-channel effect gives the most drive for the leakage, and wider devices,
which leak less for each micrometre than least-width ones.

The figures come from the schematic of the cell in ``benches/write_margin.sp``, run by ``make write-margin``.
