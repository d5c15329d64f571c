v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -180 0 -160 0 {}
T {PD} -155 -6 0 0 0.2 0.2 {}
L 4 -720 -100 -720 -80 {}
T {TN36} -725 -75 1 0 0.15 0.15 {}
L 4 -700 -100 -700 -80 {}
T {TN35} -705 -75 1 0 0.15 0.15 {}
L 4 -680 -100 -680 -80 {}
T {TN34} -685 -75 1 0 0.15 0.15 {}
L 4 -660 -100 -660 -80 {}
T {TN33} -665 -75 1 0 0.15 0.15 {}
L 4 -640 -100 -640 -80 {}
T {TN32} -645 -75 1 0 0.15 0.15 {}
L 4 -620 -100 -620 -80 {}
T {TN31} -625 -75 1 0 0.15 0.15 {}
L 4 -600 -100 -600 -80 {}
T {TN30} -605 -75 1 0 0.15 0.15 {}
L 4 -580 -100 -580 -80 {}
T {TN29} -585 -75 1 0 0.15 0.15 {}
L 4 -560 -100 -560 -80 {}
T {TN28} -565 -75 1 0 0.15 0.15 {}
L 4 -540 -100 -540 -80 {}
T {TN27} -545 -75 1 0 0.15 0.15 {}
L 4 -520 -100 -520 -80 {}
T {TN26} -525 -75 1 0 0.15 0.15 {}
L 4 -500 -100 -500 -80 {}
T {TN25} -505 -75 1 0 0.15 0.15 {}
L 4 -480 -100 -480 -80 {}
T {TN24} -485 -75 1 0 0.15 0.15 {}
L 4 -460 -100 -460 -80 {}
T {TN23} -465 -75 1 0 0.15 0.15 {}
L 4 -440 -100 -440 -80 {}
T {TN22} -445 -75 1 0 0.15 0.15 {}
L 4 -420 -100 -420 -80 {}
T {TN21} -425 -75 1 0 0.15 0.15 {}
L 4 -400 -100 -400 -80 {}
T {TN20} -405 -75 1 0 0.15 0.15 {}
L 4 -380 -100 -380 -80 {}
T {TN19} -385 -75 1 0 0.15 0.15 {}
L 4 -360 -100 -360 -80 {}
T {TN18} -365 -75 1 0 0.15 0.15 {}
L 4 -340 -100 -340 -80 {}
T {TN17} -345 -75 1 0 0.15 0.15 {}
L 4 -320 -100 -320 -80 {}
T {TN16} -325 -75 1 0 0.15 0.15 {}
L 4 -300 -100 -300 -80 {}
T {TN15} -305 -75 1 0 0.15 0.15 {}
L 4 -280 -100 -280 -80 {}
T {TN14} -285 -75 1 0 0.15 0.15 {}
L 4 -260 -100 -260 -80 {}
T {TN13} -265 -75 1 0 0.15 0.15 {}
L 4 -240 -100 -240 -80 {}
T {TN12} -245 -75 1 0 0.15 0.15 {}
L 4 -220 -100 -220 -80 {}
T {TN11} -225 -75 1 0 0.15 0.15 {}
L 4 -200 -100 -200 -80 {}
T {TN10} -205 -75 1 0 0.15 0.15 {}
L 4 -180 -100 -180 -80 {}
T {TN9} -185 -75 1 0 0.15 0.15 {}
L 4 -160 -100 -160 -80 {}
T {TN8} -165 -75 1 0 0.15 0.15 {}
L 4 -140 -100 -140 -80 {}
T {TN7} -145 -75 1 0 0.15 0.15 {}
L 4 -120 -100 -120 -80 {}
T {TN6} -125 -75 1 0 0.15 0.15 {}
L 4 -100 -100 -100 -80 {}
T {TN5} -105 -75 1 0 0.15 0.15 {}
L 4 -80 -100 -80 -80 {}
T {TN4} -85 -75 1 0 0.15 0.15 {}
L 4 -60 -100 -60 -80 {}
T {TN3} -65 -75 1 0 0.15 0.15 {}
L 4 -40 -100 -40 -80 {}
T {TN2} -45 -75 1 0 0.15 0.15 {}
L 4 -20 -100 -20 -80 {}
T {TN1} -25 -75 1 0 0.15 0.15 {}
L 4 0 -100 0 -80 {}
T {VCM} -5 -75 1 0 0.15 0.15 {}
L 4 20 -100 20 -80 {}
T {TP1} 15 -75 1 0 0.15 0.15 {}
L 4 40 -100 40 -80 {}
T {TP2} 35 -75 1 0 0.15 0.15 {}
L 4 60 -100 60 -80 {}
T {TP3} 55 -75 1 0 0.15 0.15 {}
L 4 80 -100 80 -80 {}
T {TP4} 75 -75 1 0 0.15 0.15 {}
L 4 100 -100 100 -80 {}
T {TP5} 95 -75 1 0 0.15 0.15 {}
L 4 120 -100 120 -80 {}
T {TP6} 115 -75 1 0 0.15 0.15 {}
L 4 140 -100 140 -80 {}
T {TP7} 135 -75 1 0 0.15 0.15 {}
L 4 160 -100 160 -80 {}
T {TP8} 155 -75 1 0 0.15 0.15 {}
L 4 180 -100 180 -80 {}
T {TP9} 175 -75 1 0 0.15 0.15 {}
L 4 200 -100 200 -80 {}
T {TP10} 195 -75 1 0 0.15 0.15 {}
L 4 220 -100 220 -80 {}
T {TP11} 215 -75 1 0 0.15 0.15 {}
L 4 240 -100 240 -80 {}
T {TP12} 235 -75 1 0 0.15 0.15 {}
L 4 260 -100 260 -80 {}
T {TP13} 255 -75 1 0 0.15 0.15 {}
L 4 280 -100 280 -80 {}
T {TP14} 275 -75 1 0 0.15 0.15 {}
L 4 300 -100 300 -80 {}
T {TP15} 295 -75 1 0 0.15 0.15 {}
L 4 320 -100 320 -80 {}
T {TP16} 315 -75 1 0 0.15 0.15 {}
L 4 340 -100 340 -80 {}
T {TP17} 335 -75 1 0 0.15 0.15 {}
L 4 360 -100 360 -80 {}
T {TP18} 355 -75 1 0 0.15 0.15 {}
L 4 380 -100 380 -80 {}
T {TP19} 375 -75 1 0 0.15 0.15 {}
L 4 400 -100 400 -80 {}
T {TP20} 395 -75 1 0 0.15 0.15 {}
L 4 420 -100 420 -80 {}
T {TP21} 415 -75 1 0 0.15 0.15 {}
L 4 440 -100 440 -80 {}
T {TP22} 435 -75 1 0 0.15 0.15 {}
L 4 460 -100 460 -80 {}
T {TP23} 455 -75 1 0 0.15 0.15 {}
L 4 480 -100 480 -80 {}
T {TP24} 475 -75 1 0 0.15 0.15 {}
L 4 500 -100 500 -80 {}
T {TP25} 495 -75 1 0 0.15 0.15 {}
L 4 520 -100 520 -80 {}
T {TP26} 515 -75 1 0 0.15 0.15 {}
L 4 540 -100 540 -80 {}
T {TP27} 535 -75 1 0 0.15 0.15 {}
L 4 560 -100 560 -80 {}
T {TP28} 555 -75 1 0 0.15 0.15 {}
L 4 580 -100 580 -80 {}
T {TP29} 575 -75 1 0 0.15 0.15 {}
L 4 600 -100 600 -80 {}
T {TP30} 595 -75 1 0 0.15 0.15 {}
L 4 620 -100 620 -80 {}
T {TP31} 615 -75 1 0 0.15 0.15 {}
L 4 640 -100 640 -80 {}
T {TP32} 635 -75 1 0 0.15 0.15 {}
L 4 660 -100 660 -80 {}
T {TP33} 655 -75 1 0 0.15 0.15 {}
L 4 680 -100 680 -80 {}
T {TP34} 675 -75 1 0 0.15 0.15 {}
L 4 700 -100 700 -80 {}
T {TP35} 695 -75 1 0 0.15 0.15 {}
L 4 720 -100 720 -80 {}
T {TP36} 715 -75 1 0 0.15 0.15 {}
L 4 740 -40 760 -40 {}
T {VDD} 735 -46 0 1 0.2 0.2 {}
L 4 740 40 760 40 {}
T {VSS} 735 34 0 1 0.2 0.2 {}
P 4 5 -160 -80 740 -80 740 80 -160 80 -160 -80 {}
T {@symname} -60 30 0 0 0.3 0.3 {}
T {@name} 745 -95 0 0 0.2 0.2 {}
B 5 -182.5 -2.5 -177.5 2.5 {name=PD dir=in}
B 5 -722.5 -102.5 -717.5 -97.5 {name=TN36 dir=out}
B 5 -702.5 -102.5 -697.5 -97.5 {name=TN35 dir=out}
B 5 -682.5 -102.5 -677.5 -97.5 {name=TN34 dir=out}
B 5 -662.5 -102.5 -657.5 -97.5 {name=TN33 dir=out}
B 5 -642.5 -102.5 -637.5 -97.5 {name=TN32 dir=out}
B 5 -622.5 -102.5 -617.5 -97.5 {name=TN31 dir=out}
B 5 -602.5 -102.5 -597.5 -97.5 {name=TN30 dir=out}
B 5 -582.5 -102.5 -577.5 -97.5 {name=TN29 dir=out}
B 5 -562.5 -102.5 -557.5 -97.5 {name=TN28 dir=out}
B 5 -542.5 -102.5 -537.5 -97.5 {name=TN27 dir=out}
B 5 -522.5 -102.5 -517.5 -97.5 {name=TN26 dir=out}
B 5 -502.5 -102.5 -497.5 -97.5 {name=TN25 dir=out}
B 5 -482.5 -102.5 -477.5 -97.5 {name=TN24 dir=out}
B 5 -462.5 -102.5 -457.5 -97.5 {name=TN23 dir=out}
B 5 -442.5 -102.5 -437.5 -97.5 {name=TN22 dir=out}
B 5 -422.5 -102.5 -417.5 -97.5 {name=TN21 dir=out}
B 5 -402.5 -102.5 -397.5 -97.5 {name=TN20 dir=out}
B 5 -382.5 -102.5 -377.5 -97.5 {name=TN19 dir=out}
B 5 -362.5 -102.5 -357.5 -97.5 {name=TN18 dir=out}
B 5 -342.5 -102.5 -337.5 -97.5 {name=TN17 dir=out}
B 5 -322.5 -102.5 -317.5 -97.5 {name=TN16 dir=out}
B 5 -302.5 -102.5 -297.5 -97.5 {name=TN15 dir=out}
B 5 -282.5 -102.5 -277.5 -97.5 {name=TN14 dir=out}
B 5 -262.5 -102.5 -257.5 -97.5 {name=TN13 dir=out}
B 5 -242.5 -102.5 -237.5 -97.5 {name=TN12 dir=out}
B 5 -222.5 -102.5 -217.5 -97.5 {name=TN11 dir=out}
B 5 -202.5 -102.5 -197.5 -97.5 {name=TN10 dir=out}
B 5 -182.5 -102.5 -177.5 -97.5 {name=TN9 dir=out}
B 5 -162.5 -102.5 -157.5 -97.5 {name=TN8 dir=out}
B 5 -142.5 -102.5 -137.5 -97.5 {name=TN7 dir=out}
B 5 -122.5 -102.5 -117.5 -97.5 {name=TN6 dir=out}
B 5 -102.5 -102.5 -97.5 -97.5 {name=TN5 dir=out}
B 5 -82.5 -102.5 -77.5 -97.5 {name=TN4 dir=out}
B 5 -62.5 -102.5 -57.5 -97.5 {name=TN3 dir=out}
B 5 -42.5 -102.5 -37.5 -97.5 {name=TN2 dir=out}
B 5 -22.5 -102.5 -17.5 -97.5 {name=TN1 dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VCM dir=out}
B 5 17.5 -102.5 22.5 -97.5 {name=TP1 dir=out}
B 5 37.5 -102.5 42.5 -97.5 {name=TP2 dir=out}
B 5 57.5 -102.5 62.5 -97.5 {name=TP3 dir=out}
B 5 77.5 -102.5 82.5 -97.5 {name=TP4 dir=out}
B 5 97.5 -102.5 102.5 -97.5 {name=TP5 dir=out}
B 5 117.5 -102.5 122.5 -97.5 {name=TP6 dir=out}
B 5 137.5 -102.5 142.5 -97.5 {name=TP7 dir=out}
B 5 157.5 -102.5 162.5 -97.5 {name=TP8 dir=out}
B 5 177.5 -102.5 182.5 -97.5 {name=TP9 dir=out}
B 5 197.5 -102.5 202.5 -97.5 {name=TP10 dir=out}
B 5 217.5 -102.5 222.5 -97.5 {name=TP11 dir=out}
B 5 237.5 -102.5 242.5 -97.5 {name=TP12 dir=out}
B 5 257.5 -102.5 262.5 -97.5 {name=TP13 dir=out}
B 5 277.5 -102.5 282.5 -97.5 {name=TP14 dir=out}
B 5 297.5 -102.5 302.5 -97.5 {name=TP15 dir=out}
B 5 317.5 -102.5 322.5 -97.5 {name=TP16 dir=out}
B 5 337.5 -102.5 342.5 -97.5 {name=TP17 dir=out}
B 5 357.5 -102.5 362.5 -97.5 {name=TP18 dir=out}
B 5 377.5 -102.5 382.5 -97.5 {name=TP19 dir=out}
B 5 397.5 -102.5 402.5 -97.5 {name=TP20 dir=out}
B 5 417.5 -102.5 422.5 -97.5 {name=TP21 dir=out}
B 5 437.5 -102.5 442.5 -97.5 {name=TP22 dir=out}
B 5 457.5 -102.5 462.5 -97.5 {name=TP23 dir=out}
B 5 477.5 -102.5 482.5 -97.5 {name=TP24 dir=out}
B 5 497.5 -102.5 502.5 -97.5 {name=TP25 dir=out}
B 5 517.5 -102.5 522.5 -97.5 {name=TP26 dir=out}
B 5 537.5 -102.5 542.5 -97.5 {name=TP27 dir=out}
B 5 557.5 -102.5 562.5 -97.5 {name=TP28 dir=out}
B 5 577.5 -102.5 582.5 -97.5 {name=TP29 dir=out}
B 5 597.5 -102.5 602.5 -97.5 {name=TP30 dir=out}
B 5 617.5 -102.5 622.5 -97.5 {name=TP31 dir=out}
B 5 637.5 -102.5 642.5 -97.5 {name=TP32 dir=out}
B 5 657.5 -102.5 662.5 -97.5 {name=TP33 dir=out}
B 5 677.5 -102.5 682.5 -97.5 {name=TP34 dir=out}
B 5 697.5 -102.5 702.5 -97.5 {name=TP35 dir=out}
B 5 717.5 -102.5 722.5 -97.5 {name=TP36 dir=out}
B 5 757.5 -42.5 762.5 -37.5 {name=VDD dir=inout}
B 5 757.5 37.5 762.5 42.5 {name=VSS dir=inout}
