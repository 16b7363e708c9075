CI over its time cap
====================

The whole ``.ci/run`` took 43 min 43 s on 8 cores in a fresh clone with an empty HOME on commit 97f8a43
(2,619 s in ``make test``), with 306 min of processor time, against an aim of 30 minutes and a cap of 40.
The run of commit 49ec592, whose slice has new pin loads, took 46 min 43 s with 323 min of processor time.
Earlier runs took 42 min 12 s (commit 96699ee) and 74 min (commit 0f09161); why the run of 0f09161 took
so much longer was not established.

Where the time goes, from the log and the file times of the run of 97f8a43 (``build/signoff/knit_rail``).
The macro's runs are timed from the start of its sign-off, which follows the first two rows:

=============================================== ======================= =====================
Part of ``.ci/run``                             Wall time               Runs at once
=============================================== ======================= =====================
packages, pytest, co-simulation builds, drawing about 2 min             one
the column's sign-off, with its two faults      about 2 min             several
checker at six corners (680 ns each)            28 to 32 min            six, from the start
typical march (673 ns)                          36 min                  one, from the start
slice mismatch, 30 seeds at ss and ss_hot       50 s each, to 35 min    on the eighth worker
active, energy, sleep_zeros, sleep_ones         7 to 8 min each         from about 32 min
model at six corners, flow, sequencer bench     2 min, 1.3 min, 1 s     from about 35 min
faults (model at six corners, sequencer bench)  3 min                   seven
=============================================== ======================= =====================

Cause: the run is bound by processor time, not by the order of the runs. 306 minutes of processor time
on 8 cores is 38 minutes even if no core were ever idle, and the seven long transistor runs alone take
about 215 of them. The cost is in the devices, not in the solver. A typical checker deck was copied from
``signoff sim signoff/knit_rail.toml checker --corner tt`` and run alone for its first 60 ns with
``rusage all``, in scratch runs outside the repository while five other ngspice runs shared the
machine. Device evaluation (matrix load) took 91% of the analysis time, and the kit's subcircuits give
every one of the about 4,000 transistors its own copy of the PSP model, so each run holds about 340 MB
that every Newton iteration walks through. The 60 ns hold in power-down ran at about 47 ns a minute,
and the accesses that follow it at about 18 ns a minute alone.

Three attempts at a shorter run, on that deck:

======================================= ========== ========== ===============
First 60 ns of the typical checker      Time       Newton     Transient
                                        points     iterations time (s)
======================================= ========== ========== ===============
as signed off (step at most 100 ps)     914        2,363      77.7
trapezoidal integration                 914        2,301      74.7
step at most 300 ps                     625        1,782      63.2
step at most 1 ns                       574        1,692      62.5
======================================= ========== ========== ===============

A longer step saves about a fifth of the transient time, but the co-simulation cannot take one. d_cosim
advances Icarus to each analog time point before ngspice accepts it, and the host's 100 ps step bounds
the time that a rejected step may take back (failure note "Co-simulation step taken back"). A longer
analog step would allow longer reversals, which void the run, and a coarser host step would move the
sequencer's lines by as much. Trapezoidal integration saved 3%. Runs with looser tolerances were started
but stopped before they finished, so they were not measured.

A fourth was weighed from the table above and not made: starting the column's sign-off beside the
macro's, or the long benches before the mismatch seeds, fills the idle cores at the start and the end,
about 5 minutes in all, but the processor time alone is 38 minutes, so the run would still be near the
cap and far over the aim. No bench can be shortened without dropping a pattern, a power-down hold or
the retention reads that the rows judge.

Status: not fixed. The time stays listed in the open items, and the README gives the run times.
