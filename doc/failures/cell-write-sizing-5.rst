Write time, fifth attempt
=========================

The fourth attempt met the row on the schematic by 10 ps at ss, 1.08 V, -40 C. On the extracted column
the same cell took 2.089 ns at seed 1 and more than 2.0 ns at four of the first six seeds (1.908 to
2.089 ns), in the sign-off's mismatch bench. The drawn cell adds junction and wire capacitance on Q and
QB that the schematic did not carry, so the written 1 stalls near 0.54 V for longer before inverter A
pulls QB down.

Cause: Q reaches VDD/2 only as the source follower of the access device approaches its limit, and the
flip then waits for QB to fall through the weak pull-down of inverter A.

Fix: the access device is widened from 0.4 um to 0.8 um at L 0.2 um. Q rises sooner towards the follower
level and reaches a higher level within the write phase, so inverter A starts earlier. The drawn access
diffusion grows to the left, away from the substrate tie, and the word-line loads of the other 15
columns in the slice double to match.

The choice was made on the extracted ss deck of seed 1, with device widths edited in the extracted
netlist and the junction areas left as drawn, in scratch runs outside the repository. The widened pull-down
of inverter A (0.5 to 0.8 um) and a stronger PMOS of inverter B were tried in the same way.

=========================== ======================= ========================================
Change (extracted, seed 1)  write_ns at ss, -40 C   power-down current at ff, every cell at 0
=========================== ======================= ========================================
none                        2.089                   2.439 uA
pull-down of A 0.6 um       1.926                   not run
pull-down of A 0.8 um       1.851                   not run
PMOS of B 0.15/0.13 um      2.084                   not run
PMOS of A at L 0.2 um       2.147                   not run
access 0.6 um               1.883                   not run
access 0.8 um               1.779                   2.615 uA
access 0.8, pull-down 0.5   1.681                   2.861 uA
access 1.0 um               1.719                   2.693 uA
=========================== ======================= ========================================

With the access at 0.8 um, seeds 2 and 4 went from 2.043 and 2.024 ns to 1.723 and 1.692 ns. The
widened pull-down would add more speed, but it leaks in every cell that holds 0, which is the worst data
state in power-down, and takes the margin of that row to 5%. The access device leaks little in power-down,
because WBL is parked low. The current with every cell at 1 stayed at 1.226 uA.

The figures of the drawn cell at every corner are those of the sign-off run in the README.
