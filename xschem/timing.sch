v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {static mode, minimum} 350 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 100 0 0 {name=l1 lab=WE}
C {devices/lab_pin.sym} 220 70 0 1 {name=l2 lab=WE_N}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 760 100 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {twice the pulldown for mobility} 910 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 100 0 0 {name=l5 lab=WE}
C {devices/lab_pin.sym} 780 70 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 780 130 0 1 {name=l7 lab=WE_N}
C {devices/lab_pin.sym} 780 100 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1320 100 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {eight mux legs, about 30 fF} 1470 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 100 0 0 {name=l9 lab=A0}
C {devices/lab_pin.sym} 1340 70 0 1 {name=l10 lab=SEL_N}
C {devices/lab_pin.sym} 1340 130 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1340 100 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1880 100 0 0 {name=MP2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {eight mux legs, about 30 fF} 2030 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1860 100 0 0 {name=l13 lab=A0}
C {devices/lab_pin.sym} 1900 70 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 1900 130 0 1 {name=l15 lab=SEL_N}
C {devices/lab_pin.sym} 1900 100 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2440 100 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {static select, minimum} 2590 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 100 0 0 {name=l17 lab=A0}
C {devices/lab_pin.sym} 2460 70 0 1 {name=l18 lab=A0_N}
C {devices/lab_pin.sym} 2460 130 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 2460 100 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 100 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {twice the pulldown for mobility} 3150 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2980 100 0 0 {name=l21 lab=A0}
C {devices/lab_pin.sym} 3020 70 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 3020 130 0 1 {name=l23 lab=A0_N}
C {devices/lab_pin.sym} 3020 100 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 340 0 0 {name=MN4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {eight mux legs, about 30 fF} 350 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 340 0 0 {name=l25 lab=A0_N}
C {devices/lab_pin.sym} 220 310 0 1 {name=l26 lab=SEL}
C {devices/lab_pin.sym} 220 370 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 220 340 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 760 340 0 0 {name=MP4 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {eight mux legs, about 30 fF} 910 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 340 0 0 {name=l29 lab=A0_N}
C {devices/lab_pin.sym} 780 310 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 780 370 0 1 {name=l31 lab=SEL}
C {devices/lab_pin.sym} 780 340 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1320 340 0 0 {name=MN5 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clock edge starts the access} 1470 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 340 0 0 {name=l33 lab=CLK}
C {devices/lab_pin.sym} 1340 310 0 1 {name=l34 lab=GO_N}
C {devices/lab_pin.sym} 1340 370 0 1 {name=l35 lab=go_s1}
C {devices/lab_pin.sym} 1340 340 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1880 340 0 0 {name=MN6 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clock edge starts the access} 2030 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1860 340 0 0 {name=l37 lab=EN}
C {devices/lab_pin.sym} 1900 310 0 1 {name=l38 lab=go_s1}
C {devices/lab_pin.sym} 1900 370 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1900 340 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2440 340 0 0 {name=MP5 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {clock fall ends the access} 2590 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 340 0 0 {name=l41 lab=CLK}
C {devices/lab_pin.sym} 2460 310 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 2460 370 0 1 {name=l43 lab=GO_N}
C {devices/lab_pin.sym} 2460 340 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 340 0 0 {name=MP6 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {clock fall ends the access} 3150 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2980 340 0 0 {name=l45 lab=EN}
C {devices/lab_pin.sym} 3020 310 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 3020 370 0 1 {name=l47 lab=GO_N}
C {devices/lab_pin.sym} 3020 340 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 580 0 0 {name=MN7 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sixteen precharge gates, about 30 fF} 350 570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 580 0 0 {name=l49 lab=GO_N}
C {devices/lab_pin.sym} 220 550 0 1 {name=l50 lab=PRE_N}
C {devices/lab_pin.sym} 220 610 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 220 580 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 760 580 0 0 {name=MP7 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {ends precharge within 0.4 ns} 910 570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 580 0 0 {name=l53 lab=GO_N}
C {devices/lab_pin.sym} 780 550 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 780 610 0 1 {name=l55 lab=PRE_N}
C {devices/lab_pin.sym} 780 580 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1320 580 0 0 {name=MN8 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {three gate loads} 1470 570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 580 0 0 {name=l57 lab=GO_N}
C {devices/lab_pin.sym} 1340 550 0 1 {name=l58 lab=GO}
C {devices/lab_pin.sym} 1340 610 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1340 580 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1880 580 0 0 {name=MP8 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {three gate loads} 2030 570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1860 580 0 0 {name=l61 lab=GO_N}
C {devices/lab_pin.sym} 1900 550 0 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 1900 610 0 1 {name=l63 lab=GO}
C {devices/lab_pin.sym} 1900 580 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2440 580 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {read stop, minimum} 2590 570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 580 0 0 {name=l65 lab=WE_N}
C {devices/lab_pin.sym} 2460 550 0 1 {name=l66 lab=KILL_N}
C {devices/lab_pin.sym} 2460 610 0 1 {name=l67 lab=kill_s1}
C {devices/lab_pin.sym} 2460 580 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 580 0 0 {name=MN10 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {read stop, minimum} 3150 570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2980 580 0 0 {name=l69 lab=REP2}
C {devices/lab_pin.sym} 3020 550 0 1 {name=l70 lab=kill_s1}
C {devices/lab_pin.sym} 3020 610 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 3020 580 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 820 0 0 {name=MN11 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {write stop, minimum} 350 810 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 820 0 0 {name=l73 lab=WE}
C {devices/lab_pin.sym} 220 790 0 1 {name=l74 lab=KILL_N}
C {devices/lab_pin.sym} 220 850 0 1 {name=l75 lab=kill_s2}
C {devices/lab_pin.sym} 220 820 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 820 0 0 {name=MN12 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {write stop, minimum} 910 810 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 820 0 0 {name=l77 lab=WRITE_STOP}
C {devices/lab_pin.sym} 780 790 0 1 {name=l78 lab=kill_s2}
C {devices/lab_pin.sym} 780 850 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 780 820 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1320 820 0 0 {name=MP9 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {two in series, twice for mobility} 1470 810 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 820 0 0 {name=l81 lab=WE_N}
C {devices/lab_pin.sym} 1340 790 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 1340 850 0 1 {name=l83 lab=kill_m}
C {devices/lab_pin.sym} 1340 820 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1880 820 0 0 {name=MP10 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {two in series, twice for mobility} 2030 810 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1860 820 0 0 {name=l85 lab=REP2}
C {devices/lab_pin.sym} 1900 790 0 1 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 1900 850 0 1 {name=l87 lab=kill_m}
C {devices/lab_pin.sym} 1900 820 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2440 820 0 0 {name=MP11 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {two in series, twice for mobility} 2590 810 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 820 0 0 {name=l89 lab=WE}
C {devices/lab_pin.sym} 2460 790 0 1 {name=l90 lab=kill_m}
C {devices/lab_pin.sym} 2460 850 0 1 {name=l91 lab=KILL_N}
C {devices/lab_pin.sym} 2460 820 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 820 0 0 {name=MP12 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {two in series, twice for mobility} 3150 810 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2980 820 0 0 {name=l93 lab=WRITE_STOP}
C {devices/lab_pin.sym} 3020 790 0 1 {name=l94 lab=kill_m}
C {devices/lab_pin.sym} 3020 850 0 1 {name=l95 lab=KILL_N}
C {devices/lab_pin.sym} 3020 820 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1060 0 0 {name=MN13 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stacked pulldown on the timed edge} 350 1050 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 1060 0 0 {name=l97 lab=GO}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l98 lab=WLEN_N}
C {devices/lab_pin.sym} 220 1090 0 1 {name=l99 lab=wlen_s1}
C {devices/lab_pin.sym} 220 1060 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 1060 0 0 {name=MN14 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stacked pulldown on the timed edge} 910 1050 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 1060 0 0 {name=l101 lab=KILL_N}
C {devices/lab_pin.sym} 780 1030 0 1 {name=l102 lab=wlen_s1}
C {devices/lab_pin.sym} 780 1090 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 780 1060 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1060 0 0 {name=MP13 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pulls up for the enable fall only} 1470 1050 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 1060 0 0 {name=l105 lab=GO}
C {devices/lab_pin.sym} 1340 1030 0 1 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 1340 1090 0 1 {name=l107 lab=WLEN_N}
C {devices/lab_pin.sym} 1340 1060 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1060 0 0 {name=MP14 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pulls up for the enable fall only} 2030 1050 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1860 1060 0 0 {name=l109 lab=KILL_N}
C {devices/lab_pin.sym} 1900 1030 0 1 {name=l110 lab=VDD}
C {devices/lab_pin.sym} 1900 1090 0 1 {name=l111 lab=WLEN_N}
C {devices/lab_pin.sym} 1900 1060 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2440 1060 0 0 {name=MN15 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {predecoder gates, about 10 fF} 2590 1050 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 1060 0 0 {name=l113 lab=WLEN_N}
C {devices/lab_pin.sym} 2460 1030 0 1 {name=l114 lab=WLEN}
C {devices/lab_pin.sym} 2460 1090 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 2460 1060 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1060 0 0 {name=MP15 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {predecoder gates, about 10 fF} 3150 1050 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2980 1060 0 0 {name=l117 lab=WLEN_N}
C {devices/lab_pin.sym} 3020 1030 0 1 {name=l118 lab=VDD}
C {devices/lab_pin.sym} 3020 1090 0 1 {name=l119 lab=WLEN}
C {devices/lab_pin.sym} 3020 1060 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=MN16 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copy of the enable gate} 350 1290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l121 lab=GO}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l122 lab=REP1_N}
C {devices/lab_pin.sym} 220 1330 0 1 {name=l123 lab=rep1_s1}
C {devices/lab_pin.sym} 220 1300 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 1300 0 0 {name=MN17 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copy of the enable gate} 910 1290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 1300 0 0 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 780 1270 0 1 {name=l126 lab=rep1_s1}
C {devices/lab_pin.sym} 780 1330 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 780 1300 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1300 0 0 {name=MP16 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {copy of the enable gate} 1470 1290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 1300 0 0 {name=l129 lab=GO}
C {devices/lab_pin.sym} 1340 1270 0 1 {name=l130 lab=VDD}
C {devices/lab_pin.sym} 1340 1330 0 1 {name=l131 lab=REP1_N}
C {devices/lab_pin.sym} 1340 1300 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1300 0 0 {name=MP17 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {copy of the enable gate} 2030 1290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1860 1300 0 0 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 1900 1270 0 1 {name=l134 lab=VDD}
C {devices/lab_pin.sym} 1900 1330 0 1 {name=l135 lab=REP1_N}
C {devices/lab_pin.sym} 1900 1300 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2440 1300 0 0 {name=MN18 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copy of the enable driver} 2590 1290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 1300 0 0 {name=l137 lab=REP1_N}
C {devices/lab_pin.sym} 2460 1270 0 1 {name=l138 lab=REP1}
C {devices/lab_pin.sym} 2460 1330 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 2460 1300 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1300 0 0 {name=MP18 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {copy of the enable driver} 3150 1290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2980 1300 0 0 {name=l141 lab=REP1_N}
C {devices/lab_pin.sym} 3020 1270 0 1 {name=l142 lab=VDD}
C {devices/lab_pin.sym} 3020 1330 0 1 {name=l143 lab=REP1}
C {devices/lab_pin.sym} 3020 1300 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1540 0 0 {name=MN19 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stands for the second predecoder gate} 350 1530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 1540 0 0 {name=l145 lab=REP1}
C {devices/lab_pin.sym} 220 1510 0 1 {name=l146 lab=VSS}
C {devices/lab_pin.sym} 220 1570 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 220 1540 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 1540 0 0 {name=MN20 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copy of the predecoder gate} 910 1530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 1540 0 0 {name=l149 lab=REP1}
C {devices/lab_pin.sym} 780 1510 0 1 {name=l150 lab=REP2_N}
C {devices/lab_pin.sym} 780 1570 0 1 {name=l151 lab=rep2_s1}
C {devices/lab_pin.sym} 780 1540 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1540 0 0 {name=MN21 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copy of the predecoder gate} 1470 1530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 1540 0 0 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 1340 1510 0 1 {name=l154 lab=rep2_s1}
C {devices/lab_pin.sym} 1340 1570 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 1340 1540 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1540 0 0 {name=MP19 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {copy of the predecoder gate} 2030 1530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1860 1540 0 0 {name=l157 lab=REP1}
C {devices/lab_pin.sym} 1900 1510 0 1 {name=l158 lab=VDD}
C {devices/lab_pin.sym} 1900 1570 0 1 {name=l159 lab=REP2_N}
C {devices/lab_pin.sym} 1900 1540 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2440 1540 0 0 {name=MP20 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {copy of the predecoder gate} 2590 1530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 1540 0 0 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 2460 1510 0 1 {name=l162 lab=VDD}
C {devices/lab_pin.sym} 2460 1570 0 1 {name=l163 lab=REP2_N}
C {devices/lab_pin.sym} 2460 1540 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1540 0 0 {name=MN22 L=0.15 W=0.49 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {scaled copy of the row enable driver} 3150 1530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2980 1540 0 0 {name=l165 lab=REP2_N}
C {devices/lab_pin.sym} 3020 1510 0 1 {name=l166 lab=REP2}
C {devices/lab_pin.sym} 3020 1570 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 3020 1540 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1780 0 0 {name=MP21 L=0.15 W=0.99 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {scaled copy of the row enable driver} 350 1770 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 1780 0 0 {name=l169 lab=REP2_N}
C {devices/lab_pin.sym} 220 1750 0 1 {name=l170 lab=VDD}
C {devices/lab_pin.sym} 220 1810 0 1 {name=l171 lab=REP2}
C {devices/lab_pin.sym} 220 1780 0 1 {name=l172 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 760 1780 0 0 {name=MN23 L=0.9 W=0.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {scaled row enable load, nfet half} 910 1770 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 1780 0 0 {name=l173 lab=REP2}
C {devices/lab_pin.sym} 780 1750 0 1 {name=l174 lab=VSS}
C {devices/lab_pin.sym} 780 1810 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 780 1780 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1780 0 0 {name=MP22 L=0.9 W=0.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {scaled row enable load, pfet half} 1470 1770 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 1780 0 0 {name=l177 lab=REP2}
C {devices/lab_pin.sym} 1340 1750 0 1 {name=l178 lab=VDD}
C {devices/lab_pin.sym} 1340 1810 0 1 {name=l179 lab=VDD}
C {devices/lab_pin.sym} 1340 1780 0 1 {name=l180 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1780 0 0 {name=MN24 L=0.15 W=0.49 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {scaled copy of the driver gate} 2030 1770 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1860 1780 0 0 {name=l181 lab=REP2}
C {devices/lab_pin.sym} 1900 1750 0 1 {name=l182 lab=REP3_N}
C {devices/lab_pin.sym} 1900 1810 0 1 {name=l183 lab=rep3_s1}
C {devices/lab_pin.sym} 1900 1780 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2440 1780 0 0 {name=MN25 L=0.15 W=0.49 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {scaled copy of the driver gate} 2590 1770 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 1780 0 0 {name=l185 lab=VDD}
C {devices/lab_pin.sym} 2460 1750 0 1 {name=l186 lab=rep3_s1}
C {devices/lab_pin.sym} 2460 1810 0 1 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 2460 1780 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1780 0 0 {name=MP23 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {scaled copy of the driver gate} 3150 1770 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2980 1780 0 0 {name=l189 lab=REP2}
C {devices/lab_pin.sym} 3020 1750 0 1 {name=l190 lab=VDD}
C {devices/lab_pin.sym} 3020 1810 0 1 {name=l191 lab=REP3_N}
C {devices/lab_pin.sym} 3020 1780 0 1 {name=l192 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 2020 0 0 {name=MP24 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {scaled copy of the driver gate} 350 2010 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 2020 0 0 {name=l193 lab=VDD}
C {devices/lab_pin.sym} 220 1990 0 1 {name=l194 lab=VDD}
C {devices/lab_pin.sym} 220 2050 0 1 {name=l195 lab=REP3_N}
C {devices/lab_pin.sym} 220 2020 0 1 {name=l196 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 760 2020 0 0 {name=MN26 L=0.15 W=0.66 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {scaled copy of the wordline driver} 910 2010 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 2020 0 0 {name=l197 lab=REP3_N}
C {devices/lab_pin.sym} 780 1990 0 1 {name=l198 lab=SENSE}
C {devices/lab_pin.sym} 780 2050 0 1 {name=l199 lab=VSS}
C {devices/lab_pin.sym} 780 2020 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1320 2020 0 0 {name=MP25 L=0.15 W=1.98 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {scaled copy of the wordline driver} 1470 2010 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 2020 0 0 {name=l201 lab=REP3_N}
C {devices/lab_pin.sym} 1340 1990 0 1 {name=l202 lab=VDD}
C {devices/lab_pin.sym} 1340 2050 0 1 {name=l203 lab=SENSE}
C {devices/lab_pin.sym} 1340 2020 0 1 {name=l204 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1880 2020 0 0 {name=MN27 L=0.8 W=0.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {scaled wordline load, nfet half} 2030 2010 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1860 2020 0 0 {name=l205 lab=SENSE}
C {devices/lab_pin.sym} 1900 1990 0 1 {name=l206 lab=VSS}
C {devices/lab_pin.sym} 1900 2050 0 1 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 1900 2020 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2440 2020 0 0 {name=MP26 L=0.8 W=0.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {scaled wordline load, pfet half} 2590 2010 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 2020 0 0 {name=l209 lab=SENSE}
C {devices/lab_pin.sym} 2460 1990 0 1 {name=l210 lab=VDD}
C {devices/lab_pin.sym} 2460 2050 0 1 {name=l211 lab=VDD}
C {devices/lab_pin.sym} 2460 2020 0 1 {name=l212 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1880 2260 0 0 {name=MN30 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {three in series} 2030 2250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1860 2260 0 0 {name=l229 lab=SENSE}
C {devices/lab_pin.sym} 1900 2230 0 1 {name=l230 lab=SAE_N}
C {devices/lab_pin.sym} 1900 2290 0 1 {name=l231 lab=sae_s1}
C {devices/lab_pin.sym} 1900 2260 0 1 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2440 2260 0 0 {name=MN31 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {three in series} 2590 2250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 2260 0 0 {name=l233 lab=WE_N}
C {devices/lab_pin.sym} 2460 2230 0 1 {name=l234 lab=sae_s1}
C {devices/lab_pin.sym} 2460 2290 0 1 {name=l235 lab=sae_s2}
C {devices/lab_pin.sym} 2460 2260 0 1 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2260 0 0 {name=MN32 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {three in series} 3150 2250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2980 2260 0 0 {name=l237 lab=CLK}
C {devices/lab_pin.sym} 3020 2230 0 1 {name=l238 lab=sae_s2}
C {devices/lab_pin.sym} 3020 2290 0 1 {name=l239 lab=VSS}
C {devices/lab_pin.sym} 3020 2260 0 1 {name=l240 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 2500 0 0 {name=MP29 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {releases SAE at the clock fall} 350 2490 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 2500 0 0 {name=l241 lab=SENSE}
C {devices/lab_pin.sym} 220 2470 0 1 {name=l242 lab=VDD}
C {devices/lab_pin.sym} 220 2530 0 1 {name=l243 lab=SAE_N}
C {devices/lab_pin.sym} 220 2500 0 1 {name=l244 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 760 2500 0 0 {name=MP30 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {releases SAE at the clock fall} 910 2490 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 2500 0 0 {name=l245 lab=WE_N}
C {devices/lab_pin.sym} 780 2470 0 1 {name=l246 lab=VDD}
C {devices/lab_pin.sym} 780 2530 0 1 {name=l247 lab=SAE_N}
C {devices/lab_pin.sym} 780 2500 0 1 {name=l248 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1320 2500 0 0 {name=MP31 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {releases SAE at the clock fall} 1470 2490 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 2500 0 0 {name=l249 lab=CLK}
C {devices/lab_pin.sym} 1340 2470 0 1 {name=l250 lab=VDD}
C {devices/lab_pin.sym} 1340 2530 0 1 {name=l251 lab=SAE_N}
C {devices/lab_pin.sym} 1340 2500 0 1 {name=l252 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1880 2500 0 0 {name=MN33 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {eight sense amplifiers, about 50 fF} 2030 2490 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1860 2500 0 0 {name=l253 lab=SAE_N}
C {devices/lab_pin.sym} 1900 2470 0 1 {name=l254 lab=SAE}
C {devices/lab_pin.sym} 1900 2530 0 1 {name=l255 lab=VSS}
C {devices/lab_pin.sym} 1900 2500 0 1 {name=l256 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2440 2500 0 0 {name=MP32 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {eight sense amplifiers, about 50 fF} 2590 2490 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 2500 0 0 {name=l257 lab=SAE_N}
C {devices/lab_pin.sym} 2460 2470 0 1 {name=l258 lab=VDD}
C {devices/lab_pin.sym} 2460 2530 0 1 {name=l259 lab=SAE}
C {devices/lab_pin.sym} 2460 2500 0 1 {name=l260 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2500 0 0 {name=MN34 L=0.7 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long channel sets the write pulse} 3150 2490 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2980 2500 0 0 {name=l261 lab=SENSE}
C {devices/lab_pin.sym} 3020 2470 0 1 {name=l262 lab=WR1}
C {devices/lab_pin.sym} 3020 2530 0 1 {name=l263 lab=VSS}
C {devices/lab_pin.sym} 3020 2500 0 1 {name=l264 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 2740 0 0 {name=MP33 L=0.7 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long channel sets the write pulse} 350 2730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 2740 0 0 {name=l265 lab=SENSE}
C {devices/lab_pin.sym} 220 2710 0 1 {name=l266 lab=VDD}
C {devices/lab_pin.sym} 220 2770 0 1 {name=l267 lab=WR1}
C {devices/lab_pin.sym} 220 2740 0 1 {name=l268 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 760 2740 0 0 {name=MN35 L=0.7 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long channel sets the write pulse} 910 2730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 2740 0 0 {name=l269 lab=WR1}
C {devices/lab_pin.sym} 780 2710 0 1 {name=l270 lab=WRITE_STOP}
C {devices/lab_pin.sym} 780 2770 0 1 {name=l271 lab=VSS}
C {devices/lab_pin.sym} 780 2740 0 1 {name=l272 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1320 2740 0 0 {name=MP34 L=0.7 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long channel sets the write pulse} 1470 2730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 2740 0 0 {name=l273 lab=WR1}
C {devices/lab_pin.sym} 1340 2710 0 1 {name=l274 lab=VDD}
C {devices/lab_pin.sym} 1340 2770 0 1 {name=l275 lab=WRITE_STOP}
C {devices/lab_pin.sym} 1340 2740 0 1 {name=l276 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1880 2740 0 0 {name=MN36 L=0.8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds WEN past the wordline fall} 2030 2730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1860 2740 0 0 {name=l277 lab=WRITE_STOP}
C {devices/lab_pin.sym} 1900 2710 0 1 {name=l278 lab=OFF1}
C {devices/lab_pin.sym} 1900 2770 0 1 {name=l279 lab=VSS}
C {devices/lab_pin.sym} 1900 2740 0 1 {name=l280 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2440 2740 0 0 {name=MP35 L=0.8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds WEN past the wordline fall} 2590 2730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 2740 0 0 {name=l281 lab=WRITE_STOP}
C {devices/lab_pin.sym} 2460 2710 0 1 {name=l282 lab=VDD}
C {devices/lab_pin.sym} 2460 2770 0 1 {name=l283 lab=OFF1}
C {devices/lab_pin.sym} 2460 2740 0 1 {name=l284 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2740 0 0 {name=MN37 L=0.8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds WEN past the wordline fall} 3150 2730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2980 2740 0 0 {name=l285 lab=OFF1}
C {devices/lab_pin.sym} 3020 2710 0 1 {name=l286 lab=OFF2}
C {devices/lab_pin.sym} 3020 2770 0 1 {name=l287 lab=VSS}
C {devices/lab_pin.sym} 3020 2740 0 1 {name=l288 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 2980 0 0 {name=MP36 L=0.8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds WEN past the wordline fall} 350 2970 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 2980 0 0 {name=l289 lab=OFF1}
C {devices/lab_pin.sym} 220 2950 0 1 {name=l290 lab=VDD}
C {devices/lab_pin.sym} 220 3010 0 1 {name=l291 lab=OFF2}
C {devices/lab_pin.sym} 220 2980 0 1 {name=l292 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 760 2980 0 0 {name=MN38 L=0.8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds WEN past the wordline fall} 910 2970 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 2980 0 0 {name=l293 lab=OFF2}
C {devices/lab_pin.sym} 780 2950 0 1 {name=l294 lab=WEN_OFF_N}
C {devices/lab_pin.sym} 780 3010 0 1 {name=l295 lab=VSS}
C {devices/lab_pin.sym} 780 2980 0 1 {name=l296 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1320 2980 0 0 {name=MP37 L=0.8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds WEN past the wordline fall} 1470 2970 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 2980 0 0 {name=l297 lab=OFF2}
C {devices/lab_pin.sym} 1340 2950 0 1 {name=l298 lab=VDD}
C {devices/lab_pin.sym} 1340 3010 0 1 {name=l299 lab=WEN_OFF_N}
C {devices/lab_pin.sym} 1340 2980 0 1 {name=l300 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1880 2980 0 0 {name=MN39 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {three in series} 2030 2970 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1860 2980 0 0 {name=l301 lab=WEN_OFF_N}
C {devices/lab_pin.sym} 1900 2950 0 1 {name=l302 lab=WEN_N}
C {devices/lab_pin.sym} 1900 3010 0 1 {name=l303 lab=wen_s1}
C {devices/lab_pin.sym} 1900 2980 0 1 {name=l304 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2440 2980 0 0 {name=MN40 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {three in series} 2590 2970 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 2980 0 0 {name=l305 lab=WE}
C {devices/lab_pin.sym} 2460 2950 0 1 {name=l306 lab=wen_s1}
C {devices/lab_pin.sym} 2460 3010 0 1 {name=l307 lab=wen_s2}
C {devices/lab_pin.sym} 2460 2980 0 1 {name=l308 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2980 0 0 {name=MN41 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {three in series} 3150 2970 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2980 2980 0 0 {name=l309 lab=GO}
C {devices/lab_pin.sym} 3020 2950 0 1 {name=l310 lab=wen_s2}
C {devices/lab_pin.sym} 3020 3010 0 1 {name=l311 lab=VSS}
C {devices/lab_pin.sym} 3020 2980 0 1 {name=l312 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 3220 0 0 {name=MP38 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {three gate pullup} 350 3210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 3220 0 0 {name=l313 lab=WEN_OFF_N}
C {devices/lab_pin.sym} 220 3190 0 1 {name=l314 lab=VDD}
C {devices/lab_pin.sym} 220 3250 0 1 {name=l315 lab=WEN_N}
C {devices/lab_pin.sym} 220 3220 0 1 {name=l316 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 760 3220 0 0 {name=MP39 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {three gate pullup} 910 3210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 3220 0 0 {name=l317 lab=WE}
C {devices/lab_pin.sym} 780 3190 0 1 {name=l318 lab=VDD}
C {devices/lab_pin.sym} 780 3250 0 1 {name=l319 lab=WEN_N}
C {devices/lab_pin.sym} 780 3220 0 1 {name=l320 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1320 3220 0 0 {name=MP40 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {three gate pullup} 1470 3210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 3220 0 0 {name=l321 lab=GO}
C {devices/lab_pin.sym} 1340 3190 0 1 {name=l322 lab=VDD}
C {devices/lab_pin.sym} 1340 3250 0 1 {name=l323 lab=WEN_N}
C {devices/lab_pin.sym} 1340 3220 0 1 {name=l324 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1880 3220 0 0 {name=MN42 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {eight write drivers, about 30 fF} 2030 3210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1860 3220 0 0 {name=l325 lab=WEN_N}
C {devices/lab_pin.sym} 1900 3190 0 1 {name=l326 lab=WEN}
C {devices/lab_pin.sym} 1900 3250 0 1 {name=l327 lab=VSS}
C {devices/lab_pin.sym} 1900 3220 0 1 {name=l328 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2440 3220 0 0 {name=MP41 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {eight write drivers, about 30 fF} 2590 3210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 3220 0 0 {name=l329 lab=WEN_N}
C {devices/lab_pin.sym} 2460 3190 0 1 {name=l330 lab=VDD}
C {devices/lab_pin.sym} 2460 3250 0 1 {name=l331 lab=WEN}
C {devices/lab_pin.sym} 2460 3220 0 1 {name=l332 lab=VDD}
C {devices/ipin.sym} 60 -120 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} 150 -120 0 0 {name=p2 lab=EN}
C {devices/ipin.sym} 240 -120 0 0 {name=p3 lab=WE}
C {devices/ipin.sym} 330 -120 0 0 {name=p4 lab=A0}
C {devices/opin.sym} 420 -120 0 0 {name=p5 lab=PRE_N}
C {devices/opin.sym} 510 -120 0 0 {name=p6 lab=WLEN}
C {devices/opin.sym} 600 -120 0 0 {name=p7 lab=SAE}
C {devices/opin.sym} 690 -120 0 0 {name=p8 lab=WEN}
C {devices/opin.sym} 780 -120 0 0 {name=p9 lab=SEL}
C {devices/opin.sym} 870 -120 0 0 {name=p10 lab=SEL_N}
C {devices/iopin.sym} 960 -120 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} 1050 -120 0 0 {name=p12 lab=VSS}
