v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cross-coupled pair} 160 -120 0 0 0.3 0.3 {}
T {gm of each side over 3 x 2/Rp at ss_cold with the least tail current} 160 60 0 0 0.2 0.2 {}
T {separate devices, as the card's body resistance ignores nf} 160 80 0 0 0.2 0.2 {}
T {tail} 260 -330 0 0 0.3 0.3 {}
T {L = 0.5 for lambda, the bias replica uses the same finger} 360 -260 0 0 0.2 0.2 {}
T {tank current plus the share that M13 takes} 360 -240 0 0 0.2 0.2 {}
T {fixed capacitance} 560 -120 0 0 0.3 0.3 {}
T {differential, so a quarter of the area of two grounded caps} 560 60 0 0 0.2 0.2 {}
T {drawn in both orientations to keep the plates symmetric} 560 80 0 0 0.2 0.2 {}
T {f(0) above 2.432 GHz plus a step and f(15) below 2.400 GHz, equal margins at tt, on the extraction} 560 100 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -370 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 -340 0 0 {name=p3 lab=TP}
C {devices/iopin.sym} 0 -310 0 0 {name=p4 lab=TN}
C {devices/iopin.sym} 0 -280 0 0 {name=p5 lab=CT}
C {devices/ipin.sym} 0 -250 0 0 {name=p6 lab=PBIAS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1
L=0.15
W=4
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=TP}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=TN}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2
L=0.15
W=4
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=TN}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=TP}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -240 0 0 {name=M3
L=0.5
W=5
nf=1
mult=64
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l10 lab=PBIAS}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l11 lab=CT}
C {devices/lab_pin.sym} 320 -240 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l13 lab=TP}
C {devices/lab_pin.sym} 600 30 0 1 {name=l14 lab=TN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C2 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l15 lab=TN}
C {devices/lab_pin.sym} 700 30 0 1 {name=l16 lab=TP}
