v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {power-down input} -60 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -370 0 1 {name=l2 lab=PDB}
C {lab_pin.sym} -20 -400 0 0 {name=l3 lab=PD}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l5 lab=PDB}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 20 -270 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=VSS}
T {IBIAS low-voltage cascode input} 240 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=MN2 L=1 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode, keeps MN1 near 0.2 V like the sinks} 330 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -330 0 1 {name=l9 lab=IBIAS}
C {lab_pin.sym} 280 -300 0 0 {name=l10 lab=VBNC}
C {lab_pin.sym} 320 -270 0 1 {name=l11 lab=CASC}
C {lab_pin.sym} 320 -300 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MN1 L=2 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {unit device, 1 uA; long L for matching} 330 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -230 0 1 {name=l13 lab=CASC}
C {lab_pin.sym} 280 -200 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 320 -170 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -200 0 1 {name=l16 lab=VSS}
T {pmos reference} 540 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MP1 L=2 W=4 nf=1 mult=1 ad="'4*0.29'" pd="'2*(4+0.29)'" as="'4*0.29'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {VBP diode, pmos unit} 630 -440 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -430 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 620 -370 0 1 {name=l18 lab=VBP}
C {lab_pin.sym} 580 -400 0 0 {name=l19 lab=VBP}
C {lab_pin.sym} 620 -400 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MN3 L=2 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copy of MN1} 630 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -230 0 1 {name=l21 lab=VBP}
C {lab_pin.sym} 580 -200 0 0 {name=l22 lab=IBIAS}
C {lab_pin.sym} 620 -170 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 -200 0 1 {name=l24 lab=VSS}
T {VBN line} 840 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=MP2 L=2 W=4 nf=1 mult=1 ad="'4*0.29'" pd="'2*(4+0.29)'" as="'4*0.29'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1 uA} 930 -440 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -430 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 920 -370 0 1 {name=l26 lab=VBN}
C {lab_pin.sym} 880 -400 0 0 {name=l27 lab=VBP}
C {lab_pin.sym} 920 -400 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=MN4 L=2 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {VBN diode, nmos unit} 930 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -230 0 1 {name=l29 lab=VBN}
C {lab_pin.sym} 880 -200 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 920 -170 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 920 -200 0 1 {name=l32 lab=VSS}
T {cascode gate} 1140 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MP3 L=2 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {half unit, 0.5 uA} 1230 -440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -430 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1220 -370 0 1 {name=l34 lab=VBNC}
C {lab_pin.sym} 1180 -400 0 0 {name=l35 lab=VBP}
C {lab_pin.sym} 1220 -400 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MN5 L=8 W=0.5 nf=1 mult=1 ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'" nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak device, VBNC about 0.18 V above VBN} 1230 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -230 0 1 {name=l37 lab=VBNC}
C {lab_pin.sym} 1180 -200 0 0 {name=l38 lab=VBNC}
C {lab_pin.sym} 1220 -170 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 -200 0 1 {name=l40 lab=VSS}
T {top-plate common mode} 1440 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=MP4 L=2 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {half unit, 0.5 uA} 1530 -440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -430 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1520 -370 0 1 {name=l42 lab=VCM}
C {lab_pin.sym} 1480 -400 0 0 {name=l43 lab=VBP}
C {lab_pin.sym} 1520 -400 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -200 0 0 {name=MN6 L=1 W=20 nf=1 mult=1 ad="'20*0.29'" pd="'2*(20+0.29)'" as="'20*0.29'" ps="'2*(20+0.29)'" nrd="'0.29/20'" nrs="'0.29/20'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {wide lvt in weak inversion, VCM 0.46 V at ss_cold} 1530 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -230 0 1 {name=l45 lab=VCM}
C {lab_pin.sym} 1480 -200 0 0 {name=l46 lab=VCM}
C {lab_pin.sym} 1520 -170 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1520 -200 0 1 {name=l48 lab=VSS}
T {power-down clamps} 240 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {takes IBIAS to VSS} 330 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l49 lab=IBIAS}
C {lab_pin.sym} 280 0 0 0 {name=l50 lab=PD}
C {lab_pin.sym} 320 30 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP5 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l54 lab=VBP}
C {lab_pin.sym} 580 0 0 0 {name=l55 lab=PDB}
C {lab_pin.sym} 620 0 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l57 lab=VBN}
C {lab_pin.sym} 880 0 0 0 {name=l58 lab=PD}
C {lab_pin.sym} 920 30 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l61 lab=VBNC}
C {lab_pin.sym} 1180 0 0 0 {name=l62 lab=PD}
C {lab_pin.sym} 1220 30 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN10 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l65 lab=VCM}
C {lab_pin.sym} 1480 0 0 0 {name=l66 lab=PD}
C {lab_pin.sym} 1520 30 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l68 lab=VSS}
T {decoupling} 540 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MC2 L=8 W=8 nf=1 mult=1 ad="'8*0.29'" pd="'2*(8+0.29)'" as="'8*0.29'" ps="'2*(8+0.29)'" nrd="'0.29/8'" nrs="'0.29/8'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.5 pF, holds VBP when the tails switch} 630 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 170 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 620 230 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l71 lab=VBP}
C {lab_pin.sym} 620 200 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MC1 L=8 W=8 nf=1 mult=1 ad="'8*0.29'" pd="'2*(8+0.29)'" as="'8*0.29'" ps="'2*(8+0.29)'" nrd="'0.29/8'" nrs="'0.29/8'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds VBN when the sinks switch} 930 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 170 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 920 230 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 880 200 0 0 {name=l75 lab=VBN}
C {lab_pin.sym} 920 200 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 200 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
T {1.3 pF, absorbs the top-plate reset charge} 1530 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 170 0 0 {name=l77 lab=VCM}
C {lab_pin.sym} 1500 230 0 0 {name=l78 lab=VSS}
T {estimated wire loads} 40 320 0 0 0.3 0.3 {}
C {capa.sym} 100 400 0 0 {name=CW1 m=1 value=30f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 100 370 0 0 {name=l79 lab=IBIAS}
C {lab_pin.sym} 100 430 0 0 {name=l80 lab=VSS}
C {capa.sym} 300 400 0 0 {name=CW2 m=1 value=60f footprint=1206 device="estimated wire load"}
T {VBN to both track-and-holds} 320 400 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 370 0 0 {name=l81 lab=VBN}
C {lab_pin.sym} 300 430 0 0 {name=l82 lab=VSS}
C {capa.sym} 600 400 0 0 {name=CW3 m=1 value=80f footprint=1206 device="estimated wire load"}
T {VBP to four comparators} 620 400 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 370 0 0 {name=l83 lab=VBP}
C {lab_pin.sym} 600 430 0 0 {name=l84 lab=VSS}
C {capa.sym} 900 400 0 0 {name=CW4 m=1 value=60f footprint=1206 device="estimated wire load"}
T {VCM to both DACs} 920 400 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 370 0 0 {name=l85 lab=VCM}
C {lab_pin.sym} 900 430 0 0 {name=l86 lab=VSS}
C {iopin.sym} -300 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -470 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -440 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -300 -410 0 0 {name=p4 lab=PD}
C {opin.sym} -300 -380 0 0 {name=p5 lab=VBN}
C {opin.sym} -300 -350 0 0 {name=p6 lab=VBP}
C {opin.sym} -300 -320 0 0 {name=p7 lab=VCM}
