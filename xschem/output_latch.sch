v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {set inverter, trip below VDD/2 against the sense dip} 260 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=SO_N}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 lab=SET}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {set inverter pull-down, drives a 1.5 um stack gate} 760 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 70 0 0 {name=l5 lab=SET}
C {devices/lab_pin.sym} 680 100 0 0 {name=l6 lab=SO_N}
C {devices/lab_pin.sym} 720 130 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 720 100 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {reset inverter, trip below VDD/2 against the sense dip} 1260 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l10 lab=SO}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l11 lab=RESET}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {reset inverter pull-down, drives a 1.5 um stack gate} 1760 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l13 lab=RESET}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l14 lab=SO}
C {devices/lab_pin.sym} 1720 130 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 350 0 0 {name=M5 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {set stack, overpowers the keeper} 260 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 320 0 0 {name=l17 lab=QB}
C {devices/lab_pin.sym} 180 350 0 0 {name=l18 lab=SET}
C {devices/lab_pin.sym} 220 380 0 0 {name=l19 lab=N1}
C {devices/lab_pin.sym} 220 350 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 350 0 0 {name=M6 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {set stack, closed while SAE is low} 760 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 320 0 0 {name=l21 lab=N1}
C {devices/lab_pin.sym} 680 350 0 0 {name=l22 lab=SAE}
C {devices/lab_pin.sym} 720 380 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 720 350 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 350 0 0 {name=M7 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {reset stack, overpowers the keeper} 1260 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l25 lab=QI}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l26 lab=RESET}
C {devices/lab_pin.sym} 1220 380 0 0 {name=l27 lab=N2}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 350 0 0 {name=M8 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {reset stack, closed while SAE is low} 1760 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 320 0 0 {name=l29 lab=N2}
C {devices/lab_pin.sym} 1680 350 0 0 {name=l30 lab=SAE}
C {devices/lab_pin.sym} 1720 380 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1720 350 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {keeper, weak against the stacks} 260 590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 570 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 180 600 0 0 {name=l34 lab=QB}
C {devices/lab_pin.sym} 220 630 0 0 {name=l35 lab=QI}
C {devices/lab_pin.sym} 220 600 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {keeper pull-down} 760 590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 570 0 0 {name=l37 lab=QI}
C {devices/lab_pin.sym} 680 600 0 0 {name=l38 lab=QB}
C {devices/lab_pin.sym} 720 630 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 720 600 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {keeper, weak against the stacks} 1260 590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l42 lab=QI}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l43 lab=QB}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 600 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {keeper pull-down} 1760 590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 570 0 0 {name=l45 lab=QB}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l46 lab=QI}
C {devices/lab_pin.sym} 1720 630 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1720 600 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 850 0 0 {name=M13 L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output driver for the pin load} 260 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 820 0 0 {name=l49 lab=Q}
C {devices/lab_pin.sym} 180 850 0 0 {name=l50 lab=QB}
C {devices/lab_pin.sym} 220 880 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 220 850 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 850 0 0 {name=M14 L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output driver, twice the pull-down} 760 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 820 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 680 850 0 0 {name=l54 lab=QB}
C {devices/lab_pin.sym} 720 880 0 0 {name=l55 lab=Q}
C {devices/lab_pin.sym} 720 850 0 0 {name=l56 lab=VDD}
C {devices/ipin.sym} 50 -100 0 0 {name=p1 lab=SO}
C {devices/ipin.sym} 150 -100 0 0 {name=p2 lab=SO_N}
C {devices/ipin.sym} 250 -100 0 0 {name=p3 lab=SAE}
C {devices/opin.sym} 350 -100 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} 450 -100 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 550 -100 0 0 {name=p6 lab=VSS}
