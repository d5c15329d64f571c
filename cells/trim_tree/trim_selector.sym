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
L 4 -140 -350 -120 -350 {}
T {T0} -115 -356 0 0 0.2 0.2 {}
L 4 -140 -330 -120 -330 {}
T {T1} -115 -336 0 0 0.2 0.2 {}
L 4 -140 -310 -120 -310 {}
T {T2} -115 -316 0 0 0.2 0.2 {}
L 4 -140 -290 -120 -290 {}
T {T3} -115 -296 0 0 0.2 0.2 {}
L 4 -140 -270 -120 -270 {}
T {T4} -115 -276 0 0 0.2 0.2 {}
L 4 -140 -250 -120 -250 {}
T {T5} -115 -256 0 0 0.2 0.2 {}
L 4 -140 -230 -120 -230 {}
T {T6} -115 -236 0 0 0.2 0.2 {}
L 4 -140 -210 -120 -210 {}
T {T7} -115 -216 0 0 0.2 0.2 {}
L 4 -140 -190 -120 -190 {}
T {T8} -115 -196 0 0 0.2 0.2 {}
L 4 -140 -170 -120 -170 {}
T {T9} -115 -176 0 0 0.2 0.2 {}
L 4 -140 -150 -120 -150 {}
T {T10} -115 -156 0 0 0.2 0.2 {}
L 4 -140 -130 -120 -130 {}
T {T11} -115 -136 0 0 0.2 0.2 {}
L 4 -140 -110 -120 -110 {}
T {T12} -115 -116 0 0 0.2 0.2 {}
L 4 -140 -90 -120 -90 {}
T {T13} -115 -96 0 0 0.2 0.2 {}
L 4 -140 -70 -120 -70 {}
T {T14} -115 -76 0 0 0.2 0.2 {}
L 4 -140 -50 -120 -50 {}
T {T15} -115 -56 0 0 0.2 0.2 {}
L 4 -140 -30 -120 -30 {}
T {T16} -115 -36 0 0 0.2 0.2 {}
L 4 -140 10 -120 10 {}
T {S0} -115 4 0 0 0.2 0.2 {}
L 4 -140 30 -120 30 {}
T {S1} -115 24 0 0 0.2 0.2 {}
L 4 -140 50 -120 50 {}
T {S2} -115 44 0 0 0.2 0.2 {}
L 4 -140 70 -120 70 {}
T {S3} -115 64 0 0 0.2 0.2 {}
L 4 -140 90 -120 90 {}
T {SB0} -115 84 0 0 0.2 0.2 {}
L 4 -140 110 -120 110 {}
T {SB1} -115 104 0 0 0.2 0.2 {}
L 4 -140 130 -120 130 {}
T {SB2} -115 124 0 0 0.2 0.2 {}
L 4 -140 150 -120 150 {}
T {SB3} -115 144 0 0 0.2 0.2 {}
L 4 -140 170 -120 170 {}
T {U0} -115 164 0 0 0.2 0.2 {}
L 4 -140 190 -120 190 {}
T {U1} -115 184 0 0 0.2 0.2 {}
L 4 -140 210 -120 210 {}
T {U2} -115 204 0 0 0.2 0.2 {}
L 4 -140 230 -120 230 {}
T {U3} -115 224 0 0 0.2 0.2 {}
L 4 -140 250 -120 250 {}
T {UB0} -115 244 0 0 0.2 0.2 {}
L 4 -140 270 -120 270 {}
T {UB1} -115 264 0 0 0.2 0.2 {}
L 4 -140 290 -120 290 {}
T {UB2} -115 284 0 0 0.2 0.2 {}
L 4 -140 310 -120 310 {}
T {UB3} -115 304 0 0 0.2 0.2 {}
L 4 -140 330 -120 330 {}
T {H} -115 324 0 0 0.2 0.2 {}
L 4 -140 350 -120 350 {}
T {HB} -115 344 0 0 0.2 0.2 {}
L 4 140 -10 120 -10 {}
T {OUT} 115 -16 0 1 0.2 0.2 {}
L 4 0 -400 0 -380 {}
T {VDD} -12 -375 0 0 0.2 0.2 {}
L 4 0 400 0 380 {}
T {VSS} -12 363 0 0 0.2 0.2 {}
P 4 5 -120 -380 120 -380 120 380 -120 380 -120 -380 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 125 -395 0 0 0.2 0.2 {}
B 5 -142.5 -352.5 -137.5 -347.5 {name=T0 dir=in}
B 5 -142.5 -332.5 -137.5 -327.5 {name=T1 dir=in}
B 5 -142.5 -312.5 -137.5 -307.5 {name=T2 dir=in}
B 5 -142.5 -292.5 -137.5 -287.5 {name=T3 dir=in}
B 5 -142.5 -272.5 -137.5 -267.5 {name=T4 dir=in}
B 5 -142.5 -252.5 -137.5 -247.5 {name=T5 dir=in}
B 5 -142.5 -232.5 -137.5 -227.5 {name=T6 dir=in}
B 5 -142.5 -212.5 -137.5 -207.5 {name=T7 dir=in}
B 5 -142.5 -192.5 -137.5 -187.5 {name=T8 dir=in}
B 5 -142.5 -172.5 -137.5 -167.5 {name=T9 dir=in}
B 5 -142.5 -152.5 -137.5 -147.5 {name=T10 dir=in}
B 5 -142.5 -132.5 -137.5 -127.5 {name=T11 dir=in}
B 5 -142.5 -112.5 -137.5 -107.5 {name=T12 dir=in}
B 5 -142.5 -92.5 -137.5 -87.5 {name=T13 dir=in}
B 5 -142.5 -72.5 -137.5 -67.5 {name=T14 dir=in}
B 5 -142.5 -52.5 -137.5 -47.5 {name=T15 dir=in}
B 5 -142.5 -32.5 -137.5 -27.5 {name=T16 dir=in}
B 5 137.5 -12.5 142.5 -7.5 {name=OUT dir=out}
B 5 -142.5 7.5 -137.5 12.5 {name=S0 dir=in}
B 5 -142.5 27.5 -137.5 32.5 {name=S1 dir=in}
B 5 -142.5 47.5 -137.5 52.5 {name=S2 dir=in}
B 5 -142.5 67.5 -137.5 72.5 {name=S3 dir=in}
B 5 -142.5 87.5 -137.5 92.5 {name=SB0 dir=in}
B 5 -142.5 107.5 -137.5 112.5 {name=SB1 dir=in}
B 5 -142.5 127.5 -137.5 132.5 {name=SB2 dir=in}
B 5 -142.5 147.5 -137.5 152.5 {name=SB3 dir=in}
B 5 -142.5 167.5 -137.5 172.5 {name=U0 dir=in}
B 5 -142.5 187.5 -137.5 192.5 {name=U1 dir=in}
B 5 -142.5 207.5 -137.5 212.5 {name=U2 dir=in}
B 5 -142.5 227.5 -137.5 232.5 {name=U3 dir=in}
B 5 -142.5 247.5 -137.5 252.5 {name=UB0 dir=in}
B 5 -142.5 267.5 -137.5 272.5 {name=UB1 dir=in}
B 5 -142.5 287.5 -137.5 292.5 {name=UB2 dir=in}
B 5 -142.5 307.5 -137.5 312.5 {name=UB3 dir=in}
B 5 -142.5 327.5 -137.5 332.5 {name=H dir=in}
B 5 -142.5 347.5 -137.5 352.5 {name=HB dir=in}
B 5 -2.5 -402.5 2.5 -397.5 {name=VDD dir=inout}
B 5 -2.5 397.5 2.5 402.5 {name=VSS dir=inout}
