Sequencer clock-to-output over its 0.4 ns budget
================================================

The first routed sequencer missed setup at both Liberty corners. Every failing endpoint was a
macro-side output, whose output delay holds it within 0.4 ns of the CLK port edge, because the
transistor benches delay the sequencer's outputs by that estimate. With the flow's default clock
buffers the worst output (WL_HOLD) arrived 1.098 ns after the edge at the slow corner (1.08 V, 125 C,
5 % derate, extracted routing), a setup slack of -0.698 ns, and the fast corner missed by 0.091 ns
(the first run of ``flow/run.py``, with the flow files of commit 0207df8 but without CTS_BUF_LIST).
Every other endpoint met setup with at least 0.3 ns to spare.

Cause: the path from the port through the clock tree, the register and the output buffer is longer
than the budget at the slow corner. At that corner the two levels of sg13g2_buf_4 in the tree took
0.44 ns, the register's clock-to-Q 0.32 to 0.35 ns, the sg13g2_buf_16 that drives the 483 fF of
WL_HOLD 0.25 ns, and the registers of WL_HOLD and SLEEP reset to 1, so an inverter follows them.
The tree needs two levels, because the kit's Liberty allows a fanout of 8 and the sequencer has 56
registers. Even with an ideal clock the register and the output buffer alone take 0.52 ns (SAE) to
0.64 ns (WL_HOLD) with the derate, so no clock tree or placement brings the slow corner within 0.4 ns.

Fix: the tree is built from sg13g2_buf_8 and sg13g2_buf_16 (CTS_BUF_LIST), which cut its latency to
0.35 ns. The worst output then arrives at 0.989 ns at slow, 0.648 ns at typical and 0.447 ns at fast
(``make flow`` in a fresh clone of commit 0207df8 with an empty HOME), a setup slack of -0.589 ns at
slow and -0.047 ns at fast, while hold is met at both corners and the route is clean.

The 0.4 ns budget had no source in the specification: it was the co-simulation host's estimate. The
benches then took the routed figure instead. The host delayed the lines by 0.85 ns, the routed clock tree
and register (0.69 ns at slow) rounded up with 0.1 ns for its time step, and the harness simulated the
output cells after it (since replaced by a copy of the routed path at each corner; failure note "Model
launch at the slow corner's delay"). The constraints bound every access line at 0.9 ns from the CLK port to match,
and give SLEEP and WL_HOLD two periods, because they change only on power-down entry and during
wake-up. The flow then meets setup with 0.033 ns at slow and 0.510 ns at fast, and hold with 0.213 ns
and 0.070 ns (routed, extracted parasitics; CI run of commit 0f09161). With the longer delay the write
row is missed at ss (failure note "Write time, sixth attempt").
