Column read stack length
========================

With least-length read stacks, and with word devices up to L 1 um, both bitlines reached VSS before
SAE at every corner of the column testbench, so the split at INP and INN saturated near 500 mV and the
swing at ss -40 C and ff was not bounded. A 0.15/1 um stack still carries about 8 uA at ss, 1.08 V,
105 C, four times the 2 uA that removes 4 fC in the discharge window.

The word device of each stack was lengthened to L 4 um, while the data device stays at least size to
keep its gate load off Q and QB. The split at SAE is then 215 mV for a stored 1 and 295 mV for a
stored 0 at ss, 1.08 V, 105 C, and both bitlines stay above 0.2 V at SAE at every corner.

The figures come from the schematic of the column in a column testbench that was run during sizing and is
not in the repository. Its loads for the other 15 columns were capacitor estimates. The macro figures in
the README come from the committed benches.
