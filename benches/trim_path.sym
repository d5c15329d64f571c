v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist trim_path"
template="name=xpath"
}
V {}
S {}
E {}
T {The subcircuit trim_path of benches/comparator_paths.inc, one side's selected path of the trim selector} -60 50 0 0 0.15 0.15 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
P 4 5 -40 -20 40 -20 40 20 -40 20 -40 -20 {}
T {trim_path} -30 -6 0 0 0.2 0.2 {}
T {@name} 45 -35 0 0 0.2 0.2 {}
T {in} -55 -16 0 0 0.15 0.15 {}
T {out} 42 -16 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=inout}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
