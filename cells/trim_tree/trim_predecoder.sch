v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by cells/trim_tree/draw_schematics.py} -1800 -960 0 0 0.3 0.3 {}
T {trim_predecoder} -1800 -920 0 0 0.8 0.8 {}
T {input inverters} -1300 -920 0 0 0.5 0.5 {}
T {NAND2 and output inverter, Yk high for (A1, A0) = k} -700 -920 0 0 0.5 0.5 {}
N -1200 -720 -1200 -750 {}
N -1200 -480 -1200 -450 {}
N -1200 -690 -1170 -690 {}
N -1200 -510 -1170 -510 {}
N -1240 -690 -1270 -690 {}
N -1270 -690 -1270 -600 {}
N -1270 -600 -1270 -510 {}
N -1270 -510 -1240 -510 {}
N -1200 -660 -1200 -600 {}
N -1200 -600 -1200 -540 {}
N -1270 -600 -1300 -600 {}
N -1200 -600 -1160 -600 {}
N -1200 -320 -1200 -350 {}
N -1200 -80 -1200 -50 {}
N -1200 -290 -1170 -290 {}
N -1200 -110 -1170 -110 {}
N -1240 -290 -1270 -290 {}
N -1270 -290 -1270 -200 {}
N -1270 -200 -1270 -110 {}
N -1270 -110 -1240 -110 {}
N -1200 -260 -1200 -200 {}
N -1200 -200 -1200 -140 {}
N -1270 -200 -1300 -200 {}
N -1200 -200 -1160 -200 {}
N -580 -820 -580 -850 {}
N -620 -790 -650 -790 {}
N -420 -820 -420 -850 {}
N -380 -790 -350 -790 {}
N -580 -790 -550 -790 {}
N -420 -790 -450 -790 {}
N -580 -760 -580 -700 {}
N -580 -700 -500 -700 {}
N -500 -700 -420 -700 {}
N -420 -700 -420 -760 {}
N -580 -700 -580 -670 {}
N -580 -610 -580 -580 {}
N -580 -580 -580 -550 {}
N -580 -490 -580 -460 {}
N -620 -640 -650 -640 {}
N -580 -640 -550 -640 {}
N -620 -520 -650 -520 {}
N -580 -520 -550 -520 {}
N -420 -700 -240 -700 {}
N -240 -700 -130 -700 {}
N -60 -820 -60 -850 {}
N -60 -580 -60 -550 {}
N -60 -790 -30 -790 {}
N -60 -610 -30 -610 {}
N -100 -790 -130 -790 {}
N -130 -790 -130 -700 {}
N -130 -700 -130 -610 {}
N -130 -610 -100 -610 {}
N -60 -760 -60 -700 {}
N -60 -700 -60 -640 {}
N -60 -700 -20 -700 {}
N -580 -320 -580 -350 {}
N -620 -290 -650 -290 {}
N -420 -320 -420 -350 {}
N -380 -290 -350 -290 {}
N -580 -290 -550 -290 {}
N -420 -290 -450 -290 {}
N -580 -260 -580 -200 {}
N -580 -200 -500 -200 {}
N -500 -200 -420 -200 {}
N -420 -200 -420 -260 {}
N -580 -200 -580 -170 {}
N -580 -110 -580 -80 {}
N -580 -80 -580 -50 {}
N -580 10 -580 40 {}
N -620 -140 -650 -140 {}
N -580 -140 -550 -140 {}
N -620 -20 -650 -20 {}
N -580 -20 -550 -20 {}
N -420 -200 -240 -200 {}
N -240 -200 -130 -200 {}
N -60 -320 -60 -350 {}
N -60 -80 -60 -50 {}
N -60 -290 -30 -290 {}
N -60 -110 -30 -110 {}
N -100 -290 -130 -290 {}
N -130 -290 -130 -200 {}
N -130 -200 -130 -110 {}
N -130 -110 -100 -110 {}
N -60 -260 -60 -200 {}
N -60 -200 -60 -140 {}
N -60 -200 -20 -200 {}
N -580 180 -580 150 {}
N -620 210 -650 210 {}
N -420 180 -420 150 {}
N -380 210 -350 210 {}
N -580 210 -550 210 {}
N -420 210 -450 210 {}
N -580 240 -580 300 {}
N -580 300 -500 300 {}
N -500 300 -420 300 {}
N -420 300 -420 240 {}
N -580 300 -580 330 {}
N -580 390 -580 420 {}
N -580 420 -580 450 {}
N -580 510 -580 540 {}
N -620 360 -650 360 {}
N -580 360 -550 360 {}
N -620 480 -650 480 {}
N -580 480 -550 480 {}
N -420 300 -240 300 {}
N -240 300 -130 300 {}
N -60 180 -60 150 {}
N -60 420 -60 450 {}
N -60 210 -30 210 {}
N -60 390 -30 390 {}
N -100 210 -130 210 {}
N -130 210 -130 300 {}
N -130 300 -130 390 {}
N -130 390 -100 390 {}
N -60 240 -60 300 {}
N -60 300 -60 360 {}
N -60 300 -20 300 {}
N -580 680 -580 650 {}
N -620 710 -650 710 {}
N -420 680 -420 650 {}
N -380 710 -350 710 {}
N -580 710 -550 710 {}
N -420 710 -450 710 {}
N -580 740 -580 800 {}
N -580 800 -500 800 {}
N -500 800 -420 800 {}
N -420 800 -420 740 {}
N -580 800 -580 830 {}
N -580 890 -580 920 {}
N -580 920 -580 950 {}
N -580 1010 -580 1040 {}
N -620 860 -650 860 {}
N -580 860 -550 860 {}
N -620 980 -650 980 {}
N -580 980 -550 980 {}
N -420 800 -240 800 {}
N -240 800 -130 800 {}
N -60 680 -60 650 {}
N -60 920 -60 950 {}
N -60 710 -30 710 {}
N -60 890 -30 890 {}
N -100 710 -130 710 {}
N -130 710 -130 800 {}
N -130 800 -130 890 {}
N -130 890 -100 890 {}
N -60 740 -60 800 {}
N -60 800 -60 860 {}
N -60 800 -20 800 {}
C {ipin.sym} -1800 -820 0 0 {name=p1 lab=A0}
C {ipin.sym} -1800 -790 0 0 {name=p2 lab=A1}
C {opin.sym} -1800 -740 0 0 {name=p3 lab=Y0}
C {opin.sym} -1800 -710 0 0 {name=p4 lab=Y1}
C {opin.sym} -1800 -680 0 0 {name=p5 lab=Y2}
C {opin.sym} -1800 -650 0 0 {name=p6 lab=Y3}
C {opin.sym} -1800 -620 0 0 {name=p7 lab=YB0}
C {opin.sym} -1800 -590 0 0 {name=p8 lab=YB1}
C {opin.sym} -1800 -560 0 0 {name=p9 lab=YB2}
C {opin.sym} -1800 -530 0 0 {name=p10 lab=YB3}
C {iopin.sym} -1800 -480 0 1 {name=p11 lab=VDD}
C {iopin.sym} -1800 -450 0 1 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1220 -690 0 0 {name=I0P
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1220 -510 0 0 {name=I0N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -1200 -750 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1200 -450 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1170 -690 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1170 -510 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1300 -600 0 0 {name=l17 sig_type=std_logic lab=A0}
C {lab_pin.sym} -1160 -600 0 1 {name=l18 sig_type=std_logic lab=A0B}
C {sg13g2_pr/sg13_lv_pmos.sym} -1220 -290 0 0 {name=I1P
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1220 -110 0 0 {name=I1N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -1200 -350 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1200 -50 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1170 -290 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1170 -110 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1300 -200 0 0 {name=l23 sig_type=std_logic lab=A1}
C {lab_pin.sym} -1160 -200 0 1 {name=l24 sig_type=std_logic lab=A1B}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -790 0 0 {name=D0P1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -790 0 1 {name=D0P0
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -640 0 0 {name=D0N1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -520 0 0 {name=D0N0
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -580 -850 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -650 -790 0 0 {name=l26 sig_type=std_logic lab=A1B}
C {lab_pin.sym} -420 -850 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -350 -790 0 1 {name=l28 sig_type=std_logic lab=A0B}
C {lab_pin.sym} -550 -790 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -450 -790 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_wire.sym} -580 -580 0 0 {name=l31 sig_type=std_logic lab=NS0}
C {lab_pin.sym} -580 -460 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -650 -640 0 0 {name=l33 sig_type=std_logic lab=A1B}
C {lab_pin.sym} -550 -640 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -650 -520 0 0 {name=l35 sig_type=std_logic lab=A0B}
C {lab_pin.sym} -550 -520 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -240 -700 0 0 {name=l37 sig_type=std_logic lab=YB0}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -790 0 0 {name=O0P
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -610 0 0 {name=O0N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -60 -850 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 -550 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -30 -790 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -30 -610 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -700 0 1 {name=l42 sig_type=std_logic lab=Y0}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -290 0 0 {name=D1P1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -290 0 1 {name=D1P0
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -140 0 0 {name=D1N1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -20 0 0 {name=D1N0
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -580 -350 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -650 -290 0 0 {name=l44 sig_type=std_logic lab=A1B}
C {lab_pin.sym} -420 -350 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -350 -290 0 1 {name=l46 sig_type=std_logic lab=A0}
C {lab_pin.sym} -550 -290 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -450 -290 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {lab_wire.sym} -580 -80 0 0 {name=l49 sig_type=std_logic lab=NS1}
C {lab_pin.sym} -580 40 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -650 -140 0 0 {name=l51 sig_type=std_logic lab=A1B}
C {lab_pin.sym} -550 -140 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -650 -20 0 0 {name=l53 sig_type=std_logic lab=A0}
C {lab_pin.sym} -550 -20 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -240 -200 0 0 {name=l55 sig_type=std_logic lab=YB1}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -290 0 0 {name=O1P
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -110 0 0 {name=O1N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -60 -350 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 -50 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -30 -290 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -30 -110 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -200 0 1 {name=l60 sig_type=std_logic lab=Y1}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 210 0 0 {name=D2P1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 210 0 1 {name=D2P0
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 360 0 0 {name=D2N1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 480 0 0 {name=D2N0
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -580 150 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -650 210 0 0 {name=l62 sig_type=std_logic lab=A1}
C {lab_pin.sym} -420 150 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -350 210 0 1 {name=l64 sig_type=std_logic lab=A0B}
C {lab_pin.sym} -550 210 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -450 210 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_wire.sym} -580 420 0 0 {name=l67 sig_type=std_logic lab=NS2}
C {lab_pin.sym} -580 540 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -650 360 0 0 {name=l69 sig_type=std_logic lab=A1}
C {lab_pin.sym} -550 360 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -650 480 0 0 {name=l71 sig_type=std_logic lab=A0B}
C {lab_pin.sym} -550 480 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -240 300 0 0 {name=l73 sig_type=std_logic lab=YB2}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 210 0 0 {name=O2P
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 390 0 0 {name=O2N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -60 150 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 450 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -30 210 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -30 390 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 300 0 1 {name=l78 sig_type=std_logic lab=Y2}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 710 0 0 {name=D3P1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 710 0 1 {name=D3P0
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 860 0 0 {name=D3N1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 980 0 0 {name=D3N0
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -580 650 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -650 710 0 0 {name=l80 sig_type=std_logic lab=A1}
C {lab_pin.sym} -420 650 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -350 710 0 1 {name=l82 sig_type=std_logic lab=A0}
C {lab_pin.sym} -550 710 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -450 710 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {lab_wire.sym} -580 920 0 0 {name=l85 sig_type=std_logic lab=NS3}
C {lab_pin.sym} -580 1040 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -650 860 0 0 {name=l87 sig_type=std_logic lab=A1}
C {lab_pin.sym} -550 860 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -650 980 0 0 {name=l89 sig_type=std_logic lab=A0}
C {lab_pin.sym} -550 980 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -240 800 0 0 {name=l91 sig_type=std_logic lab=YB3}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 710 0 0 {name=O3P
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 890 0 0 {name=O3N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -60 650 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 950 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -30 710 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -30 890 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 800 0 1 {name=l96 sig_type=std_logic lab=Y3}
