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
(``signoff sim signoff/raiband.toml bank``) measured 167 fF per side with every bit off and 957 fF with every
bit on at tt on the schematic, so one unit was 52.7 fF, with a Q of 49 with every bit on and 17 with every
bit off, where the off switches' junctions set the loss. On the drawn bank (signoff sim at tt, 2026-12-20)
it measures 282 fF and 1040 fF, so one unit is 50.5 fF, with a Q of 48 with every bit on and 34 with every
bit off. The drawn bank's extra 115 fF at code 0 is wiring and plate fringe that every code carries.

The span must put f(code 0) above 2.432 GHz plus a step and f(code 15) below 2.400 GHz at every corner,
with about 120 MHz of spread either way at a fixed code. The fixed capacitance in the tank (two MIM
capacitors across the tank) was chosen so that both ends sit about equally far outside the band at tt. They
were 8.67 um on the schematics and are 6.9 um since the blocks were drawn, which returned code 8 at 0.9 V to
its schematic frequency (see the note on the drawn tank capacitance). The figures below up to "On the drawn
core" come from the schematics.

Varactor gain and VVAR
----------------------

The varactor bench (``signoff sim signoff/raiband.toml varactor``) gives, per side at tt and 2.442 GHz,
957 fF at 0.3 V and 382 fF at 1.5 V with its gates held at 1.25 V, with the steepest part about 0.3 V below
the gate bias. VVAR sets where that part falls in the window. It must keep the tank's swing out of inversion
at 1.5 V, which needs about 1.07 V at -40 C and 1.27 V at 85 C at code 0, and it should be as low as that
allows at ss_cold, where the window's low side is shortest. VVAR therefore rises with temperature, from
1.13 V at ss_cold through 1.18 V at tt to 1.28 V at ss_hot (see the note on the fold limit). On the tank's
large swing the curve flattens into the following chords (model bench at tt, schematics, 2026-12-20).

.. list-table::
   :header-rows: 1

   * - Code
     - f at 0.3 V
     - f at 0.9 V
     - f at 1.5 V
     - Chord below 0.9 V
     - Chord above 0.9 V
   * - 0
     - 2547.9 MHz
     - 2705.8 MHz
     - 2977.4 MHz
     - 263 MHz/V
     - 453 MHz/V
   * - 8
     - 2317.5 MHz
     - 2431.4 MHz
     - 2643.0 MHz
     - 190 MHz/V
     - 353 MHz/V
   * - 15
     - 2154.8 MHz
     - 2245.5 MHz
     - 2419.0 MHz
     - 151 MHz/V
     - 289 MHz/V

Both chords exceed what the window needs (137 and 162 MHz/V) at every code at tt. ``make fold-sweep``
(run of 2026-12-20, schematics) stepped VTUNE from 0.3 to 1.5 V in 0.1 V steps at codes 0, 8 and 15 at every
corner, and every step rose. The least rise at the top of the window was 8.4 MHz, at code 0 at ff_hot
between 1.4 and 1.5 V, and the least anywhere 3.7 MHz, at code 15 at ss_cold at the bottom.

Picked codes and margins (model bench, picked code on transistors at 0.3 and 1.5 V, schematics,
2026-12-20):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - f at 0.3 V
     - f at 1.5 V
     - Margin
   * - tt
     - 8
     - 2317.5 MHz
     - 2643.3 MHz
     - 82.5 MHz
   * - ss_cold
     - 4
     - 2329.0 MHz
     - 2698.2 MHz
     - 71.0 MHz
   * - ss_hot
     - 5
     - 2298.3 MHz
     - 2630.9 MHz
     - 101.7 MHz
   * - ff_cold
     - 12
     - 2335.5 MHz
     - 2649.7 MHz
     - 64.5 MHz
   * - ff_hot
     - 12
     - 2323.8 MHz
     - 2608.6 MHz
     - 76.3 MHz

The least margin, 64.5 MHz at ff_cold, is set by the high side. The first cut's 9.9 MHz at ss_cold has grown
to 71.0 MHz, because the lower VVAR there moves the steep part of the curve below 0.9 V.

Codes at 0.9 V
--------------

Model bench at tt, schematics, 2026-12-20:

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
     - 2705.8
     - 2629.5
     - 2558.7
     - 2493.2
     - 2431.4
     - 2374.6
     - 2320.7
     - 2269.8
     - 2245.5

On the drawn core
-----------------

The CI run of 2026-12-20 that started at 13:16 UTC simulated the tank, varactor, bank and bias blocks as
their reduced extractions. Its model bench gave the picked codes and margins below. The tuning sweep at
codes 0, 8 and 15 (0.3, 0.9 and 1.1 to 1.5 V in 0.1 V steps, as in CI) rose at every step at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - f at 0.3 V
     - f at 1.5 V
     - Margin
   * - tt
     - 9
     - 2295.2 MHz
     - 2606.7 MHz
     - 104.8 MHz
   * - ss_cold
     - 4
     - 2342.8 MHz
     - 2713.3 MHz
     - 57.2 MHz
   * - ss_hot
     - 5
     - 2313.9 MHz
     - 2648.0 MHz
     - 86.1 MHz
   * - ff_cold
     - 12
     - 2326.4 MHz
     - 2631.7 MHz
     - 73.6 MHz
   * - ff_hot
     - 12
     - 2316.4 MHz
     - 2593.7 MHz
     - 83.6 MHz

The least margin, 57.2 MHz at ss_cold, is set by the low side. At tt the codes at 0.9 V run from 2697.6 MHz
at code 0 through 2433.3 MHz at code 8 to 2254.2 MHz at code 15. Against the schematics, code 0 at 1.5 V
sits 15 MHz lower and code 15 at 0.3 V 8 MHz higher, because the drawn bank adds more capacitance with its
switches off (115 fF per side at code 0) than with them on (83 fF at code 15).
