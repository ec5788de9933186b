Open drains from off-grid vias
==============================

An early drawn bias block passed Magic's DRC but failed LVS with M41's drains open.

Cause. Finger widths whose half falls off the 5 nm grid (24.285 and 9.835 um) placed some via1 boxes at
coordinates that rounded to 0.255 um, smaller than a via cut, so Magic wrote the via's metal but no cut.

Fix. Parallel parts of M41, M24 and M25 have widths whose half lies on the grid (M41 is seven parts of
24.29 um, M24 and M25 six of 9.83 um, all within 0.1% of the schematic's totals), and pad centres snap to
the grid.
