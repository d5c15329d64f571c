* Comparator netlist for the offset hand calculation tests
.subckt comparator INP INN REFP REFN CLK OUTP OUTN READY VDD VSS
XMT TAIL CLK VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XM1 XP INPI TAIL VSS sg13_lv_nmos w=6u l=0.2u ng=4
XM2 XN INNI TAIL VSS sg13_lv_nmos w=6u l=0.2u ng=4
XM3 XP REFN TAIL VSS sg13_lv_nmos w=6u l=0.2u ng=4
XM4 XN REFP TAIL VSS sg13_lv_nmos w=6u l=0.2u ng=4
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
XR1PN INP VDD R1P VSS sg13_lv_nmos w=0.6u l=0.13u
XR1PP INP VSS R1P VDD sg13_lv_pmos w=1.0u l=0.13u
XR1PDN INP VSS R1P VSS sg13_lv_nmos w=1.8u l=0.13u
XR1PDP INP VDD R1P VDD sg13_lv_pmos w=3.0u l=0.13u
XR2PN R1P VDD R2P VSS sg13_lv_nmos w=0.6u l=0.13u
XR2PP R1P VSS R2P VDD sg13_lv_pmos w=1.0u l=0.13u
XR2PDN INP VSS R2P VSS sg13_lv_nmos w=1.8u l=0.13u
XR2PDP INP VDD R2P VDD sg13_lv_pmos w=3.0u l=0.13u
XR3PN R2P VDD INPI VSS sg13_lv_nmos w=0.6u l=0.13u
XR3PP R2P VSS INPI VDD sg13_lv_pmos w=1.0u l=0.13u
XR3PDN INP VSS INPI VSS sg13_lv_nmos w=0.6u l=0.13u
XR3PDP INP VDD INPI VDD sg13_lv_pmos w=1.0u l=0.13u
XR1NN INN VDD R1N VSS sg13_lv_nmos w=0.6u l=0.13u
XR1NP INN VSS R1N VDD sg13_lv_pmos w=1.0u l=0.13u
XR1NDN INN VSS R1N VSS sg13_lv_nmos w=1.8u l=0.13u
XR1NDP INN VDD R1N VDD sg13_lv_pmos w=3.0u l=0.13u
XR2NN R1N VDD R2N VSS sg13_lv_nmos w=0.6u l=0.13u
XR2NP R1N VSS R2N VDD sg13_lv_pmos w=1.0u l=0.13u
XR2NDN INN VSS R2N VSS sg13_lv_nmos w=1.8u l=0.13u
XR2NDP INN VDD R2N VDD sg13_lv_pmos w=3.0u l=0.13u
XR3NN R2N VDD INNI VSS sg13_lv_nmos w=0.6u l=0.13u
XR3NP R2N VSS INNI VDD sg13_lv_pmos w=1.0u l=0.13u
XR3NDN INN VSS INNI VSS sg13_lv_nmos w=0.6u l=0.13u
XR3NDP INN VDD INNI VDD sg13_lv_pmos w=1.0u l=0.13u
.ends comparator
