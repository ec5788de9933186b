Tank capacitance of the drawn blocks
====================================

With the tank, varactor and bank drawn and extracted, the chain bench at tt (2026-12-20, code 8 at 0.9 V,
the bias still a schematic) read 2310.5 MHz, against 2431 MHz on the schematics. That is about 230 fF more
on each tank node.

Cause. The schematics carried 10 fF per node for the wiring inside the blocks. The extraction gives about
77 fF per side in the tank (pair wiring, gate buses, and 26 fF between TP and TN, which counts twice per
side), the MIM bottom plates of the varactor's coupling capacitors (25 fF per side), and 115 fF more per
side in the bank at code 0 (switch source-to-drain coupling and plate fringe, about 8 fF per unit). About
14.5 fF of the tank's TP-to-TN figure is met4 over the fixed MIMs' top plates, which Magic counts as coupling
to their bottom plates although the top plate lies between them, so the drawn tank reads slightly low.

Fix. The tank's fixed MIMs shrink from 8.67 to 6.9 um, keeping the corner nearest the pair in place. The
same bench then read 2434.4 MHz at code 8, 2961.1 MHz at code 0 with 1.5 V and 2164.2 MHz at code 15 with
0.3 V. The wire loads that raiband_vco estimated for the inside of the blocks are gone; the tank bus to the
inductor stays.
