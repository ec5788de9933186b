No cascode for the PBIAS mirror at 1.62 V
=========================================

The plan asks for cascoded mirrors so that PBIAS does not follow the supply. At ss_cold and 1.62 V, PBIAS
sits at 0.26 V because the tail's 5 / 0.5 um fingers need 1.36 V of source-gate voltage, which leaves no room
for a cascode under the sink M11.

Cause. The pfet_01v8 threshold of about 1 V at the slow corner, with the tail sized for its drain headroom.

Fix. M11 stays without a cascode. Its channel-length modulation moves the tail current by about 460 uA/V,
against 190 uA/V from the tail's own. M13 is referenced to the cascoded copy of the core current, so it
absorbs both, and the tank current moves 7.7 uA/V at tt with M13 against 650 uA/V with M13's gate grounded
(DC sweep of the bias block with its DC load, tt).
