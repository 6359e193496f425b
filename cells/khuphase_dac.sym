v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -180 80 -180 {}
L 4 -80 160 80 160 {}
L 4 -80 -180 -80 160 {}
L 4 80 -180 80 160 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=VDD dir=inout}
L 4 -100 -160 -80 -160 {}
T {VDD} -76 -166 0 0 0.15 0.15 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=VSS dir=inout}
L 4 -100 -140 -80 -140 {}
T {VSS} -76 -146 0 0 0.15 0.15 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=SP dir=inout}
L 4 -100 -120 -80 -120 {}
T {SP} -76 -126 0 0 0.15 0.15 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=SN dir=inout}
L 4 -100 -100 -80 -100 {}
T {SN} -76 -106 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=RP dir=inout}
L 4 -100 -80 -80 -80 {}
T {RP} -76 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=RN dir=inout}
L 4 -100 -60 -80 -60 {}
T {RN} -76 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VCM dir=inout}
L 4 -100 -40 -80 -40 {}
T {VCM} -76 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=RST dir=in}
L 4 -100 -20 -80 -20 {}
T {RST} -76 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=SMP dir=in}
L 4 -100 0 -80 0 {}
T {SMP} -76 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=X4 dir=in}
L 4 -100 20 -80 20 {}
T {X4} -76 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=X3 dir=in}
L 4 -100 40 -80 40 {}
T {X3} -76 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=X2 dir=in}
L 4 -100 60 -80 60 {}
T {X2} -76 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=X1 dir=in}
L 4 -100 80 -80 80 {}
T {X1} -76 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=X0 dir=in}
L 4 -100 100 -80 100 {}
T {X0} -76 94 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=TOPP dir=inout}
L 4 80 0 100 0 {}
T {TOPP} 76 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=TOPN dir=inout}
L 4 80 20 100 20 {}
T {TOPN} 76 14 0 1 0.15 0.15 {}
T {@symname} -80 -200 0 0 0.2 0.2 {}
T {@name} -80 165 0 0 0.2 0.2 {}
