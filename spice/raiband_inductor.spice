.subckt raiband_inductor TP TN CT VSS half=1.25n coupling=0.6 loss=3.07 shunt=25f
* 2 x half x (1 + coupling) = 4.0 nH differential
lp TP np {half}
ln nn TN {half}
kpn lp ln {coupling}

* series loss per half: Q = 10 at 2.442 GHz
rp np tap {loss}
rn nn tap {loss}

* zero-volt probe of the current into the centre tap, for the noise bench
vtap tap CT 0

* winding capacitance to the substrate, per side
cp TP VSS {shunt}
cn TN VSS {shunt}
.ends raiband_inductor
