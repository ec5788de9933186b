v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta multiplier} -30 -520 0 0 0.4 0.4 {}
T {wide, near weak inversion for headroom at 1.62 V} -60 -375 0 0 0.25 0.25 {}
T {cascode, same size as M5} -60 -215 0 0 0.25 0.25 {}
T {drop sets the drain of M1 about 0.2 V} -60 -55 0 0 0.25 0.25 {}
T {cascode, same size as M1} -60 105 0 0 0.25 0.25 {}
T {unit, moderate inversion near 17 uA} -60 265 0 0 0.25 0.25 {}
T {matches M5} 390 -375 0 0 0.25 0.25 {}
T {matches M7} 390 -215 0 0 0.25 0.25 {}
T {long cascode keeps M2 drain still} 390 -55 0 0 0.25 0.25 {}
T {eight units of M1, weak inversion} 390 105 0 0 0.25 0.25 {}
T {sets 17 uA with K = 8} 420 265 0 0 0.25 0.25 {}
T {pmos cascode bias} 870 -520 0 0 0.4 0.4 {}
T {quarter of M6, extra vsg gives M27 its drain room} 840 -375 0 0 0.25 0.25 {}
T {gives M5 and M6 about 0.27 V} 870 -215 0 0 0.25 0.25 {}
T {cascode for a supply-free drop} 840 -55 0 0 0.25 0.25 {}
T {one unit} 840 105 0 0 0.25 0.25 {}
T {start-up} 1320 -520 0 0 0.4 0.4 {}
T {lifts startup on a fast ramp} 1320 -375 0 0 0.25 0.25 {}
T {about 1 uA pull-up} 1290 -215 0 0 0.25 0.25 {}
T {one unit outruns the pull-up once running} 1290 -55 0 0 0.25 0.25 {}
T {pulls the pmos gates low} 1290 105 0 0 0.25 0.25 {}
T {opens the pmos cascodes} 1290 265 0 0 0.25 0.25 {}
T {tail reference} 1770 -520 0 0 0.4 0.4 {}
T {tail finger, 64 / 2 ratio} 1740 -375 0 0 0.25 0.25 {}
T {second tail finger} 1740 -215 0 0 0.25 0.25 {}
T {no cascode room at 1.62 V, M13 absorbs the error} 1740 -55 0 0 0.25 0.25 {}
T {tail replica and compensation} 2220 -520 0 0 0.4 0.4 {}
T {one tail finger} 2190 -375 0 0 0.25 0.25 {}
T {cascode so the copy ignores the supply} 2190 -215 0 0 0.25 0.25 {}
T {two units, tank current over 64} 2190 -55 0 0 0.25 0.25 {}
T {width sets the replica drain near vcm} 2190 105 0 0 0.25 0.25 {}
T {64 fingers of M14, one per tail finger} 2190 265 0 0 0.25 0.25 {}
T {divider bias} 2670 -520 0 0 0.4 0.4 {}
T {2.95 widths of M6 for 50 uA} 2640 -375 0 0 0.25 0.25 {}
T {matches M24} 2640 -215 0 0 0.25 0.25 {}
T {divider tail unit} 2640 -55 0 0 0.25 0.25 {}
T {voff, vbuf and vvar} 3120 -520 0 0 0.4 0.4 {}
T {two M6 widths for fast settling} 3090 -375 0 0 0.25 0.25 {}
T {wide cascode keeps vvar headroom at 1.62 V} 3090 -215 0 0 0.25 0.25 {}
T {vvar trim, 0.15 V above vbuf} 3120 -55 0 0 0.25 0.25 {}
T {0.1 V above voff} 3120 105 0 0 0.25 0.25 {}
T {ptat drop offsets M29} 3120 265 0 0 0.25 0.25 {}
T {ctat diode} 3090 425 0 0 0.25 0.25 {}
T {filters string noise on the varactors} 3570 -375 0 0 0.25 0.25 {}
T {decoupling} 3570 -215 0 0 0.25 0.25 {}
T {decoupling} 3570 -55 0 0 0.25 0.25 {}
T {voff string} 4080 -520 0 0 0.4 0.4 {}
T {four M6 widths, to recharge the plates within 20 ns} 4040 -375 0 0 0.25 0.25 {}
T {cascode as in the vvar string} 4040 -215 0 0 0.25 0.25 {}
T {sets voff about 1.0 V} 4170 -100 0 0 0.25 0.25 {}
T {diode, twice M29} 4040 105 0 0 0.25 0.25 {}
T {its own string, so the plates' charge after a code change never reaches VVAR} 4040 135 0 0 0.25 0.25 {}
T {vvar follower} 4580 -520 0 0 0.4 0.4 {}
T {one unit into the string for the replica} 4540 -375 0 0 0.25 0.25 {}
T {cascode as in the string} 4540 -215 0 0 0.25 0.25 {}
T {lvt replica of the follower, 0.6 V below the string, body on source} 4540 -55 0 0 0.25 0.25 {}
T {takes back the unit that M33 adds} 4540 105 0 0 0.25 0.25 {}
T {copy of the M33 unit} 4990 -375 0 0 0.25 0.25 {}
T {mirrors it onto M36} 4990 105 0 0 0.25 0.25 {}
T {long, so its current ignores the supply without a cascode} 5440 -375 0 0 0.25 0.25 {}
T {follower with its body on its source, so the gates' charge at start-up never reaches the string} 5440 -55 0 0 0.25 0.25 {}
T {cascode, so the copy matches M33} 4990 -215 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -400 -560 0 0 {name=p3 lab=PBIAS}
C {devices/opin.sym} -400 -540 0 0 {name=p4 lab=NBIAS}
C {devices/opin.sym} -400 -520 0 0 {name=p5 lab=VOFF}
C {devices/opin.sym} -400 -500 0 0 {name=p6 lab=VVAR}
C {devices/opin.sym} -400 -480 0 0 {name=p7 lab=VBUF}
C {devices/iopin.sym} -400 -460 0 0 {name=p8 lab=CT}
C {sky130_fd_pr/pfet_01v8.sym} 0 -420 0 0 {name=M5
L=0.5
W=20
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
C {devices/lab_pin.sym} 20 -450 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l2 sig_type=std_logic lab=core_a_top}
C {devices/lab_pin.sym} -20 -420 0 0 {name=l3 sig_type=std_logic lab=pmirror}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=M7
L=0.5
W=20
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
C {devices/lab_pin.sym} 20 -290 0 1 {name=l5 sig_type=std_logic lab=core_a_top}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l6 sig_type=std_logic lab=ncascode}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l7 sig_type=std_logic lab=pcascode}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 0 -100 0 0 {name=R2 W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l9 sig_type=std_logic lab=ncascode}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l10 sig_type=std_logic lab=nmirror}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M3
L=0.5
W=10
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
C {devices/lab_pin.sym} 20 30 0 1 {name=l12 sig_type=std_logic lab=nmirror}
C {devices/lab_pin.sym} 20 90 0 1 {name=l13 sig_type=std_logic lab=core_a_bottom}
C {devices/lab_pin.sym} -20 60 0 0 {name=l14 sig_type=std_logic lab=ncascode}
C {devices/lab_pin.sym} 20 60 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M1
L=0.5
W=10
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
C {devices/lab_pin.sym} 20 190 0 1 {name=l16 sig_type=std_logic lab=core_a_bottom}
C {devices/lab_pin.sym} 20 250 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 220 0 0 {name=l18 sig_type=std_logic lab=nmirror}
C {devices/lab_pin.sym} 20 220 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 450 -420 0 0 {name=M6
L=0.5
W=20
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
C {devices/lab_pin.sym} 470 -450 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 470 -390 0 1 {name=l21 sig_type=std_logic lab=core_b_top}
C {devices/lab_pin.sym} 430 -420 0 0 {name=l22 sig_type=std_logic lab=pmirror}
C {devices/lab_pin.sym} 470 -420 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 450 -260 0 0 {name=M8
L=0.5
W=20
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
C {devices/lab_pin.sym} 470 -290 0 1 {name=l24 sig_type=std_logic lab=core_b_top}
C {devices/lab_pin.sym} 470 -230 0 1 {name=l25 sig_type=std_logic lab=pmirror}
C {devices/lab_pin.sym} 430 -260 0 0 {name=l26 sig_type=std_logic lab=pcascode}
C {devices/lab_pin.sym} 470 -260 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 450 -100 0 0 {name=M4
L=1
W=40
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
C {devices/lab_pin.sym} 470 -130 0 1 {name=l28 sig_type=std_logic lab=pmirror}
C {devices/lab_pin.sym} 470 -70 0 1 {name=l29 sig_type=std_logic lab=core_b_bottom}
C {devices/lab_pin.sym} 430 -100 0 0 {name=l30 sig_type=std_logic lab=ncascode}
C {devices/lab_pin.sym} 470 -100 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 60 0 0 {name=M2
L=0.5
W=80
nf=8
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
C {devices/lab_pin.sym} 470 30 0 1 {name=l32 sig_type=std_logic lab=core_b_bottom}
C {devices/lab_pin.sym} 470 90 0 1 {name=l33 sig_type=std_logic lab=degeneration}
C {devices/lab_pin.sym} 430 60 0 0 {name=l34 sig_type=std_logic lab=nmirror}
C {devices/lab_pin.sym} 470 60 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 480 220 0 0 {name=R1 W=1 L=14 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 190 0 1 {name=l36 sig_type=std_logic lab=degeneration}
C {devices/lab_pin.sym} 480 250 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 220 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -420 0 0 {name=M17
L=0.5
W=5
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
C {devices/lab_pin.sym} 920 -450 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -390 0 1 {name=l40 sig_type=std_logic lab=pcascode_string}
C {devices/lab_pin.sym} 880 -420 0 0 {name=l41 sig_type=std_logic lab=pcascode_string}
C {devices/lab_pin.sym} 920 -420 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 930 -260 0 0 {name=R3 W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 930 -290 0 1 {name=l43 sig_type=std_logic lab=pcascode_string}
C {devices/lab_pin.sym} 930 -230 0 1 {name=l44 sig_type=std_logic lab=pcascode}
C {devices/lab_pin.sym} 910 -260 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=M18
L=1
W=10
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
C {devices/lab_pin.sym} 920 -130 0 1 {name=l46 sig_type=std_logic lab=pcascode}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l47 sig_type=std_logic lab=pcascode_bottom}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l48 sig_type=std_logic lab=ncascode}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=M19
L=0.5
W=10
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
C {devices/lab_pin.sym} 920 30 0 1 {name=l50 sig_type=std_logic lab=pcascode_bottom}
C {devices/lab_pin.sym} 920 90 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 60 0 0 {name=l52 sig_type=std_logic lab=nmirror}
C {devices/lab_pin.sym} 920 60 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 -420 0 0 {name=C4 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -450 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -390 0 1 {name=l55 sig_type=std_logic lab=startup}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -260 0 0 {name=M20
L=10
W=0.42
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
C {devices/lab_pin.sym} 1370 -290 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1370 -230 0 1 {name=l57 sig_type=std_logic lab=startup}
C {devices/lab_pin.sym} 1330 -260 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1370 -260 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -100 0 0 {name=M21
L=0.5
W=10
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
C {devices/lab_pin.sym} 1370 -130 0 1 {name=l60 sig_type=std_logic lab=startup}
C {devices/lab_pin.sym} 1370 -70 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1330 -100 0 0 {name=l62 sig_type=std_logic lab=nmirror}
C {devices/lab_pin.sym} 1370 -100 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1350 60 0 0 {name=M22
L=0.5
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
C {devices/lab_pin.sym} 1370 30 0 1 {name=l64 sig_type=std_logic lab=pmirror}
C {devices/lab_pin.sym} 1370 90 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1330 60 0 0 {name=l66 sig_type=std_logic lab=startup}
C {devices/lab_pin.sym} 1370 60 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1350 220 0 0 {name=M23
L=0.5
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
C {devices/lab_pin.sym} 1370 190 0 1 {name=l68 sig_type=std_logic lab=pcascode}
C {devices/lab_pin.sym} 1370 250 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1330 220 0 0 {name=l70 sig_type=std_logic lab=startup}
C {devices/lab_pin.sym} 1370 220 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -420 0 0 {name=M9
L=0.5
W=5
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
C {devices/lab_pin.sym} 1820 -450 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 -390 0 1 {name=l73 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1780 -420 0 0 {name=l74 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1820 -420 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -260 0 0 {name=M10
L=0.5
W=5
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
C {devices/lab_pin.sym} 1820 -290 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l77 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1780 -260 0 0 {name=l78 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1820 -260 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=M11
L=0.5
W=42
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
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l80 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l82 sig_type=std_logic lab=nmirror}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2250 -420 0 0 {name=M12
L=0.5
W=5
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
C {devices/lab_pin.sym} 2270 -450 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2270 -390 0 1 {name=l85 sig_type=std_logic lab=m13_gate}
C {devices/lab_pin.sym} 2230 -420 0 0 {name=l86 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 2270 -420 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2250 -260 0 0 {name=M16
L=1
W=20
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
C {devices/lab_pin.sym} 2270 -290 0 1 {name=l88 sig_type=std_logic lab=m13_gate}
C {devices/lab_pin.sym} 2270 -230 0 1 {name=l89 sig_type=std_logic lab=copy_bottom}
C {devices/lab_pin.sym} 2230 -260 0 0 {name=l90 sig_type=std_logic lab=ncascode}
C {devices/lab_pin.sym} 2270 -260 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2250 -100 0 0 {name=M15
L=0.5
W=20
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
C {devices/lab_pin.sym} 2270 -130 0 1 {name=l92 sig_type=std_logic lab=copy_bottom}
C {devices/lab_pin.sym} 2270 -70 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2230 -100 0 0 {name=l94 sig_type=std_logic lab=nmirror}
C {devices/lab_pin.sym} 2270 -100 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2250 60 0 0 {name=M14
L=1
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
C {devices/lab_pin.sym} 2270 30 0 1 {name=l96 sig_type=std_logic lab=m13_gate}
C {devices/lab_pin.sym} 2270 90 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2230 60 0 0 {name=l98 sig_type=std_logic lab=m13_gate}
C {devices/lab_pin.sym} 2270 60 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2250 220 0 0 {name=M13
L=1
W=64
nf=64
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
C {devices/lab_pin.sym} 2270 190 0 1 {name=l100 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 2270 250 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2230 220 0 0 {name=l102 sig_type=std_logic lab=m13_gate}
C {devices/lab_pin.sym} 2270 220 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -420 0 0 {name=M24
L=0.5
W=59
nf=3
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
C {devices/lab_pin.sym} 2720 -450 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2720 -390 0 1 {name=l105 sig_type=std_logic lab=nbias_top}
C {devices/lab_pin.sym} 2680 -420 0 0 {name=l106 sig_type=std_logic lab=pmirror}
C {devices/lab_pin.sym} 2720 -420 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -260 0 0 {name=M25
L=0.5
W=59
nf=3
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
C {devices/lab_pin.sym} 2720 -290 0 1 {name=l108 sig_type=std_logic lab=nbias_top}
C {devices/lab_pin.sym} 2720 -230 0 1 {name=l109 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 2680 -260 0 0 {name=l110 sig_type=std_logic lab=pcascode}
C {devices/lab_pin.sym} 2720 -260 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -100 0 0 {name=M26
L=0.5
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
C {devices/lab_pin.sym} 2720 -130 0 1 {name=l112 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 2720 -70 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2680 -100 0 0 {name=l114 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 2720 -100 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3150 -420 0 0 {name=M27
L=0.5
W=40
nf=2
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
C {devices/lab_pin.sym} 3170 -450 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3170 -390 0 1 {name=l117 sig_type=std_logic lab=string_top}
C {devices/lab_pin.sym} 3130 -420 0 0 {name=l118 sig_type=std_logic lab=pmirror}
C {devices/lab_pin.sym} 3170 -420 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3150 -260 0 0 {name=M28
L=0.5
W=160
nf=8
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
C {devices/lab_pin.sym} 3170 -290 0 1 {name=l120 sig_type=std_logic lab=string_top}
C {devices/lab_pin.sym} 3170 -230 0 1 {name=l121 sig_type=std_logic lab=vvar_string}
C {devices/lab_pin.sym} 3130 -260 0 0 {name=l122 sig_type=std_logic lab=pcascode_string}
C {devices/lab_pin.sym} 3170 -260 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 3180 -100 0 0 {name=R4 W=1 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3180 -130 0 1 {name=l124 sig_type=std_logic lab=vvar_string}
C {devices/lab_pin.sym} 3180 -70 0 1 {name=l125 sig_type=std_logic lab=VBUF}
C {devices/lab_pin.sym} 3160 -100 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3180 60 0 0 {name=R5 W=1 L=8.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3180 30 0 1 {name=l127 sig_type=std_logic lab=VBUF}
C {devices/lab_pin.sym} 3180 90 0 1 {name=l128 sig_type=std_logic lab=voff_tap}
C {devices/lab_pin.sym} 3160 60 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3180 220 0 0 {name=R6 W=1 L=29.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3180 190 0 1 {name=l130 sig_type=std_logic lab=voff_tap}
C {devices/lab_pin.sym} 3180 250 0 1 {name=l131 sig_type=std_logic lab=string_diode}
C {devices/lab_pin.sym} 3160 220 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3150 380 0 0 {name=M29
L=0.5
W=20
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
C {devices/lab_pin.sym} 3170 350 0 1 {name=l133 sig_type=std_logic lab=string_diode}
C {devices/lab_pin.sym} 3170 410 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3130 380 0 0 {name=l135 sig_type=std_logic lab=string_diode}
C {devices/lab_pin.sym} 3170 380 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3630 -420 0 0 {name=C1 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3630 -450 0 1 {name=l137 sig_type=std_logic lab=vvar_string}
C {devices/lab_pin.sym} 3630 -390 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3630 -260 0 0 {name=C2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3630 -290 0 1 {name=l139 sig_type=std_logic lab=VBUF}
C {devices/lab_pin.sym} 3630 -230 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3630 -100 0 0 {name=C3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3630 -130 0 1 {name=l141 sig_type=std_logic lab=VOFF}
C {devices/lab_pin.sym} 3630 -70 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -420 0 0 {name=M30
L=0.5
W=80
nf=4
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
C {devices/lab_pin.sym} 4120 -450 0 1 {name=l301 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4080 -420 0 0 {name=l302 sig_type=std_logic lab=pmirror}
C {devices/lab_pin.sym} 4120 -390 0 1 {name=l303 sig_type=std_logic lab=voff_top}
C {devices/lab_pin.sym} 4120 -420 0 1 {name=l304 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -260 0 0 {name=M31
L=0.5
W=320
nf=16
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
C {devices/lab_pin.sym} 4120 -290 0 1 {name=l305 sig_type=std_logic lab=voff_top}
C {devices/lab_pin.sym} 4080 -260 0 0 {name=l306 sig_type=std_logic lab=pcascode_string}
C {devices/lab_pin.sym} 4120 -230 0 1 {name=l307 sig_type=std_logic lab=VOFF}
C {devices/lab_pin.sym} 4120 -260 0 1 {name=l308 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 4130 -100 0 0 {name=R7 W=1 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4130 -130 0 1 {name=l309 sig_type=std_logic lab=VOFF}
C {devices/lab_pin.sym} 4130 -70 0 1 {name=l310 sig_type=std_logic lab=voff_diode}
C {devices/lab_pin.sym} 4110 -100 0 0 {name=l311 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4100 60 0 0 {name=M32
L=0.5
W=40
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
C {devices/lab_pin.sym} 4120 30 0 1 {name=l312 sig_type=std_logic lab=voff_diode}
C {devices/lab_pin.sym} 4080 60 0 0 {name=l313 sig_type=std_logic lab=voff_diode}
C {devices/lab_pin.sym} 4120 90 0 1 {name=l314 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4120 60 0 1 {name=l315 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -420 0 0 {name=M33
L=0.5
W=20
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
C {devices/lab_pin.sym} 4620 -450 0 1 {name=l401 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4580 -420 0 0 {name=l402 sig_type=std_logic lab=pmirror}
C {devices/lab_pin.sym} 4620 -390 0 1 {name=l403 sig_type=std_logic lab=replica_top}
C {devices/lab_pin.sym} 4620 -420 0 1 {name=l404 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -260 0 0 {name=M34
L=0.5
W=80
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
C {devices/lab_pin.sym} 4620 -290 0 1 {name=l405 sig_type=std_logic lab=replica_top}
C {devices/lab_pin.sym} 4580 -260 0 0 {name=l406 sig_type=std_logic lab=pcascode_string}
C {devices/lab_pin.sym} 4620 -230 0 1 {name=l407 sig_type=std_logic lab=vvar_string}
C {devices/lab_pin.sym} 4620 -260 0 1 {name=l408 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 -100 0 0 {name=M35
L=0.5
W=20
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
C {devices/lab_pin.sym} 4620 -130 0 1 {name=l409 sig_type=std_logic lab=vvar_string}
C {devices/lab_pin.sym} 4580 -100 0 0 {name=l410 sig_type=std_logic lab=shift}
C {devices/lab_pin.sym} 4620 -70 0 1 {name=l411 sig_type=std_logic lab=shift}
C {devices/lab_pin.sym} 4620 -100 0 1 {name=l412 sig_type=std_logic lab=vvar_string}
C {sky130_fd_pr/nfet_01v8.sym} 4600 60 0 0 {name=M36
L=0.5
W=10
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
C {devices/lab_pin.sym} 4620 30 0 1 {name=l413 sig_type=std_logic lab=shift}
C {devices/lab_pin.sym} 4580 60 0 0 {name=l414 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 4620 90 0 1 {name=l415 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4620 60 0 1 {name=l416 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5050 -420 0 0 {name=M37
L=0.5
W=20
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
C {devices/lab_pin.sym} 5070 -450 0 1 {name=l417 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5030 -420 0 0 {name=l418 sig_type=std_logic lab=pmirror}
C {devices/lab_pin.sym} 5070 -390 0 1 {name=l419 sig_type=std_logic lab=copy_top}
C {devices/lab_pin.sym} 5070 -420 0 1 {name=l420 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5050 60 0 0 {name=M38
L=0.5
W=10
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
C {devices/lab_pin.sym} 5070 30 0 1 {name=l421 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 5030 60 0 0 {name=l422 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 5070 90 0 1 {name=l423 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5070 60 0 1 {name=l424 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5500 -420 0 0 {name=M39
L=2
W=320
nf=4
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
C {devices/lab_pin.sym} 5520 -450 0 1 {name=l425 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5480 -420 0 0 {name=l426 sig_type=std_logic lab=pmirror}
C {devices/lab_pin.sym} 5520 -390 0 1 {name=l427 sig_type=std_logic lab=VVAR}
C {devices/lab_pin.sym} 5520 -420 0 1 {name=l428 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5500 -100 0 0 {name=M40
L=0.5
W=36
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
C {devices/lab_pin.sym} 5520 -130 0 1 {name=l429 sig_type=std_logic lab=VVAR}
C {devices/lab_pin.sym} 5480 -100 0 0 {name=l430 sig_type=std_logic lab=shift}
C {devices/lab_pin.sym} 5520 -70 0 1 {name=l431 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5520 -100 0 1 {name=l432 sig_type=std_logic lab=VVAR}
C {sky130_fd_pr/pfet_01v8.sym} 5050 -260 0 0 {name=M41
L=0.5
W=80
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
C {devices/lab_pin.sym} 5070 -290 0 1 {name=l460 sig_type=std_logic lab=copy_top}
C {devices/lab_pin.sym} 5030 -260 0 0 {name=l461 sig_type=std_logic lab=pcascode_string}
C {devices/lab_pin.sym} 5070 -230 0 1 {name=l462 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 5070 -260 0 1 {name=l463 sig_type=std_logic lab=VDD}
