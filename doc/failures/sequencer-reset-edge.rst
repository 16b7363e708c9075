Sequencer unknown under a reset without an edge
===============================================

In the sequencer's Icarus testbench, every output was unknown 0.3 ns into the run although RST_N was low
from time 0, and the outputs took their reset values only at the first rising CLK edge. The reset is
asynchronous, so the flip-flops respond to the falling edge of RST_N, and a signal that is 0 from its
declaration has none. The checker starts in reset with CLK stopped, so the sequencer would have stayed
unknown through the whole first power-down hold and driven the bridges to their undefined level.

The host drives RST_N from unknown to 0 with a zero delay at time 0, after every process waits on its
edges, so the sequencer resets before CLK runs. The RTL is unchanged, because a level held low is a valid
reset for the silicon.

The sequencer testbench that showed this was run in Icarus during development and is not in the
repository. ``tests/test_sequencer.py`` checks that no output is unknown once the sequencer has left reset and
woken. The reset test (``benches/sequencer_reset.sv``, row ``sequencer_reset``) asserts RST_N from X with
CLK stopped and checks every output bit for X or Z straight after the reset edge.
