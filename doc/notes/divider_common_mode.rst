Divider stuck with the buffer's loads at VDD
============================================

With the CML buffer's loads tied to VDD, the static divide-by-2 stayed still at tt and 2.442 GHz with 4 um
latch pairs, and with the final sizes it divided by 7.99 at ff_hot and 3.1 GHz (divider bench).

Cause. The buffer drives the latches' clock pairs DC-coupled. With equal common modes on the clock and latch
pairs the clock pair never switches fully off.

Fix. A shared 220 ohm resistor between VDD and the buffer's loads lowers the clock common mode by about
0.25 V, with latch pairs of 8 um and clock pairs of 10 um.

A second failure of the same block: the CML-to-CMOS inverter, biased at its own trip point, gave only 0.39 V
of swing at ss_cold and 1.55 GHz from the latches' 0.4 V, because pfet_01v8 needs about 1 V of gate drive at
that corner. A 0.2 mA preamplifier with 5.5 kohm loads now gives it 0.6 V or more.

A symmetric netlist can also sit at its balanced DC point without dividing (ratio 12 from the TSPC alone at
tt in an early cut). One slave load is 3% longer than its twin so the simulation leaves that point, as
silicon would through mismatch.
