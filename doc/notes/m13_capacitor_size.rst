Size of M13's supply capacitor
==============================

C9 was first sized at 1.2 pF on an edited copy of the old extraction, with C7 halved and C9 added by hand,
where it balanced the fast pushing at every corner within 2.2 MHz/V. Drawn, the same 1.2 pF overcompensated:
the pushing_fast bench read -6.7 MHz/V at ss_cold and +4.4 MHz/V at ff_cold, with the tank current falling
121 and 236 uA/V where it should stay (``signoff sim`` of pushing_fast, 2026-12-20).

Cause. The edited copy kept the old C7's parasitics, 189 fF from PBIAS to VSS under its bottom plate. The
drawn C7 has half the plate and 95 fF, so PBIAS follows the supply more closely, and the tail moves less
on a fast step than the copy said.

Fix. C9 was sized on the drawn block at 0.9, 1.0 and 1.2 pF. The worst corner moved from ss_cold to ff_hot
as it shrank, and 1.0 pF gave the lowest worst case (scratch runs on the extracted block, then the
pushing_fast bench, 1.2 to 2.3 MHz/V).
