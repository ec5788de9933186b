Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
specification, the plan and the locked limits. They reported only faults they could show with a failing case.
The plan was fixed as below. A second reading of the plan added case S1. A second review, of the first cut,
added cases Q1 to Q7, and the crossed corners were run as case X1. A third review, of the drawn core and of
the steps beyond the specification, added cases T1 to T9 from review runs on the extracted core and from
the netlists and recorded run times. Each case names the bench or run that now covers it, or the later work
that will.

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the varactor gates on the tank (about 0.65 V), gate to well runs from +0.35 to -0.85 V over the
       window. The swing reaches inversion above 1.1 V of VTUNE, the frequency folds near 1.0 to 1.2 V, and
       the band's top edge is missed.
     - high
     - Gates coupled through cap_mim_m3_1 and biased at VVAR from the bias block, so gate to well stays
       between about +1.0 and -0.5 V and the frequency rises with VTUNE.
     - tuning bench, VTUNE in 0.1 V steps at codes 0, 8 and 15 at every corner, judged by the project's
       tuning_rises row (every step must rise); ``make fold-sweep`` for every 0.1 V step
   * - R2
     - A bit kept when the count exceeds 76 lets the search end on a code near 2.488 GHz, and band coverage
       then misses by 11 MHz.
     - high
     - A bit is kept when the count is at least 76, so the picked code lies between 2.400 GHz and 2.432 GHz
       plus one step.
     - logic bench cases at each edge of the uncertain zone in both orders, and the band_coverage row
   * - R3
     - Reset released at the end of the supply ramp opens the first window before the tank runs, clears
       bit 3 and ends near 2.59 GHz at ff.
     - high
     - The first window opens eight to nine reference cycles after reset release, through the
       synchronisers, the activity detector's sampling and its four-cycle streak, after a tank that meets
       the start-up row. The divider runs free before the tank starts, so the detector sees FDIV, not the
       tank. A dead FDIV ends on code 8 with done asserted after a timeout.
     - logic bench cases with FDIV late and dead, the whole bench, and the startup row
   * - R4
     - M13 with its gate at VDD has a slope that follows electron mobility while the tail's follows the tail
       current, so a trim at tt leaves about the uncompensated slope at ss_cold and ff_hot.
     - high
     - M13 is driven from a tail replica less a cascoded copy, so its slope scales with the tail current.
     - pushing row at every corner and in the mismatch run, and ``make pushing-compare``
   * - R5
     - A strong-inversion beta multiplier spreads the tail current 0.55 to 1.75 times, which drives the tank
       into its voltage limit at ff_hot and costs 3 to 6 dB of phase noise at ss_cold.
     - medium
     - 2.2 mA into the tank at tt, and a beta multiplier near weak inversion, which gives 0.76 to 1.33 times.
     - startup and phase_noise rows at every corner, amplitude printed by the chain bench
   * - R6
     - The chain bench at code 0 and 0.3 V misses the highest frequency, so the divider is never tested at
       its fastest input.
     - medium
     - The chain bench runs code 0 at 1.5 V, code 15 at 0.3 V and code 8 at 0.9 V.
     - divide_ratio row at every corner
   * - R7
     - Eighteen steady-frequency runs per corner, each from a supply ramp, overrun the CI time.
     - medium
     - Steady-frequency runs start from the operating point with a differential kick. The model and tuning
       benches step code and tuning inside one transient.
     - CI time, recorded in the bench table of the verification notes
   * - S1
     - Three supply points with no defined slope hide curvature. With 2442.0, 2444.5 and 2442.0 MHz at
       1.62, 1.80 and 1.98 V the end-to-end slope is 0 MHz/V while the frequency moves at 13.9 MHz/V between
       the first two points.
     - high
     - The pushing figure is the largest absolute slope between neighbouring points, over seven points from
       1.62 to 1.98 V, each run with the same 5 ps maximum step.
     - pushing and pushing_mismatch rows, ``make pushing-compare``, and the measurement tests
   * - Q1
     - A low-pass at the VVAR follower's gate leaves the noise that the follower's current source carries,
       17 to 34 nV/rtHz on the varactor gates against about 12 nV/rtHz that -108 dBc/Hz allows.
     - high
     - The filter sits on the node that feeds the gate resistors (R8 and C6, a 4 kHz corner), behind a
       new VVAR source, and is bypassed until DONE.
     - noise bench, control term printed at every corner
   * - Q2
     - The estimate left out the tank current's low-frequency noise, 1.4 to 1.8 nA/rtHz from the small
       mirror devices, about -90.6 dBc/Hz at ss_cold by itself.
     - high
     - The noise bench measures the frequency's sensitivity to the control voltage, the tank current and
       VOFF in the same run and adds the three through one weighted node. The tail's gate, M13's gate and
       VOFF are filtered like VVAR.
     - noise bench, each term printed at every corner
   * - Q3
     - M14 carried 0.13 units of current at ss_cold, so mismatch cut M13 off in about one sample in six.
     - high
     - M15 and M16 copy 0.9 of M12's current, and M12, M14 and the copy are eight fingers each, so M13
       keeps 0.28 mA or more at 1.62 V.
     - pushing_mismatch at tt and ss_cold, M13's current printed for each sample
   * - Q4
     - A filter bypass timed from the bias block leaves VVAR 0.28 V low at the end of calibration.
     - high
     - The bypasses close on DONE from raiband_cal through a new input of raiband_vco.
     - whole bench, the voltage across each filter resistor at DONE and the frequency before and after
   * - Q5
     - Pushing and noise judged at code 8, which most corners never pick, read 9.3 MHz/V at ss_hot at code 5.
     - high
     - Pushing and the noise estimate run at code 0, where the varactors' share of the tank is largest.
       That is not the largest pushing at every corner: at ff_hot the picked codes push more.
     - pushing, pushing_mismatch and phase_noise rows
   * - Q6
     - CI took 462 CPU-minutes on the first cut and had no room for the drawn core.
     - high
     - Every frequency bench runs at a fixed 20 ps step with the trapezoidal correction, and the model
       bench's fold sweep is shorter in CI. The drawn blocks are simulated from reduced extractions, with
       fingers merged and the bias block's small couplings grounded.
     - ``make timestep-compare`` and the bench times in the verification notes
   * - Q7
     - Every pushing miss was the step from 1.62 to 1.68 V, where the VVAR string had no room.
     - high
     - VVAR comes from a PTAT shunt level shifter fed by a cascoded source with its own drain room.
     - pushing rows at every corner, ``make crossed-corners``
   * - X1
     - Crossed corners (ss at 1.98 V, ff at 1.62 V, ss with low R and C, ff with high R and C, both
       temperatures): every block works and pushing stays at or under 5.3 MHz/V. Only the pair's
       conductance bench, which holds the tail at the ss_cold current, misses at the hot crossings.
     - low
     - None needed. The bias gives the tank more current when hot.
     - ``make crossed-corners``, recorded in the crossed-corner notes
   * - T1
     - With DONE high, a 50 mV supply step in 10 ns moved the frequency -9.2 MHz/V at tt, -18.4 at ff_hot
       and +12 at ss_cold, against 2.2 to 4.8 MHz/V static. The filters held M13's gate while the tail
       still moved by its own channel-length modulation, and VVAR picked up 1.2% of the step through the
       bypass pfets.
     - high
     - C9 from M13's gate to VDD gives M13 the tail's fast change, R10 C8 matches R9 C7, and the bypass
       pfets M52 and M72 are a quarter of their size, so VVAR's fast change is near its DC slope.
     - the pushing_fast row at every corner, with the step at DONE low and every path printed beside it,
       its .ac from 1 kHz to 10 MHz, ``make pushing-fast-mismatch`` and ``make pushing-compare``
   * - T2
     - A 0.1 V VTUNE step with DONE high gives 91 to 92% of its DC frequency change within 100 ns, and the
       rest returns through VVAR's filter in about 36 us, a doublet in the tuning gain.
     - medium
     - Not changed yet. The tuning gain's dynamics go into the model and the datasheet with the modes.
     - later work: a tuning-step bench at every corner and the model's own row on it
   * - T3
     - The start-up read 194 ns at ss_cold and 180 to 210 ns over the ten fixed mismatch samples there.
       PBIAS, carried up with the supply by C7, slewed down for about 140 ns before the tail conducted.
     - high
     - C7 is half its size with R9 twice as long, the same corner, so PBIAS comes down about 70 ns sooner.
     - the startup row at every corner, with the bias's start and the tank's growth printed, and
       ``make startup-mismatch``
   * - T4
     - CI took about 265 CPU-minutes, about 135 minutes on a machine with two cores against a limit of 120.
     - high
     - See the CPU table in the verification notes.
     - the CPU table of the verification notes, from a fresh-clone CI run
   * - T5
     - The tank bus to the inductor was a capacitance only, where about 150 um of met4 would take Q from 10
       to about 7. The divider's slave load is 3% longer than its twin so that a symmetric netlist leaves
       its balanced point.
     - medium
     - The bus is 100 um of 25 um met5 per side, 0.116 ohm, a lumped resistor in raiband_vco, which leaves
       Q at 9.63. The divider's matched loads come with its layout.
     - the phase_noise row with the bus's resistance in; later work: the drawn divider, the core's spine
       and the divide_ratio row on them
   * - T6
     - Power-down stops FDIV, which the search reads as a slow or dead tank, and a reset or calibration
       request during power-down times out.
     - high
     - There is no power-down yet.
     - later work: the power-down mode and its logic cases on the model
   * - T7
     - A power-down that clamps the start-up node leaves M20 drawing about 1 uA and slows the wake-up to
       about 370 ns, and the divider's self-biased inverters draw tens of microamperes at mid-rail.
     - high
     - There is no power-down yet.
     - later work: the pd_current and wakeup rows
   * - T8
     - At ss_cold code 4 reads 76.07 counts, inside the counter's uncertain zone. The model bench's playback
       kept the bit (code 4, 57.2 MHz of margin) where the whole circuit cleared it (code 3, 23.95 MHz).
     - medium
     - See the row's fix in the model notes.
     - the band_coverage row at every corner and the calibration-error table
   * - T9
     - The whole bench's windows after calibration are fixed in time, so at ss_cold, where DONE rises at
       2.735 us, the after-window fell on the 0.3 V tuning step.
     - low
     - Not changed yet. The rows run at tt, where DONE rises at 2.64 us.
     - later work: the whole bench's windows following DONE, run once at ss_cold and ff_hot
