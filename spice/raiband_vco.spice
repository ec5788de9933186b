.include raiband_inductor.spice

.subckt raiband_vco VDD VSS VTUNE CODE0 CODE1 CODE2 CODE3 LOP LON FDIV DONE
xtank VDD VSS TP TN CT PBIAS raiband_tank
xvaractor TP TN VTUNE VVAR VSS raiband_varactor
xbank TP TN CODE0 CODE1 CODE2 CODE3 VOFF VDD VSS raiband_bank
xbias VDD VSS PBIAS NBIAS VOFF VVAR VBUF m13_drain DONE raiband_bias
xdivider VDD VSS TP TN NBIAS VBUF LOP LON FDIV raiband_divider
xinductor bus_tp bus_tn bus_ct VSS raiband_inductor

* zero-volt probe of the compensating current, which the benches print
vm13 CT m13_drain 0

* tank bus, core to inductor: 100 um of 25 um met5 per side, 4 squares at the kit's 29 mohm per square,
* and 2500 um2 at 6.32 aF/um2 with 250 um of edge at 38.85 aF/um; Q stays 9.63 with it
rbustp TP bus_tp 0.116
rbustn TN bus_tn 0.116
cwtp TP VSS 26f
cwtn TN VSS 26f
* centre tap to the tail and M13: 100 um of 10 um met5, 10 squares
rbusct CT bus_ct 0.29
cwct CT VSS 15f

* bias lines across the core
cwpbias PBIAS VSS 15f
cwnbias NBIAS VSS 10f
cwvoff VOFF VSS 10f
cwvvar VVAR VSS 10f
cwvbuf VBUF VSS 5f

* inputs from the macro's edge
cwvtune VTUNE VSS 30f
cwcode0 CODE0 VSS 10f
cwcode1 CODE1 VSS 10f
cwcode2 CODE2 VSS 10f
cwcode3 CODE3 VSS 10f
cwdone DONE VSS 10f

* outputs to the macro's edge
cwlop LOP VSS 15f
cwlon LON VSS 15f
cwfdiv FDIV VSS 10f
.ends raiband_vco
