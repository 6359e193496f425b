v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 -120 100 120 100 {}
L 4 -120 -100 -120 100 {}
L 4 120 -100 120 100 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 -140 80 -120 80 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 120 0 140 0 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=INP dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=INN dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=STROBE dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=EN dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=VBP dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=OUT dir=out}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 125 -120 0 0 0.2 0.2 {}
T {VDD} 5 -95 0 0 0.2 0.2 {}
T {VSS} 5 75 0 0 0.2 0.2 {}
T {INP} -115 -50 0 0 0.2 0.2 {}
T {INN} -115 -30 0 0 0.2 0.2 {}
T {STROBE} -115 10 0 0 0.2 0.2 {}
T {EN} -115 30 0 0 0.2 0.2 {}
T {VBP} -115 70 0 0 0.2 0.2 {}
T {OUT} 85 -10 0 0 0.2 0.2 {}
