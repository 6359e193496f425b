v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -700 0 1 {name=p1 lab=VDD}
C {iopin.sym} -600 -670 0 1 {name=p2 lab=VSS}
T {reset driver} -520 -620 0 0 0.2 0.2 {}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=RST}
C {khuphase_dac_inv.sym} -480 -540 0 0 {name=x1}
C {lab_pin.sym} -540 -570 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -540 -510 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -540 -540 0 0 {name=l3 lab=RST}
C {lab_pin.sym} -420 -540 0 1 {name=l4 lab=rst_b}
C {sky130_fd_pr/pfet_01v8.sym} -300 -580 0 0 {name=M1 L=0.25 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -580 0 0 {name=l5 lab=rst_b}
C {lab_pin.sym} -280 -610 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} -280 -550 0 1 {name=l7 lab=RSTG}
C {lab_pin.sym} -280 -580 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 -500 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -500 0 0 {name=l9 lab=rst_b}
C {lab_pin.sym} -280 -530 0 1 {name=l10 lab=RSTG}
C {lab_pin.sym} -280 -470 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -280 -500 0 1 {name=l12 lab=VSS}
C {opin.sym} -200 -540 0 0 {name=p4 lab=RSTG}
T {minimum, two reset gates only} -260 -540 0 0 0.2 0.2 {}
T {sample and hold} -520 -400 0 0 0.2 0.2 {}
C {ipin.sym} -600 -300 0 0 {name=p5 lab=SMP}
C {khuphase_dac_inv.sym} -480 -300 0 0 {name=x2}
C {lab_pin.sym} -540 -330 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} -540 -270 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -540 -300 0 0 {name=l15 lab=SMP}
C {lab_pin.sym} -420 -300 0 1 {name=l16 lab=smp_b}
T {fast path} -540 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -480 -170 0 0 {name=M3 L=5 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -500 -170 0 0 {name=l17 lab=SMP}
C {lab_pin.sym} -460 -200 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} -460 -140 0 1 {name=l19 lab=smp_db}
C {lab_pin.sym} -460 -170 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -480 -90 0 0 {name=M4 L=5 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -500 -90 0 0 {name=l21 lab=SMP}
C {lab_pin.sym} -460 -120 0 1 {name=l22 lab=smp_db}
C {lab_pin.sym} -460 -60 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} -460 -90 0 1 {name=l24 lab=VSS}
T {delay inverter, 5 um long, longer than the slices' own because hold and holdb pass two more gates} -440 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -360 0 0 {name=M5 L=0.25 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -360 0 0 {name=l25 lab=smp_b}
C {lab_pin.sym} -180 -390 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} -180 -330 0 1 {name=l27 lab=hold}
C {lab_pin.sym} -180 -360 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -100 -360 0 0 {name=M6 L=0.25 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 -360 0 0 {name=l29 lab=smp_db}
C {lab_pin.sym} -80 -390 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} -80 -330 0 1 {name=l31 lab=hold}
C {lab_pin.sym} -80 -360 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 -280 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -280 0 0 {name=l33 lab=smp_b}
C {lab_pin.sym} -180 -310 0 1 {name=l34 lab=hold}
C {lab_pin.sym} -180 -250 0 1 {name=l35 lab=n1}
C {lab_pin.sym} -180 -280 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -220 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -220 0 0 {name=l37 lab=smp_db}
C {lab_pin.sym} -180 -190 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} -180 -220 0 1 {name=l39 lab=VSS}
T {HOLD is high while SMP or its delayed copy is high; fast rise turns every group's switches off} -160 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -360 0 0 {name=M9 L=0.25 W=1.68 nf=1 mult=1 ad="'1.68*0.29'" pd="'2*(1.68+0.29)'" as="'1.68*0.29'" ps="'2*(1.68+0.29)'" nrd="'0.29/1.68'" nrs="'0.29/1.68'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -360 0 0 {name=l40 lab=hold}
C {lab_pin.sym} 120 -390 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 120 -330 0 1 {name=l42 lab=holdb}
C {lab_pin.sym} 120 -360 0 1 {name=l43 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 -280 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -280 0 0 {name=l44 lab=hold}
C {lab_pin.sym} 120 -310 0 1 {name=l45 lab=holdb}
C {lab_pin.sym} 120 -250 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 120 -280 0 1 {name=l47 lab=VSS}
T {five nand3 inputs and 80 um of wire} 140 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -60 0 0 {name=M11 L=0.25 W=1.68 nf=1 mult=1 ad="'1.68*0.29'" pd="'2*(1.68+0.29)'" as="'1.68*0.29'" ps="'2*(1.68+0.29)'" nrd="'0.29/1.68'" nrs="'0.29/1.68'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -60 0 0 {name=l48 lab=smp_b}
C {lab_pin.sym} -180 -90 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -180 -30 0 1 {name=l50 lab=n2}
C {lab_pin.sym} -180 -60 0 1 {name=l51 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -200 0 0 0 {name=M12 L=0.25 W=1.68 nf=1 mult=1 ad="'1.68*0.29'" pd="'2*(1.68+0.29)'" as="'1.68*0.29'" ps="'2*(1.68+0.29)'" nrd="'0.29/1.68'" nrs="'0.29/1.68'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 0 0 0 {name=l52 lab=smp_db}
C {lab_pin.sym} -180 30 0 1 {name=l53 lab=SMPN}
C {lab_pin.sym} -180 0 0 1 {name=l54 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 80 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 80 0 0 {name=l55 lab=smp_b}
C {lab_pin.sym} -180 50 0 1 {name=l56 lab=SMPN}
C {lab_pin.sym} -180 110 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} -180 80 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 80 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 80 0 0 {name=l59 lab=smp_db}
C {lab_pin.sym} -80 50 0 1 {name=l60 lab=SMPN}
C {lab_pin.sym} -80 110 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} -80 80 0 1 {name=l62 lab=VSS}
T {sample switches on only when SMP and its delayed copy are both high} -160 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -20 0 0 {name=M15 L=0.25 W=1.68 nf=1 mult=1 ad="'1.68*0.29'" pd="'2*(1.68+0.29)'" as="'1.68*0.29'" ps="'2*(1.68+0.29)'" nrd="'0.29/1.68'" nrs="'0.29/1.68'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -20 0 0 {name=l63 lab=SMPN}
C {lab_pin.sym} 120 -50 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 120 10 0 1 {name=l65 lab=SMPP}
C {lab_pin.sym} 120 -20 0 1 {name=l66 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 60 0 0 {name=l67 lab=SMPN}
C {lab_pin.sym} 120 30 0 1 {name=l68 lab=SMPP}
C {lab_pin.sym} 120 90 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 120 60 0 1 {name=l70 lab=VSS}
T {all five groups' pfet gates, about 60 fF} 140 20 0 0 0.2 0.2 {}
C {opin.sym} 200 100 0 0 {name=p6 lab=SMPN}
C {opin.sym} 200 130 0 0 {name=p7 lab=SMPP}
T {group steering, break before make} -520 200 0 0 0.2 0.2 {}
C {ipin.sym} -600 300 0 0 {name=p8 lab=X0}
C {khuphase_dac_steer.sym} -400 320 0 0 {name=x3}
C {lab_pin.sym} -460 260 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} -460 280 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} -460 300 0 0 {name=l73 lab=hold}
C {lab_pin.sym} -460 320 0 0 {name=l74 lab=holdb}
C {lab_pin.sym} -460 340 0 0 {name=l75 lab=X0}
C {lab_pin.sym} -340 260 0 1 {name=l76 lab=STRN_A}
C {lab_pin.sym} -340 280 0 1 {name=l77 lab=STRP_A}
C {lab_pin.sym} -340 300 0 1 {name=l78 lab=CRSN_A}
C {lab_pin.sym} -340 320 0 1 {name=l79 lab=CRSP_A}
C {opin.sym} -200 260 0 0 {name=p9 lab=STRN_A}
C {opin.sym} -200 290 0 0 {name=p10 lab=STRP_A}
C {opin.sym} -200 320 0 0 {name=p11 lab=CRSN_A}
C {opin.sym} -200 350 0 0 {name=p12 lab=CRSP_A}
C {ipin.sym} -600 500 0 0 {name=p13 lab=X1}
C {khuphase_dac_steer.sym} -400 520 0 0 {name=x4}
C {lab_pin.sym} -460 460 0 0 {name=l80 lab=VDD}
C {lab_pin.sym} -460 480 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} -460 500 0 0 {name=l82 lab=hold}
C {lab_pin.sym} -460 520 0 0 {name=l83 lab=holdb}
C {lab_pin.sym} -460 540 0 0 {name=l84 lab=X1}
C {lab_pin.sym} -340 460 0 1 {name=l85 lab=STRN_B}
C {lab_pin.sym} -340 480 0 1 {name=l86 lab=STRP_B}
C {lab_pin.sym} -340 500 0 1 {name=l87 lab=CRSN_B}
C {lab_pin.sym} -340 520 0 1 {name=l88 lab=CRSP_B}
C {opin.sym} -200 460 0 0 {name=p14 lab=STRN_B}
C {opin.sym} -200 490 0 0 {name=p15 lab=STRP_B}
C {opin.sym} -200 520 0 0 {name=p16 lab=CRSN_B}
C {opin.sym} -200 550 0 0 {name=p17 lab=CRSP_B}
C {ipin.sym} -600 700 0 0 {name=p18 lab=X2}
C {khuphase_dac_steer.sym} -400 720 0 0 {name=x5}
C {lab_pin.sym} -460 660 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} -460 680 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} -460 700 0 0 {name=l91 lab=hold}
C {lab_pin.sym} -460 720 0 0 {name=l92 lab=holdb}
C {lab_pin.sym} -460 740 0 0 {name=l93 lab=X2}
C {lab_pin.sym} -340 660 0 1 {name=l94 lab=STRN_C}
C {lab_pin.sym} -340 680 0 1 {name=l95 lab=STRP_C}
C {lab_pin.sym} -340 700 0 1 {name=l96 lab=CRSN_C}
C {lab_pin.sym} -340 720 0 1 {name=l97 lab=CRSP_C}
C {opin.sym} -200 660 0 0 {name=p19 lab=STRN_C}
C {opin.sym} -200 690 0 0 {name=p20 lab=STRP_C}
C {opin.sym} -200 720 0 0 {name=p21 lab=CRSN_C}
C {opin.sym} -200 750 0 0 {name=p22 lab=CRSP_C}
C {ipin.sym} -600 900 0 0 {name=p23 lab=X3}
C {khuphase_dac_steer.sym} -400 920 0 0 {name=x6}
C {lab_pin.sym} -460 860 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} -460 880 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} -460 900 0 0 {name=l100 lab=hold}
C {lab_pin.sym} -460 920 0 0 {name=l101 lab=holdb}
C {lab_pin.sym} -460 940 0 0 {name=l102 lab=X3}
C {lab_pin.sym} -340 860 0 1 {name=l103 lab=STRN_D}
C {lab_pin.sym} -340 880 0 1 {name=l104 lab=STRP_D}
C {lab_pin.sym} -340 900 0 1 {name=l105 lab=CRSN_D}
C {lab_pin.sym} -340 920 0 1 {name=l106 lab=CRSP_D}
C {opin.sym} -200 860 0 0 {name=p24 lab=STRN_D}
C {opin.sym} -200 890 0 0 {name=p25 lab=STRP_D}
C {opin.sym} -200 920 0 0 {name=p26 lab=CRSN_D}
C {opin.sym} -200 950 0 0 {name=p27 lab=CRSP_D}
C {ipin.sym} -600 1100 0 0 {name=p28 lab=X4}
C {khuphase_dac_steer.sym} -400 1120 0 0 {name=x7}
C {lab_pin.sym} -460 1060 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} -460 1080 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} -460 1100 0 0 {name=l109 lab=hold}
C {lab_pin.sym} -460 1120 0 0 {name=l110 lab=holdb}
C {lab_pin.sym} -460 1140 0 0 {name=l111 lab=X4}
C {lab_pin.sym} -340 1060 0 1 {name=l112 lab=STRN_E}
C {lab_pin.sym} -340 1080 0 1 {name=l113 lab=STRP_E}
C {lab_pin.sym} -340 1100 0 1 {name=l114 lab=CRSN_E}
C {lab_pin.sym} -340 1120 0 1 {name=l115 lab=CRSP_E}
C {opin.sym} -200 1060 0 0 {name=p29 lab=STRN_E}
C {opin.sym} -200 1090 0 0 {name=p30 lab=STRP_E}
C {opin.sym} -200 1120 0 0 {name=p31 lab=CRSN_E}
C {opin.sym} -200 1150 0 0 {name=p32 lab=CRSP_E}
