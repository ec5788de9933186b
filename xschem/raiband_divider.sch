v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ac coupling and cml buffer} 0 -900 0 0 0.4 0.4 {}
T {98 fF, TP sees about 16 fF} -20 -640 0 0 0.2 0.2 {}
T {22 kohm, light load on the tank} -20 -340 0 0 0.2 0.2 {}
T {98 fF, TN sees about 16 fF} -20 -40 0 0 0.2 0.2 {}
T {22 kohm, light load on the tank} -20 260 0 0 0.2 0.2 {}
T {220 ohm, lowers LO common mode} 655 -640 0 0 0.2 0.2 {}
T {420 ohm, bandwidth into 100 fF} 430 -340 0 0 0.2 0.2 {}
T {420 ohm, bandwidth into 100 fF} 880 -340 0 0 0.2 0.2 {}
T {wide for low Vgs, tail headroom} 430 -40 0 0 0.2 0.2 {}
T {wide for low Vgs, tail headroom} 880 -40 0 0 0.2 0.2 {}
T {24 times the reference, 1.2 mA} 655 260 0 0 0.2 0.2 {}
T {rshift drops the LO common mode by about 0.25 V so that
the latch clock pairs switch fully off at ff} 0 500 0 0 0.25 0.25 {}
T {master latch} 1600 -900 0 0 0.4 0.4 {}
T {1.23 kohm, 0.5 V swing} 2030 -640 0 0 0.2 0.2 {}
T {1.23 kohm, 0.5 V swing} 2480 -640 0 0 0.2 0.2 {}
T {wide for low Vgs, clock headroom} 1580 -340 0 0 0.2 0.2 {}
T {wide for low Vgs, clock headroom} 2030 -340 0 0 0.2 0.2 {}
T {matches the track pair} 2480 -340 0 0 0.2 0.2 {}
T {matches the track pair} 2930 -340 0 0 0.2 0.2 {}
T {low on resistance switch} 1805 -40 0 0 0.2 0.2 {}
T {low on resistance switch} 2705 -40 0 0 0.2 0.2 {}
T {8 times the reference, 0.4 mA} 2255 260 0 0 0.2 0.2 {}
T {slave latch} 3600 -900 0 0 0.4 0.4 {}
T {1.23 kohm, 0.5 V swing} 4030 -640 0 0 0.2 0.2 {}
T {3% long, see note} 4480 -640 0 0 0.2 0.2 {}
T {wide for low Vgs, clock headroom} 3580 -340 0 0 0.2 0.2 {}
T {wide for low Vgs, clock headroom} 4030 -340 0 0 0.2 0.2 {}
T {matches the track pair} 4480 -340 0 0 0.2 0.2 {}
T {matches the track pair} 4930 -340 0 0 0.2 0.2 {}
T {low on resistance switch} 3805 -40 0 0 0.2 0.2 {}
T {low on resistance switch} 4705 -40 0 0 0.2 0.2 {}
T {8 times the reference, 0.4 mA} 4255 260 0 0 0.2 0.2 {}
T {rload_slave_n is 3% longer than rload_slave_p so that a balanced
transient leaves the dc point, where a symmetric divider can stay
without dividing. the offset is small against the 0.5 V swing} 3600 500 0 0 0.25 0.25 {}
T {cml to cmos} 5600 -900 0 0 0.4 0.4 {}
T {5.5 kohm, swing for the inverter} 5580 -640 0 0 0.2 0.2 {}
T {5.5 kohm, swing for the inverter} 6030 -640 0 0 0.2 0.2 {}
T {small load on the slave} 5580 -340 0 0 0.2 0.2 {}
T {small load on the slave} 6030 -340 0 0 0.2 0.2 {}
T {4 times the reference, 0.2 mA} 5805 -40 0 0 0.2 0.2 {}
T {50 fF against about 8 fF of gate} 6480 -340 0 0 0.2 0.2 {}
T {51 kohm, biases at the trip point} 6480 -40 0 0 0.2 0.2 {}
T {pfet Vth near 1 V, 4 times nfet} 6930 -340 0 0 0.2 0.2 {}
T {small crowbar current} 6930 -40 0 0 0.2 0.2 {}
T {pfet Vth near 1 V, 4 times nfet} 7380 -340 0 0 0.2 0.2 {}
T {drives the first tspc clock} 7380 -40 0 0 0.2 0.2 {}
T {tspc divide-by-2, stage 1} 8000 -900 0 0 0.4 0.4 {}
T {pfet twice nfet} 7980 -640 0 0 0.2 0.2 {}
T {pfet twice nfet} 7980 -340 0 0 0.2 0.2 {}
T {minimum for speed} 7980 -40 0 0 0.2 0.2 {}
T {pfet twice nfet} 8430 -640 0 0 0.2 0.2 {}
T {minimum for speed} 8430 -340 0 0 0.2 0.2 {}
T {minimum for speed} 8430 -40 0 0 0.2 0.2 {}
T {pfet twice nfet} 8880 -640 0 0 0.2 0.2 {}
T {minimum for speed} 8880 -340 0 0 0.2 0.2 {}
T {minimum for speed} 8880 -40 0 0 0.2 0.2 {}
T {tspc divide-by-2, stage 2} 9600 -900 0 0 0.4 0.4 {}
T {pfet twice nfet} 9580 -640 0 0 0.2 0.2 {}
T {pfet twice nfet} 9580 -340 0 0 0.2 0.2 {}
T {minimum for speed} 9580 -40 0 0 0.2 0.2 {}
T {pfet twice nfet} 10030 -640 0 0 0.2 0.2 {}
T {minimum for speed} 10030 -340 0 0 0.2 0.2 {}
T {minimum for speed} 10030 -40 0 0 0.2 0.2 {}
T {pfet twice nfet} 10480 -640 0 0 0.2 0.2 {}
T {minimum for speed} 10480 -340 0 0 0.2 0.2 {}
T {minimum for speed} 10480 -40 0 0 0.2 0.2 {}
T {tspc divide-by-2, stage 3} 11200 -900 0 0 0.4 0.4 {}
T {pfet twice nfet} 11180 -640 0 0 0.2 0.2 {}
T {pfet twice nfet} 11180 -340 0 0 0.2 0.2 {}
T {minimum for speed} 11180 -40 0 0 0.2 0.2 {}
T {pfet twice nfet} 11630 -640 0 0 0.2 0.2 {}
T {minimum for speed} 11630 -340 0 0 0.2 0.2 {}
T {minimum for speed} 11630 -40 0 0 0.2 0.2 {}
T {pfet twice nfet} 12080 -640 0 0 0.2 0.2 {}
T {minimum for speed} 12080 -340 0 0 0.2 0.2 {}
T {minimum for speed} 12080 -40 0 0 0.2 0.2 {}
T {output} 12800 -900 0 0 0.4 0.4 {}
T {pfet Vth near 1 V, 4 times nfet} 12780 -340 0 0 0.2 0.2 {}
T {one kit cell input load} 12780 -40 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=TP}
C {devices/ipin.sym} -400 -510 0 0 {name=p4 lab=TN}
C {devices/ipin.sym} -400 -480 0 0 {name=p5 lab=NBIAS}
C {devices/ipin.sym} -400 -450 0 0 {name=p6 lab=VBUF}
C {devices/opin.sym} -400 -420 0 0 {name=p7 lab=LOP}
C {devices/opin.sym} -400 -390 0 0 {name=p8 lab=LON}
C {devices/opin.sym} -400 -360 0 0 {name=p9 lab=FDIV}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -700 0 0 {name=Ccouple_p model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -730 0 1 {name=l1 lab=TP}
C {devices/lab_pin.sym} 0 -670 0 1 {name=l2 lab=gate_p}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=Rbias_p
W=0.35
L=21
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -430 0 1 {name=l3 lab=VBUF}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l4 lab=gate_p}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l5 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=Ccouple_n model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l6 lab=TN}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l7 lab=gate_n}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=Rbias_n
W=0.35
L=21
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 170 0 1 {name=l8 lab=VBUF}
C {devices/lab_pin.sym} 0 230 0 1 {name=l9 lab=gate_n}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 675 -700 0 0 {name=Rshift
W=5.73
L=2.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 675 -730 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 675 -670 0 1 {name=l12 lab=buffer_load}
C {devices/lab_pin.sym} 655 -700 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 450 -400 0 0 {name=Rload_n
W=2.85
L=2.43
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 450 -430 0 1 {name=l14 lab=buffer_load}
C {devices/lab_pin.sym} 450 -370 0 1 {name=l15 lab=LON}
C {devices/lab_pin.sym} 430 -400 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 -400 0 0 {name=Rload_p
W=2.85
L=2.43
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -430 0 1 {name=l17 lab=buffer_load}
C {devices/lab_pin.sym} 900 -370 0 1 {name=l18 lab=LOP}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 -100 0 0 {name=Minput_p
L=0.15
W=12
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 470 -130 0 1 {name=l20 lab=LON}
C {devices/lab_pin.sym} 430 -100 0 0 {name=l21 lab=gate_p}
C {devices/lab_pin.sym} 470 -70 0 1 {name=l22 lab=buffer_tail}
C {devices/lab_pin.sym} 470 -100 0 1 {name=l23 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=Minput_n
L=0.15
W=12
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l24 lab=LOP}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l25 lab=gate_n}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l26 lab=buffer_tail}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 675 200 0 0 {name=Mbuffer_tail
L=0.5
W=48
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 695 170 0 1 {name=l28 lab=buffer_tail}
C {devices/lab_pin.sym} 655 200 0 0 {name=l29 lab=NBIAS}
C {devices/lab_pin.sym} 695 230 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 695 200 0 1 {name=l31 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2050 -700 0 0 {name=Rload_master_p
W=0.69
L=1.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2050 -730 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 2050 -670 0 1 {name=l33 lab=master_p}
C {devices/lab_pin.sym} 2030 -700 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2500 -700 0 0 {name=Rload_master_n
W=0.69
L=1.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2500 -730 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 2500 -670 0 1 {name=l36 lab=master_n}
C {devices/lab_pin.sym} 2480 -700 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -400 0 0 {name=Mtrack_master_p
L=0.15
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l38 lab=master_n}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l39 lab=slave_n}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l40 lab=master_track}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l41 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2050 -400 0 0 {name=Mtrack_master_n
L=0.15
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2070 -430 0 1 {name=l42 lab=master_p}
C {devices/lab_pin.sym} 2030 -400 0 0 {name=l43 lab=slave_p}
C {devices/lab_pin.sym} 2070 -370 0 1 {name=l44 lab=master_track}
C {devices/lab_pin.sym} 2070 -400 0 1 {name=l45 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -400 0 0 {name=Mhold_master_p
L=0.15
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -430 0 1 {name=l46 lab=master_n}
C {devices/lab_pin.sym} 2480 -400 0 0 {name=l47 lab=master_p}
C {devices/lab_pin.sym} 2520 -370 0 1 {name=l48 lab=master_hold}
C {devices/lab_pin.sym} 2520 -400 0 1 {name=l49 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2950 -400 0 0 {name=Mhold_master_n
L=0.15
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2970 -430 0 1 {name=l50 lab=master_p}
C {devices/lab_pin.sym} 2930 -400 0 0 {name=l51 lab=master_n}
C {devices/lab_pin.sym} 2970 -370 0 1 {name=l52 lab=master_hold}
C {devices/lab_pin.sym} 2970 -400 0 1 {name=l53 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1825 -100 0 0 {name=Mclock_master_track
L=0.15
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1845 -130 0 1 {name=l54 lab=master_track}
C {devices/lab_pin.sym} 1805 -100 0 0 {name=l55 lab=LOP}
C {devices/lab_pin.sym} 1845 -70 0 1 {name=l56 lab=master_tail}
C {devices/lab_pin.sym} 1845 -100 0 1 {name=l57 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2725 -100 0 0 {name=Mclock_master_hold
L=0.15
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2745 -130 0 1 {name=l58 lab=master_hold}
C {devices/lab_pin.sym} 2705 -100 0 0 {name=l59 lab=LON}
C {devices/lab_pin.sym} 2745 -70 0 1 {name=l60 lab=master_tail}
C {devices/lab_pin.sym} 2745 -100 0 1 {name=l61 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2275 200 0 0 {name=Mtail_master
L=0.5
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2295 170 0 1 {name=l62 lab=master_tail}
C {devices/lab_pin.sym} 2255 200 0 0 {name=l63 lab=NBIAS}
C {devices/lab_pin.sym} 2295 230 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 2295 200 0 1 {name=l65 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4050 -700 0 0 {name=Rload_slave_p
W=0.69
L=1.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4050 -730 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 4050 -670 0 1 {name=l67 lab=slave_p}
C {devices/lab_pin.sym} 4030 -700 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4500 -700 0 0 {name=Rload_slave_n
W=0.69
L=1.545
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4500 -730 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 4500 -670 0 1 {name=l70 lab=slave_n}
C {devices/lab_pin.sym} 4480 -700 0 0 {name=l71 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -400 0 0 {name=Mtrack_slave_p
L=0.15
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -430 0 1 {name=l72 lab=slave_n}
C {devices/lab_pin.sym} 3580 -400 0 0 {name=l73 lab=master_p}
C {devices/lab_pin.sym} 3620 -370 0 1 {name=l74 lab=slave_track}
C {devices/lab_pin.sym} 3620 -400 0 1 {name=l75 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4050 -400 0 0 {name=Mtrack_slave_n
L=0.15
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4070 -430 0 1 {name=l76 lab=slave_p}
C {devices/lab_pin.sym} 4030 -400 0 0 {name=l77 lab=master_n}
C {devices/lab_pin.sym} 4070 -370 0 1 {name=l78 lab=slave_track}
C {devices/lab_pin.sym} 4070 -400 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -400 0 0 {name=Mhold_slave_p
L=0.15
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4520 -430 0 1 {name=l80 lab=slave_n}
C {devices/lab_pin.sym} 4480 -400 0 0 {name=l81 lab=slave_p}
C {devices/lab_pin.sym} 4520 -370 0 1 {name=l82 lab=slave_hold}
C {devices/lab_pin.sym} 4520 -400 0 1 {name=l83 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4950 -400 0 0 {name=Mhold_slave_n
L=0.15
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4970 -430 0 1 {name=l84 lab=slave_p}
C {devices/lab_pin.sym} 4930 -400 0 0 {name=l85 lab=slave_n}
C {devices/lab_pin.sym} 4970 -370 0 1 {name=l86 lab=slave_hold}
C {devices/lab_pin.sym} 4970 -400 0 1 {name=l87 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3825 -100 0 0 {name=Mclock_slave_track
L=0.15
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3845 -130 0 1 {name=l88 lab=slave_track}
C {devices/lab_pin.sym} 3805 -100 0 0 {name=l89 lab=LON}
C {devices/lab_pin.sym} 3845 -70 0 1 {name=l90 lab=slave_tail}
C {devices/lab_pin.sym} 3845 -100 0 1 {name=l91 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4725 -100 0 0 {name=Mclock_slave_hold
L=0.15
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4745 -130 0 1 {name=l92 lab=slave_hold}
C {devices/lab_pin.sym} 4705 -100 0 0 {name=l93 lab=LOP}
C {devices/lab_pin.sym} 4745 -70 0 1 {name=l94 lab=slave_tail}
C {devices/lab_pin.sym} 4745 -100 0 1 {name=l95 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4275 200 0 0 {name=Mtail_slave
L=0.5
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4295 170 0 1 {name=l96 lab=slave_tail}
C {devices/lab_pin.sym} 4255 200 0 0 {name=l97 lab=NBIAS}
C {devices/lab_pin.sym} 4295 230 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 4295 200 0 1 {name=l99 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 5600 -700 0 0 {name=Rload_preamp_n
W=0.35
L=4.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5600 -730 0 1 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 5600 -670 0 1 {name=l101 lab=preamp_n}
C {devices/lab_pin.sym} 5580 -700 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6050 -700 0 0 {name=Rload_preamp_p
W=0.35
L=4.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 6050 -730 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 6050 -670 0 1 {name=l104 lab=preamp_p}
C {devices/lab_pin.sym} 6030 -700 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5600 -400 0 0 {name=Mpreamp_p
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5620 -430 0 1 {name=l106 lab=preamp_n}
C {devices/lab_pin.sym} 5580 -400 0 0 {name=l107 lab=slave_p}
C {devices/lab_pin.sym} 5620 -370 0 1 {name=l108 lab=preamp_tail}
C {devices/lab_pin.sym} 5620 -400 0 1 {name=l109 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6050 -400 0 0 {name=Mpreamp_n
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 6070 -430 0 1 {name=l110 lab=preamp_p}
C {devices/lab_pin.sym} 6030 -400 0 0 {name=l111 lab=slave_n}
C {devices/lab_pin.sym} 6070 -370 0 1 {name=l112 lab=preamp_tail}
C {devices/lab_pin.sym} 6070 -400 0 1 {name=l113 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5825 -100 0 0 {name=Mpreamp_tail
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5845 -130 0 1 {name=l114 lab=preamp_tail}
C {devices/lab_pin.sym} 5805 -100 0 0 {name=l115 lab=NBIAS}
C {devices/lab_pin.sym} 5845 -70 0 1 {name=l116 lab=VSS}
C {devices/lab_pin.sym} 5845 -100 0 1 {name=l117 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6500 -400 0 0 {name=Cshift model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 6500 -430 0 1 {name=l118 lab=preamp_p}
C {devices/lab_pin.sym} 6500 -370 0 1 {name=l119 lab=shift_in}
C {sky130_fd_pr/res_high_po.sym} 6500 -100 0 0 {name=Rfeedback
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 6500 -130 0 1 {name=l120 lab=shift_in}
C {devices/lab_pin.sym} 6500 -70 0 1 {name=l121 lab=shift_out}
C {devices/lab_pin.sym} 6480 -100 0 0 {name=l122 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 6950 -400 0 0 {name=Mshift_p
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 6970 -430 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 6930 -400 0 0 {name=l124 lab=shift_in}
C {devices/lab_pin.sym} 6970 -370 0 1 {name=l125 lab=shift_out}
C {devices/lab_pin.sym} 6970 -400 0 1 {name=l126 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 6950 -100 0 0 {name=Mshift_n
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 6970 -130 0 1 {name=l127 lab=shift_out}
C {devices/lab_pin.sym} 6930 -100 0 0 {name=l128 lab=shift_in}
C {devices/lab_pin.sym} 6970 -70 0 1 {name=l129 lab=VSS}
C {devices/lab_pin.sym} 6970 -100 0 1 {name=l130 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 7400 -400 0 0 {name=Mclock_p
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 7420 -430 0 1 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 7380 -400 0 0 {name=l132 lab=shift_out}
C {devices/lab_pin.sym} 7420 -370 0 1 {name=l133 lab=clock_1}
C {devices/lab_pin.sym} 7420 -400 0 1 {name=l134 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 7400 -100 0 0 {name=Mclock_n
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 7420 -130 0 1 {name=l135 lab=clock_1}
C {devices/lab_pin.sym} 7380 -100 0 0 {name=l136 lab=shift_out}
C {devices/lab_pin.sym} 7420 -70 0 1 {name=l137 lab=VSS}
C {devices/lab_pin.sym} 7420 -100 0 1 {name=l138 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 8000 -700 0 0 {name=Mstage1_data_p
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 8020 -730 0 1 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 7980 -700 0 0 {name=l140 lab=clock_2}
C {devices/lab_pin.sym} 8020 -670 0 1 {name=l141 lab=stage1_upper}
C {devices/lab_pin.sym} 8020 -700 0 1 {name=l142 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 8000 -400 0 0 {name=Mstage1_clock_p
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 8020 -430 0 1 {name=l143 lab=stage1_upper}
C {devices/lab_pin.sym} 7980 -400 0 0 {name=l144 lab=clock_1}
C {devices/lab_pin.sym} 8020 -370 0 1 {name=l145 lab=stage1_first}
C {devices/lab_pin.sym} 8020 -400 0 1 {name=l146 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 8000 -100 0 0 {name=Mstage1_data_n
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 8020 -130 0 1 {name=l147 lab=stage1_first}
C {devices/lab_pin.sym} 7980 -100 0 0 {name=l148 lab=clock_2}
C {devices/lab_pin.sym} 8020 -70 0 1 {name=l149 lab=VSS}
C {devices/lab_pin.sym} 8020 -100 0 1 {name=l150 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 8450 -700 0 0 {name=Mstage1_precharge
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 8470 -730 0 1 {name=l151 lab=VDD}
C {devices/lab_pin.sym} 8430 -700 0 0 {name=l152 lab=clock_1}
C {devices/lab_pin.sym} 8470 -670 0 1 {name=l153 lab=stage1_second}
C {devices/lab_pin.sym} 8470 -700 0 1 {name=l154 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 8450 -400 0 0 {name=Mstage1_evaluate
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 8470 -430 0 1 {name=l155 lab=stage1_second}
C {devices/lab_pin.sym} 8430 -400 0 0 {name=l156 lab=stage1_first}
C {devices/lab_pin.sym} 8470 -370 0 1 {name=l157 lab=stage1_middle}
C {devices/lab_pin.sym} 8470 -400 0 1 {name=l158 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 8450 -100 0 0 {name=Mstage1_foot
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 8470 -130 0 1 {name=l159 lab=stage1_middle}
C {devices/lab_pin.sym} 8430 -100 0 0 {name=l160 lab=clock_1}
C {devices/lab_pin.sym} 8470 -70 0 1 {name=l161 lab=VSS}
C {devices/lab_pin.sym} 8470 -100 0 1 {name=l162 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 8900 -700 0 0 {name=Mstage1_output_p
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 8920 -730 0 1 {name=l163 lab=VDD}
C {devices/lab_pin.sym} 8880 -700 0 0 {name=l164 lab=stage1_second}
C {devices/lab_pin.sym} 8920 -670 0 1 {name=l165 lab=clock_2}
C {devices/lab_pin.sym} 8920 -700 0 1 {name=l166 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 8900 -400 0 0 {name=Mstage1_output_clock
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 8920 -430 0 1 {name=l167 lab=clock_2}
C {devices/lab_pin.sym} 8880 -400 0 0 {name=l168 lab=clock_1}
C {devices/lab_pin.sym} 8920 -370 0 1 {name=l169 lab=stage1_lower}
C {devices/lab_pin.sym} 8920 -400 0 1 {name=l170 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 8900 -100 0 0 {name=Mstage1_output_n
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 8920 -130 0 1 {name=l171 lab=stage1_lower}
C {devices/lab_pin.sym} 8880 -100 0 0 {name=l172 lab=stage1_second}
C {devices/lab_pin.sym} 8920 -70 0 1 {name=l173 lab=VSS}
C {devices/lab_pin.sym} 8920 -100 0 1 {name=l174 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 9600 -700 0 0 {name=Mstage2_data_p
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 9620 -730 0 1 {name=l175 lab=VDD}
C {devices/lab_pin.sym} 9580 -700 0 0 {name=l176 lab=clock_4}
C {devices/lab_pin.sym} 9620 -670 0 1 {name=l177 lab=stage2_upper}
C {devices/lab_pin.sym} 9620 -700 0 1 {name=l178 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 9600 -400 0 0 {name=Mstage2_clock_p
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 9620 -430 0 1 {name=l179 lab=stage2_upper}
C {devices/lab_pin.sym} 9580 -400 0 0 {name=l180 lab=clock_2}
C {devices/lab_pin.sym} 9620 -370 0 1 {name=l181 lab=stage2_first}
C {devices/lab_pin.sym} 9620 -400 0 1 {name=l182 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 9600 -100 0 0 {name=Mstage2_data_n
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 9620 -130 0 1 {name=l183 lab=stage2_first}
C {devices/lab_pin.sym} 9580 -100 0 0 {name=l184 lab=clock_4}
C {devices/lab_pin.sym} 9620 -70 0 1 {name=l185 lab=VSS}
C {devices/lab_pin.sym} 9620 -100 0 1 {name=l186 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 10050 -700 0 0 {name=Mstage2_precharge
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 10070 -730 0 1 {name=l187 lab=VDD}
C {devices/lab_pin.sym} 10030 -700 0 0 {name=l188 lab=clock_2}
C {devices/lab_pin.sym} 10070 -670 0 1 {name=l189 lab=stage2_second}
C {devices/lab_pin.sym} 10070 -700 0 1 {name=l190 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 10050 -400 0 0 {name=Mstage2_evaluate
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 10070 -430 0 1 {name=l191 lab=stage2_second}
C {devices/lab_pin.sym} 10030 -400 0 0 {name=l192 lab=stage2_first}
C {devices/lab_pin.sym} 10070 -370 0 1 {name=l193 lab=stage2_middle}
C {devices/lab_pin.sym} 10070 -400 0 1 {name=l194 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 10050 -100 0 0 {name=Mstage2_foot
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 10070 -130 0 1 {name=l195 lab=stage2_middle}
C {devices/lab_pin.sym} 10030 -100 0 0 {name=l196 lab=clock_2}
C {devices/lab_pin.sym} 10070 -70 0 1 {name=l197 lab=VSS}
C {devices/lab_pin.sym} 10070 -100 0 1 {name=l198 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 10500 -700 0 0 {name=Mstage2_output_p
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 10520 -730 0 1 {name=l199 lab=VDD}
C {devices/lab_pin.sym} 10480 -700 0 0 {name=l200 lab=stage2_second}
C {devices/lab_pin.sym} 10520 -670 0 1 {name=l201 lab=clock_4}
C {devices/lab_pin.sym} 10520 -700 0 1 {name=l202 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 10500 -400 0 0 {name=Mstage2_output_clock
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 10520 -430 0 1 {name=l203 lab=clock_4}
C {devices/lab_pin.sym} 10480 -400 0 0 {name=l204 lab=clock_2}
C {devices/lab_pin.sym} 10520 -370 0 1 {name=l205 lab=stage2_lower}
C {devices/lab_pin.sym} 10520 -400 0 1 {name=l206 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 10500 -100 0 0 {name=Mstage2_output_n
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 10520 -130 0 1 {name=l207 lab=stage2_lower}
C {devices/lab_pin.sym} 10480 -100 0 0 {name=l208 lab=stage2_second}
C {devices/lab_pin.sym} 10520 -70 0 1 {name=l209 lab=VSS}
C {devices/lab_pin.sym} 10520 -100 0 1 {name=l210 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 11200 -700 0 0 {name=Mstage3_data_p
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 11220 -730 0 1 {name=l211 lab=VDD}
C {devices/lab_pin.sym} 11180 -700 0 0 {name=l212 lab=clock_8}
C {devices/lab_pin.sym} 11220 -670 0 1 {name=l213 lab=stage3_upper}
C {devices/lab_pin.sym} 11220 -700 0 1 {name=l214 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 11200 -400 0 0 {name=Mstage3_clock_p
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 11220 -430 0 1 {name=l215 lab=stage3_upper}
C {devices/lab_pin.sym} 11180 -400 0 0 {name=l216 lab=clock_4}
C {devices/lab_pin.sym} 11220 -370 0 1 {name=l217 lab=stage3_first}
C {devices/lab_pin.sym} 11220 -400 0 1 {name=l218 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 11200 -100 0 0 {name=Mstage3_data_n
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 11220 -130 0 1 {name=l219 lab=stage3_first}
C {devices/lab_pin.sym} 11180 -100 0 0 {name=l220 lab=clock_8}
C {devices/lab_pin.sym} 11220 -70 0 1 {name=l221 lab=VSS}
C {devices/lab_pin.sym} 11220 -100 0 1 {name=l222 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 11650 -700 0 0 {name=Mstage3_precharge
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 11670 -730 0 1 {name=l223 lab=VDD}
C {devices/lab_pin.sym} 11630 -700 0 0 {name=l224 lab=clock_4}
C {devices/lab_pin.sym} 11670 -670 0 1 {name=l225 lab=stage3_second}
C {devices/lab_pin.sym} 11670 -700 0 1 {name=l226 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 11650 -400 0 0 {name=Mstage3_evaluate
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 11670 -430 0 1 {name=l227 lab=stage3_second}
C {devices/lab_pin.sym} 11630 -400 0 0 {name=l228 lab=stage3_first}
C {devices/lab_pin.sym} 11670 -370 0 1 {name=l229 lab=stage3_middle}
C {devices/lab_pin.sym} 11670 -400 0 1 {name=l230 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 11650 -100 0 0 {name=Mstage3_foot
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 11670 -130 0 1 {name=l231 lab=stage3_middle}
C {devices/lab_pin.sym} 11630 -100 0 0 {name=l232 lab=clock_4}
C {devices/lab_pin.sym} 11670 -70 0 1 {name=l233 lab=VSS}
C {devices/lab_pin.sym} 11670 -100 0 1 {name=l234 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 12100 -700 0 0 {name=Mstage3_output_p
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 12120 -730 0 1 {name=l235 lab=VDD}
C {devices/lab_pin.sym} 12080 -700 0 0 {name=l236 lab=stage3_second}
C {devices/lab_pin.sym} 12120 -670 0 1 {name=l237 lab=clock_8}
C {devices/lab_pin.sym} 12120 -700 0 1 {name=l238 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 12100 -400 0 0 {name=Mstage3_output_clock
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 12120 -430 0 1 {name=l239 lab=clock_8}
C {devices/lab_pin.sym} 12080 -400 0 0 {name=l240 lab=clock_4}
C {devices/lab_pin.sym} 12120 -370 0 1 {name=l241 lab=stage3_lower}
C {devices/lab_pin.sym} 12120 -400 0 1 {name=l242 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 12100 -100 0 0 {name=Mstage3_output_n
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 12120 -130 0 1 {name=l243 lab=stage3_lower}
C {devices/lab_pin.sym} 12080 -100 0 0 {name=l244 lab=stage3_second}
C {devices/lab_pin.sym} 12120 -70 0 1 {name=l245 lab=VSS}
C {devices/lab_pin.sym} 12120 -100 0 1 {name=l246 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 12800 -400 0 0 {name=Moutput_p
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 12820 -430 0 1 {name=l247 lab=VDD}
C {devices/lab_pin.sym} 12780 -400 0 0 {name=l248 lab=clock_8}
C {devices/lab_pin.sym} 12820 -370 0 1 {name=l249 lab=FDIV}
C {devices/lab_pin.sym} 12820 -400 0 1 {name=l250 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 12800 -100 0 0 {name=Moutput_n
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 12820 -130 0 1 {name=l251 lab=FDIV}
C {devices/lab_pin.sym} 12780 -100 0 0 {name=l252 lab=clock_8}
C {devices/lab_pin.sym} 12820 -70 0 1 {name=l253 lab=VSS}
C {devices/lab_pin.sym} 12820 -100 0 1 {name=l254 lab=VSS}
