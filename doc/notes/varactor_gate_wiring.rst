Varactor ratio of the drawn block
=================================

The drawn varactor's capacitance ratio is lower than the schematic's: 2.23 at tt and 2.10 at ff_cold after
the fix below, against 2.51 at tt on the schematic and the project's own limit of 2 (varactor_ratio bench,
2026-12-20). The first drawn cut was lower still.

Cause. Fixed capacitance on the gate node, in series with the coupling MIM, dilutes the swing: the
poly-to-contact fringe of 72 fingers (about 40 fF), the gate bars and taps (24 fF), and in the first cut an
m2 strap over the gate bars that added 12 fF from each gate node to VTUNE.

Fix. The gate bars stay on m1 alone, without the strap. Gate-side wiring added later must be checked
against the ratio, which keeps only about 5% of margin at ff_cold.
