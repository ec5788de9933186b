Slow settling of the varactor gate bias
=======================================

With 5 kohm gate resistors the tank frequency drifted for 140 ns after a kick: 2402 MHz at 20 ns,
2382 MHz at 40 ns and 2371 MHz after 140 ns (code 8, 0.9 V, tt, ideal bias in a scratch run).

Cause. When the tank starts, its common mode falls by about 0.19 V, which reaches the varactor gates
through the coupling capacitors. The gates return to VVAR through 5 kohm and about 4 pF, a 20 ns time
constant, and the rectified swing moves their mean as well.

Fix. The gate resistors are 2 kohm. The frequency then settles to 0.05 MHz within 60 ns, the resistors'
noise is lower, and the extra loading costs 3% of the amplitude. Steady-frequency benches measure from 70 ns.
