* Resistor-string ladder for the bench tests

* The including netlist sets ladder_scale, the resistance of a centre unit over that of an
* end unit. At 1 the 192 units of 156.25 Ohm give 6.25 mV a unit at 1.2 V.
.subckt ladder pd tn36 tn35 tn34 tn33 tn32 tn31 tn30 tn29 tn28 tn27 tn26 tn25 tn24 tn23 tn22 tn21
+ tn20 tn19 tn18 tn17 tn16 tn15 tn14 tn13 tn12 tn11 tn10 tn9 tn8 tn7 tn6 tn5 tn4 tn3 tn2 tn1 vcm tp1
+ tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19 tp20 tp21 tp22
+ tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31 tp32 tp33 tp34 tp35 tp36 vdd vss

* Open the top of the string while PD is high
spd vdd top 0 pd pdswitch
.model pdswitch sw vt=-0.6 vh=0 ron=1m roff=1g

* Ends of 60 units each, and the centre section between TN36 and TP36
rtop top tp36 {60 * 156.25}
rtp36_tp35 tp36 tp35 {156.25 * ladder_scale}
rtp35_tp34 tp35 tp34 {156.25 * ladder_scale}
rtp34_tp33 tp34 tp33 {156.25 * ladder_scale}
rtp33_tp32 tp33 tp32 {156.25 * ladder_scale}
rtp32_tp31 tp32 tp31 {156.25 * ladder_scale}
rtp31_tp30 tp31 tp30 {156.25 * ladder_scale}
rtp30_tp29 tp30 tp29 {156.25 * ladder_scale}
rtp29_tp28 tp29 tp28 {156.25 * ladder_scale}
rtp28_tp27 tp28 tp27 {156.25 * ladder_scale}
rtp27_tp26 tp27 tp26 {156.25 * ladder_scale}
rtp26_tp25 tp26 tp25 {156.25 * ladder_scale}
rtp25_tp24 tp25 tp24 {156.25 * ladder_scale}
rtp24_tp23 tp24 tp23 {156.25 * ladder_scale}
rtp23_tp22 tp23 tp22 {156.25 * ladder_scale}
rtp22_tp21 tp22 tp21 {156.25 * ladder_scale}
rtp21_tp20 tp21 tp20 {156.25 * ladder_scale}
rtp20_tp19 tp20 tp19 {156.25 * ladder_scale}
rtp19_tp18 tp19 tp18 {156.25 * ladder_scale}
rtp18_tp17 tp18 tp17 {156.25 * ladder_scale}
rtp17_tp16 tp17 tp16 {156.25 * ladder_scale}
rtp16_tp15 tp16 tp15 {156.25 * ladder_scale}
rtp15_tp14 tp15 tp14 {156.25 * ladder_scale}
rtp14_tp13 tp14 tp13 {156.25 * ladder_scale}
rtp13_tp12 tp13 tp12 {156.25 * ladder_scale}
rtp12_tp11 tp12 tp11 {156.25 * ladder_scale}
rtp11_tp10 tp11 tp10 {156.25 * ladder_scale}
rtp10_tp9 tp10 tp9 {156.25 * ladder_scale}
rtp9_tp8 tp9 tp8 {156.25 * ladder_scale}
rtp8_tp7 tp8 tp7 {156.25 * ladder_scale}
rtp7_tp6 tp7 tp6 {156.25 * ladder_scale}
rtp6_tp5 tp6 tp5 {156.25 * ladder_scale}
rtp5_tp4 tp5 tp4 {156.25 * ladder_scale}
rtp4_tp3 tp4 tp3 {156.25 * ladder_scale}
rtp3_tp2 tp3 tp2 {156.25 * ladder_scale}
rtp2_tp1 tp2 tp1 {156.25 * ladder_scale}
rtp1_vcm tp1 vcm {156.25 * ladder_scale}
rvcm_tn1 vcm tn1 {156.25 * ladder_scale}
rtn1_tn2 tn1 tn2 {156.25 * ladder_scale}
rtn2_tn3 tn2 tn3 {156.25 * ladder_scale}
rtn3_tn4 tn3 tn4 {156.25 * ladder_scale}
rtn4_tn5 tn4 tn5 {156.25 * ladder_scale}
rtn5_tn6 tn5 tn6 {156.25 * ladder_scale}
rtn6_tn7 tn6 tn7 {156.25 * ladder_scale}
rtn7_tn8 tn7 tn8 {156.25 * ladder_scale}
rtn8_tn9 tn8 tn9 {156.25 * ladder_scale}
rtn9_tn10 tn9 tn10 {156.25 * ladder_scale}
rtn10_tn11 tn10 tn11 {156.25 * ladder_scale}
rtn11_tn12 tn11 tn12 {156.25 * ladder_scale}
rtn12_tn13 tn12 tn13 {156.25 * ladder_scale}
rtn13_tn14 tn13 tn14 {156.25 * ladder_scale}
rtn14_tn15 tn14 tn15 {156.25 * ladder_scale}
rtn15_tn16 tn15 tn16 {156.25 * ladder_scale}
rtn16_tn17 tn16 tn17 {156.25 * ladder_scale}
rtn17_tn18 tn17 tn18 {156.25 * ladder_scale}
rtn18_tn19 tn18 tn19 {156.25 * ladder_scale}
rtn19_tn20 tn19 tn20 {156.25 * ladder_scale}
rtn20_tn21 tn20 tn21 {156.25 * ladder_scale}
rtn21_tn22 tn21 tn22 {156.25 * ladder_scale}
rtn22_tn23 tn22 tn23 {156.25 * ladder_scale}
rtn23_tn24 tn23 tn24 {156.25 * ladder_scale}
rtn24_tn25 tn24 tn25 {156.25 * ladder_scale}
rtn25_tn26 tn25 tn26 {156.25 * ladder_scale}
rtn26_tn27 tn26 tn27 {156.25 * ladder_scale}
rtn27_tn28 tn27 tn28 {156.25 * ladder_scale}
rtn28_tn29 tn28 tn29 {156.25 * ladder_scale}
rtn29_tn30 tn29 tn30 {156.25 * ladder_scale}
rtn30_tn31 tn30 tn31 {156.25 * ladder_scale}
rtn31_tn32 tn31 tn32 {156.25 * ladder_scale}
rtn32_tn33 tn32 tn33 {156.25 * ladder_scale}
rtn33_tn34 tn33 tn34 {156.25 * ladder_scale}
rtn34_tn35 tn34 tn35 {156.25 * ladder_scale}
rtn35_tn36 tn35 tn36 {156.25 * ladder_scale}
rbottom tn36 vss {60 * 156.25}
.ends ladder
