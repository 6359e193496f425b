v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=SIG}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=STR}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=CRS}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=TOP}
C {ipin.sym} -300 -600 0 0 {name=p7 lab=SMPN_A}
C {ipin.sym} -300 -570 0 0 {name=p8 lab=SMPP_A}
C {ipin.sym} -300 -540 0 0 {name=p9 lab=STRN_A}
C {ipin.sym} -300 -510 0 0 {name=p10 lab=STRP_A}
C {ipin.sym} -300 -480 0 0 {name=p11 lab=CRSN_A}
C {ipin.sym} -300 -450 0 0 {name=p12 lab=CRSP_A}
C {ipin.sym} -200 -600 0 0 {name=p13 lab=SMPN_B}
C {ipin.sym} -200 -570 0 0 {name=p14 lab=SMPP_B}
C {ipin.sym} -200 -540 0 0 {name=p15 lab=STRN_B}
C {ipin.sym} -200 -510 0 0 {name=p16 lab=STRP_B}
C {ipin.sym} -200 -480 0 0 {name=p17 lab=CRSN_B}
C {ipin.sym} -200 -450 0 0 {name=p18 lab=CRSP_B}
C {ipin.sym} -100 -600 0 0 {name=p19 lab=SMPN_C}
C {ipin.sym} -100 -570 0 0 {name=p20 lab=SMPP_C}
C {ipin.sym} -100 -540 0 0 {name=p21 lab=STRN_C}
C {ipin.sym} -100 -510 0 0 {name=p22 lab=STRP_C}
C {ipin.sym} -100 -480 0 0 {name=p23 lab=CRSN_C}
C {ipin.sym} -100 -450 0 0 {name=p24 lab=CRSP_C}
C {ipin.sym} 0 -600 0 0 {name=p25 lab=SMPN_D}
C {ipin.sym} 0 -570 0 0 {name=p26 lab=SMPP_D}
C {ipin.sym} 0 -540 0 0 {name=p27 lab=STRN_D}
C {ipin.sym} 0 -510 0 0 {name=p28 lab=STRP_D}
C {ipin.sym} 0 -480 0 0 {name=p29 lab=CRSN_D}
C {ipin.sym} 0 -450 0 0 {name=p30 lab=CRSP_D}
C {ipin.sym} 100 -600 0 0 {name=p31 lab=SMPN_E}
C {ipin.sym} 100 -570 0 0 {name=p32 lab=SMPP_E}
C {ipin.sym} 100 -540 0 0 {name=p33 lab=STRN_E}
C {ipin.sym} 100 -510 0 0 {name=p34 lab=STRP_E}
C {ipin.sym} 100 -480 0 0 {name=p35 lab=CRSN_E}
C {ipin.sym} 100 -450 0 0 {name=p36 lab=CRSP_E}
T {unit capacitors} 0 -360 0 0 0.3 0.3 {}
T {4.3 um square, 39.6 fF, so that alpha stays above 0.85 with 100 fF of comparator input and 20 fF of wiring} 0 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -250 0 0 {name=C1 model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -280 0 0 {name=l1 lab=TOP}
C {lab_pin.sym} 0 -220 0 0 {name=l2 lab=ba}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 -250 0 0 {name=C2 model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -250 0 0 {name=C3 model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 -250 0 0 {name=C4 model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 180 -220 0 0 {name=l8 lab=bb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -250 0 0 {name=C5 model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -250 0 0 {name=C6 model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -250 0 0 {name=C7 model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 -220 0 0 {name=l14 lab=bc}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -250 0 0 {name=C8 model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -250 0 0 {name=C9 model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 -220 0 0 {name=l18 lab=bd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -250 0 0 {name=C10 model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -250 0 0 {name=C11 model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -220 0 0 {name=l22 lab=be}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -250 0 0 {name=C12 model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -250 0 0 {name=C13 model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -250 0 0 {name=C14 model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -250 0 0 {name=C15 model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -250 0 0 {name=C16 model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -250 0 0 {name=C17 model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -250 0 0 {name=C18 model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 -250 0 0 {name=C19 model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -250 0 0 {name=C20 model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
T {bottom-plate switches} 0 -80 0 0 0.3 0.3 {}
T {lvt pairs because a plain pfet is nearly off at 0.8 V at ss_cold, 0.15 um nfet and 0.35 um pfet per unit} 0 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 30 0 0 {name=M1 L=0.15 W=0.45 nf=1 mult=1 ad="'0.45*0.29'" pd="'2*(0.45+0.29)'" as="'0.45*0.29'" ps="'2*(0.45+0.29)'" nrd="'0.29/0.45'" nrs="'0.29/0.45'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 0 0 1 {name=l53 lab=SIG}
C {lab_pin.sym} -20 30 0 0 {name=l54 lab=SMPN_A}
C {lab_pin.sym} 20 60 0 1 {name=l55 lab=ba}
C {lab_pin.sym} 20 30 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 30 0 0 {name=M2 L=0.35 W=1.05 nf=1 mult=1 ad="'1.05*0.29'" pd="'2*(1.05+0.29)'" as="'1.05*0.29'" ps="'2*(1.05+0.29)'" nrd="'0.29/1.05'" nrs="'0.29/1.05'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 30 0 0 {name=l58 lab=SMPP_A}
C {lab_pin.sym} 120 30 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 30 0 0 {name=M3 L=0.15 W=0.45 nf=1 mult=1 ad="'0.45*0.29'" pd="'2*(0.45+0.29)'" as="'0.45*0.29'" ps="'2*(0.45+0.29)'" nrd="'0.29/0.45'" nrs="'0.29/0.45'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 0 0 1 {name=l61 lab=STR}
C {lab_pin.sym} 280 30 0 0 {name=l62 lab=STRN_A}
C {lab_pin.sym} 320 30 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 30 0 0 {name=M4 L=0.35 W=1.05 nf=1 mult=1 ad="'1.05*0.29'" pd="'2*(1.05+0.29)'" as="'1.05*0.29'" ps="'2*(1.05+0.29)'" nrd="'0.29/1.05'" nrs="'0.29/1.05'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 30 0 0 {name=l66 lab=STRP_A}
C {lab_pin.sym} 420 30 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 30 0 0 {name=M5 L=0.15 W=0.45 nf=1 mult=1 ad="'0.45*0.29'" pd="'2*(0.45+0.29)'" as="'0.45*0.29'" ps="'2*(0.45+0.29)'" nrd="'0.29/0.45'" nrs="'0.29/0.45'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 0 0 1 {name=l69 lab=CRS}
C {lab_pin.sym} 580 30 0 0 {name=l70 lab=CRSN_A}
C {lab_pin.sym} 620 30 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 30 0 0 {name=M6 L=0.35 W=1.05 nf=1 mult=1 ad="'1.05*0.29'" pd="'2*(1.05+0.29)'" as="'1.05*0.29'" ps="'2*(1.05+0.29)'" nrd="'0.29/1.05'" nrs="'0.29/1.05'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 30 0 0 {name=l74 lab=CRSP_A}
C {lab_pin.sym} 720 30 0 1 {name=l76 lab=VDD}
T {group a, three units} 800 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 230 0 0 {name=M7 L=0.15 W=0.45 nf=1 mult=1 ad="'0.45*0.29'" pd="'2*(0.45+0.29)'" as="'0.45*0.29'" ps="'2*(0.45+0.29)'" nrd="'0.29/0.45'" nrs="'0.29/0.45'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 200 0 1 {name=l77 lab=SIG}
C {lab_pin.sym} -20 230 0 0 {name=l78 lab=SMPN_B}
C {lab_pin.sym} 20 260 0 1 {name=l79 lab=bb}
C {lab_pin.sym} 20 230 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 230 0 0 {name=M8 L=0.35 W=1.05 nf=1 mult=1 ad="'1.05*0.29'" pd="'2*(1.05+0.29)'" as="'1.05*0.29'" ps="'2*(1.05+0.29)'" nrd="'0.29/1.05'" nrs="'0.29/1.05'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 230 0 0 {name=l82 lab=SMPP_B}
C {lab_pin.sym} 120 230 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 230 0 0 {name=M9 L=0.15 W=0.45 nf=1 mult=1 ad="'0.45*0.29'" pd="'2*(0.45+0.29)'" as="'0.45*0.29'" ps="'2*(0.45+0.29)'" nrd="'0.29/0.45'" nrs="'0.29/0.45'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 200 0 1 {name=l85 lab=STR}
C {lab_pin.sym} 280 230 0 0 {name=l86 lab=STRN_B}
C {lab_pin.sym} 320 230 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 230 0 0 {name=M10 L=0.35 W=1.05 nf=1 mult=1 ad="'1.05*0.29'" pd="'2*(1.05+0.29)'" as="'1.05*0.29'" ps="'2*(1.05+0.29)'" nrd="'0.29/1.05'" nrs="'0.29/1.05'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 230 0 0 {name=l90 lab=STRP_B}
C {lab_pin.sym} 420 230 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 230 0 0 {name=M11 L=0.15 W=0.45 nf=1 mult=1 ad="'0.45*0.29'" pd="'2*(0.45+0.29)'" as="'0.45*0.29'" ps="'2*(0.45+0.29)'" nrd="'0.29/0.45'" nrs="'0.29/0.45'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 200 0 1 {name=l93 lab=CRS}
C {lab_pin.sym} 580 230 0 0 {name=l94 lab=CRSN_B}
C {lab_pin.sym} 620 230 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 230 0 0 {name=M12 L=0.35 W=1.05 nf=1 mult=1 ad="'1.05*0.29'" pd="'2*(1.05+0.29)'" as="'1.05*0.29'" ps="'2*(1.05+0.29)'" nrd="'0.29/1.05'" nrs="'0.29/1.05'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 230 0 0 {name=l98 lab=CRSP_B}
C {lab_pin.sym} 720 230 0 1 {name=l100 lab=VDD}
T {group b, three units} 800 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 430 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 400 0 1 {name=l101 lab=SIG}
C {lab_pin.sym} -20 430 0 0 {name=l102 lab=SMPN_C}
C {lab_pin.sym} 20 460 0 1 {name=l103 lab=bc}
C {lab_pin.sym} 20 430 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 430 0 0 {name=M14 L=0.35 W=0.7 nf=1 mult=1 ad="'0.7*0.29'" pd="'2*(0.7+0.29)'" as="'0.7*0.29'" ps="'2*(0.7+0.29)'" nrd="'0.29/0.7'" nrs="'0.29/0.7'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 430 0 0 {name=l106 lab=SMPP_C}
C {lab_pin.sym} 120 430 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 430 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 400 0 1 {name=l109 lab=STR}
C {lab_pin.sym} 280 430 0 0 {name=l110 lab=STRN_C}
C {lab_pin.sym} 320 430 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 430 0 0 {name=M16 L=0.35 W=0.7 nf=1 mult=1 ad="'0.7*0.29'" pd="'2*(0.7+0.29)'" as="'0.7*0.29'" ps="'2*(0.7+0.29)'" nrd="'0.29/0.7'" nrs="'0.29/0.7'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 430 0 0 {name=l114 lab=STRP_C}
C {lab_pin.sym} 420 430 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 430 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 400 0 1 {name=l117 lab=CRS}
C {lab_pin.sym} 580 430 0 0 {name=l118 lab=CRSN_C}
C {lab_pin.sym} 620 430 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 430 0 0 {name=M18 L=0.35 W=0.7 nf=1 mult=1 ad="'0.7*0.29'" pd="'2*(0.7+0.29)'" as="'0.7*0.29'" ps="'2*(0.7+0.29)'" nrd="'0.29/0.7'" nrs="'0.29/0.7'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 430 0 0 {name=l122 lab=CRSP_C}
C {lab_pin.sym} 720 430 0 1 {name=l124 lab=VDD}
T {group c, two units, nfet at the 0.42 um minimum} 800 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 630 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 600 0 1 {name=l125 lab=SIG}
C {lab_pin.sym} -20 630 0 0 {name=l126 lab=SMPN_D}
C {lab_pin.sym} 20 660 0 1 {name=l127 lab=bd}
C {lab_pin.sym} 20 630 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 630 0 0 {name=M20 L=0.35 W=0.7 nf=1 mult=1 ad="'0.7*0.29'" pd="'2*(0.7+0.29)'" as="'0.7*0.29'" ps="'2*(0.7+0.29)'" nrd="'0.29/0.7'" nrs="'0.29/0.7'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 630 0 0 {name=l130 lab=SMPP_D}
C {lab_pin.sym} 120 630 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 630 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 600 0 1 {name=l133 lab=STR}
C {lab_pin.sym} 280 630 0 0 {name=l134 lab=STRN_D}
C {lab_pin.sym} 320 630 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 630 0 0 {name=M22 L=0.35 W=0.7 nf=1 mult=1 ad="'0.7*0.29'" pd="'2*(0.7+0.29)'" as="'0.7*0.29'" ps="'2*(0.7+0.29)'" nrd="'0.29/0.7'" nrs="'0.29/0.7'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 630 0 0 {name=l138 lab=STRP_D}
C {lab_pin.sym} 420 630 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 630 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 600 0 1 {name=l141 lab=CRS}
C {lab_pin.sym} 580 630 0 0 {name=l142 lab=CRSN_D}
C {lab_pin.sym} 620 630 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 630 0 0 {name=M24 L=0.35 W=0.7 nf=1 mult=1 ad="'0.7*0.29'" pd="'2*(0.7+0.29)'" as="'0.7*0.29'" ps="'2*(0.7+0.29)'" nrd="'0.29/0.7'" nrs="'0.29/0.7'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 630 0 0 {name=l146 lab=CRSP_D}
C {lab_pin.sym} 720 630 0 1 {name=l148 lab=VDD}
T {group d, two units, nfet at the 0.42 um minimum} 800 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 830 0 0 {name=M25 L=0.15 W=1.5 nf=1 mult=1 ad="'1.5*0.29'" pd="'2*(1.5+0.29)'" as="'1.5*0.29'" ps="'2*(1.5+0.29)'" nrd="'0.29/1.5'" nrs="'0.29/1.5'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 800 0 1 {name=l149 lab=SIG}
C {lab_pin.sym} -20 830 0 0 {name=l150 lab=SMPN_E}
C {lab_pin.sym} 20 860 0 1 {name=l151 lab=be}
C {lab_pin.sym} 20 830 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 830 0 0 {name=M26 L=0.35 W=3.5 nf=1 mult=1 ad="'3.5*0.29'" pd="'2*(3.5+0.29)'" as="'3.5*0.29'" ps="'2*(3.5+0.29)'" nrd="'0.29/3.5'" nrs="'0.29/3.5'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 830 0 0 {name=l154 lab=SMPP_E}
C {lab_pin.sym} 120 830 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 830 0 0 {name=M27 L=0.15 W=1.5 nf=1 mult=1 ad="'1.5*0.29'" pd="'2*(1.5+0.29)'" as="'1.5*0.29'" ps="'2*(1.5+0.29)'" nrd="'0.29/1.5'" nrs="'0.29/1.5'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 800 0 1 {name=l157 lab=STR}
C {lab_pin.sym} 280 830 0 0 {name=l158 lab=STRN_E}
C {lab_pin.sym} 320 830 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 830 0 0 {name=M28 L=0.35 W=3.5 nf=1 mult=1 ad="'3.5*0.29'" pd="'2*(3.5+0.29)'" as="'3.5*0.29'" ps="'2*(3.5+0.29)'" nrd="'0.29/3.5'" nrs="'0.29/3.5'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 830 0 0 {name=l162 lab=STRP_E}
C {lab_pin.sym} 420 830 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 830 0 0 {name=M29 L=0.15 W=1.5 nf=1 mult=1 ad="'1.5*0.29'" pd="'2*(1.5+0.29)'" as="'1.5*0.29'" ps="'2*(1.5+0.29)'" nrd="'0.29/1.5'" nrs="'0.29/1.5'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 800 0 1 {name=l165 lab=CRS}
C {lab_pin.sym} 580 830 0 0 {name=l166 lab=CRSN_E}
C {lab_pin.sym} 620 830 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 830 0 0 {name=M30 L=0.35 W=3.5 nf=1 mult=1 ad="'3.5*0.29'" pd="'2*(3.5+0.29)'" as="'3.5*0.29'" ps="'2*(3.5+0.29)'" nrd="'0.29/3.5'" nrs="'0.29/3.5'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 830 0 0 {name=l170 lab=CRSP_E}
C {lab_pin.sym} 720 830 0 1 {name=l172 lab=VDD}
T {group e, ten units} 800 820 0 0 0.2 0.2 {}
N 0 -280 60 -280 {lab=TOP}
N 60 -280 120 -280 {lab=TOP}
N 120 -280 180 -280 {lab=TOP}
N 180 -280 240 -280 {lab=TOP}
N 240 -280 300 -280 {lab=TOP}
N 300 -280 360 -280 {lab=TOP}
N 360 -280 420 -280 {lab=TOP}
N 420 -280 480 -280 {lab=TOP}
N 480 -280 540 -280 {lab=TOP}
N 540 -280 600 -280 {lab=TOP}
N 600 -280 660 -280 {lab=TOP}
N 660 -280 720 -280 {lab=TOP}
N 720 -280 780 -280 {lab=TOP}
N 780 -280 840 -280 {lab=TOP}
N 840 -280 900 -280 {lab=TOP}
N 900 -280 960 -280 {lab=TOP}
N 960 -280 1020 -280 {lab=TOP}
N 1020 -280 1080 -280 {lab=TOP}
N 1080 -280 1140 -280 {lab=TOP}
N 0 -220 60 -220 {lab=ba}
N 60 -220 120 -220 {lab=ba}
N 180 -220 240 -220 {lab=bb}
N 240 -220 300 -220 {lab=bb}
N 360 -220 420 -220 {lab=bc}
N 480 -220 540 -220 {lab=bd}
N 600 -220 660 -220 {lab=be}
N 660 -220 720 -220 {lab=be}
N 720 -220 780 -220 {lab=be}
N 780 -220 840 -220 {lab=be}
N 840 -220 900 -220 {lab=be}
N 900 -220 960 -220 {lab=be}
N 960 -220 1020 -220 {lab=be}
N 1020 -220 1080 -220 {lab=be}
N 1080 -220 1140 -220 {lab=be}
N 20 0 120 0 {lab=SIG}
N 20 60 120 60 {lab=ba}
N 120 60 320 60 {lab=ba}
N 320 60 420 60 {lab=ba}
N 420 60 620 60 {lab=ba}
N 620 60 720 60 {lab=ba}
N 320 0 420 0 {lab=STR}
N 620 0 720 0 {lab=CRS}
N 20 200 120 200 {lab=SIG}
N 20 260 120 260 {lab=bb}
N 120 260 320 260 {lab=bb}
N 320 260 420 260 {lab=bb}
N 420 260 620 260 {lab=bb}
N 620 260 720 260 {lab=bb}
N 320 200 420 200 {lab=STR}
N 620 200 720 200 {lab=CRS}
N 20 400 120 400 {lab=SIG}
N 20 460 120 460 {lab=bc}
N 120 460 320 460 {lab=bc}
N 320 460 420 460 {lab=bc}
N 420 460 620 460 {lab=bc}
N 620 460 720 460 {lab=bc}
N 320 400 420 400 {lab=STR}
N 620 400 720 400 {lab=CRS}
N 20 600 120 600 {lab=SIG}
N 20 660 120 660 {lab=bd}
N 120 660 320 660 {lab=bd}
N 320 660 420 660 {lab=bd}
N 420 660 620 660 {lab=bd}
N 620 660 720 660 {lab=bd}
N 320 600 420 600 {lab=STR}
N 620 600 720 600 {lab=CRS}
N 20 800 120 800 {lab=SIG}
N 20 860 120 860 {lab=be}
N 120 860 320 860 {lab=be}
N 320 860 420 860 {lab=be}
N 420 860 620 860 {lab=be}
N 620 860 720 860 {lab=be}
N 320 800 420 800 {lab=STR}
N 620 800 720 800 {lab=CRS}
