Flow script counting the macro-side outputs
===========================================

The first run of the flow script routed the sequencer and timed all three corners, then stopped with
"slow: 26 of 27 macro-side outputs timed" and a non-zero exit. The script refuses a corner at which
fewer outputs are timed than it expects, so that an output left unconstrained cannot hide from the
clock-to-output figure.

Cause: the expected count was wrong. ROW[3:0], RWL_EN, WWL_EN, PRE_N, SAE, WDATA[15:0], SLEEP and
WL_HOLD make 26 outputs, and all 26 were timed.

Fix: the script expects 26 (commit 0207df8), and its test fails a corner that times 25.
