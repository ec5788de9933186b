Supply pushing with and without M13
===================================

``make pushing-compare`` runs the pushing bench at ss_cold, tt and ff_hot on the netlists as built and on a
copy whose bias block has M13 taken out, so that the whole tail current flows into the tank. The figures
below come from its run of 2026-12-19. The worst step is the largest slope between neighbouring points
0.06 V apart over 1.62 to 1.98 V, which is the figure of the pushing row. The end-to-end slope is shown for
comparison only.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst step with M13
     - End to end with M13
     - Worst step without M13
     - End to end without M13
   * - ss_cold
     - 1.2 MHz/V
     - -0.7 MHz/V
     - 18.3 MHz/V
     - +15.1 MHz/V
   * - tt
     - 4.0 MHz/V
     - -2.9 MHz/V
     - 4.8 MHz/V
     - -4.5 MHz/V
   * - ff_hot
     - 14.3 MHz/V
     - -7.3 MHz/V
     - 29.5 MHz/V
     - -21.0 MHz/V

M13 takes away most of the pushing at both extremes, where the tank's amplitude makes the frequency depend on
its current. At tt the frequency hardly depends on the tank current, so M13 changes little there. What is
left at ff_hot comes from VVAR, whose string runs out of headroom at 1.62 V and moves 24 mV/V between 1.62
and 1.68 V (operating-point sweep of the macro at ff_hot), against about 420 MHz/V of varactor gain.
