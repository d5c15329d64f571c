v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ladder} -1000 -640 0 0 0.8 0.8 {}
T {PD switch, gate high opens it} 120 -560 0 0 0.35 0.35 {}
T {upper end section, 59 units} 120 -400 0 0 0.35 0.35 {}
T {centre section, 36 units above VCM} 120 -200 0 0 0.35 0.35 {}
T {centre section, 36 units below VCM} 120 0 0 0 0.35 0.35 {}
T {lower end section, 59 units} 120 200 0 0 0.35 0.35 {}
T {always-on foot device} 120 360 0 0 0.35 0.35 {}
N 0 -410 0 -430 {lab=TOP,UP[58:1]}
N 0 -350 0 -330 {lab=UP[58:1],TP36}
N 0 -210 0 -230 {lab=TP36,TP35,TP34,TP33,TP32,TP31,TP30,TP29,TP28,TP27,TP26,TP25,TP24,TP23,TP22,TP21,TP20,TP19,TP18,TP17,TP16,TP15,TP14,TP13,TP12,TP11,TP10,TP9,TP8,TP7,TP6,TP5,TP4,TP3,TP2,TP1}
N 0 -150 0 -130 {lab=TP35,TP34,TP33,TP32,TP31,TP30,TP29,TP28,TP27,TP26,TP25,TP24,TP23,TP22,TP21,TP20,TP19,TP18,TP17,TP16,TP15,TP14,TP13,TP12,TP11,TP10,TP9,TP8,TP7,TP6,TP5,TP4,TP3,TP2,TP1,VCM}
N 0 -10 0 -30 {lab=TN35,TN34,TN33,TN32,TN31,TN30,TN29,TN28,TN27,TN26,TN25,TN24,TN23,TN22,TN21,TN20,TN19,TN18,TN17,TN16,TN15,TN14,TN13,TN12,TN11,TN10,TN9,TN8,TN7,TN6,TN5,TN4,TN3,TN2,TN1,VCM}
N 0 50 0 70 {lab=TN36,TN35,TN34,TN33,TN32,TN31,TN30,TN29,TN28,TN27,TN26,TN25,TN24,TN23,TN22,TN21,TN20,TN19,TN18,TN17,TN16,TN15,TN14,TN13,TN12,TN11,TN10,TN9,TN8,TN7,TN6,TN5,TN4,TN3,TN2,TN1}
N 0 190 0 170 {lab=TN36,DOWN[58:1]}
N 0 250 0 270 {lab=DOWN[58:1],BOT}
N 20 -550 20 -580 {lab=VDD}
N 20 -490 20 -460 {lab=TOP}
N -20 -520 -60 -520 {lab=PD}
N 20 -520 60 -520 {lab=VDD}
N 20 410 20 380 {lab=BOT}
N 20 470 20 500 {lab=VSS}
N -20 440 -60 440 {lab=VDD}
N 20 440 60 440 {lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -380 0 0 {name=RT[59:1]
w=2.11u
l=1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
lvs_format="@name @pinlist @body @model w=@w l=@l"}
C {lab_pin.sym} 0 -430 0 0 {name=l1 sig_type=std_logic lab=TOP,UP[58:1]}
C {lab_pin.sym} 0 -330 0 0 {name=l2 sig_type=std_logic lab=UP[58:1],TP36}
C {sg13g2_pr/rppd.sym} 0 -180 0 0 {name=RP[36:1]
w=2.11u
l=1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
lvs_format="@name @pinlist @body @model w=@w l=@l"}
C {lab_pin.sym} 0 -230 0 0 {name=l3 sig_type=std_logic lab=TP36,TP35,TP34,TP33,TP32,TP31,TP30,TP29,TP28,TP27,TP26,TP25,TP24,TP23,TP22,TP21,TP20,TP19,TP18,TP17,TP16,TP15,TP14,TP13,TP12,TP11,TP10,TP9,TP8,TP7,TP6,TP5,TP4,TP3,TP2,TP1}
C {lab_pin.sym} 0 -130 0 0 {name=l4 sig_type=std_logic lab=TP35,TP34,TP33,TP32,TP31,TP30,TP29,TP28,TP27,TP26,TP25,TP24,TP23,TP22,TP21,TP20,TP19,TP18,TP17,TP16,TP15,TP14,TP13,TP12,TP11,TP10,TP9,TP8,TP7,TP6,TP5,TP4,TP3,TP2,TP1,VCM}
C {sg13g2_pr/rppd.sym} 0 20 0 0 {name=RN[36:1]
w=2.11u
l=1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
lvs_format="@name @pinlist @body @model w=@w l=@l"}
C {lab_pin.sym} 0 -30 0 0 {name=l5 sig_type=std_logic lab=TN35,TN34,TN33,TN32,TN31,TN30,TN29,TN28,TN27,TN26,TN25,TN24,TN23,TN22,TN21,TN20,TN19,TN18,TN17,TN16,TN15,TN14,TN13,TN12,TN11,TN10,TN9,TN8,TN7,TN6,TN5,TN4,TN3,TN2,TN1,VCM}
C {lab_pin.sym} 0 70 0 0 {name=l6 sig_type=std_logic lab=TN36,TN35,TN34,TN33,TN32,TN31,TN30,TN29,TN28,TN27,TN26,TN25,TN24,TN23,TN22,TN21,TN20,TN19,TN18,TN17,TN16,TN15,TN14,TN13,TN12,TN11,TN10,TN9,TN8,TN7,TN6,TN5,TN4,TN3,TN2,TN1}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=RB[59:1]
w=2.11u
l=1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
lvs_format="@name @pinlist @body @model w=@w l=@l"}
C {lab_pin.sym} 0 170 0 0 {name=l7 sig_type=std_logic lab=TN36,DOWN[58:1]}
C {lab_pin.sym} 0 270 0 0 {name=l8 sig_type=std_logic lab=DOWN[58:1],BOT}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -520 0 0 {name=SW
l=0.13u
w=12.8u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=FT
l=0.13u
w=4.2u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -580 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -460 0 0 {name=l10 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -60 -520 0 0 {name=l11 sig_type=std_logic lab=PD}
C {lab_pin.sym} 60 -520 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 380 0 0 {name=l13 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 20 500 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 440 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 440 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {ipin.sym} -960 -560 0 0 {name=p1 lab=PD}
C {iopin.sym} -960 -500 0 1 {name=p2 lab=VDD}
C {iopin.sym} -960 -460 0 1 {name=p3 lab=VSS}
C {opin.sym} -800 -560 0 0 {name=p4 lab=TN36}
C {opin.sym} -800 -520 0 0 {name=p5 lab=TN35}
C {opin.sym} -800 -480 0 0 {name=p6 lab=TN34}
C {opin.sym} -800 -440 0 0 {name=p7 lab=TN33}
C {opin.sym} -800 -400 0 0 {name=p8 lab=TN32}
C {opin.sym} -800 -360 0 0 {name=p9 lab=TN31}
C {opin.sym} -800 -320 0 0 {name=p10 lab=TN30}
C {opin.sym} -800 -280 0 0 {name=p11 lab=TN29}
C {opin.sym} -800 -240 0 0 {name=p12 lab=TN28}
C {opin.sym} -800 -200 0 0 {name=p13 lab=TN27}
C {opin.sym} -800 -160 0 0 {name=p14 lab=TN26}
C {opin.sym} -800 -120 0 0 {name=p15 lab=TN25}
C {opin.sym} -800 -80 0 0 {name=p16 lab=TN24}
C {opin.sym} -800 -40 0 0 {name=p17 lab=TN23}
C {opin.sym} -800 0 0 0 {name=p18 lab=TN22}
C {opin.sym} -800 40 0 0 {name=p19 lab=TN21}
C {opin.sym} -800 80 0 0 {name=p20 lab=TN20}
C {opin.sym} -800 120 0 0 {name=p21 lab=TN19}
C {opin.sym} -800 160 0 0 {name=p22 lab=TN18}
C {opin.sym} -800 200 0 0 {name=p23 lab=TN17}
C {opin.sym} -800 240 0 0 {name=p24 lab=TN16}
C {opin.sym} -800 280 0 0 {name=p25 lab=TN15}
C {opin.sym} -800 320 0 0 {name=p26 lab=TN14}
C {opin.sym} -800 360 0 0 {name=p27 lab=TN13}
C {opin.sym} -800 400 0 0 {name=p28 lab=TN12}
C {opin.sym} -640 -560 0 0 {name=p29 lab=TN11}
C {opin.sym} -640 -520 0 0 {name=p30 lab=TN10}
C {opin.sym} -640 -480 0 0 {name=p31 lab=TN9}
C {opin.sym} -640 -440 0 0 {name=p32 lab=TN8}
C {opin.sym} -640 -400 0 0 {name=p33 lab=TN7}
C {opin.sym} -640 -360 0 0 {name=p34 lab=TN6}
C {opin.sym} -640 -320 0 0 {name=p35 lab=TN5}
C {opin.sym} -640 -280 0 0 {name=p36 lab=TN4}
C {opin.sym} -640 -240 0 0 {name=p37 lab=TN3}
C {opin.sym} -640 -200 0 0 {name=p38 lab=TN2}
C {opin.sym} -640 -160 0 0 {name=p39 lab=TN1}
C {opin.sym} -640 -120 0 0 {name=p40 lab=VCM}
C {opin.sym} -640 -80 0 0 {name=p41 lab=TP1}
C {opin.sym} -640 -40 0 0 {name=p42 lab=TP2}
C {opin.sym} -640 0 0 0 {name=p43 lab=TP3}
C {opin.sym} -640 40 0 0 {name=p44 lab=TP4}
C {opin.sym} -640 80 0 0 {name=p45 lab=TP5}
C {opin.sym} -640 120 0 0 {name=p46 lab=TP6}
C {opin.sym} -640 160 0 0 {name=p47 lab=TP7}
C {opin.sym} -640 200 0 0 {name=p48 lab=TP8}
C {opin.sym} -640 240 0 0 {name=p49 lab=TP9}
C {opin.sym} -640 280 0 0 {name=p50 lab=TP10}
C {opin.sym} -640 320 0 0 {name=p51 lab=TP11}
C {opin.sym} -640 360 0 0 {name=p52 lab=TP12}
C {opin.sym} -640 400 0 0 {name=p53 lab=TP13}
C {opin.sym} -480 -560 0 0 {name=p54 lab=TP14}
C {opin.sym} -480 -520 0 0 {name=p55 lab=TP15}
C {opin.sym} -480 -480 0 0 {name=p56 lab=TP16}
C {opin.sym} -480 -440 0 0 {name=p57 lab=TP17}
C {opin.sym} -480 -400 0 0 {name=p58 lab=TP18}
C {opin.sym} -480 -360 0 0 {name=p59 lab=TP19}
C {opin.sym} -480 -320 0 0 {name=p60 lab=TP20}
C {opin.sym} -480 -280 0 0 {name=p61 lab=TP21}
C {opin.sym} -480 -240 0 0 {name=p62 lab=TP22}
C {opin.sym} -480 -200 0 0 {name=p63 lab=TP23}
C {opin.sym} -480 -160 0 0 {name=p64 lab=TP24}
C {opin.sym} -480 -120 0 0 {name=p65 lab=TP25}
C {opin.sym} -480 -80 0 0 {name=p66 lab=TP26}
C {opin.sym} -480 -40 0 0 {name=p67 lab=TP27}
C {opin.sym} -480 0 0 0 {name=p68 lab=TP28}
C {opin.sym} -480 40 0 0 {name=p69 lab=TP29}
C {opin.sym} -480 80 0 0 {name=p70 lab=TP30}
C {opin.sym} -480 120 0 0 {name=p71 lab=TP31}
C {opin.sym} -480 160 0 0 {name=p72 lab=TP32}
C {opin.sym} -480 200 0 0 {name=p73 lab=TP33}
C {opin.sym} -480 240 0 0 {name=p74 lab=TP34}
C {opin.sym} -480 280 0 0 {name=p75 lab=TP35}
C {opin.sym} -480 320 0 0 {name=p76 lab=TP36}
