Run time of the extracted core
==============================

The first CI run on the drawn core (2026-12-20) took 54 min on 8 cores, with the whole bench at 26.8 min,
over the limit of 25 min for one run, and each model run at 20 to 23 min against 13 to 15.5 min on the
schematics.

Cause. Magic's extraction couples every pair of the bias block's 40 nets, about 1,500 capacitors after
the filter chains were joined, most of them under 1 fF. Each coupling fills the circuit matrix, so every
time step costs more although no node was added.

Fix. The reducer merges capacitors between the same two nets, and in the bias block moves each coupling
under 1 fF to ground at both ends, leaving about 200 capacitors there. The chain bench's deck at tt, run by
hand outside signoff with every block grounded so, went from 121 s to 100 s of CPU with its frequencies
within 0.6 MHz. A threshold of 10 fF gained nothing more.

The same grounding applied to every block first moved code 0 at ss_cold up by 4.4 MHz and made the pushing
bench's steps uneven there (7.2 MHz/V worst step, against 2.1 with every coupling kept), because the bank's
off-state switch nodes are held at VOFF only by weak pull-ups and follow their small couplings to the tank.
The tank, varactor and bank therefore keep every coupling. With that, the pushing bench at ss_cold in the
CI run of 2026-12-20 that started at 13:16 UTC read 2564.92 to 2564.73 MHz over its seven supply points, a
worst step of 2.2 MHz/V, and the whole bench took 16.9 min.
