v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -80 -120 -80 {}
T {INP} -115 -86 0 0 0.2 0.2 {}
L 4 -140 -40 -120 -40 {}
T {INN} -115 -46 0 0 0.2 0.2 {}
L 4 -140 0 -120 0 {}
T {REFP} -115 -6 0 0 0.2 0.2 {}
L 4 -140 40 -120 40 {}
T {REFN} -115 34 0 0 0.2 0.2 {}
L 4 -140 80 -120 80 {}
T {CLK} -115 74 0 0 0.2 0.2 {}
L 4 120 -40 140 -40 {}
T {OUTP} 115 -46 0 1 0.2 0.2 {}
L 4 120 0 140 0 {}
T {OUTN} 115 -6 0 1 0.2 0.2 {}
L 4 120 40 140 40 {}
T {READY} 115 34 0 1 0.2 0.2 {}
L 4 0 -140 0 -120 {}
T {VDD} -12 -115 0 0 0.2 0.2 {}
L 4 0 140 0 120 {}
T {VSS} -12 103 0 0 0.2 0.2 {}
P 4 5 -120 -120 120 -120 120 120 -120 120 -120 -120 {}
T {@symname} -50 -30 0 0 0.3 0.3 {}
T {@name} 125 -135 0 0 0.2 0.2 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=INP dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=INN dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=REFP dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=REFN dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=CLK dir=in}
B 5 137.5 -42.5 142.5 -37.5 {name=OUTP dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=OUTN dir=out}
B 5 137.5 37.5 142.5 42.5 {name=READY dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
