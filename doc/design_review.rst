Design review
=============

The plan was read, before any circuit existed, against the requirements alone. Each finding below is a
concrete failing case worked through the plan, with its severity, the change that answers it, and the run
that covers it now. A second reading of the plan later gave findings 13 to 16. Every covering run named here
was run on the schematic at the corners that its row names, and the README gives its figures. Where a
covering part is not built yet, the row says so and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A written 1 reaches Q only as a source follower, so at ss and sf, 1.08 V, -40 C it stops near inverter A's
       threshold and the flip takes several nanoseconds.
     - high
     - Access NMOS with a longer channel (reverse short-channel effect), minimum PMOS in inverter A, inverter A
       skewed low, sizes taken from a write-margin run over 30 seeds.
     - ``make write-margin`` (recorded in the write-margin record), the mismatch bench's ``write_ns`` at ss at both
       temperatures, the checker at sf.
   * - 2
     - At ss and 105 C the read stack loses about half its current, and the coupling divider leaves the latch with
       less than 100 mV.
     - high
     - Read stacks sized at ss, 105 C for 150 mV at INP and INN after the divider.
     - Checker ``split_one_mv`` and ``split_zero_mv`` at ss, -40 C and 105 C, mismatch bench split.
   * - 3
     - SENSE latched on the footered ground floats in power-down and draws current from the host's supply, which
       the power-down row never sees.
     - high
     - SR latches on VDD and VSS, set from StrongARM outputs that rest at VDD.
     - Checker ``pd_current_ua`` with ``pd_vddl_current_ua`` printed beside it.
   * - 4
     - With a free-running phase counter the first read after wake-up can start a whole access late, 30.9 ns
       against 30 ns.
     - high
     - The sequencer idles and starts phase 1 at the edge that samples REQ; READY after W6, first read at W7.
     - Checker ``wake_ns``, and ``tests/test_sequencer.py`` (wake edge to first read 17.5 ns in Icarus).
   * - 5
     - DOUT registered at the phase-3 edge, exactly at the 5 ns access limit.
     - medium
     - DOUT captured on the phase-4 edge, 7.5 ns after the read edge.
     - Checker ``bit_errors`` at every corner.
   * - 6
     - After wake-up SENSE may already hold the value of the first read, so no edge exists to time, and a dead read
       path passes.
     - medium
     - Every read alternates even and odd rows, the last read before power-down holds the inverse of the first
       read after it, and a bit that never changes fails the figure.
     - Measurement tests (a bit that never changes), checker ``wake_ns`` and ``read_access_ns``.
   * - 7
     - ROW and RWL_EN change on one edge, so the previous row puts a runt on its RWL and costs split.
     - medium
     - Enables reach the word drivers through a replica of the predecode and row-select path.
     - Checker ``unselected_rwl_max_mv`` printed, split rows.
   * - 8
     - Precharge release kicks INP and INN unequally and eats the offset allowance.
     - medium
     - Matched transmission gates on both lines, pre-sense reset released after both are off.
     - Mismatch bench ``idle_split_mv``, a read with no row selected.
   * - 9
     - The macro's CPU time per simulated nanosecond makes CI overrun.
     - medium
     - CPU time measured on the first macro netlist, benches kept short, and the cold corners solved with
       KLU after the default solver's fill-in made them four times slower.
     - CPU per simulated ns and CI run times, recorded in the README.
   * - 10
     - The read energy items add up to more than the figure quoted.
     - low
     - Energy budgeted per column, 70 fJ.
     - Energy bench (stretch row).
   * - 11
     - A settling footered node pulses a WWL at wake-up.
     - low
     - Enables low through wake-up, NAND word-driver input held at VDD by its PMOS.
     - Checker ``wake_wwl_max_mv`` printed, ``retention_errors``.
   * - 12
     - The cell leakage budget left out the access device and the longer channels.
     - medium
     - Cell leakage budgeted at about 4 nA a cell at ff, 1.32 V, 105 C, access device counted.
     - Checker ``pd_current_ua`` at ff, write-margin record (leakage of one cell).
   * - 13
     - The replica path that delays WWL_EN sits on VGND, so after a long sleep it lags at wake-up and a WWL can
       pulse and overwrite the addressed row, while WBL happens to carry the same data.
     - high
     - WL_HOLD, a sequencer output that holds every word line low from always-on stages, is released two periods
       after the footer turns on. The checker's last write is an odd row while an even row is addressed at
       power-down, so WBL opposes the addressed row.
     - Checker ``retention_errors`` after both wake-ups, and the project row ``wake_word_line`` (WWL at most
       100 mV around every wake-up) at every corner.
   * - 14
     - A short hold does not lift VGND, so the wake-up row never sees a macro that has slept for seconds.
     - high
     - The checker starts from the power-down state's operating point, with the cells set by initial
       conditions, so VGND begins at its settled level.
     - Checker ``wake_ns`` and ``retention_errors`` after the first wake-up, ``pd_vgnd_mv`` printed, and the
       project row ``settled_power_down`` (VGND drift at most 10 mV over the averaging window) at every corner.
   * - 15
     - Write and read times leave out the sequencer's clock tree and clock-to-output delay.
     - medium
     - The co-simulation host delays every sequencer output by 0.5 ns, an estimate of 0.4 ns for the clock tree
       and clock-to-output delay until the routed flow gives a figure, plus 0.1 ns for the host's 100 ps time
       step.
     - Checker ``read_access_ns``, mismatch ``write_ns``. The flow's own output delay is pending.
   * - 16
     - A write requested on the same edge as power-down is lost if SLEEP_REQ is tested first.
     - medium
     - REQ wins, and power-down follows at the end of the access.
     - ``tests/test_sequencer.py`` in Icarus, which also catches a planted patch that lets power-down win. The
       self-checking sequencer bench is pending.
