Frequency against the simulator's time step
===========================================

The same tank, settled, read 2371.3 MHz with a 5 ps maximum step, 2367.9 MHz with 10 ps and 2354.8 MHz with
20 ps (code 8, 0.9 V, tt, scratch run).

Cause. Trapezoidal integration shortens the period by about (w h)^2 / 12, which is 0.05% at 5 ps and 0.7%
at 20 ps at 2.4 GHz.

Fix. Every bench that reads a frequency uses a 5 ps maximum step, the pushing bench at every supply point,
so the error is the same offset of about 1 MHz everywhere and cancels in slopes.
