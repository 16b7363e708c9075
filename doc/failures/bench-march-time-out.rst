March time-out on the extracted column
======================================

The first whole ``.ci/run`` with the column drawn, in a fresh clone with an empty HOME on 8 cores
(commit b219b4e), ended SIGNOFF FAIL after 4,408 s. Every row was met except the typical march, which
signoff stopped at its 60-minute time-out after the host had logged the march's last read at 672.5 ns
of 673 ns, before ngspice wrote its waveforms, so the row was not measured. The six checker runs took
51 to 57 minutes in the same run.

Cause: every bench now simulates the extracted column, whose netlist adds the drawn wiring's
capacitance to each of the 16 columns, and the eight runs that signoff starts at once on 8 cores share
the machine. The march and the checker ran at about 12 ns of simulated time a minute, against 16 to 22
on the schematic in the CI run recorded in the README before the column was drawn (the checker's
648 ns in 30 to 40 minutes), and the time-outs had been set from schematic runs.

Fix: the time-outs in the sign-off configuration follow the run times measured in that run, with
margin: 90 minutes for the march and the checker, 10 for a slice, 30 for the active and energy
benches and 25 for each sleep bench. CI then took 4,270 s (71 minutes) on commit 33a2c6b and ended
SIGNOFF OPEN, over its aim of 30 minutes and cap of 40; the march and the six checker runs on the
extracted column take that time.
