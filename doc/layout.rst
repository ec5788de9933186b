The drawn core
==============

The tank, varactor, bank and bias blocks are drawn in Magic, each by a short Tcl script in ``layout/`` that
places the kit's device generators and paints the wires between them. The divider stays a schematic and
the inductor a model. ``make layout`` writes each block's GDS into ``build/layout``, and ``make reduced``
extracts it with ``signoff extract`` (capacitance only) and merges its parallel fingers and filter segments
into ``build/reduced``, the netlists that every bench of ``signoff/raiband.toml`` simulates. Nothing that
either target writes is committed.

.. image:: raiband_core.png

The picture comes from ``make layout-png`` and shows, from the west, the tank, the varactor, the bank and
the bias block, each with its south edge on one line. The inductor lies to the north. TP, TN and CT leave
the blocks on met5 at their north edges, TP west of each block's axis and TN east of it.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Arrangement
   * - raiband_tank
     - 28.8 x 40.5 um
     - The pair in two rows of eight two-finger units, ABBAABBA over BAABBAAB, with a dummy at each row
       end. The tail in two rows of 32 fingers with end dummies. The fixed MIMs side by side as mirror
       images, each with one top and one bottom plate on each side.
   * - raiband_varactor
     - 83.0 x 56.5 um
     - Two halves, mirror images about the tank's axis, each with its 36.6 um coupling MIM and two rows of
       36 fingers with end dummies, wells tied along both ends of every row and gates contacted at both
       ends. The bias resistors sit beside the axis.
   * - raiband_bank
     - 80.7 x 65.6 um
     - Two mirrored halves of 4 x 4 unit MIMs inside a ring of dummy units on VSS. Bits 2 and 3 fill whole
       columns, bits 0 and 1 share the column next to the axis, and the spare slot is shorted to its own
       tank node. Each bit's switch, pull-down and pull-up cells sit under the array, symmetric about the
       axis.
   * - raiband_bias
     - 286.5 x 258.1 um
     - Transistor rows to the west, the vertical trunks of every net in the middle and the filter and
       supply capacitors to the east. The beta multiplier's mirrors, the eight tail diodes with the fingers
       of M12, and M13 with M14 and its seven parallel units are interdigitated between dummies. The filter
       resistors R8 to R11 are series chains of straight 0.35 um segments under their capacitors.

Each block has a configuration of its own, ``signoff/raiband_<block>.toml``, which includes the locked
corner file of that block and adds one row on the block alone: the pair's conductance over the tank loss
(tank_gm bench, at ss_cold, where the bias gives its least current), the varactor's capacitance ratio, the
bank's bit weights, and VVAR's change per volt of supply (bias_supply bench).

Reduced netlists
----------------

Magic's extraction lists every finger as a device of its own, a few hundred in the bias block. The
reducer (``layout/reduce.tcl``, tested by ``tests/reduce.test``) merges fingers that share nets, model,
width and length into one instance with ``m`` and averages their junction areas, drops dummies whose
terminals are all on one net, and joins unbranched chains of the 0.35 um filter segments into one resistor
of their summed length, moving each inner node's wiring capacitance half to each end of its chain.
Capacitors between the same two nets become one. In the bias block a coupling under 1 fF also goes to VSS
at both of its ends, because its 40 nets were all coupled to each other (about 1,500 capacitors), which made
the circuit matrix dense. The blocks on the tank keep every coupling, since the bank's off switches hold
their nodes only through weak pull-ups and those nodes follow their couplings to the tank (see the note on
the extracted run time). The 1.41 um bias resistors are drawn as single segments, because each segment's
head resistance would raise R2, R3 and R5 by about 4%. The sign-off accepts the reduced netlists only where
they match the schematics and hold at least half of Magic's capacitance.

What the drawing changed
------------------------

The figures below compare the CI run on the schematics of 2026-12-20 with the CI run on the drawn core that
started at 13:16 UTC the same day.

.. list-table::
   :header-rows: 1

   * - Row
     - Schematics
     - Drawn core
   * - band coverage, least margin
     - 64.5 MHz at ff_cold
     - 57.2 MHz at ss_cold
   * - supply pushing, worst step
     - 5.3 MHz/V at ff_hot
     - 4.8 MHz/V at ff_hot
   * - pushing under mismatch
     - 4.3 MHz/V
     - 3.6 MHz/V
   * - start-up to 90% amplitude
     - 116 ns at ss_cold
     - 194 ns at ss_cold
   * - phase noise at 1 MHz
     - -112.3 dBc/Hz at ff_hot
     - -113.1 dBc/Hz at ff_hot
   * - voltage across a filter resistor at done
     - 0.93 mV
     - 2.4 mV
   * - supply current at tt
     - 6.09 mA
     - 6.06 mA

In that run start-up at ss_cold kept only 6 ns of the 200 ns limit. The cause was C7, the PBIAS filter
capacitor, which the supply ramp carried up with VDD and which held the tail off for about 150 ns after the
ramp. C7 is now half its size with R9 twice as long (see the note "Start-up held back by the PBIAS filter
capacitor"), and the datasheet gives the start-up of the design as it stands.
