v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 -40 60 40 60 {}
L 4 -40 -60 -40 60 {}
L 4 40 -60 40 60 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=VDD dir=inout}
L 4 -60 -40 -40 -40 {}
T {VDD} -36 -46 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=VSS dir=inout}
L 4 -60 40 -40 40 {}
T {VSS} -36 34 0 0 0.15 0.15 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A dir=in}
L 4 -60 -20 -40 -20 {}
T {A} -36 -26 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=B dir=in}
L 4 -60 0 -40 0 {}
T {B} -36 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=C dir=in}
L 4 -60 20 -40 20 {}
T {C} -36 14 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
L 4 40 0 60 0 {}
T {Y} 36 -6 0 1 0.15 0.15 {}
T {@symname} -40 -80 0 0 0.2 0.2 {}
T {@name} -40 65 0 0 0.2 0.2 {}
