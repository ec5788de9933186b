Settling of the varactor drive in the model's block simulations
===============================================================

The block simulations drive the varactor on its own tank nodes and step VTUNE between points. A trial
at tt with 20 ns per point read 847 fF per side at 0.9 V after a point at 0.3 V, and 804 fF at the same
point 40 ns after the operating point.

Cause. The varactor gates take up charge from VVAR when the tuning voltage moves, and VVAR's bypassed
filter returns it with a time constant near 12 ns. A hold of 0.9 V after a 0.6 V step read 1.0628, 1.0118,
1.0020 and 1.0016 pF (both sides together) at 20, 43, 66 and 89 ns.

Fix. The tuning points run upward in 0.1 V steps, so that each step disturbs the gates by a sixth as much,
and each gets 30 ns, by when the error of a 0.6 V step has fallen below 2%. The first point of each
amplitude gets 60 ns, and the first point of the run 40 ns from the operating point. The time step was checked at the
same time: a run at 10 ps gave frequencies within 1.3 MHz of the run at 20 ps at every code (both through the
prototype of the model's equations, at tt), so the deck runs at 20 ps with the trapezoidal reading of each
capacitor taken out.
