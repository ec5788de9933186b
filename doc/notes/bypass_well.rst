Bypass pfets with their well on the regulator's node
====================================================

The first attempt at taking the supply off VVAR moved the well of the bypass pfets M52 and M72 from VDD to
vvar_raw. VVAR's fast answer to the supply fell from 11 to 5.1 mV/V, but the control term of the phase-noise
estimate rose by about 4 dB, from -116.6 to -112.8 dBc/Hz at tt (scratch runs of ``.noise`` on an edited
extraction, 2026-12-20).

Cause. vvar_raw carries the regulator's noise unfiltered, and the drain and source junctions of the pfets
coupled it onto VVAR past R8. With the well at VDD, which .noise treats as quiet, that path does not exist.

Fix. The wells stay on VDD and the pfets are made small instead (40 um and 20 um of width), which lowers
both their supply coupling and their charge at DONE. The control term is back at -116.6 dBc/Hz at tt.
