Raiband datasheet
=================

Raiband is an LC VCO macro for the 2.4 GHz local oscillator of an ISM-band transceiver on SKY130. It covers
the band from 2.400 to 2.484 GHz with a tuning voltage of 0.3 to 1.5 V at every corner, because a four-bit
capacitor bank, set once after reset by the calibration logic raiband_cal, places the band inside the
tuning window. The macro runs from the same 1.8 V rail as the digital baseband, so its frequency is made to
depend as little as possible on the supply. It gives a CML LO at the tank frequency and a CMOS clock at the
tank frequency over 16, which the calibration counts. A real-number SystemVerilog model, raiband_vco_model,
stands for the macro in system simulation.

Design
------

A cross-coupled nfet pair drives the tank, fed at the inductor's centre tap by a pfet tail. The tail
current comes from a beta multiplier whose mirrors are cascoded, and a compensating nfet (M13) from the
centre tap to ground takes away the current that channel-length modulation adds to the tail as the supply
rises. The tank current, and with it the tank's common mode and amplitude, then stays put. The varactors
are pfets with source, drain and well on VTUNE, coupled to the tank through MIM capacitors and biased at
VVAR. Once calibration has ended, DONE brings in low-pass filters on the varactors' bias, the tail's gate,
M13's gate and VOFF, so that the bias adds little phase noise.

::

                  VDD, 1.62 to 1.98 V
                   |
   raiband_bias --PBIAS--> raiband_tank: tail pfet --> CT, centre tap of the inductor
     M13 and its replica                 cross-coupled nfet pair on TP, TN
     filters in at DONE <------------------------------------------- DONE
     |--VOFF--> raiband_bank: four binary MIM pairs, nfet switches <-- CODE0 to CODE3
     |--VVAR--> raiband_varactor: pfets, S, D and well on VTUNE <----- VTUNE
     |--NBIAS, VBUF--> raiband_divider: CML buffer ------------------> LOP, LON
                                        CML /2, TSPC /8 -------------> FDIV

   raiband_cal: clk_ref, rst_n, fdiv <-- FDIV    code[3:0] --> CODE0 to CODE3, done --> DONE

The inductor (4.0 nH differential with a Q of 10) is not drawn. Every bench simulates it as a SPICE
model outside the drawn core, which contains the tank, varactor, bank and bias blocks. The tank bus from the
core to the inductor's ports is planned as 100 um of 25 um met5 on each side. raiband_vco gives it as 0.116
ohm and 26 fF on each side, which leaves the tank's Q at 9.63.

.. image:: raiband_core.png

Ports
-----

.. list-table:: Macro ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, shared with the digital baseband
   * - VTUNE
     - input
     - tuning voltage from the loop filter, 0.3 to 1.5 V, the frequency rises with it
   * - CODE0 to CODE3
     - input
     - bank code, CMOS levels, a higher code adds capacitance and lowers the frequency
   * - DONE
     - input
     - CMOS level from raiband_cal's done, high brings the bias filters in, low bypasses them
   * - LOP, LON
     - output
     - CML LO at the tank frequency
   * - FDIV
     - output
     - CMOS clock at the tank frequency over 16

.. list-table:: Ports of raiband_cal
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk_ref
     - input
     - 32 MHz reference
   * - rst_n
     - input
     - reset, active low, asserted asynchronously and released synchronously
   * - fdiv
     - input
     - FDIV of the macro
   * - code[3:0]
     - output
     - bank code, 4'b1000 during reset
   * - done
     - output
     - asserted once the code is final and the counter's clock is gated off

Operating conditions
--------------------

Every row is judged at the five corners below unless its conditions name fewer. Slow corners have high
resistance and capacitance, fast corners low.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
   * - tt
     - typical
     - 1.8 V
     - 27 C
   * - ss_cold
     - slow, high R and C
     - 1.62 V
     - -40 C
   * - ss_hot
     - slow, high R and C
     - 1.62 V
     - 85 C
   * - ff_cold
     - fast, low R and C
     - 1.98 V
     - -40 C
   * - ff_hot
     - fast, low R and C
     - 1.98 V
     - 85 C

The benches load LOP and LON with 100 fF each and FDIV with the input of a sky130_fd_sc_hd__buf_2. CODE0
to CODE3 and DONE are driven by sky130_fd_sc_hd__buf_2 cells, VTUNE through 2 kohm and the supply through
0.5 ohm.

Operation
---------

Power-up
~~~~~~~~

rst_n is held low while the supply ramps, which keeps the code at 4'b1000 and DONE low. With DONE low the
filter resistors are bypassed, so the bias follows the supply quickly. The tank starts from the ramp, and
the start-up row gives the time to 90% of its final amplitude after a 100 ns ramp.

Calibration
~~~~~~~~~~~

