Bit-0 weight of the drawn bank
==============================

The first extracted bank missed its own row at tt: bit 0 read 6.8% under its binary weight, against 1.2% on
the schematic (bank_weight bench).

Cause. The single-unit bit-0 node carried wiring that does not scale with the number of units: a long line
down the axis, rails of its own, the pull cells' risers, and a bottom plate at the edge of the sheet that saw
less fringe than the inner units.

Fix. The bit-0 switch sits between its own pull cells right under the array, with its bars as the bit nodes
and no rail; the switch risers are 2 um apart; the bottom-plate sheet reaches 1 um past the outer plates.
Bit 0 then read 1.2% under its weight, and the worst bit over the five corners 1.0 to 1.5%.
