Write time, fifth attempt
=========================

The fourth attempt met the row on the schematic by 10 ps at ss, 1.08 V, -40 C. On the extracted column
the same cell took 2.089 ns at seed 1 and more than 2.0 ns at four of the first six seeds (1.908 to
2.089 ns), in the sign-off's mismatch bench. The drawn cell adds junction and wire capacitance on Q and
QB that the schematic did not carry, so the written 1 stalls near 0.54 V for longer before inverter A
pulls QB down.

Cause: Q reaches VDD/2 only as the source follower of the access device approaches its limit, and the
flip then waits for QB to fall through the weak pull-down of inverter A, whose trip point mismatch
moves from seed to seed.

Fix, in two steps:

- The access device is widened from 0.4 um to 0.8 um at L 0.2 um. Q rises sooner towards the follower
  level and reaches a higher level within the write phase. The drawn access diffusion grows to the left,
  away from the substrate tie, and the word-line loads of the other 15 columns in the slice double.
- With that cell the sign-off's 30 seeds at ss still had one seed at 2.02 ns (seed 19) and the next at
  1.955 ns. In seed 19 Q stood at 0.55 V and QB fell slowly, so inverter A's pull-down is widened from
  0.4 um to 0.5 um.

Both choices were made on extracted ss decks of the sign-off's mismatch bench, with device widths or
lengths edited in the extracted netlist and the junction areas left as drawn, in scratch runs outside
the repository. The power-down current is that of the whole macro with every cell at 0 at ff, 1.32 V,
105 C, the worst data state, from the extracted ``sleep_zeros`` deck edited in the same way.

======================================= ============ ============= ======================
Change against the fourth attempt       write_ns,    write_ns,     power-down current,
                                        seed 1       seed 19       every cell at 0 (uA)
======================================= ============ ============= ======================
none                                    2.089                      2.439
pull-down of A 0.6 um                   1.926                      not run
pull-down of A 0.8 um                   1.851                      not run
PMOS of B 0.15/0.13 um                  2.084                      not run
PMOS of A at L 0.2 um                   2.147                      not run
access 0.6 um                           1.883                      not run
access 0.8 um                           1.779        2.020         2.615
access 0.8 um, pull-down 0.5 um         1.681        1.882         2.861
access 0.8 um, pull-down 0.6 um                      1.793         not run
access 0.8 um, pull-down at L 0.25 um                1.809         3.232
access 0.8 um, pull-down at L 0.3 um                 1.719         3.729
access 1.0 um                           1.719                      2.693
======================================= ============ ============= ======================

The seed 1 figures of the rows with the access at 0.8 um or more had the other columns' word-line load
raised to match. A longer pull-down is faster, because its threshold falls with length in this range,
but it leaks far more at ff. A wider one leaks in proportion, in every cell that holds 0. The stronger
PMOS of inverter B gained nothing, and a longer PMOS in inverter A is stronger, not weaker. The access
device leaks little in power-down, because WBL is parked low, and the current with every cell at 1 stayed
near 1.23 uA.

Note that ngspice draws the mismatch of each device in netlist order, and the extraction orders the
devices anew when the layout changes, so seed numbers name different draws before and after a change to
the drawn cell. The figures of the final cell at every corner are those of the sign-off run in the README.
