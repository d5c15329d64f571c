v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by benches/draw_testbenches.py} -200 -760 0 0 0.3 0.3 {}
T {comparator_settling} -200 -720 0 0 0.8 0.8 {}
T {15 comparators on one 1 kOhm input a side, each with its own 5 kOhm and trim path on each reference. xdut is probed and fired, and the other 14 stay in reset.} -200 -660 0 0 0.4 0.4 {}
T {Three runs: every reference steps from 0 V, the input steps by full scale (0.4 V a side), and xdut fires once in the block's timing.} -200 -630 0 0 0.4 0.4 {}
T {probed and fired} 200 20 0 0 0.4 0.4 {}
T {in reset} 1400 20 0 0 0.4 0.4 {}
N -100 -390 -100 -410 {}
N -100 -330 -100 -310 {}
N 0 -390 0 -410 {}
N 0 -330 0 -310 {}
N 100 -390 100 -410 {}
N 100 -330 100 -310 {}
N 200 -390 200 -410 {}
N 200 -330 200 -310 {}
N 300 -390 300 -410 {}
N 300 -330 300 -310 {}
N 400 -390 400 -410 {}
N 400 -330 400 -310 {}
N 500 -390 500 -410 {}
N 500 -330 500 -310 {}
N 200 -190 200 -210 {}
N 200 -130 200 -110 {}
N 300 -190 300 -210 {}
N 300 -130 300 -110 {}
N 200 370 200 350 {}
N 200 430 200 450 {}
N 300 370 300 350 {}
N 300 430 300 450 {}
N 190 560 160 560 {}
N 310 560 340 560 {}
N 250 520 250 500 {}
N 250 600 250 620 {}
N 190 740 160 740 {}
N 310 740 340 740 {}
N 250 700 250 680 {}
N 250 780 250 800 {}
N 460 120 420 120 {}
N 460 160 420 160 {}
N 460 200 420 200 {}
N 460 240 420 240 {}
N 460 280 420 280 {}
N 740 160 780 160 {}
N 740 200 780 200 {}
N 740 240 780 240 {}
N 600 60 600 40 {}
N 600 340 600 360 {}
N 880 410 880 390 {}
N 880 470 880 490 {}
N 960 410 960 390 {}
N 960 470 960 490 {}
N 1040 410 1040 390 {}
N 1040 470 1040 490 {}
N 1400 370 1400 350 {}
N 1400 430 1400 450 {}
N 1500 370 1500 350 {}
N 1500 430 1500 450 {}
N 1390 560 1360 560 {}
N 1510 560 1540 560 {}
N 1450 520 1450 500 {}
N 1450 600 1450 620 {}
N 1390 740 1360 740 {}
N 1510 740 1540 740 {}
N 1450 700 1450 680 {}
N 1450 780 1450 800 {}
N 1660 120 1620 120 {}
N 1660 160 1620 160 {}
N 1660 200 1620 200 {}
N 1660 240 1620 240 {}
N 1660 280 1620 280 {}
N 1940 160 1980 160 {}
N 1940 200 1980 200 {}
N 1940 240 1980 240 {}
N 1800 60 1800 40 {}
N 1800 340 1800 360 {}
N 2080 410 2080 390 {}
N 2080 470 2080 490 {}
N 2160 410 2160 390 {}
N 2160 470 2160 490 {}
N 2240 410 2240 390 {}
N 2240 470 2240 490 {}
C {vsource.sym} -100 -360 0 0 {name=vdd value="\{vdd\}"}
C {lab_pin.sym} -100 -410 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -310 0 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} 0 -360 0 0 {name=vcm value="\{vdd/2\}"}
C {lab_pin.sym} 0 -410 0 0 {name=l3 sig_type=std_logic lab=cm}
C {lab_pin.sym} 0 -310 0 0 {name=l4 sig_type=std_logic lab=0}
C {vsource.sym} 100 -360 0 0 {name=vclk value="pulse(0 \{fire*vdd\} 0.2n 20p 20p 3.48n 10n)"}
C {lab_pin.sym} 100 -410 0 0 {name=l5 sig_type=std_logic lab=clk}
C {lab_pin.sym} 100 -310 0 0 {name=l6 sig_type=std_logic lab=0}
C {vsource.sym} 200 -360 0 0 {name=vinp value="pwl(0 \{0.2*input_start\} 0.2n \{0.2*input_start\} 0.22n 0.2)"}
C {lab_pin.sym} 200 -410 0 0 {name=l7 sig_type=std_logic lab=sinp}
C {lab_pin.sym} 200 -310 0 0 {name=l8 sig_type=std_logic lab=cm}
C {vsource.sym} 300 -360 0 0 {name=vinn value="pwl(0 \{-0.2*input_start\} 0.2n \{-0.2*input_start\} 0.22n -0.2)"}
C {lab_pin.sym} 300 -410 0 0 {name=l9 sig_type=std_logic lab=sinn}
C {lab_pin.sym} 300 -310 0 0 {name=l10 sig_type=std_logic lab=cm}
C {vsource.sym} 400 -360 0 0 {name=vrefp value="pwl(0 \{reference_start*(vdd/2+0.175)\} 0.2n \{reference_start*(vdd/2+0.175)\} 0.22n \{vdd/2+0.175\})"}
C {lab_pin.sym} 400 -410 0 0 {name=l11 sig_type=std_logic lab=srefp}
C {lab_pin.sym} 400 -310 0 0 {name=l12 sig_type=std_logic lab=0}
C {vsource.sym} 500 -360 0 0 {name=vrefn value="pwl(0 \{reference_start*(vdd/2-0.175)\} 0.2n \{reference_start*(vdd/2-0.175)\} 0.22n \{vdd/2-0.175\})"}
C {lab_pin.sym} 500 -410 0 0 {name=l13 sig_type=std_logic lab=srefn}
C {lab_pin.sym} 500 -310 0 0 {name=l14 sig_type=std_logic lab=0}
C {res.sym} 200 -160 0 0 {name=rinp value="1k"}
C {lab_pin.sym} 200 -210 0 0 {name=l15 sig_type=std_logic lab=sinp}
C {lab_pin.sym} 200 -110 0 0 {name=l16 sig_type=std_logic lab=inp}
C {res.sym} 300 -160 0 0 {name=rinn value="1k"}
C {lab_pin.sym} 300 -210 0 0 {name=l17 sig_type=std_logic lab=sinn}
C {lab_pin.sym} 300 -110 0 0 {name=l18 sig_type=std_logic lab=inn}
C {res.sym} 200 400 0 0 {name=rrefp value="5k"}
C {lab_pin.sym} 200 350 0 0 {name=l19 sig_type=std_logic lab=srefp}
C {lab_pin.sym} 200 450 0 0 {name=l20 sig_type=std_logic lab=tapp}
C {res.sym} 300 400 0 0 {name=rrefn value="5k"}
C {lab_pin.sym} 300 350 0 0 {name=l21 sig_type=std_logic lab=srefn}
C {lab_pin.sym} 300 450 0 0 {name=l22 sig_type=std_logic lab=tapn}
C {../benches/trim_path.sym} 250 560 0 0 {name=xpathp}
C {lab_pin.sym} 160 560 0 0 {name=l23 sig_type=std_logic lab=tapp}
C {lab_pin.sym} 340 560 0 1 {name=l24 sig_type=std_logic lab=refp}
C {lab_pin.sym} 250 500 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 250 620 0 0 {name=l26 sig_type=std_logic lab=0}
C {../benches/trim_path.sym} 250 740 0 0 {name=xpathn}
C {lab_pin.sym} 160 740 0 0 {name=l27 sig_type=std_logic lab=tapn}
C {lab_pin.sym} 340 740 0 1 {name=l28 sig_type=std_logic lab=refn}
C {lab_pin.sym} 250 680 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 250 800 0 0 {name=l30 sig_type=std_logic lab=0}
C {comparator/comparator.sym} 600 200 0 0 {name=xdut}
C {lab_pin.sym} 420 120 0 0 {name=l31 sig_type=std_logic lab=inp}
C {lab_pin.sym} 420 160 0 0 {name=l32 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 200 0 0 {name=l33 sig_type=std_logic lab=refp}
C {lab_pin.sym} 420 240 0 0 {name=l34 sig_type=std_logic lab=refn}
C {lab_pin.sym} 420 280 0 0 {name=l35 sig_type=std_logic lab=clk}
C {lab_pin.sym} 780 160 0 1 {name=l36 sig_type=std_logic lab=outp}
C {lab_pin.sym} 780 200 0 1 {name=l37 sig_type=std_logic lab=outn}
C {lab_pin.sym} 780 240 0 1 {name=l38 sig_type=std_logic lab=ready}
C {lab_pin.sym} 600 40 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 360 0 0 {name=l40 sig_type=std_logic lab=0}
C {capa.sym} 880 440 0 0 {name=coutp value="5f"}
C {lab_pin.sym} 880 390 0 0 {name=l41 sig_type=std_logic lab=outp}
C {lab_pin.sym} 880 490 0 0 {name=l42 sig_type=std_logic lab=0}
C {capa.sym} 960 440 0 0 {name=coutn value="5f"}
C {lab_pin.sym} 960 390 0 0 {name=l43 sig_type=std_logic lab=outn}
C {lab_pin.sym} 960 490 0 0 {name=l44 sig_type=std_logic lab=0}
C {capa.sym} 1040 440 0 0 {name=cready value="5f"}
C {lab_pin.sym} 1040 390 0 0 {name=l45 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1040 490 0 0 {name=l46 sig_type=std_logic lab=0}
C {res.sym} 1400 400 0 0 {name=rrefp[14:1] value="5k"}
C {lab_pin.sym} 1400 350 0 0 {name=l47 sig_type=std_logic lab=srefp}
C {lab_pin.sym} 1400 450 0 0 {name=l48 sig_type=std_logic lab=tapp[14:1]}
C {res.sym} 1500 400 0 0 {name=rrefn[14:1] value="5k"}
C {lab_pin.sym} 1500 350 0 0 {name=l49 sig_type=std_logic lab=srefn}
C {lab_pin.sym} 1500 450 0 0 {name=l50 sig_type=std_logic lab=tapn[14:1]}
C {../benches/trim_path.sym} 1450 560 0 0 {name=xpathp[14:1]}
C {lab_pin.sym} 1360 560 0 0 {name=l51 sig_type=std_logic lab=tapp[14:1]}
C {lab_pin.sym} 1540 560 0 1 {name=l52 sig_type=std_logic lab=refp[14:1]}
C {lab_pin.sym} 1450 500 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1450 620 0 0 {name=l54 sig_type=std_logic lab=0}
C {../benches/trim_path.sym} 1450 740 0 0 {name=xpathn[14:1]}
C {lab_pin.sym} 1360 740 0 0 {name=l55 sig_type=std_logic lab=tapn[14:1]}
C {lab_pin.sym} 1540 740 0 1 {name=l56 sig_type=std_logic lab=refn[14:1]}
C {lab_pin.sym} 1450 680 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1450 800 0 0 {name=l58 sig_type=std_logic lab=0}
C {comparator/comparator.sym} 1800 200 0 0 {name=xother[14:1]}
C {lab_pin.sym} 1620 120 0 0 {name=l59 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1620 160 0 0 {name=l60 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1620 200 0 0 {name=l61 sig_type=std_logic lab=refp[14:1]}
C {lab_pin.sym} 1620 240 0 0 {name=l62 sig_type=std_logic lab=refn[14:1]}
C {lab_pin.sym} 1620 280 0 0 {name=l63 sig_type=std_logic lab=0}
C {lab_pin.sym} 1980 160 0 1 {name=l64 sig_type=std_logic lab=outp[14:1]}
C {lab_pin.sym} 1980 200 0 1 {name=l65 sig_type=std_logic lab=outn[14:1]}
C {lab_pin.sym} 1980 240 0 1 {name=l66 sig_type=std_logic lab=ready[14:1]}
C {lab_pin.sym} 1800 40 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 360 0 0 {name=l68 sig_type=std_logic lab=0}
C {capa.sym} 2080 440 0 0 {name=coutp[14:1] value="5f"}
C {lab_pin.sym} 2080 390 0 0 {name=l69 sig_type=std_logic lab=outp[14:1]}
C {lab_pin.sym} 2080 490 0 0 {name=l70 sig_type=std_logic lab=0}
C {capa.sym} 2160 440 0 0 {name=coutn[14:1] value="5f"}
C {lab_pin.sym} 2160 390 0 0 {name=l71 sig_type=std_logic lab=outn[14:1]}
C {lab_pin.sym} 2160 490 0 0 {name=l72 sig_type=std_logic lab=0}
C {capa.sym} 2240 440 0 0 {name=cready[14:1] value="5f"}
C {lab_pin.sym} 2240 390 0 0 {name=l73 sig_type=std_logic lab=ready[14:1]}
C {lab_pin.sym} 2240 490 0 0 {name=l74 sig_type=std_logic lab=0}
C {code_shown.sym} 200 1000 0 0 {name=control only_toplevel=true value=".include benches/comparator_paths.inc
.option reltol=1e-4

* Stimulus of the three runs: reference step, input step, firing
.param reference_start=0 input_start=1 fire=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Every reference source steps from 0 V at 0.2 ns, the input sits at full scale
tran 10p 30.2n 0 200p
wrdata reference_settling.txt v(srefp) v(srefn) v(xdut.hrefp) v(xdut.hrefn)

* The input steps from minus to plus full scale at 0.2 ns
alterparam reference_start=1
alterparam input_start=-1
reset
tran 5p 10.2n 0 50p
wrdata input_settling.txt v(sinp) v(sinn) v(xdut.hinp) v(xdut.hinn)

* xdut fires once and resets while the other 14 stay in reset
alterparam input_start=1
alterparam fire=1
reset
tran 5p 10.2n 0 50p
wrdata firing.txt v(clk) v(inp) v(inn) v(tapp) v(tapn)
.endc
"}
