v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -200 60 -200 {}
L 4 -60 420 60 420 {}
L 4 -60 -200 -60 420 {}
L 4 60 -200 60 420 {}
B 5 -82.5 -182.5 -77.5 -177.5 {name=VDD dir=inout}
L 4 -80 -180 -60 -180 {}
T {VDD} -56 -186 0 0 0.15 0.15 {}
B 5 -82.5 -162.5 -77.5 -157.5 {name=VSS dir=inout}
L 4 -80 -160 -60 -160 {}
T {VSS} -56 -166 0 0 0.15 0.15 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=SIG dir=inout}
L 4 -80 -140 -60 -140 {}
T {SIG} -56 -146 0 0 0.15 0.15 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=STR dir=inout}
L 4 -80 -120 -60 -120 {}
T {STR} -56 -126 0 0 0.15 0.15 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=CRS dir=inout}
L 4 -80 -100 -60 -100 {}
T {CRS} -56 -106 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=TOP dir=inout}
L 4 -80 -80 -60 -80 {}
T {TOP} -56 -86 0 0 0.15 0.15 {}
B 5 77.5 -182.5 82.5 -177.5 {name=SMPN_A dir=in}
L 4 60 -180 80 -180 {}
T {SMPN_A} 56 -186 0 1 0.15 0.15 {}
B 5 77.5 -162.5 82.5 -157.5 {name=SMPP_A dir=in}
L 4 60 -160 80 -160 {}
T {SMPP_A} 56 -166 0 1 0.15 0.15 {}
B 5 77.5 -142.5 82.5 -137.5 {name=STRN_A dir=in}
L 4 60 -140 80 -140 {}
T {STRN_A} 56 -146 0 1 0.15 0.15 {}
B 5 77.5 -122.5 82.5 -117.5 {name=STRP_A dir=in}
L 4 60 -120 80 -120 {}
T {STRP_A} 56 -126 0 1 0.15 0.15 {}
B 5 77.5 -102.5 82.5 -97.5 {name=CRSN_A dir=in}
L 4 60 -100 80 -100 {}
T {CRSN_A} 56 -106 0 1 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=CRSP_A dir=in}
L 4 60 -80 80 -80 {}
T {CRSP_A} 56 -86 0 1 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=SMPN_B dir=in}
L 4 60 -60 80 -60 {}
T {SMPN_B} 56 -66 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=SMPP_B dir=in}
L 4 60 -40 80 -40 {}
T {SMPP_B} 56 -46 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=STRN_B dir=in}
L 4 60 -20 80 -20 {}
T {STRN_B} 56 -26 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=STRP_B dir=in}
L 4 60 0 80 0 {}
T {STRP_B} 56 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=CRSN_B dir=in}
L 4 60 20 80 20 {}
T {CRSN_B} 56 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=CRSP_B dir=in}
L 4 60 40 80 40 {}
T {CRSP_B} 56 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=SMPN_C dir=in}
L 4 60 60 80 60 {}
T {SMPN_C} 56 54 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=SMPP_C dir=in}
L 4 60 80 80 80 {}
T {SMPP_C} 56 74 0 1 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=STRN_C dir=in}
L 4 60 100 80 100 {}
T {STRN_C} 56 94 0 1 0.15 0.15 {}
B 5 77.5 117.5 82.5 122.5 {name=STRP_C dir=in}
L 4 60 120 80 120 {}
T {STRP_C} 56 114 0 1 0.15 0.15 {}
B 5 77.5 137.5 82.5 142.5 {name=CRSN_C dir=in}
L 4 60 140 80 140 {}
T {CRSN_C} 56 134 0 1 0.15 0.15 {}
B 5 77.5 157.5 82.5 162.5 {name=CRSP_C dir=in}
L 4 60 160 80 160 {}
T {CRSP_C} 56 154 0 1 0.15 0.15 {}
B 5 77.5 177.5 82.5 182.5 {name=SMPN_D dir=in}
L 4 60 180 80 180 {}
T {SMPN_D} 56 174 0 1 0.15 0.15 {}
B 5 77.5 197.5 82.5 202.5 {name=SMPP_D dir=in}
L 4 60 200 80 200 {}
T {SMPP_D} 56 194 0 1 0.15 0.15 {}
B 5 77.5 217.5 82.5 222.5 {name=STRN_D dir=in}
L 4 60 220 80 220 {}
T {STRN_D} 56 214 0 1 0.15 0.15 {}
B 5 77.5 237.5 82.5 242.5 {name=STRP_D dir=in}
L 4 60 240 80 240 {}
T {STRP_D} 56 234 0 1 0.15 0.15 {}
B 5 77.5 257.5 82.5 262.5 {name=CRSN_D dir=in}
L 4 60 260 80 260 {}
T {CRSN_D} 56 254 0 1 0.15 0.15 {}
B 5 77.5 277.5 82.5 282.5 {name=CRSP_D dir=in}
L 4 60 280 80 280 {}
T {CRSP_D} 56 274 0 1 0.15 0.15 {}
B 5 77.5 297.5 82.5 302.5 {name=SMPN_E dir=in}
L 4 60 300 80 300 {}
T {SMPN_E} 56 294 0 1 0.15 0.15 {}
B 5 77.5 317.5 82.5 322.5 {name=SMPP_E dir=in}
L 4 60 320 80 320 {}
T {SMPP_E} 56 314 0 1 0.15 0.15 {}
B 5 77.5 337.5 82.5 342.5 {name=STRN_E dir=in}
L 4 60 340 80 340 {}
T {STRN_E} 56 334 0 1 0.15 0.15 {}
B 5 77.5 357.5 82.5 362.5 {name=STRP_E dir=in}
L 4 60 360 80 360 {}
T {STRP_E} 56 354 0 1 0.15 0.15 {}
B 5 77.5 377.5 82.5 382.5 {name=CRSN_E dir=in}
L 4 60 380 80 380 {}
T {CRSN_E} 56 374 0 1 0.15 0.15 {}
B 5 77.5 397.5 82.5 402.5 {name=CRSP_E dir=in}
L 4 60 400 80 400 {}
T {CRSP_E} 56 394 0 1 0.15 0.15 {}
T {@symname} -60 -220 0 0 0.2 0.2 {}
T {@name} -60 425 0 0 0.2 0.2 {}
