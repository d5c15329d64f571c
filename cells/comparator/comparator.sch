v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by cells/comparator/draw_schematic.py} -1800 -960 0 0 0.3 0.3 {}
T {comparator} -1800 -920 0 0 0.8 0.8 {}
C {ipin.sym} -1800 -820 0 0 {name=p1 lab=INP}
C {ipin.sym} -1800 -790 0 0 {name=p2 lab=INN}
C {ipin.sym} -1800 -760 0 0 {name=p3 lab=REFP}
C {ipin.sym} -1800 -730 0 0 {name=p4 lab=REFN}
C {ipin.sym} -1800 -700 0 0 {name=p5 lab=CLK}
C {opin.sym} -1800 -670 0 0 {name=p6 lab=OUTP}
C {opin.sym} -1800 -640 0 0 {name=p7 lab=OUTN}
C {opin.sym} -1800 -610 0 0 {name=p8 lab=READY}
C {iopin.sym} -1800 -580 0 1 {name=p9 lab=VDD}
C {iopin.sym} -1800 -550 0 1 {name=p10 lab=VSS}
T {clock inverters and switch drive} -1500 -880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -760 0 0 {name=C1N
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -1420 -760 -1460 -760 {}
C {lab_pin.sym} -1460 -760 0 0 {name=l11 sig_type=std_logic lab=CLK}
N -1380 -790 -1380 -820 {}
C {lab_pin.sym} -1380 -820 0 0 {name=l12 sig_type=std_logic lab=CLKB}
N -1380 -730 -1380 -700 {}
C {lab_pin.sym} -1380 -700 0 0 {name=l13 sig_type=std_logic lab=VSS}
N -1380 -760 -1340 -760 {}
C {lab_pin.sym} -1340 -760 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1240 -760 0 0 {name=C1P
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -1260 -760 -1300 -760 {}
C {lab_pin.sym} -1300 -760 0 0 {name=l15 sig_type=std_logic lab=CLK}
N -1220 -790 -1220 -820 {}
C {lab_pin.sym} -1220 -820 0 0 {name=l16 sig_type=std_logic lab=VDD}
N -1220 -730 -1220 -700 {}
C {lab_pin.sym} -1220 -700 0 0 {name=l17 sig_type=std_logic lab=CLKB}
N -1220 -760 -1180 -760 {}
C {lab_pin.sym} -1180 -760 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1080 -760 0 0 {name=C2N
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -1100 -760 -1140 -760 {}
C {lab_pin.sym} -1140 -760 0 0 {name=l19 sig_type=std_logic lab=CLKB}
N -1060 -790 -1060 -820 {}
C {lab_pin.sym} -1060 -820 0 0 {name=l20 sig_type=std_logic lab=TCLK}
N -1060 -730 -1060 -700 {}
C {lab_pin.sym} -1060 -700 0 0 {name=l21 sig_type=std_logic lab=VSS}
N -1060 -760 -1020 -760 {}
C {lab_pin.sym} -1020 -760 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -920 -760 0 0 {name=C2P
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -940 -760 -980 -760 {}
C {lab_pin.sym} -980 -760 0 0 {name=l23 sig_type=std_logic lab=CLKB}
N -900 -790 -900 -820 {}
C {lab_pin.sym} -900 -820 0 0 {name=l24 sig_type=std_logic lab=VDD}
N -900 -730 -900 -700 {}
C {lab_pin.sym} -900 -700 0 0 {name=l25 sig_type=std_logic lab=TCLK}
N -900 -760 -860 -760 {}
C {lab_pin.sym} -860 -760 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -560 0 0 {name=S1N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -1420 -560 -1460 -560 {}
C {lab_pin.sym} -1460 -560 0 0 {name=l27 sig_type=std_logic lab=CLK}
N -1380 -590 -1380 -620 {}
C {lab_pin.sym} -1380 -620 0 0 {name=l28 sig_type=std_logic lab=SN}
N -1380 -530 -1380 -500 {}
C {lab_pin.sym} -1380 -500 0 0 {name=l29 sig_type=std_logic lab=VSS}
N -1380 -560 -1340 -560 {}
C {lab_pin.sym} -1340 -560 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1240 -560 0 0 {name=S2N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -1260 -560 -1300 -560 {}
C {lab_pin.sym} -1300 -560 0 0 {name=l31 sig_type=std_logic lab=READY}
N -1220 -590 -1220 -620 {}
C {lab_pin.sym} -1220 -620 0 0 {name=l32 sig_type=std_logic lab=SN}
N -1220 -530 -1220 -500 {}
C {lab_pin.sym} -1220 -500 0 0 {name=l33 sig_type=std_logic lab=VSS}
N -1220 -560 -1180 -560 {}
C {lab_pin.sym} -1180 -560 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1080 -560 0 0 {name=S1P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -1100 -560 -1140 -560 {}
C {lab_pin.sym} -1140 -560 0 0 {name=l35 sig_type=std_logic lab=READY}
N -1060 -590 -1060 -620 {}
C {lab_pin.sym} -1060 -620 0 0 {name=l36 sig_type=std_logic lab=VDD}
N -1060 -530 -1060 -500 {}
C {lab_pin.sym} -1060 -500 0 0 {name=l37 sig_type=std_logic lab=SS}
N -1060 -560 -1020 -560 {}
C {lab_pin.sym} -1020 -560 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -920 -560 0 0 {name=S2P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -940 -560 -980 -560 {}
C {lab_pin.sym} -980 -560 0 0 {name=l39 sig_type=std_logic lab=CLK}
N -900 -590 -900 -620 {}
C {lab_pin.sym} -900 -620 0 0 {name=l40 sig_type=std_logic lab=SS}
N -900 -530 -900 -500 {}
C {lab_pin.sym} -900 -500 0 0 {name=l41 sig_type=std_logic lab=SN}
N -900 -560 -860 -560 {}
C {lab_pin.sym} -860 -560 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -360 0 0 {name=S3N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -1420 -360 -1460 -360 {}
C {lab_pin.sym} -1460 -360 0 0 {name=l43 sig_type=std_logic lab=SN}
N -1380 -390 -1380 -420 {}
C {lab_pin.sym} -1380 -420 0 0 {name=l44 sig_type=std_logic lab=SWB}
N -1380 -330 -1380 -300 {}
C {lab_pin.sym} -1380 -300 0 0 {name=l45 sig_type=std_logic lab=VSS}
N -1380 -360 -1340 -360 {}
C {lab_pin.sym} -1340 -360 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1240 -360 0 0 {name=S3P
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -1260 -360 -1300 -360 {}
C {lab_pin.sym} -1300 -360 0 0 {name=l47 sig_type=std_logic lab=SN}
N -1220 -390 -1220 -420 {}
C {lab_pin.sym} -1220 -420 0 0 {name=l48 sig_type=std_logic lab=VDD}
N -1220 -330 -1220 -300 {}
C {lab_pin.sym} -1220 -300 0 0 {name=l49 sig_type=std_logic lab=SWB}
N -1220 -360 -1180 -360 {}
C {lab_pin.sym} -1180 -360 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1080 -360 0 0 {name=S4N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -1100 -360 -1140 -360 {}
C {lab_pin.sym} -1140 -360 0 0 {name=l51 sig_type=std_logic lab=VDD}
N -1060 -390 -1060 -420 {}
C {lab_pin.sym} -1060 -420 0 0 {name=l52 sig_type=std_logic lab=SN}
N -1060 -330 -1060 -300 {}
C {lab_pin.sym} -1060 -300 0 0 {name=l53 sig_type=std_logic lab=SW}
N -1060 -360 -1020 -360 {}
C {lab_pin.sym} -1020 -360 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -920 -360 0 0 {name=S4P
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -940 -360 -980 -360 {}
C {lab_pin.sym} -980 -360 0 0 {name=l55 sig_type=std_logic lab=VSS}
N -900 -390 -900 -420 {}
C {lab_pin.sym} -900 -420 0 0 {name=l56 sig_type=std_logic lab=SW}
N -900 -330 -900 -300 {}
C {lab_pin.sym} -900 -300 0 0 {name=l57 sig_type=std_logic lab=SN}
N -900 -360 -860 -360 {}
C {lab_pin.sym} -860 -360 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {sampling switches} -800 -880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -760 0 0 {name=HPN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -720 -760 -760 -760 {}
C {lab_pin.sym} -760 -760 0 0 {name=l59 sig_type=std_logic lab=SW}
N -680 -790 -680 -820 {}
C {lab_pin.sym} -680 -820 0 0 {name=l60 sig_type=std_logic lab=INP}
N -680 -730 -680 -700 {}
C {lab_pin.sym} -680 -700 0 0 {name=l61 sig_type=std_logic lab=HINP}
N -680 -760 -640 -760 {}
C {lab_pin.sym} -640 -760 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 -760 0 0 {name=HPP
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -560 -760 -600 -760 {}
C {lab_pin.sym} -600 -760 0 0 {name=l63 sig_type=std_logic lab=SWB}
N -520 -790 -520 -820 {}
C {lab_pin.sym} -520 -820 0 0 {name=l64 sig_type=std_logic lab=HINP}
N -520 -730 -520 -700 {}
C {lab_pin.sym} -520 -700 0 0 {name=l65 sig_type=std_logic lab=INP}
N -520 -760 -480 -760 {}
C {lab_pin.sym} -480 -760 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 -760 0 0 {name=HNN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -400 -760 -440 -760 {}
C {lab_pin.sym} -440 -760 0 0 {name=l67 sig_type=std_logic lab=SW}
N -360 -790 -360 -820 {}
C {lab_pin.sym} -360 -820 0 0 {name=l68 sig_type=std_logic lab=INN}
N -360 -730 -360 -700 {}
C {lab_pin.sym} -360 -700 0 0 {name=l69 sig_type=std_logic lab=HINN}
N -360 -760 -320 -760 {}
C {lab_pin.sym} -320 -760 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -760 0 0 {name=HNP
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -240 -760 -280 -760 {}
C {lab_pin.sym} -280 -760 0 0 {name=l71 sig_type=std_logic lab=SWB}
N -200 -790 -200 -820 {}
C {lab_pin.sym} -200 -820 0 0 {name=l72 sig_type=std_logic lab=HINN}
N -200 -730 -200 -700 {}
C {lab_pin.sym} -200 -700 0 0 {name=l73 sig_type=std_logic lab=INN}
N -200 -760 -160 -760 {}
C {lab_pin.sym} -160 -760 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -560 0 0 {name=HRPN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -720 -560 -760 -560 {}
C {lab_pin.sym} -760 -560 0 0 {name=l75 sig_type=std_logic lab=SW}
N -680 -590 -680 -620 {}
C {lab_pin.sym} -680 -620 0 0 {name=l76 sig_type=std_logic lab=REFP}
N -680 -530 -680 -500 {}
C {lab_pin.sym} -680 -500 0 0 {name=l77 sig_type=std_logic lab=HREFP}
N -680 -560 -640 -560 {}
C {lab_pin.sym} -640 -560 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 -560 0 0 {name=HRPP
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -560 -560 -600 -560 {}
C {lab_pin.sym} -600 -560 0 0 {name=l79 sig_type=std_logic lab=SWB}
N -520 -590 -520 -620 {}
C {lab_pin.sym} -520 -620 0 0 {name=l80 sig_type=std_logic lab=HREFP}
N -520 -530 -520 -500 {}
C {lab_pin.sym} -520 -500 0 0 {name=l81 sig_type=std_logic lab=REFP}
N -520 -560 -480 -560 {}
C {lab_pin.sym} -480 -560 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 -560 0 0 {name=HRNN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -400 -560 -440 -560 {}
C {lab_pin.sym} -440 -560 0 0 {name=l83 sig_type=std_logic lab=SW}
N -360 -590 -360 -620 {}
C {lab_pin.sym} -360 -620 0 0 {name=l84 sig_type=std_logic lab=REFN}
N -360 -530 -360 -500 {}
C {lab_pin.sym} -360 -500 0 0 {name=l85 sig_type=std_logic lab=HREFN}
N -360 -560 -320 -560 {}
C {lab_pin.sym} -320 -560 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -560 0 0 {name=HRNP
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -240 -560 -280 -560 {}
C {lab_pin.sym} -280 -560 0 0 {name=l87 sig_type=std_logic lab=SWB}
N -200 -590 -200 -620 {}
C {lab_pin.sym} -200 -620 0 0 {name=l88 sig_type=std_logic lab=HREFN}
N -200 -530 -200 -500 {}
C {lab_pin.sym} -200 -500 0 0 {name=l89 sig_type=std_logic lab=REFN}
N -200 -560 -160 -560 {}
C {lab_pin.sym} -160 -560 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {hold capacitors} -100 -880 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 -760 0 0 {name=CHP1
model=cap_cmim
w=2u
l=2u
m=1
spiceprefix=X}
N 0 -790 0 -820 {}
C {lab_pin.sym} 0 -820 0 0 {name=l91 sig_type=std_logic lab=HINP}
N 0 -730 0 -700 {}
C {lab_pin.sym} 0 -700 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 160 -760 0 0 {name=CHP2
model=cap_cmim
w=2u
l=2u
m=1
spiceprefix=X}
N 160 -790 160 -820 {}
C {lab_pin.sym} 160 -820 0 0 {name=l93 sig_type=std_logic lab=HINP}
N 160 -730 160 -700 {}
C {lab_pin.sym} 160 -700 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 -760 0 0 {name=CHN1
model=cap_cmim
w=2u
l=2u
m=1
spiceprefix=X}
N 320 -790 320 -820 {}
C {lab_pin.sym} 320 -820 0 0 {name=l95 sig_type=std_logic lab=HINN}
N 320 -730 320 -700 {}
C {lab_pin.sym} 320 -700 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 480 -760 0 0 {name=CHN2
model=cap_cmim
w=2u
l=2u
m=1
spiceprefix=X}
N 480 -790 480 -820 {}
C {lab_pin.sym} 480 -820 0 0 {name=l97 sig_type=std_logic lab=HINN}
N 480 -730 480 -700 {}
C {lab_pin.sym} 480 -700 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -560 0 0 {name=CHRP1
model=cap_cmim
w=2u
l=2u
m=1
spiceprefix=X}
N 0 -590 0 -620 {}
C {lab_pin.sym} 0 -620 0 0 {name=l99 sig_type=std_logic lab=HREFP}
N 0 -530 0 -500 {}
C {lab_pin.sym} 0 -500 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 160 -560 0 0 {name=CHRP2
model=cap_cmim
w=2u
l=2u
m=1
spiceprefix=X}
N 160 -590 160 -620 {}
C {lab_pin.sym} 160 -620 0 0 {name=l101 sig_type=std_logic lab=HREFP}
N 160 -530 160 -500 {}
C {lab_pin.sym} 160 -500 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 -560 0 0 {name=CHRN1
model=cap_cmim
w=2u
l=2u
m=1
spiceprefix=X}
N 320 -590 320 -620 {}
C {lab_pin.sym} 320 -620 0 0 {name=l103 sig_type=std_logic lab=HREFN}
N 320 -530 320 -500 {}
C {lab_pin.sym} 320 -500 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 480 -560 0 0 {name=CHRN2
model=cap_cmim
w=2u
l=2u
m=1
spiceprefix=X}
N 480 -590 480 -620 {}
C {lab_pin.sym} 480 -620 0 0 {name=l105 sig_type=std_logic lab=HREFN}
N 480 -530 480 -500 {}
C {lab_pin.sym} 480 -500 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {input pairs and clocked tail} 600 -880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -760 0 0 {name=MT
l=0.13u
w=4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 680 -760 640 -760 {}
C {lab_pin.sym} 640 -760 0 0 {name=l107 sig_type=std_logic lab=TCLK}
N 720 -790 720 -820 {}
C {lab_pin.sym} 720 -820 0 0 {name=l108 sig_type=std_logic lab=TAIL}
N 720 -730 720 -700 {}
C {lab_pin.sym} 720 -700 0 0 {name=l109 sig_type=std_logic lab=VSS}
N 720 -760 760 -760 {}
C {lab_pin.sym} 760 -760 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -760 0 0 {name=M1
l=0.3u
w=5u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 840 -760 800 -760 {}
C {lab_pin.sym} 800 -760 0 0 {name=l111 sig_type=std_logic lab=HINP}
N 880 -790 880 -820 {}
C {lab_pin.sym} 880 -820 0 0 {name=l112 sig_type=std_logic lab=XP}
N 880 -730 880 -700 {}
C {lab_pin.sym} 880 -700 0 0 {name=l113 sig_type=std_logic lab=TAIL}
N 880 -760 920 -760 {}
C {lab_pin.sym} 920 -760 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -760 0 0 {name=M2
l=0.3u
w=5u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1000 -760 960 -760 {}
C {lab_pin.sym} 960 -760 0 0 {name=l115 sig_type=std_logic lab=HINN}
N 1040 -790 1040 -820 {}
C {lab_pin.sym} 1040 -820 0 0 {name=l116 sig_type=std_logic lab=XN}
N 1040 -730 1040 -700 {}
C {lab_pin.sym} 1040 -700 0 0 {name=l117 sig_type=std_logic lab=TAIL}
N 1040 -760 1080 -760 {}
C {lab_pin.sym} 1080 -760 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -760 0 0 {name=M3
l=0.3u
w=5u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1160 -760 1120 -760 {}
C {lab_pin.sym} 1120 -760 0 0 {name=l119 sig_type=std_logic lab=HREFN}
N 1200 -790 1200 -820 {}
C {lab_pin.sym} 1200 -820 0 0 {name=l120 sig_type=std_logic lab=XP}
N 1200 -730 1200 -700 {}
C {lab_pin.sym} 1200 -700 0 0 {name=l121 sig_type=std_logic lab=TAIL}
N 1200 -760 1240 -760 {}
C {lab_pin.sym} 1240 -760 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -560 0 0 {name=M4
l=0.3u
w=5u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 680 -560 640 -560 {}
C {lab_pin.sym} 640 -560 0 0 {name=l123 sig_type=std_logic lab=HREFP}
N 720 -590 720 -620 {}
C {lab_pin.sym} 720 -620 0 0 {name=l124 sig_type=std_logic lab=XN}
N 720 -530 720 -500 {}
C {lab_pin.sym} 720 -500 0 0 {name=l125 sig_type=std_logic lab=TAIL}
N 720 -560 760 -560 {}
C {lab_pin.sym} 760 -560 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {latch and reset switches} 1300 -880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -760 0 0 {name=M5
l=0.13u
w=1.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1380 -760 1340 -760 {}
C {lab_pin.sym} 1340 -760 0 0 {name=l127 sig_type=std_logic lab=QP}
N 1420 -790 1420 -820 {}
C {lab_pin.sym} 1420 -820 0 0 {name=l128 sig_type=std_logic lab=QN}
N 1420 -730 1420 -700 {}
C {lab_pin.sym} 1420 -700 0 0 {name=l129 sig_type=std_logic lab=XP}
N 1420 -760 1460 -760 {}
C {lab_pin.sym} 1460 -760 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -760 0 0 {name=M6
l=0.13u
w=1.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1540 -760 1500 -760 {}
C {lab_pin.sym} 1500 -760 0 0 {name=l131 sig_type=std_logic lab=QN}
N 1580 -790 1580 -820 {}
C {lab_pin.sym} 1580 -820 0 0 {name=l132 sig_type=std_logic lab=QP}
N 1580 -730 1580 -700 {}
C {lab_pin.sym} 1580 -700 0 0 {name=l133 sig_type=std_logic lab=XN}
N 1580 -760 1620 -760 {}
C {lab_pin.sym} 1620 -760 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -760 0 0 {name=M7
l=0.13u
w=0.6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1700 -760 1660 -760 {}
C {lab_pin.sym} 1660 -760 0 0 {name=l135 sig_type=std_logic lab=QP}
N 1740 -790 1740 -820 {}
C {lab_pin.sym} 1740 -820 0 0 {name=l136 sig_type=std_logic lab=VDD}
N 1740 -730 1740 -700 {}
C {lab_pin.sym} 1740 -700 0 0 {name=l137 sig_type=std_logic lab=QN}
N 1740 -760 1780 -760 {}
C {lab_pin.sym} 1780 -760 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -760 0 0 {name=M8
l=0.13u
w=0.6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1860 -760 1820 -760 {}
C {lab_pin.sym} 1820 -760 0 0 {name=l139 sig_type=std_logic lab=QN}
N 1900 -790 1900 -820 {}
C {lab_pin.sym} 1900 -820 0 0 {name=l140 sig_type=std_logic lab=VDD}
N 1900 -730 1900 -700 {}
C {lab_pin.sym} 1900 -700 0 0 {name=l141 sig_type=std_logic lab=QP}
N 1900 -760 1940 -760 {}
C {lab_pin.sym} 1940 -760 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -560 0 0 {name=MR1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1380 -560 1340 -560 {}
C {lab_pin.sym} 1340 -560 0 0 {name=l143 sig_type=std_logic lab=TCLK}
N 1420 -590 1420 -620 {}
C {lab_pin.sym} 1420 -620 0 0 {name=l144 sig_type=std_logic lab=VDD}
N 1420 -530 1420 -500 {}
C {lab_pin.sym} 1420 -500 0 0 {name=l145 sig_type=std_logic lab=QN}
N 1420 -560 1460 -560 {}
C {lab_pin.sym} 1460 -560 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -560 0 0 {name=MR2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1540 -560 1500 -560 {}
C {lab_pin.sym} 1500 -560 0 0 {name=l147 sig_type=std_logic lab=TCLK}
N 1580 -590 1580 -620 {}
C {lab_pin.sym} 1580 -620 0 0 {name=l148 sig_type=std_logic lab=VDD}
N 1580 -530 1580 -500 {}
C {lab_pin.sym} 1580 -500 0 0 {name=l149 sig_type=std_logic lab=QP}
N 1580 -560 1620 -560 {}
C {lab_pin.sym} 1620 -560 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -560 0 0 {name=MR3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1700 -560 1660 -560 {}
C {lab_pin.sym} 1660 -560 0 0 {name=l151 sig_type=std_logic lab=TCLK}
N 1740 -590 1740 -620 {}
C {lab_pin.sym} 1740 -620 0 0 {name=l152 sig_type=std_logic lab=VDD}
N 1740 -530 1740 -500 {}
C {lab_pin.sym} 1740 -500 0 0 {name=l153 sig_type=std_logic lab=XP}
N 1740 -560 1780 -560 {}
C {lab_pin.sym} 1780 -560 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -560 0 0 {name=MR4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1860 -560 1820 -560 {}
C {lab_pin.sym} 1820 -560 0 0 {name=l155 sig_type=std_logic lab=TCLK}
N 1900 -590 1900 -620 {}
C {lab_pin.sym} 1900 -620 0 0 {name=l156 sig_type=std_logic lab=VDD}
N 1900 -530 1900 -500 {}
C {lab_pin.sym} 1900 -500 0 0 {name=l157 sig_type=std_logic lab=XN}
N 1900 -560 1940 -560 {}
C {lab_pin.sym} 1940 -560 0 1 {name=l158 sig_type=std_logic lab=VDD}
T {output inverters and ready detector} 2000 -880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -760 0 0 {name=MI1N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2080 -760 2040 -760 {}
C {lab_pin.sym} 2040 -760 0 0 {name=l159 sig_type=std_logic lab=QN}
N 2120 -790 2120 -820 {}
C {lab_pin.sym} 2120 -820 0 0 {name=l160 sig_type=std_logic lab=OUTP}
N 2120 -730 2120 -700 {}
C {lab_pin.sym} 2120 -700 0 0 {name=l161 sig_type=std_logic lab=VSS}
N 2120 -760 2160 -760 {}
C {lab_pin.sym} 2160 -760 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 -760 0 0 {name=MI1P
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2240 -760 2200 -760 {}
C {lab_pin.sym} 2200 -760 0 0 {name=l163 sig_type=std_logic lab=QN}
N 2280 -790 2280 -820 {}
C {lab_pin.sym} 2280 -820 0 0 {name=l164 sig_type=std_logic lab=VDD}
N 2280 -730 2280 -700 {}
C {lab_pin.sym} 2280 -700 0 0 {name=l165 sig_type=std_logic lab=OUTP}
N 2280 -760 2320 -760 {}
C {lab_pin.sym} 2320 -760 0 1 {name=l166 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 -760 0 0 {name=MI2N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2400 -760 2360 -760 {}
C {lab_pin.sym} 2360 -760 0 0 {name=l167 sig_type=std_logic lab=QP}
N 2440 -790 2440 -820 {}
C {lab_pin.sym} 2440 -820 0 0 {name=l168 sig_type=std_logic lab=OUTN}
N 2440 -730 2440 -700 {}
C {lab_pin.sym} 2440 -700 0 0 {name=l169 sig_type=std_logic lab=VSS}
N 2440 -760 2480 -760 {}
C {lab_pin.sym} 2480 -760 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 -760 0 0 {name=MI2P
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2560 -760 2520 -760 {}
C {lab_pin.sym} 2520 -760 0 0 {name=l171 sig_type=std_logic lab=QP}
N 2600 -790 2600 -820 {}
C {lab_pin.sym} 2600 -820 0 0 {name=l172 sig_type=std_logic lab=VDD}
N 2600 -730 2600 -700 {}
C {lab_pin.sym} 2600 -700 0 0 {name=l173 sig_type=std_logic lab=OUTN}
N 2600 -760 2640 -760 {}
C {lab_pin.sym} 2640 -760 0 1 {name=l174 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -560 0 0 {name=MN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2080 -560 2040 -560 {}
C {lab_pin.sym} 2040 -560 0 0 {name=l175 sig_type=std_logic lab=OUTP}
N 2120 -590 2120 -620 {}
C {lab_pin.sym} 2120 -620 0 0 {name=l176 sig_type=std_logic lab=NR}
N 2120 -530 2120 -500 {}
C {lab_pin.sym} 2120 -500 0 0 {name=l177 sig_type=std_logic lab=VSS}
N 2120 -560 2160 -560 {}
C {lab_pin.sym} 2160 -560 0 1 {name=l178 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 -560 0 0 {name=MN2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2240 -560 2200 -560 {}
C {lab_pin.sym} 2200 -560 0 0 {name=l179 sig_type=std_logic lab=OUTN}
N 2280 -590 2280 -620 {}
C {lab_pin.sym} 2280 -620 0 0 {name=l180 sig_type=std_logic lab=NR}
N 2280 -530 2280 -500 {}
C {lab_pin.sym} 2280 -500 0 0 {name=l181 sig_type=std_logic lab=VSS}
N 2280 -560 2320 -560 {}
C {lab_pin.sym} 2320 -560 0 1 {name=l182 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 -560 0 0 {name=MN3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2400 -560 2360 -560 {}
C {lab_pin.sym} 2360 -560 0 0 {name=l183 sig_type=std_logic lab=OUTP}
N 2440 -590 2440 -620 {}
C {lab_pin.sym} 2440 -620 0 0 {name=l184 sig_type=std_logic lab=NS}
N 2440 -530 2440 -500 {}
C {lab_pin.sym} 2440 -500 0 0 {name=l185 sig_type=std_logic lab=NR}
N 2440 -560 2480 -560 {}
C {lab_pin.sym} 2480 -560 0 1 {name=l186 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 -560 0 0 {name=MN4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2560 -560 2520 -560 {}
C {lab_pin.sym} 2520 -560 0 0 {name=l187 sig_type=std_logic lab=OUTN}
N 2600 -590 2600 -620 {}
C {lab_pin.sym} 2600 -620 0 0 {name=l188 sig_type=std_logic lab=VDD}
N 2600 -530 2600 -500 {}
C {lab_pin.sym} 2600 -500 0 0 {name=l189 sig_type=std_logic lab=NS}
N 2600 -560 2640 -560 {}
C {lab_pin.sym} 2640 -560 0 1 {name=l190 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -360 0 0 {name=MRN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2080 -360 2040 -360 {}
C {lab_pin.sym} 2040 -360 0 0 {name=l191 sig_type=std_logic lab=NR}
N 2120 -390 2120 -420 {}
C {lab_pin.sym} 2120 -420 0 0 {name=l192 sig_type=std_logic lab=READY}
N 2120 -330 2120 -300 {}
C {lab_pin.sym} 2120 -300 0 0 {name=l193 sig_type=std_logic lab=VSS}
N 2120 -360 2160 -360 {}
C {lab_pin.sym} 2160 -360 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 -360 0 0 {name=MRP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2240 -360 2200 -360 {}
C {lab_pin.sym} 2200 -360 0 0 {name=l195 sig_type=std_logic lab=NR}
N 2280 -390 2280 -420 {}
C {lab_pin.sym} 2280 -420 0 0 {name=l196 sig_type=std_logic lab=VDD}
N 2280 -330 2280 -300 {}
C {lab_pin.sym} 2280 -300 0 0 {name=l197 sig_type=std_logic lab=READY}
N 2280 -360 2320 -360 {}
C {lab_pin.sym} 2320 -360 0 1 {name=l198 sig_type=std_logic lab=VDD}
