Tuning-window budget
====================

The window is 0.3 to 1.5 V and calibration runs with VTUNE at 0.9 V. A 16-cycle window of the 32 MHz
reference makes one count worth 32 MHz at the tank, and a bit is kept at 76 counts or more. The code that
calibration picks therefore has f(0.9 V) between 2.400 GHz and 2.432 GHz plus one step. From there the
window must still reach 2.484 GHz upwards and 2.400 GHz downwards after temperature drift (10 MHz) and
supply drift (3 MHz) have been held back.

.. list-table::
   :header-rows: 1

   * - Term
     - Raises f (0.9 to 1.5 V)
     - Lowers f (0.9 to 0.3 V)
   * - band edge from the picked code
     - 84 MHz
     - 32 MHz plus one step, 69 MHz at the largest step
   * - drift held after calibration
     - 13 MHz
     - 13 MHz
   * - total over 0.6 V
     - 97 MHz
     - 82 MHz
   * - least chord of the varactor gain
     - 162 MHz/V
     - 137 MHz/V

Band step and bank
------------------

The step follows from the chord on the lower side, which must hold the band's lower edge plus a step over
0.6 V. With f proportional to C to the power of minus one half, a bank unit of 51 fF per side against about
2.1 pF gives 29 MHz at mid code, 37 MHz at code 0 and 22 MHz at code 15. The bank bench
(``signoff sim signoff/raiband.toml bank``) measures 167 fF per side with every bit off and 957 fF with every
bit on at tt, so one unit is 52.7 fF. Its Q is 49 with every bit on and 17 with every bit off, where the off
switches' junctions set the loss.

The span must put f(code 0) above 2.432 GHz plus a step and f(code 15) below 2.400 GHz at every corner,
with about 120 MHz of spread either way at a fixed code. The fixed capacitance in the tank (two 8.67 um MIM
capacitors across the tank) was chosen so that both ends sit about equally far outside the band at tt.

Varactor gain
-------------

The varactor bench (``signoff sim signoff/raiband.toml varactor``) gives, per side at tt and 2.442 GHz,
957 fF at 0.3 V and 382 fF at 1.5 V, with the steepest part between 0.9 and 1.2 V because the gates sit at
VVAR, about 1.25 V. On the tank's large swing this flattens into the following chords (model bench at tt, CI run of 2026-12-19).

.. list-table::
   :header-rows: 1

   * - Code
     - f at 0.3 V
     - f at 0.9 V
     - f at 1.5 V
     - Chord below 0.9 V
     - Chord above 0.9 V
   * - 0
     - 2541.7 MHz
     - 2682.9 MHz
     - 2957.5 MHz
     - 235 MHz/V
     - 458 MHz/V
   * - 8
     - 2316.2 MHz
     - 2413.8 MHz
     - 2632.9 MHz
     - 163 MHz/V
     - 365 MHz/V
   * - 15
     - 2154.7 MHz
     - 2232.1 MHz
     - 2412.9 MHz
     - 129 MHz/V
     - 301 MHz/V

The chord above 0.9 V is more than twice the 162 MHz/V it needs. The chord below 0.9 V meets 137 MHz/V at
the low and middle codes and falls to 129 MHz/V at code 15, where the varactor is the smallest share of the
tank. No corner picks a code above 12. At code 12 the step is about 24 MHz, so the lower side needs
115 MHz/V, and the model bench measured 126 MHz/V at ff_cold and 157 MHz/V at ff_hot. Adjacent codes
overlap by about ten steps across the window.

Picked codes and margins (model bench, picked code on transistors at 0.3 and 1.5 V, CI run of 2026-12-19):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - f at 0.3 V
     - f at 1.5 V
     - Margin
   * - tt
     - 8
     - 2315.6 MHz
     - 2630.3 MHz
     - 84.4 MHz
   * - ss_cold
     - 2
     - 2390.1 MHz
     - 2763.3 MHz
     - 9.9 MHz
   * - ss_hot
     - 5
     - 2298.0 MHz
     - 2620.2 MHz
     - 102.0 MHz
   * - ff_cold
     - 12
     - 2331.7 MHz
     - 2631.5 MHz
     - 68.3 MHz
   * - ff_hot
     - 12
     - 2319.9 MHz
     - 2598.1 MHz
     - 80.1 MHz

The ss_cold margin of 9.9 MHz is the smallest. There the picked code's f(0.9 V) of 2460 MHz sits near the
top of its interval, and the chord below 0.9 V is 117 MHz/V, so the lower band edge is reached with little
to spare.

Codes at 0.9 V
--------------

Model bench at tt, CI run of 2026-12-19:

.. list-table::
   :header-rows: 1

   * - Code
     - 0
     - 2
     - 4
     - 6
     - 8
     - 10
     - 12
     - 14
     - 15
   * - f (MHz)
     - 2682.9
     - 2606.6
     - 2537.7
     - 2474.0
     - 2413.8
     - 2358.5
     - 2305.8
     - 2256.1
     - 2232.1
