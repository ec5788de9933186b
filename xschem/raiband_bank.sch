v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {5.5 um units of about 64 fF give 51 fF per side between on and off} 200 -360 0 0 0.2 0.2 {}
T {switch 20 um per unit for Q above 40 at 1.62 V, with about 12 fF off} 200 -340 0 0 0.2 0.2 {}
T {bottom plates on the tank, so their parasitic is fixed capacitance} 200 -320 0 0 0.2 0.2 {}
T {minimum pull-downs and pull-ups, which only set the plates at DC} 200 -300 0 0 0.2 0.2 {}
T {lvt pull-ups, since a plain pfet with its source at VOFF stays off at ss_cold} 200 -280 0 0 0.2 0.2 {}
T {bit 0} 200 -200 0 0 0.3 0.3 {}
T {bit 1} 700 -200 0 0 0.3 0.3 {}
T {bit 2} 1200 -200 0 0 0.3 0.3 {}
T {bit 3} 1700 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -600 0 0 {name=p1 lab=TP}
C {devices/iopin.sym} 0 -570 0 0 {name=p2 lab=TN}
C {devices/ipin.sym} 0 -540 0 0 {name=p3 lab=CODE0}
C {devices/ipin.sym} 0 -510 0 0 {name=p4 lab=CODE1}
C {devices/ipin.sym} 0 -480 0 0 {name=p5 lab=CODE2}
C {devices/ipin.sym} 0 -450 0 0 {name=p6 lab=CODE3}
C {devices/ipin.sym} 0 -420 0 0 {name=p7 lab=VOFF}
C {devices/iopin.sym} 0 -390 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} 0 -360 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -100 0 0 {name=CP0 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -130 0 1 {name=l1 lab=SP0}
C {devices/lab_pin.sym} 200 -70 0 1 {name=l2 lab=TP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -100 0 0 {name=CN0 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -130 0 1 {name=l3 lab=SN0}
C {devices/lab_pin.sym} 300 -70 0 1 {name=l4 lab=TN}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=MS0
L=0.15
W=20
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
C {devices/lab_pin.sym} 220 10 0 1 {name=l5 lab=SP0}
C {devices/lab_pin.sym} 180 40 0 0 {name=l6 lab=CODE0}
C {devices/lab_pin.sym} 220 70 0 1 {name=l7 lab=SN0}
C {devices/lab_pin.sym} 220 40 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 180 0 0 {name=MDP0
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 220 150 0 1 {name=l9 lab=SP0}
C {devices/lab_pin.sym} 180 180 0 0 {name=l10 lab=CODE0}
C {devices/lab_pin.sym} 220 210 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 220 180 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 180 0 0 {name=MDN0
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 420 150 0 1 {name=l13 lab=SN0}
C {devices/lab_pin.sym} 380 180 0 0 {name=l14 lab=CODE0}
C {devices/lab_pin.sym} 420 210 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 180 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 320 0 0 {name=MUP0
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 290 0 1 {name=l17 lab=VOFF}
C {devices/lab_pin.sym} 180 320 0 0 {name=l18 lab=CODE0}
C {devices/lab_pin.sym} 220 350 0 1 {name=l19 lab=SP0}
C {devices/lab_pin.sym} 220 320 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 320 0 0 {name=MUN0
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 290 0 1 {name=l21 lab=VOFF}
C {devices/lab_pin.sym} 380 320 0 0 {name=l22 lab=CODE0}
C {devices/lab_pin.sym} 420 350 0 1 {name=l23 lab=SN0}
C {devices/lab_pin.sym} 420 320 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -100 0 0 {name=CP1 W=5.5 L=5.5 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 700 -130 0 1 {name=l25 lab=SP1}
C {devices/lab_pin.sym} 700 -70 0 1 {name=l26 lab=TP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -100 0 0 {name=CN1 W=5.5 L=5.5 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l27 lab=SN1}
C {devices/lab_pin.sym} 800 -70 0 1 {name=l28 lab=TN}
C {sky130_fd_pr/nfet_01v8.sym} 700 40 0 0 {name=MS1
L=0.15
W=20
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 10 0 1 {name=l29 lab=SP1}
C {devices/lab_pin.sym} 680 40 0 0 {name=l30 lab=CODE1}
C {devices/lab_pin.sym} 720 70 0 1 {name=l31 lab=SN1}
C {devices/lab_pin.sym} 720 40 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 180 0 0 {name=MDP1
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 720 150 0 1 {name=l33 lab=SP1}
C {devices/lab_pin.sym} 680 180 0 0 {name=l34 lab=CODE1}
C {devices/lab_pin.sym} 720 210 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 720 180 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 180 0 0 {name=MDN1
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 920 150 0 1 {name=l37 lab=SN1}
C {devices/lab_pin.sym} 880 180 0 0 {name=l38 lab=CODE1}
C {devices/lab_pin.sym} 920 210 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 920 180 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 320 0 0 {name=MUP1
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 290 0 1 {name=l41 lab=VOFF}
C {devices/lab_pin.sym} 680 320 0 0 {name=l42 lab=CODE1}
C {devices/lab_pin.sym} 720 350 0 1 {name=l43 lab=SP1}
C {devices/lab_pin.sym} 720 320 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 320 0 0 {name=MUN1
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 290 0 1 {name=l45 lab=VOFF}
C {devices/lab_pin.sym} 880 320 0 0 {name=l46 lab=CODE1}
C {devices/lab_pin.sym} 920 350 0 1 {name=l47 lab=SN1}
C {devices/lab_pin.sym} 920 320 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -100 0 0 {name=CP2 W=5.5 L=5.5 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -130 0 1 {name=l49 lab=SP2}
C {devices/lab_pin.sym} 1200 -70 0 1 {name=l50 lab=TP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -100 0 0 {name=CN2 W=5.5 L=5.5 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -130 0 1 {name=l51 lab=SN2}
C {devices/lab_pin.sym} 1300 -70 0 1 {name=l52 lab=TN}
C {sky130_fd_pr/nfet_01v8.sym} 1200 40 0 0 {name=MS2
L=0.15
W=20
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 10 0 1 {name=l53 lab=SP2}
C {devices/lab_pin.sym} 1180 40 0 0 {name=l54 lab=CODE2}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l55 lab=SN2}
C {devices/lab_pin.sym} 1220 40 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 180 0 0 {name=MDP2
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1220 150 0 1 {name=l57 lab=SP2}
C {devices/lab_pin.sym} 1180 180 0 0 {name=l58 lab=CODE2}
C {devices/lab_pin.sym} 1220 210 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 180 0 0 {name=MDN2
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1420 150 0 1 {name=l61 lab=SN2}
C {devices/lab_pin.sym} 1380 180 0 0 {name=l62 lab=CODE2}
C {devices/lab_pin.sym} 1420 210 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 320 0 0 {name=MUP2
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l65 lab=VOFF}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l66 lab=CODE2}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l67 lab=SP2}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 320 0 0 {name=MUN2
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 290 0 1 {name=l69 lab=VOFF}
C {devices/lab_pin.sym} 1380 320 0 0 {name=l70 lab=CODE2}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l71 lab=SN2}
C {devices/lab_pin.sym} 1420 320 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -100 0 0 {name=CP3 W=5.5 L=5.5 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -130 0 1 {name=l73 lab=SP3}
C {devices/lab_pin.sym} 1700 -70 0 1 {name=l74 lab=TP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -100 0 0 {name=CN3 W=5.5 L=5.5 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -130 0 1 {name=l75 lab=SN3}
C {devices/lab_pin.sym} 1800 -70 0 1 {name=l76 lab=TN}
C {sky130_fd_pr/nfet_01v8.sym} 1700 40 0 0 {name=MS3
L=0.15
W=20
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 10 0 1 {name=l77 lab=SP3}
C {devices/lab_pin.sym} 1680 40 0 0 {name=l78 lab=CODE3}
C {devices/lab_pin.sym} 1720 70 0 1 {name=l79 lab=SN3}
C {devices/lab_pin.sym} 1720 40 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 180 0 0 {name=MDP3
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1720 150 0 1 {name=l81 lab=SP3}
C {devices/lab_pin.sym} 1680 180 0 0 {name=l82 lab=CODE3}
C {devices/lab_pin.sym} 1720 210 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1720 180 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 180 0 0 {name=MDN3
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1920 150 0 1 {name=l85 lab=SN3}
C {devices/lab_pin.sym} 1880 180 0 0 {name=l86 lab=CODE3}
C {devices/lab_pin.sym} 1920 210 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1920 180 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 320 0 0 {name=MUP3
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 290 0 1 {name=l89 lab=VOFF}
C {devices/lab_pin.sym} 1680 320 0 0 {name=l90 lab=CODE3}
C {devices/lab_pin.sym} 1720 350 0 1 {name=l91 lab=SP3}
C {devices/lab_pin.sym} 1720 320 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 320 0 0 {name=MUN3
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 290 0 1 {name=l93 lab=VOFF}
C {devices/lab_pin.sym} 1880 320 0 0 {name=l94 lab=CODE3}
C {devices/lab_pin.sym} 1920 350 0 1 {name=l95 lab=SN3}
C {devices/lab_pin.sym} 1920 320 0 1 {name=l96 lab=VDD}
