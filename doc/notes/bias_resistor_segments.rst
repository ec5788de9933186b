Segmented bias resistors
========================

The first drawn bias block split its 1.41 um high-po resistors (R2, R3, R5 and the others that set the
bias currents) into series segments. The extracted netlist then read VVAR 15 mV higher than the schematic
at tt (bias_supply bench).

Cause. Each segment adds the resistor model's head resistance, about 220 ohm, so R2, R3 and R5 rose by
about 4%, and with them the bias currents and VVAR.

Fix. Each 1.41 um resistor is one straight segment under C6, and VVAR came back within 2 mV of the
schematic (1.183 V against 1.185 V at tt). The 0.35 um filter resistors stay segmented, because they carry
no DC current and a few kilohms on 1 to 2 Mohm changes no time constant that matters.
