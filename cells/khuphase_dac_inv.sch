v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -120 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -90 0 0 {name=p2 lab=VSS}
C {ipin.sym} -100 0 0 0 {name=p3 lab=A}
C {opin.sym} 100 0 0 0 {name=p4 lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 0 -50 0 0 {name=M1 L=0.25 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -50 0 1 {name=l4 lab=VDD}
T {0.25 um long, because at 0.15 um it leaks 37 nA at ff_hot} 50 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 80 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l8 lab=VSS}
T {minimum width, loads are a few gates} 50 70 0 0 0.2 0.2 {}
N -100 0 -20 0 {lab=A}
N -20 -50 -20 0 {lab=A}
N -20 0 -20 50 {lab=A}
N 20 -20 20 0 {lab=Y}
N 20 0 20 20 {lab=Y}
N 20 0 100 0 {lab=Y}
