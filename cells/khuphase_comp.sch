v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -970 0 0 {name=p2 lab=VSS}
C {ipin.sym} 20 -620 0 0 {name=p3 lab=INP}
C {ipin.sym} 460 -620 0 1 {name=p4 lab=INN}
C {ipin.sym} 640 -790 0 0 {name=p5 lab=STROBE}
C {ipin.sym} -180 -820 0 0 {name=p6 lab=EN}
C {ipin.sym} 150 -860 0 0 {name=p7 lab=VBP}
C {opin.sym} 2900 -490 0 0 {name=p8 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 220 -860 0 0 {name=M5 L=2 W=12 nf=1 mult=1 ad="'12*0.29'" pd="'2*(12+0.29)'" as="'12*0.29'" ps="'2*(12+0.29)'" nrd="'0.29/12'" nrs="'0.29/12'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {tail, three VBP units for 3 uA, source at VDD like its reference} 260 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 -760 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {enable switch below the tail, so its few mV come off headroom and not the tail's VGS} 260 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -620 0 0 {name=M1 L=1 W=30 nf=4 mult=1 ad="'2*7.5*0.29'" pd="'4*(7.5+0.29)'" as="'3*7.5*0.29'" ps="'6*(7.5+0.29)'" nrd="'0.29/7.5'" nrs="'0.29/7.5'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {30 um2 for offset, lvt for headroom at low common mode} 140 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -620 0 1 {name=M2 L=1 W=30 nf=4 mult=1 ad="'2*7.5*0.29'" pd="'4*(7.5+0.29)'" as="'3*7.5*0.29'" ps="'6*(7.5+0.29)'" nrd="'0.29/7.5'" nrs="'0.29/7.5'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matched to M1, well at VDD lifts the source at ff_hot} 440 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 -400 0 1 {name=M3 L=4 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {long so its gm stays well under the pair's} -200 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 -400 0 0 {name=M4 L=4 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt keeps the latch level below the pair source} 400 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 -530 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {precharge, lvt for overdrive at the latch level} 30 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -860 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {strobe input, minimum} 740 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -720 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {strobe input, minimum} 740 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 -860 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum} 900 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 -720 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum} 900 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -860 0 0 {name=M14 L=1 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long, slow edge so the set gates close before precharge} 1060 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -720 0 0 {name=M15 L=1 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long, same delay} 1060 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -880 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {enable input, minimum} -60 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -760 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {enable input, minimum} -60 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -620 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {off while precharging, no static current} 1340 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -500 0 0 {name=M21 L=1 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak, threshold well below the latch level} 1340 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -380 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, tracks the latch devices} 1340 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -380 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum} 1500 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -620 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {off while precharging, no static current} 1740 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -500 0 0 {name=M25 L=1 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak, threshold well below the latch level} 1740 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -380 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, tracks the latch devices} 1740 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -380 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum} 1900 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -620 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, doubled for the series stack} 2040 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -500 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, doubled for the series stack} 2040 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -380 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum} 2200 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -380 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum} 2040 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -620 0 0 {name=M34 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, doubled for the series stack} 2440 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -500 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, doubled for the series stack} 2440 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 -380 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum} 2600 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -380 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum} 2440 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -560 0 0 {name=M38 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output buffer keeps the load off the latch} 2840 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -420 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output buffer, minimum} 2840 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 -880 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -80 -760 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -80 -910 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -80 -730 0 1 {name=l4 lab=VSS}
N -120 -880 -120 -760 {lab=EN}
N -180 -820 -120 -820 {lab=EN}
N -80 -850 -80 -790 {lab=enb}
N -80 -820 150 -820 {lab=enb}
N 150 -820 150 -760 {lab=enb}
N 150 -760 200 -760 {lab=enb}
C {lab_wire.sym} 40 -820 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 240 -890 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 240 -860 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 240 -760 0 1 {name=l8 lab=VDD}
N 240 -830 240 -790 {lab=vt}
C {lab_wire.sym} 240 -810 0 0 {name=l9 lab=vt}
N 150 -860 200 -860 {lab=VBP}
C {lab_pin.sym} 120 -620 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 360 -620 0 0 {name=l11 lab=VDD}
N 240 -730 240 -680 {lab=vs}
N 120 -650 120 -680 {lab=vs}
N 120 -680 360 -680 {lab=vs}
N 360 -680 360 -650 {lab=vs}
C {lab_wire.sym} 180 -680 0 0 {name=l12 lab=vs}
N 20 -620 80 -620 {lab=INP}
N 460 -620 400 -620 {lab=INN}
N 120 -590 120 -430 {lab=xn}
N 360 -590 360 -430 {lab=xp}
C {lab_wire.sym} 120 -530 0 0 {name=l13 lab=xn}
C {lab_wire.sym} 360 -530 0 0 {name=l14 lab=xp}
C {lab_pin.sym} 240 -530 0 1 {name=l15 lab=VSS}
N 120 -570 240 -570 {lab=xn}
N 240 -570 240 -560 {lab=xn}
N 240 -500 240 -490 {lab=xp}
N 240 -490 360 -490 {lab=xp}
C {lab_pin.sym} 170 -530 0 0 {name=l16 lab=pre}
N 170 -530 200 -530 {lab=pre}
C {lab_pin.sym} 120 -400 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 360 -400 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 120 -370 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 360 -370 0 1 {name=l20 lab=VSS}
N 160 -400 160 -450 {lab=xp}
N 160 -450 360 -450 {lab=xp}
N 320 -400 320 -470 {lab=xn}
N 320 -470 120 -470 {lab=xn}
N 640 -790 680 -790 {lab=STROBE}
C {lab_pin.sym} 720 -860 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 720 -720 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 720 -890 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 720 -690 0 1 {name=l24 lab=VSS}
N 680 -860 680 -720 {lab=STROBE}
N 720 -830 720 -750 {lab=sb}
N 720 -790 840 -790 {lab=sb}
C {lab_wire.sym} 780 -790 0 0 {name=l25 lab=sb}
C {lab_pin.sym} 880 -860 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 880 -720 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 880 -890 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 880 -690 0 1 {name=l29 lab=VSS}
N 840 -860 840 -720 {lab=sb}
N 880 -830 880 -750 {lab=st}
N 880 -790 1000 -790 {lab=st}
C {lab_wire.sym} 940 -790 0 0 {name=l30 lab=st}
C {lab_pin.sym} 1040 -860 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1040 -720 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 1040 -890 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1040 -690 0 1 {name=l34 lab=VSS}
N 1000 -860 1000 -720 {lab=st}
N 1040 -830 1040 -750 {lab=pre}
N 1040 -790 1100 -790 {lab=pre}
C {lab_pin.sym} 1100 -790 0 1 {name=l35 lab=pre}
C {lab_pin.sym} 1320 -620 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 1320 -500 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1320 -380 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1320 -350 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1480 -380 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 1480 -350 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1320 -650 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 1280 -620 0 0 {name=l43 lab=sb}
C {lab_pin.sym} 1440 -380 0 0 {name=l44 lab=sb}
N 1320 -590 1320 -530 {lab=ns}
C {lab_wire.sym} 1320 -560 0 0 {name=l45 lab=ns}
N 1280 -500 1280 -380 {lab=xn}
N 1240 -440 1280 -440 {lab=xn}
C {lab_pin.sym} 1240 -440 0 0 {name=l46 lab=xn}
N 1320 -470 1320 -410 {lab=s}
N 1320 -440 1480 -440 {lab=s}
N 1480 -440 1480 -410 {lab=s}
N 1480 -440 1540 -440 {lab=s}
C {lab_pin.sym} 1540 -440 0 1 {name=l47 lab=s}
C {lab_pin.sym} 1720 -620 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 1720 -500 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1720 -380 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1720 -350 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1880 -380 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 1880 -350 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1720 -650 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 1680 -620 0 0 {name=l55 lab=sb}
C {lab_pin.sym} 1840 -380 0 0 {name=l56 lab=sb}
N 1720 -590 1720 -530 {lab=nr}
C {lab_wire.sym} 1720 -560 0 0 {name=l57 lab=nr}
N 1680 -500 1680 -380 {lab=xp}
N 1640 -440 1680 -440 {lab=xp}
C {lab_pin.sym} 1640 -440 0 0 {name=l58 lab=xp}
N 1720 -470 1720 -410 {lab=r}
N 1720 -440 1880 -440 {lab=r}
N 1880 -440 1880 -410 {lab=r}
N 1880 -440 1940 -440 {lab=r}
C {lab_pin.sym} 1940 -440 0 1 {name=l59 lab=r}
C {lab_pin.sym} 2020 -620 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 2020 -500 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 2020 -380 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 2020 -350 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2180 -380 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 2180 -350 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 2020 -650 0 1 {name=l66 lab=VDD}
N 2020 -590 2020 -530 {lab=nq}
C {lab_wire.sym} 2020 -560 0 0 {name=l67 lab=nq}
N 2020 -470 2020 -410 {lab=q}
N 2020 -440 2180 -440 {lab=q}
N 2180 -440 2180 -410 {lab=q}
N 1980 -620 1940 -620 {lab=r}
N 1940 -620 1940 -320 {lab=r}
N 1940 -320 2120 -320 {lab=r}
N 2120 -320 2120 -380 {lab=r}
N 2120 -380 2140 -380 {lab=r}
C {lab_pin.sym} 1900 -620 0 0 {name=l68 lab=r}
N 1900 -620 1940 -620 {lab=r}
C {lab_pin.sym} 2420 -620 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 2420 -500 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 2420 -380 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2420 -350 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 2580 -380 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 2580 -350 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 2420 -650 0 1 {name=l75 lab=VDD}
N 2420 -590 2420 -530 {lab=nqb}
C {lab_wire.sym} 2420 -560 0 0 {name=l76 lab=nqb}
N 2420 -470 2420 -410 {lab=qb}
N 2420 -440 2580 -440 {lab=qb}
N 2580 -440 2580 -410 {lab=qb}
N 2380 -620 2340 -620 {lab=s}
N 2340 -620 2340 -320 {lab=s}
N 2340 -320 2520 -320 {lab=s}
N 2520 -320 2520 -380 {lab=s}
N 2520 -380 2540 -380 {lab=s}
C {lab_pin.sym} 2300 -620 0 0 {name=l77 lab=s}
N 2300 -620 2340 -620 {lab=s}
C {lab_wire.sym} 2100 -440 0 0 {name=l78 lab=q}
C {lab_wire.sym} 2500 -440 0 0 {name=l79 lab=qb}
N 1980 -500 1980 -380 {lab=qb}
N 2380 -500 2380 -380 {lab=q}
N 2180 -440 2380 -440 {lab=q}
N 2580 -440 2640 -440 {lab=qb}
N 2640 -440 2640 -280 {lab=qb}
N 2640 -280 1980 -280 {lab=qb}
N 1980 -280 1980 -380 {lab=qb}
C {lab_pin.sym} 2820 -560 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 2820 -420 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 2820 -590 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 2820 -390 0 1 {name=l83 lab=VSS}
N 2780 -560 2780 -420 {lab=qb}
N 2640 -440 2640 -490 {lab=qb}
N 2640 -490 2780 -490 {lab=qb}
N 2820 -530 2820 -450 {lab=OUT}
N 2820 -490 2900 -490 {lab=OUT}
