v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator} -1780 -560 0 0 0.8 0.8 {}
T {signal replica of INP} -1700 -300 0 0 0.5 0.5 {}
T {pass gates, held on} -1660 -250 0 0 0.35 0.35 {}
T {trim selector load, held off} -1180 -250 0 0 0.35 0.35 {}
T {signal replica of INN} -1700 300 0 0 0.5 0.5 {}
T {pass gates, held on} -1660 350 0 0 0.35 0.35 {}
T {trim selector load, held off} -1180 350 0 0 0.35 0.35 {}
T {reset switches} -500 -260 0 0 0.5 0.5 {}
T {latch} -500 -20 0 0 0.5 0.5 {}
T {input stage and clocked tail} -500 560 0 0 0.5 0.5 {}
T {output inverters} 660 -100 0 0 0.5 0.5 {}
T {ready detector} 940 -100 0 0 0.5 0.5 {}
N -420 400 -460 400 {}
N -180 400 -220 400 {}
N 180 400 220 400 {}
N 420 400 460 400 {}
N -380 400 -340 400 {}
N -140 400 -100 400 {}
N 140 400 100 400 {}
N 380 400 340 400 {}
N -380 370 -380 330 {}
N -380 330 -260 330 {}
N -260 330 -140 330 {}
N -140 370 -140 330 {}
N 380 370 380 330 {}
N 380 330 260 330 {}
N 260 330 140 330 {}
N 140 370 140 330 {}
N -380 430 -380 470 {}
N -140 430 -140 470 {}
N 140 430 140 470 {}
N 380 430 380 470 {}
N -380 470 -260 470 {}
N -260 470 -140 470 {}
N -140 470 0 470 {}
N 0 470 140 470 {}
N 140 470 380 470 {}
N 0 470 0 520 {}
N -40 550 -80 550 {}
N 0 550 40 550 {}
N 0 580 0 610 {}
N -140 250 -140 330 {}
N 140 250 140 330 {}
N -140 220 -100 220 {}
N 140 220 100 220 {}
N -140 80 -100 80 {}
N 140 80 100 80 {}
N -140 110 -140 130 {}
N -140 130 -140 190 {}
N 140 110 140 170 {}
N 140 170 140 190 {}
N -180 80 -180 170 {}
N -180 170 -180 220 {}
N 180 80 180 130 {}
N 180 130 180 220 {}
N -140 130 -40 130 {}
N -40 130 180 130 {}
N -180 170 40 170 {}
N 40 170 140 170 {}
N -140 50 -140 20 {}
N 140 50 140 20 {}
N -140 20 0 20 {}
N 0 20 140 20 {}
N -440 -120 -480 -120 {}
N -400 -120 -360 -120 {}
N -400 -150 -400 -180 {}
N -400 -90 -400 -60 {}
N -220 -120 -260 -120 {}
N -180 -120 -140 -120 {}
N -180 -150 -180 -180 {}
N -180 -90 -180 -60 {}
N 220 -120 260 -120 {}
N 180 -120 140 -120 {}
N 180 -150 180 -180 {}
N 180 -90 180 -60 {}
N 440 -120 480 -120 {}
N 400 -120 360 -120 {}
N 400 -150 400 -180 {}
N 400 -90 400 -60 {}
N 700 80 700 140 {}
N 700 140 700 200 {}
N 740 110 740 140 {}
N 740 140 740 170 {}
N 700 140 660 140 {}
N 740 50 740 20 {}
N 740 230 740 260 {}
N 740 80 780 80 {}
N 740 200 780 200 {}
N 740 140 820 140 {}
N 700 360 700 420 {}
N 700 420 700 480 {}
N 740 390 740 420 {}
N 740 420 740 450 {}
N 700 420 660 420 {}
N 740 330 740 300 {}
N 740 510 740 540 {}
N 740 360 780 360 {}
N 740 480 780 480 {}
N 740 420 820 420 {}
N 1020 -10 1020 -40 {}
N 980 20 940 20 {}
N 980 110 940 110 {}
N 980 200 940 200 {}
N 1280 200 1320 200 {}
N 1020 20 1060 20 {}
N 1020 110 1060 110 {}
N 1020 200 1060 200 {}
N 1240 200 1200 200 {}
N 1020 50 1020 65 {}
N 1020 65 1020 80 {}
N 1020 140 1020 170 {}
N 1020 170 1240 170 {}
N 1240 170 1320 170 {}
N 1320 170 1400 170 {}
N 1020 230 1020 260 {}
N 1240 230 1240 260 {}
N 1020 260 1130 260 {}
N 1130 260 1240 260 {}
N 1130 260 1130 290 {}
N 1400 170 1400 140 {}
N 1400 140 1460 140 {}
N 1460 80 1460 140 {}
N 1460 140 1460 200 {}
N 1500 110 1500 140 {}
N 1500 140 1500 170 {}
N 1500 140 1580 140 {}
N 1500 50 1500 20 {}
N 1500 230 1500 260 {}
N 1500 80 1540 80 {}
N 1500 200 1540 200 {}
N -1620 -140 -1660 -140 {}
N -1580 -140 -1540 -140 {}
N -1580 -170 -1580 -200 {}
N -1580 -110 -1580 -80 {}
N -1380 -140 -1420 -140 {}
N -1340 -140 -1300 -140 {}
N -1340 -170 -1340 -200 {}
N -1340 -110 -1340 -80 {}
N -1140 -140 -1180 -140 {}
N -1100 -140 -1060 -140 {}
N -1100 -170 -1100 -200 {}
N -1100 -110 -1100 -80 {}
N -900 -140 -940 -140 {}
N -860 -140 -820 -140 {}
N -860 -170 -860 -200 {}
N -860 -110 -860 -80 {}
N -1620 30 -1660 30 {}
N -1580 30 -1540 30 {}
N -1580 0 -1580 -30 {}
N -1580 60 -1580 90 {}
N -1380 30 -1420 30 {}
N -1340 30 -1300 30 {}
N -1340 0 -1340 -30 {}
N -1340 60 -1340 90 {}
N -1140 30 -1180 30 {}
N -1100 30 -1060 30 {}
N -1100 0 -1100 -30 {}
N -1100 60 -1100 90 {}
N -900 30 -940 30 {}
N -860 30 -820 30 {}
N -860 0 -860 -30 {}
N -860 60 -860 90 {}
N -1620 200 -1660 200 {}
N -1580 200 -1540 200 {}
N -1580 170 -1580 140 {}
N -1580 230 -1580 260 {}
N -1380 200 -1420 200 {}
N -1340 200 -1300 200 {}
N -1340 170 -1340 140 {}
N -1340 230 -1340 260 {}
N -1140 200 -1180 200 {}
N -1100 200 -1060 200 {}
N -1100 170 -1100 140 {}
N -1100 230 -1100 260 {}
N -900 200 -940 200 {}
N -860 200 -820 200 {}
N -860 170 -860 140 {}
N -860 230 -860 260 {}
N -1620 460 -1660 460 {}
N -1580 460 -1540 460 {}
N -1580 430 -1580 400 {}
N -1580 490 -1580 520 {}
N -1380 460 -1420 460 {}
N -1340 460 -1300 460 {}
N -1340 430 -1340 400 {}
N -1340 490 -1340 520 {}
N -1140 460 -1180 460 {}
N -1100 460 -1060 460 {}
N -1100 430 -1100 400 {}
N -1100 490 -1100 520 {}
N -900 460 -940 460 {}
N -860 460 -820 460 {}
N -860 430 -860 400 {}
N -860 490 -860 520 {}
N -1620 630 -1660 630 {}
N -1580 630 -1540 630 {}
N -1580 600 -1580 570 {}
N -1580 660 -1580 690 {}
N -1380 630 -1420 630 {}
N -1340 630 -1300 630 {}
N -1340 600 -1340 570 {}
N -1340 660 -1340 690 {}
N -1140 630 -1180 630 {}
N -1100 630 -1060 630 {}
N -1100 600 -1100 570 {}
N -1100 660 -1100 690 {}
N -900 630 -940 630 {}
N -860 630 -820 630 {}
N -860 600 -860 570 {}
N -860 660 -860 690 {}
N -1620 800 -1660 800 {}
N -1580 800 -1540 800 {}
N -1580 770 -1580 740 {}
N -1580 830 -1580 860 {}
N -1380 800 -1420 800 {}
N -1340 800 -1300 800 {}
N -1340 770 -1340 740 {}
N -1340 830 -1340 860 {}
N -1140 800 -1180 800 {}
N -1100 800 -1060 800 {}
N -1100 770 -1100 740 {}
N -1100 830 -1100 860 {}
N -900 800 -940 800 {}
N -860 800 -820 800 {}
N -860 770 -860 740 {}
N -860 830 -860 860 {}
C {ipin.sym} -1800 -420 0 0 {name=p1 lab=INP}
C {ipin.sym} -1800 -380 0 0 {name=p2 lab=INN}
C {ipin.sym} -1800 -340 0 0 {name=p3 lab=REFP}
C {ipin.sym} -1800 -300 0 0 {name=p4 lab=REFN}
C {ipin.sym} -1800 -260 0 0 {name=p5 lab=CLK}
C {iopin.sym} -1800 -100 0 1 {name=p6 lab=VDD}
C {iopin.sym} -1800 -60 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 400 0 0 {name=M3
l=0.2u
w=6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 400 0 0 {name=M1
l=0.2u
w=6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 400 0 1 {name=M2
l=0.2u
w=6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 1 {name=M4
l=0.2u
w=6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -460 400 0 0 {name=l8 sig_type=std_logic lab=REFN}
C {lab_pin.sym} -220 400 0 0 {name=l9 sig_type=std_logic lab=INPI}
C {lab_pin.sym} 220 400 0 1 {name=l10 sig_type=std_logic lab=INNI}
C {lab_pin.sym} 460 400 0 1 {name=l11 sig_type=std_logic lab=REFP}
C {lab_pin.sym} -340 400 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -100 400 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 400 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 400 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -260 330 0 0 {name=l16 sig_type=std_logic lab=XP}
C {lab_wire.sym} 260 330 0 0 {name=l17 sig_type=std_logic lab=XN}
C {lab_wire.sym} -260 470 0 0 {name=l18 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 550 0 0 {name=MT
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -80 550 0 0 {name=l19 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 40 550 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 610 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 220 0 0 {name=M5
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 220 0 1 {name=M6
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 80 0 0 {name=M7
l=0.13u
w=1u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 80 0 1 {name=M8
l=0.13u
w=1u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -100 220 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 220 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -100 80 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 80 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_wire.sym} -40 130 0 0 {name=l26 sig_type=std_logic lab=QN}
C {lab_wire.sym} 40 170 0 0 {name=l27 sig_type=std_logic lab=QP}
C {lab_wire.sym} 0 20 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -120 0 0 {name=MR3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -480 -120 0 0 {name=l29 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -360 -120 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 -180 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 -60 0 0 {name=l32 sig_type=std_logic lab=XP}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -120 0 0 {name=MR1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -260 -120 0 0 {name=l33 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -140 -120 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 -180 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 -60 0 0 {name=l36 sig_type=std_logic lab=QN}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -120 0 1 {name=MR2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 260 -120 0 1 {name=l37 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 140 -120 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -180 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -60 0 1 {name=l40 sig_type=std_logic lab=QP}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -120 0 1 {name=MR4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 480 -120 0 1 {name=l41 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 360 -120 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -180 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -60 0 1 {name=l44 sig_type=std_logic lab=XN}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 80 0 0 {name=MI1P
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=MI1N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 660 140 0 0 {name=l45 sig_type=std_logic lab=QN}
C {lab_pin.sym} 740 20 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 260 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 80 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 200 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {opin.sym} 820 140 0 0 {name=p50 lab=OUTP}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 360 0 0 {name=MI2P
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 480 0 0 {name=MI2N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 660 420 0 0 {name=l51 sig_type=std_logic lab=QP}
C {lab_pin.sym} 740 300 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 540 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 360 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 480 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {opin.sym} 820 420 0 0 {name=p56 lab=OUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 20 0 0 {name=MN4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 110 0 0 {name=MN3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 200 0 1 {name=MN2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1020 -40 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 20 0 0 {name=l58 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 940 110 0 0 {name=l59 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 940 200 0 0 {name=l60 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1320 200 0 1 {name=l61 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1060 20 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 110 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 200 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 200 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1020 65 0 0 {name=l66 sig_type=std_logic lab=NS}
C {lab_wire.sym} 1320 170 0 0 {name=l67 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1130 290 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 80 0 0 {name=MRP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 200 0 0 {name=MRN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {opin.sym} 1580 140 0 0 {name=p69 lab=READY}
C {lab_pin.sym} 1500 20 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 260 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 80 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 200 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1600 -140 0 0 {name=R1PN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -1660 -140 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1540 -140 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1580 -200 0 0 {name=l76 sig_type=std_logic lab=INP}
C {lab_pin.sym} -1580 -80 0 0 {name=l77 sig_type=std_logic lab=R1P}
C {sg13g2_pr/sg13_lv_pmos.sym} -1360 -140 0 0 {name=R1PP
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -1420 -140 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1300 -140 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1340 -200 0 0 {name=l80 sig_type=std_logic lab=R1P}
C {lab_pin.sym} -1340 -80 0 0 {name=l81 sig_type=std_logic lab=INP}
C {sg13g2_pr/sg13_lv_nmos.sym} -1120 -140 0 0 {name=R1PDN
l=0.13u
w=1.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -1180 -140 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1060 -140 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1100 -200 0 0 {name=l84 sig_type=std_logic lab=INP}
C {lab_pin.sym} -1100 -80 0 0 {name=l85 sig_type=std_logic lab=R1P}
C {sg13g2_pr/sg13_lv_pmos.sym} -880 -140 0 0 {name=R1PDP
l=0.13u
w=3.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -940 -140 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -820 -140 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -860 -200 0 0 {name=l88 sig_type=std_logic lab=R1P}
C {lab_pin.sym} -860 -80 0 0 {name=l89 sig_type=std_logic lab=INP}
C {sg13g2_pr/sg13_lv_nmos.sym} -1600 30 0 0 {name=R2PN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -1660 30 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1540 30 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1580 -30 0 0 {name=l92 sig_type=std_logic lab=R1P}
C {lab_pin.sym} -1580 90 0 0 {name=l93 sig_type=std_logic lab=R2P}
C {sg13g2_pr/sg13_lv_pmos.sym} -1360 30 0 0 {name=R2PP
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -1420 30 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1300 30 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1340 -30 0 0 {name=l96 sig_type=std_logic lab=R2P}
C {lab_pin.sym} -1340 90 0 0 {name=l97 sig_type=std_logic lab=R1P}
C {sg13g2_pr/sg13_lv_nmos.sym} -1120 30 0 0 {name=R2PDN
l=0.13u
w=1.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -1180 30 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1060 30 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1100 -30 0 0 {name=l100 sig_type=std_logic lab=INP}
C {lab_pin.sym} -1100 90 0 0 {name=l101 sig_type=std_logic lab=R2P}
C {sg13g2_pr/sg13_lv_pmos.sym} -880 30 0 0 {name=R2PDP
l=0.13u
w=3.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -940 30 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -820 30 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -860 -30 0 0 {name=l104 sig_type=std_logic lab=R2P}
C {lab_pin.sym} -860 90 0 0 {name=l105 sig_type=std_logic lab=INP}
C {sg13g2_pr/sg13_lv_nmos.sym} -1600 200 0 0 {name=R3PN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -1660 200 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1540 200 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1580 140 0 0 {name=l108 sig_type=std_logic lab=R2P}
C {lab_pin.sym} -1580 260 0 0 {name=l109 sig_type=std_logic lab=INPI}
C {sg13g2_pr/sg13_lv_pmos.sym} -1360 200 0 0 {name=R3PP
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -1420 200 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1300 200 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1340 140 0 0 {name=l112 sig_type=std_logic lab=INPI}
C {lab_pin.sym} -1340 260 0 0 {name=l113 sig_type=std_logic lab=R2P}
C {sg13g2_pr/sg13_lv_nmos.sym} -1120 200 0 0 {name=R3PDN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -1180 200 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1060 200 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1100 140 0 0 {name=l116 sig_type=std_logic lab=INP}
C {lab_pin.sym} -1100 260 0 0 {name=l117 sig_type=std_logic lab=INPI}
C {sg13g2_pr/sg13_lv_pmos.sym} -880 200 0 0 {name=R3PDP
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -940 200 0 0 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -820 200 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -860 140 0 0 {name=l120 sig_type=std_logic lab=INPI}
C {lab_pin.sym} -860 260 0 0 {name=l121 sig_type=std_logic lab=INP}
C {sg13g2_pr/sg13_lv_nmos.sym} -1600 460 0 0 {name=R1NN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -1660 460 0 0 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1540 460 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1580 400 0 0 {name=l124 sig_type=std_logic lab=INN}
C {lab_pin.sym} -1580 520 0 0 {name=l125 sig_type=std_logic lab=R1N}
C {sg13g2_pr/sg13_lv_pmos.sym} -1360 460 0 0 {name=R1NP
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -1420 460 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1300 460 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1340 400 0 0 {name=l128 sig_type=std_logic lab=R1N}
C {lab_pin.sym} -1340 520 0 0 {name=l129 sig_type=std_logic lab=INN}
C {sg13g2_pr/sg13_lv_nmos.sym} -1120 460 0 0 {name=R1NDN
l=0.13u
w=1.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -1180 460 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1060 460 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1100 400 0 0 {name=l132 sig_type=std_logic lab=INN}
C {lab_pin.sym} -1100 520 0 0 {name=l133 sig_type=std_logic lab=R1N}
C {sg13g2_pr/sg13_lv_pmos.sym} -880 460 0 0 {name=R1NDP
l=0.13u
w=3.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -940 460 0 0 {name=l134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -820 460 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -860 400 0 0 {name=l136 sig_type=std_logic lab=R1N}
C {lab_pin.sym} -860 520 0 0 {name=l137 sig_type=std_logic lab=INN}
C {sg13g2_pr/sg13_lv_nmos.sym} -1600 630 0 0 {name=R2NN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -1660 630 0 0 {name=l138 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1540 630 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1580 570 0 0 {name=l140 sig_type=std_logic lab=R1N}
C {lab_pin.sym} -1580 690 0 0 {name=l141 sig_type=std_logic lab=R2N}
C {sg13g2_pr/sg13_lv_pmos.sym} -1360 630 0 0 {name=R2NP
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -1420 630 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1300 630 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1340 570 0 0 {name=l144 sig_type=std_logic lab=R2N}
C {lab_pin.sym} -1340 690 0 0 {name=l145 sig_type=std_logic lab=R1N}
C {sg13g2_pr/sg13_lv_nmos.sym} -1120 630 0 0 {name=R2NDN
l=0.13u
w=1.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -1180 630 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1060 630 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1100 570 0 0 {name=l148 sig_type=std_logic lab=INN}
C {lab_pin.sym} -1100 690 0 0 {name=l149 sig_type=std_logic lab=R2N}
C {sg13g2_pr/sg13_lv_pmos.sym} -880 630 0 0 {name=R2NDP
l=0.13u
w=3.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -940 630 0 0 {name=l150 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -820 630 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -860 570 0 0 {name=l152 sig_type=std_logic lab=R2N}
C {lab_pin.sym} -860 690 0 0 {name=l153 sig_type=std_logic lab=INN}
C {sg13g2_pr/sg13_lv_nmos.sym} -1600 800 0 0 {name=R3NN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -1660 800 0 0 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1540 800 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1580 740 0 0 {name=l156 sig_type=std_logic lab=R2N}
C {lab_pin.sym} -1580 860 0 0 {name=l157 sig_type=std_logic lab=INNI}
C {sg13g2_pr/sg13_lv_pmos.sym} -1360 800 0 0 {name=R3NP
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -1420 800 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1300 800 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1340 740 0 0 {name=l160 sig_type=std_logic lab=INNI}
C {lab_pin.sym} -1340 860 0 0 {name=l161 sig_type=std_logic lab=R2N}
C {sg13g2_pr/sg13_lv_nmos.sym} -1120 800 0 0 {name=R3NDN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -1180 800 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1060 800 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1100 740 0 0 {name=l164 sig_type=std_logic lab=INN}
C {lab_pin.sym} -1100 860 0 0 {name=l165 sig_type=std_logic lab=INNI}
C {sg13g2_pr/sg13_lv_pmos.sym} -880 800 0 0 {name=R3NDP
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -940 800 0 0 {name=l166 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -820 800 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -860 740 0 0 {name=l168 sig_type=std_logic lab=INNI}
C {lab_pin.sym} -860 860 0 0 {name=l169 sig_type=std_logic lab=INN}
