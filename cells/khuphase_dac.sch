v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {positive side, straight is RP} -80 -240 0 0 0.2 0.2 {}
C {khuphase_dac_half.sym} 0 0 0 0 {name=x1}
N -80 -180 -160 -180 {lab=VDD}
N -80 -160 -160 -160 {lab=VSS}
N -80 -140 -160 -140 {lab=SP}
N -80 -120 -160 -120 {lab=RP}
N -80 -100 -160 -100 {lab=RN}
N -80 -80 -160 -80 {lab=TOPP}
C {iopin.sym} -160 -180 0 1 {name=p1 lab=VDD}
C {iopin.sym} -160 -160 0 1 {name=p2 lab=VSS}
C {iopin.sym} -160 -140 0 1 {name=p3 lab=SP}
C {iopin.sym} -160 -120 0 1 {name=p4 lab=RP}
C {iopin.sym} -160 -100 0 1 {name=p5 lab=RN}
C {iopin.sym} -160 -80 0 1 {name=p6 lab=TOPP}
T {negative side, straight is RN} 480 -240 0 0 0.2 0.2 {}
C {khuphase_dac_half.sym} 560 0 0 1 {name=x2}
N 640 -180 720 -180 {lab=VDD}
N 640 -160 720 -160 {lab=VSS}
N 640 -140 720 -140 {lab=SN}
N 640 -120 720 -120 {lab=RN}
N 640 -100 720 -100 {lab=RP}
N 640 -80 720 -80 {lab=TOPN}
C {lab_pin.sym} 720 -180 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 720 -160 0 1 {name=l2 lab=VSS}
C {iopin.sym} 720 -140 0 0 {name=p7 lab=SN}
C {lab_pin.sym} 720 -120 0 1 {name=l3 lab=RN}
C {lab_pin.sym} 720 -100 0 1 {name=l4 lab=RP}
C {iopin.sym} 720 -80 0 0 {name=p8 lab=TOPN}
T {switch gates, shared by both sides} 200 -220 0 0 0.2 0.2 {}
N 80 -180 280 -180 {lab=SMPN_A}
N 280 -180 480 -180 {lab=SMPN_A}
C {ipin.sym} 280 -180 0 0 {name=p9 lab=SMPN_A}
N 80 -160 280 -160 {lab=SMPP_A}
N 280 -160 480 -160 {lab=SMPP_A}
C {ipin.sym} 280 -160 0 0 {name=p10 lab=SMPP_A}
N 80 -140 280 -140 {lab=STRN_A}
N 280 -140 480 -140 {lab=STRN_A}
C {ipin.sym} 280 -140 0 0 {name=p11 lab=STRN_A}
N 80 -120 280 -120 {lab=STRP_A}
N 280 -120 480 -120 {lab=STRP_A}
C {ipin.sym} 280 -120 0 0 {name=p12 lab=STRP_A}
N 80 -100 280 -100 {lab=CRSN_A}
N 280 -100 480 -100 {lab=CRSN_A}
C {ipin.sym} 280 -100 0 0 {name=p13 lab=CRSN_A}
N 80 -80 280 -80 {lab=CRSP_A}
N 280 -80 480 -80 {lab=CRSP_A}
C {ipin.sym} 280 -80 0 0 {name=p14 lab=CRSP_A}
N 80 -60 280 -60 {lab=SMPN_B}
N 280 -60 480 -60 {lab=SMPN_B}
C {ipin.sym} 280 -60 0 0 {name=p15 lab=SMPN_B}
N 80 -40 280 -40 {lab=SMPP_B}
N 280 -40 480 -40 {lab=SMPP_B}
C {ipin.sym} 280 -40 0 0 {name=p16 lab=SMPP_B}
N 80 -20 280 -20 {lab=STRN_B}
N 280 -20 480 -20 {lab=STRN_B}
C {ipin.sym} 280 -20 0 0 {name=p17 lab=STRN_B}
N 80 0 280 0 {lab=STRP_B}
N 280 0 480 0 {lab=STRP_B}
C {ipin.sym} 280 0 0 0 {name=p18 lab=STRP_B}
N 80 20 280 20 {lab=CRSN_B}
N 280 20 480 20 {lab=CRSN_B}
C {ipin.sym} 280 20 0 0 {name=p19 lab=CRSN_B}
N 80 40 280 40 {lab=CRSP_B}
N 280 40 480 40 {lab=CRSP_B}
C {ipin.sym} 280 40 0 0 {name=p20 lab=CRSP_B}
N 80 60 280 60 {lab=SMPN_C}
N 280 60 480 60 {lab=SMPN_C}
C {ipin.sym} 280 60 0 0 {name=p21 lab=SMPN_C}
N 80 80 280 80 {lab=SMPP_C}
N 280 80 480 80 {lab=SMPP_C}
C {ipin.sym} 280 80 0 0 {name=p22 lab=SMPP_C}
N 80 100 280 100 {lab=STRN_C}
N 280 100 480 100 {lab=STRN_C}
C {ipin.sym} 280 100 0 0 {name=p23 lab=STRN_C}
N 80 120 280 120 {lab=STRP_C}
N 280 120 480 120 {lab=STRP_C}
C {ipin.sym} 280 120 0 0 {name=p24 lab=STRP_C}
N 80 140 280 140 {lab=CRSN_C}
N 280 140 480 140 {lab=CRSN_C}
C {ipin.sym} 280 140 0 0 {name=p25 lab=CRSN_C}
N 80 160 280 160 {lab=CRSP_C}
N 280 160 480 160 {lab=CRSP_C}
C {ipin.sym} 280 160 0 0 {name=p26 lab=CRSP_C}
N 80 180 280 180 {lab=SMPN_D}
N 280 180 480 180 {lab=SMPN_D}
C {ipin.sym} 280 180 0 0 {name=p27 lab=SMPN_D}
N 80 200 280 200 {lab=SMPP_D}
N 280 200 480 200 {lab=SMPP_D}
C {ipin.sym} 280 200 0 0 {name=p28 lab=SMPP_D}
N 80 220 280 220 {lab=STRN_D}
N 280 220 480 220 {lab=STRN_D}
C {ipin.sym} 280 220 0 0 {name=p29 lab=STRN_D}
N 80 240 280 240 {lab=STRP_D}
N 280 240 480 240 {lab=STRP_D}
C {ipin.sym} 280 240 0 0 {name=p30 lab=STRP_D}
N 80 260 280 260 {lab=CRSN_D}
N 280 260 480 260 {lab=CRSN_D}
C {ipin.sym} 280 260 0 0 {name=p31 lab=CRSN_D}
N 80 280 280 280 {lab=CRSP_D}
N 280 280 480 280 {lab=CRSP_D}
C {ipin.sym} 280 280 0 0 {name=p32 lab=CRSP_D}
N 80 300 280 300 {lab=SMPN_E}
N 280 300 480 300 {lab=SMPN_E}
C {ipin.sym} 280 300 0 0 {name=p33 lab=SMPN_E}
N 80 320 280 320 {lab=SMPP_E}
N 280 320 480 320 {lab=SMPP_E}
C {ipin.sym} 280 320 0 0 {name=p34 lab=SMPP_E}
N 80 340 280 340 {lab=STRN_E}
N 280 340 480 340 {lab=STRN_E}
C {ipin.sym} 280 340 0 0 {name=p35 lab=STRN_E}
N 80 360 280 360 {lab=STRP_E}
N 280 360 480 360 {lab=STRP_E}
C {ipin.sym} 280 360 0 0 {name=p36 lab=STRP_E}
N 80 380 280 380 {lab=CRSN_E}
N 280 380 480 380 {lab=CRSN_E}
C {ipin.sym} 280 380 0 0 {name=p37 lab=CRSN_E}
N 80 400 280 400 {lab=CRSP_E}
N 280 400 480 400 {lab=CRSP_E}
C {ipin.sym} 280 400 0 0 {name=p38 lab=CRSP_E}
T {top-plate reset} -400 -140 0 0 0.2 0.2 {}
T {minimum, 1.2 V of gate drive at VCM settles 0.8 pF in a few ns and injects little} -560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -260 -50 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -160 -80 -240 -80 {lab=TOPP}
N -240 -20 -200 -20 {lab=VCM}
N -280 -50 -320 -50 {lab=RSTG}
C {iopin.sym} -200 -20 0 0 {name=p39 lab=VCM}
C {ipin.sym} -320 -50 0 0 {name=p40 lab=RSTG}
C {lab_pin.sym} -240 -50 0 1 {name=l5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 820 -50 0 1 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 720 -80 800 -80 {lab=TOPN}
N 800 -20 760 -20 {lab=VCM}
N 840 -50 880 -50 {lab=RSTG}
C {lab_pin.sym} 760 -20 0 0 {name=l6 lab=VCM}
C {lab_pin.sym} 880 -50 0 1 {name=l7 lab=RSTG}
C {lab_pin.sym} 800 -50 0 0 {name=l8 lab=VSS}
