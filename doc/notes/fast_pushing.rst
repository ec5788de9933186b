Supply pushing with the filters in
==================================

With DONE high, a 50 mV supply step in 10 ns moved the frequency by -9.6 MHz/V at tt, -20 MHz/V at ff_hot
and +10.8 MHz/V at ss_cold at code 0 and 0.9 V, against 2.2 to 4.8 MHz/V for the static pushing row with
DONE low (scratch runs of the step on the extracted blocks of commit fbec972, 2026-12-20, each less the same
run without the step).

Cause. Once the filters are in, every filtered node answers a fast supply change through the capacitances
around it instead of through the bias loop. M13's gate sits on C8 to VSS, so M13 stopped compensating above
the filter's corner, while the tail's gate sits on C7 to VDD, so the tail still moved by its own
channel-length modulation, about 400 uA/V at the operating point. An .ac of the macro with DONE high read
the tank current moving 43 uA/V at 1 kHz and 384 uA/V from 100 kHz up at tt. VVAR also picked up 11 mV/V
of a fast step against 4.7 mV/V at DC, mostly through the gate overlap and the well of the bypass pfets M52
and M72 (1.1% of the step on C6). Holding VVAR with a large capacitor in a scratch run left -2.8 MHz/V at
tt, and holding the tank current as well left +0.4 MHz/V.

Fix. C9, 1.0 pF from M13's gate to VDD, gives M13 a share of a fast step that moves it by about the tail's
own change. R10 is 4000 um, so R10 C8 (C9 included) is close to R9 C7 and M13 changes over to its fast
answer at the same frequencies as the tail. M52 and M72 are a quarter of their former size, which brings
VVAR's fast answer to 3.2 to 4.2 mV/V, near its DC slope. The pushing_fast row now reads 1.2 to 2.3 MHz/V
at the five corners (run of 2026-12-20 at 23:53 UTC on commit 8f86075's design, ``signoff sim`` of the
pushing_fast bench). C9 was sized on the drawn block, because the size found on an edited netlist of the
old layout overcompensated the drawn one (see the note on C9's size).
