CI over its time cap
====================

The whole ``.ci/run`` must stay under 40 minutes on 8 cores and aims at 30. Each run below was a fresh
clone with an empty HOME, alone on the machine, and every one ended SIGNOFF PASS for the column and for
the macro:

========= ============= ============== ==================================================================
Commit    Wall time     Processor time Change
========= ============= ============== ==================================================================
97f8a43   43 min 43 s   306 min        the first run timed in this note
49ec592   46 min 43 s   323 min        the slice's new pin loads
6b6827c   43 min 31 s   300 min        none to the runs
424e321   39 min 45 s   276 min        none to the runs
6bbb701   40 min 43 s   301 min        column beside the macro, model bench's two runs side by side
4298366   42 min 40 s   315 min        huge pages for the simulators' heaps
be689dc   43 min 40 s   321 min        none to the runs
dc9ab0c   84 min 4 s    about 600 min  the sequencer's launch copy in the harness (column's faults timed out)
========= ============= ============== ==================================================================

The same runs took from 276 to 323 minutes of processor time from one CI run to the next (commits
6b6827c and 424e321 changed nothing that runs), so the machine's speed moves the wall time by about
four minutes either way. The typical checker, whose deck none of the last four commits changed, took
1,698 s in the run of 424e321, 1,892 s in that of 6bbb701, 1,917 s in that of 4298366 and 1,992 s in
that of be689dc. The landing check of 424e321 reported 2,297 s (38 min 17 s) for its whole run. Earlier
runs took 42 min 12 s (commit 96699ee) and 74 minutes (commit 0f09161), the second for reasons not
established.

Where the time goes
-------------------

The run is bound by processor time, not by the order of the runs: 300 minutes of it is 38 minutes on 8
cores even with no core idle. File times in ``build/signoff/knit_rail/spec`` of the run of 6bbb701,
counted from the start of the macro's sign-off:

=============================================== ===================== =====================
Part of ``.ci/run``                             Wall time             Runs at once
=============================================== ===================== =====================
packages, pytest, co-simulation builds, drawing under 1 min           one
checker at six corners (680 ns each)            30 to 32 min          six, from the start
typical march (673 ns)                          35 min                one, from the start
slice mismatch, 30 seeds at ss and ss_hot       42 to 70 s, to 33 min on the eighth worker
active, energy, sleep_zeros, sleep_ones         2.5 to 6 min each     from about 33 min
model at six corners, flow, sequencer bench     1.2 min, 1.2 min, 1 s from about 33 min
faults (model at six corners, sequencer bench)  1.6 min               four corners, then two
column's sign-off, with its two faults          23 min, at nice 10    beside the macro's
=============================================== ===================== =====================

The seven long runs on the extracted column take nearly three quarters of the processor time. The cost is in
the devices, not in the solver. The typical checker deck, run alone for its first 60 ns with ``rusage
all`` in a scratch folder, spent 91% of its analysis time in device evaluation, and ``perf`` put half of
the transient's time in the PSP model's own evaluation and a fifth more in its Jacobian and the maths
library. The kit's subcircuits give each of the about 4,000 transistors its own copy of the PSP
model, about 340 MB a run. Eight copies of that deck run at once took as long as one alone, so the runs
do not wait on memory bandwidth. The operating point takes about 40 s of each macro run, because ngspice
clears the row of each of the 544 initial conditions against every node at each of its iterations.

Attempts
--------

1. A longer analog step. With the step at most 300 ps, the first 60 ns of the typical checker took
   63.2 s of transient time against 77.7 s, and 1 ns saved little more (62.5 s). The co-simulation cannot
   take it: d_cosim advances Icarus to each analog time point before ngspice accepts it, and the host's
   100 ps step bounds the time that a rejected step may take back (failure note "Co-simulation step taken
   back"). A coarser host step would move the sequencer's lines by as much. Not made.
2. Trapezoidal integration saved 3% on the same 60 ns. Not made.
3. Looser tolerances. The runs were started but stopped before they finished, so they were not measured.
   They would move every figure, and none was made.
4. The column's sign-off beside the macro's (commit 6bbb701). ``make signoff`` now starts every other
   configuration in the background at nice 10 and prints its log when the macro's run ends, so the
   column's two minutes or so leave the critical path.
5. The model bench's reference read beside its block runs (commit 6bbb701). The two ngspice runs share
   no result, so the bench starts the reference first and waits for it after the fit. One corner takes
   47 s in place of 88 s, and the faults, which rerun the model at all six corners on four workers, took
   98 s in place of 178 s. The figures are the same.
6. Huge pages for the simulators' heaps (commit 4298366). The Makefile sets
   ``GLIBC_TUNABLES=glibc.malloc.hugetlb=1``, so glibc backs the model copies with transparent huge pages.
   The first 40 ns of the typical checker, run alone, took 12% and 15% less analysis time in two trials
   and wrote the same raw data byte for byte. With eight such runs at once it took 7% less in one trial
   and no less in a second, 90 minutes later, while the machine ran slower.

Weighed and not made: setting the cells' states as ``.nodeset`` in place of ``.ic`` would save most of
the 40 s operating point, but it changes the state that each run starts from and so its figures. No
bench can be shortened without dropping a pattern, a power-down hold or the retention reads that the
rows judge.

Attempts 4 and 5 took the column's sign-off and about 80 s of the faults off the critical path, and
attempt 6 shortened the lone scratch runs, but the CI runs of 6bbb701, 4298366 and be689dc came while the
machine ran slower (the typical checker above), so they took 40 min 43 s to 43 min 40 s and the gain
can't be told apart from the machine's drift. No further speed-up that keeps the figures bit for bit was found. What is
left is the devices' evaluation, which only fewer devices, fewer time points or looser tolerances would
cut, and each of those changes the circuit or the figures that it is judged on.

The run of dc9ab0c doubled the time. Commit 1066249 put a kit-cell copy of the routed sequencer's clock
tree and SAE register into the harness, whose register toggles on every clock edge and from which the host
launches the lines. The checkers took 55 to 61 min, the march 70 min and each mismatch seed about 2 min,
against 30 to 32 min, 35 min and 42 to 70 s before. A scratch trial of the first 60 ns of the typical
checker, most of it in power-down with the clock stopped, showed only 125 s against 111 s without the
copy, so the cost lies in the active phases; where in the solver it goes was not analysed. The column's
planted footer fault ran past the column bench's 20 min time-out at low priority beside the macro, and
that run ended SIGNOFF FAIL for the column. The column bench's time-out is now 45 min and the march's and
checkers' 110 min; no whole run has been timed with them.

Status: not fixed. A run takes about 300 minutes of processor time. The runs above took 39 min 45 s to
46 min 43 s, over the aim of 30 in every run and over the cap of 40 in all but one, and the landing check
of 424e321 took 38 min 17 s. The time stays listed
in the open items, and the README gives the run times.
