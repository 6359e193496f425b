v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 -240 0 0 {name=p3 lab=HOLD}
C {ipin.sym} -500 -210 0 0 {name=p4 lab=HOLDB}
C {ipin.sym} -500 -180 0 0 {name=p5 lab=X}
C {opin.sym} 500 -300 0 0 {name=p6 lab=STRN}
C {opin.sym} 500 -270 0 0 {name=p7 lab=STRP}
C {opin.sym} 500 -240 0 0 {name=p8 lab=CRSN}
C {opin.sym} 500 -210 0 0 {name=p9 lab=CRSP}
T {X enters twice: a fast inverter turns the old switch off at once, a slow one lets the new switch on} -300 -120 0 0 0.2 0.2 {}
C {khuphase_dac_inv.sym} -300 0 0 0 {name=x1}
C {lab_pin.sym} -360 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -360 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -360 0 0 0 {name=l3 lab=X}
C {lab_pin.sym} -240 0 0 1 {name=l4 lab=xb}
T {fast path} -360 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 140 0 0 {name=M1 L=4 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 140 0 0 {name=l5 lab=X}
C {lab_pin.sym} -280 110 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} -280 170 0 1 {name=l7 lab=xbd}
C {lab_pin.sym} -280 140 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 220 0 0 {name=M2 L=4 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 220 0 0 {name=l9 lab=X}
C {lab_pin.sym} -280 190 0 1 {name=l10 lab=xbd}
C {lab_pin.sym} -280 250 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -280 220 0 1 {name=l12 lab=VSS}
T {delay inverter, 4 um long, sets the break-before-make gap (1.15 ns at ff_hot on the schematic against 0.75 ns at 3 um)} -260 260 0 0 0.2 0.2 {}
T {pfet twice as wide as the nfet so that both edges take about the same time} -260 280 0 0 0.2 0.2 {}
C {khuphase_dac_nand3.sym} 100 0 0 0 {name=x2}
C {lab_pin.sym} 40 -40 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 40 40 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 40 -20 0 0 {name=l15 lab=HOLDB}
C {lab_pin.sym} 40 0 0 0 {name=l16 lab=xb}
C {lab_pin.sym} 40 20 0 0 {name=l17 lab=xbd}
C {lab_pin.sym} 160 0 0 1 {name=l18 lab=STRP}
T {straight: on only while HOLDB, xb and xbd are all high} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -40 0 0 {name=M5 L=0.25 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -40 0 0 {name=l19 lab=STRP}
C {lab_pin.sym} 320 -70 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 320 -10 0 1 {name=l21 lab=STRN}
C {lab_pin.sym} 320 -40 0 1 {name=l22 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 40 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 40 0 0 {name=l23 lab=STRP}
C {lab_pin.sym} 320 10 0 1 {name=l24 lab=STRN}
C {lab_pin.sym} 320 70 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 320 40 0 1 {name=l26 lab=VSS}
T {nfet gates are under 7 fF} 340 0 0 0 0.2 0.2 {}
C {khuphase_dac_nor3.sym} 100 200 0 0 {name=x4}
C {lab_pin.sym} 40 160 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 40 240 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 40 180 0 0 {name=l29 lab=HOLD}
C {lab_pin.sym} 40 200 0 0 {name=l30 lab=xb}
C {lab_pin.sym} 40 220 0 0 {name=l31 lab=xbd}
C {lab_pin.sym} 160 200 0 1 {name=l32 lab=CRSN}
T {crossed: on only while HOLD, xb and xbd are all low} 40 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 170 0 0 {name=M3 L=0.25 W=1.68 nf=1 mult=1 ad="'1.68*0.29'" pd="'2*(1.68+0.29)'" as="'1.68*0.29'" ps="'2*(1.68+0.29)'" nrd="'0.29/1.68'" nrs="'0.29/1.68'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l33 lab=CRSN}
C {lab_pin.sym} 320 140 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 320 200 0 1 {name=l35 lab=CRSP}
C {lab_pin.sym} 320 170 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 250 0 0 {name=l37 lab=CRSN}
C {lab_pin.sym} 320 220 0 1 {name=l38 lab=CRSP}
C {lab_pin.sym} 320 280 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 320 250 0 1 {name=l40 lab=VSS}
T {twice the inverter, for up to 30 fF of pfet switch gates} 340 210 0 0 0.2 0.2 {}
