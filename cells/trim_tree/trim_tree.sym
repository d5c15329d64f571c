v {xschem version=3.4.7 file_version=1.2
* written by cells/trim_tree/draw_schematics.py
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -400 -120 -400 {}
T {P0} -115 -406 0 0 0.2 0.2 {}
L 4 -140 -380 -120 -380 {}
T {P1} -115 -386 0 0 0.2 0.2 {}
L 4 -140 -360 -120 -360 {}
T {P2} -115 -366 0 0 0.2 0.2 {}
L 4 -140 -340 -120 -340 {}
T {P3} -115 -346 0 0 0.2 0.2 {}
L 4 -140 -320 -120 -320 {}
T {P4} -115 -326 0 0 0.2 0.2 {}
L 4 -140 -300 -120 -300 {}
T {P5} -115 -306 0 0 0.2 0.2 {}
L 4 -140 -280 -120 -280 {}
T {P6} -115 -286 0 0 0.2 0.2 {}
L 4 -140 -260 -120 -260 {}
T {P7} -115 -266 0 0 0.2 0.2 {}
L 4 -140 -240 -120 -240 {}
T {P8} -115 -246 0 0 0.2 0.2 {}
L 4 -140 -220 -120 -220 {}
T {P9} -115 -226 0 0 0.2 0.2 {}
L 4 -140 -200 -120 -200 {}
T {P10} -115 -206 0 0 0.2 0.2 {}
L 4 -140 -180 -120 -180 {}
T {P11} -115 -186 0 0 0.2 0.2 {}
L 4 -140 -160 -120 -160 {}
T {P12} -115 -166 0 0 0.2 0.2 {}
L 4 -140 -140 -120 -140 {}
T {P13} -115 -146 0 0 0.2 0.2 {}
L 4 -140 -120 -120 -120 {}
T {P14} -115 -126 0 0 0.2 0.2 {}
L 4 -140 -100 -120 -100 {}
T {P15} -115 -106 0 0 0.2 0.2 {}
L 4 -140 -80 -120 -80 {}
T {P16} -115 -86 0 0 0.2 0.2 {}
L 4 -140 -40 -120 -40 {}
T {N0} -115 -46 0 0 0.2 0.2 {}
L 4 -140 -20 -120 -20 {}
T {N1} -115 -26 0 0 0.2 0.2 {}
L 4 -140 0 -120 0 {}
T {N2} -115 -6 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
T {N3} -115 14 0 0 0.2 0.2 {}
L 4 -140 40 -120 40 {}
T {N4} -115 34 0 0 0.2 0.2 {}
L 4 -140 60 -120 60 {}
T {N5} -115 54 0 0 0.2 0.2 {}
L 4 -140 80 -120 80 {}
T {N6} -115 74 0 0 0.2 0.2 {}
L 4 -140 100 -120 100 {}
T {N7} -115 94 0 0 0.2 0.2 {}
L 4 -140 120 -120 120 {}
T {N8} -115 114 0 0 0.2 0.2 {}
L 4 -140 140 -120 140 {}
T {N9} -115 134 0 0 0.2 0.2 {}
L 4 -140 160 -120 160 {}
T {N10} -115 154 0 0 0.2 0.2 {}
L 4 -140 180 -120 180 {}
T {N11} -115 174 0 0 0.2 0.2 {}
L 4 -140 200 -120 200 {}
T {N12} -115 194 0 0 0.2 0.2 {}
L 4 -140 220 -120 220 {}
T {N13} -115 214 0 0 0.2 0.2 {}
L 4 -140 240 -120 240 {}
T {N14} -115 234 0 0 0.2 0.2 {}
L 4 -140 260 -120 260 {}
T {N15} -115 254 0 0 0.2 0.2 {}
L 4 -140 280 -120 280 {}
T {N16} -115 274 0 0 0.2 0.2 {}
L 4 -140 320 -120 320 {}
T {TRIM0} -115 314 0 0 0.2 0.2 {}
L 4 -140 340 -120 340 {}
T {TRIM1} -115 334 0 0 0.2 0.2 {}
L 4 -140 360 -120 360 {}
T {TRIM2} -115 354 0 0 0.2 0.2 {}
L 4 -140 380 -120 380 {}
T {TRIM3} -115 374 0 0 0.2 0.2 {}
L 4 -140 400 -120 400 {}
T {TRIM4} -115 394 0 0 0.2 0.2 {}
L 4 140 -60 120 -60 {}
T {REFP} 115 -66 0 1 0.2 0.2 {}
L 4 140 -20 120 -20 {}
T {REFN} 115 -26 0 1 0.2 0.2 {}
L 4 0 -450 0 -430 {}
T {VDD} -12 -425 0 0 0.2 0.2 {}
L 4 0 450 0 430 {}
T {VSS} -12 413 0 0 0.2 0.2 {}
P 4 5 -120 -430 120 -430 120 430 -120 430 -120 -430 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 125 -445 0 0 0.2 0.2 {}
B 5 -142.5 -402.5 -137.5 -397.5 {name=P0 dir=in}
B 5 -142.5 -382.5 -137.5 -377.5 {name=P1 dir=in}
B 5 -142.5 -362.5 -137.5 -357.5 {name=P2 dir=in}
B 5 -142.5 -342.5 -137.5 -337.5 {name=P3 dir=in}
B 5 -142.5 -322.5 -137.5 -317.5 {name=P4 dir=in}
B 5 -142.5 -302.5 -137.5 -297.5 {name=P5 dir=in}
B 5 -142.5 -282.5 -137.5 -277.5 {name=P6 dir=in}
B 5 -142.5 -262.5 -137.5 -257.5 {name=P7 dir=in}
B 5 -142.5 -242.5 -137.5 -237.5 {name=P8 dir=in}
B 5 -142.5 -222.5 -137.5 -217.5 {name=P9 dir=in}
B 5 -142.5 -202.5 -137.5 -197.5 {name=P10 dir=in}
B 5 -142.5 -182.5 -137.5 -177.5 {name=P11 dir=in}
B 5 -142.5 -162.5 -137.5 -157.5 {name=P12 dir=in}
B 5 -142.5 -142.5 -137.5 -137.5 {name=P13 dir=in}
B 5 -142.5 -122.5 -137.5 -117.5 {name=P14 dir=in}
B 5 -142.5 -102.5 -137.5 -97.5 {name=P15 dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=P16 dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=N0 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=N1 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=N2 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=N3 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=N4 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=N5 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=N6 dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=N7 dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=N8 dir=in}
B 5 -142.5 137.5 -137.5 142.5 {name=N9 dir=in}
B 5 -142.5 157.5 -137.5 162.5 {name=N10 dir=in}
B 5 -142.5 177.5 -137.5 182.5 {name=N11 dir=in}
B 5 -142.5 197.5 -137.5 202.5 {name=N12 dir=in}
B 5 -142.5 217.5 -137.5 222.5 {name=N13 dir=in}
B 5 -142.5 237.5 -137.5 242.5 {name=N14 dir=in}
B 5 -142.5 257.5 -137.5 262.5 {name=N15 dir=in}
B 5 -142.5 277.5 -137.5 282.5 {name=N16 dir=in}
B 5 -142.5 317.5 -137.5 322.5 {name=TRIM0 dir=in}
B 5 -142.5 337.5 -137.5 342.5 {name=TRIM1 dir=in}
B 5 -142.5 357.5 -137.5 362.5 {name=TRIM2 dir=in}
B 5 -142.5 377.5 -137.5 382.5 {name=TRIM3 dir=in}
B 5 -142.5 397.5 -137.5 402.5 {name=TRIM4 dir=in}
B 5 137.5 -62.5 142.5 -57.5 {name=REFP dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=REFN dir=out}
B 5 -2.5 -452.5 2.5 -447.5 {name=VDD dir=inout}
B 5 -2.5 447.5 2.5 452.5 {name=VSS dir=inout}
