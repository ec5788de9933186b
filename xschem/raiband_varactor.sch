v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coupling} 160 -160 0 0 0.3 0.3 {}
T {bottom plate on the tank, so its parasitic only adds fixed capacitance} 120 -140 0 0 0.2 0.2 {}
T {about 2.7 pF, 1.4 times the varactor's largest capacitance} 120 -120 0 0 0.2 0.2 {}
T {gate bias} 440 -160 0 0 0.3 0.3 {}
T {2 kohm at 1.41 um, a width the kit draws, lets the gates settle within 60 ns} 400 -140 0 0 0.2 0.2 {}
T {lower noise than 5 kohm, for 3% of the amplitude} 400 -120 0 0 0.2 0.2 {}
T {varactors} 160 180 0 0 0.3 0.3 {}
T {gate to well stays between about +1.0 and -0.5 V, short of inversion} 120 200 0 0 0.2 0.2 {}
T {72 units of 5 / 0.5 for the chord below 0.9 V at the high codes} 120 220 0 0 0.2 0.2 {}
T {separate devices, as the card's body resistance ignores nf} 120 240 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=TP}
C {devices/iopin.sym} 0 -270 0 0 {name=p2 lab=TN}
C {devices/ipin.sym} 0 -240 0 0 {name=p3 lab=VTUNE}
C {devices/ipin.sym} 0 -210 0 0 {name=p4 lab=VVAR}
C {devices/iopin.sym} 0 -180 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -40 0 0 {name=C1 W=36.6 L=36.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -70 0 1 {name=l1 lab=GP}
C {devices/lab_pin.sym} 200 -10 0 1 {name=l2 lab=TP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -40 0 0 {name=C2 W=36.6 L=36.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -70 0 1 {name=l3 lab=GN}
C {devices/lab_pin.sym} 300 -10 0 1 {name=l4 lab=TN}
C {sky130_fd_pr/res_high_po.sym} 480 -40 0 0 {name=R1 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 -70 0 1 {name=l5 lab=VVAR}
C {devices/lab_pin.sym} 480 -10 0 1 {name=l6 lab=GP}
C {devices/lab_pin.sym} 460 -40 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 580 -40 0 0 {name=R2 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 580 -70 0 1 {name=l8 lab=VVAR}
C {devices/lab_pin.sym} 580 -10 0 1 {name=l9 lab=GN}
C {devices/lab_pin.sym} 560 -40 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=M1
L=0.5
W=5
nf=1
mult=72
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 70 0 1 {name=l11 lab=VTUNE}
C {devices/lab_pin.sym} 180 100 0 0 {name=l12 lab=GP}
C {devices/lab_pin.sym} 220 130 0 1 {name=l13 lab=VTUNE}
C {devices/lab_pin.sym} 220 100 0 1 {name=l14 lab=VTUNE}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=M2
L=0.5
W=5
nf=1
mult=72
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 70 0 1 {name=l15 lab=VTUNE}
C {devices/lab_pin.sym} 380 100 0 0 {name=l16 lab=GN}
C {devices/lab_pin.sym} 420 130 0 1 {name=l17 lab=VTUNE}
C {devices/lab_pin.sym} 420 100 0 1 {name=l18 lab=VTUNE}
