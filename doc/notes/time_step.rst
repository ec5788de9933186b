Frequency against the simulator's time step
===========================================

The same tank, settled, read 2371.3 MHz with a 5 ps maximum step, 2367.9 MHz with 10 ps and 2354.8 MHz with
20 ps (code 8, 0.9 V, tt, scratch run).

Cause. Trapezoidal integration lengthens the period, so the frequency reads low, as the figures show. At a
fixed step h a true f0 reads atan(pi f0 h) / (pi h), about (pi f0 h)^2 / 3 low: 0.05% at 5 ps and 0.8% at
20 ps at 2.4 GHz.

Fix. The first cut ran every frequency bench at a 5 ps maximum step, so the error was the same offset of
about 1 MHz everywhere. The benches now run at a fixed 20 ps step, three to four times faster, and correct
each frequency with f0 = tan(pi f h) / (pi h), which gives 2372.4, 2372.3 and 2372.1 MHz for the three
readings above.
