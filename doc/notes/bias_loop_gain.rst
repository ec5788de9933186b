Loop gain of a strong-inversion beta multiplier
===============================================

A beta multiplier in strong inversion, as the plan first drew it, gave 3.7 to 5.1 dB of gain margin for
mirror ratios K of 4 to 16, against the 6 dB of the bias_loop row.

Cause. In strong inversion the positive loop gain at DC is sqrt(K) / (2 sqrt(K) - 1), which never falls
below 0.5 (6 dB).

Fix. The core runs near weak inversion (M1 10 / 0.5 um, M2 eight times wider, 5 kohm degeneration), which
gives 8.6 to 8.9 dB at tt, ss_cold and ff_hot. The tail current then spreads 0.76 to 1.33 times its tt value
instead of 0.55 to 1.75, which the plan allowed for the amplitude limit at ff_hot.
