Decoder enable ahead of the old select
======================================

In the first decoder netlist the write enable reached the word gates before the old row's select had
fallen when the row changed from 11 to 15. The decoder's access deck at ss, 1.08 V, 105 C (schematic)
showed a 223 mV dip on WWLB11 and 11 mV on WWL11. The replica predecode drove a single NOR input with no
wire, while a real predecode line drives four select inputs and 40 um of wire, so the replica ran early.

The replica now carries the fan-out of the address path: two predecode inputs on the enable pin, the
second predecode input, and the rest of four select inputs with the predecode wire. Its predecode
switches the bottom input of the stack, which is the slower case. The worst unselected line in the same
deck is now 4.3 mV on RWL, 3.8 mV on WWL and a 76 mV dip on WWLB over tt, ss (-40 and 105 C), ff, sf and fs.
