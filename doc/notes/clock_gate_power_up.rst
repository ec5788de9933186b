Unknown clock gate after power-up in the gate-level reset test
==============================================================

The gate-level reset test of the routed raiband_cal counted 3873 unknown output bits, all from the instance
whose fdiv is held high from power-up. The RTL reset test of the same stimulus counted none.

Cause. Nothing resets the latch inside the kit's integrated clock gate, and it loads only while fdiv is low.
With fdiv high from the start, the kit's cell model keeps the latch unknown, the gated clock is unknown, and
the counters behind it turn unknown once their next value differs from their present one. On silicon the
latch powers up at 0 or 1, and with fdiv held high the gated clock then stays still either way, so the
outputs, which come from clk_ref registers that reset clears, are defined.

Fix. The gate-level test sets the latch to 0 in one run and to 1 in another until fdiv first falls, and
counts the unknown outputs of both runs. Both give 0. No change was made to the RTL, because the unknown
belongs to the simulation model and not to the circuit.
