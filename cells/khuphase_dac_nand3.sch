v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=A}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=B}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=C}
C {opin.sym} 300 -30 0 0 {name=p6 lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 0 -90 0 0 {name=M1 L=0.25 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -90 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 -120 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -60 0 1 {name=l3 lab=Y}
C {lab_pin.sym} 20 -90 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -90 0 0 {name=M2 L=0.25 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -90 0 0 {name=l5 lab=B}
C {lab_pin.sym} 120 -120 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 120 -60 0 1 {name=l7 lab=Y}
C {lab_pin.sym} 120 -90 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -90 0 0 {name=M3 L=0.25 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -90 0 0 {name=l9 lab=C}
C {lab_pin.sym} 220 -120 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 220 -60 0 1 {name=l11 lab=Y}
C {lab_pin.sym} 220 -90 0 1 {name=l12 lab=VDD}
T {parallel pull-up turns the pfet switches off, 0.84 um for up to 30 fF of switch gates, 0.25 um long against leakage} 0 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 30 0 0 {name=M4 L=0.15 W=1.26 nf=1 mult=1 ad="'1.26*0.29'" pd="'2*(1.26+0.29)'" as="'1.26*0.29'" ps="'2*(1.26+0.29)'" nrd="'0.29/1.26'" nrs="'0.29/1.26'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 30 0 0 {name=l13 lab=A}
C {lab_pin.sym} 20 0 0 1 {name=l14 lab=Y}
C {lab_pin.sym} 20 60 0 1 {name=l15 lab=n1}
C {lab_pin.sym} 20 30 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 90 0 0 {name=M5 L=0.15 W=1.26 nf=1 mult=1 ad="'1.26*0.29'" pd="'2*(1.26+0.29)'" as="'1.26*0.29'" ps="'2*(1.26+0.29)'" nrd="'0.29/1.26'" nrs="'0.29/1.26'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 90 0 0 {name=l17 lab=B}
C {lab_pin.sym} 20 120 0 1 {name=l18 lab=n2}
C {lab_pin.sym} 20 90 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M6 L=0.15 W=1.26 nf=1 mult=1 ad="'1.26*0.29'" pd="'2*(1.26+0.29)'" as="'1.26*0.29'" ps="'2*(1.26+0.29)'" nrd="'0.29/1.26'" nrs="'0.29/1.26'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l20 lab=C}
C {lab_pin.sym} 20 180 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l22 lab=VSS}
T {stack of three, three times minimum width} 60 100 0 0 0.2 0.2 {}
