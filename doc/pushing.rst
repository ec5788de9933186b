Supply pushing with and without M13
===================================

``make pushing-compare`` runs the pushing bench at ss_cold, tt and ff_hot on the netlists as built and on a
copy whose bias block has M13 taken out, so that the whole tail current flows into the tank. The bench runs
at code 0, where the varactors take the largest share of the tank, with DONE low and so the filters
bypassed, which leaves the operating point as it is after calibration. The figures below come from its run
of 2026-12-20 on the schematics. The worst step is the largest slope between neighbouring points 0.06 V apart
over 1.62 to 1.98 V, which is the figure of the pushing row. The end-to-end slope is shown for comparison
only.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst step with M13
     - End to end with M13
     - Worst step without M13
     - End to end without M13
   * - ss_cold
     - 2.7 MHz/V
     - -1.1 MHz/V
     - 12.7 MHz/V
     - +7.8 MHz/V
   * - tt
     - 3.1 MHz/V
     - -2.3 MHz/V
     - 14.6 MHz/V
     - -13.3 MHz/V
   * - ff_hot
     - 5.3 MHz/V
     - -3.6 MHz/V
     - 28.2 MHz/V
     - -23.7 MHz/V

On the drawn core (``make pushing-compare`` on commit 5d83da0, run of 2026-12-20 at 16:41 UTC, the four drawn
blocks from their reduced extraction and M13 taken out of it as well):

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst step with M13
     - End to end with M13
     - Worst step without M13
     - End to end without M13
   * - ss_cold
     - 2.2 MHz/V
     - -0.4 MHz/V
     - 15.7 MHz/V
     - +7.9 MHz/V
   * - tt
     - 2.7 MHz/V
     - -2.3 MHz/V
     - 16.5 MHz/V
     - -14.6 MHz/V
   * - ff_hot
     - 4.8 MHz/V
     - -3.5 MHz/V
     - 29.9 MHz/V
     - -25.3 MHz/V

M13 takes away most of the pushing at every corner, because at code 0 the amplitude, and with it the
varactors' large-signal capacitance, follows the tank current. What is left comes mostly from VVAR, which
moves 3.8 to 6.0 mV/V against about 540 to 580 MHz/V of varactor gain at code 0, so it falls the same way at
every corner.
