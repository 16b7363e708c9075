Model bench writing with precharge on
=====================================

The first CI run after the write driver's pull-down was footed by PRE_N (commit 96699ee) ended SIGNOFF
FAIL. The model bench stopped at every corner with "v(xdut.xcol0.xcell4_q) did not cross 0.6 V between
22.500 and 25.000 ns", so model_access had no value, and the planted fault address_length could catch
nothing.

Cause: the bench's block deck plays the sequencer's lines as PWL sources, and its writes still held
PRE_N low, as the sequencer did before. With the pull-down off, the write of 0 into row 4 left WBL
floating and the cell unwritten.

Fix: the block deck raises PRE_N from each write's phase-1 edge to the edge that ends phase 3, as the
sequencer now does. ``signoff sim signoff/knit_rail.toml model --corner tt,ss,ss_hot,ff,sf,fs`` then
meets model_access at every corner (2.5 to 6.1 %).
