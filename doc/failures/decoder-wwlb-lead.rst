WWLB lead over WWL
==================

Narrowing the WWLB hold devices to 10 um, to save leakage, left WWLB falling only 4.5 ps before WWL
rose at ss, 1.08 V, 105 C and 7.8 ps at ff, 1.32 V, 105 C in the decoder's access deck (schematic). The
feedback cut must open no later than the write access device, and the margin was within the spread of
the corners.

The WWLB gate's row NMOS is now 3 um with a 20 um shared enable device, the hold pair is 14 um, and the
write gate's row NMOS is narrowed to 2 um so that WWL rises a little later. WWLB now leads WWL by 33 ps
at ss, 105 C and 14 ps at ff, 105 C, the least of the corners.
