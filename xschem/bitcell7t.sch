v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum pullup, weak for writes at fs} 260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M2 L=0.15 W=0.55 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cell ratio 1.31, low for the dependable gain} 260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum pullup, weak for writes at fs} 760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=M4 L=0.15 W=0.55 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cell ratio 1.31, low for the dependable gain} 760 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum access device} 260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum access device} 760 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M7 L=0.15 W=1.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {link 3.3 times the pulldown width} 260 590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=GQ}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=Q}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 220 170 0 0 {name=l5 lab=Q}
C {devices/lab_pin.sym} 180 200 0 0 {name=l6 lab=GQ}
C {devices/lab_pin.sym} 220 230 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 200 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 lab=GQB}
C {devices/lab_pin.sym} 720 30 0 0 {name=l11 lab=QB}
C {devices/lab_pin.sym} 720 0 0 0 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 720 170 0 0 {name=l13 lab=QB}
C {devices/lab_pin.sym} 680 200 0 0 {name=l14 lab=GQB}
C {devices/lab_pin.sym} 720 230 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 720 200 0 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 220 370 0 0 {name=l17 lab=BL}
C {devices/lab_pin.sym} 180 400 0 0 {name=l18 lab=WL}
C {devices/lab_pin.sym} 220 430 0 0 {name=l19 lab=Q}
C {devices/lab_pin.sym} 220 400 0 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 720 370 0 0 {name=l21 lab=BLB}
C {devices/lab_pin.sym} 680 400 0 0 {name=l22 lab=WL}
C {devices/lab_pin.sym} 720 430 0 0 {name=l23 lab=QB}
C {devices/lab_pin.sym} 720 400 0 0 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 220 570 0 0 {name=l25 lab=Q}
C {devices/lab_pin.sym} 180 600 0 0 {name=l26 lab=CTRL}
C {devices/lab_pin.sym} 220 630 0 0 {name=l27 lab=L}
C {devices/lab_pin.sym} 220 600 0 0 {name=l28 lab=VSS}
C {devices/iopin.sym} 50 -200 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} 130 -200 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} 210 -200 0 0 {name=p3 lab=WL}
C {devices/ipin.sym} 290 -200 0 0 {name=p4 lab=CTRL}
C {devices/iopin.sym} 370 -200 0 0 {name=p5 lab=Q}
C {devices/iopin.sym} 450 -200 0 0 {name=p6 lab=QB}
C {devices/ipin.sym} 530 -200 0 0 {name=p7 lab=GQ}
C {devices/ipin.sym} 610 -200 0 0 {name=p8 lab=GQB}
C {devices/iopin.sym} 690 -200 0 0 {name=p9 lab=L}
C {devices/iopin.sym} 770 -200 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} 850 -200 0 0 {name=p11 lab=VSS}
