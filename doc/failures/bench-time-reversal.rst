Co-simulation step taken back
=============================

The first slice run of the mismatch bench at tt (schematic, ``signoff sim ... mismatch --corner tt``)
was voided by two lines "Error: time reversal ... in Icarus Shim VPI", 41 ps and 6 ps long, just after
SAE rose. d_cosim advances Icarus to each analog time point before ngspice accepts it. When ngspice then
rejects the step and retries a shorter one, Icarus is already ahead, and its shim reports any reversal
longer than its own time step.

The host now runs at a 100 ps time step, and the decks cap the analog step at 100 ps, so no reversal can
exceed it. Icarus may then see a clock edge up to 100 ps early, so the host's output delay is 0.5 ns,
the 0.4 ns estimate plus 0.1 ns, and the sequencer's outputs are never early against CLK. No reversal
error has appeared in any run since.
