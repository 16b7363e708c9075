Sequencer outputs low at the start of a co-simulation
=====================================================

In a co-simulated checker run with a stand-in for the macro (tt, 1.2 V, kit cells from the schematic),
SLEEP and WL_HOLD stayed at 0 V through the first power-down hold, although the sequencer sat in reset
with both outputs high. The footer would have been on and the word-line hold off while the checker
averages the power-down current. d_cosim starts every output at logic 0 and passes a host output to
ngspice only when it changes. The host's delayed copy of the sequencer outputs took its power-down levels
from a declaration, which makes no change, and the reset values equal those levels.

The host now sets the power-down levels with an assignment at time 0, which d_cosim sees as a change. In
the rerun of the same deck, SLEEP and WL_HOLD reach VDDL by 0.1 ns and stay there through the hold.

The same start-up rule also holds through the operating point, so the checker's operating point was solved
with SLEEP low and the footer on, and VGND started at VSS instead of its settled power-down level. SLEEP and
WL_HOLD now leave the host inverted, and the harness turns them back with kit inverters, so a host output
that d_cosim still holds low puts the macro in power-down from the operating point on.
