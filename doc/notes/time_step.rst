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

``make timestep-compare`` (run of 2026-12-20, schematics) ran the chain bench at both steps at every corner.
Up to 2.9 GHz the corrected 20 ps frequencies came within 0.46 MHz of the 5 ps ones, always below them. The
two points above 3 GHz, code 0 at 1.5 V at ff_hot and ff_cold, read 0.55 and 0.73 MHz low; there only the
divide ratio is judged, which both steps read as 16.000. The supply current agreed within 0.05%. The pushing
bench at tt read a worst step of 3.09 MHz/V at 20 ps and 2.51 MHz/V at 5 ps, so the coarse step errs on the
pessimistic side. Each chain run took about 1 minute at 20 ps and 4 at 5 ps.
