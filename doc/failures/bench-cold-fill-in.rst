Macro runs four times slower at -40 C
=====================================

The first macro runs at -40 C (tt process, checker deck, schematic) advanced at about 7 s of CPU for each
simulated ns, against 2.5 s at 27 C, which would have put every cold corner past an hour. ngspice's
statistics over the first 60 ns of the march deck showed the same iterations and time points at both
temperatures, but 151,600 fill-in entries in the matrix at -40 C against 24,700 at 27 C, and 686 s of
factor time against 29 s. The default Sparse 1.3 solver picks its pivots by value, and the tiny
conductances of cold PSP devices drive it to a far denser factorisation.

The decks now run with KLU (`klu` in the sign-off options), whose ordering does not depend on the values.
The same 60 ns then took 137 s at both temperatures, with 17,100 fill-in entries.

The checker's operating point at sf, 1.08 V, -40 C then failed in every stepping method, with NaN on the
bench's SENSE loads. In power-down VGND floats, and at -40 C the leakage that sets its level is far
below the 1e-12 S that ngspice's default gmin puts across every junction. With `gmin=1e-15` in the
sign-off options the operating point converged by dynamic gmin stepping and put VGND at 0.89 V.
