v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -380 -140 -360 -140 {}
T {INP} -355 -146 0 0 0.2 0.2 {}
L 4 -380 -100 -360 -100 {}
T {INN} -355 -106 0 0 0.2 0.2 {}
L 4 -380 -60 -360 -60 {}
T {CLK} -355 -66 0 0 0.2 0.2 {}
L 4 -380 -20 -360 -20 {}
T {TRIM0} -355 -26 0 0 0.2 0.2 {}
L 4 -380 20 -360 20 {}
T {TRIM1} -355 14 0 0 0.2 0.2 {}
L 4 -380 60 -360 60 {}
T {TRIM2} -355 54 0 0 0.2 0.2 {}
L 4 -380 100 -360 100 {}
T {TRIM3} -355 94 0 0 0.2 0.2 {}
L 4 -380 140 -360 140 {}
T {TRIM4} -355 134 0 0 0.2 0.2 {}
L 4 360 -40 380 -40 {}
T {OUTP} 355 -46 0 1 0.2 0.2 {}
L 4 360 0 380 0 {}
T {OUTN} 355 -6 0 1 0.2 0.2 {}
L 4 360 40 380 40 {}
T {READY} 355 34 0 1 0.2 0.2 {}
L 4 -340 200 -340 220 {}
T {P0} -336 195 3 0 0.12 0.12 {}
L 4 -320 200 -320 220 {}
T {P1} -316 195 3 0 0.12 0.12 {}
L 4 -300 200 -300 220 {}
T {P2} -296 195 3 0 0.12 0.12 {}
L 4 -280 200 -280 220 {}
T {P3} -276 195 3 0 0.12 0.12 {}
L 4 -260 200 -260 220 {}
T {P4} -256 195 3 0 0.12 0.12 {}
L 4 -240 200 -240 220 {}
T {P5} -236 195 3 0 0.12 0.12 {}
L 4 -220 200 -220 220 {}
T {P6} -216 195 3 0 0.12 0.12 {}
L 4 -200 200 -200 220 {}
T {P7} -196 195 3 0 0.12 0.12 {}
L 4 -180 200 -180 220 {}
T {P8} -176 195 3 0 0.12 0.12 {}
L 4 -160 200 -160 220 {}
T {P9} -156 195 3 0 0.12 0.12 {}
L 4 -140 200 -140 220 {}
T {P10} -136 195 3 0 0.12 0.12 {}
L 4 -120 200 -120 220 {}
T {P11} -116 195 3 0 0.12 0.12 {}
L 4 -100 200 -100 220 {}
T {P12} -96 195 3 0 0.12 0.12 {}
L 4 -80 200 -80 220 {}
T {P13} -76 195 3 0 0.12 0.12 {}
L 4 -60 200 -60 220 {}
T {P14} -56 195 3 0 0.12 0.12 {}
L 4 -40 200 -40 220 {}
T {P15} -36 195 3 0 0.12 0.12 {}
L 4 -20 200 -20 220 {}
T {P16} -16 195 3 0 0.12 0.12 {}
L 4 0 200 0 220 {}
T {N0} 4 195 3 0 0.12 0.12 {}
L 4 20 200 20 220 {}
T {N1} 24 195 3 0 0.12 0.12 {}
L 4 40 200 40 220 {}
T {N2} 44 195 3 0 0.12 0.12 {}
L 4 60 200 60 220 {}
T {N3} 64 195 3 0 0.12 0.12 {}
L 4 80 200 80 220 {}
T {N4} 84 195 3 0 0.12 0.12 {}
L 4 100 200 100 220 {}
T {N5} 104 195 3 0 0.12 0.12 {}
L 4 120 200 120 220 {}
T {N6} 124 195 3 0 0.12 0.12 {}
L 4 140 200 140 220 {}
T {N7} 144 195 3 0 0.12 0.12 {}
L 4 160 200 160 220 {}
T {N8} 164 195 3 0 0.12 0.12 {}
L 4 180 200 180 220 {}
T {N9} 184 195 3 0 0.12 0.12 {}
L 4 200 200 200 220 {}
T {N10} 204 195 3 0 0.12 0.12 {}
L 4 220 200 220 220 {}
T {N11} 224 195 3 0 0.12 0.12 {}
L 4 240 200 240 220 {}
T {N12} 244 195 3 0 0.12 0.12 {}
L 4 260 200 260 220 {}
T {N13} 264 195 3 0 0.12 0.12 {}
L 4 280 200 280 220 {}
T {N14} 284 195 3 0 0.12 0.12 {}
L 4 300 200 300 220 {}
T {N15} 304 195 3 0 0.12 0.12 {}
L 4 320 200 320 220 {}
T {N16} 324 195 3 0 0.12 0.12 {}
L 4 0 -220 0 -200 {}
T {VDD} -12 -195 0 0 0.2 0.2 {}
L 4 360 140 380 140 {}
T {VSS} 355 134 0 1 0.2 0.2 {}
P 4 5 -360 -200 360 -200 360 200 -360 200 -360 -200 {}
T {@symname} -60 -60 0 0 0.3 0.3 {}
T {@name} 365 -215 0 0 0.2 0.2 {}
B 5 -382.5 -142.5 -377.5 -137.5 {name=INP dir=in}
B 5 -382.5 -102.5 -377.5 -97.5 {name=INN dir=in}
B 5 -342.5 217.5 -337.5 222.5 {name=P0 dir=in}
B 5 -322.5 217.5 -317.5 222.5 {name=P1 dir=in}
B 5 -302.5 217.5 -297.5 222.5 {name=P2 dir=in}
B 5 -282.5 217.5 -277.5 222.5 {name=P3 dir=in}
B 5 -262.5 217.5 -257.5 222.5 {name=P4 dir=in}
B 5 -242.5 217.5 -237.5 222.5 {name=P5 dir=in}
B 5 -222.5 217.5 -217.5 222.5 {name=P6 dir=in}
B 5 -202.5 217.5 -197.5 222.5 {name=P7 dir=in}
B 5 -182.5 217.5 -177.5 222.5 {name=P8 dir=in}
B 5 -162.5 217.5 -157.5 222.5 {name=P9 dir=in}
B 5 -142.5 217.5 -137.5 222.5 {name=P10 dir=in}
B 5 -122.5 217.5 -117.5 222.5 {name=P11 dir=in}
B 5 -102.5 217.5 -97.5 222.5 {name=P12 dir=in}
B 5 -82.5 217.5 -77.5 222.5 {name=P13 dir=in}
B 5 -62.5 217.5 -57.5 222.5 {name=P14 dir=in}
B 5 -42.5 217.5 -37.5 222.5 {name=P15 dir=in}
B 5 -22.5 217.5 -17.5 222.5 {name=P16 dir=in}
B 5 -2.5 217.5 2.5 222.5 {name=N0 dir=in}
B 5 17.5 217.5 22.5 222.5 {name=N1 dir=in}
B 5 37.5 217.5 42.5 222.5 {name=N2 dir=in}
B 5 57.5 217.5 62.5 222.5 {name=N3 dir=in}
B 5 77.5 217.5 82.5 222.5 {name=N4 dir=in}
B 5 97.5 217.5 102.5 222.5 {name=N5 dir=in}
B 5 117.5 217.5 122.5 222.5 {name=N6 dir=in}
B 5 137.5 217.5 142.5 222.5 {name=N7 dir=in}
B 5 157.5 217.5 162.5 222.5 {name=N8 dir=in}
B 5 177.5 217.5 182.5 222.5 {name=N9 dir=in}
B 5 197.5 217.5 202.5 222.5 {name=N10 dir=in}
B 5 217.5 217.5 222.5 222.5 {name=N11 dir=in}
B 5 237.5 217.5 242.5 222.5 {name=N12 dir=in}
B 5 257.5 217.5 262.5 222.5 {name=N13 dir=in}
B 5 277.5 217.5 282.5 222.5 {name=N14 dir=in}
B 5 297.5 217.5 302.5 222.5 {name=N15 dir=in}
B 5 317.5 217.5 322.5 222.5 {name=N16 dir=in}
B 5 -382.5 -22.5 -377.5 -17.5 {name=TRIM0 dir=in}
B 5 -382.5 17.5 -377.5 22.5 {name=TRIM1 dir=in}
B 5 -382.5 57.5 -377.5 62.5 {name=TRIM2 dir=in}
B 5 -382.5 97.5 -377.5 102.5 {name=TRIM3 dir=in}
B 5 -382.5 137.5 -377.5 142.5 {name=TRIM4 dir=in}
B 5 -382.5 -62.5 -377.5 -57.5 {name=CLK dir=in}
B 5 377.5 -42.5 382.5 -37.5 {name=OUTP dir=out}
B 5 377.5 -2.5 382.5 2.5 {name=OUTN dir=out}
B 5 377.5 37.5 382.5 42.5 {name=READY dir=out}
B 5 -2.5 -222.5 2.5 -217.5 {name=VDD dir=inout}
B 5 377.5 137.5 382.5 142.5 {name=VSS dir=inout}
