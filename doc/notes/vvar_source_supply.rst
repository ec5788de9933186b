VVAR followed the supply
========================

With the first cut's cascoded string, VVAR moved 24 mV/V between 1.62 and 1.68 V at ff_hot and 8 mV/V above,
and with the varactors turning VVAR into frequency at about 510 MHz/V at code 0 that alone gave 14.5 MHz/V of
pushing there. The first shunt level shifter that replaced it, fed by one uncascoded pfet, moved VVAR
9.2 mV/V at tt, and a cascode with 0.14 V of drain room for the source moved it 19 mV/V at ff_hot (DC sweeps
of the macro's bias, scratch runs).

Cause. VVAR sits 0.33 V below the supply at ss_hot and ff_hot at 1.62 V. A pfet source that shares that room
with a cascode is in its knee when its current density is high, and its current then follows the supply;
the shunt turns that current into VVAR through 1/gm.

Fix. The source is two pfets of 700 / 1 um with two cascodes of 700 / 0.5 um, at half the current density,
with 0.17 V of drain room set by R12 and M43. The shunt is wide (160 / 1 um, lvt), so its gm is large for
its current. VVAR now moves at most 6.0 mV/V (ff_hot, 1.62 to 1.68 V) and 3.8 to 5 mV/V elsewhere (DC sweeps, scratch
runs), and the pushing bench reads 2.2 to 5.3 MHz/V at code 0 over the five corners (CI run of 2026-12-20,
schematics).
