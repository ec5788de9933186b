The fold limit on VVAR rises with temperature
=============================================

VVAR was to be lowered to give its source room at 1.62 V and to move tuning range below 0.9 V, where ss_cold
had only 9.9 MHz of band margin. With VVAR forced to 1.15 V, code 0 at ff_hot folded: 3011.5 MHz at 1.4 V and
3004.1 MHz at 1.5 V (scratch runs with an ideal source on VVAR, 20 ps step, corrected).

Cause. The tank's swing on the varactor gates reaches inversion at the top of the window once VVAR is low.
Sweeping VTUNE past the window with VVAR held at 1.0 V put the peak of the curve, as VTUNE less VVAR, at
about 0.5 V at ss_cold and ff_cold, 0.37 V at tt and 0.28 V at ss_hot and ff_hot. The 0.1 V sweep stays
rising up to 1.5 V only for VVAR above about 1.07 V cold and 1.27 V hot. The amplitude is larger when hot,
where the weak-inversion bias gives more current, and the pfet threshold is lower.

Fix. VVAR now follows the fold. It is the gate voltage of a wide lvt shunt (M40) plus a PTAT drop across R4,
so it rises about 1.2 mV/K: 1.13 V at ss_cold, 1.18 V at tt and 1.28 V at ss_hot (operating point of the
macro at 1.8 V). The ss_cold margin grows and the hot corners keep rising to 1.5 V.
