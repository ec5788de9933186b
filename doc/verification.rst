Verification
============

Every row of the specification is judged by ``signoff run signoff/raiband.toml`` at the five corners of the
locked limits (tt at 1.8 V and 27 C, ss with high R and C at 1.62 V and -40 and 85 C, ff with low R and C at
1.98 V and -40 and 85 C), and the pushing row again over ten fixed-seed mismatch samples at tt and at
ss_cold. The tank, varactor, bank and bias blocks are simulated as their drawn layouts, extracted with
capacitance only and reduced as "The drawn core" describes. The divider is simulated as its schematic with
the kit's junction areas, and ``raiband_vco`` adds estimated wire loads for the lines between the blocks and
the tank bus to the inductor. Each drawn block also has a configuration of its own, which checks its DRC and
LVS and one row on the block alone.

Benches
-------

Steady-frequency benches start from the operating point with a differential kick of 0.2 V and measure once
the frequency has settled. They run at a fixed 20 ps step and correct every frequency for trapezoidal
integration (see the note on the time step), and ``make timestep-compare`` checks that against a 5 ps step.
Benches other than whole hold DONE low through a kit buffer, so the filters are bypassed. Their resistors
carry no current, so the operating point is the one after calibration, and the filters' time constants of
8 to 40 us stay out of runs of a few hundred nanoseconds. The time of a run is its wall time in the CI run of
2026-12-20 that started at 13:16 UTC, on the drawn core, which never ran more simulations than it had cores,
so it is close to the run's CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit and stimulus
     - Rows
     - Simulated
     - CPU of a run
   * - model
     - raiband_vco at every code at 0.9 V, VTUNE at 0.3 and 0.9 V and in 0.1 V steps from 1.1 to 1.5 V at
       codes 0, 8 and 15 in one transient, then the code that raiband_cal picks from that table
       (Verilator stand-in) at 0.3 and 1.5 V; ``make fold-sweep`` runs every 0.1 V step
     - band_coverage
     - 3.0 us
     - 13.3 to 15.4 min
   * - whole
     - raiband_vco with raiband_cal in d_cosim, kit cells on every logic pin, 100 ns supply ramp, reset
       released at its end, DONE from the logic, then VTUNE at 0.3 and 1.5 V with DONE low again
     - calibration, calibration_band, filters_at_done
     - 3.2 us
     - 16.9 min
   * - pushing
     - raiband_vco at code 0 and 0.9 V, seven supply points from 1.62 to 1.98 V, each from its own operating
       point, with M13's current at each point
     - pushing, pushing_mismatch
     - 7 x 120 ns
     - 2.9 to 3.3 min
   * - startup
     - raiband_vco at code 8 after a 100 ns supply ramp, with seeded thermal noise across the tank
     - startup
     - 500 ns
     - 1.4 to 2.5 min
   * - chain
     - raiband_vco at code 0 and 1.5 V, code 15 and 0.3 V, code 8 and 0.9 V
     - divide_ratio, current
     - 3 x 160 ns
     - 1.6 to 1.9 min
   * - noise
     - raiband_vco at code 0, five transients for the carrier and the sensitivities to the control voltage,
       the tank current and VOFF, then ``.noise`` at the operating point with DONE high
     - phase_noise
     - 5 x 160 ns
     - 2.7 to 3.1 min
   * - bias_start
     - two raiband_bias with the tank and divider as DC loads, 10 us and 100 ns ramps
     - bias_startup
     - 15 us
     - 10 to 18 s
   * - bias_loop
     - raiband_vco with the bias block's loop cut at the gate of M2, ``.ac``
     - bias_loop
     - none
     - 5 s
   * - logic
     - Verilator bench of raiband_cal against the frequency stand-in, Icarus reset test
     - logic_bench, logic_reset
     - none
     - 2 s, 30 s with its build

The runs add up to about 199 CPU-minutes: model 70, pushing 79 over its 25 runs (five corners and ten
mismatch samples at each of tt and ss_cold), whole 17, noise 15, startup 9 and chain 9. That CI run, on a
fresh clone with 8 cores, took 38.1 min from start to its last verdict for the whole of ``.ci/run``:
drawing, extraction and reduction of the four blocks, both planted faults of the macro's configuration
(59 s), and the four drawn blocks' own configurations with their DRC, LVS and rows (about 2 min, the bank's
planted fault included). The run on the schematics earlier that day took 37.5 min and 206 min of user CPU,
and the first cut's run at a 5 ps step 74 min and 462 CPU-minutes. The whole bench, the longest single run,
starts only after the model and pushing runs have taken their cores. A later CI run of the same day on a fresh clone
of main, whose reduced netlists were byte-identical, took 40.3 min with the same figures, its whole bench
19.6 min. CI was not run on a machine with fewer cores. Dividing the CPU total by the cores estimates about 105 min on two cores, close to CI's limit of
120 min, and more than that on one.

Measurements
------------

The procedures that turn simulated values into figures are in ``benches/lib/measure.tcl`` and are tested
by ``tests/measure.test`` with known answers, both orders of unequal values and missing or garbled input.

- Pushing is the largest absolute slope between neighbouring supply points, 0.06 V apart, at code 0, where
  the varactors' share of the tank, and with it every path from the supply to the frequency, is largest.
  The end-to-end slope is printed beside it and gates nothing, because a curved response can have a flat
  end-to-end slope.
- Start-up time is counted from the end of the supply ramp to the end of the first 2 ns window whose peak
  differential swing reaches 90% of the mean of the last three windows.
- Band margin is the smaller of 2400 MHz less f(0.3 V) and f(1.5 V) less 2484 MHz at the picked code.
- Calibration time is counted from the start of the supply ramp to done. The whole bench also prints the
  voltage across each filter resistor, averaged over the 10 ns before done, and the frequency just before
  done and 300 ns after it.
- Phase noise at 1 MHz is an estimate, because ngspice has no periodic noise analysis. Leeson's form takes
  the tank's input-referred noise current at the carrier from ``.noise`` at the operating point, where the
  pair's noise is that of its balanced point, and the carrier's differential amplitude from a transient.
  Narrowband FM adds every low-frequency path that moves the frequency: the varactors' gate-to-well voltage,
  the current that the tail and M13 deliver into the centre tap, and VOFF. Each sensitivity is measured in
  the same run at that corner, and ``.noise`` reads the three paths through one node weighted by their
  sensitivities, so correlated sources add in amplitude. Each path is also printed on its own. Flicker noise
  up-converted by the pair and tail is not in the estimate. The tuning source keeps its resistance with its
  noise switched off, because the loop filter's noise belongs to the loop.

The start-up bench adds a seeded random current across the tank (1.4 uA rms every 50 ps, about the
2e-22 A^2/Hz that the noise bench finds), so the symmetric netlist starts as silicon does. The whole bench
kicks the tank with five 2 uA pulses of 1 ns from the end of the ramp instead, because the noise source's
50 ps steps would lengthen its 3.2 us run.
