CI over its time cap
====================

The whole ``.ci/run`` takes about 74 minutes on 8 cores (4,418 s in ``make test`` on commit 0f09161),
against an aim of 30 minutes and a cap of 40. The time goes to the macro's seven long transistor runs on
the extracted column, the typical march (673 ns) and the checker at six corners (680 ns each), which
signoff starts together and which each take about an hour.

Cause: the cost is in the devices, not in the solver. A typical checker deck was copied from
``signoff sim signoff/knit_rail.toml checker --corner tt`` and run alone for its first 60 ns with
``rusage all``, in scratch runs outside the repository while five other ngspice runs shared the
machine. Device evaluation (matrix load) took 91% of the analysis time, and the kit's subcircuits give
every one of the about 4,000 transistors its own copy of the PSP model, so each run holds about 340 MB
that every Newton iteration walks through. The 60 ns hold in power-down ran at about 47 ns a minute,
but the accesses that follow it ran at about 18 ns a minute alone and about 13 ns a minute with seven
others on the machine, about 33 s of CPU for each 10 ns access.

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
sequencer's lines by as much. Trapezoidal integration saved 3%. Runs with
looser tolerances were started but stopped before they finished, so they were not measured. No bench can be shortened without dropping a pattern, a
power-down hold or the retention reads that the rows judge.

Status: not fixed. The time stays listed in the open items, and the README gives the run times.
