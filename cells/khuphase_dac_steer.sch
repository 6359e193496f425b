v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=SMPT}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=XB}
C {opin.sym} -200 -140 0 0 {name=p5 lab=SMPN}
C {opin.sym} -200 -110 0 0 {name=p6 lab=SMPP}
C {opin.sym} -200 -80 0 0 {name=p7 lab=STRN}
C {opin.sym} -200 -50 0 0 {name=p8 lab=STRP}
C {opin.sym} -200 -20 0 0 {name=p9 lab=CRSN}
C {opin.sym} -200 10 0 0 {name=p10 lab=CRSP}
C {khuphase_dac_inv.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -60 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -60 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -60 0 0 0 {name=l3 lab=XB}
C {lab_pin.sym} 60 0 0 1 {name=l4 lab=xt}
C {khuphase_dac_inv.sym} 200 0 0 0 {name=x2}
C {lab_pin.sym} 140 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 140 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 140 0 0 0 {name=l7 lab=xt}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=xb2}
T {the request latch holds its old state while xt and xb2 disagree} 0 -80 0 0 0.2 0.2 {}
C {khuphase_dac_nor3.sym} 0 200 0 0 {name=x3}
C {lab_pin.sym} -60 160 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -60 240 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -60 180 0 0 {name=l11 lab=SMPT}
C {lab_pin.sym} -60 200 0 0 {name=l12 lab=xt}
C {lab_pin.sym} -60 220 0 0 {name=l13 lab=rc}
C {lab_pin.sym} 60 200 0 1 {name=l14 lab=rt}
C {khuphase_dac_nor3.sym} 200 200 0 0 {name=x4}
C {lab_pin.sym} 140 160 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 140 240 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 140 180 0 0 {name=l17 lab=SMPT}
C {lab_pin.sym} 140 200 0 0 {name=l18 lab=xb2}
C {lab_pin.sym} 140 220 0 0 {name=l19 lab=rt}
C {lab_pin.sym} 260 200 0 1 {name=l20 lab=rc}
T {cross-coupled so that the straight and crossed requests never overlap} 0 120 0 0 0.2 0.2 {}
C {khuphase_dac_phase.sym} 0 400 0 0 {name=x5}
C {lab_pin.sym} -60 360 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} -60 440 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} -60 380 0 0 {name=l23 lab=SMPT}
C {lab_pin.sym} -60 400 0 0 {name=l24 lab=offt}
C {lab_pin.sym} -60 420 0 0 {name=l25 lab=offc}
C {lab_pin.sym} 60 380 0 1 {name=l26 lab=SMPP}
C {lab_pin.sym} 60 400 0 1 {name=l27 lab=SMPN}
C {lab_pin.sym} 60 420 0 1 {name=l28 lab=offs}
C {khuphase_dac_phase.sym} 200 400 0 0 {name=x6}
C {lab_pin.sym} 140 360 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 140 440 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 140 380 0 0 {name=l31 lab=rt}
C {lab_pin.sym} 140 400 0 0 {name=l32 lab=offs}
C {lab_pin.sym} 140 420 0 0 {name=l33 lab=offc}
C {lab_pin.sym} 260 380 0 1 {name=l34 lab=STRP}
C {lab_pin.sym} 260 400 0 1 {name=l35 lab=STRN}
C {lab_pin.sym} 260 420 0 1 {name=l36 lab=offt}
C {khuphase_dac_phase.sym} 400 400 0 0 {name=x7}
C {lab_pin.sym} 340 360 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 340 440 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 340 380 0 0 {name=l39 lab=rc}
C {lab_pin.sym} 340 400 0 0 {name=l40 lab=offs}
C {lab_pin.sym} 340 420 0 0 {name=l41 lab=offt}
C {lab_pin.sym} 460 380 0 1 {name=l42 lab=CRSP}
C {lab_pin.sym} 460 400 0 1 {name=l43 lab=CRSN}
C {lab_pin.sym} 460 420 0 1 {name=l44 lab=offc}
