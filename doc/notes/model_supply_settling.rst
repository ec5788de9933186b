Supply steps in the model's block simulations
=============================================

The first version of the model's block simulations stepped the supply inside the one transient, from
1.80 V to 1.62 V and then to 1.98 V, and read each point 25 ns after its step. It gave a tank current
slope of 1.7 mA/V and a capacitance slope of 114 fF/V per side at tt, which put the model's pushing near
80 MHz/V against 2.7 MHz/V on transistors (trial run of the block deck at tt).

Cause. The bias had not settled 25 ns after a supply step. M13 carried 0.418 mA at 1.62 V in that run,
where the pushing bench, which starts each supply from its own operating point and waits 100 ns, reads
0.362 mA. Its gate moves only as fast as the replica's nodes recharge, so the compensation was caught
halfway.

Fix. The supply points are no longer steps. The first two points of the schedule, at the pushing code and
0.9 V, are simulated again at 1.62 V and 1.98 V, each from its own operating point, as the pushing deck does.
The temperature points are taken the same way.
