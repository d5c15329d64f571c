* Comparator netlist for the offset hand calculation tests
.subckt comparator INP INN REFP REFN CLK OUTP OUTN READY VDD VSS
XMT TAIL CLK VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XM1 XP HINP TAIL VSS sg13_lv_nmos w=6u l=0.2u ng=4
XM2 XN HINN TAIL VSS sg13_lv_nmos w=6u l=0.2u ng=4
XM3 XP HREFN TAIL VSS sg13_lv_nmos w=6u l=0.2u ng=4
XM4 XN HREFP TAIL VSS sg13_lv_nmos w=6u l=0.2u ng=4
XM5 QN QP XP VSS sg13_lv_nmos w=2u l=0.13u ng=2
XM6 QP QN XN VSS sg13_lv_nmos w=2u l=0.13u ng=2
XM7 QN QP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=2
XM8 QP QN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=2
XMR1 QN CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMR2 QP CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMR3 XP CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMR4 XN CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMI1N OUTP QN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMI1P OUTP QN VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMI2N OUTN QP VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMI2P OUTN QP VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMN1 NR OUTP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMN2 NR OUTN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMN3 NR OUTP NS VDD sg13_lv_pmos w=0.6u l=0.13u
XMN4 NS OUTN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMRN READY NR VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMRP READY NR VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends comparator
