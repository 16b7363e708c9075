Array tie implant and PMOS supply contact
=========================================

The first drawn array failed the kit's KLayout deck on two rules in every row. The pSD of the substrate
tie at the shared top edge came within 0.275 um of the RWL gate of the RBL word device (pSD.j, 0.30 um),
because the implant had been made wide and short to reach its least area of 0.25 um2. The Metal1 over the
VDD contact of the PMOS strip covered the contact by less than 0.05 um on three sides, where the rule
allows two opposite sides only (M1.c1).

The tie's implant is now a column 0.575 um wide and 0.88 um tall between the access gate and the read
stack, which keeps 0.30 um from both gates and still reaches the area, and the tie itself is narrowed to
0.395 um to stay 0.03 um inside it. The VDD landing is 0.26 um tall, so the contact has its endcap above
and below. The array then passed DRC and LVS on its own (`signoff run` of a scratch configuration, array
only, with `--only drc,lvs`).
