Checker read with no edge to time
=================================

The measurement tests of ``measure/checker.py`` built a synthetic checker run in the planned order:
retention reads of rows 0 to 15, writes, then pattern reads of rows 0 to 15. The first pattern read
found SENSE already at its value, because the last retention read (row 15, inverse data) holds the same
word as row 0's checkerboard, and the test reported a read access of a whole access window.

The host now reads the pattern from row 15 first and then rows 0 to 14, so every read changes every bit,
and after the second power-down it reads row 15 and then row 14. The tests build the same order.
