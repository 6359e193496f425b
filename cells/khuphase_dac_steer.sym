v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -80 40 -80 {}
L 4 -40 80 40 80 {}
L 4 -40 -80 -40 80 {}
L 4 40 -80 40 80 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=VDD dir=inout}
L 4 -60 -60 -40 -60 {}
T {VDD} -36 -66 0 0 0.15 0.15 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=VSS dir=inout}
L 4 -60 -40 -40 -40 {}
T {VSS} -36 -46 0 0 0.15 0.15 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=HOLD dir=in}
L 4 -60 -20 -40 -20 {}
T {HOLD} -36 -26 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=HOLDB dir=in}
L 4 -60 0 -40 0 {}
T {HOLDB} -36 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=X dir=in}
L 4 -60 20 -40 20 {}
T {X} -36 14 0 0 0.15 0.15 {}
B 5 57.5 -62.5 62.5 -57.5 {name=STRN dir=out}
L 4 40 -60 60 -60 {}
T {STRN} 36 -66 0 1 0.15 0.15 {}
B 5 57.5 -42.5 62.5 -37.5 {name=STRP dir=out}
L 4 40 -40 60 -40 {}
T {STRP} 36 -46 0 1 0.15 0.15 {}
B 5 57.5 -22.5 62.5 -17.5 {name=CRSN dir=out}
L 4 40 -20 60 -20 {}
T {CRSN} 36 -26 0 1 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=CRSP dir=out}
L 4 40 0 60 0 {}
T {CRSP} 36 -6 0 1 0.15 0.15 {}
T {@symname} -40 -100 0 0 0.2 0.2 {}
T {@name} -40 85 0 0 0.2 0.2 {}
