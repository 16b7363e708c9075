Column seam NWell notch
=======================

The array and the periphery each passed the kit's KLayout deck alone, but the first joined column failed
NW.b (0.62 um) at x 0.85, y -0.28. Row 0's NWell ends at y = -0.205, and the periphery's top NWell begins
at y = -0.35, so the two wells on VDD stood 0.145 um apart. The array now draws a piece of NWell from
y = -0.36 to 0 under row 0's PMOS strip, which merges both wells. The joined column then passed DRC and
LVS (`signoff run signoff/knit_column.toml --only drc,lvs`, run ``join``).
