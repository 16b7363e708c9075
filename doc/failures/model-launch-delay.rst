Model launch at the slow corner's delay
=======================================

The co-simulation host delayed every sequencer line by one constant, 0.85 ns: the routed clock tree and
register at the slow Liberty corner (0.679 ns), rounded up, with 0.1 ns for the host's time step. The
model's fit took ``launch_ns`` from the same constant, and the model bench compared the model with a
reference read that carried it too, so model_access held at every corner (2.67 % at ff) while the routed
sequencer delivers its lines much sooner at the fast and typical corners.

The row model_access_routed shows it. Its reference read is the model bench's, with the host launching
the lines from a copy of the routed path in kit cells (``benches/launch.inc``: clkbuf_0_CLK and
clkbuf_3_4__f_CLK, both sg13g2_buf_8, then the SAE register, sg13g2_dfrbpq_2, each net loaded with the
routed capacitance) one 100 ps host step after the copy's output. ``signoff sim signoff/knit_rail.toml
model --corner ff`` and ``--corner tt`` on the commit that added the row:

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
