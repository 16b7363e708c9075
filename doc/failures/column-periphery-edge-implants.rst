Column periphery wells and implants at the edges
================================================

The kit's PMOS cells draw NWell 0.31 um and pSD 0.18 um past their Activ, and several PMOS of the
periphery sit closer than that to the column edges. Drawn alone, the periphery showed an NWell notch
(NW.b) just outside the left edge, where the wells of the write driver PMOS and of the SR latch PMOS
reached past the edge with 0.13 um between them. With three columns abutted, the pSD of the last
delay PMOS and that of the next column's write driver PMOS stood 0.28 um apart, under the 0.31 um of
pSD.b.

The NWell bands and the pSD band of the output latch row now reach 0.16 um past both edges, as far as
the kit's cells do, so that neither edge leaves a notch and both overlap alike when columns abut by
translation. The delay row carries its pSD over the right edge onto the neighbour's write driver, with a
matching piece at the left edge. The kit's KLayout deck, run by signoff on the periphery alone and on
three abutted copies of it, then reports no violation.
