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

Steady-frequency benches run at a fixed 20 ps step and correct every frequency for trapezoidal integration
(see the note on the time step), and ``make timestep-compare`` checks that against a 5 ps step. The
pushing bench and the model bench's supply points settle once from a kick and start every supply point
from that settled state, moved by the change of the operating point (see the note on the settled start).
The other steady-frequency runs start from the operating point with a differential kick of 0.2 V and
measure once the frequency has settled. Benches other than whole and pushing_fast hold DONE low through a
kit buffer, so the filters are bypassed. Their resistors carry no current, so the operating point is the
one after calibration, and the filters' time constants of 8 to 40 us stay out of runs of a few hundred
nanoseconds. The CPU time of each bench is in "Run time" below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit and stimulus
     - Rows
     - Simulated
   * - model
     - block simulations (tank, varactor, bank and divider each on tank nodes of its own, driven in
       antiphase at 2.44 GHz and 0.8 and 1.2 V about the centre tap, with the bias block), the bias's start
       after a 100 ns ramp, then raiband_vco at every code at 0.9 V in one transient, at code 0 and 0.9 V at
       1.62, 1.80 and 1.98 V, and at 0.3 and 1.5 V at the lowest and highest code the search can end on,
       each in a run of its own; the model runs at the same corner on the parameters of the block simulations
     - band_coverage, calibration_model, model_agreement
     - about 2.5 us
   * - model_blocks
     - the model bench's block simulations and the bias's start, then the model alone, at tt
     - model_coverage
     - the model row's block simulations
   * - tuning
     - raiband_vco at codes 0, 8 and 15, VTUNE at 0.3 and 0.9 V and in 0.1 V steps from 1.1 to 1.5 V in one
       transient; ``make fold-sweep`` runs every 0.1 V step
     - tuning_rises
     - 1.7 us
   * - whole
     - raiband_vco with raiband_cal in d_cosim, kit cells on every logic pin, 100 ns supply ramp, reset
       released at its end, DONE from the logic, then VTUNE at 0.3 and 1.5 V with DONE low again
     - calibration, calibration_band, filters_at_done
     - 3.2 us
   * - pushing
     - raiband_vco at code 0 and 0.9 V, seven supply points from 1.62 to 1.98 V, each started from one
       settled state, with M13's current at each point
     - pushing, pushing_mismatch
     - 80 ns and 7 x 58 ns
   * - pushing_fast
     - raiband_vco at code 0 and 0.9 V, a 50 mV supply step in 10 ns with DONE raised after the tank has
       settled and with DONE low, each beside the same run without the step; an ``.ac`` of the paths with
       DONE high
     - pushing_fast
     - 4 x 340 ns
   * - startup
     - raiband_vco at code 8 after a 100 ns supply ramp, with seeded thermal noise across the tank
     - startup
     - 500 ns
   * - chain
     - raiband_vco at code 0 and 1.5 V, code 15 and 0.3 V, code 8 and 0.9 V
     - divide_ratio, current
     - 3 x 160 ns
   * - noise
     - raiband_vco at code 0, five transients for the carrier and the sensitivities to the control voltage,
       the tank current and VOFF, then ``.noise`` at the operating point with DONE high
     - phase_noise
     - 5 x 160 ns
   * - bias_start
     - two raiband_bias with the tank and divider as DC loads, 10 us and 100 ns ramps
     - bias_startup
     - 15 us
   * - bias_loop
     - raiband_vco with the bias block's loop cut at the gate of M2, ``.ac``
     - bias_loop
     - none
   * - logic
     - Verilator bench of raiband_cal around raiband_vco_model at its tt parameters, Icarus reset test
     - logic_bench, logic_reset
     - none
   * - flow
     - raiband_cal through the stock OpenROAD flow on sky130hd, OpenSTA at the slow and fast Liberty with
       the routed parasitics and a 5% derate, and the routed netlist through the reset test in Icarus
     - flow_routing, flow_slack_slow, flow_slack_fast, flow_gate_reset
     - none

Run time
--------

