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
L 4 -140 -80 -120 -80 {}
T {A0} -115 -86 0 0 0.2 0.2 {}
L 4 -140 -60 -120 -60 {}
T {A1} -115 -66 0 0 0.2 0.2 {}
L 4 140 -80 120 -80 {}
T {Y0} 115 -86 0 1 0.2 0.2 {}
L 4 140 -60 120 -60 {}
T {Y1} 115 -66 0 1 0.2 0.2 {}
L 4 140 -40 120 -40 {}
T {Y2} 115 -46 0 1 0.2 0.2 {}
L 4 140 -20 120 -20 {}
T {Y3} 115 -26 0 1 0.2 0.2 {}
L 4 140 20 120 20 {}
T {YB0} 115 14 0 1 0.2 0.2 {}
L 4 140 40 120 40 {}
T {YB1} 115 34 0 1 0.2 0.2 {}
L 4 140 60 120 60 {}
T {YB2} 115 54 0 1 0.2 0.2 {}
L 4 140 80 120 80 {}
T {YB3} 115 74 0 1 0.2 0.2 {}
L 4 0 -130 0 -110 {}
T {VDD} -12 -105 0 0 0.2 0.2 {}
L 4 0 130 0 110 {}
T {VSS} -12 93 0 0 0.2 0.2 {}
P 4 5 -120 -110 120 -110 120 110 -120 110 -120 -110 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 125 -125 0 0 0.2 0.2 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=A0 dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=A1 dir=in}
B 5 137.5 -82.5 142.5 -77.5 {name=Y0 dir=out}
B 5 137.5 -62.5 142.5 -57.5 {name=Y1 dir=out}
B 5 137.5 -42.5 142.5 -37.5 {name=Y2 dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=Y3 dir=out}
B 5 137.5 17.5 142.5 22.5 {name=YB0 dir=out}
B 5 137.5 37.5 142.5 42.5 {name=YB1 dir=out}
B 5 137.5 57.5 142.5 62.5 {name=YB2 dir=out}
B 5 137.5 77.5 142.5 82.5 {name=YB3 dir=out}
B 5 -2.5 -132.5 2.5 -127.5 {name=VDD dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=VSS dir=inout}
