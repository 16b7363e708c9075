Column SENSE timing at ss
=========================

In the column testbench with realistic loads (SAE from a kit buf_8 into 140 fF for 16 columns, RWL
from a word driver into 105 fF), SENSE reaches 50% 3.409 ns after the clock edge for a stored 0 at
ss, 1.08 V, 105 C and 3.432 ns at ss, 1.08 V, -40 C, against the 3.4 ns target. A stored 1 takes
3.348 ns and 3.359 ns.

The cause is SAE itself, which reaches 50% at the column 3.07 ns after the clock edge, so the
StrongARM and the SR latch have 0.33 ns where the plan gave them 0.6 ns. A falling SENSE also passes
both NAND gates of the SR latch. This is not fixed. The 5.0 ns read-access row keeps 1.5 ns of margin.

The figures come from the schematic of the column in a column testbench that was run during sizing and is
not in the repository. Its loads for the other 15 columns were capacitor estimates. The macro figures in
the README come from the committed benches.
