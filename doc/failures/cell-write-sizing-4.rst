Write time, fourth attempt
==========================

The fourth attempt keeps the cell of the third sizing and shortens the path to the word line. WWL_EN
reached the write word gates through a copy of the complement, predecode and select stages. That copy
exists for RWL_EN, whose row changes on the same edge, while a write registers its row at the phase-1
edge, two periods before WWL_EN rises. The write enable is now driven from WWL_EN by two inverters, a
6 um NMOS and then a 24 um PMOS on the timed edge, and the WWL_EN pin carries 8 um of gate instead of
29 um.

At ss, 1.08 V, -40 C without mismatch, the written row's WWL now crosses VDD/2 1.025 ns after the phase-3
edge instead of 1.227 ns, and the write takes 1.621 ns instead of 1.807 ns, both with the former wire
loads. With the loads of the 5.2 um column pitch, about 9 fF more on each word line, and the two
inverters sized for them, the write takes 1.640 ns.

The figures below come from ``signoff sim signoff/knit_rail.toml mismatch`` on the schematic, with
``--samples 30`` at the slow corners and ``--samples 0`` at each corner.

======= ======= ========================= ============ ================
Corner  Samples write_ns                  wwlb_lead_ps wwl_other_max_mv
======= ======= ========================= ============ ================
ss      30      1.436 to 1.990 (seed 9)   18.9 to 30.2 1.5 to 2.2
ss_hot  30      1.213 to 1.317 (seed 29)  17.6 to 28.9 1.5 to 2.1
tt      0       0.944                     15.7         1.7
ss      0       1.640                     26.9         2.2
ss_hot  0       1.257                     24.7         1.8
ff      0       0.876                     9.0          2.3
sf      0       1.322                     17.2         1.6
fs      0       1.065                     22.3         1.7
======= ======= ========================= ============ ================

The row is met at both slow corners, by 10 ps at ss, and the aim of 1.8 ns is missed at ss. The
mismatch program reads row 6 just before its second write, and wwl_other_max_mv is the highest WWL of
any other row during a write. Row 6's WWL stays near 1 mV while the address changes to row 5, so a write
cannot reach the row that the previous read left selected. WWLB leads WWL least at ff, where the
heavier WWLB wire shortened the lead from 14 ps to 9 ps. The shared WWLB foot node carries the drains of
the 16 row devices, so a wider row device (4.5 um) gained 2 ps there, and a wider foot and hold pair
(30 um and 20 um) 5 ps.

The aim is out of reach through the decoder. At seed 9 at ss the WWL_EN pin crosses VDD/2 0.754 ns after
the phase-3 edge (the host's 0.5 ns output delay and its output cell), WWL crosses 0.204 ns later, and
the cell flips 1.032 ns after that, because Q stops at 0.54 V, at the threshold of inverter A's
pull-down. A decoder with no delay would leave this seed at 1.79 ns. The rest is the trade between the
written 1 and the leakage that the third attempt records, or a boosted word line.

Note that ngspice draws the mismatch of each device in netlist order. Removing the 16 replica devices of
the write enable gave every cell of the slice new draws, so the worst seed moved from 4 (2.015 ns) to 9,
and samples can be compared seed by seed only between netlists with the same devices.
