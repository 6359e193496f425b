v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -320 80 -320 {}
L 4 -80 320 80 320 {}
L 4 -80 -320 -80 320 {}
L 4 80 -320 80 320 {}
B 5 -102.5 -302.5 -97.5 -297.5 {name=VDD dir=inout}
L 4 -100 -300 -80 -300 {}
T {VDD} -76 -306 0 0 0.15 0.15 {}
B 5 -102.5 -282.5 -97.5 -277.5 {name=VSS dir=inout}
L 4 -100 -280 -80 -280 {}
T {VSS} -76 -286 0 0 0.15 0.15 {}
B 5 -102.5 -262.5 -97.5 -257.5 {name=RST dir=in}
L 4 -100 -260 -80 -260 {}
T {RST} -76 -266 0 0 0.15 0.15 {}
B 5 -102.5 -242.5 -97.5 -237.5 {name=SMP dir=in}
L 4 -100 -240 -80 -240 {}
T {SMP} -76 -246 0 0 0.15 0.15 {}
B 5 -102.5 -222.5 -97.5 -217.5 {name=X4 dir=in}
L 4 -100 -220 -80 -220 {}
T {X4} -76 -226 0 0 0.15 0.15 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=X3 dir=in}
L 4 -100 -200 -80 -200 {}
T {X3} -76 -206 0 0 0.15 0.15 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=X2 dir=in}
L 4 -100 -180 -80 -180 {}
T {X2} -76 -186 0 0 0.15 0.15 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=X1 dir=in}
L 4 -100 -160 -80 -160 {}
T {X1} -76 -166 0 0 0.15 0.15 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=X0 dir=in}
L 4 -100 -140 -80 -140 {}
T {X0} -76 -146 0 0 0.15 0.15 {}
B 5 97.5 -302.5 102.5 -297.5 {name=RSTG dir=out}
L 4 80 -300 100 -300 {}
T {RSTG} 76 -306 0 1 0.15 0.15 {}
B 5 97.5 -282.5 102.5 -277.5 {name=SMPN_A dir=out}
L 4 80 -280 100 -280 {}
T {SMPN_A} 76 -286 0 1 0.15 0.15 {}
B 5 97.5 -262.5 102.5 -257.5 {name=SMPP_A dir=out}
L 4 80 -260 100 -260 {}
T {SMPP_A} 76 -266 0 1 0.15 0.15 {}
B 5 97.5 -242.5 102.5 -237.5 {name=STRN_A dir=out}
L 4 80 -240 100 -240 {}
T {STRN_A} 76 -246 0 1 0.15 0.15 {}
B 5 97.5 -222.5 102.5 -217.5 {name=STRP_A dir=out}
L 4 80 -220 100 -220 {}
T {STRP_A} 76 -226 0 1 0.15 0.15 {}
B 5 97.5 -202.5 102.5 -197.5 {name=CRSN_A dir=out}
L 4 80 -200 100 -200 {}
T {CRSN_A} 76 -206 0 1 0.15 0.15 {}
B 5 97.5 -182.5 102.5 -177.5 {name=CRSP_A dir=out}
L 4 80 -180 100 -180 {}
T {CRSP_A} 76 -186 0 1 0.15 0.15 {}
B 5 97.5 -162.5 102.5 -157.5 {name=SMPN_B dir=out}
L 4 80 -160 100 -160 {}
T {SMPN_B} 76 -166 0 1 0.15 0.15 {}
B 5 97.5 -142.5 102.5 -137.5 {name=SMPP_B dir=out}
L 4 80 -140 100 -140 {}
T {SMPP_B} 76 -146 0 1 0.15 0.15 {}
B 5 97.5 -122.5 102.5 -117.5 {name=STRN_B dir=out}
L 4 80 -120 100 -120 {}
T {STRN_B} 76 -126 0 1 0.15 0.15 {}
B 5 97.5 -102.5 102.5 -97.5 {name=STRP_B dir=out}
L 4 80 -100 100 -100 {}
T {STRP_B} 76 -106 0 1 0.15 0.15 {}
B 5 97.5 -82.5 102.5 -77.5 {name=CRSN_B dir=out}
L 4 80 -80 100 -80 {}
T {CRSN_B} 76 -86 0 1 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=CRSP_B dir=out}
L 4 80 -60 100 -60 {}
T {CRSP_B} 76 -66 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=SMPN_C dir=out}
L 4 80 -40 100 -40 {}
T {SMPN_C} 76 -46 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=SMPP_C dir=out}
L 4 80 -20 100 -20 {}
T {SMPP_C} 76 -26 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=STRN_C dir=out}
L 4 80 0 100 0 {}
T {STRN_C} 76 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=STRP_C dir=out}
L 4 80 20 100 20 {}
T {STRP_C} 76 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=CRSN_C dir=out}
L 4 80 40 100 40 {}
T {CRSN_C} 76 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=CRSP_C dir=out}
L 4 80 60 100 60 {}
T {CRSP_C} 76 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=SMPN_D dir=out}
L 4 80 80 100 80 {}
T {SMPN_D} 76 74 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=SMPP_D dir=out}
L 4 80 100 100 100 {}
T {SMPP_D} 76 94 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=STRN_D dir=out}
L 4 80 120 100 120 {}
T {STRN_D} 76 114 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=STRP_D dir=out}
L 4 80 140 100 140 {}
T {STRP_D} 76 134 0 1 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=CRSN_D dir=out}
L 4 80 160 100 160 {}
T {CRSN_D} 76 154 0 1 0.15 0.15 {}
B 5 97.5 177.5 102.5 182.5 {name=CRSP_D dir=out}
L 4 80 180 100 180 {}
T {CRSP_D} 76 174 0 1 0.15 0.15 {}
B 5 97.5 197.5 102.5 202.5 {name=SMPN_E dir=out}
L 4 80 200 100 200 {}
T {SMPN_E} 76 194 0 1 0.15 0.15 {}
B 5 97.5 217.5 102.5 222.5 {name=SMPP_E dir=out}
L 4 80 220 100 220 {}
T {SMPP_E} 76 214 0 1 0.15 0.15 {}
B 5 97.5 237.5 102.5 242.5 {name=STRN_E dir=out}
L 4 80 240 100 240 {}
T {STRN_E} 76 234 0 1 0.15 0.15 {}
B 5 97.5 257.5 102.5 262.5 {name=STRP_E dir=out}
L 4 80 260 100 260 {}
T {STRP_E} 76 254 0 1 0.15 0.15 {}
B 5 97.5 277.5 102.5 282.5 {name=CRSN_E dir=out}
L 4 80 280 100 280 {}
T {CRSN_E} 76 274 0 1 0.15 0.15 {}
B 5 97.5 297.5 102.5 302.5 {name=CRSP_E dir=out}
L 4 80 300 100 300 {}
T {CRSP_E} 76 294 0 1 0.15 0.15 {}
T {@symname} -80 -340 0 0 0.2 0.2 {}
T {@name} -80 325 0 0 0.2 0.2 {}
