Start-up slowed by the bias filters
===================================

The first bias with filters reached 90% of the tank's final amplitude 384 ns after the supply ramp at
ss_cold, against 200 ns (start-up bench, schematics). Probing the bias during the ramp showed three causes.

Cause. C7, the PBIAS filter capacitor, is returned to VDD so that the tail ignores supply ripple. The ramp
carries PBIAS up with VDD, and only M11's 77 uA pulled it back down through the bypass. The nfet bypass on
PBIAS stayed off while PBIAS sat near VDD, and the pfet bypass on VVAR stayed off while VVAR started from
zero, so those capacitors charged through their 1 to 2 Mohm resistors. The big VVAR source first hung on the
core's pmos gate, 12 pF that delayed the core's own start to 200 ns, and its cascode gate settled through
an 8 uA sink.

Fix. M11 sinks four times as much, with eight PBIAS diode fingers to keep the tail's ratio, every bypass is
a transmission gate, the VVAR source has its own local mirror (M41) and its cascode bias 1.5 units (M44).
The start-up bench now reads 116 ns at ss_cold and 40 to 46 ns at ff_cold and ff_hot (CI run of
2026-12-20), and a probe of the bias at ss_cold showed every node settled about 350 ns after the ramp,
before calibration's first window opens (scratch run).
