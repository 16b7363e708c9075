Word-line energy probe
======================

The energy bench first took the read word lines' share from the drain current of the decoder's read
header, saved as ``@n.xdut.xdecoder.xread_header.nsg13_lv_pmos[ids]``. The run at tt (``signoff sim
signoff/knit_rail.toml energy --corner tt``, schematic) wrote no such vector, because signoff renumbers
devices and such probes need its --schematic option. The word lines draw their charge through the
decoder's own supply pin, so the energy bench now prints the decoder and its word lines as one group,
``energy_decoder_and_word_lines_pj``.
