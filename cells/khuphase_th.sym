v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 80 -100 80 {}
L 4 100 -40 120 -40 {}
L 4 100 40 120 40 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -122.5 -82.5 -117.5 -77.5 {name=INP dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=INN dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=TRACK dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=EN dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=VBN dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=OUTP dir=out}
B 5 117.5 37.5 122.5 42.5 {name=OUTN dir=out}
T {@symname} -60 -10 0 0 0.25 0.25 {}
T {@name} 0 -160 0 0 0.2 0.2 {}
T {VDD} 5 -115 0 0 0.15 0.15 {}
T {VSS} 5 100 0 0 0.15 0.15 {}
T {INP} -95 -87 0 0 0.15 0.15 {}
T {INN} -95 -47 0 0 0.15 0.15 {}
T {TRACK} -95 -7 0 0 0.15 0.15 {}
T {EN} -95 33 0 0 0.15 0.15 {}
T {VBN} -95 73 0 0 0.15 0.15 {}
T {OUTP} 60 -47 0 0 0.15 0.15 {}
T {OUTN} 60 33 0 0 0.15 0.15 {}
