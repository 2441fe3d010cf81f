v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {latch pull-down, W L set by the offset} 260 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=SO_N}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=SO}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 lab=TAIL}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M2 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {latch pull-down, matched to M1} 760 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 70 0 0 {name=l5 lab=SO}
C {devices/lab_pin.sym} 680 100 0 0 {name=l6 lab=SO_N}
C {devices/lab_pin.sym} 720 130 0 0 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 720 100 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=M3 L=0.3 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {latch pull-up, long for matching} 1260 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l10 lab=SO}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l11 lab=SO_N}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=M4 L=0.3 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {latch pull-up, matched to M3} 1760 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l14 lab=SO_N}
C {devices/lab_pin.sym} 1720 130 0 0 {name=l15 lab=SO}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 350 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {foot, resolves 100 mV in 0.3 ns at ss_cold} 260 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 320 0 0 {name=l17 lab=TAIL}
C {devices/lab_pin.sym} 180 350 0 0 {name=l18 lab=SAE}
C {devices/lab_pin.sym} 220 380 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 220 350 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 350 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {input switch, holds SO at DL while SAE is low} 760 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 320 0 0 {name=l21 lab=DL}
C {devices/lab_pin.sym} 680 350 0 0 {name=l22 lab=SAE}
C {devices/lab_pin.sym} 720 380 0 0 {name=l23 lab=SO}
C {devices/lab_pin.sym} 720 350 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 350 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {input switch, matched to M6} 1260 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l25 lab=DLB}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l26 lab=SAE}
C {devices/lab_pin.sym} 1220 380 0 0 {name=l27 lab=SO_N}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l28 lab=VDD}
C {devices/iopin.sym} 50 -100 0 0 {name=p1 lab=DL}
C {devices/iopin.sym} 150 -100 0 0 {name=p2 lab=DLB}
C {devices/ipin.sym} 250 -100 0 0 {name=p3 lab=SAE}
C {devices/opin.sym} 350 -100 0 0 {name=p4 lab=SO}
C {devices/opin.sym} 450 -100 0 0 {name=p5 lab=SO_N}
C {devices/iopin.sym} 550 -100 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 650 -100 0 0 {name=p7 lab=VSS}
