v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by benches/draw_testbenches.py} -200 -760 0 0 0.3 0.3 {}
T {comparator_timing} -200 -720 0 0 0.8 0.8 {}
T {Each comparator has its own supply and clock, so that their charges can be read apart. The input changes sign when the clock falls at 3.7 ns,} -200 -660 0 0 0.4 0.4 {}
T {so the second firing at 10.2 ns follows a decision the other way. Both references sit at mid-supply.} -200 -630 0 0 0.4 0.4 {}
T {25 mV overdrive, positive then negative} 200 -500 0 0 0.4 0.4 {}
T {25 mV overdrive, negative then positive} 1400 -500 0 0 0.4 0.4 {}
T {1 mV overdrive, positive then negative} 2600 -500 0 0 0.4 0.4 {}
T {1 mV overdrive, negative then positive} 3800 -500 0 0 0.4 0.4 {}
N -100 -30 -100 -50 {}
N -100 30 -100 50 {}
N 200 -390 200 -410 {}
N 200 -330 200 -310 {}
N 300 -390 300 -410 {}
N 300 -330 300 -310 {}
N 400 -390 400 -410 {}
N 400 -330 400 -310 {}
N 500 -390 500 -410 {}
N 500 -330 500 -310 {}
N 200 -230 200 -250 {}
N 200 -170 200 -150 {}
N 300 -230 300 -250 {}
N 300 -170 300 -150 {}
N 200 170 200 150 {}
N 200 230 200 250 {}
N 300 170 300 150 {}
N 300 230 300 250 {}
N 190 360 160 360 {}
N 310 360 340 360 {}
N 250 320 250 300 {}
N 250 400 250 420 {}
N 190 540 160 540 {}
N 310 540 340 540 {}
N 250 500 250 480 {}
N 250 580 250 600 {}
N 460 -80 420 -80 {}
N 460 -40 420 -40 {}
N 460 0 420 0 {}
N 460 40 420 40 {}
N 460 80 420 80 {}
N 740 -40 780 -40 {}
N 740 0 780 0 {}
N 740 40 780 40 {}
N 600 -140 600 -160 {}
N 600 140 600 160 {}
N 880 210 880 190 {}
N 880 270 880 290 {}
N 960 210 960 190 {}
N 960 270 960 290 {}
N 1040 210 1040 190 {}
N 1040 270 1040 290 {}
N 1400 -390 1400 -410 {}
N 1400 -330 1400 -310 {}
N 1500 -390 1500 -410 {}
N 1500 -330 1500 -310 {}
N 1600 -390 1600 -410 {}
N 1600 -330 1600 -310 {}
N 1700 -390 1700 -410 {}
N 1700 -330 1700 -310 {}
N 1400 -230 1400 -250 {}
N 1400 -170 1400 -150 {}
N 1500 -230 1500 -250 {}
N 1500 -170 1500 -150 {}
N 1400 170 1400 150 {}
N 1400 230 1400 250 {}
N 1500 170 1500 150 {}
N 1500 230 1500 250 {}
N 1390 360 1360 360 {}
N 1510 360 1540 360 {}
N 1450 320 1450 300 {}
N 1450 400 1450 420 {}
N 1390 540 1360 540 {}
N 1510 540 1540 540 {}
N 1450 500 1450 480 {}
N 1450 580 1450 600 {}
N 1660 -80 1620 -80 {}
N 1660 -40 1620 -40 {}
N 1660 0 1620 0 {}
N 1660 40 1620 40 {}
N 1660 80 1620 80 {}
N 1940 -40 1980 -40 {}
N 1940 0 1980 0 {}
N 1940 40 1980 40 {}
N 1800 -140 1800 -160 {}
N 1800 140 1800 160 {}
N 2080 210 2080 190 {}
N 2080 270 2080 290 {}
N 2160 210 2160 190 {}
N 2160 270 2160 290 {}
N 2240 210 2240 190 {}
N 2240 270 2240 290 {}
N 2600 -390 2600 -410 {}
N 2600 -330 2600 -310 {}
N 2700 -390 2700 -410 {}
N 2700 -330 2700 -310 {}
N 2800 -390 2800 -410 {}
N 2800 -330 2800 -310 {}
N 2900 -390 2900 -410 {}
N 2900 -330 2900 -310 {}
N 2600 -230 2600 -250 {}
N 2600 -170 2600 -150 {}
N 2700 -230 2700 -250 {}
N 2700 -170 2700 -150 {}
N 2600 170 2600 150 {}
N 2600 230 2600 250 {}
N 2700 170 2700 150 {}
N 2700 230 2700 250 {}
N 2590 360 2560 360 {}
N 2710 360 2740 360 {}
N 2650 320 2650 300 {}
N 2650 400 2650 420 {}
N 2590 540 2560 540 {}
N 2710 540 2740 540 {}
N 2650 500 2650 480 {}
N 2650 580 2650 600 {}
N 2860 -80 2820 -80 {}
N 2860 -40 2820 -40 {}
N 2860 0 2820 0 {}
N 2860 40 2820 40 {}
N 2860 80 2820 80 {}
N 3140 -40 3180 -40 {}
N 3140 0 3180 0 {}
N 3140 40 3180 40 {}
N 3000 -140 3000 -160 {}
N 3000 140 3000 160 {}
N 3280 210 3280 190 {}
N 3280 270 3280 290 {}
N 3360 210 3360 190 {}
N 3360 270 3360 290 {}
N 3440 210 3440 190 {}
N 3440 270 3440 290 {}
N 3800 -390 3800 -410 {}
N 3800 -330 3800 -310 {}
N 3900 -390 3900 -410 {}
N 3900 -330 3900 -310 {}
N 4000 -390 4000 -410 {}
N 4000 -330 4000 -310 {}
N 4100 -390 4100 -410 {}
N 4100 -330 4100 -310 {}
N 3800 -230 3800 -250 {}
N 3800 -170 3800 -150 {}
N 3900 -230 3900 -250 {}
N 3900 -170 3900 -150 {}
N 3800 170 3800 150 {}
N 3800 230 3800 250 {}
N 3900 170 3900 150 {}
N 3900 230 3900 250 {}
N 3790 360 3760 360 {}
N 3910 360 3940 360 {}
N 3850 320 3850 300 {}
N 3850 400 3850 420 {}
N 3790 540 3760 540 {}
N 3910 540 3940 540 {}
N 3850 500 3850 480 {}
N 3850 580 3850 600 {}
N 4060 -80 4020 -80 {}
N 4060 -40 4020 -40 {}
N 4060 0 4020 0 {}
N 4060 40 4020 40 {}
N 4060 80 4020 80 {}
N 4340 -40 4380 -40 {}
N 4340 0 4380 0 {}
N 4340 40 4380 40 {}
N 4200 -140 4200 -160 {}
N 4200 140 4200 160 {}
N 4480 210 4480 190 {}
N 4480 270 4480 290 {}
N 4560 210 4560 190 {}
N 4560 270 4560 290 {}
N 4640 210 4640 190 {}
N 4640 270 4640 290 {}
C {vsource.sym} -100 0 0 0 {name=vcm value="\{vdd/2\}"}
C {lab_pin.sym} -100 -50 0 0 {name=l1 sig_type=std_logic lab=cm}
C {lab_pin.sym} -100 50 0 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} 200 -360 0 0 {name=vdd0 value="\{vdd\}"}
C {lab_pin.sym} 200 -410 0 0 {name=l3 sig_type=std_logic lab=vdd0}
C {lab_pin.sym} 200 -310 0 0 {name=l4 sig_type=std_logic lab=0}
C {vsource.sym} 300 -360 0 0 {name=vclk0 value="pulse(0 \{vdd\} 0.2n 20p 20p 3.48n 10n)"}
C {lab_pin.sym} 300 -410 0 0 {name=l5 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 300 -310 0 0 {name=l6 sig_type=std_logic lab=0}
C {vsource.sym} 400 -360 0 0 {name=vip0 value="pwl(0 12.5m 3.7n 12.5m 3.72n -12.5m)"}
C {lab_pin.sym} 400 -410 0 0 {name=l7 sig_type=std_logic lab=sinp0}
C {lab_pin.sym} 400 -310 0 0 {name=l8 sig_type=std_logic lab=cm}
C {vsource.sym} 500 -360 0 0 {name=vin0 value="pwl(0 -12.5m 3.7n -12.5m 3.72n 12.5m)"}
C {lab_pin.sym} 500 -410 0 0 {name=l9 sig_type=std_logic lab=sinn0}
C {lab_pin.sym} 500 -310 0 0 {name=l10 sig_type=std_logic lab=cm}
C {res.sym} 200 -200 0 0 {name=rinp0 value="1k"}
C {lab_pin.sym} 200 -250 0 0 {name=l11 sig_type=std_logic lab=sinp0}
C {lab_pin.sym} 200 -150 0 0 {name=l12 sig_type=std_logic lab=inp0}
C {res.sym} 300 -200 0 0 {name=rinn0 value="1k"}
C {lab_pin.sym} 300 -250 0 0 {name=l13 sig_type=std_logic lab=sinn0}
C {lab_pin.sym} 300 -150 0 0 {name=l14 sig_type=std_logic lab=inn0}
C {res.sym} 200 200 0 0 {name=rrefp0 value="5k"}
C {lab_pin.sym} 200 150 0 0 {name=l15 sig_type=std_logic lab=cm}
C {lab_pin.sym} 200 250 0 0 {name=l16 sig_type=std_logic lab=tapp0}
C {res.sym} 300 200 0 0 {name=rrefn0 value="5k"}
C {lab_pin.sym} 300 150 0 0 {name=l17 sig_type=std_logic lab=cm}
C {lab_pin.sym} 300 250 0 0 {name=l18 sig_type=std_logic lab=tapn0}
C {../benches/trim_path.sym} 250 360 0 0 {name=xpathp0}
C {lab_pin.sym} 160 360 0 0 {name=l19 sig_type=std_logic lab=tapp0}
C {lab_pin.sym} 340 360 0 1 {name=l20 sig_type=std_logic lab=refp0}
C {lab_pin.sym} 250 300 0 0 {name=l21 sig_type=std_logic lab=vdd0}
C {lab_pin.sym} 250 420 0 0 {name=l22 sig_type=std_logic lab=0}
C {../benches/trim_path.sym} 250 540 0 0 {name=xpathn0}
C {lab_pin.sym} 160 540 0 0 {name=l23 sig_type=std_logic lab=tapn0}
C {lab_pin.sym} 340 540 0 1 {name=l24 sig_type=std_logic lab=refn0}
C {lab_pin.sym} 250 480 0 0 {name=l25 sig_type=std_logic lab=vdd0}
C {lab_pin.sym} 250 600 0 0 {name=l26 sig_type=std_logic lab=0}
C {comparator/comparator.sym} 600 0 0 0 {name=x0}
C {lab_pin.sym} 420 -80 0 0 {name=l27 sig_type=std_logic lab=inp0}
C {lab_pin.sym} 420 -40 0 0 {name=l28 sig_type=std_logic lab=inn0}
C {lab_pin.sym} 420 0 0 0 {name=l29 sig_type=std_logic lab=refp0}
C {lab_pin.sym} 420 40 0 0 {name=l30 sig_type=std_logic lab=refn0}
C {lab_pin.sym} 420 80 0 0 {name=l31 sig_type=std_logic lab=clk0}
C {lab_pin.sym} 780 -40 0 1 {name=l32 sig_type=std_logic lab=outp0}
C {lab_pin.sym} 780 0 0 1 {name=l33 sig_type=std_logic lab=outn0}
C {lab_pin.sym} 780 40 0 1 {name=l34 sig_type=std_logic lab=ready0}
C {lab_pin.sym} 600 -160 0 0 {name=l35 sig_type=std_logic lab=vdd0}
C {lab_pin.sym} 600 160 0 0 {name=l36 sig_type=std_logic lab=0}
C {capa.sym} 880 240 0 0 {name=coutp0 value="5f"}
C {lab_pin.sym} 880 190 0 0 {name=l37 sig_type=std_logic lab=outp0}
C {lab_pin.sym} 880 290 0 0 {name=l38 sig_type=std_logic lab=0}
C {capa.sym} 960 240 0 0 {name=coutn0 value="5f"}
C {lab_pin.sym} 960 190 0 0 {name=l39 sig_type=std_logic lab=outn0}
C {lab_pin.sym} 960 290 0 0 {name=l40 sig_type=std_logic lab=0}
C {capa.sym} 1040 240 0 0 {name=cready0 value="5f"}
C {lab_pin.sym} 1040 190 0 0 {name=l41 sig_type=std_logic lab=ready0}
C {lab_pin.sym} 1040 290 0 0 {name=l42 sig_type=std_logic lab=0}
C {vsource.sym} 1400 -360 0 0 {name=vdd1 value="\{vdd\}"}
C {lab_pin.sym} 1400 -410 0 0 {name=l43 sig_type=std_logic lab=vdd1}
C {lab_pin.sym} 1400 -310 0 0 {name=l44 sig_type=std_logic lab=0}
C {vsource.sym} 1500 -360 0 0 {name=vclk1 value="pulse(0 \{vdd\} 0.2n 20p 20p 3.48n 10n)"}
C {lab_pin.sym} 1500 -410 0 0 {name=l45 sig_type=std_logic lab=clk1}
C {lab_pin.sym} 1500 -310 0 0 {name=l46 sig_type=std_logic lab=0}
C {vsource.sym} 1600 -360 0 0 {name=vip1 value="pwl(0 -12.5m 3.7n -12.5m 3.72n 12.5m)"}
C {lab_pin.sym} 1600 -410 0 0 {name=l47 sig_type=std_logic lab=sinp1}
C {lab_pin.sym} 1600 -310 0 0 {name=l48 sig_type=std_logic lab=cm}
C {vsource.sym} 1700 -360 0 0 {name=vin1 value="pwl(0 12.5m 3.7n 12.5m 3.72n -12.5m)"}
C {lab_pin.sym} 1700 -410 0 0 {name=l49 sig_type=std_logic lab=sinn1}
C {lab_pin.sym} 1700 -310 0 0 {name=l50 sig_type=std_logic lab=cm}
C {res.sym} 1400 -200 0 0 {name=rinp1 value="1k"}
C {lab_pin.sym} 1400 -250 0 0 {name=l51 sig_type=std_logic lab=sinp1}
C {lab_pin.sym} 1400 -150 0 0 {name=l52 sig_type=std_logic lab=inp1}
C {res.sym} 1500 -200 0 0 {name=rinn1 value="1k"}
C {lab_pin.sym} 1500 -250 0 0 {name=l53 sig_type=std_logic lab=sinn1}
C {lab_pin.sym} 1500 -150 0 0 {name=l54 sig_type=std_logic lab=inn1}
C {res.sym} 1400 200 0 0 {name=rrefp1 value="5k"}
C {lab_pin.sym} 1400 150 0 0 {name=l55 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1400 250 0 0 {name=l56 sig_type=std_logic lab=tapp1}
C {res.sym} 1500 200 0 0 {name=rrefn1 value="5k"}
C {lab_pin.sym} 1500 150 0 0 {name=l57 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1500 250 0 0 {name=l58 sig_type=std_logic lab=tapn1}
C {../benches/trim_path.sym} 1450 360 0 0 {name=xpathp1}
C {lab_pin.sym} 1360 360 0 0 {name=l59 sig_type=std_logic lab=tapp1}
C {lab_pin.sym} 1540 360 0 1 {name=l60 sig_type=std_logic lab=refp1}
C {lab_pin.sym} 1450 300 0 0 {name=l61 sig_type=std_logic lab=vdd1}
C {lab_pin.sym} 1450 420 0 0 {name=l62 sig_type=std_logic lab=0}
C {../benches/trim_path.sym} 1450 540 0 0 {name=xpathn1}
C {lab_pin.sym} 1360 540 0 0 {name=l63 sig_type=std_logic lab=tapn1}
C {lab_pin.sym} 1540 540 0 1 {name=l64 sig_type=std_logic lab=refn1}
C {lab_pin.sym} 1450 480 0 0 {name=l65 sig_type=std_logic lab=vdd1}
C {lab_pin.sym} 1450 600 0 0 {name=l66 sig_type=std_logic lab=0}
C {comparator/comparator.sym} 1800 0 0 0 {name=x1}
C {lab_pin.sym} 1620 -80 0 0 {name=l67 sig_type=std_logic lab=inp1}
C {lab_pin.sym} 1620 -40 0 0 {name=l68 sig_type=std_logic lab=inn1}
C {lab_pin.sym} 1620 0 0 0 {name=l69 sig_type=std_logic lab=refp1}
C {lab_pin.sym} 1620 40 0 0 {name=l70 sig_type=std_logic lab=refn1}
C {lab_pin.sym} 1620 80 0 0 {name=l71 sig_type=std_logic lab=clk1}
C {lab_pin.sym} 1980 -40 0 1 {name=l72 sig_type=std_logic lab=outp1}
C {lab_pin.sym} 1980 0 0 1 {name=l73 sig_type=std_logic lab=outn1}
C {lab_pin.sym} 1980 40 0 1 {name=l74 sig_type=std_logic lab=ready1}
C {lab_pin.sym} 1800 -160 0 0 {name=l75 sig_type=std_logic lab=vdd1}
C {lab_pin.sym} 1800 160 0 0 {name=l76 sig_type=std_logic lab=0}
C {capa.sym} 2080 240 0 0 {name=coutp1 value="5f"}
C {lab_pin.sym} 2080 190 0 0 {name=l77 sig_type=std_logic lab=outp1}
C {lab_pin.sym} 2080 290 0 0 {name=l78 sig_type=std_logic lab=0}
C {capa.sym} 2160 240 0 0 {name=coutn1 value="5f"}
C {lab_pin.sym} 2160 190 0 0 {name=l79 sig_type=std_logic lab=outn1}
C {lab_pin.sym} 2160 290 0 0 {name=l80 sig_type=std_logic lab=0}
C {capa.sym} 2240 240 0 0 {name=cready1 value="5f"}
C {lab_pin.sym} 2240 190 0 0 {name=l81 sig_type=std_logic lab=ready1}
C {lab_pin.sym} 2240 290 0 0 {name=l82 sig_type=std_logic lab=0}
C {vsource.sym} 2600 -360 0 0 {name=vdd2 value="\{vdd\}"}
C {lab_pin.sym} 2600 -410 0 0 {name=l83 sig_type=std_logic lab=vdd2}
C {lab_pin.sym} 2600 -310 0 0 {name=l84 sig_type=std_logic lab=0}
C {vsource.sym} 2700 -360 0 0 {name=vclk2 value="pulse(0 \{vdd\} 0.2n 20p 20p 3.48n 10n)"}
C {lab_pin.sym} 2700 -410 0 0 {name=l85 sig_type=std_logic lab=clk2}
C {lab_pin.sym} 2700 -310 0 0 {name=l86 sig_type=std_logic lab=0}
C {vsource.sym} 2800 -360 0 0 {name=vip2 value="pwl(0 0.5m 3.7n 0.5m 3.72n -0.5m)"}
C {lab_pin.sym} 2800 -410 0 0 {name=l87 sig_type=std_logic lab=sinp2}
C {lab_pin.sym} 2800 -310 0 0 {name=l88 sig_type=std_logic lab=cm}
C {vsource.sym} 2900 -360 0 0 {name=vin2 value="pwl(0 -0.5m 3.7n -0.5m 3.72n 0.5m)"}
C {lab_pin.sym} 2900 -410 0 0 {name=l89 sig_type=std_logic lab=sinn2}
C {lab_pin.sym} 2900 -310 0 0 {name=l90 sig_type=std_logic lab=cm}
C {res.sym} 2600 -200 0 0 {name=rinp2 value="1k"}
C {lab_pin.sym} 2600 -250 0 0 {name=l91 sig_type=std_logic lab=sinp2}
C {lab_pin.sym} 2600 -150 0 0 {name=l92 sig_type=std_logic lab=inp2}
C {res.sym} 2700 -200 0 0 {name=rinn2 value="1k"}
C {lab_pin.sym} 2700 -250 0 0 {name=l93 sig_type=std_logic lab=sinn2}
C {lab_pin.sym} 2700 -150 0 0 {name=l94 sig_type=std_logic lab=inn2}
C {res.sym} 2600 200 0 0 {name=rrefp2 value="5k"}
C {lab_pin.sym} 2600 150 0 0 {name=l95 sig_type=std_logic lab=cm}
C {lab_pin.sym} 2600 250 0 0 {name=l96 sig_type=std_logic lab=tapp2}
C {res.sym} 2700 200 0 0 {name=rrefn2 value="5k"}
C {lab_pin.sym} 2700 150 0 0 {name=l97 sig_type=std_logic lab=cm}
C {lab_pin.sym} 2700 250 0 0 {name=l98 sig_type=std_logic lab=tapn2}
C {../benches/trim_path.sym} 2650 360 0 0 {name=xpathp2}
C {lab_pin.sym} 2560 360 0 0 {name=l99 sig_type=std_logic lab=tapp2}
C {lab_pin.sym} 2740 360 0 1 {name=l100 sig_type=std_logic lab=refp2}
C {lab_pin.sym} 2650 300 0 0 {name=l101 sig_type=std_logic lab=vdd2}
C {lab_pin.sym} 2650 420 0 0 {name=l102 sig_type=std_logic lab=0}
C {../benches/trim_path.sym} 2650 540 0 0 {name=xpathn2}
C {lab_pin.sym} 2560 540 0 0 {name=l103 sig_type=std_logic lab=tapn2}
C {lab_pin.sym} 2740 540 0 1 {name=l104 sig_type=std_logic lab=refn2}
C {lab_pin.sym} 2650 480 0 0 {name=l105 sig_type=std_logic lab=vdd2}
C {lab_pin.sym} 2650 600 0 0 {name=l106 sig_type=std_logic lab=0}
C {comparator/comparator.sym} 3000 0 0 0 {name=x2}
C {lab_pin.sym} 2820 -80 0 0 {name=l107 sig_type=std_logic lab=inp2}
C {lab_pin.sym} 2820 -40 0 0 {name=l108 sig_type=std_logic lab=inn2}
C {lab_pin.sym} 2820 0 0 0 {name=l109 sig_type=std_logic lab=refp2}
C {lab_pin.sym} 2820 40 0 0 {name=l110 sig_type=std_logic lab=refn2}
C {lab_pin.sym} 2820 80 0 0 {name=l111 sig_type=std_logic lab=clk2}
C {lab_pin.sym} 3180 -40 0 1 {name=l112 sig_type=std_logic lab=outp2}
C {lab_pin.sym} 3180 0 0 1 {name=l113 sig_type=std_logic lab=outn2}
C {lab_pin.sym} 3180 40 0 1 {name=l114 sig_type=std_logic lab=ready2}
C {lab_pin.sym} 3000 -160 0 0 {name=l115 sig_type=std_logic lab=vdd2}
C {lab_pin.sym} 3000 160 0 0 {name=l116 sig_type=std_logic lab=0}
C {capa.sym} 3280 240 0 0 {name=coutp2 value="5f"}
C {lab_pin.sym} 3280 190 0 0 {name=l117 sig_type=std_logic lab=outp2}
C {lab_pin.sym} 3280 290 0 0 {name=l118 sig_type=std_logic lab=0}
C {capa.sym} 3360 240 0 0 {name=coutn2 value="5f"}
C {lab_pin.sym} 3360 190 0 0 {name=l119 sig_type=std_logic lab=outn2}
C {lab_pin.sym} 3360 290 0 0 {name=l120 sig_type=std_logic lab=0}
C {capa.sym} 3440 240 0 0 {name=cready2 value="5f"}
C {lab_pin.sym} 3440 190 0 0 {name=l121 sig_type=std_logic lab=ready2}
C {lab_pin.sym} 3440 290 0 0 {name=l122 sig_type=std_logic lab=0}
C {vsource.sym} 3800 -360 0 0 {name=vdd3 value="\{vdd\}"}
C {lab_pin.sym} 3800 -410 0 0 {name=l123 sig_type=std_logic lab=vdd3}
C {lab_pin.sym} 3800 -310 0 0 {name=l124 sig_type=std_logic lab=0}
C {vsource.sym} 3900 -360 0 0 {name=vclk3 value="pulse(0 \{vdd\} 0.2n 20p 20p 3.48n 10n)"}
C {lab_pin.sym} 3900 -410 0 0 {name=l125 sig_type=std_logic lab=clk3}
C {lab_pin.sym} 3900 -310 0 0 {name=l126 sig_type=std_logic lab=0}
C {vsource.sym} 4000 -360 0 0 {name=vip3 value="pwl(0 -0.5m 3.7n -0.5m 3.72n 0.5m)"}
C {lab_pin.sym} 4000 -410 0 0 {name=l127 sig_type=std_logic lab=sinp3}
C {lab_pin.sym} 4000 -310 0 0 {name=l128 sig_type=std_logic lab=cm}
C {vsource.sym} 4100 -360 0 0 {name=vin3 value="pwl(0 0.5m 3.7n 0.5m 3.72n -0.5m)"}
C {lab_pin.sym} 4100 -410 0 0 {name=l129 sig_type=std_logic lab=sinn3}
C {lab_pin.sym} 4100 -310 0 0 {name=l130 sig_type=std_logic lab=cm}
C {res.sym} 3800 -200 0 0 {name=rinp3 value="1k"}
C {lab_pin.sym} 3800 -250 0 0 {name=l131 sig_type=std_logic lab=sinp3}
C {lab_pin.sym} 3800 -150 0 0 {name=l132 sig_type=std_logic lab=inp3}
C {res.sym} 3900 -200 0 0 {name=rinn3 value="1k"}
C {lab_pin.sym} 3900 -250 0 0 {name=l133 sig_type=std_logic lab=sinn3}
C {lab_pin.sym} 3900 -150 0 0 {name=l134 sig_type=std_logic lab=inn3}
C {res.sym} 3800 200 0 0 {name=rrefp3 value="5k"}
C {lab_pin.sym} 3800 150 0 0 {name=l135 sig_type=std_logic lab=cm}
C {lab_pin.sym} 3800 250 0 0 {name=l136 sig_type=std_logic lab=tapp3}
C {res.sym} 3900 200 0 0 {name=rrefn3 value="5k"}
C {lab_pin.sym} 3900 150 0 0 {name=l137 sig_type=std_logic lab=cm}
C {lab_pin.sym} 3900 250 0 0 {name=l138 sig_type=std_logic lab=tapn3}
C {../benches/trim_path.sym} 3850 360 0 0 {name=xpathp3}
C {lab_pin.sym} 3760 360 0 0 {name=l139 sig_type=std_logic lab=tapp3}
C {lab_pin.sym} 3940 360 0 1 {name=l140 sig_type=std_logic lab=refp3}
C {lab_pin.sym} 3850 300 0 0 {name=l141 sig_type=std_logic lab=vdd3}
C {lab_pin.sym} 3850 420 0 0 {name=l142 sig_type=std_logic lab=0}
C {../benches/trim_path.sym} 3850 540 0 0 {name=xpathn3}
C {lab_pin.sym} 3760 540 0 0 {name=l143 sig_type=std_logic lab=tapn3}
C {lab_pin.sym} 3940 540 0 1 {name=l144 sig_type=std_logic lab=refn3}
C {lab_pin.sym} 3850 480 0 0 {name=l145 sig_type=std_logic lab=vdd3}
C {lab_pin.sym} 3850 600 0 0 {name=l146 sig_type=std_logic lab=0}
C {comparator/comparator.sym} 4200 0 0 0 {name=x3}
C {lab_pin.sym} 4020 -80 0 0 {name=l147 sig_type=std_logic lab=inp3}
C {lab_pin.sym} 4020 -40 0 0 {name=l148 sig_type=std_logic lab=inn3}
C {lab_pin.sym} 4020 0 0 0 {name=l149 sig_type=std_logic lab=refp3}
C {lab_pin.sym} 4020 40 0 0 {name=l150 sig_type=std_logic lab=refn3}
C {lab_pin.sym} 4020 80 0 0 {name=l151 sig_type=std_logic lab=clk3}
C {lab_pin.sym} 4380 -40 0 1 {name=l152 sig_type=std_logic lab=outp3}
C {lab_pin.sym} 4380 0 0 1 {name=l153 sig_type=std_logic lab=outn3}
C {lab_pin.sym} 4380 40 0 1 {name=l154 sig_type=std_logic lab=ready3}
C {lab_pin.sym} 4200 -160 0 0 {name=l155 sig_type=std_logic lab=vdd3}
C {lab_pin.sym} 4200 160 0 0 {name=l156 sig_type=std_logic lab=0}
C {capa.sym} 4480 240 0 0 {name=coutp3 value="5f"}
C {lab_pin.sym} 4480 190 0 0 {name=l157 sig_type=std_logic lab=outp3}
C {lab_pin.sym} 4480 290 0 0 {name=l158 sig_type=std_logic lab=0}
C {capa.sym} 4560 240 0 0 {name=coutn3 value="5f"}
C {lab_pin.sym} 4560 190 0 0 {name=l159 sig_type=std_logic lab=outn3}
C {lab_pin.sym} 4560 290 0 0 {name=l160 sig_type=std_logic lab=0}
C {capa.sym} 4640 240 0 0 {name=cready3 value="5f"}
C {lab_pin.sym} 4640 190 0 0 {name=l161 sig_type=std_logic lab=ready3}
C {lab_pin.sym} 4640 290 0 0 {name=l162 sig_type=std_logic lab=0}
C {code_shown.sym} 200 800 0 0 {name=control only_toplevel=true value=".include benches/comparator_paths.inc
.option reltol=1e-4

.control
set num_threads=1

* Largest step 20 ps, which a test holds within 5 % of a 2 ps step
tran 5p 15n 0 20p
let half = v(vdd0)[0] / 2

* Clock edge to the rising output, first and second firing of each comparator
meas tran d0a trig v(clk0) val=$&half rise=1 targ v(outp0) val=$&half rise=1
meas tran d0b trig v(clk0) val=$&half rise=2 targ v(outn0) val=$&half rise=1
meas tran d1a trig v(clk1) val=$&half rise=1 targ v(outn1) val=$&half rise=1
meas tran d1b trig v(clk1) val=$&half rise=2 targ v(outp1) val=$&half rise=1

* At 1 mV the comparator's own offset may turn the decision, so either output rising counts.
* In reset both outputs are low and in a decision only one rises, so their sum shows the rising one.
let either2 = v(outp2) + v(outn2)
let either3 = v(outp3) + v(outn3)
meas tran d2a trig v(clk2) val=$&half rise=1 targ either2 val=$&half rise=1
meas tran d2b trig v(clk2) val=$&half rise=2 targ either2 val=$&half rise=2
meas tran d3a trig v(clk3) val=$&half rise=1 targ either3 val=$&half rise=1
meas tran d3b trig v(clk3) val=$&half rise=2 targ either3 val=$&half rise=2

* Clock edge to READY
meas tran r0a trig v(clk0) val=$&half rise=1 targ v(ready0) val=$&half rise=1
meas tran r0b trig v(clk0) val=$&half rise=2 targ v(ready0) val=$&half rise=2
meas tran r1a trig v(clk1) val=$&half rise=1 targ v(ready1) val=$&half rise=1
meas tran r1b trig v(clk1) val=$&half rise=2 targ v(ready1) val=$&half rise=2
meas tran r2a trig v(clk2) val=$&half rise=1 targ v(ready2) val=$&half rise=1
meas tran r2b trig v(clk2) val=$&half rise=2 targ v(ready2) val=$&half rise=2
meas tran r3a trig v(clk3) val=$&half rise=1 targ v(ready3) val=$&half rise=1
meas tran r3b trig v(clk3) val=$&half rise=2 targ v(ready3) val=$&half rise=2

* Charge of the first full cycle, evaluation and reset, from 0.2 ns to 10.2 ns.
* The supply counts all that the comparator pin VDD draws. The clock counts the charge that its
* source pushes into CLK from the rising edge to the falling edge, which a CMOS clock driver
* draws from VDD. The input and reference sources are not counted.
meas tran q0 integ i(vdd0) from=0.2n to=10.2n
meas tran q1 integ i(vdd1) from=0.2n to=10.2n
meas tran q2 integ i(vdd2) from=0.2n to=10.2n
meas tran q3 integ i(vdd3) from=0.2n to=10.2n
meas tran c0 integ i(vclk0) from=0.2n to=3.7n
meas tran c1 integ i(vclk1) from=0.2n to=3.7n
meas tran c2 integ i(vclk2) from=0.2n to=3.7n
meas tran c3 integ i(vclk3) from=0.2n to=3.7n

* Pick the worst of both signs and both histories
let e0 = -(q0 + c0) * 2 * half * 1e15
let e1 = -(q1 + c1) * 2 * half * 1e15
let e2 = -(q2 + c2) * 2 * half * 1e15
let e3 = -(q3 + c3) * 2 * half * 1e15
compose delays25 values $&d0a $&d0b $&d1a $&d1b
compose delays1 values $&d2a $&d2b $&d3a $&d3b
compose ready25 values $&r0a $&r0b $&r1a $&r1b
compose ready1 values $&r2a $&r2b $&r3a $&r3b
compose energies25 values $&e0 $&e1
compose energies1 values $&e2 $&e3
let decision_25mv_ps = vecmax(delays25) * 1e12
let decision_1mv_ps = vecmax(delays1) * 1e12
let ready_25mv_ps = vecmax(ready25) * 1e12
let ready_1mv_ps = vecmax(ready1) * 1e12
let energy_25mv_fj = vecmax(energies25)
let energy_1mv_fj = vecmax(energies1)
echo decision_25mv_ps = $&decision_25mv_ps
echo decision_1mv_ps = $&decision_1mv_ps
echo ready_25mv_ps = $&ready_25mv_ps
echo ready_1mv_ps = $&ready_1mv_ps
echo energy_25mv_fj = $&energy_25mv_fj
echo energy_1mv_fj = $&energy_1mv_fj
.endc
"}
