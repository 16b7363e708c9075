Footer leakage of one wide finger
=================================

The first footer was one 64 um finger. In the decoder's sleep deck at ff, 1.32 V, 105 C (schematic) it
carried 593 nA with VGND at 0.64 V, against a 0.5 uA budget. The kit's model gives a single wide finger
a lower threshold than narrow fingers, so a 64 um finger leaks 9.2 nA/um at 0.64 V where 2 um fingers
leak 2.6 nA/um.

The footer is now written as 32 fingers of 2 um (ng=32), as it will be drawn. Its off current at ff,
1.32 V, 105 C is 160 nA at 0.6 V and 271 nA with VGND at VDD, and it holds 31 mV at 2 mA at ss, 1.08 V,
105 C. The same model effect runs the other way for PMOS (narrow fingers leak more), so every wide device
in the decoder is also written with fingers of at most 2 um.
