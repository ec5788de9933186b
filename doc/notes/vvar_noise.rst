Phase noise from the VVAR generator
===================================

The noise bench estimated -88.8 dBc/Hz at 1 MHz at tt with the first bias block, against -116 dBc/Hz with an
ideal VVAR. The varactors' control voltage carried 116 nV/rtHz at 1 MHz. With the VVAR follower of the
settling fix it carries 254 nV/rtHz and the estimate is -82.4 dBc/Hz, because the replica's sink M36 and its
mirror M38 add their current noise to the string.

Cause. VVAR is the bias current times a resistor string, so the core's relative current noise, which is
shot-like near weak inversion, sqrt(2 q / I) or about 1.2e-7 per rtHz at 20 uA, appears on VVAR at about 1 V
times that. The largest contributions in ``.noise`` are the core devices M1, M6 and M2 and the degeneration
resistor R1. The 4 pF on VVAR and the string's 20 kohm put their pole near 2 MHz, so nothing is filtered at
1 MHz, and the varactors turn it into frequency at about 440 MHz/V.

A filter at the follower's gate, the fix first planned, cannot work. The follower's current source carries
the core's relative noise too, and the follower turns it into 17 to 34 nV/rtHz whatever sits at its gate
(second review of the plan, finding Q1).

Fix. The low-pass now sits on the node that feeds the varactor gate resistors (R8, 2 Mohm, and C6, 20 pF,
a corner near 4 kHz), behind the VVAR source, and a transmission gate bypasses it until calibration ends
(DONE). The varactors' control voltage then carries 3.8 nV/rtHz at 1 MHz at tt, most of it the thermal
noise of the two 2 kohm gate resistors, and the estimate at code 0 is -114.3 dBc/Hz at tt (noise bench, CI run
of 2026-12-20, schematics).
