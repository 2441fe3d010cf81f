v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {passes the write low, sized with the driver} 260 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=BL}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=SEL}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 lab=DL}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {passes the read level near VDD} 760 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 70 0 0 {name=l5 lab=DL}
C {devices/lab_pin.sym} 680 100 0 0 {name=l6 lab=SEL_N}
C {devices/lab_pin.sym} 720 130 0 0 {name=l7 lab=BL}
C {devices/lab_pin.sym} 720 100 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M3 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {passes the write low, sized with the driver} 1260 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l9 lab=BLB}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l10 lab=SEL}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l11 lab=DLB}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {passes the read level near VDD} 1760 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l13 lab=DLB}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l14 lab=SEL_N}
C {devices/lab_pin.sym} 1720 130 0 0 {name=l15 lab=BLB}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l16 lab=VDD}
C {devices/iopin.sym} 50 -100 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} 150 -100 0 0 {name=p2 lab=BLB}
C {devices/iopin.sym} 250 -100 0 0 {name=p3 lab=DL}
C {devices/iopin.sym} 350 -100 0 0 {name=p4 lab=DLB}
C {devices/ipin.sym} 450 -100 0 0 {name=p5 lab=SEL}
C {devices/ipin.sym} 550 -100 0 0 {name=p6 lab=SEL_N}
C {devices/iopin.sym} 650 -100 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} 750 -100 0 0 {name=p8 lab=VSS}
