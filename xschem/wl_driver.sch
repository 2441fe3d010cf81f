v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MN1 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stacked pulldown, fast wordline rise} 350 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 100 0 0 {name=l1 lab=ENA}
C {devices/lab_pin.sym} 220 70 0 1 {name=l2 lab=WLA_N}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 lab=nandA_s1}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 100 0 0 {name=MN2 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stacked pulldown, fast wordline rise} 910 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 100 0 0 {name=l5 lab=PAIRSEL}
C {devices/lab_pin.sym} 780 70 0 1 {name=l6 lab=nandA_s1}
C {devices/lab_pin.sym} 780 130 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 780 100 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1320 100 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {wide, so the read wordline falls at SAE} 1470 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 100 0 0 {name=l9 lab=ENA}
C {devices/lab_pin.sym} 1340 70 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 1340 130 0 1 {name=l11 lab=WLA_N}
C {devices/lab_pin.sym} 1340 100 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1880 100 0 0 {name=MP2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {wide, so the read wordline falls at SAE} 2030 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1860 100 0 0 {name=l13 lab=PAIRSEL}
C {devices/lab_pin.sym} 1900 70 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 1900 130 0 1 {name=l15 lab=WLA_N}
C {devices/lab_pin.sym} 1900 100 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2440 100 0 0 {name=MN3 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {discharges 35 fF wordline in the read window} 2590 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 100 0 0 {name=l17 lab=WLA_N}
C {devices/lab_pin.sym} 2460 70 0 1 {name=l18 lab=WLA}
C {devices/lab_pin.sym} 2460 130 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 2460 100 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 100 0 0 {name=MP3 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {charges 35 fF wordline within 0.15 ns} 3150 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2980 100 0 0 {name=l21 lab=WLA_N}
C {devices/lab_pin.sym} 3020 70 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 3020 130 0 1 {name=l23 lab=WLA}
C {devices/lab_pin.sym} 3020 100 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 340 0 0 {name=MN4 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stacked pulldown, fast wordline rise} 350 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 340 0 0 {name=l25 lab=ENB}
C {devices/lab_pin.sym} 220 310 0 1 {name=l26 lab=WLB_N}
C {devices/lab_pin.sym} 220 370 0 1 {name=l27 lab=nandB_s1}
C {devices/lab_pin.sym} 220 340 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 340 0 0 {name=MN5 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stacked pulldown, fast wordline rise} 910 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 340 0 0 {name=l29 lab=PAIRSEL}
C {devices/lab_pin.sym} 780 310 0 1 {name=l30 lab=nandB_s1}
C {devices/lab_pin.sym} 780 370 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 780 340 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1320 340 0 0 {name=MP4 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {wide, so the read wordline falls at SAE} 1470 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 340 0 0 {name=l33 lab=ENB}
C {devices/lab_pin.sym} 1340 310 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 1340 370 0 1 {name=l35 lab=WLB_N}
C {devices/lab_pin.sym} 1340 340 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1880 340 0 0 {name=MP5 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {wide, so the read wordline falls at SAE} 2030 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1860 340 0 0 {name=l37 lab=PAIRSEL}
C {devices/lab_pin.sym} 1900 310 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 1900 370 0 1 {name=l39 lab=WLB_N}
C {devices/lab_pin.sym} 1900 340 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2440 340 0 0 {name=MN6 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {discharges 35 fF wordline in the read window} 2590 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 340 0 0 {name=l41 lab=WLB_N}
C {devices/lab_pin.sym} 2460 310 0 1 {name=l42 lab=WLB}
C {devices/lab_pin.sym} 2460 370 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 2460 340 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 340 0 0 {name=MP6 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {charges 35 fF wordline within 0.15 ns} 3150 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2980 340 0 0 {name=l45 lab=WLB_N}
C {devices/lab_pin.sym} 3020 310 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 3020 370 0 1 {name=l47 lab=WLB}
C {devices/lab_pin.sym} 3020 340 0 1 {name=l48 lab=VDD}
C {devices/ipin.sym} 60 -120 0 0 {name=p1 lab=PAIRSEL}
C {devices/ipin.sym} 150 -120 0 0 {name=p2 lab=ENA}
C {devices/ipin.sym} 240 -120 0 0 {name=p3 lab=ENB}
C {devices/opin.sym} 330 -120 0 0 {name=p4 lab=WLA}
C {devices/opin.sym} 420 -120 0 0 {name=p5 lab=WLB}
C {devices/iopin.sym} 510 -120 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 600 -120 0 0 {name=p7 lab=VSS}