Calibration runs with VTUNE held at 0.9 V. After rst_n rises, raiband_cal first waits until FDIV has toggled
for four reference cycles. It then decides the bits from the MSB down. For each bit it sets the trial code,
waits one reference cycle and counts FDIV edges over 16 reference cycles (0.5 us), in which one count is
worth 32 MHz at the tank. The bit is kept when the count is at least 76, that is when the tank runs at 2432
MHz or above. Where every count is read without error, the picked code therefore has its frequency at 0.9 V
between 2400 MHz and 2432 MHz plus one bank step. A trial within one count of the threshold can read either
way, which widens that range by up to one count, 32 MHz, at either end, as the calibration-error table
shows. A bit takes 18 reference cycles, and with reset released at the end of a 100 ns supply ramp
calibration ends about 2.6 us after the ramp started, as the calibration row gives. done then rises and the
counter's clock is gated off. The code holds until the next reset, and a new calibration is started by
taking rst_n low again.

If FDIV does not toggle within 128 reference cycles of reset, the search is skipped, the code stays at
4'b1000 and done rises.

The static CML divider runs free while its input is at rest, so FDIV toggles from the divider alone
before the tank starts, and also when the tank never starts. Neither the wait nor the timeout therefore
shows that the tank runs. What keeps the first counting window after the start-up is the logic's fixed
latency after rst_n rises: the reset synchroniser, the synchroniser of the counter's clock gate, the
activity detector's sampling stages and its four-cycle streak, eight to nine reference cycles in all
(250 to 290 ns) by the RTL. With rst_n released at the end of the supply ramp, as the whole-circuit
bench releases it, a tank that meets the start-up row's 200 ns has reached 90% of its amplitude before
the first window opens.

Tuning
~~~~~~

Once DONE is high, the loop may move VTUNE over 0.3 to 1.5 V. The filters come in with no step, because
their resistors carry no current. A large VTUNE step moves charge between the varactor gates and VVAR,
which then returns through VVAR's filter with a time constant of tens of microseconds, so the frequency
drifts after such a step. This drift has not been simulated, because the whole-circuit bench takes DONE
low again before its VTUNE steps.

Supply steps
~~~~~~~~~~~~

With DONE high the filtered nodes answer a fast supply change through the capacitances around them, not
through the bias loop. C7 holds the tail's gate to VDD, so above the filter's corner the tail moves only by
its own channel-length modulation, and C9 puts on M13's gate the share of the step that moves M13 by about
as much. The pushing_fast row gives the frequency's change per volt 100 ns after a 50 mV step with DONE
high. With DONE low, during calibration, VVAR's regulator settles slowly after a supply step, and the same
step reads several times more, as "Supply pushing with and without M13" shows.

Performance
-----------

The tables below hold every row of the specification, the project's own rows and the row of each drawn
block's configuration, in the order of the configurations. A row is measured at every corner it runs at, and where
a corner gives several values (several frequencies, or mismatch samples), the worst is shown. The margin is
the distance inside the limit in the row's unit, negative outside it. A row is pending when the run did not
measure it and signoff lists it as an open item. The source says what was simulated: the extracted core
with the divider as its schematic, the same with the calibration logic's RTL in d_cosim, the model, the
RTL alone or the routed netlist of the logic. A drawn block's own row simulates that block's extraction
alone.

The pushing row is taken at code 0, and at ff_hot the codes that calibration picks push more than code 0,
so there the row does not bound them.

.. include:: tables/conditions.rst

.. include:: tables/performance.rst

Calibration error
-----------------

The table gives the frequency at 0.9 V less the band's centre of 2442 MHz, at the reset code and after
calibration. A trial whose count lies within one count of the threshold can go either way, so calibration
can end on more than one code. The error after calibration is the largest over those codes, which are
listed in parentheses where there are several. The transistor columns come from the model bench's table of
every code on the extracted core, and the model columns from the model's own table.

.. include:: tables/frequency_error.rst

Model against transistors
-------------------------

The worst error is the largest difference between the model's frequency and the transistors' over the codes at
0.9 V, in percent. The codes are those on which calibration can end. Band margin is the smaller of the two
distances by which a code's frequencies at 0.3 and 1.5 V lie outside the band, at the worst of those codes.
Pushing is the worse slope of frequency against supply between 1.62, 1.80 and 1.98 V at code 0 and 0.9 V, on
transistors and on the model in the same run, so it is coarser than the pushing row's seven points.

.. include:: tables/model.rst

Plots
-----

.. include:: tables/plot_runs.rst

.. figure:: plots/tuning.png

   Tank frequency against VTUNE at codes 0, 8 and 15 at every corner, with the band's edges (|tuning run|).

.. figure:: plots/pushing.png

   Frequency change from its value at 1.8 V against the supply at code 0 and 0.9 V, the pushing bench's
   frequencies corrected for its 20 ps step. Where the plot shows both, the dashed lines are the same
   bench with M13 taken out (|pushing run|).

.. figure:: plots/phase_noise.png

   Phase-noise terms at 1 MHz offset at every corner, with the limit and the stretch limit. The total is
   the white term plus the frequency-modulation term, in which the control, current and VOFF paths add
   as correlated amplitudes, so it is not the power sum of the terms shown (|phase noise run|).

.. figure:: plots/calibration.png

   Code and done against time in the whole-circuit run at tt, from the start of the 100 ns supply ramp,
   one point for each reference cycle (|calibration run|).
