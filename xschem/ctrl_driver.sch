v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {LINK latch drives only this} 350 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 100 0 0 {name=l1 lab=LINK}
C {devices/lab_pin.sym} 220 70 0 1 {name=l2 lab=LINK_N}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 760 100 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {eight final gates, within an idle cycle} 910 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 100 0 0 {name=l5 lab=LINK}
C {devices/lab_pin.sym} 780 70 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 780 130 0 1 {name=l7 lab=LINK_N}
C {devices/lab_pin.sym} 780 100 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1320 100 0 0 {name=MN2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds ground while linked cells flip} 1470 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 100 0 0 {name=l9 lab=LINK_N}
C {devices/lab_pin.sym} 1340 70 0 1 {name=l10 lab=CTRL0}
C {devices/lab_pin.sym} 1340 130 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1340 100 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1880 100 0 0 {name=MP2 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds VDD within 5% while a pair is written} 2030 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1860 100 0 0 {name=l13 lab=LINK_N}
C {devices/lab_pin.sym} 1900 70 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 1900 130 0 1 {name=l15 lab=CTRL0}
C {devices/lab_pin.sym} 1900 100 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2440 100 0 0 {name=MN3 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds ground while linked cells flip} 2590 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 100 0 0 {name=l17 lab=LINK_N}
C {devices/lab_pin.sym} 2460 70 0 1 {name=l18 lab=CTRL1}
C {devices/lab_pin.sym} 2460 130 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 2460 100 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 100 0 0 {name=MP3 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds VDD within 5% while a pair is written} 3150 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2980 100 0 0 {name=l21 lab=LINK_N}
C {devices/lab_pin.sym} 3020 70 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 3020 130 0 1 {name=l23 lab=CTRL1}
C {devices/lab_pin.sym} 3020 100 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 340 0 0 {name=MN4 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds ground while linked cells flip} 350 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 340 0 0 {name=l25 lab=LINK_N}
C {devices/lab_pin.sym} 220 310 0 1 {name=l26 lab=CTRL2}
C {devices/lab_pin.sym} 220 370 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 220 340 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 760 340 0 0 {name=MP4 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds VDD within 5% while a pair is written} 910 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 340 0 0 {name=l29 lab=LINK_N}
C {devices/lab_pin.sym} 780 310 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 780 370 0 1 {name=l31 lab=CTRL2}
C {devices/lab_pin.sym} 780 340 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1320 340 0 0 {name=MN5 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds ground while linked cells flip} 1470 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 340 0 0 {name=l33 lab=LINK_N}
C {devices/lab_pin.sym} 1340 310 0 1 {name=l34 lab=CTRL3}
C {devices/lab_pin.sym} 1340 370 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1340 340 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1880 340 0 0 {name=MP5 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds VDD within 5% while a pair is written} 2030 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1860 340 0 0 {name=l37 lab=LINK_N}
C {devices/lab_pin.sym} 1900 310 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 1900 370 0 1 {name=l39 lab=CTRL3}
C {devices/lab_pin.sym} 1900 340 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2440 340 0 0 {name=MN6 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds ground while linked cells flip} 2590 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 340 0 0 {name=l41 lab=LINK_N}
C {devices/lab_pin.sym} 2460 310 0 1 {name=l42 lab=CTRL4}
C {devices/lab_pin.sym} 2460 370 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 2460 340 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 340 0 0 {name=MP6 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds VDD within 5% while a pair is written} 3150 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2980 340 0 0 {name=l45 lab=LINK_N}
C {devices/lab_pin.sym} 3020 310 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 3020 370 0 1 {name=l47 lab=CTRL4}
C {devices/lab_pin.sym} 3020 340 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 580 0 0 {name=MN7 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds ground while linked cells flip} 350 570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 580 0 0 {name=l49 lab=LINK_N}
C {devices/lab_pin.sym} 220 550 0 1 {name=l50 lab=CTRL5}
C {devices/lab_pin.sym} 220 610 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 220 580 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 760 580 0 0 {name=MP7 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds VDD within 5% while a pair is written} 910 570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 580 0 0 {name=l53 lab=LINK_N}
C {devices/lab_pin.sym} 780 550 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 780 610 0 1 {name=l55 lab=CTRL5}
C {devices/lab_pin.sym} 780 580 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1320 580 0 0 {name=MN8 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds ground while linked cells flip} 1470 570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 580 0 0 {name=l57 lab=LINK_N}
C {devices/lab_pin.sym} 1340 550 0 1 {name=l58 lab=CTRL6}
C {devices/lab_pin.sym} 1340 610 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1340 580 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1880 580 0 0 {name=MP8 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds VDD within 5% while a pair is written} 2030 570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1860 580 0 0 {name=l61 lab=LINK_N}
C {devices/lab_pin.sym} 1900 550 0 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 1900 610 0 1 {name=l63 lab=CTRL6}
C {devices/lab_pin.sym} 1900 580 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2440 580 0 0 {name=MN9 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds ground while linked cells flip} 2590 570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 580 0 0 {name=l65 lab=LINK_N}
C {devices/lab_pin.sym} 2460 550 0 1 {name=l66 lab=CTRL7}
C {devices/lab_pin.sym} 2460 610 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 2460 580 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 580 0 0 {name=MP9 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds VDD within 5% while a pair is written} 3150 570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2980 580 0 0 {name=l69 lab=LINK_N}
C {devices/lab_pin.sym} 3020 550 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 3020 610 0 1 {name=l71 lab=CTRL7}
C {devices/lab_pin.sym} 3020 580 0 1 {name=l72 lab=VDD}
C {devices/ipin.sym} 60 -120 0 0 {name=p1 lab=LINK}
C {devices/opin.sym} 150 -120 0 0 {name=p2 lab=CTRL0}
C {devices/opin.sym} 240 -120 0 0 {name=p3 lab=CTRL1}
C {devices/opin.sym} 330 -120 0 0 {name=p4 lab=CTRL2}
C {devices/opin.sym} 420 -120 0 0 {name=p5 lab=CTRL3}
C {devices/opin.sym} 510 -120 0 0 {name=p6 lab=CTRL4}
C {devices/opin.sym} 600 -120 0 0 {name=p7 lab=CTRL5}
C {devices/opin.sym} 690 -120 0 0 {name=p8 lab=CTRL6}
C {devices/opin.sym} 780 -120 0 0 {name=p9 lab=CTRL7}
C {devices/iopin.sym} 870 -120 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} 960 -120 0 0 {name=p11 lab=VSS}
