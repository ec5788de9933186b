Varactor loss from fingered devices
===================================

The first tank with 96 varactor fingers per side drawn as one device (``nf=96``) stopped oscillating at low
VTUNE. An AC run of the varactor alone at 2.45 GHz and 1.25 V gate to 0.3 V well gave a Q of 1.5 with
``nf=96`` and 135 for one 5 / 0.5 um finger.

Cause. The kit's pfet_01v8 card uses ``rbodymod = 1``, whose body resistances do not scale with the number
of fingers, so the accumulation charge of all 96 fingers flows through one finger's body resistance.

Fix. Varactors, pair, tail and bank switches are separate devices (``mult``), each with its own body
network. The pair's drain admittance changed by 12% between the two forms, the varactor's by a factor of 60.
The drawn layout will place well ties beside every varactor finger, which is what the separate devices model.
