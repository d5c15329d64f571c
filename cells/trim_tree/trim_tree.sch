v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by cells/trim_tree/draw_schematics.py} -1800 -960 0 0 0.3 0.3 {}
T {trim_tree} -1800 -920 0 0 0.8 0.8 {}
T {predecoders} -1200 -920 0 0 0.5 0.5 {}
T {selectors} -300 -920 0 0 0.5 0.5 {}
N -1140 -680 -1170 -680 {}
N -1140 -660 -1170 -660 {}
N -860 -680 -830 -680 {}
N -860 -660 -830 -660 {}
N -860 -640 -830 -640 {}
N -860 -620 -830 -620 {}
N -860 -580 -830 -580 {}
N -860 -560 -830 -560 {}
N -860 -540 -830 -540 {}
N -860 -520 -830 -520 {}
N -1000 -730 -1000 -760 {}
N -1000 -470 -1000 -440 {}
N -1140 -180 -1170 -180 {}
N -1140 -160 -1170 -160 {}
N -860 -180 -830 -180 {}
N -860 -160 -830 -160 {}
N -860 -140 -830 -140 {}
N -860 -120 -830 -120 {}
N -860 -80 -830 -80 {}
N -860 -60 -830 -60 {}
N -860 -40 -830 -40 {}
N -860 -20 -830 -20 {}
N -1000 -230 -1000 -260 {}
N -1000 30 -1000 60 {}
N -1000 280 -1000 250 {}
N -1000 520 -1000 550 {}
N -1000 310 -970 310 {}
N -1000 490 -970 490 {}
N -1040 310 -1070 310 {}
N -1070 310 -1070 400 {}
N -1070 400 -1070 490 {}
N -1070 490 -1040 490 {}
N -1000 340 -1000 400 {}
N -1000 400 -1000 460 {}
N -1070 400 -1100 400 {}
N -1000 400 -960 400 {}
N -340 -350 -370 -350 {}
N -340 -330 -370 -330 {}
N -340 -310 -370 -310 {}
N -340 -290 -370 -290 {}
N -340 -270 -370 -270 {}
N -340 -250 -370 -250 {}
N -340 -230 -370 -230 {}
N -340 -210 -370 -210 {}
N -340 -190 -370 -190 {}
N -340 -170 -370 -170 {}
N -340 -150 -370 -150 {}
N -340 -130 -370 -130 {}
N -340 -110 -370 -110 {}
N -340 -90 -370 -90 {}
N -340 -70 -370 -70 {}
N -340 -50 -370 -50 {}
N -340 -30 -370 -30 {}
N -340 10 -370 10 {}
N -340 30 -370 30 {}
N -340 50 -370 50 {}
N -340 70 -370 70 {}
N -340 90 -370 90 {}
N -340 110 -370 110 {}
N -340 130 -370 130 {}
N -340 150 -370 150 {}
N -340 170 -370 170 {}
N -340 190 -370 190 {}
N -340 210 -370 210 {}
N -340 230 -370 230 {}
N -340 250 -370 250 {}
N -340 270 -370 270 {}
N -340 290 -370 290 {}
N -340 310 -370 310 {}
N -340 330 -370 330 {}
N -340 350 -370 350 {}
N -60 -10 -30 -10 {}
N -200 -400 -200 -430 {}
N -200 400 -200 430 {}
N 360 -350 330 -350 {}
N 360 -330 330 -330 {}
N 360 -310 330 -310 {}
N 360 -290 330 -290 {}
N 360 -270 330 -270 {}
N 360 -250 330 -250 {}
N 360 -230 330 -230 {}
N 360 -210 330 -210 {}
N 360 -190 330 -190 {}
N 360 -170 330 -170 {}
N 360 -150 330 -150 {}
N 360 -130 330 -130 {}
N 360 -110 330 -110 {}
N 360 -90 330 -90 {}
N 360 -70 330 -70 {}
N 360 -50 330 -50 {}
N 360 -30 330 -30 {}
N 360 10 330 10 {}
N 360 30 330 30 {}
N 360 50 330 50 {}
N 360 70 330 70 {}
N 360 90 330 90 {}
N 360 110 330 110 {}
N 360 130 330 130 {}
N 360 150 330 150 {}
N 360 170 330 170 {}
N 360 190 330 190 {}
N 360 210 330 210 {}
N 360 230 330 230 {}
N 360 250 330 250 {}
N 360 270 330 270 {}
N 360 290 330 290 {}
N 360 310 330 310 {}
N 360 330 330 330 {}
N 360 350 330 350 {}
N 640 -10 670 -10 {}
N 500 -400 500 -430 {}
N 500 400 500 430 {}
C {ipin.sym} -1800 -820 0 0 {name=p1 lab=P0}
C {ipin.sym} -1800 -790 0 0 {name=p2 lab=P1}
C {ipin.sym} -1800 -760 0 0 {name=p3 lab=P2}
C {ipin.sym} -1800 -730 0 0 {name=p4 lab=P3}
C {ipin.sym} -1800 -700 0 0 {name=p5 lab=P4}
C {ipin.sym} -1800 -670 0 0 {name=p6 lab=P5}
C {ipin.sym} -1800 -640 0 0 {name=p7 lab=P6}
C {ipin.sym} -1800 -610 0 0 {name=p8 lab=P7}
C {ipin.sym} -1800 -580 0 0 {name=p9 lab=P8}
C {ipin.sym} -1800 -550 0 0 {name=p10 lab=P9}
C {ipin.sym} -1800 -520 0 0 {name=p11 lab=P10}
C {ipin.sym} -1800 -490 0 0 {name=p12 lab=P11}
C {ipin.sym} -1800 -460 0 0 {name=p13 lab=P12}
C {ipin.sym} -1800 -430 0 0 {name=p14 lab=P13}
C {ipin.sym} -1800 -400 0 0 {name=p15 lab=P14}
C {ipin.sym} -1800 -370 0 0 {name=p16 lab=P15}
C {ipin.sym} -1800 -340 0 0 {name=p17 lab=P16}
C {ipin.sym} -1800 -310 0 0 {name=p18 lab=N0}
C {ipin.sym} -1800 -280 0 0 {name=p19 lab=N1}
C {ipin.sym} -1800 -250 0 0 {name=p20 lab=N2}
C {ipin.sym} -1800 -220 0 0 {name=p21 lab=N3}
C {ipin.sym} -1800 -190 0 0 {name=p22 lab=N4}
C {ipin.sym} -1800 -160 0 0 {name=p23 lab=N5}
C {ipin.sym} -1800 -130 0 0 {name=p24 lab=N6}
C {ipin.sym} -1800 -100 0 0 {name=p25 lab=N7}
C {ipin.sym} -1800 -70 0 0 {name=p26 lab=N8}
C {ipin.sym} -1800 -40 0 0 {name=p27 lab=N9}
C {ipin.sym} -1800 -10 0 0 {name=p28 lab=N10}
C {ipin.sym} -1800 20 0 0 {name=p29 lab=N11}
C {ipin.sym} -1800 50 0 0 {name=p30 lab=N12}
C {ipin.sym} -1800 80 0 0 {name=p31 lab=N13}
C {ipin.sym} -1800 110 0 0 {name=p32 lab=N14}
C {ipin.sym} -1800 140 0 0 {name=p33 lab=N15}
C {ipin.sym} -1800 170 0 0 {name=p34 lab=N16}
C {ipin.sym} -1800 200 0 0 {name=p35 lab=TRIM0}
C {ipin.sym} -1800 230 0 0 {name=p36 lab=TRIM1}
C {ipin.sym} -1800 260 0 0 {name=p37 lab=TRIM2}
C {ipin.sym} -1800 290 0 0 {name=p38 lab=TRIM3}
C {ipin.sym} -1800 320 0 0 {name=p39 lab=TRIM4}
C {opin.sym} -1800 370 0 0 {name=p40 lab=REFP}
C {opin.sym} -1800 400 0 0 {name=p41 lab=REFN}
C {iopin.sym} -1800 450 0 1 {name=p42 lab=VDD}
C {iopin.sym} -1800 480 0 1 {name=p43 lab=VSS}
C {trim_tree/trim_predecoder.sym} -1000 -600 0 0 {name=XTRIM01}
C {lab_pin.sym} -1170 -680 0 0 {name=l44 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} -1170 -660 0 0 {name=l45 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} -830 -680 0 1 {name=l46 sig_type=std_logic lab=S0}
C {lab_pin.sym} -830 -660 0 1 {name=l47 sig_type=std_logic lab=S1}
C {lab_pin.sym} -830 -640 0 1 {name=l48 sig_type=std_logic lab=S2}
C {lab_pin.sym} -830 -620 0 1 {name=l49 sig_type=std_logic lab=S3}
C {lab_pin.sym} -830 -580 0 1 {name=l50 sig_type=std_logic lab=SB0}
C {lab_pin.sym} -830 -560 0 1 {name=l51 sig_type=std_logic lab=SB1}
C {lab_pin.sym} -830 -540 0 1 {name=l52 sig_type=std_logic lab=SB2}
C {lab_pin.sym} -830 -520 0 1 {name=l53 sig_type=std_logic lab=SB3}
C {lab_pin.sym} -1000 -760 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1000 -440 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {trim_tree/trim_predecoder.sym} -1000 -100 0 0 {name=XTRIM23}
C {lab_pin.sym} -1170 -180 0 0 {name=l56 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} -1170 -160 0 0 {name=l57 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} -830 -180 0 1 {name=l58 sig_type=std_logic lab=U0}
C {lab_pin.sym} -830 -160 0 1 {name=l59 sig_type=std_logic lab=U1}
C {lab_pin.sym} -830 -140 0 1 {name=l60 sig_type=std_logic lab=U2}
C {lab_pin.sym} -830 -120 0 1 {name=l61 sig_type=std_logic lab=U3}
C {lab_pin.sym} -830 -80 0 1 {name=l62 sig_type=std_logic lab=UB0}
C {lab_pin.sym} -830 -60 0 1 {name=l63 sig_type=std_logic lab=UB1}
C {lab_pin.sym} -830 -40 0 1 {name=l64 sig_type=std_logic lab=UB2}
C {lab_pin.sym} -830 -20 0 1 {name=l65 sig_type=std_logic lab=UB3}
C {lab_pin.sym} -1000 -260 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1000 60 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1020 310 0 0 {name=HP
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1020 490 0 0 {name=HN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -1000 250 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1000 550 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -970 310 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -970 490 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1100 400 0 0 {name=l72 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} -960 400 0 1 {name=l73 sig_type=std_logic lab=HB}
C {trim_tree/trim_selector.sym} -200 0 0 0 {name=XREFP}
C {lab_pin.sym} -370 -350 0 0 {name=l74 sig_type=std_logic lab=P0}
C {lab_pin.sym} -370 -330 0 0 {name=l75 sig_type=std_logic lab=P1}
C {lab_pin.sym} -370 -310 0 0 {name=l76 sig_type=std_logic lab=P2}
C {lab_pin.sym} -370 -290 0 0 {name=l77 sig_type=std_logic lab=P3}
C {lab_pin.sym} -370 -270 0 0 {name=l78 sig_type=std_logic lab=P4}
C {lab_pin.sym} -370 -250 0 0 {name=l79 sig_type=std_logic lab=P5}
C {lab_pin.sym} -370 -230 0 0 {name=l80 sig_type=std_logic lab=P6}
C {lab_pin.sym} -370 -210 0 0 {name=l81 sig_type=std_logic lab=P7}
C {lab_pin.sym} -370 -190 0 0 {name=l82 sig_type=std_logic lab=P8}
C {lab_pin.sym} -370 -170 0 0 {name=l83 sig_type=std_logic lab=P9}
C {lab_pin.sym} -370 -150 0 0 {name=l84 sig_type=std_logic lab=P10}
C {lab_pin.sym} -370 -130 0 0 {name=l85 sig_type=std_logic lab=P11}
C {lab_pin.sym} -370 -110 0 0 {name=l86 sig_type=std_logic lab=P12}
C {lab_pin.sym} -370 -90 0 0 {name=l87 sig_type=std_logic lab=P13}
C {lab_pin.sym} -370 -70 0 0 {name=l88 sig_type=std_logic lab=P14}
C {lab_pin.sym} -370 -50 0 0 {name=l89 sig_type=std_logic lab=P15}
C {lab_pin.sym} -370 -30 0 0 {name=l90 sig_type=std_logic lab=P16}
C {lab_pin.sym} -370 10 0 0 {name=l91 sig_type=std_logic lab=S0}
C {lab_pin.sym} -370 30 0 0 {name=l92 sig_type=std_logic lab=S1}
C {lab_pin.sym} -370 50 0 0 {name=l93 sig_type=std_logic lab=S2}
C {lab_pin.sym} -370 70 0 0 {name=l94 sig_type=std_logic lab=S3}
C {lab_pin.sym} -370 90 0 0 {name=l95 sig_type=std_logic lab=SB0}
C {lab_pin.sym} -370 110 0 0 {name=l96 sig_type=std_logic lab=SB1}
C {lab_pin.sym} -370 130 0 0 {name=l97 sig_type=std_logic lab=SB2}
C {lab_pin.sym} -370 150 0 0 {name=l98 sig_type=std_logic lab=SB3}
C {lab_pin.sym} -370 170 0 0 {name=l99 sig_type=std_logic lab=U0}
C {lab_pin.sym} -370 190 0 0 {name=l100 sig_type=std_logic lab=U1}
C {lab_pin.sym} -370 210 0 0 {name=l101 sig_type=std_logic lab=U2}
C {lab_pin.sym} -370 230 0 0 {name=l102 sig_type=std_logic lab=U3}
C {lab_pin.sym} -370 250 0 0 {name=l103 sig_type=std_logic lab=UB0}
C {lab_pin.sym} -370 270 0 0 {name=l104 sig_type=std_logic lab=UB1}
C {lab_pin.sym} -370 290 0 0 {name=l105 sig_type=std_logic lab=UB2}
C {lab_pin.sym} -370 310 0 0 {name=l106 sig_type=std_logic lab=UB3}
C {lab_pin.sym} -370 330 0 0 {name=l107 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} -370 350 0 0 {name=l108 sig_type=std_logic lab=HB}
C {lab_pin.sym} -30 -10 0 1 {name=l109 sig_type=std_logic lab=REFP}
C {lab_pin.sym} -200 -430 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -200 430 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {trim_tree/trim_selector.sym} 500 0 0 0 {name=XREFN}
C {lab_pin.sym} 330 -350 0 0 {name=l112 sig_type=std_logic lab=N0}
C {lab_pin.sym} 330 -330 0 0 {name=l113 sig_type=std_logic lab=N1}
C {lab_pin.sym} 330 -310 0 0 {name=l114 sig_type=std_logic lab=N2}
C {lab_pin.sym} 330 -290 0 0 {name=l115 sig_type=std_logic lab=N3}
C {lab_pin.sym} 330 -270 0 0 {name=l116 sig_type=std_logic lab=N4}
C {lab_pin.sym} 330 -250 0 0 {name=l117 sig_type=std_logic lab=N5}
C {lab_pin.sym} 330 -230 0 0 {name=l118 sig_type=std_logic lab=N6}
C {lab_pin.sym} 330 -210 0 0 {name=l119 sig_type=std_logic lab=N7}
C {lab_pin.sym} 330 -190 0 0 {name=l120 sig_type=std_logic lab=N8}
C {lab_pin.sym} 330 -170 0 0 {name=l121 sig_type=std_logic lab=N9}
C {lab_pin.sym} 330 -150 0 0 {name=l122 sig_type=std_logic lab=N10}
C {lab_pin.sym} 330 -130 0 0 {name=l123 sig_type=std_logic lab=N11}
C {lab_pin.sym} 330 -110 0 0 {name=l124 sig_type=std_logic lab=N12}
C {lab_pin.sym} 330 -90 0 0 {name=l125 sig_type=std_logic lab=N13}
C {lab_pin.sym} 330 -70 0 0 {name=l126 sig_type=std_logic lab=N14}
C {lab_pin.sym} 330 -50 0 0 {name=l127 sig_type=std_logic lab=N15}
C {lab_pin.sym} 330 -30 0 0 {name=l128 sig_type=std_logic lab=N16}
C {lab_pin.sym} 330 10 0 0 {name=l129 sig_type=std_logic lab=S0}
C {lab_pin.sym} 330 30 0 0 {name=l130 sig_type=std_logic lab=S1}
C {lab_pin.sym} 330 50 0 0 {name=l131 sig_type=std_logic lab=S2}
C {lab_pin.sym} 330 70 0 0 {name=l132 sig_type=std_logic lab=S3}
C {lab_pin.sym} 330 90 0 0 {name=l133 sig_type=std_logic lab=SB0}
C {lab_pin.sym} 330 110 0 0 {name=l134 sig_type=std_logic lab=SB1}
C {lab_pin.sym} 330 130 0 0 {name=l135 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 330 150 0 0 {name=l136 sig_type=std_logic lab=SB3}
C {lab_pin.sym} 330 170 0 0 {name=l137 sig_type=std_logic lab=U0}
C {lab_pin.sym} 330 190 0 0 {name=l138 sig_type=std_logic lab=U1}
C {lab_pin.sym} 330 210 0 0 {name=l139 sig_type=std_logic lab=U2}
C {lab_pin.sym} 330 230 0 0 {name=l140 sig_type=std_logic lab=U3}
C {lab_pin.sym} 330 250 0 0 {name=l141 sig_type=std_logic lab=UB0}
C {lab_pin.sym} 330 270 0 0 {name=l142 sig_type=std_logic lab=UB1}
C {lab_pin.sym} 330 290 0 0 {name=l143 sig_type=std_logic lab=UB2}
C {lab_pin.sym} 330 310 0 0 {name=l144 sig_type=std_logic lab=UB3}
C {lab_pin.sym} 330 330 0 0 {name=l145 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 330 350 0 0 {name=l146 sig_type=std_logic lab=HB}
C {lab_pin.sym} 670 -10 0 1 {name=l147 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 500 -430 0 0 {name=l148 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 430 0 0 {name=l149 sig_type=std_logic lab=VSS}
