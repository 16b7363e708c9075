Power-down current in the worst data state
==========================================

The checker averages power-down current over its first hold, under reset, with the checkerboard in the
cells and WDATA at 0. The sequencer used to keep WDATA through power-down, so after a write of FFFF every
WBL stayed at VDD, and each cell that holds 0 leaks from WBL through its access device into Q.

Cause: the level that WBL rests at in power-down was left to the last write.

Fix: the sequencer clears WDATA on every power-down entry, so the write drivers park every WBL low, and two
benches (``sleep_zeros``, ``sleep_ones``) hold the whole macro in power-down with every cell at 0 and at 1,
with WBL as the sequencer leaves it. They are judged by the project rows ``power_down_zeros`` and
``power_down_ones`` at ff.

Parking WBL high instead was tried once, on the schematic at ff, 1.32 V, 105 C, in a scratch run of the
``sleep_zeros`` bench with the sequencer's clearing of WDATA taken out: the all-0 macro drew 3.243 uA,
against 2.46 uA with WBL parked low, so low is the level that leaks least. With every cell at 0, VGND
settles near 0.49 V and the read stacks of the 256 cells hold their data devices on, which is why the
all-0 state stays the worst of the three. Its figure on the extracted column is in the README.
