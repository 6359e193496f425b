v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -560 -460 0 1 {name=p1 lab=VDD}
C {iopin.sym} -560 -430 0 1 {name=p2 lab=VSS}
T {reset driver} -480 -400 0 0 0.2 0.2 {}
C {ipin.sym} -520 -300 0 0 {name=p3 lab=RST}
N -520 -300 -460 -300 {lab=RST}
C {khuphase_dac_inv.sym} -400 -300 0 0 {name=x1}
C {lab_pin.sym} -460 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -460 -270 0 0 {name=l2 lab=VSS}
N -340 -300 -300 -300 {lab=rst_b}
N -300 -300 -300 -340 {lab=rst_b}
N -300 -340 -260 -340 {lab=rst_b}
N -300 -300 -300 -260 {lab=rst_b}
N -300 -260 -260 -260 {lab=rst_b}
C {sky130_fd_pr/pfet_01v8.sym} -240 -340 0 0 {name=M1 L=0.25 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -240 -260 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -370 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -220 -340 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} -220 -230 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} -220 -260 0 1 {name=l6 lab=VSS}
N -220 -310 -220 -300 {lab=RSTG}
N -220 -300 -220 -290 {lab=RSTG}
N -220 -300 -120 -300 {lab=RSTG}
C {opin.sym} -120 -300 0 0 {name=p4 lab=RSTG}
T {minimum, two reset gates only} -200 -350 0 0 0.2 0.2 {}
T {sample driver} -480 -200 0 0 0.2 0.2 {}
C {ipin.sym} -520 -100 0 0 {name=p5 lab=SMP}
N -520 -100 -460 -100 {lab=SMP}
C {khuphase_dac_inv.sym} -400 -100 0 0 {name=x2}
C {lab_pin.sym} -460 -130 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} -460 -70 0 0 {name=l8 lab=VSS}
N -340 -100 -300 -100 {lab=smp_b}
N -300 -100 -300 -140 {lab=smp_b}
N -300 -140 -260 -140 {lab=smp_b}
N -300 -100 -300 -60 {lab=smp_b}
N -300 -60 -260 -60 {lab=smp_b}
C {sky130_fd_pr/pfet_01v8.sym} -240 -140 0 0 {name=M3 L=0.25 W=1.68 nf=1 mult=1 ad="'1.68*0.29'" pd="'2*(1.68+0.29)'" as="'1.68*0.29'" ps="'2*(1.68+0.29)'" nrd="'0.29/1.68'" nrs="'0.29/1.68'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -240 -60 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -170 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -220 -140 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} -220 -30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -220 -60 0 1 {name=l12 lab=VSS}
N -220 -110 -220 -100 {lab=smp_t}
N -220 -100 -220 -90 {lab=smp_t}
N -220 -100 -120 -100 {lab=smp_t}
C {lab_pin.sym} -120 -100 0 1 {name=l13 lab=smp_t}
T {twice minimum, fifteen gates across five steering cells, pfets 0.25 um long against leakage} -200 -160 0 0 0.2 0.2 {}
T {group steering, break before make} -480 40 0 0 0.2 0.2 {}
C {ipin.sym} -520 120 0 0 {name=p6 lab=X0}
N -520 120 -460 120 {lab=X0}
C {khuphase_dac_inv.sym} -400 120 0 0 {name=x3}
C {lab_pin.sym} -460 90 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} -460 150 0 0 {name=l16 lab=VSS}
N -340 120 -60 120 {lab=xb_a}
C {khuphase_dac_steer.sym} 0 100 0 0 {name=x8}
C {lab_pin.sym} -60 40 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -60 160 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} -60 80 0 0 {name=l19 lab=smp_t}
N 60 40 140 40 {lab=SMPN_A}
N 60 60 140 60 {lab=SMPP_A}
N 60 80 140 80 {lab=STRN_A}
N 60 100 140 100 {lab=STRP_A}
N 60 120 140 120 {lab=CRSN_A}
N 60 140 140 140 {lab=CRSP_A}
C {opin.sym} 140 40 0 0 {name=p7 lab=SMPN_A}
C {opin.sym} 140 60 0 0 {name=p8 lab=SMPP_A}
C {opin.sym} 140 80 0 0 {name=p9 lab=STRN_A}
C {opin.sym} 140 100 0 0 {name=p10 lab=STRP_A}
C {opin.sym} 140 120 0 0 {name=p11 lab=CRSN_A}
C {opin.sym} 140 140 0 0 {name=p12 lab=CRSP_A}
C {ipin.sym} -520 320 0 0 {name=p13 lab=X1}
N -520 320 -460 320 {lab=X1}
C {khuphase_dac_inv.sym} -400 320 0 0 {name=x4}
C {lab_pin.sym} -460 290 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} -460 350 0 0 {name=l21 lab=VSS}
N -340 320 -60 320 {lab=xb_b}
C {khuphase_dac_steer.sym} 0 300 0 0 {name=x9}
C {lab_pin.sym} -60 240 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} -60 360 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} -60 280 0 0 {name=l24 lab=smp_t}
N 60 240 140 240 {lab=SMPN_B}
N 60 260 140 260 {lab=SMPP_B}
N 60 280 140 280 {lab=STRN_B}
N 60 300 140 300 {lab=STRP_B}
N 60 320 140 320 {lab=CRSN_B}
N 60 340 140 340 {lab=CRSP_B}
C {opin.sym} 140 240 0 0 {name=p14 lab=SMPN_B}
C {opin.sym} 140 260 0 0 {name=p15 lab=SMPP_B}
C {opin.sym} 140 280 0 0 {name=p16 lab=STRN_B}
C {opin.sym} 140 300 0 0 {name=p17 lab=STRP_B}
C {opin.sym} 140 320 0 0 {name=p18 lab=CRSN_B}
C {opin.sym} 140 340 0 0 {name=p19 lab=CRSP_B}
C {ipin.sym} -520 520 0 0 {name=p20 lab=X2}
N -520 520 -460 520 {lab=X2}
C {khuphase_dac_inv.sym} -400 520 0 0 {name=x5}
C {lab_pin.sym} -460 490 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -460 550 0 0 {name=l26 lab=VSS}
N -340 520 -60 520 {lab=xb_c}
C {khuphase_dac_steer.sym} 0 500 0 0 {name=x10}
C {lab_pin.sym} -60 440 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} -60 560 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} -60 480 0 0 {name=l29 lab=smp_t}
N 60 440 140 440 {lab=SMPN_C}
N 60 460 140 460 {lab=SMPP_C}
N 60 480 140 480 {lab=STRN_C}
N 60 500 140 500 {lab=STRP_C}
N 60 520 140 520 {lab=CRSN_C}
N 60 540 140 540 {lab=CRSP_C}
C {opin.sym} 140 440 0 0 {name=p21 lab=SMPN_C}
C {opin.sym} 140 460 0 0 {name=p22 lab=SMPP_C}
C {opin.sym} 140 480 0 0 {name=p23 lab=STRN_C}
C {opin.sym} 140 500 0 0 {name=p24 lab=STRP_C}
C {opin.sym} 140 520 0 0 {name=p25 lab=CRSN_C}
C {opin.sym} 140 540 0 0 {name=p26 lab=CRSP_C}
C {ipin.sym} -520 720 0 0 {name=p27 lab=X3}
N -520 720 -460 720 {lab=X3}
C {khuphase_dac_inv.sym} -400 720 0 0 {name=x6}
C {lab_pin.sym} -460 690 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} -460 750 0 0 {name=l31 lab=VSS}
N -340 720 -60 720 {lab=xb_d}
C {khuphase_dac_steer.sym} 0 700 0 0 {name=x11}
C {lab_pin.sym} -60 640 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} -60 760 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} -60 680 0 0 {name=l34 lab=smp_t}
N 60 640 140 640 {lab=SMPN_D}
N 60 660 140 660 {lab=SMPP_D}
N 60 680 140 680 {lab=STRN_D}
N 60 700 140 700 {lab=STRP_D}
N 60 720 140 720 {lab=CRSN_D}
N 60 740 140 740 {lab=CRSP_D}
C {opin.sym} 140 640 0 0 {name=p28 lab=SMPN_D}
C {opin.sym} 140 660 0 0 {name=p29 lab=SMPP_D}
C {opin.sym} 140 680 0 0 {name=p30 lab=STRN_D}
C {opin.sym} 140 700 0 0 {name=p31 lab=STRP_D}
C {opin.sym} 140 720 0 0 {name=p32 lab=CRSN_D}
C {opin.sym} 140 740 0 0 {name=p33 lab=CRSP_D}
C {ipin.sym} -520 920 0 0 {name=p34 lab=X4}
N -520 920 -460 920 {lab=X4}
C {khuphase_dac_inv.sym} -400 920 0 0 {name=x7}
C {lab_pin.sym} -460 890 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} -460 950 0 0 {name=l36 lab=VSS}
N -340 920 -60 920 {lab=xb_e}
C {khuphase_dac_steer.sym} 0 900 0 0 {name=x12}
C {lab_pin.sym} -60 840 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} -60 960 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} -60 880 0 0 {name=l39 lab=smp_t}
N 60 840 140 840 {lab=SMPN_E}
N 60 860 140 860 {lab=SMPP_E}
N 60 880 140 880 {lab=STRN_E}
N 60 900 140 900 {lab=STRP_E}
N 60 920 140 920 {lab=CRSN_E}
N 60 940 140 940 {lab=CRSP_E}
C {opin.sym} 140 840 0 0 {name=p35 lab=SMPN_E}
C {opin.sym} 140 860 0 0 {name=p36 lab=SMPP_E}
C {opin.sym} 140 880 0 0 {name=p37 lab=STRN_E}
C {opin.sym} 140 900 0 0 {name=p38 lab=STRP_E}
C {opin.sym} 140 920 0 0 {name=p39 lab=CRSN_E}
C {opin.sym} 140 940 0 0 {name=p40 lab=CRSP_E}
