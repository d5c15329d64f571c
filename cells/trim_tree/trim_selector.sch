v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by cells/trim_tree/draw_schematics.py} -1800 -960 0 0 0.3 0.3 {}
T {trim_selector} -1800 -920 0 0 0.8 0.8 {}
T {stage 1: 4:1 on bits 1 and 0 (S)} -1400 -920 0 0 0.5 0.5 {}
T {stage 2: 4:1 on bits 3 and 2 (U)} 300 -920 0 0 0.5 0.5 {}
T {stage 3: 2:1 on bit 4 (H)} 1000 -920 0 0 0.5 0.5 {}
T {tap 16: Y is loaded like R(g), X like Q} 1800 -100 0 0 0.5 0.5 {}
T {The gates on HB are off at every code from 16 up and hold Y and X at} 1800 620 0 0 0.35 0.35 {}
T {T16 below it. They give Y and X the off gates of a group node and of} 1800 650 0 0 0.35 0.35 {}
T {Q, so each tap's path is three gates long with alike loads.} 1800 680 0 0 0.35 0.35 {}
N -1420 -700 -1450 -700 {}
N -1180 -700 -1150 -700 {}
N -1380 -700 -1350 -700 {}
N -1220 -700 -1250 -700 {}
N -1380 -730 -1380 -760 {}
N -1380 -760 -1300 -760 {}
N -1300 -760 -1220 -760 {}
N -1220 -760 -1220 -730 {}
N -1380 -670 -1380 -640 {}
N -1380 -640 -1300 -640 {}
N -1300 -640 -1220 -640 {}
N -1220 -640 -1220 -670 {}
N -1300 -760 -1300 -790 {}
N -1300 -640 -1300 -580 {}
N -1020 -700 -1050 -700 {}
N -780 -700 -750 -700 {}
N -980 -700 -950 -700 {}
N -820 -700 -850 -700 {}
N -980 -730 -980 -760 {}
N -980 -760 -900 -760 {}
N -900 -760 -820 -760 {}
N -820 -760 -820 -730 {}
N -980 -670 -980 -640 {}
N -980 -640 -900 -640 {}
N -900 -640 -820 -640 {}
N -820 -640 -820 -670 {}
N -900 -760 -900 -790 {}
N -900 -640 -900 -580 {}
N -620 -700 -650 -700 {}
N -380 -700 -350 -700 {}
N -580 -700 -550 -700 {}
N -420 -700 -450 -700 {}
N -580 -730 -580 -760 {}
N -580 -760 -500 -760 {}
N -500 -760 -420 -760 {}
N -420 -760 -420 -730 {}
N -580 -670 -580 -640 {}
N -580 -640 -500 -640 {}
N -500 -640 -420 -640 {}
N -420 -640 -420 -670 {}
N -500 -760 -500 -790 {}
N -500 -640 -500 -580 {}
N -220 -700 -250 -700 {}
N 20 -700 50 -700 {}
N -180 -700 -150 -700 {}
N -20 -700 -50 -700 {}
N -180 -730 -180 -760 {}
N -180 -760 -100 -760 {}
N -100 -760 -20 -760 {}
N -20 -760 -20 -730 {}
N -180 -670 -180 -640 {}
N -180 -640 -100 -640 {}
N -100 -640 -20 -640 {}
N -20 -640 -20 -670 {}
N -100 -760 -100 -790 {}
N -100 -640 -100 -580 {}
N -1300 -580 -900 -580 {}
N -900 -580 -500 -580 {}
N -500 -580 -100 -580 {}
N -100 -580 200 -580 {}
N -1420 -300 -1450 -300 {}
N -1180 -300 -1150 -300 {}
N -1380 -300 -1350 -300 {}
N -1220 -300 -1250 -300 {}
N -1380 -330 -1380 -360 {}
N -1380 -360 -1300 -360 {}
N -1300 -360 -1220 -360 {}
N -1220 -360 -1220 -330 {}
N -1380 -270 -1380 -240 {}
N -1380 -240 -1300 -240 {}
N -1300 -240 -1220 -240 {}
N -1220 -240 -1220 -270 {}
N -1300 -360 -1300 -390 {}
N -1300 -240 -1300 -180 {}
N -1020 -300 -1050 -300 {}
N -780 -300 -750 -300 {}
N -980 -300 -950 -300 {}
N -820 -300 -850 -300 {}
N -980 -330 -980 -360 {}
N -980 -360 -900 -360 {}
N -900 -360 -820 -360 {}
N -820 -360 -820 -330 {}
N -980 -270 -980 -240 {}
N -980 -240 -900 -240 {}
N -900 -240 -820 -240 {}
N -820 -240 -820 -270 {}
N -900 -360 -900 -390 {}
N -900 -240 -900 -180 {}
N -620 -300 -650 -300 {}
N -380 -300 -350 -300 {}
N -580 -300 -550 -300 {}
N -420 -300 -450 -300 {}
N -580 -330 -580 -360 {}
N -580 -360 -500 -360 {}
N -500 -360 -420 -360 {}
N -420 -360 -420 -330 {}
N -580 -270 -580 -240 {}
N -580 -240 -500 -240 {}
N -500 -240 -420 -240 {}
N -420 -240 -420 -270 {}
N -500 -360 -500 -390 {}
N -500 -240 -500 -180 {}
N -220 -300 -250 -300 {}
N 20 -300 50 -300 {}
N -180 -300 -150 -300 {}
N -20 -300 -50 -300 {}
N -180 -330 -180 -360 {}
N -180 -360 -100 -360 {}
N -100 -360 -20 -360 {}
N -20 -360 -20 -330 {}
N -180 -270 -180 -240 {}
N -180 -240 -100 -240 {}
N -100 -240 -20 -240 {}
N -20 -240 -20 -270 {}
N -100 -360 -100 -390 {}
N -100 -240 -100 -180 {}
N -1300 -180 -900 -180 {}
N -900 -180 -500 -180 {}
N -500 -180 -100 -180 {}
N -100 -180 200 -180 {}
N -1420 100 -1450 100 {}
N -1180 100 -1150 100 {}
N -1380 100 -1350 100 {}
N -1220 100 -1250 100 {}
N -1380 70 -1380 40 {}
N -1380 40 -1300 40 {}
N -1300 40 -1220 40 {}
N -1220 40 -1220 70 {}
N -1380 130 -1380 160 {}
N -1380 160 -1300 160 {}
N -1300 160 -1220 160 {}
N -1220 160 -1220 130 {}
N -1300 40 -1300 10 {}
N -1300 160 -1300 220 {}
N -1020 100 -1050 100 {}
N -780 100 -750 100 {}
N -980 100 -950 100 {}
N -820 100 -850 100 {}
N -980 70 -980 40 {}
N -980 40 -900 40 {}
N -900 40 -820 40 {}
N -820 40 -820 70 {}
N -980 130 -980 160 {}
N -980 160 -900 160 {}
N -900 160 -820 160 {}
N -820 160 -820 130 {}
N -900 40 -900 10 {}
N -900 160 -900 220 {}
N -620 100 -650 100 {}
N -380 100 -350 100 {}
N -580 100 -550 100 {}
N -420 100 -450 100 {}
N -580 70 -580 40 {}
N -580 40 -500 40 {}
N -500 40 -420 40 {}
N -420 40 -420 70 {}
N -580 130 -580 160 {}
N -580 160 -500 160 {}
N -500 160 -420 160 {}
N -420 160 -420 130 {}
N -500 40 -500 10 {}
N -500 160 -500 220 {}
N -220 100 -250 100 {}
N 20 100 50 100 {}
N -180 100 -150 100 {}
N -20 100 -50 100 {}
N -180 70 -180 40 {}
N -180 40 -100 40 {}
N -100 40 -20 40 {}
N -20 40 -20 70 {}
N -180 130 -180 160 {}
N -180 160 -100 160 {}
N -100 160 -20 160 {}
N -20 160 -20 130 {}
N -100 40 -100 10 {}
N -100 160 -100 220 {}
N -1300 220 -900 220 {}
N -900 220 -500 220 {}
N -500 220 -100 220 {}
N -100 220 200 220 {}
N -1420 500 -1450 500 {}
N -1180 500 -1150 500 {}
N -1380 500 -1350 500 {}
N -1220 500 -1250 500 {}
N -1380 470 -1380 440 {}
N -1380 440 -1300 440 {}
N -1300 440 -1220 440 {}
N -1220 440 -1220 470 {}
N -1380 530 -1380 560 {}
N -1380 560 -1300 560 {}
N -1300 560 -1220 560 {}
N -1220 560 -1220 530 {}
N -1300 440 -1300 410 {}
N -1300 560 -1300 620 {}
N -1020 500 -1050 500 {}
N -780 500 -750 500 {}
N -980 500 -950 500 {}
N -820 500 -850 500 {}
N -980 470 -980 440 {}
N -980 440 -900 440 {}
N -900 440 -820 440 {}
N -820 440 -820 470 {}
N -980 530 -980 560 {}
N -980 560 -900 560 {}
N -900 560 -820 560 {}
N -820 560 -820 530 {}
N -900 440 -900 410 {}
N -900 560 -900 620 {}
N -620 500 -650 500 {}
N -380 500 -350 500 {}
N -580 500 -550 500 {}
N -420 500 -450 500 {}
N -580 470 -580 440 {}
N -580 440 -500 440 {}
N -500 440 -420 440 {}
N -420 440 -420 470 {}
N -580 530 -580 560 {}
N -580 560 -500 560 {}
N -500 560 -420 560 {}
N -420 560 -420 530 {}
N -500 440 -500 410 {}
N -500 560 -500 620 {}
N -220 500 -250 500 {}
N 20 500 50 500 {}
N -180 500 -150 500 {}
N -20 500 -50 500 {}
N -180 470 -180 440 {}
N -180 440 -100 440 {}
N -100 440 -20 440 {}
N -20 440 -20 470 {}
N -180 530 -180 560 {}
N -180 560 -100 560 {}
N -100 560 -20 560 {}
N -20 560 -20 530 {}
N -100 440 -100 410 {}
N -100 560 -100 620 {}
N -1300 620 -900 620 {}
N -900 620 -500 620 {}
N -500 620 -100 620 {}
N -100 620 200 620 {}
N 380 -700 350 -700 {}
N 620 -700 650 -700 {}
N 420 -700 450 -700 {}
N 580 -700 550 -700 {}
N 420 -730 420 -760 {}
N 420 -760 500 -760 {}
N 500 -760 580 -760 {}
N 580 -760 580 -730 {}
N 420 -670 420 -640 {}
N 420 -640 500 -640 {}
N 500 -640 580 -640 {}
N 580 -640 580 -670 {}
N 500 -760 500 -790 {}
N 580 -640 800 -640 {}
N 380 -300 350 -300 {}
N 620 -300 650 -300 {}
N 420 -300 450 -300 {}
N 580 -300 550 -300 {}
N 420 -330 420 -360 {}
N 420 -360 500 -360 {}
N 500 -360 580 -360 {}
N 580 -360 580 -330 {}
N 420 -270 420 -240 {}
N 420 -240 500 -240 {}
N 500 -240 580 -240 {}
N 580 -240 580 -270 {}
N 500 -360 500 -390 {}
N 580 -240 800 -240 {}
N 380 100 350 100 {}
N 620 100 650 100 {}
N 420 100 450 100 {}
N 580 100 550 100 {}
N 420 70 420 40 {}
N 420 40 500 40 {}
N 500 40 580 40 {}
N 580 40 580 70 {}
N 420 130 420 160 {}
N 420 160 500 160 {}
N 500 160 580 160 {}
N 580 160 580 130 {}
N 500 40 500 10 {}
N 580 160 800 160 {}
N 380 500 350 500 {}
N 620 500 650 500 {}
N 420 500 450 500 {}
N 580 500 550 500 {}
N 420 470 420 440 {}
N 420 440 500 440 {}
N 500 440 580 440 {}
N 580 440 580 470 {}
N 420 530 420 560 {}
N 420 560 500 560 {}
N 500 560 580 560 {}
N 580 560 580 530 {}
N 500 440 500 410 {}
N 580 560 800 560 {}
N 800 -640 800 -240 {}
N 800 -240 800 160 {}
N 800 160 800 560 {}
N 800 -640 800 -820 {}
N 800 -820 1200 -820 {}
N 1200 -820 1200 -760 {}
N 1080 -700 1050 -700 {}
N 1320 -700 1350 -700 {}
N 1120 -700 1150 -700 {}
N 1280 -700 1250 -700 {}
N 1120 -730 1120 -760 {}
N 1120 -760 1200 -760 {}
N 1200 -760 1280 -760 {}
N 1280 -760 1280 -730 {}
N 1120 -670 1120 -640 {}
N 1120 -640 1200 -640 {}
N 1200 -640 1280 -640 {}
N 1280 -640 1280 -670 {}
N 1080 500 1050 500 {}
N 1320 500 1350 500 {}
N 1120 500 1150 500 {}
N 1280 500 1250 500 {}
N 1120 470 1120 440 {}
N 1120 440 1200 440 {}
N 1200 440 1280 440 {}
N 1280 440 1280 470 {}
N 1120 530 1120 560 {}
N 1120 560 1200 560 {}
N 1200 560 1280 560 {}
N 1280 560 1280 530 {}
N 1200 440 1200 410 {}
N 1280 -640 1500 -640 {}
N 1500 -640 1500 560 {}
N 1500 560 1280 560 {}
N 1500 -640 1600 -640 {}
N 1780 100 1750 100 {}
N 2020 100 2050 100 {}
N 1820 100 1850 100 {}
N 1980 100 1950 100 {}
N 1820 70 1820 40 {}
N 1820 40 1900 40 {}
N 1900 40 1980 40 {}
N 1980 40 1980 70 {}
N 1820 130 1820 160 {}
N 1820 160 1900 160 {}
N 1900 160 1980 160 {}
N 1980 160 1980 130 {}
N 1900 40 1900 10 {}
N 1900 160 1900 200 {}
N 2130 100 2100 100 {}
N 2370 100 2400 100 {}
N 2170 100 2200 100 {}
N 2330 100 2300 100 {}
N 2170 70 2170 40 {}
N 2170 40 2250 40 {}
N 2250 40 2330 40 {}
N 2330 40 2330 70 {}
N 2170 130 2170 160 {}
N 2170 160 2250 160 {}
N 2250 160 2330 160 {}
N 2330 160 2330 130 {}
N 2250 40 2250 10 {}
N 2250 160 2250 200 {}
N 2480 100 2450 100 {}
N 2720 100 2750 100 {}
N 2520 100 2550 100 {}
N 2680 100 2650 100 {}
N 2520 70 2520 40 {}
N 2520 40 2600 40 {}
N 2600 40 2680 40 {}
N 2680 40 2680 70 {}
N 2520 130 2520 160 {}
N 2520 160 2600 160 {}
N 2600 160 2680 160 {}
N 2680 160 2680 130 {}
N 2600 40 2600 10 {}
N 2600 160 2600 200 {}
N 1900 200 2250 200 {}
N 2250 200 2600 200 {}
N 2600 200 3200 200 {}
N 1780 400 1750 400 {}
N 2020 400 2050 400 {}
N 1820 400 1850 400 {}
N 1980 400 1950 400 {}
N 1820 370 1820 340 {}
N 1820 340 1900 340 {}
N 1900 340 1980 340 {}
N 1980 340 1980 370 {}
N 1820 430 1820 460 {}
N 1820 460 1900 460 {}
N 1900 460 1980 460 {}
N 1980 460 1980 430 {}
N 1900 340 1900 310 {}
N 1900 460 1900 500 {}
N 2130 400 2100 400 {}
N 2370 400 2400 400 {}
N 2170 400 2200 400 {}
N 2330 400 2300 400 {}
N 2170 370 2170 340 {}
N 2170 340 2250 340 {}
N 2250 340 2330 340 {}
N 2330 340 2330 370 {}
N 2170 430 2170 460 {}
N 2170 460 2250 460 {}
N 2250 460 2330 460 {}
N 2330 460 2330 430 {}
N 2250 340 2250 310 {}
N 2250 460 2250 500 {}
N 2480 400 2450 400 {}
N 2720 400 2750 400 {}
N 2520 400 2550 400 {}
N 2680 400 2650 400 {}
N 2520 370 2520 340 {}
N 2520 340 2600 340 {}
N 2600 340 2680 340 {}
N 2680 340 2680 370 {}
N 2520 430 2520 460 {}
N 2520 460 2600 460 {}
N 2600 460 2680 460 {}
N 2680 460 2680 430 {}
N 2600 340 2600 310 {}
N 2600 460 2600 500 {}
N 1900 500 2250 500 {}
N 2250 500 2600 500 {}
N 2600 500 3200 500 {}
C {ipin.sym} -1800 -820 0 0 {name=p1 lab=T0}
C {ipin.sym} -1800 -790 0 0 {name=p2 lab=T1}
C {ipin.sym} -1800 -760 0 0 {name=p3 lab=T2}
C {ipin.sym} -1800 -730 0 0 {name=p4 lab=T3}
C {ipin.sym} -1800 -700 0 0 {name=p5 lab=T4}
C {ipin.sym} -1800 -670 0 0 {name=p6 lab=T5}
C {ipin.sym} -1800 -640 0 0 {name=p7 lab=T6}
C {ipin.sym} -1800 -610 0 0 {name=p8 lab=T7}
C {ipin.sym} -1800 -580 0 0 {name=p9 lab=T8}
C {ipin.sym} -1800 -550 0 0 {name=p10 lab=T9}
C {ipin.sym} -1800 -520 0 0 {name=p11 lab=T10}
C {ipin.sym} -1800 -490 0 0 {name=p12 lab=T11}
C {ipin.sym} -1800 -460 0 0 {name=p13 lab=T12}
C {ipin.sym} -1800 -430 0 0 {name=p14 lab=T13}
C {ipin.sym} -1800 -400 0 0 {name=p15 lab=T14}
C {ipin.sym} -1800 -370 0 0 {name=p16 lab=T15}
C {ipin.sym} -1800 -340 0 0 {name=p17 lab=T16}
C {ipin.sym} -1800 -290 0 0 {name=p18 lab=S0}
C {ipin.sym} -1800 -260 0 0 {name=p19 lab=S1}
C {ipin.sym} -1800 -230 0 0 {name=p20 lab=S2}
C {ipin.sym} -1800 -200 0 0 {name=p21 lab=S3}
C {ipin.sym} -1800 -170 0 0 {name=p22 lab=SB0}
C {ipin.sym} -1800 -140 0 0 {name=p23 lab=SB1}
C {ipin.sym} -1800 -110 0 0 {name=p24 lab=SB2}
C {ipin.sym} -1800 -80 0 0 {name=p25 lab=SB3}
C {ipin.sym} -1800 -50 0 0 {name=p26 lab=U0}
C {ipin.sym} -1800 -20 0 0 {name=p27 lab=U1}
C {ipin.sym} -1800 10 0 0 {name=p28 lab=U2}
C {ipin.sym} -1800 40 0 0 {name=p29 lab=U3}
C {ipin.sym} -1800 70 0 0 {name=p30 lab=UB0}
C {ipin.sym} -1800 100 0 0 {name=p31 lab=UB1}
C {ipin.sym} -1800 130 0 0 {name=p32 lab=UB2}
C {ipin.sym} -1800 160 0 0 {name=p33 lab=UB3}
C {ipin.sym} -1800 190 0 0 {name=p34 lab=H}
C {ipin.sym} -1800 220 0 0 {name=p35 lab=HB}
C {opin.sym} -1800 270 0 0 {name=p36 lab=OUT}
C {iopin.sym} -1800 320 0 1 {name=p37 lab=VDD}
C {iopin.sym} -1800 350 0 1 {name=p38 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -700 0 0 {name=T0N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -700 0 1 {name=T0P
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -1450 -700 0 0 {name=l39 sig_type=std_logic lab=S0}
C {lab_pin.sym} -1150 -700 0 1 {name=l40 sig_type=std_logic lab=SB0}
C {lab_pin.sym} -1350 -700 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1250 -700 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1300 -790 0 0 {name=l43 sig_type=std_logic lab=T0}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -700 0 0 {name=T1N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -700 0 1 {name=T1P
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -1050 -700 0 0 {name=l44 sig_type=std_logic lab=S1}
C {lab_pin.sym} -750 -700 0 1 {name=l45 sig_type=std_logic lab=SB1}
C {lab_pin.sym} -950 -700 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -850 -700 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -900 -790 0 0 {name=l48 sig_type=std_logic lab=T1}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -700 0 0 {name=T2N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -700 0 1 {name=T2P
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -650 -700 0 0 {name=l49 sig_type=std_logic lab=S2}
C {lab_pin.sym} -350 -700 0 1 {name=l50 sig_type=std_logic lab=SB2}
C {lab_pin.sym} -550 -700 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -450 -700 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 -790 0 0 {name=l53 sig_type=std_logic lab=T2}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -700 0 0 {name=T3N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 1 {name=T3P
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -250 -700 0 0 {name=l54 sig_type=std_logic lab=S3}
C {lab_pin.sym} 50 -700 0 1 {name=l55 sig_type=std_logic lab=SB3}
C {lab_pin.sym} -150 -700 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -50 -700 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 -790 0 0 {name=l58 sig_type=std_logic lab=T3}
C {lab_pin.sym} 200 -580 0 1 {name=l59 sig_type=std_logic lab=R0}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -300 0 0 {name=T4N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -300 0 1 {name=T4P
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -1450 -300 0 0 {name=l60 sig_type=std_logic lab=S0}
C {lab_pin.sym} -1150 -300 0 1 {name=l61 sig_type=std_logic lab=SB0}
C {lab_pin.sym} -1350 -300 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1250 -300 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1300 -390 0 0 {name=l64 sig_type=std_logic lab=T4}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -300 0 0 {name=T5N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -300 0 1 {name=T5P
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -1050 -300 0 0 {name=l65 sig_type=std_logic lab=S1}
C {lab_pin.sym} -750 -300 0 1 {name=l66 sig_type=std_logic lab=SB1}
C {lab_pin.sym} -950 -300 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -850 -300 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -900 -390 0 0 {name=l69 sig_type=std_logic lab=T5}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -300 0 0 {name=T6N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 1 {name=T6P
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -650 -300 0 0 {name=l70 sig_type=std_logic lab=S2}
C {lab_pin.sym} -350 -300 0 1 {name=l71 sig_type=std_logic lab=SB2}
C {lab_pin.sym} -550 -300 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -450 -300 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 -390 0 0 {name=l74 sig_type=std_logic lab=T6}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -300 0 0 {name=T7N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 1 {name=T7P
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -250 -300 0 0 {name=l75 sig_type=std_logic lab=S3}
C {lab_pin.sym} 50 -300 0 1 {name=l76 sig_type=std_logic lab=SB3}
C {lab_pin.sym} -150 -300 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -50 -300 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 -390 0 0 {name=l79 sig_type=std_logic lab=T7}
C {lab_pin.sym} 200 -180 0 1 {name=l80 sig_type=std_logic lab=R1}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 100 0 0 {name=T8N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 100 0 1 {name=T8P
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -1450 100 0 0 {name=l81 sig_type=std_logic lab=S0}
C {lab_pin.sym} -1150 100 0 1 {name=l82 sig_type=std_logic lab=SB0}
C {lab_pin.sym} -1350 100 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1250 100 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1300 10 0 0 {name=l85 sig_type=std_logic lab=T8}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 100 0 0 {name=T9N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 100 0 1 {name=T9P
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -1050 100 0 0 {name=l86 sig_type=std_logic lab=S1}
C {lab_pin.sym} -750 100 0 1 {name=l87 sig_type=std_logic lab=SB1}
C {lab_pin.sym} -950 100 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -850 100 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -900 10 0 0 {name=l90 sig_type=std_logic lab=T9}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 100 0 0 {name=T10N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 100 0 1 {name=T10P
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -650 100 0 0 {name=l91 sig_type=std_logic lab=S2}
C {lab_pin.sym} -350 100 0 1 {name=l92 sig_type=std_logic lab=SB2}
C {lab_pin.sym} -550 100 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -450 100 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 10 0 0 {name=l95 sig_type=std_logic lab=T10}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=T11N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 1 {name=T11P
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -250 100 0 0 {name=l96 sig_type=std_logic lab=S3}
C {lab_pin.sym} 50 100 0 1 {name=l97 sig_type=std_logic lab=SB3}
C {lab_pin.sym} -150 100 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -50 100 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 10 0 0 {name=l100 sig_type=std_logic lab=T11}
C {lab_pin.sym} 200 220 0 1 {name=l101 sig_type=std_logic lab=R2}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 500 0 0 {name=T12N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 500 0 1 {name=T12P
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -1450 500 0 0 {name=l102 sig_type=std_logic lab=S0}
C {lab_pin.sym} -1150 500 0 1 {name=l103 sig_type=std_logic lab=SB0}
C {lab_pin.sym} -1350 500 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1250 500 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1300 410 0 0 {name=l106 sig_type=std_logic lab=T12}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 500 0 0 {name=T13N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 500 0 1 {name=T13P
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -1050 500 0 0 {name=l107 sig_type=std_logic lab=S1}
C {lab_pin.sym} -750 500 0 1 {name=l108 sig_type=std_logic lab=SB1}
C {lab_pin.sym} -950 500 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -850 500 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -900 410 0 0 {name=l111 sig_type=std_logic lab=T13}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 500 0 0 {name=T14N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 500 0 1 {name=T14P
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -650 500 0 0 {name=l112 sig_type=std_logic lab=S2}
C {lab_pin.sym} -350 500 0 1 {name=l113 sig_type=std_logic lab=SB2}
C {lab_pin.sym} -550 500 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -450 500 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 410 0 0 {name=l116 sig_type=std_logic lab=T14}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 500 0 0 {name=T15N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 1 {name=T15P
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -250 500 0 0 {name=l117 sig_type=std_logic lab=S3}
C {lab_pin.sym} 50 500 0 1 {name=l118 sig_type=std_logic lab=SB3}
C {lab_pin.sym} -150 500 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -50 500 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 410 0 0 {name=l121 sig_type=std_logic lab=T15}
C {lab_pin.sym} 200 620 0 1 {name=l122 sig_type=std_logic lab=R3}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -700 0 0 {name=R0N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -700 0 1 {name=R0P
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 350 -700 0 0 {name=l123 sig_type=std_logic lab=U0}
C {lab_pin.sym} 650 -700 0 1 {name=l124 sig_type=std_logic lab=UB0}
C {lab_pin.sym} 450 -700 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 550 -700 0 0 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -790 0 0 {name=l127 sig_type=std_logic lab=R0}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=R1N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 1 {name=R1P
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 350 -300 0 0 {name=l128 sig_type=std_logic lab=U1}
C {lab_pin.sym} 650 -300 0 1 {name=l129 sig_type=std_logic lab=UB1}
C {lab_pin.sym} 450 -300 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 550 -300 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -390 0 0 {name=l132 sig_type=std_logic lab=R1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=R2N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 1 {name=R2P
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 350 100 0 0 {name=l133 sig_type=std_logic lab=U2}
C {lab_pin.sym} 650 100 0 1 {name=l134 sig_type=std_logic lab=UB2}
C {lab_pin.sym} 450 100 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 550 100 0 0 {name=l136 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 10 0 0 {name=l137 sig_type=std_logic lab=R2}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=R3N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 1 {name=R3P
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 350 500 0 0 {name=l138 sig_type=std_logic lab=U3}
C {lab_pin.sym} 650 500 0 1 {name=l139 sig_type=std_logic lab=UB3}
C {lab_pin.sym} 450 500 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 550 500 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 410 0 0 {name=l142 sig_type=std_logic lab=R3}
C {lab_wire.sym} 800 -820 0 0 {name=l143 sig_type=std_logic lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -700 0 0 {name=QN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -700 0 1 {name=QP
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1050 -700 0 0 {name=l144 sig_type=std_logic lab=HB}
C {lab_pin.sym} 1350 -700 0 1 {name=l145 sig_type=std_logic lab=H}
C {lab_pin.sym} 1150 -700 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1250 -700 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 500 0 0 {name=XN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 500 0 1 {name=XP
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1050 500 0 0 {name=l148 sig_type=std_logic lab=H}
C {lab_pin.sym} 1350 500 0 1 {name=l149 sig_type=std_logic lab=HB}
C {lab_pin.sym} 1150 500 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1250 500 0 0 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 410 0 0 {name=l152 sig_type=std_logic lab=X}
C {lab_pin.sym} 1600 -640 0 1 {name=l153 sig_type=std_logic lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=YAN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 100 0 1 {name=YAP
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1750 100 0 0 {name=l154 sig_type=std_logic lab=H}
C {lab_pin.sym} 2050 100 0 1 {name=l155 sig_type=std_logic lab=HB}
C {lab_pin.sym} 1850 100 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1950 100 0 0 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 10 0 0 {name=l158 sig_type=std_logic lab=T16}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 100 0 0 {name=Y1N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 100 0 1 {name=Y1P
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2100 100 0 0 {name=l159 sig_type=std_logic lab=HB}
C {lab_pin.sym} 2400 100 0 1 {name=l160 sig_type=std_logic lab=H}
C {lab_pin.sym} 2200 100 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2300 100 0 0 {name=l162 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2250 10 0 0 {name=l163 sig_type=std_logic lab=T16}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 100 0 0 {name=Y2N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 100 0 1 {name=Y2P
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2450 100 0 0 {name=l164 sig_type=std_logic lab=HB}
C {lab_pin.sym} 2750 100 0 1 {name=l165 sig_type=std_logic lab=H}
C {lab_pin.sym} 2550 100 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2650 100 0 0 {name=l167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2600 10 0 0 {name=l168 sig_type=std_logic lab=T16}
C {lab_pin.sym} 3200 200 0 1 {name=l169 sig_type=std_logic lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=XAN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 1 {name=XAP
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1750 400 0 0 {name=l170 sig_type=std_logic lab=H}
C {lab_pin.sym} 2050 400 0 1 {name=l171 sig_type=std_logic lab=HB}
C {lab_pin.sym} 1850 400 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1950 400 0 0 {name=l173 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 310 0 0 {name=l174 sig_type=std_logic lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 400 0 0 {name=X1N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 400 0 1 {name=X1P
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2100 400 0 0 {name=l175 sig_type=std_logic lab=HB}
C {lab_pin.sym} 2400 400 0 1 {name=l176 sig_type=std_logic lab=H}
C {lab_pin.sym} 2200 400 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2300 400 0 0 {name=l178 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2250 310 0 0 {name=l179 sig_type=std_logic lab=T16}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 400 0 0 {name=X2N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 400 0 1 {name=X2P
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2450 400 0 0 {name=l180 sig_type=std_logic lab=HB}
C {lab_pin.sym} 2750 400 0 1 {name=l181 sig_type=std_logic lab=H}
C {lab_pin.sym} 2550 400 0 1 {name=l182 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2650 400 0 0 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2600 310 0 0 {name=l184 sig_type=std_logic lab=T16}
C {lab_pin.sym} 3200 500 0 1 {name=l185 sig_type=std_logic lab=X}
