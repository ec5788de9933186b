Verification
============

Every row of the specification is judged by ``signoff run signoff/raiband.toml`` at the five corners of the
locked limits (tt at 1.8 V and 27 C, ss with high R and C at 1.62 V and -40 and 85 C, ff with low R and C at
1.98 V and -40 and 85 C), and the pushing row again over ten fixed-seed mismatch samples at tt. All five
leaves are simulated as schematics with the kit's junction areas and the wire loads estimated in
``raiband_vco``, with no layout extracted.

Benches
-------

Steady-frequency benches start from the operating point with a differential kick of 0.2 V and measure from
120 ns, when the frequency has settled within 2 MHz. Every frequency is read from tank zero crossings with a
5 ps maximum step, because a coarser step shortens the period (see the note on the time step). The times
below are the wall time of one run on one core in a signoff run of 2026-12-19.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit and stimulus
     - Rows
     - Simulated
     - Time of a run
   * - model
     - raiband_vco at every code at 0.9 V, VTUNE in 0.1 V steps at codes 0, 8 and 15 in one transient, then
       the code that raiband_cal picks from that table (Verilator stand-in) at 0.3 and 1.5 V
     - band_coverage
     - 3.1 us
     - 36 to 38 min
   * - whole
     - raiband_vco with raiband_cal in d_cosim, kit buffers on every logic pin, 100 ns supply ramp, reset
       released at its end, then VTUNE at 0.3 and 1.5 V
     - calibration, calibration_band
     - 3.2 us
     - 37 min
   * - pushing
     - raiband_vco at code 8 and 0.9 V, seven supply points from 1.62 to 1.98 V, each from its own operating point
     - pushing, pushing_mismatch
     - 7 x 140 ns
     - 11 to 12 min
   * - startup
     - raiband_vco after a 100 ns supply ramp, with seeded thermal noise across the tank
     - startup
     - 500 ns
     - 6 to 8 min
   * - chain
     - raiband_vco at code 0 and 1.5 V, code 15 and 0.3 V, code 8 and 0.9 V
     - divide_ratio, current
     - 3 x 160 ns
     - 4 min
   * - noise
     - raiband_vco, three transients for carrier, amplitude and gain, then ``.noise`` at the operating point
     - phase_noise
     - 3 x 140 ns
     - 4 min
   * - bias_start
     - two raiband_bias with the tank and divider as DC loads, 10 us and 100 ns ramps
     - bias_startup
     - 15 us
     - 10 s
   * - bias_loop
     - raiband_bias netlist with its loop cut at the gate of M2, ``.ac``
     - bias_loop
     - none
     - 1 s
   * - logic
     - Verilator bench of raiband_cal against the frequency stand-in, Icarus reset test
     - logic_bench, logic_reset
     - none
     - 20 s with its build

That signoff run took 74.7 min of wall time and 462 min of CPU on 8 cores, and the CI run on a fresh clone
the same day took 74 min from start to verdict, against CI's aim of 30 minutes. The model and whole benches
set the length, and the whole bench starts only after the model and pushing runs have taken their cores.

Measurements
------------

The procedures that turn simulated values into figures are in ``benches/lib/measure.tcl`` and are tested
by ``tests/measure.test`` with known answers, both orders of unequal values and missing or garbled input.

- Pushing is the largest absolute slope between neighbouring supply points, 0.06 V apart. The end-to-end
  slope is printed beside it and gates nothing, because a curved response can have a flat end-to-end slope.
- Start-up time is counted from the end of the supply ramp to the end of the first 2 ns window whose peak
  differential swing reaches 90% of the mean of the last three windows.
- Band margin is the smaller of 2400 MHz less f(0.3 V) and f(1.5 V) less 2484 MHz at the picked code.
- Calibration time is counted from the start of the supply ramp to done.
- Phase noise at 1 MHz is an estimate, because ngspice has no periodic noise analysis. Leeson's form takes
  the tank's input-referred noise current at the carrier from ``.noise`` at the operating point, where the
  pair's noise is that of its balanced point, and the carrier's differential amplitude from a transient.
  Narrowband FM adds the low-frequency noise of the varactors' gate-to-well voltage times the measured gain.
  Flicker noise up-converted by the pair and tail is not in the estimate. The tuning source keeps its
  resistance with its noise switched off, because the loop filter's noise belongs to the loop.

Start-up and whole-circuit runs add a seeded random current across the tank (1.4 uA rms every 50 ps, about
the 2e-22 A^2/Hz that the noise bench finds), so the symmetric netlist starts as silicon does.
