v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -390 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 -340 0 0 {name=p5 lab=TRACK}
C {ipin.sym} -400 -310 0 0 {name=p6 lab=EN}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=VBN}
C {opin.sym} -300 -420 0 0 {name=p8 lab=OUTP}
C {opin.sym} -300 -390 0 0 {name=p9 lab=OUTN}
T {input switch, hold and follower} 40 -540 0 0 0.3 0.3 {}
T {sinks} 300 -20 0 0 0.3 0.3 {}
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
N 120 -460 120 -430 {lab=INP}
C {lab_pin.sym} 120 -460 0 1 {name=l1 lab=INP}
C {lab_pin.sym} 80 -400 0 0 {name=l2 lab=trackb}
C {lab_pin.sym} 120 -400 0 1 {name=l3 lab=VDD}
N 120 -370 120 -330 {lab=hp}
N 120 -330 120 -300 {lab=hp}
N 120 -330 200 -330 {lab=hp}
N 200 -330 240 -330 {lab=hp}
C {lab_wire.sym} 160 -330 0 0 {name=l4 lab=hp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -270 0 0 {name=CHP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 -240 0 1 {name=l5 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -330 0 0 {name=MFP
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
C {lab_pin.sym} 280 -360 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 280 -330 0 1 {name=l8 lab=VSS}
N 280 -300 280 -250 {lab=OUTP}
N 280 -250 280 -200 {lab=OUTP}
N 280 -250 420 -250 {lab=OUTP}
N 420 -250 540 -250 {lab=OUTP}
N 420 -250 420 -200 {lab=OUTP}
N 540 -250 600 -250 {lab=OUTP}
C {lab_pin.sym} 600 -250 0 1 {name=l9 lab=OUTP}
C {sky130_fd_pr/nfet_01v8.sym} 260 -170 0 0 {name=MEP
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
C {lab_pin.sym} 240 -170 0 0 {name=l11 lab=enable}
C {lab_pin.sym} 280 -170 0 1 {name=l12 lab=VSS}
N 280 -140 280 -100 {lab=sap}
C {lab_wire.sym} 280 -120 0 0 {name=l13 lab=sap}
C {sky130_fd_pr/nfet_01v8.sym} 260 -70 0 0 {name=MAP
W=4
L=2
nf=1
mult=1
ad="'4*0.29'"
pd="'2*(4+0.29)'"
as="'4*0.29'"
ps="'2*(4+0.29)'"
nrd="'0.29/4'"
nrs="'0.29/4'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 -70 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 280 -70 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 280 -40 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -170 0 0 {name=MGP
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
C {lab_pin.sym} 380 -170 0 0 {name=l17 lab=boost}
C {lab_pin.sym} 420 -170 0 1 {name=l18 lab=VSS}
N 420 -140 420 -100 {lab=sbp}
C {lab_wire.sym} 420 -120 0 0 {name=l19 lab=sbp}
C {sky130_fd_pr/nfet_01v8.sym} 400 -70 0 0 {name=MBP
W=12
L=2
nf=1
mult=1
ad="'12*0.29'"
pd="'2*(12+0.29)'"
as="'12*0.29'"
ps="'2*(12+0.29)'"
nrd="'0.29/12'"
nrs="'0.29/12'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 -70 0 0 {name=l20 lab=VBN}
C {lab_pin.sym} 420 -70 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 420 -40 0 1 {name=l22 lab=VSS}
T {lvt alone, 1.8 kohm at 0.975 v in at ss_cold} 150 -470 0 0 0.2 0.2 {}
T {0.81 pf, keeps the switch pedestal linear, kt/c 0.07 mv} 20 -210 0 0 0.2 0.2 {}
T {20 um2 for the pair offset, w/l 80 for gm near weak inversion} 310 -380 0 0 0.2 0.2 {}
T {enable on top, drops under 5 mv} 140 -130 0 0 0.2 0.2 {}
T {two units of vbn, 2 ua, so the 0.36 v fall into the dac after r0 ends about 240 ns into the track} 40 10 0 0 0.2 0.2 {}
T {boost enable, same as the main one} 440 -190 0 0 0.2 0.2 {}
T {six more units, 8 ua in all from r4 to r8, settles dac charge in 35 ns at ff, 1.62 v, cap high} 40 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -400 0 0 {name=MSN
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
N 920 -460 920 -430 {lab=INN}
C {lab_pin.sym} 920 -460 0 1 {name=l23 lab=INN}
C {lab_pin.sym} 880 -400 0 0 {name=l24 lab=trackb}
C {lab_pin.sym} 920 -400 0 1 {name=l25 lab=VDD}
N 920 -370 920 -330 {lab=hn}
N 920 -330 920 -300 {lab=hn}
N 920 -330 1000 -330 {lab=hn}
N 1000 -330 1040 -330 {lab=hn}
C {lab_wire.sym} 960 -330 0 0 {name=l26 lab=hn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -270 0 0 {name=CHN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 -240 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 -330 0 0 {name=MFN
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
C {lab_pin.sym} 1080 -360 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1080 -330 0 1 {name=l30 lab=VSS}
N 1080 -300 1080 -250 {lab=OUTN}
N 1080 -250 1080 -200 {lab=OUTN}
N 1080 -250 1220 -250 {lab=OUTN}
N 1220 -250 1340 -250 {lab=OUTN}
N 1220 -250 1220 -200 {lab=OUTN}
N 1340 -250 1400 -250 {lab=OUTN}
C {lab_pin.sym} 1400 -250 0 1 {name=l31 lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -170 0 0 {name=MEN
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
C {lab_pin.sym} 1040 -170 0 0 {name=l33 lab=enable}
C {lab_pin.sym} 1080 -170 0 1 {name=l34 lab=VSS}
N 1080 -140 1080 -100 {lab=san}
C {lab_wire.sym} 1080 -120 0 0 {name=l35 lab=san}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -70 0 0 {name=MAN
W=4
L=2
nf=1
mult=1
ad="'4*0.29'"
pd="'2*(4+0.29)'"
as="'4*0.29'"
ps="'2*(4+0.29)'"
nrd="'0.29/4'"
nrs="'0.29/4'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 -70 0 0 {name=l36 lab=VBN}
C {lab_pin.sym} 1080 -70 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1080 -40 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -170 0 0 {name=MGN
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
C {lab_pin.sym} 1180 -170 0 0 {name=l39 lab=boost}
C {lab_pin.sym} 1220 -170 0 1 {name=l40 lab=VSS}
N 1220 -140 1220 -100 {lab=sbn}
C {lab_wire.sym} 1220 -120 0 0 {name=l41 lab=sbn}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -70 0 0 {name=MBN
W=12
L=2
nf=1
mult=1
ad="'12*0.29'"
pd="'2*(12+0.29)'"
as="'12*0.29'"
ps="'2*(12+0.29)'"
nrd="'0.29/12'"
nrs="'0.29/12'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1180 -70 0 0 {name=l42 lab=VBN}
C {lab_pin.sym} 1220 -70 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1220 -40 0 1 {name=l44 lab=VSS}
T {matches msp} 950 -470 0 0 0.2 0.2 {}
T {matches chp} 820 -210 0 0 0.2 0.2 {}
T {matches mfp} 1110 -380 0 0 0.2 0.2 {}
T {matches mep} 940 -130 0 0 0.2 0.2 {}
T {matches map} 840 10 0 0 0.2 0.2 {}
T {matches mgp} 1240 -190 0 0 0.2 0.2 {}
T {matches mbp} 840 35 0 0 0.2 0.2 {}
T {control inputs} 40 320 0 0 0.3 0.3 {}
T {boost gate} 640 320 0 0 0.3 0.3 {}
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
C {lab_pin.sym} 120 370 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 80 400 0 0 {name=l46 lab=TRACK}
C {lab_pin.sym} 120 430 0 1 {name=l47 lab=trackb}
C {lab_pin.sym} 120 400 0 1 {name=l48 lab=VDD}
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
C {lab_pin.sym} 120 520 0 1 {name=l49 lab=trackb}
C {lab_pin.sym} 80 550 0 0 {name=l50 lab=TRACK}
C {lab_pin.sym} 120 580 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 120 550 0 1 {name=l52 lab=VSS}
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
C {lab_pin.sym} 320 370 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 280 400 0 0 {name=l54 lab=EN}
C {lab_pin.sym} 320 430 0 1 {name=l55 lab=enb}
C {lab_pin.sym} 320 400 0 1 {name=l56 lab=VDD}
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
C {lab_pin.sym} 320 520 0 1 {name=l57 lab=enb}
C {lab_pin.sym} 280 550 0 0 {name=l58 lab=EN}
C {lab_pin.sym} 320 580 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 320 550 0 1 {name=l60 lab=VSS}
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
C {lab_pin.sym} 520 370 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 480 400 0 0 {name=l62 lab=enb}
C {lab_pin.sym} 520 430 0 1 {name=l63 lab=enable}
C {lab_pin.sym} 520 400 0 1 {name=l64 lab=VDD}
T {restores the enable for the sink switches, a node apart from the EN pin} 550 350 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 520 520 0 1 {name=l65 lab=enable}
C {lab_pin.sym} 480 550 0 0 {name=l66 lab=enb}
C {lab_pin.sym} 520 580 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 520 550 0 1 {name=l68 lab=VSS}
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
C {lab_pin.sym} 720 370 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 680 400 0 0 {name=l70 lab=enable}
C {lab_pin.sym} 720 430 0 1 {name=l71 lab=boostb}
C {lab_pin.sym} 720 400 0 1 {name=l72 lab=VDD}
T {nand of enable and trackb} 750 350 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 920 370 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 880 400 0 0 {name=l74 lab=trackb}
C {lab_pin.sym} 920 430 0 1 {name=l75 lab=boostb}
C {lab_pin.sym} 920 400 0 1 {name=l76 lab=VDD}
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
C {lab_pin.sym} 720 520 0 1 {name=l77 lab=boostb}
C {lab_pin.sym} 680 550 0 0 {name=l78 lab=enable}
C {lab_pin.sym} 720 580 0 1 {name=l79 lab=stack}
C {lab_pin.sym} 720 550 0 1 {name=l80 lab=VSS}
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
C {lab_pin.sym} 720 670 0 1 {name=l81 lab=stack}
C {lab_pin.sym} 680 700 0 0 {name=l82 lab=trackb}
C {lab_pin.sym} 720 730 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 720 700 0 1 {name=l84 lab=VSS}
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
C {lab_pin.sym} 1120 370 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1080 400 0 0 {name=l86 lab=boostb}
C {lab_pin.sym} 1120 430 0 1 {name=l87 lab=boost}
C {lab_pin.sym} 1120 400 0 1 {name=l88 lab=VDD}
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
C {lab_pin.sym} 1120 520 0 1 {name=l89 lab=boost}
C {lab_pin.sym} 1080 550 0 0 {name=l90 lab=boostb}
C {lab_pin.sym} 1120 580 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1120 550 0 1 {name=l92 lab=VSS}
T {minimum} 1150 560 0 0 0.2 0.2 {}

