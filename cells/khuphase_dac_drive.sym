v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -260 80 -260 {}
L 4 -80 260 80 260 {}
L 4 -80 -260 -80 260 {}
L 4 80 -260 80 260 {}
B 5 -102.5 -242.5 -97.5 -237.5 {name=VDD dir=inout}
L 4 -100 -240 -80 -240 {}
T {VDD} -76 -246 0 0 0.15 0.15 {}
B 5 -102.5 -222.5 -97.5 -217.5 {name=VSS dir=inout}
L 4 -100 -220 -80 -220 {}
T {VSS} -76 -226 0 0 0.15 0.15 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=RST dir=in}
L 4 -100 -200 -80 -200 {}
T {RST} -76 -206 0 0 0.15 0.15 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=SMP dir=in}
L 4 -100 -180 -80 -180 {}
T {SMP} -76 -186 0 0 0.15 0.15 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=X4 dir=in}
L 4 -100 -160 -80 -160 {}
T {X4} -76 -166 0 0 0.15 0.15 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=X3 dir=in}
L 4 -100 -140 -80 -140 {}
T {X3} -76 -146 0 0 0.15 0.15 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=X2 dir=in}
L 4 -100 -120 -80 -120 {}
T {X2} -76 -126 0 0 0.15 0.15 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=X1 dir=in}
L 4 -100 -100 -80 -100 {}
T {X1} -76 -106 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=X0 dir=in}
L 4 -100 -80 -80 -80 {}
T {X0} -76 -86 0 0 0.15 0.15 {}
B 5 97.5 -242.5 102.5 -237.5 {name=RSTG dir=out}
L 4 80 -240 100 -240 {}
T {RSTG} 76 -246 0 1 0.15 0.15 {}
B 5 97.5 -222.5 102.5 -217.5 {name=SMPN dir=out}
L 4 80 -220 100 -220 {}
T {SMPN} 76 -226 0 1 0.15 0.15 {}
B 5 97.5 -202.5 102.5 -197.5 {name=SMPP dir=out}
L 4 80 -200 100 -200 {}
T {SMPP} 76 -206 0 1 0.15 0.15 {}
B 5 97.5 -182.5 102.5 -177.5 {name=STRN_A dir=out}
L 4 80 -180 100 -180 {}
T {STRN_A} 76 -186 0 1 0.15 0.15 {}
B 5 97.5 -162.5 102.5 -157.5 {name=STRP_A dir=out}
L 4 80 -160 100 -160 {}
T {STRP_A} 76 -166 0 1 0.15 0.15 {}
B 5 97.5 -142.5 102.5 -137.5 {name=CRSN_A dir=out}
L 4 80 -140 100 -140 {}
T {CRSN_A} 76 -146 0 1 0.15 0.15 {}
B 5 97.5 -122.5 102.5 -117.5 {name=CRSP_A dir=out}
L 4 80 -120 100 -120 {}
T {CRSP_A} 76 -126 0 1 0.15 0.15 {}
B 5 97.5 -102.5 102.5 -97.5 {name=STRN_B dir=out}
L 4 80 -100 100 -100 {}
T {STRN_B} 76 -106 0 1 0.15 0.15 {}
B 5 97.5 -82.5 102.5 -77.5 {name=STRP_B dir=out}
L 4 80 -80 100 -80 {}
T {STRP_B} 76 -86 0 1 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=CRSN_B dir=out}
L 4 80 -60 100 -60 {}
T {CRSN_B} 76 -66 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=CRSP_B dir=out}
L 4 80 -40 100 -40 {}
T {CRSP_B} 76 -46 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=STRN_C dir=out}
L 4 80 -20 100 -20 {}
T {STRN_C} 76 -26 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=STRP_C dir=out}
L 4 80 0 100 0 {}
T {STRP_C} 76 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=CRSN_C dir=out}
L 4 80 20 100 20 {}
T {CRSN_C} 76 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=CRSP_C dir=out}
L 4 80 40 100 40 {}
T {CRSP_C} 76 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=STRN_D dir=out}
L 4 80 60 100 60 {}
T {STRN_D} 76 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=STRP_D dir=out}
L 4 80 80 100 80 {}
T {STRP_D} 76 74 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=CRSN_D dir=out}
L 4 80 100 100 100 {}
T {CRSN_D} 76 94 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=CRSP_D dir=out}
L 4 80 120 100 120 {}
T {CRSP_D} 76 114 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=STRN_E dir=out}
L 4 80 140 100 140 {}
T {STRN_E} 76 134 0 1 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=STRP_E dir=out}
L 4 80 160 100 160 {}
T {STRP_E} 76 154 0 1 0.15 0.15 {}
B 5 97.5 177.5 102.5 182.5 {name=CRSN_E dir=out}
L 4 80 180 100 180 {}
T {CRSN_E} 76 174 0 1 0.15 0.15 {}
B 5 97.5 197.5 102.5 202.5 {name=CRSP_E dir=out}
L 4 80 200 100 200 {}
T {CRSP_E} 76 194 0 1 0.15 0.15 {}
T {@symname} -80 -280 0 0 0.2 0.2 {}
T {@name} -80 265 0 0 0.2 0.2 {}
