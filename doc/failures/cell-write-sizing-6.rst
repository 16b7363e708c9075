Write time, seventh attempt
===========================

After the sixth attempt the write row was still missed at ss (1.08 V, -40 C): 2.102 ns at the worst of
30 seeds (seed 26), with five seeds above 2.0 ns, while ss_hot was met at 1.677 ns. In the run without
mismatch (``signoff sim signoff/knit_column.toml column --corner ss``) WWL of the written row crosses
VDD/2 1.372 ns after the clock edge, Q reaches VDD/2 at 1.617 ns and QB at 1.952 ns. Q then stands at
0.552 V, only 12 mV above VDD/2, so a seed whose access device has a higher threshold leaves Q below
VDD/2 until QB has fallen far enough for inverter B's PMOS to pull it up.

Cause: the level that a written 1 reaches is the access device's source-follower limit, and at L 0.2 um
that limit sits at VDD/2 at ss -40 C. The decoder and the sequencer's clock-to-output set the time to
WWL, which the sixth attempt had already shortened.

Access device
-------------

In this range the threshold falls with channel length (reverse short-channel effect), so a longer access
device lets Q settle higher. The sizes were compared in the column bench at ss without mismatch, with the
access devices edited in the extracted netlist (junction areas left as drawn, the other columns'
word-line loads scaled to match), in scratch runs outside the repository.

============================ ========================
Access device (W / L, um)    write_ns, ss, no mismatch
============================ ========================
0.8 / 0.2 (sixth attempt)    1.952
0.8 / 0.13                   2.439
0.8 / 0.25                   1.881
0.8 / 0.3                    1.853
0.8 / 0.4                    1.839
1.0 / 0.2                    1.910
1.0 / 0.3 (chosen)           1.829
1.2 / 0.3                    1.816
============================ ========================

L 0.4 um would bring the access diffusion to 0.23 um from the PMOS NWell, under the kit's 0.31 um
(NW.d), and W 1.2 um gains 13 ps more for a larger word-line load. The cell is drawn with W 1.0 um and
L 0.3 um, the diffusion grown 0.2 um to the left and 0.1 um down, and keeps its height and pitch. Q
settles at 0.575 V instead of 0.552 V.

Power-down current with every cell at 0
---------------------------------------

With the new cell alone, ``signoff sim signoff/knit_rail.toml sleep_zeros --corner ff`` gave 3.309 uA,
over the 3.0 uA limit (2.780 uA with the sixth attempt's cell). In power-down WBL rested at VGND through
the write driver's pull-down, and the 256 access devices carried VGND's charge into the cells that hold 0.
The leakier access device pulled VGND from 189 mV down to 71 mV, which took away the negative gate bias
that VGND gives every footed NMOS. Edited copies of the same extracted deck show that no sizing escapes
this while WBL is tied to VGND:

======================================== ================= ======================
Cell (access W / L, pull-down of A W)    write_ns, ss,     all-0 power-down at
                                         no mismatch       ff (uA)
======================================== ================= ======================
0.8 / 0.2, 0.5 (sixth attempt)           1.952             2.780
0.8 / 0.25, 0.5                          1.881             2.979
0.8 / 0.3, 0.5                           1.853             3.160
1.0 / 0.2, 0.5                           1.910             2.862
1.0 / 0.3, 0.5                           1.829             3.309
1.0 / 0.3, 0.4                           1.875             3.063
1.0 / 0.3, 0.3                           1.949             2.843
======================================== ================= ======================

Holding both output devices of the write driver off in the edited deck brought the all-0 macro down to
2.806 uA, so WBL now floats in power-down. The pull-down of the write driver is footed by a second NMOS
(W 0.26 um, L 0.13 um) whose gate is PRE_N, drawn on the pull-down's source diffusion. The sequencer
parks WDATA low on power-down entry, which holds the PMOS off, and PRE_N is low in power-down, so both
devices are off. PRE_N is also low in phase 4, where no word line is open. Because the pull-down now
needs PRE_N high, the sequencer releases precharge for a write as it does for a read, from the phase-1
edge to the edge that ends phase 3, and the real-number model spoils a write made with PRE_N low. The
sequencer bench checks the new PRE_N pattern on writes, and the model's pin cases include a write with
precharge held on.

Figures
-------

All from the extracted column, with the decoder and footer as schematics. ``signoff run
signoff/knit_column.toml`` passes DRC, LVS, extraction, the column split (227.2 mV at ss, 160.3 mV at
ss_hot), the rule scripts and both layout faults. The 30 seeds come from ``signoff sim
signoff/knit_rail.toml mismatch --corner ss,ss_hot``, the power-down currents from ``signoff sim
signoff/knit_rail.toml sleep_zeros --corner ff`` and ``sleep_ones``, and the routed sequencer from
``make flow``.

========================================= ========================= =========================
Figure                                    Sixth attempt             Seventh attempt
========================================= ========================= =========================
write_ns, ss, worst of 30 seeds           2.102 ns (seed 26)        1.895 ns (seed 2)
write_ns, ss_hot, worst of 30 seeds       1.677 ns                  1.658 ns
WWLB lead over WWL, ss, least             32.8 ps                   41.1 ps
power-down, every cell at 0, ff           2.780 uA                  2.268 uA
power-down, every cell at 1, ff           1.275 uA                  1.263 uA
sequencer setup slack, slow Liberty       0.033 ns                  0.024 ns
========================================= ========================= =========================

The row is met at both slow corners, and the aim of 1.8 ns is missed at ss by 0.095 ns. With every cell
at 0, VGND now settles at 1.121 V in power-down instead of 189 mV.
