v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -770 0 0 {name=p2 lab=VSS}
C {ipin.sym} -380 -740 0 0 {name=p3 lab=INP}
C {ipin.sym} -380 -710 0 0 {name=p4 lab=INN}
C {ipin.sym} -380 -680 0 0 {name=p5 lab=STROBE}
C {ipin.sym} -380 -650 0 0 {name=p6 lab=EN}
C {ipin.sym} -380 -620 0 0 {name=p7 lab=VBP}
C {opin.sym} -360 -590 0 0 {name=p8 lab=OUT}

C {sky130_fd_pr/pfet_01v8.sym} 200 -800 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -830 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 -800 0 0 {name=l2 lab=enb}
C {lab_pin.sym} 220 -770 0 1 {name=l3 lab=vt}
C {lab_pin.sym} 220 -800 0 1 {name=l4 lab=VDD}
T {enable switch, wide so it drops a few mV of tail headroom} 240 -790 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=M5 L=2 W=12 nf=1 mult=1 ad="'12*0.29'" pd="'2*(12+0.29)'" as="'12*0.29'" ps="'2*(12+0.29)'" nrd="'0.29/12'" nrs="'0.29/12'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l5 lab=vt}
C {lab_pin.sym} 180 -600 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 220 -570 0 1 {name=l7 lab=vs}
C {lab_pin.sym} 220 -600 0 1 {name=l8 lab=VDD}
T {tail, three VBP units for 3 uA} 240 -590 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -400 0 0 {name=M1 L=1 W=30 nf=4 mult=1 ad="'2*7.5*0.29'" pd="'4*(7.5+0.29)'" as="'3*7.5*0.29'" ps="'6*(7.5+0.29)'" nrd="'0.29/7.5'" nrs="'0.29/7.5'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -430 0 1 {name=l9 lab=vs}
C {lab_pin.sym} 80 -400 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 120 -370 0 1 {name=l11 lab=xn}
C {lab_pin.sym} 120 -400 0 1 {name=l12 lab=VDD}
T {30 um2 for offset, lvt for headroom at low common mode} 140 -390 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=M2 L=1 W=30 nf=4 mult=1 ad="'2*7.5*0.29'" pd="'4*(7.5+0.29)'" as="'3*7.5*0.29'" ps="'6*(7.5+0.29)'" nrd="'0.29/7.5'" nrs="'0.29/7.5'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l13 lab=vs}
C {lab_pin.sym} 380 -400 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 420 -370 0 1 {name=l15 lab=xp}
C {lab_pin.sym} 420 -400 0 1 {name=l16 lab=VDD}
T {matched to M1, well at VDD lifts the source at ff_hot} 440 -390 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -200 0 0 {name=M3 L=4 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l17 lab=xn}
C {lab_pin.sym} 80 -200 0 0 {name=l18 lab=xp}
C {lab_pin.sym} 120 -170 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 120 -200 0 1 {name=l20 lab=VSS}
T {long so its gm stays well under the pair's} 140 -190 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=M4 L=4 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l21 lab=xp}
C {lab_pin.sym} 380 -200 0 0 {name=l22 lab=xn}
C {lab_pin.sym} 420 -170 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 -200 0 1 {name=l24 lab=VSS}
T {lvt keeps the latch level below the pair source} 440 -190 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -200 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l25 lab=xn}
C {lab_pin.sym} 680 -200 0 0 {name=l26 lab=pre}
C {lab_pin.sym} 720 -170 0 1 {name=l27 lab=xp}
C {lab_pin.sym} 720 -200 0 1 {name=l28 lab=VSS}
T {precharge, lvt for overdrive at the latch level} 740 -190 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1000 -800 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -830 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 980 -800 0 0 {name=l31 lab=STROBE}
C {lab_pin.sym} 1020 -770 0 1 {name=l32 lab=sb}
C {lab_pin.sym} 1020 -800 0 1 {name=l33 lab=VDD}
T {strobe input, minimum} 1040 -790 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1000 -650 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -680 0 1 {name=l34 lab=sb}
C {lab_pin.sym} 980 -650 0 0 {name=l35 lab=STROBE}
C {lab_pin.sym} 1020 -620 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 1020 -650 0 1 {name=l37 lab=VSS}
T {strobe input, minimum} 1040 -640 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1300 -800 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -830 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1280 -800 0 0 {name=l39 lab=sb}
C {lab_pin.sym} 1320 -770 0 1 {name=l40 lab=st}
C {lab_pin.sym} 1320 -800 0 1 {name=l41 lab=VDD}
T {minimum} 1340 -790 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1300 -650 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -680 0 1 {name=l42 lab=st}
C {lab_pin.sym} 1280 -650 0 0 {name=l43 lab=sb}
C {lab_pin.sym} 1320 -620 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 1320 -650 0 1 {name=l45 lab=VSS}
T {minimum} 1340 -640 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1600 -800 0 0 {name=M14 L=1 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -830 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1580 -800 0 0 {name=l47 lab=st}
C {lab_pin.sym} 1620 -770 0 1 {name=l48 lab=pre}
C {lab_pin.sym} 1620 -800 0 1 {name=l49 lab=VDD}
T {long, slow edge so the set gates close before precharge} 1640 -790 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1600 -650 0 0 {name=M15 L=1 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -680 0 1 {name=l50 lab=pre}
C {lab_pin.sym} 1580 -650 0 0 {name=l51 lab=st}
C {lab_pin.sym} 1620 -620 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 1620 -650 0 1 {name=l53 lab=VSS}
T {long, same delay} 1640 -640 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1900 -800 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -830 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 1880 -800 0 0 {name=l55 lab=EN}
C {lab_pin.sym} 1920 -770 0 1 {name=l56 lab=enb}
C {lab_pin.sym} 1920 -800 0 1 {name=l57 lab=VDD}
T {enable input, minimum} 1940 -790 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1900 -650 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -680 0 1 {name=l58 lab=enb}
C {lab_pin.sym} 1880 -650 0 0 {name=l59 lab=EN}
C {lab_pin.sym} 1920 -620 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 1920 -650 0 1 {name=l61 lab=VSS}
T {enable input, minimum} 1940 -640 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1000 -450 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -480 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 980 -450 0 0 {name=l63 lab=sb}
C {lab_pin.sym} 1020 -420 0 1 {name=l64 lab=ns}
C {lab_pin.sym} 1020 -450 0 1 {name=l65 lab=VDD}
T {off while precharging, no static current} 1040 -440 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1000 -330 0 0 {name=M21 L=1 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -360 0 1 {name=l66 lab=ns}
C {lab_pin.sym} 980 -330 0 0 {name=l67 lab=xn}
C {lab_pin.sym} 1020 -300 0 1 {name=l68 lab=s}
C {lab_pin.sym} 1020 -330 0 1 {name=l69 lab=VDD}
T {weak, threshold well below the latch level} 1040 -320 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -180 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -210 0 1 {name=l70 lab=s}
C {lab_pin.sym} 980 -180 0 0 {name=l71 lab=xn}
C {lab_pin.sym} 1020 -150 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 1020 -180 0 1 {name=l73 lab=VSS}
T {lvt, tracks the latch devices} 1040 -170 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1250 -180 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -210 0 1 {name=l74 lab=s}
C {lab_pin.sym} 1230 -180 0 0 {name=l75 lab=sb}
C {lab_pin.sym} 1270 -150 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 1270 -180 0 1 {name=l77 lab=VSS}
T {minimum} 1290 -170 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1500 -450 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -480 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 1480 -450 0 0 {name=l79 lab=sb}
C {lab_pin.sym} 1520 -420 0 1 {name=l80 lab=nr}
C {lab_pin.sym} 1520 -450 0 1 {name=l81 lab=VDD}
T {off while precharging, no static current} 1540 -440 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1500 -330 0 0 {name=M25 L=1 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -360 0 1 {name=l82 lab=nr}
C {lab_pin.sym} 1480 -330 0 0 {name=l83 lab=xp}
C {lab_pin.sym} 1520 -300 0 1 {name=l84 lab=r}
C {lab_pin.sym} 1520 -330 0 1 {name=l85 lab=VDD}
T {weak, threshold well below the latch level} 1540 -320 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -180 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -210 0 1 {name=l86 lab=r}
C {lab_pin.sym} 1480 -180 0 0 {name=l87 lab=xp}
C {lab_pin.sym} 1520 -150 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 1520 -180 0 1 {name=l89 lab=VSS}
T {lvt, tracks the latch devices} 1540 -170 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1750 -180 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 -210 0 1 {name=l90 lab=r}
C {lab_pin.sym} 1730 -180 0 0 {name=l91 lab=sb}
C {lab_pin.sym} 1770 -150 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 1770 -180 0 1 {name=l93 lab=VSS}
T {minimum} 1790 -170 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2000 -450 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -480 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 1980 -450 0 0 {name=l95 lab=r}
C {lab_pin.sym} 2020 -420 0 1 {name=l96 lab=nq}
C {lab_pin.sym} 2020 -450 0 1 {name=l97 lab=VDD}
T {minimum, doubled for the series stack} 2040 -440 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2000 -330 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -360 0 1 {name=l98 lab=nq}
C {lab_pin.sym} 1980 -330 0 0 {name=l99 lab=qb}
C {lab_pin.sym} 2020 -300 0 1 {name=l100 lab=q}
C {lab_pin.sym} 2020 -330 0 1 {name=l101 lab=VDD}
T {minimum, doubled for the series stack} 2040 -320 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2000 -180 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -210 0 1 {name=l102 lab=q}
C {lab_pin.sym} 1980 -180 0 0 {name=l103 lab=r}
C {lab_pin.sym} 2020 -150 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 2020 -180 0 1 {name=l105 lab=VSS}
T {minimum} 2040 -170 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2250 -180 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 -210 0 1 {name=l106 lab=q}
C {lab_pin.sym} 2230 -180 0 0 {name=l107 lab=qb}
C {lab_pin.sym} 2270 -150 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 2270 -180 0 1 {name=l109 lab=VSS}
T {minimum} 2290 -170 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2500 -450 0 0 {name=M34 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -480 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 2480 -450 0 0 {name=l111 lab=s}
C {lab_pin.sym} 2520 -420 0 1 {name=l112 lab=nqb}
C {lab_pin.sym} 2520 -450 0 1 {name=l113 lab=VDD}
T {minimum, doubled for the series stack} 2540 -440 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2500 -330 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -360 0 1 {name=l114 lab=nqb}
C {lab_pin.sym} 2480 -330 0 0 {name=l115 lab=q}
C {lab_pin.sym} 2520 -300 0 1 {name=l116 lab=qb}
C {lab_pin.sym} 2520 -330 0 1 {name=l117 lab=VDD}
T {minimum, doubled for the series stack} 2540 -320 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2500 -180 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -210 0 1 {name=l118 lab=qb}
C {lab_pin.sym} 2480 -180 0 0 {name=l119 lab=s}
C {lab_pin.sym} 2520 -150 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 2520 -180 0 1 {name=l121 lab=VSS}
T {minimum} 2540 -170 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2750 -180 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2770 -210 0 1 {name=l122 lab=qb}
C {lab_pin.sym} 2730 -180 0 0 {name=l123 lab=q}
C {lab_pin.sym} 2770 -150 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 2770 -180 0 1 {name=l125 lab=VSS}
T {minimum} 2790 -170 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 3000 -450 0 0 {name=M38 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -480 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} 2980 -450 0 0 {name=l127 lab=qb}
C {lab_pin.sym} 3020 -420 0 1 {name=l128 lab=OUT}
C {lab_pin.sym} 3020 -450 0 1 {name=l129 lab=VDD}
T {output buffer keeps the load off the latch} 3040 -440 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 3000 -300 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 1 {name=l130 lab=OUT}
C {lab_pin.sym} 2980 -300 0 0 {name=l131 lab=qb}
C {lab_pin.sym} 3020 -270 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} 3020 -300 0 1 {name=l133 lab=VSS}
T {output buffer, minimum} 3040 -290 0 0 0.2 0.2 {}

C {capa.sym} 100 100 0 0 {name=C1 m=1 value=6f}
C {lab_pin.sym} 100 70 0 0 {name=l140 lab=xn}
C {lab_pin.sym} 100 130 0 0 {name=l141 lab=VSS}
C {capa.sym} 300 100 0 0 {name=C2 m=1 value=6f}
C {lab_pin.sym} 300 70 0 0 {name=l142 lab=xp}
C {lab_pin.sym} 300 130 0 0 {name=l143 lab=VSS}
C {capa.sym} 500 100 0 0 {name=C3 m=1 value=4f}
C {lab_pin.sym} 500 70 0 0 {name=l144 lab=vs}
C {lab_pin.sym} 500 130 0 0 {name=l145 lab=VSS}
C {capa.sym} 700 100 0 0 {name=C4 m=1 value=8f}
C {lab_pin.sym} 700 70 0 0 {name=l146 lab=INP}
C {lab_pin.sym} 700 130 0 0 {name=l147 lab=VSS}
C {capa.sym} 900 100 0 0 {name=C5 m=1 value=8f}
C {lab_pin.sym} 900 70 0 0 {name=l148 lab=INN}
C {lab_pin.sym} 900 130 0 0 {name=l149 lab=VSS}
C {capa.sym} 1100 100 0 0 {name=C6 m=1 value=2f}
C {lab_pin.sym} 1100 70 0 0 {name=l150 lab=pre}
C {lab_pin.sym} 1100 130 0 0 {name=l151 lab=VSS}
T {estimated wire loads, symmetric on the latch nodes and inputs} 100 170 0 0 0.25 0.25 {}
