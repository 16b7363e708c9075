Write time, seventh attempt
===========================

After the sixth attempt the write row is still missed at ss (1.08 V, -40 C): 2.102 ns at the worst of
30 seeds (seed 26), with five seeds above 2.0 ns, while ss_hot is met at 1.677 ns. In the run without
mismatch (``signoff sim signoff/knit_column.toml column --corner ss``) WWL of the written row crosses
VDD/2 1.372 ns after the clock edge, Q reaches VDD/2 at 1.617 ns and QB at 1.952 ns. Q then stands at
0.552 V, only 12 mV above VDD/2, so a seed whose access device has a higher threshold leaves Q below
VDD/2 until QB has fallen far enough for inverter B's PMOS to pull it up.

Cause: the level that a written 1 reaches is the access device's source-follower limit, and at L 0.2 um
that limit sits at VDD/2 at ss -40 C. The decoder and the sequencer's clock-to-output set the time to
WWL, which the sixth attempt had already shortened.

Change tried: a longer and wider access device. In this range the threshold falls with channel length
(reverse short-channel effect), so a longer device lets Q settle higher. The sizes were first compared in
the column bench at ss without mismatch, with the access devices edited in the extracted netlist (junction
areas left as drawn, the other columns' word-line loads scaled to match), in scratch runs outside the
repository.

============================ ========================
Access device (W / L, um)    write_ns, ss, no mismatch
============================ ========================
0.8 / 0.2 (as signed off)    1.952
0.8 / 0.13                   2.439
0.8 / 0.25                   1.881
0.8 / 0.3                    1.853
0.8 / 0.4                    1.839
1.0 / 0.2                    1.910
1.0 / 0.3                    1.829
1.2 / 0.3                    1.816
============================ ========================

The cell was then drawn with the access device at W 1.0 um and L 0.3 um (diffusion grown 0.2 um to the
left and 0.1 um down, which keeps the 0.31 um space to the PMOS NWell of NW.d). DRC, LVS and the column's
split passed (``signoff run signoff/knit_column.toml``). Q settled at 0.575 V instead of 0.552 V, and
``signoff sim signoff/knit_rail.toml mismatch --corner ss,ss_hot`` met the row at both slow corners:
1.909 ns at ss (seed 18, seeds from 1.691 ns) and 1.679 ns at ss_hot, with the WWLB lead at least 41.1 ps
and the splits at least 218.2 mV (ss) and 151.2 mV (ss_hot).

Why it was not kept: the power-down current with every cell at 0 rose above its limit.
``signoff sim signoff/knit_rail.toml sleep_zeros --corner ff`` gave 3.309 uA against 3.0 uA (2.780 uA
with the signed-off cell), while every cell at 1 stayed at 1.277 uA. In power-down WBL rests at VGND
through the write driver's pull-down, and the 256 access devices carry VGND's charge into the cells that
hold 0. The leakier access device pulls VGND from 189 mV down to 71 mV, which takes away the negative
gate bias that VGND gives every footed NMOS. Edited copies of the same extracted deck map the trade-off:

======================================== ================= ======================
Cell (access W / L, pull-down of A W)    write_ns, ss,     all-0 power-down at
                                         no mismatch       ff (uA)
======================================== ================= ======================
0.8 / 0.2, 0.5 (as signed off)           1.952             2.780
0.8 / 0.25, 0.5                          1.881             2.979
0.8 / 0.3, 0.5                           1.853             3.160
1.0 / 0.2, 0.5                           1.910             2.862
1.0 / 0.3, 0.5                           1.829             3.309
1.0 / 0.3, 0.4                           1.875             3.063
1.0 / 0.3, 0.3                           1.949             2.843
======================================== ================= ======================

Every cell lies near one line of write time against leakage, so no sizing meets both rows with margin.
The cell with the 1.0 / 0.3 access device holds the checkerboard in power-down at ff with 2.453 uA, from
the first 55 ns of an edited checker deck.

Next step: float WBL in power-down. With the write driver's two output devices held off in the same
edited decks, the all-0 macro at ff draws 2.806 uA (VGND at 234 mV, WBL at 27 mV), every cell at 1
draws 1.262 uA and the checkerboard 2.401 uA, with the 1.0 / 0.3 access device. A pull-down enable gated
by PRE_N, which is low in phase 4 and in power-down, is one device in series with the driver's NMOS,
because the sequencer already parks WDATA low and so holds the PMOS off. It needs the driver's diffusion
redrawn in the column's periphery, which was not done in this attempt, so the cell stays as signed off
and the write row stays open at 2.102 ns.
