Model bench stopped by a tank that never starts
===============================================

The first check of the planted inductor fault at ss_cold ended with the model bench exiting with an error:
the model's bench stopped on "the tank does not start at code 8", so no row of the model bench was judged.
The transistors at the same corner oscillated at every code (``signoff sim`` of the model bench on a
patched copy, 2026-12-20). signoff counts a crash as no catch.

Cause. With 2.65 nH the tank's loss is higher, and the model's amplitude, extrapolated well below its
0.8 V block amplitude, left no start at code 8. The model therefore kept FDIV low, calibration ended on the
reset code after the activity timeout, and the bench treated the missing start-up figure as fatal.

Fix. The model bench prints that the model's tank does not start and goes on, so a dead model tank shows as
a calibration time over 3 us and as its frequency error, as it should. The rerun at ss_cold missed
band_coverage (-115.3 MHz), calibration_model (4.17 us) and model_agreement (1.20%), with no error. The
amplitude bracket was left at 0.8 and 1.2 V, because a wider one cost accuracy on the unpatched design
(see "Real-number model").
