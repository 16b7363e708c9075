Model launch at the slow corner's delay
=======================================

The co-simulation host delayed every sequencer line by one constant, 0.85 ns: the routed clock tree and
register at the slow Liberty corner (0.679 ns), rounded up, with 0.1 ns for the host's time step. The
model's fit took ``launch_ns`` from the same constant, and the model bench compared the model with a
reference read that carried it too, so model_access held at every corner (2.67 % at ff) while the routed
sequencer delivers its lines much sooner at the fast and typical corners.

The row model_access_routed showed it. Its reference read was the model bench's, with the host launching
the lines from a copy of the routed path in kit cells (``benches/launch.inc``: clkbuf_0_CLK and
clkbuf_3_4__f_CLK, both sg13g2_buf_8, then the SAE register, sg13g2_dfrbpq_2, each net loaded with the
routed capacitance) one 100 ps host step after the copy's output. ``signoff sim signoff/knit_rail.toml
model --corner ff`` and ``--corner tt`` on commit 8e8e92d, which added the row:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model access, stored 1 / 0 (ns)
     - Reference with 0.85 ns (ns)
     - Reference from the copy (ns)
     - model_access (%)
     - model_access_routed (%)
   * - ff
     - 3.681 / 3.704
     - 3.782 / 3.804
     - 3.194 / 3.216
     - 2.67
     - 15.24 (missed)
   * - tt
     - 3.768 / 3.802
     - 3.823 / 3.925
     - 3.469 / 3.504
     - 3.13
     - 8.60

Cause: the host's launch was one constant taken from the slow Liberty corner, and the model's ``launch_ns``
and its reference read both took it, so no bench compared the model with a read timed as the routed
sequencer would time it at the corner.

Fix: the host no longer has a fixed delay. It launches the lines one 100 ps step (``LAUNCH_GUARD``) after
the copy's output changes, because it can see that change up to one step early. The copy takes the clock
through a gate and 50 ohm of its own and has its own supply, so it adds nothing to the CLK pin's power or
to VDDL. The model's block run carries the same copy, and ``launch_ns`` is the measured clock edge to the
host's launch at each corner. One reference read now serves both model rows.

The copy sits below the flow's own timing of the same path at the Liberty corners. A deck of
``benches/launch.inc`` alone at the Liberty corners' supply and temperature, run once in a scratch folder
and not kept, gave 0.605 ns at slow (1.08 V, 125 C), 0.384 ns at typical and 0.253 ns at fast for the
slower of its two edges, where the routed flow gives 0.679, 0.449 and 0.309 ns with its 5 % derate. The
launch is taken from the kit's transistor cells at the corner, with the host's step on top. A guard of
200 ps would also clear the flow's figures, but at ff it let the old model pass (11.77 % in a trial of
the model bench at ff, not kept), so the guard was kept at one step.

Rerun: in the sign-off run of commit 1066249 (``make signoff``, extracted column, decoder and footer as
schematics) the model's error is 1.70 to 2.91 % at the six corners, 2.17 % at ff, with ``launch_ns`` from
0.340 ns (ff) to 0.678 ns (ss_hot); the model README's results give every corner. The copy doubled the
long runs' processor time (failure note "CI over its time cap").
