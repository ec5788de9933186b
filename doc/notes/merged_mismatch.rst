Mismatch of merged fingers
==========================

In the first mismatch runs on the drawn core (a CI run of 2026-12-20, stopped once this was seen), M13
carried only 0.058 mA at 1.62 V in one ss_cold sample, against at least 0.25 mA in the runs on the
schematics.

Cause. The reducer merged each device's fingers into one instance with ``m`` alone. The kit's cards scale
their mismatch by the subcircuit parameter ``mult``, not by ngspice's ``m``, so a merged M13 of 64 fingers
drew the threshold spread of one finger, eight times too wide, and M14 with its seven parallel units drew
that of one unit.

Fix. A merged transistor or MIM carries ``mult`` equal to ``m``, as the schematics' netlists do, so its
spread is that of all its fingers together. Resistors take no ``mult`` in the kit's cards, and none of the
drawn blocks has resistors in parallel. The CI run of 2026-12-20 that started at 13:16 UTC then read at
least 0.20 mA in M13 over the twenty samples.
