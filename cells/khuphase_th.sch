v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {input switch} 40 -520 0 0 0.3 0.3 {}
T {hold and follower} 260 -520 0 0 0.3 0.3 {}
T {gated sink} 460 -180 0 0 0.3 0.3 {}
T {control inputs} 40 320 0 0 0.3 0.3 {}
T {boost gate} 640 320 0 0 0.3 0.3 {}
T {estimated wire loads} 1260 330 0 0 0.3 0.3 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -390 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 -340 0 0 {name=p5 lab=TRACK}
C {ipin.sym} -400 -310 0 0 {name=p6 lab=EN}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=VBN}
C {opin.sym} -300 -420 0 0 {name=p8 lab=OUTP}
C {opin.sym} -300 -390 0 0 {name=p9 lab=OUTN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -400 0 0 {name=MSP
W=10
L=0.35
nf=1
mult=1
ad="'10*0.29'"
pd="'2*(10+0.29)'"
as="'10*0.29'"
ps="'2*(10+0.29)'"
nrd="'0.29/10'"
nrs="'0.29/10'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 120 -430 0 1 {name=l1 lab=INP}
C {lab_pin.sym} 80 -400 0 0 {name=l2 lab=trackb}
C {lab_pin.sym} 120 -370 0 1 {name=l3 lab=hp}
C {lab_pin.sym} 120 -400 0 1 {name=l4 lab=VDD}
T {lvt alone, 1.8 kohm at 0.975 v in at ss_cold} 150 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -300 0 0 {name=CHP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 1 {name=l5 lab=hp}
C {lab_pin.sym} 300 -270 0 1 {name=l6 lab=VSS}
T {0.81 pf, keeps the switch pedestal linear, kt/c 0.07 mv} 230 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -300 0 0 {name=MFP
W=40
L=0.5
nf=1
mult=1
ad="'40*0.29'"
pd="'2*(40+0.29)'"
as="'40*0.29'"
ps="'2*(40+0.29)'"
nrd="'0.29/40'"
nrs="'0.29/40'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 520 -330 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 480 -300 0 0 {name=l8 lab=hp}
C {lab_pin.sym} 520 -270 0 1 {name=l9 lab=OUTP}
C {lab_pin.sym} 520 -300 0 1 {name=l10 lab=VSS}
T {20 um2 for the pair offset, w/l 80 for gm near weak inversion} 560 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=MEP
W=1
L=0.15
nf=1
mult=1
ad="'1*0.29'"
pd="'2*(1+0.29)'"
as="'1*0.29'"
ps="'2*(1+0.29)'"
nrd="'0.29/1'"
nrs="'0.29/1'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -130 0 1 {name=l11 lab=OUTP}
C {lab_pin.sym} 480 -100 0 0 {name=l12 lab=en}
C {lab_pin.sym} 520 -70 0 1 {name=l13 lab=sap}
C {lab_pin.sym} 520 -100 0 1 {name=l14 lab=VSS}
T {enable on top, drops under 5 mv} 560 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 50 0 0 {name=MAP
W=2
L=2
nf=1
mult=1
ad="'2*0.29'"
pd="'2*(2+0.29)'"
as="'2*0.29'"
ps="'2*(2+0.29)'"
nrd="'0.29/2'"
nrs="'0.29/2'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 20 0 1 {name=l15 lab=sap}
C {lab_pin.sym} 480 50 0 0 {name=l16 lab=VBN}
C {lab_pin.sym} 520 80 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 520 50 0 1 {name=l18 lab=VSS}
T {one unit of vbn, 1 ua is enough to track} 560 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MGP
W=1
L=0.15
nf=1
mult=1
ad="'1*0.29'"
pd="'2*(1+0.29)'"
as="'1*0.29'"
ps="'2*(1+0.29)'"
nrd="'0.29/1'"
nrs="'0.29/1'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -130 0 1 {name=l19 lab=OUTP}
C {lab_pin.sym} 780 -100 0 0 {name=l20 lab=boost}
C {lab_pin.sym} 820 -70 0 1 {name=l21 lab=sbp}
C {lab_pin.sym} 820 -100 0 1 {name=l22 lab=VSS}
T {boost enable, same as the main one} 860 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 50 0 0 {name=MBP
W=10
L=2
nf=1
mult=1
ad="'10*0.29'"
pd="'2*(10+0.29)'"
as="'10*0.29'"
ps="'2*(10+0.29)'"
nrd="'0.29/10'"
nrs="'0.29/10'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 20 0 1 {name=l23 lab=sbp}
C {lab_pin.sym} 780 50 0 0 {name=l24 lab=VBN}
C {lab_pin.sym} 820 80 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 820 50 0 1 {name=l26 lab=VSS}
T {5 more units, 6 ua from r4 to r8 settles dac charge in 35 ns} 860 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -400 0 0 {name=MSN
W=10
L=0.35
nf=1
mult=1
ad="'10*0.29'"
pd="'2*(10+0.29)'"
as="'10*0.29'"
ps="'2*(10+0.29)'"
nrd="'0.29/10'"
nrs="'0.29/10'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1120 -430 0 1 {name=l27 lab=INN}
C {lab_pin.sym} 1080 -400 0 0 {name=l28 lab=trackb}
C {lab_pin.sym} 1120 -370 0 1 {name=l29 lab=hn}
C {lab_pin.sym} 1120 -400 0 1 {name=l30 lab=VDD}
T {matches msp} 1150 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -300 0 0 {name=CHN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 1 {name=l31 lab=hn}
C {lab_pin.sym} 1300 -270 0 1 {name=l32 lab=VSS}
T {matches chp} 1230 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -300 0 0 {name=MFN
W=40
L=0.5
nf=1
mult=1
ad="'40*0.29'"
pd="'2*(40+0.29)'"
as="'40*0.29'"
ps="'2*(40+0.29)'"
nrd="'0.29/40'"
nrs="'0.29/40'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1520 -330 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1480 -300 0 0 {name=l34 lab=hn}
C {lab_pin.sym} 1520 -270 0 1 {name=l35 lab=OUTN}
C {lab_pin.sym} 1520 -300 0 1 {name=l36 lab=VSS}
T {matches mfp} 1560 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=MEN
W=1
L=0.15
nf=1
mult=1
ad="'1*0.29'"
pd="'2*(1+0.29)'"
as="'1*0.29'"
ps="'2*(1+0.29)'"
nrd="'0.29/1'"
nrs="'0.29/1'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 -130 0 1 {name=l37 lab=OUTN}
C {lab_pin.sym} 1480 -100 0 0 {name=l38 lab=en}
C {lab_pin.sym} 1520 -70 0 1 {name=l39 lab=san}
C {lab_pin.sym} 1520 -100 0 1 {name=l40 lab=VSS}
T {matches mep} 1560 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 50 0 0 {name=MAN
W=2
L=2
nf=1
mult=1
ad="'2*0.29'"
pd="'2*(2+0.29)'"
as="'2*0.29'"
ps="'2*(2+0.29)'"
nrd="'0.29/2'"
nrs="'0.29/2'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 20 0 1 {name=l41 lab=san}
C {lab_pin.sym} 1480 50 0 0 {name=l42 lab=VBN}
C {lab_pin.sym} 1520 80 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1520 50 0 1 {name=l44 lab=VSS}
T {matches map} 1560 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=MGN
W=1
L=0.15
nf=1
mult=1
ad="'1*0.29'"
pd="'2*(1+0.29)'"
as="'1*0.29'"
ps="'2*(1+0.29)'"
nrd="'0.29/1'"
nrs="'0.29/1'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -130 0 1 {name=l45 lab=OUTN}
C {lab_pin.sym} 1780 -100 0 0 {name=l46 lab=boost}
C {lab_pin.sym} 1820 -70 0 1 {name=l47 lab=sbn}
C {lab_pin.sym} 1820 -100 0 1 {name=l48 lab=VSS}
T {matches mgp} 1860 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 50 0 0 {name=MBN
W=10
L=2
nf=1
mult=1
ad="'10*0.29'"
pd="'2*(10+0.29)'"
as="'10*0.29'"
ps="'2*(10+0.29)'"
nrd="'0.29/10'"
nrs="'0.29/10'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 20 0 1 {name=l49 lab=sbn}
C {lab_pin.sym} 1780 50 0 0 {name=l50 lab=VBN}
C {lab_pin.sym} 1820 80 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1820 50 0 1 {name=l52 lab=VSS}
T {matches mbp} 1860 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=MT1
W=1
L=0.15
nf=1
mult=1
ad="'1*0.29'"
pd="'2*(1+0.29)'"
as="'1*0.29'"
ps="'2*(1+0.29)'"
nrd="'0.29/1'"
nrs="'0.29/1'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 370 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 80 400 0 0 {name=l54 lab=TRACK}
C {lab_pin.sym} 120 430 0 1 {name=l55 lab=trackb}
C {lab_pin.sym} 120 400 0 1 {name=l56 lab=VDD}
T {drives both switch gates, 70 ff, in about 1 ns} 150 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 550 0 0 {name=MT2
W=0.42
L=0.15
nf=1
mult=1
ad="'0.42*0.29'"
pd="'2*(0.42+0.29)'"
as="'0.42*0.29'"
ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'"
nrs="'0.29/0.42'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 520 0 1 {name=l57 lab=trackb}
C {lab_pin.sym} 80 550 0 0 {name=l58 lab=TRACK}
C {lab_pin.sym} 120 580 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 120 550 0 1 {name=l60 lab=VSS}
T {minimum} 150 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MT3
W=0.84
L=0.15
nf=1
mult=1
ad="'0.84*0.29'"
pd="'2*(0.84+0.29)'"
as="'0.84*0.29'"
ps="'2*(0.84+0.29)'"
nrd="'0.29/0.84'"
nrs="'0.29/0.84'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 370 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 280 400 0 0 {name=l62 lab=EN}
C {lab_pin.sym} 320 430 0 1 {name=l63 lab=enb}
C {lab_pin.sym} 320 400 0 1 {name=l64 lab=VDD}
T {small gate for the logic} 350 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 550 0 0 {name=MT4
W=0.42
L=0.15
nf=1
mult=1
ad="'0.42*0.29'"
pd="'2*(0.42+0.29)'"
as="'0.42*0.29'"
ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'"
nrs="'0.29/0.42'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 520 0 1 {name=l65 lab=enb}
C {lab_pin.sym} 280 550 0 0 {name=l66 lab=EN}
C {lab_pin.sym} 320 580 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 320 550 0 1 {name=l68 lab=VSS}
T {minimum} 350 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=MT5
W=0.84
L=0.15
nf=1
mult=1
ad="'0.84*0.29'"
pd="'2*(0.84+0.29)'"
as="'0.84*0.29'"
ps="'2*(0.84+0.29)'"
nrd="'0.29/0.84'"
nrs="'0.29/0.84'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 370 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 480 400 0 0 {name=l70 lab=enb}
C {lab_pin.sym} 520 430 0 1 {name=l71 lab=en}
C {lab_pin.sym} 520 400 0 1 {name=l72 lab=VDD}
T {restores en for the enable switches} 550 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 550 0 0 {name=MT6
W=0.42
L=0.15
nf=1
mult=1
ad="'0.42*0.29'"
pd="'2*(0.42+0.29)'"
as="'0.42*0.29'"
ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'"
nrs="'0.29/0.42'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 520 0 1 {name=l73 lab=en}
C {lab_pin.sym} 480 550 0 0 {name=l74 lab=enb}
C {lab_pin.sym} 520 580 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 520 550 0 1 {name=l76 lab=VSS}
T {minimum} 550 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 400 0 0 {name=MT7
W=0.84
L=0.15
nf=1
mult=1
ad="'0.84*0.29'"
pd="'2*(0.84+0.29)'"
as="'0.84*0.29'"
ps="'2*(0.84+0.29)'"
nrd="'0.29/0.84'"
nrs="'0.29/0.84'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 370 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 680 400 0 0 {name=l78 lab=en}
C {lab_pin.sym} 720 430 0 1 {name=l79 lab=boostb}
C {lab_pin.sym} 720 400 0 1 {name=l80 lab=VDD}
T {nand of en and trackb} 750 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MT8
W=0.84
L=0.15
nf=1
mult=1
ad="'0.84*0.29'"
pd="'2*(0.84+0.29)'"
as="'0.84*0.29'"
ps="'2*(0.84+0.29)'"
nrd="'0.29/0.84'"
nrs="'0.29/0.84'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 370 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 880 400 0 0 {name=l82 lab=trackb}
C {lab_pin.sym} 920 430 0 1 {name=l83 lab=boostb}
C {lab_pin.sym} 920 400 0 1 {name=l84 lab=VDD}
T {minimum} 950 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 550 0 0 {name=MT9
W=0.84
L=0.15
nf=1
mult=1
ad="'0.84*0.29'"
pd="'2*(0.84+0.29)'"
as="'0.84*0.29'"
ps="'2*(0.84+0.29)'"
nrd="'0.29/0.84'"
nrs="'0.29/0.84'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 520 0 1 {name=l85 lab=boostb}
C {lab_pin.sym} 680 550 0 0 {name=l86 lab=en}
C {lab_pin.sym} 720 580 0 1 {name=l87 lab=stack}
C {lab_pin.sym} 720 550 0 1 {name=l88 lab=VSS}
T {doubled for the series pair} 750 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 700 0 0 {name=MT10
W=0.84
L=0.15
nf=1
mult=1
ad="'0.84*0.29'"
pd="'2*(0.84+0.29)'"
as="'0.84*0.29'"
ps="'2*(0.84+0.29)'"
nrd="'0.29/0.84'"
nrs="'0.29/0.84'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 670 0 1 {name=l89 lab=stack}
C {lab_pin.sym} 680 700 0 0 {name=l90 lab=trackb}
C {lab_pin.sym} 720 730 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 720 700 0 1 {name=l92 lab=VSS}
T {doubled for the series pair} 750 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 400 0 0 {name=MT11
W=0.84
L=0.15
nf=1
mult=1
ad="'0.84*0.29'"
pd="'2*(0.84+0.29)'"
as="'0.84*0.29'"
ps="'2*(0.84+0.29)'"
nrd="'0.29/0.84'"
nrs="'0.29/0.84'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 370 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1080 400 0 0 {name=l94 lab=boostb}
C {lab_pin.sym} 1120 430 0 1 {name=l95 lab=boost}
C {lab_pin.sym} 1120 400 0 1 {name=l96 lab=VDD}
T {drives two boost switches} 1150 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 550 0 0 {name=MT12
W=0.42
L=0.15
nf=1
mult=1
ad="'0.42*0.29'"
pd="'2*(0.42+0.29)'"
as="'0.42*0.29'"
ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'"
nrs="'0.29/0.42'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 520 0 1 {name=l97 lab=boost}
C {lab_pin.sym} 1080 550 0 0 {name=l98 lab=boostb}
C {lab_pin.sym} 1120 580 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1120 550 0 1 {name=l100 lab=VSS}
T {minimum} 1150 560 0 0 0.2 0.2 {}
C {capa.sym} 1300 450 0 0 {name=CW1 value=5f m=1}
C {lab_pin.sym} 1300 420 0 1 {name=l101 lab=hp}
C {lab_pin.sym} 1300 480 0 1 {name=l102 lab=VSS}
C {capa.sym} 1400 450 0 0 {name=CW2 value=5f m=1}
C {lab_pin.sym} 1400 420 0 1 {name=l103 lab=hn}
C {lab_pin.sym} 1400 480 0 1 {name=l104 lab=VSS}
C {capa.sym} 1500 450 0 0 {name=CW3 value=10f m=1}
C {lab_pin.sym} 1500 420 0 1 {name=l105 lab=OUTP}
C {lab_pin.sym} 1500 480 0 1 {name=l106 lab=VSS}
C {capa.sym} 1600 450 0 0 {name=CW4 value=10f m=1}
C {lab_pin.sym} 1600 420 0 1 {name=l107 lab=OUTN}
C {lab_pin.sym} 1600 480 0 1 {name=l108 lab=VSS}
C {capa.sym} 1700 450 0 0 {name=CW5 value=8f m=1}
C {lab_pin.sym} 1700 420 0 1 {name=l109 lab=trackb}
C {lab_pin.sym} 1700 480 0 1 {name=l110 lab=VSS}
C {capa.sym} 1800 450 0 0 {name=CW6 value=5f m=1}
C {lab_pin.sym} 1800 420 0 1 {name=l111 lab=en}
C {lab_pin.sym} 1800 480 0 1 {name=l112 lab=VSS}
C {capa.sym} 1900 450 0 0 {name=CW7 value=5f m=1}
C {lab_pin.sym} 1900 420 0 1 {name=l113 lab=boost}
C {lab_pin.sym} 1900 480 0 1 {name=l114 lab=VSS}
T {estimated wire loads: hold nodes 5 ff, outputs 10 ff, switch gate line 8 ff, enable lines 5 ff} 1260 520 0 0 0.2 0.2 {}