The table below is the CPU time of every ngspice run in the CI run of commit 34ef832 on a fresh clone with an
empty HOME and 8 cores, started on 2026-12-21 at 12:22 UTC, recorded with ``benches/cpu`` first on PATH and
tabled by ``make cpu-table``. The whole of ``.ci/run`` took 37.9 min of wall time, and ``time`` gave it
229.4 min of user and 1.7 min of system CPU, which counts the builds, the tests, the flow, DRC and LVS with
the simulations. The spec stage of the macro's configuration took 31.5 min of wall time and its planted
faults 3.9 min.

.. include:: tables/cpu.rst

The simulations add up to 221.3 CPU-minutes, over the budget of 200 that lets CI end inside 120 minutes on
two cores. The whole run's 231 CPU-minutes would take at least 115.5 min on two cores, which leaves 4.5 min
for the time in which a single run holds up the rest. CI was not run on a machine with fewer cores. The
model bench (58.6 min over its 30 runs), the pushing bench with its twenty mismatch samples (48.5 min) and
the tuning bench (31.6 min) take most of it. The overrun stands in the pending list.

Planted faults
--------------

Each planted fault is a patch under ``tests/faults`` whose first lines say that it is a deliberate test bug.
signoff applies it to a copy of the project, rebuilds what it names and reruns its row at every corner, and
the row must fail.

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - Caught by
   * - bias_startup_wrong_mirror
     - the start-up injector on the wrong mirror, in the schematic and the layout script
     - bias_startup
   * - cal_strict_threshold
     - a bit kept only above 76 counts
     - logic_bench
   * - inductor_coupling_typo
     - the inductor's coupling typed as 0.06, which the model reads as well
     - model_coverage, in the model_blocks bench at tt
   * - bank_unit_wrong_bit (the bank's own configuration)
     - the bit-0 unit wired to bit 1 in the layout
     - LVS

``varactor_half_count`` is a listed miss and no [[fault]] entry. It halves the varactors in the schematic and
the layout alike, and was meant as the model bench's fault. Band coverage still held at ss_cold, 30.8 MHz on
transistors and 22.7 MHz on the model, because calibration moves to a higher code and half the varactors
still span more than the band (``signoff sim`` of the model bench on a patched copy at ss_cold, 2026-12-20).
The design tolerates that slip, so the inductor's coupling took its place. Its fault reruns model_coverage,
the model's own band margin from the block simulations at tt, and not the whole model bench.

Measurements
------------

The procedures that turn simulated values into figures are in ``benches/lib/measure.tcl`` and are tested
by ``tests/measure.test`` with known answers, both orders of unequal values and missing or garbled input.

- Pushing is the largest absolute slope between neighbouring supply points, 0.06 V apart, and the row is
  taken at code 0, where the varactors' share of the tank is largest. Code 0 does not have the largest
  pushing at every corner: at ff_hot the codes that calibration picks push more, so there the row does not
  bound them.
  The end-to-end slope is printed beside it and gates nothing, because a curved response can have a flat
  end-to-end slope.
- Fast pushing is the frequency's change per volt of a 50 mV supply step in 10 ns toward 1.8 V (up at
  1.62 V, down at 1.8 and 1.98 V), read over 200 cycles before the step and 200 cycles from 100 ns after
  it, less the same change in the same run without the step, so that the filters' slow settling after
  DONE cancels. The supply is read at the macro for each window. The bench runs the step with DONE raised
  once the tank has settled, which gates, and again with DONE low, which is printed beside it, each with
  the change per volt of VVAR, VOFF, the tank current and M13's current. An .ac of the same paths against
  the supply with DONE high, from 1 kHz to 10 MHz, is printed first.
- Start-up time is counted from the end of the supply ramp to the end of the first 2 ns window whose peak
  differential swing reaches 90% of the mean of the last three windows. The bias's own start is counted
  the same way on the tail's current averaged in each window, and the tank's growth is the difference.
  The growth is often a few nanoseconds below zero: M13's gate charges last, so while the tail's current
  arrives the tank takes all of it, more than its final share, and the envelope passes 90% of its final
  value first.
- Band margin is the smaller of 2400 MHz less f(0.3 V) and f(1.5 V) less 2484 MHz at a code. band_coverage
  takes the worst of the codes on which the search can end, found by walking it from the MSB on the table
  at 0.9 V with both outcomes of every trial within one count of the threshold ("Real-number model"
  describes it).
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
