False fold in the model bench at ff_cold
========================================

The signoff run of 2026-12-19 stopped the model bench at ff_cold with a fold at code 8: 2430.7 MHz at 0.3 V
and 2429.8 MHz at 0.4 V.

Cause. The sweep at code 8 began with a jump from code 0 at 1.5 V to code 8 at 0.3 V, measured after only
50 ns. The bank's plates and the varactors' gates were still settling, and the frequency drifted by about
1 MHz while the window's low end, deep in accumulation, rises by only 3 MHz per 0.1 V.

Fix. The first point of each sweep, where code and tuning jump together, is measured 120 ns after the jump,
as after the kick at the start. The rerun at ff_cold found the curve rising at every step and a band margin
of 68.3 MHz (``signoff sim signoff/raiband.toml model --corner ff_cold``, 2026-12-19).
