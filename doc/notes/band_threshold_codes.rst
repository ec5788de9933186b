Band coverage at a count on the threshold
=========================================

The model bench judged band_coverage at the code that its playback of the transistors' table picked. At
ss_cold code 4 ran at 2434.27 MHz at 0.9 V, which is 76.07 counts, so the playback kept bit 2 and picked
code 4, with a band margin of 57.21 MHz. A review run of the whole circuit with the logic in d_cosim at
ss_cold cleared that bit instead and ended on code 3, with 23.95 MHz.

Cause. A count within one of the threshold can be read on either side. The window's phase against FDIV,
the synchronisers at both ends of the window and the tank's settling in the reference cycle after a code
change each move it, so both codes are outcomes of a correct calibration. The playback follows one of them,
and the row took the better one.

Fix. The bench walks the search from the MSB on the table at 0.9 V with both outcomes of every trial
within one count of 76, and runs the window's ends on transistors at every code on which it can end.
band_coverage, the model's margin and the datasheet's error after calibration take the worst of them. Two
trials lie in that zone at both corners that were run, so the search can end on three codes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trials within one count
     - Codes and band margin
     - Playback's code
   * - tt
     - code 8 at 76.03, code 9 at 75.18
     - 7: 54.68 MHz, 8: 80.51 MHz, 9: 104.79 MHz
     - 9
   * - ss_cold
     - code 4 at 76.07, code 5 at 75.01
     - 3: 25.92 MHz, 4: 57.21 MHz, 5: 86.58 MHz
     - 4

These come from ``signoff sim signoff/raiband.toml model`` at tt and at ss_cold on the bench of commit
df450a7, started 2026-12-20 at 23:46 UTC. band_coverage is now 54.68 MHz at tt, against 104.79 MHz before, and
25.92 MHz at ss_cold, near the whole circuit's 23.95 MHz at code 3. The model's own margin is 50.42 MHz (code
7) at tt and 22.74 MHz (code 3) at ss_cold.

A single transient through every code's ends read low after a code change that raises the frequency. At tt and
1.5 V, code 7 after code 8 read 5.8, 1.3 and 0.1 MHz below its settled 2676.3 MHz at 45, 105 and 220 ns, while
code 8 after code 7 was within 0.4 MHz at 105 ns. Each code therefore has a run of its own, as the picked code
had before, and code 4 at ss_cold gives the same 2342.79 and 2713.31 MHz as the run before the change.
