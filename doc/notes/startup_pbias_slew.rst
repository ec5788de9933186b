Start-up held back by the PBIAS filter capacitor
================================================

The drawn core started in 194 ns at ss_cold against a limit of 200 ns, and between 180 and 210 ns over the
ten fixed mismatch samples there. A probe of the bias after the supply ramp (scratch run on the extracted
blocks, 2026-12-20) showed the bias core running about 50 ns after the ramp, while PBIAS stayed near VDD
until 150 ns and then slewed down at about 10 mV/ns, so the tail turned on only 150 ns after the ramp.

Cause. C7 is returned to VDD, so the ramp carries PBIAS up with the supply, and only M11's current pulls
it down through the bypass. At ss_cold M11 sinks about 210 uA, and C7's 21 pF needs 1.36 V across it before
the tail conducts.

Fix. C7 is half its size and R9 twice as long, which keeps the filter's corner. The tail now turns on about
70 ns sooner at ss_cold, and the start-up bench reads 148 ns there and 46 to 136 ns at the other corners
(``signoff sim`` of the start-up bench, 2026-12-20). R9's own noise on PBIAS is higher with the smaller
capacitor, and the current term of the phase-noise estimate reads -119.7 dBc/Hz or lower at every corner in
the same run.
