v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=M1 L=0.15 W=0.55 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pull-up, 35 fF to the rail in 3 ns of the 8 ns at ss_cold} 260 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=PRE_N}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 lab=BL}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=M2 L=0.15 W=0.55 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pull-up, same as BL side} 760 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 70 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 680 100 0 0 {name=l6 lab=PRE_N}
C {devices/lab_pin.sym} 720 130 0 0 {name=l7 lab=BLB}
C {devices/lab_pin.sym} 720 100 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {equalizer, minimum width is enough} 1260 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l9 lab=BL}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l10 lab=PRE_N}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l11 lab=BLB}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l12 lab=VDD}
C {devices/iopin.sym} 50 -100 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} 150 -100 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} 250 -100 0 0 {name=p3 lab=PRE_N}
C {devices/iopin.sym} 350 -100 0 0 {name=p4 lab=VDD}
