Tank-current sensitivity read as zero
=====================================

The first run of the noise bench on the drawn core (CI run of 2026-12-20) stopped at ss_hot: the tank
current's sensitivity came out as exactly zero, and the estimate refused it.

Cause. The bench kept each transient's frequency in a list of strings, which ngspice writes with six
significant digits, 10 kHz at the carrier. At ss_hot the 20 uA test current moves the frequency by about
17 kHz, so both runs could round to the same string.

Fix. The frequencies, control voltages, currents and VOFF values are kept as vectors in the const plot at
full precision. With the reduced netlists of that run, the same bench then read 0.86 MHz/mA at ss_hot
(8.7 MHz/mA at tt). Once the blocks on the tank kept every coupling (see the note on the extracted run
time), 20 uA again moved the frequency by nothing at ss_hot, in a CI run that was stopped once this was
seen, because there the frequency barely follows the tank current. The test current is now 100 uA, 5% of the tank current, which read 1.58 MHz/mA
there and the same estimate of -113.9 dBc/Hz (signoff sim at ss_hot).
