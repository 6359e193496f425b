v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -800 -270 0 0 {name=p2 lab=VSS}
C {iopin.sym} -800 -240 0 0 {name=p3 lab=SP}
C {iopin.sym} -800 -210 0 0 {name=p4 lab=SN}
C {iopin.sym} -800 -180 0 0 {name=p5 lab=RP}
C {iopin.sym} -800 -150 0 0 {name=p6 lab=RN}
C {iopin.sym} -800 -120 0 0 {name=p7 lab=VCM}
C {ipin.sym} -800 -90 0 0 {name=p8 lab=RST}
C {ipin.sym} -800 -60 0 0 {name=p9 lab=SMP}
C {ipin.sym} -800 -30 0 0 {name=p10 lab=X4}
C {ipin.sym} -800 0 0 0 {name=p11 lab=X3}
C {ipin.sym} -800 30 0 0 {name=p12 lab=X2}
C {ipin.sym} -800 60 0 0 {name=p13 lab=X1}
C {ipin.sym} -800 90 0 0 {name=p14 lab=X0}
C {iopin.sym} -800 120 0 0 {name=p15 lab=TOPP}
C {iopin.sym} -800 150 0 0 {name=p16 lab=TOPN}
T {control inputs, one minimum inverter each} -460 -120 0 0 0.2 0.2 {}
C {khuphase_dac_inv.sym} -400 0 0 0 {name=x1}
C {lab_pin.sym} -460 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -460 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -460 0 0 0 {name=l3 lab=RST}
C {lab_pin.sym} -340 0 0 1 {name=l4 lab=rst_b}
C {khuphase_dac_inv.sym} -400 100 0 0 {name=x2}
C {lab_pin.sym} -460 70 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -460 130 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -460 100 0 0 {name=l7 lab=SMP}
C {lab_pin.sym} -340 100 0 1 {name=l8 lab=smp_b}
C {khuphase_dac_inv.sym} -400 200 0 0 {name=x3}
C {lab_pin.sym} -460 170 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -460 230 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -460 200 0 0 {name=l11 lab=X0}
C {lab_pin.sym} -340 200 0 1 {name=l12 lab=xb_a}
C {khuphase_dac_inv.sym} -400 300 0 0 {name=x4}
C {lab_pin.sym} -460 270 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} -460 330 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -460 300 0 0 {name=l15 lab=X1}
C {lab_pin.sym} -340 300 0 1 {name=l16 lab=xb_b}
C {khuphase_dac_inv.sym} -400 400 0 0 {name=x5}
C {lab_pin.sym} -460 370 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -460 430 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} -460 400 0 0 {name=l19 lab=X2}
C {lab_pin.sym} -340 400 0 1 {name=l20 lab=xb_c}
C {khuphase_dac_inv.sym} -400 500 0 0 {name=x6}
C {lab_pin.sym} -460 470 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} -460 530 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} -460 500 0 0 {name=l23 lab=X3}
C {lab_pin.sym} -340 500 0 1 {name=l24 lab=xb_d}
C {khuphase_dac_inv.sym} -400 600 0 0 {name=x7}
C {lab_pin.sym} -460 570 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -460 630 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} -460 600 0 0 {name=l27 lab=X4}
C {lab_pin.sym} -340 600 0 1 {name=l28 lab=xb_e}
T {reset and sample drivers} -260 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -50 0 0 {name=M1 L=0.25 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -80 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -220 -50 0 0 {name=l30 lab=rst_b}
C {lab_pin.sym} -180 -20 0 1 {name=l31 lab=rst_t}
C {lab_pin.sym} -180 -50 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 40 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 10 0 1 {name=l33 lab=rst_t}
C {lab_pin.sym} -220 40 0 0 {name=l34 lab=rst_b}
C {lab_pin.sym} -180 70 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} -180 40 0 1 {name=l36 lab=VSS}
T {minimum, two reset gates only} -150 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 150 0 0 {name=M3 L=0.25 W=1.68 nf=1 mult=1 ad="'1.68*0.29'" pd="'2*(1.68+0.29)'" as="'1.68*0.29'" ps="'2*(1.68+0.29)'" nrd="'0.29/1.68'" nrs="'0.29/1.68'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 120 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -220 150 0 0 {name=l38 lab=smp_b}
C {lab_pin.sym} -180 180 0 1 {name=l39 lab=smp_t}
C {lab_pin.sym} -180 150 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 240 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 210 0 1 {name=l41 lab=smp_t}
C {lab_pin.sym} -220 240 0 0 {name=l42 lab=smp_b}
C {lab_pin.sym} -180 270 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} -180 240 0 1 {name=l44 lab=VSS}
T {twice minimum, fifteen gates across five steering cells, pfets 0.25 um long against leakage} -150 160 0 0 0.2 0.2 {}
T {group steering, break before make} 40 -120 0 0 0.2 0.2 {}
C {khuphase_dac_steer.sym} 100 0 0 0 {name=x8}
C {lab_pin.sym} 40 -60 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 40 60 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 40 -20 0 0 {name=l47 lab=smp_t}
C {lab_pin.sym} 40 20 0 0 {name=l48 lab=xb_a}
C {lab_pin.sym} 160 -60 0 1 {name=l49 lab=smpn_a}
C {lab_pin.sym} 160 -40 0 1 {name=l50 lab=smpp_a}
C {lab_pin.sym} 160 -20 0 1 {name=l51 lab=strn_a}
C {lab_pin.sym} 160 0 0 1 {name=l52 lab=strp_a}
C {lab_pin.sym} 160 20 0 1 {name=l53 lab=crsn_a}
C {lab_pin.sym} 160 40 0 1 {name=l54 lab=crsp_a}
C {khuphase_dac_steer.sym} 100 200 0 0 {name=x9}
C {lab_pin.sym} 40 140 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 40 260 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 40 180 0 0 {name=l57 lab=smp_t}
C {lab_pin.sym} 40 220 0 0 {name=l58 lab=xb_b}
C {lab_pin.sym} 160 140 0 1 {name=l59 lab=smpn_b}
C {lab_pin.sym} 160 160 0 1 {name=l60 lab=smpp_b}
C {lab_pin.sym} 160 180 0 1 {name=l61 lab=strn_b}
C {lab_pin.sym} 160 200 0 1 {name=l62 lab=strp_b}
C {lab_pin.sym} 160 220 0 1 {name=l63 lab=crsn_b}
C {lab_pin.sym} 160 240 0 1 {name=l64 lab=crsp_b}
C {khuphase_dac_steer.sym} 100 400 0 0 {name=x10}
C {lab_pin.sym} 40 340 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 40 460 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 40 380 0 0 {name=l67 lab=smp_t}
C {lab_pin.sym} 40 420 0 0 {name=l68 lab=xb_c}
C {lab_pin.sym} 160 340 0 1 {name=l69 lab=smpn_c}
C {lab_pin.sym} 160 360 0 1 {name=l70 lab=smpp_c}
C {lab_pin.sym} 160 380 0 1 {name=l71 lab=strn_c}
C {lab_pin.sym} 160 400 0 1 {name=l72 lab=strp_c}
C {lab_pin.sym} 160 420 0 1 {name=l73 lab=crsn_c}
C {lab_pin.sym} 160 440 0 1 {name=l74 lab=crsp_c}
C {khuphase_dac_steer.sym} 100 600 0 0 {name=x11}
C {lab_pin.sym} 40 540 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 40 660 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 40 580 0 0 {name=l77 lab=smp_t}
C {lab_pin.sym} 40 620 0 0 {name=l78 lab=xb_d}
C {lab_pin.sym} 160 540 0 1 {name=l79 lab=smpn_d}
C {lab_pin.sym} 160 560 0 1 {name=l80 lab=smpp_d}
C {lab_pin.sym} 160 580 0 1 {name=l81 lab=strn_d}
C {lab_pin.sym} 160 600 0 1 {name=l82 lab=strp_d}
C {lab_pin.sym} 160 620 0 1 {name=l83 lab=crsn_d}
C {lab_pin.sym} 160 640 0 1 {name=l84 lab=crsp_d}
C {khuphase_dac_steer.sym} 100 800 0 0 {name=x12}
C {lab_pin.sym} 40 740 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 40 860 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 40 780 0 0 {name=l87 lab=smp_t}
C {lab_pin.sym} 40 820 0 0 {name=l88 lab=xb_e}
C {lab_pin.sym} 160 740 0 1 {name=l89 lab=smpn_e}
C {lab_pin.sym} 160 760 0 1 {name=l90 lab=smpp_e}
C {lab_pin.sym} 160 780 0 1 {name=l91 lab=strn_e}
C {lab_pin.sym} 160 800 0 1 {name=l92 lab=strp_e}
C {lab_pin.sym} 160 820 0 1 {name=l93 lab=crsn_e}
C {lab_pin.sym} 160 840 0 1 {name=l94 lab=crsp_e}
T {positive side, straight is RP} 520 -240 0 0 0.2 0.2 {}
C {khuphase_dac_half.sym} 600 0 0 0 {name=x13}
C {lab_pin.sym} 520 -180 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 520 -160 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 520 -140 0 0 {name=l97 lab=SP}
C {lab_pin.sym} 520 -120 0 0 {name=l98 lab=RP}
C {lab_pin.sym} 520 -100 0 0 {name=l99 lab=RN}
C {lab_pin.sym} 520 -80 0 0 {name=l100 lab=TOPP}
C {lab_pin.sym} 680 -180 0 1 {name=l101 lab=smpn_a}
C {lab_pin.sym} 680 -160 0 1 {name=l102 lab=smpp_a}
C {lab_pin.sym} 680 -140 0 1 {name=l103 lab=strn_a}
C {lab_pin.sym} 680 -120 0 1 {name=l104 lab=strp_a}
C {lab_pin.sym} 680 -100 0 1 {name=l105 lab=crsn_a}
C {lab_pin.sym} 680 -80 0 1 {name=l106 lab=crsp_a}
C {lab_pin.sym} 680 -60 0 1 {name=l107 lab=smpn_b}
C {lab_pin.sym} 680 -40 0 1 {name=l108 lab=smpp_b}
C {lab_pin.sym} 680 -20 0 1 {name=l109 lab=strn_b}
C {lab_pin.sym} 680 0 0 1 {name=l110 lab=strp_b}
C {lab_pin.sym} 680 20 0 1 {name=l111 lab=crsn_b}
C {lab_pin.sym} 680 40 0 1 {name=l112 lab=crsp_b}
C {lab_pin.sym} 680 60 0 1 {name=l113 lab=smpn_c}
C {lab_pin.sym} 680 80 0 1 {name=l114 lab=smpp_c}
C {lab_pin.sym} 680 100 0 1 {name=l115 lab=strn_c}
C {lab_pin.sym} 680 120 0 1 {name=l116 lab=strp_c}
C {lab_pin.sym} 680 140 0 1 {name=l117 lab=crsn_c}
C {lab_pin.sym} 680 160 0 1 {name=l118 lab=crsp_c}
C {lab_pin.sym} 680 180 0 1 {name=l119 lab=smpn_d}
C {lab_pin.sym} 680 200 0 1 {name=l120 lab=smpp_d}
C {lab_pin.sym} 680 220 0 1 {name=l121 lab=strn_d}
C {lab_pin.sym} 680 240 0 1 {name=l122 lab=strp_d}
C {lab_pin.sym} 680 260 0 1 {name=l123 lab=crsn_d}
C {lab_pin.sym} 680 280 0 1 {name=l124 lab=crsp_d}
C {lab_pin.sym} 680 300 0 1 {name=l125 lab=smpn_e}
C {lab_pin.sym} 680 320 0 1 {name=l126 lab=smpp_e}
C {lab_pin.sym} 680 340 0 1 {name=l127 lab=strn_e}
C {lab_pin.sym} 680 360 0 1 {name=l128 lab=strp_e}
C {lab_pin.sym} 680 380 0 1 {name=l129 lab=crsn_e}
C {lab_pin.sym} 680 400 0 1 {name=l130 lab=crsp_e}
T {negative side, straight is RN} 920 -240 0 0 0.2 0.2 {}
C {khuphase_dac_half.sym} 1000 0 0 0 {name=x14}
C {lab_pin.sym} 920 -180 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 920 -160 0 0 {name=l132 lab=VSS}
C {lab_pin.sym} 920 -140 0 0 {name=l133 lab=SN}
C {lab_pin.sym} 920 -120 0 0 {name=l134 lab=RN}
C {lab_pin.sym} 920 -100 0 0 {name=l135 lab=RP}
C {lab_pin.sym} 920 -80 0 0 {name=l136 lab=TOPN}
C {lab_pin.sym} 1080 -180 0 1 {name=l137 lab=smpn_a}
C {lab_pin.sym} 1080 -160 0 1 {name=l138 lab=smpp_a}
C {lab_pin.sym} 1080 -140 0 1 {name=l139 lab=strn_a}
C {lab_pin.sym} 1080 -120 0 1 {name=l140 lab=strp_a}
C {lab_pin.sym} 1080 -100 0 1 {name=l141 lab=crsn_a}
C {lab_pin.sym} 1080 -80 0 1 {name=l142 lab=crsp_a}
C {lab_pin.sym} 1080 -60 0 1 {name=l143 lab=smpn_b}
C {lab_pin.sym} 1080 -40 0 1 {name=l144 lab=smpp_b}
C {lab_pin.sym} 1080 -20 0 1 {name=l145 lab=strn_b}
C {lab_pin.sym} 1080 0 0 1 {name=l146 lab=strp_b}
C {lab_pin.sym} 1080 20 0 1 {name=l147 lab=crsn_b}
C {lab_pin.sym} 1080 40 0 1 {name=l148 lab=crsp_b}
C {lab_pin.sym} 1080 60 0 1 {name=l149 lab=smpn_c}
C {lab_pin.sym} 1080 80 0 1 {name=l150 lab=smpp_c}
C {lab_pin.sym} 1080 100 0 1 {name=l151 lab=strn_c}
C {lab_pin.sym} 1080 120 0 1 {name=l152 lab=strp_c}
C {lab_pin.sym} 1080 140 0 1 {name=l153 lab=crsn_c}
C {lab_pin.sym} 1080 160 0 1 {name=l154 lab=crsp_c}
C {lab_pin.sym} 1080 180 0 1 {name=l155 lab=smpn_d}
C {lab_pin.sym} 1080 200 0 1 {name=l156 lab=smpp_d}
C {lab_pin.sym} 1080 220 0 1 {name=l157 lab=strn_d}
C {lab_pin.sym} 1080 240 0 1 {name=l158 lab=strp_d}
C {lab_pin.sym} 1080 260 0 1 {name=l159 lab=crsn_d}
C {lab_pin.sym} 1080 280 0 1 {name=l160 lab=crsp_d}
C {lab_pin.sym} 1080 300 0 1 {name=l161 lab=smpn_e}
C {lab_pin.sym} 1080 320 0 1 {name=l162 lab=smpp_e}
C {lab_pin.sym} 1080 340 0 1 {name=l163 lab=strn_e}
C {lab_pin.sym} 1080 360 0 1 {name=l164 lab=strp_e}
C {lab_pin.sym} 1080 380 0 1 {name=l165 lab=crsn_e}
C {lab_pin.sym} 1080 400 0 1 {name=l166 lab=crsp_e}
T {top-plate reset} 1300 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -40 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -70 0 1 {name=l167 lab=TOPP}
C {lab_pin.sym} 1280 -40 0 0 {name=l168 lab=rst_t}
C {lab_pin.sym} 1320 -10 0 1 {name=l169 lab=VCM}
C {lab_pin.sym} 1320 -40 0 1 {name=l170 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 80 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 50 0 1 {name=l171 lab=TOPN}
C {lab_pin.sym} 1280 80 0 0 {name=l172 lab=rst_t}
C {lab_pin.sym} 1320 110 0 1 {name=l173 lab=VCM}
C {lab_pin.sym} 1320 80 0 1 {name=l174 lab=VSS}
T {minimum, 1.2 V of gate drive at VCM settles 0.8 pF in a few ns and injects little} 1350 0 0 0 0.2 0.2 {}
T {estimated wire loads} 1300 200 0 0 0.3 0.3 {}
T {input and reference lines along the array} 1300 230 0 0 0.2 0.2 {}
C {capa.sym} 1300 300 0 0 {name=C1 m=1 value=10f}
C {lab_pin.sym} 1300 270 0 0 {name=l175 lab=SP}
C {lab_pin.sym} 1300 330 0 0 {name=l176 lab=VSS}
C {capa.sym} 1360 300 0 0 {name=C2 m=1 value=10f}
C {lab_pin.sym} 1360 270 0 0 {name=l177 lab=SN}
C {lab_pin.sym} 1360 330 0 0 {name=l178 lab=VSS}
C {capa.sym} 1420 300 0 0 {name=C3 m=1 value=10f}
C {lab_pin.sym} 1420 270 0 0 {name=l179 lab=RP}
C {lab_pin.sym} 1420 330 0 0 {name=l180 lab=VSS}
C {capa.sym} 1480 300 0 0 {name=C4 m=1 value=10f}
C {lab_pin.sym} 1480 270 0 0 {name=l181 lab=RN}
C {lab_pin.sym} 1480 330 0 0 {name=l182 lab=VSS}
T {sample line to the five steering cells} 1540 230 0 0 0.2 0.2 {}
C {capa.sym} 1540 300 0 0 {name=C5 m=1 value=5f}
C {lab_pin.sym} 1540 270 0 0 {name=l183 lab=smp_t}
C {lab_pin.sym} 1540 330 0 0 {name=l184 lab=VSS}
