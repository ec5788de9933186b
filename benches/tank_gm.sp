Raiband tank: pair conductance against the tank loss at 2.442 GHz with the least tail current

vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* two replica fingers with 50 uA set the tail to 1.6 mA, the least that the bias block gives
ibias pbias 0 50u
xreplica1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
xreplica2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1

* DC path from the centre tap, open at the tank frequency
lchoke_p ct tp 10u
lchoke_n ct tn 10u

xdut vdd 0 tp tn ct pbias raiband_tank

* 1 A driven into TP and out of TN, so that v(tp) - v(tn) is the differential impedance
itest tn tp dc 0 ac 1

.control
set num_threads=1
op
* supply current less the replica's 50 uA
let tail_ma = -i(vsupply) * 1e3 - 0.05
echo tail_ma = $&tail_ma

ac lin 1 2.442e9 2.442e9
* 614 ohm is the tank's differential loss, Q w L for Q = 10 and 4.0 nH
let admittance = 1 / (v(tp) - v(tn))
let gm_ratio = -real(admittance) * 614
echo gm_ratio = $&gm_ratio
.endc
.end
