Slice pin loads behind the column
=================================

Reading the slice's generator (``benches/gen_slice.py``) beside the extracted column's pin capacitances
showed that the slice loaded PRE_N with 3.0 fF of devices for each of the other 15 columns. Since the
seventh write attempt footed the write driver's pull-down with PRE_N, one extracted column puts 5.97 fF
on PRE_N at tt (``signoff sim signoff/knit_column.toml pins --corner tt`` on commit 111d5ed), of which
2.65 fF is its drawn wire, which the slice adds on its own. The devices' share is 3.32 fF, so the slice's
PRE_N was light by about 5 fF. Its SAE load, 8.5 fF a column, was heavier than the devices' share of
7.06 fF (11.96 fF less 4.9 fF of wire), which makes SAE late and the slice's splits a little large.

Cause: the loads were set before the seventh attempt and were not remeasured with it.

Fix: the generator now takes both loads from the extracted pin figures less the drawn wire (commit
11cf8f7). The mismatch bench at ss on that commit (``signoff sim signoff/knit_rail.toml mismatch --corner
ss``, extracted column) gave the same worst write, 1.895 ns (seed 2), and least splits of 213.3 mV and 279.1 mV against
214.6 mV and 280.1 mV before. The sign-off run of CI on 11cf8f7 has the slice's figures at both slow
corners.
