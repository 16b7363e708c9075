Design review
=============

The plan was read, before any circuit existed, against the requirements alone. Each finding below is a
concrete failing case worked through the plan, with its severity, the change that answers it, and the run
that covers it now. A second reading of the plan later gave findings 13 to 16. A review of the first
circuit, made by reading its netlists, benches, logs and a typical checker waveform, gave six more
findings; rows 17 to 22 answer them in its order (write enable, power-down data state, pitch, pin energy,
read word devices, pending parts in the CI log), and rows 23 and 24 answer the two repairs that it asked
for beside them (the kit path and DOUT timing). Rows 1 to 16 were run on the schematic at the corners that
their rows name; rows 17 and later name their runs, and the README gives the figures of the schematic and of
the extracted column. Where a covering part is not built yet, the row says so and the part stands in
``signoff/pending``.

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
     - Checker ``read_access_ns``, mismatch ``write_ns``. The host now launches the lines from a kit-cell
       copy of the routed clock tree and slowest register, simulated at each corner, with the output cells
       after it (row 26).
   * - 16
     - A write requested on the same edge as power-down is lost if SLEEP_REQ is tested first.
     - medium
     - REQ wins, and power-down follows at the end of the access.
     - ``tests/test_sequencer.py`` in Icarus, which also catches a planted patch that lets power-down win, and
       the sequencer bench (``sequencer_bench`` row), which requests accesses on the power-down edge.
   * - 17
     - WWL_EN reaches the write word gates through a copy of the complement, predecode and select stages
       that only RWL_EN needs, since the write row is registered two periods before WWL_EN rises. The write
       took 2.015 ns at ss, 1.08 V, -40 C (seed 4) against 2.0 ns.
     - high
     - WWL_EN drives the write enable through two inverters (6 um NMOS, then 24 um PMOS on the timed edge).
       The WWLB foot and hold pair were widened so that WWLB still leads WWL.
     - Mismatch bench (slice) on the extracted column, 30 seeds at ss and ss_hot, in the CI run of commit
       b219b4e: ``write_ns`` (worst 1.889 ns, ss, seed 19), ``wwlb_lead_ps`` (least 14.4 ps, seed 11 at
       both corners; 8.3 ps at ff with wcs passives in ``make crossings``, also extracted) and
       ``wwl_other_max_mv`` (at most 2.43 mV: a write does not reach row 6, which the read before it left
       selected). Fourth and fifth attempts in the failure notes on write time; the fifth widened the
       access device and inverter A's pull-down for the extracted column. When the benches took the
       routed sequencer's 0.85 ns delay, the two inverters were removed and WWL_EN drives the write feet
       directly (failure note "Write time, sixth attempt"); the write row is then missed at ss and stands
       in ``signoff/pending``.
   * - 18
     - Power-down current was averaged under reset with WDATA at 0. After a write of FFFF every WBL stays at
       VDD, and the cells that hold 0 leak through their access devices.
     - high
     - The sequencer clears WDATA on every power-down entry, so every WBL is parked low. With WBL held high
       instead, the all-0 macro drew 3.243 uA at ff on the schematic against 2.46 uA parked low, so low is
       the level that leaks least.
     - Checker ``pd_current_ua`` (checkerboard) and the project rows ``power_down_zeros`` and
       ``power_down_ones`` (benches ``sleep_zeros`` and ``sleep_ones``, every cell at 0 or at 1, WBL as the
       sequencer leaves it) at ff, each with its VGND drift row. ``tests/test_sequencer.py`` checks WDATA at
       0 in power-down.
   * - 19
     - The word-line loads assumed 3.1 um a column and the control lines 3.75 um, while two cap_cmim side by
       side would set a 9.8 um pitch.
     - medium
     - The two capacitors are stacked in the periphery, so the pitch is 5.2 um with a 3.6 um row. The
       word-line and control-line loads of the other 15 columns are taken from the extracted column.
     - The column's layout key in the sign-off configuration: every macro and slice bench simulates the
       extracted column in all 16 places. ``signoff sim signoff/knit_column.toml pins`` gives each control
       input's capacitance a column on the extracted column at tt: RWL 5.49 fF, WWL 3.98 fF, WWLB 2.39 fF,
       PRE_N 4.97 fF, SAE 11.96 fF, WDATA 4.12 fF, before the seventh write attempt; the README gives the
       figures of the current cell (commit 111d5ed).
   * - 20
     - The sequencer's output stage runs on VDDL, so the charge that it drives into SAE, PRE_N, the enables,
       ROW and WDATA was in neither read energy nor active power.
     - medium
     - Every output of the host reaches the macro through metered kit cells, whose supply is printed by
       group beside the macro's figures.
     - Energy bench ``pins_energy_pj`` and ``read_energy_with_pins_pj``, active bench likewise, and the
       ``pins`` bench of the column's configuration for the flow's loads.
   * - 21
     - The read word devices were 0.15/4 um in 256 cells, a large share of the 1.59 pJ read.
     - low
     - The word devices were shortened to 0.15/2 um, which halves the RWL gate load and doubles the split
       at ss 105 C. The read energy is printed by net group.
     - Energy bench: ``energy_decoder_and_word_lines_pj``, ``energy_columns_pj``, ``energy_bitlines_pj``,
       ``energy_footer_pj`` and the pin groups. The stretch row of 1.2 pJ stays missed (see the README).
   * - 22
     - signoff prints open rows but not the pending list's parts, so a CI log does not show what is unbuilt.
     - low
     - ``.ci/run`` prints ``signoff/pending`` at its end, whatever the outcome.
     - Every CI log.
   * - 23
     - The bench harness included the kit's standard-cell SPICE by an absolute path.
     - low
     - The configuration's ``[spice] include`` gives it under ``$PDK_ROOT``.
     - Every sign-off run.
   * - 24
     - The README said that DOUT is valid from the end of phase 4, while the sequencer loads it at the end of
       phase 3.
     - low
     - The README, the RTL comment and the host say the edge that ends phase 3 loads DOUT, and that the edge
       that ends phase 4 is the usual one at which to take it.
     - Checker ``read_errors`` (the host compares DOUT at the end of phase 4).
   * - 25
     - The power-down figures did not say that the sequencer, which stays powered beside the macro, is left
       out, and the README took VDDL for the sequencer's leakage.
     - low
     - The power-down rows name the macro without the sequencer, and VDDL is named as the bench's cells.
     - The README's and the datasheet's results tables.
   * - 26
     - The host delayed the lines by the slow corner's 0.85 ns everywhere, which hid a 15 % model error
       at ff.
     - high
     - A kit-cell copy of the routed path times each corner's launch.
     - ``model_access_routed``, ``make signoff`` on commit 1066249.
