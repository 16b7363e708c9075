Cell names in schematic runs
============================

Run on the schematic for the README's comparison (``signoff sim signoff/knit_column.toml column
--schematic``, commit 60627f3), the column bench gave no figure: signoff reported "IC on non-existent
node - xdut.xcol0.xcell5_q, ignored" and took the run as failed.

Cause: since the column was drawn, the benches' initial conditions and cell probes name cell nodes as
the extracted column flattens them (xcell5_q; see the note on cell probes on the extracted column). The
schematic nests them (xcell5.q), so ngspice ignores the initial conditions there, and signoff voids a run
on that warning. Naming each node both ways was tried on the same bench at ss on both views: each view
then ignored the other's names, and signoff voided both runs, so that change was reverted.

Fix: none in the product. Sign-off judges the extracted column, whose names the benches use. The
schematic runs of the README were made on a copy of the tree in which the cell names were rewritten to
the nested form, and the README says so beside their figures.
