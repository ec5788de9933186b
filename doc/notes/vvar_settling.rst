Slow settling of VVAR after start-up and code changes
=====================================================

Two runs of the whole macro at tt showed the tank frequency drifting long after it should have settled.
After a kick from the operating point, the frequency at code 8 and 0.9 V fell from 2427 MHz at 90 ns to
2409 MHz at 375 ns and was still moving. After a code change from 7 to 8 at 100 ns, it overshot to 2438 MHz
and then fell by 20 MHz over the next 280 ns (scratch runs of the model bench's deck with one step).

Cause. VVAR came straight from the bias string, whose source resistance is about 20 kohm. When the tank
starts, its common mode falls by about 0.19 V and pulls the varactor gates down through the coupling
capacitors. The gates then draw about 1 pC from VVAR, which dipped by 68 mV and recovered with a time
constant near 250 ns. The bank's off-state pull-ups shared the same string through VOFF. After a code change
the released plates draw about 0.8 pC, which pulled VOFF down by 0.11 V and VVAR by 30 mV.

Fix. VOFF has its own string (M30 to M32, four core units into 6.5 kohm and a diode), so a code change no
longer reaches VVAR. VVAR is buffered by an lvt pfet follower (M40) whose gate sits one lvt threshold below
the string, set by a replica (M35). The replica's current is returned to the string by M33, so the string
carries its old current. The replica and the follower have their bodies on their sources, because with their
bodies on VDD the body effect moved VVAR by 20 mV/V. The frequency now settles within 2 MHz 120 ns after a
kick and within 1 MHz 40 ns after a code change. VVAR moves 7.1 mV/V and VOFF 1.2 mV/V over 1.62 to 1.98 V at tt
(operating-point sweep of the macro).

The follower and its replica were later replaced by a shunt level shifter with its own cascoded source,
because the string feeding the replica had no room at 1.62 V (see the notes on the VVAR source and on the
fold limit).
