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
C {opin.sym} 300 30 0 0 {name=p6 lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=M1 L=0.25 W=1.26 nf=1 mult=1 ad="'1.26*0.29'" pd="'2*(1.26+0.29)'" as="'1.26*0.29'" ps="'2*(1.26+0.29)'" nrd="'0.29/1.26'" nrs="'0.29/1.26'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=n1}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -90 0 0 {name=M2 L=0.25 W=1.26 nf=1 mult=1 ad="'1.26*0.29'" pd="'2*(1.26+0.29)'" as="'1.26*0.29'" ps="'2*(1.26+0.29)'" nrd="'0.29/1.26'" nrs="'0.29/1.26'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -90 0 0 {name=l5 lab=B}
C {lab_pin.sym} 20 -60 0 1 {name=l6 lab=n2}
C {lab_pin.sym} 20 -90 0 1 {name=l7 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -30 0 0 {name=M3 L=0.25 W=1.26 nf=1 mult=1 ad="'1.26*0.29'" pd="'2*(1.26+0.29)'" as="'1.26*0.29'" ps="'2*(1.26+0.29)'" nrd="'0.29/1.26'" nrs="'0.29/1.26'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -30 0 0 {name=l8 lab=C}
C {lab_pin.sym} 20 -30 0 1 {name=l10 lab=VDD}
T {stack of three, three times the inverter pfet, 0.25 um long against leakage} 50 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l12 lab=A}
C {lab_pin.sym} 20 90 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 20 60 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 60 0 0 {name=l16 lab=B}
C {lab_pin.sym} 120 90 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 120 60 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 60 0 0 {name=l20 lab=C}
C {lab_pin.sym} 220 90 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 220 60 0 1 {name=l22 lab=VSS}
T {parallel pull-down, minimum width} 50 110 0 0 0.2 0.2 {}
N 20 0 20 30 {lab=Y}
N 20 30 120 30 {lab=Y}
N 120 30 220 30 {lab=Y}
N 220 30 300 30 {lab=Y}
