v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=VDD dir=inout}
L 4 -60 -30 -40 -30 {}
T {VDD} -36 -36 0 0 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=VSS dir=inout}
L 4 -60 30 -40 30 {}
T {VSS} -36 24 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in}
L 4 -60 0 -40 0 {}
T {A} -36 -6 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
L 4 40 0 60 0 {}
T {Y} 36 -6 0 1 0.15 0.15 {}
T {@symname} -40 -60 0 0 0.2 0.2 {}
T {@name} -40 45 0 0 0.2 0.2 {}
