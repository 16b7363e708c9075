Write time, sixth attempt
=========================

When the benches began to delay the sequencer's lines by 0.85 ns, the routed clock tree and register
with the host's time step, instead of 0.5 ns, the write row lost its margin. Without mismatch the
mismatch bench (extracted column, decoder as a schematic, run ``base0`` of
``signoff sim signoff/knit_rail.toml mismatch --corner ss,ss_hot --samples 0`` on commit 87205ec) gave
``write_ns`` 2.057 ns at ss, 1.08 V, -40 C and 1.727 ns at ss_hot, 1.08 V, 105 C. The fifth attempt's
worst seed lay 0.24 ns above its run without mismatch, so about 2.3 ns was to be expected over 30 seeds.

The write at ss splits as follows in that deck, from CLK at 50 % on the phase-3 edge:

======================================= ==========
Event                                   Time (ns)
======================================= ==========
host line (seq_wwl_en) at 50 %          1.089
WWL_EN at 50 %, after sg13g2_buf_4      1.201
write enable at 50 %, after two stages  1.290
write_n5 at 50 %                        1.348
WWLB5 at 50 %                           1.406
WWL5 at 50 %                            1.430
WWL5 at 98 %                            1.604
Q and QB of row 5 past VDD/2, write 1   2.057
======================================= ==========

Cause: only the 0.34 ns from the host line to WWL belongs to the output cell and the decoder. The
rest is the host's delay, which is fixed, and the cell's flip. The flip of a written 1 takes 0.63 ns
after WWL at 50 % without mismatch and about 0.87 ns at the worst seed, because Q settles at the
follower level of the access device (0.551 V in this deck, 11 mV above VDD/2) and QB then falls slowly
through inverter A's pull-down. The decoder can shorten the path to WWL and the time that WWL takes to
reach VDD, which sets how soon Q reaches its follower level. It cannot shorten the flip itself.

Fix, as far as the decoder goes:

- WWL_EN drives the two write feet and the 32 word-gate PMOS directly, and the inverter pair between
  them is removed. WWL_EN is held low through power-down by the sequencer's output cell, which is
  always on, so the feet and the word gates no longer float up with VGND. The WWL_EN pin now carries
  126.6 fF at tt (``make flow-pins``) instead of 14.7 fF.
- The bench harness drives WWL_EN with sg13g2_buf_8, which is the cell that the routed sequencer puts
  on the port. With sg13g2_buf_4 the direct drive was slower than the inverter pair.
- The write header is 80 um instead of 40 um (L 0.5 um). The supply of the word drivers dropped by
  100 mV while WWL rose, and the wider header brings WWL to 98 % about 0.1 ns after it crosses 50 %
  instead of 0.17 ns.
- The write foot is 20 um, and the WWLB row NMOS 6 um, its shared enable device 28 um and the hold
  pair 24 um each, so that WWLB keeps its lead over WWL at ff. With the direct drive alone the lead
  fell from 10 ps to 2 ps at ff, 1.32 V, 105 C with wcs passives.

The sizes were chosen on the ss deck above without mismatch, and on the same deck at ff, 1.32 V,
105 C with wcs passives, with the decoder replaced, in scratch runs outside the repository. Each
variant changes the decoder of commit 87205ec as follows:

A. none
B. direct drive, sg13g2_buf_4 on WWL_EN
C. direct drive, sg13g2_buf_8 on WWL_EN, as in every variant below
D. C with both headers at 80 um
E. C with both headers at 40 um and L 0.13 um
F. D with the write NAND at 4 um, the write foot at 24 um, the word driver at 16 um, the WWLB NMOS at
   4 um and its foot at 28 um
G. D with the write NAND at 3 um, the write foot at 24 um, the WWLB NMOS at 4.5 um, its foot at 28 um
   and the hold pair at 20 um
H. G with the word driver at 12 um and the WWLB NMOS at 5 um
I. C with the write header alone at 80 um, the write foot at 20 um, the WWLB NMOS at 6 um, its foot at
   28 um and the hold pair at 24 um (chosen)

======= ============= ============== ===================
Variant write_ns, ss  WWLB lead, ss  WWLB lead, ff wcs
        (ns)          (ps)           (ps)
======= ============= ============== ===================
A       2.057         24             10
B       2.098         19             not run
C       2.000         20             2
D       1.963         13             not run
E       1.950         12             not run
F       1.952         -5             not run
G       1.953         18             4
H       1.948         17             not run
I       1.952         38             14
======= ============= ============== ===================

The chosen decoder, committed with this note, gives the figures below on the extracted column with
the decoder as a schematic. The 30 seeds come from ``signoff sim signoff/knit_rail.toml mismatch
--corner ss``, the power-down current from ``signoff sim signoff/knit_rail.toml sleep_zeros --corner
ff``, and the other corners from ``signoff sim signoff/knit_rail.toml mismatch --corner tt,ff,sf,fs
--samples 0``. The runs at ss and ss_hot without mismatch are those of ``signoff sim
signoff/knit_column.toml column --corner ss,ss_hot``, whose deck is the mismatch bench.

====================================== ======================== ========================
Figure                                 Before (commit 87205ec)  After
====================================== ======================== ========================
write_ns, ss, without mismatch         2.057 ns                 1.952 ns
write_ns, ss_hot, without mismatch     1.727 ns                 1.633 ns
write_ns, ss, worst of 30 seeds        not run                  2.102 ns (seed 26)
WWLB lead, ss, least of 30 seeds       not run                  32.8 ps
WWLB lead at tt, ff, sf, fs            not run                  22.4, 14.1, 25.8, 32.6 ps
power-down current, every cell 0, ff   2.861 uA                 2.780 uA
====================================== ======================== ========================

At ss, five of the 30 seeds remain above 2.0 ns (seeds 2, 18, 19, 26 and 30, from 2.001 to
2.102 ns), so the write row is still missed. The decoder takes about 0.1 ns off the write, while the
worst seed lies 0.15 ns above the run without mismatch. The remaining time is in the cell's flip and
in the host's delay, which the decoder does not set. The power-down current fell, because the write
feet and word gates are now held off by WWL_EN instead of floating with VGND.
