v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator slice} -400 -560 0 0 0.8 0.8 {}
T {the trim tree selects REFP and REFN from the unit taps} -400 -500 0 0 0.4 0.4 {}
C {trim_tree/trim_tree.sym} 0 0 0 0 {name=x2}
C {lab_pin.sym} -140 -400 0 0 {name=l1 sig_type=std_logic lab=P0}
C {lab_pin.sym} -140 -40 0 0 {name=l2 sig_type=std_logic lab=N0}
C {lab_pin.sym} -140 -380 0 0 {name=l3 sig_type=std_logic lab=P1}
C {lab_pin.sym} -140 -20 0 0 {name=l4 sig_type=std_logic lab=N1}
C {lab_pin.sym} -140 -360 0 0 {name=l5 sig_type=std_logic lab=P2}
C {lab_pin.sym} -140 0 0 0 {name=l6 sig_type=std_logic lab=N2}
C {lab_pin.sym} -140 -340 0 0 {name=l7 sig_type=std_logic lab=P3}
C {lab_pin.sym} -140 20 0 0 {name=l8 sig_type=std_logic lab=N3}
C {lab_pin.sym} -140 -320 0 0 {name=l9 sig_type=std_logic lab=P4}
C {lab_pin.sym} -140 40 0 0 {name=l10 sig_type=std_logic lab=N4}
C {lab_pin.sym} -140 -300 0 0 {name=l11 sig_type=std_logic lab=P5}
C {lab_pin.sym} -140 60 0 0 {name=l12 sig_type=std_logic lab=N5}
C {lab_pin.sym} -140 -280 0 0 {name=l13 sig_type=std_logic lab=P6}
C {lab_pin.sym} -140 80 0 0 {name=l14 sig_type=std_logic lab=N6}
C {lab_pin.sym} -140 -260 0 0 {name=l15 sig_type=std_logic lab=P7}
C {lab_pin.sym} -140 100 0 0 {name=l16 sig_type=std_logic lab=N7}
C {lab_pin.sym} -140 -240 0 0 {name=l17 sig_type=std_logic lab=P8}
C {lab_pin.sym} -140 120 0 0 {name=l18 sig_type=std_logic lab=N8}
C {lab_pin.sym} -140 -220 0 0 {name=l19 sig_type=std_logic lab=P9}
C {lab_pin.sym} -140 140 0 0 {name=l20 sig_type=std_logic lab=N9}
C {lab_pin.sym} -140 -200 0 0 {name=l21 sig_type=std_logic lab=P10}
C {lab_pin.sym} -140 160 0 0 {name=l22 sig_type=std_logic lab=N10}
C {lab_pin.sym} -140 -180 0 0 {name=l23 sig_type=std_logic lab=P11}
C {lab_pin.sym} -140 180 0 0 {name=l24 sig_type=std_logic lab=N11}
C {lab_pin.sym} -140 -160 0 0 {name=l25 sig_type=std_logic lab=P12}
C {lab_pin.sym} -140 200 0 0 {name=l26 sig_type=std_logic lab=N12}
C {lab_pin.sym} -140 -140 0 0 {name=l27 sig_type=std_logic lab=P13}
C {lab_pin.sym} -140 220 0 0 {name=l28 sig_type=std_logic lab=N13}
C {lab_pin.sym} -140 -120 0 0 {name=l29 sig_type=std_logic lab=P14}
C {lab_pin.sym} -140 240 0 0 {name=l30 sig_type=std_logic lab=N14}
C {lab_pin.sym} -140 -100 0 0 {name=l31 sig_type=std_logic lab=P15}
C {lab_pin.sym} -140 260 0 0 {name=l32 sig_type=std_logic lab=N15}
C {lab_pin.sym} -140 -80 0 0 {name=l33 sig_type=std_logic lab=P16}
C {lab_pin.sym} -140 280 0 0 {name=l34 sig_type=std_logic lab=N16}
C {lab_pin.sym} -140 320 0 0 {name=l35 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} -140 340 0 0 {name=l36 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} -140 360 0 0 {name=l37 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} -140 380 0 0 {name=l38 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} -140 400 0 0 {name=l39 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 140 -60 0 1 {name=l40 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 140 -20 0 1 {name=l41 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 0 -450 3 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 450 1 0 {name=l43 sig_type=std_logic lab=VSS}
C {comparator/comparator.sym} 600 0 0 0 {name=x1}
C {lab_pin.sym} 460 -80 0 0 {name=l44 sig_type=std_logic lab=INP}
C {lab_pin.sym} 460 -40 0 0 {name=l45 sig_type=std_logic lab=INN}
C {lab_pin.sym} 460 0 0 0 {name=l46 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 460 40 0 0 {name=l47 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 460 80 0 0 {name=l48 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 740 -40 0 1 {name=l49 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 740 0 0 1 {name=l50 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 740 40 0 1 {name=l51 sig_type=std_logic lab=READY}
C {lab_pin.sym} 600 -140 3 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 140 1 0 {name=l53 sig_type=std_logic lab=VSS}
C {ipin.sym} -700 -440 0 0 {name=p1 lab=INP}
C {ipin.sym} -700 -420 0 0 {name=p2 lab=INN}
C {ipin.sym} -700 -400 0 0 {name=p3 lab=P0}
C {ipin.sym} -700 -380 0 0 {name=p4 lab=P1}
C {ipin.sym} -700 -360 0 0 {name=p5 lab=P2}
C {ipin.sym} -700 -340 0 0 {name=p6 lab=P3}
C {ipin.sym} -700 -320 0 0 {name=p7 lab=P4}
C {ipin.sym} -700 -300 0 0 {name=p8 lab=P5}
C {ipin.sym} -700 -280 0 0 {name=p9 lab=P6}
C {ipin.sym} -700 -260 0 0 {name=p10 lab=P7}
C {ipin.sym} -700 -240 0 0 {name=p11 lab=P8}
C {ipin.sym} -700 -220 0 0 {name=p12 lab=P9}
C {ipin.sym} -700 -200 0 0 {name=p13 lab=P10}
C {ipin.sym} -700 -180 0 0 {name=p14 lab=P11}
C {ipin.sym} -700 -160 0 0 {name=p15 lab=P12}
C {ipin.sym} -700 -140 0 0 {name=p16 lab=P13}
C {ipin.sym} -700 -120 0 0 {name=p17 lab=P14}
C {ipin.sym} -700 -100 0 0 {name=p18 lab=P15}
C {ipin.sym} -700 -80 0 0 {name=p19 lab=P16}
C {ipin.sym} -700 -60 0 0 {name=p20 lab=N0}
C {ipin.sym} -700 -40 0 0 {name=p21 lab=N1}
C {ipin.sym} -700 -20 0 0 {name=p22 lab=N2}
C {ipin.sym} -700 0 0 0 {name=p23 lab=N3}
C {ipin.sym} -700 20 0 0 {name=p24 lab=N4}
C {ipin.sym} -700 40 0 0 {name=p25 lab=N5}
C {ipin.sym} -700 60 0 0 {name=p26 lab=N6}
C {ipin.sym} -700 80 0 0 {name=p27 lab=N7}
C {ipin.sym} -700 100 0 0 {name=p28 lab=N8}
C {ipin.sym} -700 120 0 0 {name=p29 lab=N9}
C {ipin.sym} -700 140 0 0 {name=p30 lab=N10}
C {ipin.sym} -700 160 0 0 {name=p31 lab=N11}
C {ipin.sym} -700 180 0 0 {name=p32 lab=N12}
C {ipin.sym} -700 200 0 0 {name=p33 lab=N13}
C {ipin.sym} -700 220 0 0 {name=p34 lab=N14}
C {ipin.sym} -700 240 0 0 {name=p35 lab=N15}
C {ipin.sym} -700 260 0 0 {name=p36 lab=N16}
C {ipin.sym} -700 280 0 0 {name=p37 lab=TRIM0}
C {ipin.sym} -700 300 0 0 {name=p38 lab=TRIM1}
C {ipin.sym} -700 320 0 0 {name=p39 lab=TRIM2}
C {ipin.sym} -700 340 0 0 {name=p40 lab=TRIM3}
C {ipin.sym} -700 360 0 0 {name=p41 lab=TRIM4}
C {ipin.sym} -700 380 0 0 {name=p42 lab=CLK}
C {opin.sym} 1000 -100 0 0 {name=p43 lab=OUTP}
C {opin.sym} 1000 -60 0 0 {name=p44 lab=OUTN}
C {opin.sym} 1000 -20 0 0 {name=p45 lab=READY}
C {iopin.sym} 1000 60 0 0 {name=p46 lab=VDD}
C {iopin.sym} 1000 100 0 0 {name=p47 lab=VSS}
