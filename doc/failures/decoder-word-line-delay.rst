Decoder word line delay
=======================

The first decoder netlist raised RWL 624 ps and WWL 635 ps after its enable pin at ss, 1.08 V, 105 C, in
the decoder's access deck (schematic, sg13g2_buf_2 drivers, 32, 16 and 16 cell gates on RWL, WWL and WWLB),
against 0.5 ns. Each line driver was a NOR with two series PMOS per row, the word gates had their own
series enable NMOS, and the enable driver was a small inverter loading a small replica NOR. At that
corner a fan-out-of-4 inverter takes 120 ps, so the six stages from the pin left no room.

The WL_HOLD PMOS of the 16 line drivers and the enable NMOS of the 16 word gates are now each one shared
device, because the replicas keep two rows from being enabled at once. The gates were resized for the
fan-out of each stage, and the replica select is scaled to the load of its driver. The same deck now
gives 448 ps (RWL) and 461 ps (WWL) at ss, 105 C, and 450 ps and 462 ps at ss, -40 C.
