Run time of the extracted core
==============================

The first CI run on the drawn core (2026-12-20) took 54 min on 8 cores, with the whole bench at 26.8 min,
over the limit of 25 min for one run, and each model run at 20 to 23 min against 13 to 15.5 min on the
schematics.

Cause. Magic's extraction couples every pair of the bias block's 40 nets, about 1,500 capacitors after
the filter chains were joined, most of them under 1 fF. Each coupling fills the circuit matrix, so every
time step costs more although no node was added.

Fix. The reducer moves each coupling under 1 fF to ground at both ends and merges capacitors between the
same two nets, leaving about 200 in the bias block. The chain bench at tt went from 121 s to 100 s of CPU
with its frequencies within 0.6 MHz. A threshold of 10 fF gained nothing more (100 s).
