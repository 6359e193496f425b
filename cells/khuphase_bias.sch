v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -530 0 0 {name=p2 lab=VSS}
C {ipin.sym} 240 -440 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -100 -300 0 0 {name=p4 lab=PD}
C {opin.sym} 960 120 0 0 {name=p5 lab=VBN}
C {opin.sym} 1640 -470 0 0 {name=p6 lab=VBP}
C {opin.sym} 1560 160 0 0 {name=p7 lab=VCM}
T {power-down input} -80 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=l2 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VSS}
N -100 -300 -20 -300 {}
N -20 -400 -20 -300 {}
N -20 -300 -20 -200 {}
N -20 -200 -20 0 {}
N 20 -370 20 -300 {}
N 20 -300 20 -230 {}
N 20 -300 80 -300 {}
N 80 -300 80 -540 {}
N 80 -540 680 -540 {}
C {lab_wire.sym} 80 -420 0 0 {name=l5 lab=PDB}
T {IBIAS low-voltage cascode input} 200 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=MN2 L=1 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -300 0 1 {name=l6 lab=VSS}
T {cascode, gate on VG: MN1 at 0.26 V, MN2 saturated} 340 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MN1 L=2 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -170 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 -200 0 1 {name=l8 lab=VSS}
T {unit device, 1 uA; long L for matching} 340 -215 0 0 0.2 0.2 {}
N 240 -440 320 -440 {}
N 320 -440 320 -360 {}
N 320 -360 320 -330 {}
N 320 -270 320 -230 {}
C {lab_wire.sym} 320 -240 0 0 {name=l9 lab=CASC}
N 320 -360 240 -360 {}
N 240 -360 240 -200 {}
N 240 -200 280 -200 {}
N 240 -200 240 -130 {}
N 170 -130 240 -130 {}
N 240 -130 560 -130 {}
N 560 -130 560 -200 {}
N 560 -200 580 -200 {}
N 260 -300 280 -300 {}
N 260 -250 260 -300 {}
N 260 -250 1400 -250 {}
N 1400 -250 1400 -350 {}
N 1400 -350 1480 -350 {}
T {pmos reference} 560 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MP1 L=2 W=4 nf=1 mult=1 ad="'4*0.29'" pd="'2*(4+0.29)'" as="'4*0.29'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 620 -400 0 1 {name=l11 lab=VDD}
T {VBP diode, pmos unit} 640 -415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MN3 L=2 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -170 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 620 -200 0 1 {name=l13 lab=VSS}
T {copy of MN1} 640 -215 0 0 0.2 0.2 {}
N 620 -370 620 -300 {}
N 620 -300 620 -230 {}
N 580 -470 580 -400 {}
N 580 -400 580 -300 {}
N 580 -300 620 -300 {}
N 580 -470 720 -470 {}
N 720 -470 780 -470 {}
N 780 -470 880 -470 {}
N 880 -470 1180 -470 {}
N 1180 -470 1480 -470 {}
N 1480 -470 1640 -470 {}
T {VBN line} 860 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=MP2 L=2 W=4 nf=1 mult=1 ad="'4*0.29'" pd="'2*(4+0.29)'" as="'4*0.29'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 920 -400 0 1 {name=l15 lab=VDD}
T {1 uA} 940 -415 0 0 0.2 0.2 {}
N 880 -470 880 -400 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=MN4 L=2 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -170 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 920 -200 0 1 {name=l17 lab=VSS}
T {VBN diode, nmos unit} 940 -215 0 0 0.2 0.2 {}
N 920 -370 920 -280 {}
N 920 -280 920 -230 {}
N 880 -200 880 -280 {}
N 880 -280 920 -280 {}
N 920 -280 960 -280 {}
N 960 -280 960 -90 {}
N 960 -90 960 60 {}
N 960 60 960 120 {}
T {dummy finger} 1160 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MPD L=2 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 1220 -400 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1220 -370 0 1 {name=l53 lab=VDD}
T {drain on VDD: keeps MP4 in the stress of the reference} 1240 -415 0 0 0.2 0.2 {}
N 1180 -470 1180 -400 {}
T {top-plate common mode} 1460 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=MP4 L=2 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1520 -400 0 1 {name=l24 lab=VDD}
T {half unit, 0.5 uA} 1540 -415 0 0 0.2 0.2 {}
N 1480 -470 1480 -400 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -200 0 0 {name=MN6 L=1 W=20 nf=1 mult=1 ad="'20*0.29'" pd="'2*(20+0.29)'" as="'20*0.29'" ps="'2*(20+0.29)'" nrd="'0.29/20'" nrs="'0.29/20'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -170 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 1520 -200 0 1 {name=l26 lab=VSS}
T {replica of the VCM sink; wide lvt in weak inversion, 0.46 V at ss_cold} 1540 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -300 0 0 {name=MNA L=1 W=20 nf=1 mult=1 ad="'20*0.29'" pd="'2*(20+0.29)'" as="'20*0.29'" ps="'2*(20+0.29)'" nrd="'0.29/20'" nrs="'0.29/20'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -300 0 1 {name=l44 lab=VSS}
T {gate of the follower and the cascode, one Vgs above the replica} 1540 -315 0 0 0.2 0.2 {}
N 1520 -370 1520 -350 {}
N 1520 -350 1520 -330 {}
N 1520 -350 1480 -350 {}
N 1480 -350 1480 -300 {}
N 1520 -270 1520 -250 {}
N 1520 -250 1520 -230 {}
N 1520 -250 1480 -250 {}
N 1480 -250 1480 -200 {}
C {lab_wire.sym} 1500 -250 0 0 {name=l45 lab=VCMR}
N 1520 -350 1780 -350 {}
N 1780 -350 1960 -350 {}
C {lab_wire.sym} 1640 -350 0 0 {name=l46 lab=VG}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=MNF L=1 W=60 nf=1 mult=1 ad="'60*0.29'" pd="'2*(60+0.29)'" as="'60*0.29'" ps="'2*(60+0.29)'" nrd="'0.29/60'" nrs="'0.29/60'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1820 -300 0 1 {name=l48 lab=VSS}
T {follower, three copies of MNA, 1.5 uA; sources the reset charge} 1840 -315 0 0 0.2 0.2 {}
N 1780 -350 1780 -300 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -200 0 0 {name=MN11 L=1 W=60 nf=1 mult=1 ad="'60*0.29'" pd="'2*(60+0.29)'" as="'60*0.29'" ps="'2*(60+0.29)'" nrd="'0.29/60'" nrs="'0.29/60'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -170 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1820 -200 0 1 {name=l50 lab=VSS}
T {three copies of MN6, sinks what the plates return} 1840 -215 0 0 0.2 0.2 {}
N 1820 -270 1820 -250 {}
N 1820 -250 1820 -230 {}
N 1820 -250 1780 -250 {}
N 1780 -250 1780 -200 {}
N 1780 -250 1600 -250 {}
N 1600 -250 1600 -90 {}
N 1560 -90 1560 70 {}
N 1560 70 1560 160 {}
T {power-down clamps} 100 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 -60 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 -30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 170 -60 0 1 {name=l28 lab=VSS}
T {takes IBIAS to VSS} 190 -75 0 0 0.2 0.2 {}
N 170 -90 170 -130 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -540 0 0 {name=MP5 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -570 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 720 -540 0 1 {name=l30 lab=VDD}
N 720 -510 720 -470 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -60 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1060 -60 0 1 {name=l32 lab=VSS}
N 960 -90 1060 -90 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -60 0 0 {name=MN10 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -30 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1660 -60 0 1 {name=l36 lab=VSS}
N 1560 -90 1600 -90 {}
N 1600 -90 1660 -90 {}
N -20 0 130 0 {}
N 130 0 1020 0 {}
N 1020 0 1280 0 {}
N 1280 0 1620 0 {}
N 1620 0 1920 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 -60 0 0 {name=MN12 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 -30 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1960 -60 0 1 {name=l52 lab=VSS}
N 1960 -350 1960 -90 {}
N 1920 -60 1920 0 {}
N 130 -60 130 0 {}
N 1020 -60 1020 0 {}
N 1620 -60 1620 0 {}
T {decoupling} 860 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -540 0 0 {name=MC2 L=8 W=8 nf=1 mult=1 ad="'8*0.29'" pd="'2*(8+0.29)'" as="'8*0.29'" ps="'2*(8+0.29)'" nrd="'0.29/8'" nrs="'0.29/8'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -540 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 820 -570 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 820 -510 0 1 {name=l39 lab=VDD}
T {0.5 pF, holds VBP when the tails switch} 840 -580 0 0 0.2 0.2 {}
N 780 -540 780 -470 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 60 0 0 {name=MC1 L=8 W=8 nf=1 mult=1 ad="'8*0.29'" pd="'2*(8+0.29)'" as="'8*0.29'" ps="'2*(8+0.29)'" nrd="'0.29/8'" nrs="'0.29/8'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 60 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 1060 30 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1060 90 0 1 {name=l42 lab=VSS}
T {holds VBN when the sinks switch} 1080 45 0 0 0.2 0.2 {}
N 960 60 1020 60 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 100 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 130 0 0 {name=l43 lab=VSS}
T {1.3 pF, absorbs the top-plate reset charge} 1730 85 0 0 0.2 0.2 {}
N 1560 70 1700 70 {}
