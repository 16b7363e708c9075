Model fit's shortest block read at ss
=====================================

The first model bench read each value in its block run with discharge phases of 2.5, 1.2 and 0.6 ns, so
that the latch delay could be fitted over a wide range of splits. At tt the 0.6 ns reads gave 30.5 mV
(stored 1) and 43.8 mV (stored 0) on the extracted column, and the latch resolved both. At ss, 1.08 V,
-40 C the bench stopped with "the block read of 1 with a 0.6 ns phase did not change SENSE"
(`signoff sim signoff/knit_rail.toml model --corner ss` on the extracted column), and no figure was
printed.

Cause: at ss the word line reaches the cells about 0.6 ns after RWL_EN, against 0.41 ns at tt, so a
0.6 ns phase left almost no discharge before SAE, and the latch decided on its own offset. The fit
treated every unresolved read as a failed run.

Fix: the phases are now 2.5, 1.6 and 1.0 ns, and a shorter read that does not resolve only drops out of
the latch fit with a note. The nominal 2.5 ns reads must still resolve, or the bench fails. The same run
at ss then gave an access error of 2.256%.
