Cell probes on the extracted column
===================================

The first run of the column bench on the extracted column (``signoff sim signoff/knit_column.toml column
--corner ss_hot``) gave no figure. ngspice ignored ``.ic v(xdut.xcol0.xcell5.q)`` as a node that does not
exist, and the saves of the same nodes would have left the measurement without its vectors. The extracted
netlist is flat, so the cell's node q becomes xcell5_q inside the column, and signoff passes probes and
initial conditions through as written. The mismatch deck, the initial-condition generator and the slice
measurement now name cell nodes xcell5_q and xcell5_qb. The same run then gave a split of 160 mV
(stored 1) and 200 mV (stored 0) at ss, 105 C on the extracted column.
