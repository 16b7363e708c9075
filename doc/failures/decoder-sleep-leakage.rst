Decoder leakage in power-down
=============================

The decoder's sleep deck at ff, 1.32 V, 105 C (schematic, footer off, WL_HOLD high, enables low) first
drew 748 nA from VDD with VGND at 0.64 V, and about 150 nA of it bypassed the footer. The footered nodes
that are low while awake float up with VGND, so in the always-on WWLB gate only the hold NMOS was off,
at nearly full drain voltage. A stacked pair of hold devices removed about 55 nA.

Once the footer was written as 2 um fingers (see the footer note), VGND settled at 1.14 V and about 290 nA
bypassed the footer, most of it through the two word line headers (40 um, L 0.13 um, 2 um fingers). The
headers now use L 0.5 um. The same deck gives 372 nA from VDD, of which 248 nA flows through the footer
and about 124 nA through the always-on stages and the substrate junctions of the footered nodes.
