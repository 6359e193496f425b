v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -100 -15 0 0 {name=p3 lab=REQ}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=OFFA}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=OFFB}
C {opin.sym} 300 -170 0 0 {name=p6 lab=P}
C {opin.sym} 500 -170 0 0 {name=p7 lab=N}
C {opin.sym} 700 -15 0 0 {name=p8 lab=OFF}
T {the nand fires only when both other switches of the group report off} -300 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M1 L=0.25 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -60 0 0 {name=M2 L=0.25 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -90 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 80 -60 0 0 {name=l6 lab=OFFA}
C {lab_pin.sym} 120 -60 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=M3 L=0.25 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -90 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 180 -60 0 0 {name=l10 lab=OFFB}
C {lab_pin.sym} 220 -60 0 1 {name=l12 lab=VDD}
T {pull-up turns the pfet switches off first, 0.25 um long against leakage} 0 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 30 0 0 {name=M4 L=0.15 W=1.26 nf=1 mult=1 ad="'1.26*0.29'" pd="'2*(1.26+0.29)'" as="'1.26*0.29'" ps="'2*(1.26+0.29)'" nrd="'0.29/1.26'" nrs="'0.29/1.26'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 60 0 1 {name=l15 lab=n1}
C {lab_pin.sym} 20 30 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 90 0 0 {name=M5 L=0.15 W=1.26 nf=1 mult=1 ad="'1.26*0.29'" pd="'2*(1.26+0.29)'" as="'1.26*0.29'" ps="'2*(1.26+0.29)'" nrd="'0.29/1.26'" nrs="'0.29/1.26'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 90 0 0 {name=l17 lab=OFFA}
C {lab_pin.sym} 20 120 0 1 {name=l18 lab=n2}
C {lab_pin.sym} 20 90 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M6 L=0.15 W=1.26 nf=1 mult=1 ad="'1.26*0.29'" pd="'2*(1.26+0.29)'" as="'1.26*0.29'" ps="'2*(1.26+0.29)'" nrd="'0.29/1.26'" nrs="'0.29/1.26'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l20 lab=OFFB}
C {lab_pin.sym} 20 180 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l22 lab=VSS}
T {stack of three, drives up to 25 fF of pfet switch gates} 50 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=M7 L=0.25 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 420 -60 0 1 {name=l26 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 30 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 60 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 420 30 0 1 {name=l30 lab=VSS}
T {nfet switch gates are under 7 fF} 440 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=M9 L=1 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 620 -60 0 1 {name=l34 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 30 0 0 {name=M10 L=1 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 60 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 620 30 0 1 {name=l38 lab=VSS}
T {long channel, a deliberate delay that sets the break-before-make gap} 650 40 0 0 0.2 0.2 {}
N -100 -15 -20 -15 {lab=REQ}
N -20 -60 -20 -15 {lab=REQ}
N -20 -15 -20 30 {lab=REQ}
N 20 -30 120 -30 {lab=P}
N 120 -30 220 -30 {lab=P}
N 20 -30 20 0 {lab=P}
N 220 -30 300 -30 {lab=P}
N 300 -30 380 -30 {lab=P}
N 300 -30 300 -170 {lab=P}
N 380 -60 380 -30 {lab=P}
N 380 -30 380 30 {lab=P}
N 420 -30 420 -15 {lab=N}
N 420 -15 420 0 {lab=N}
N 420 -15 500 -15 {lab=N}
N 500 -15 580 -15 {lab=N}
N 500 -15 500 -170 {lab=N}
N 580 -60 580 -15 {lab=N}
N 580 -15 580 30 {lab=N}
N 620 -30 620 -15 {lab=OFF}
N 620 -15 620 0 {lab=OFF}
N 620 -15 700 -15 {lab=OFF}
