v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {SAE_N fall starts the set and reset gates, full strip} 260 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=SAE_N}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=SAE}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 350 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, SAE_N rises off the read path} 260 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 320 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 180 350 0 0 {name=l6 lab=SAE}
C {devices/lab_pin.sym} 220 380 0 0 {name=l7 lab=SAE_N}
C {devices/lab_pin.sym} 220 350 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {set gate opens only while SAE is high, sized for the SET rise} 260 590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 570 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 180 600 0 0 {name=l10 lab=SAE_N}
C {devices/lab_pin.sym} 220 630 0 0 {name=l11 lab=set_m}
C {devices/lab_pin.sym} 220 600 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 850 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {set gate, as wide as its head device} 260 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 820 0 0 {name=l13 lab=set_m}
C {devices/lab_pin.sym} 180 850 0 0 {name=l14 lab=SO_N}
C {devices/lab_pin.sym} 220 880 0 0 {name=l15 lab=SET}
C {devices/lab_pin.sym} 220 850 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {set gate pull-down, minimum} 260 1090 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l17 lab=SET}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l18 lab=SO_N}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1350 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds SET low while SAE is low, minimum} 260 1340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 1320 0 0 {name=l21 lab=SET}
C {devices/lab_pin.sym} 180 1350 0 0 {name=l22 lab=SAE_N}
C {devices/lab_pin.sym} 220 1380 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 220 1350 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1600 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {reset gate opens only while SAE is high, sized for the RESET rise} 260 1590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 1570 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l26 lab=SAE_N}
C {devices/lab_pin.sym} 220 1630 0 0 {name=l27 lab=reset_m}
C {devices/lab_pin.sym} 220 1600 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1850 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {reset gate, as wide as its head device} 260 1840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 1820 0 0 {name=l29 lab=reset_m}
C {devices/lab_pin.sym} 180 1850 0 0 {name=l30 lab=SO}
C {devices/lab_pin.sym} 220 1880 0 0 {name=l31 lab=RESET}
C {devices/lab_pin.sym} 220 1850 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 2100 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {reset gate pull-down, minimum} 260 2090 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 2070 0 0 {name=l33 lab=RESET}
C {devices/lab_pin.sym} 180 2100 0 0 {name=l34 lab=SO}
C {devices/lab_pin.sym} 220 2130 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 220 2100 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 2350 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds RESET low while SAE is low, minimum} 260 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 2320 0 0 {name=l37 lab=RESET}
C {devices/lab_pin.sym} 180 2350 0 0 {name=l38 lab=SAE_N}
C {devices/lab_pin.sym} 220 2380 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 220 2350 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 2600 0 0 {name=M11 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {flips the latch with no keeper to fight} 260 2590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 2570 0 0 {name=l41 lab=QB}
C {devices/lab_pin.sym} 180 2600 0 0 {name=l42 lab=SET}
C {devices/lab_pin.sym} 220 2630 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 220 2600 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 2850 0 0 {name=M12 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {flips the latch with no keeper to fight} 260 2840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 2820 0 0 {name=l45 lab=QI}
C {devices/lab_pin.sym} 180 2850 0 0 {name=l46 lab=RESET}
C {devices/lab_pin.sym} 220 2880 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 220 2850 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 3100 0 0 {name=M13 L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {keeper in series with M19, full strip for the QI rise} 260 3090 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 3070 0 0 {name=l49 lab=keep_i}
C {devices/lab_pin.sym} 180 3100 0 0 {name=l50 lab=QB}
C {devices/lab_pin.sym} 220 3130 0 0 {name=l51 lab=QI}
C {devices/lab_pin.sym} 220 3100 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 3350 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {keeper pull-down, minimum} 260 3340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 3320 0 0 {name=l53 lab=QI}
C {devices/lab_pin.sym} 180 3350 0 0 {name=l54 lab=QB}
C {devices/lab_pin.sym} 220 3380 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 220 3350 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 3600 0 0 {name=M15 L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {keeper in series with M20, full strip for the QB rise that drops Q} 260 3590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 3570 0 0 {name=l57 lab=keep_b}
C {devices/lab_pin.sym} 180 3600 0 0 {name=l58 lab=QI}
C {devices/lab_pin.sym} 220 3630 0 0 {name=l59 lab=QB}
C {devices/lab_pin.sym} 220 3600 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 3850 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {keeper pull-down, minimum} 260 3840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 3820 0 0 {name=l61 lab=QB}
C {devices/lab_pin.sym} 180 3850 0 0 {name=l62 lab=QI}
C {devices/lab_pin.sym} 220 3880 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 220 3850 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 4100 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output driver, Q falls last in a read} 260 4090 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 4070 0 0 {name=l65 lab=Q}
C {devices/lab_pin.sym} 180 4100 0 0 {name=l66 lab=QB}
C {devices/lab_pin.sym} 220 4130 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 220 4100 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 4350 0 0 {name=M18 L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output driver for the pin load} 260 4340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 4320 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 180 4350 0 0 {name=l70 lab=QB}
C {devices/lab_pin.sym} 220 4380 0 0 {name=l71 lab=Q}
C {devices/lab_pin.sym} 220 4350 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 4600 0 0 {name=M19 L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cuts the QI keeper while RESET pulls QI down} 260 4590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 4570 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 180 4600 0 0 {name=l74 lab=RESET}
C {devices/lab_pin.sym} 220 4630 0 0 {name=l75 lab=keep_i}
C {devices/lab_pin.sym} 220 4600 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 4850 0 0 {name=M20 L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cuts the QB keeper while SET pulls QB down} 260 4840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 4820 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 180 4850 0 0 {name=l78 lab=SET}
C {devices/lab_pin.sym} 220 4880 0 0 {name=l79 lab=keep_b}
C {devices/lab_pin.sym} 220 4850 0 0 {name=l80 lab=VDD}
C {devices/ipin.sym} 50 -100 0 0 {name=p1 lab=SO}
C {devices/ipin.sym} 150 -100 0 0 {name=p2 lab=SO_N}
C {devices/ipin.sym} 250 -100 0 0 {name=p3 lab=SAE}
C {devices/opin.sym} 350 -100 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} 450 -100 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 550 -100 0 0 {name=p6 lab=VSS}
