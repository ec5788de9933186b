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

Fix, not made yet. The follower's gate draws no current, so an RC low-pass between the replica and the
follower's gate can have a large resistor with no DC drop. A corner near 30 kHz takes about 40 dB off at
1 MHz, which puts the estimate near -113 dBc/Hz. Its time constant of several microseconds must be bypassed
at power-up, or calibration would run before the varactors' bias has settled, so the filter needs a start-up
switch timed from the bias block. The phase_noise row stays open until then.
