* Comparator bench fixtures

* One side's selected path of the trim selector
* Each stage is the on transmission gate and the off gates on its output node. The far sides of
* the off gates go to the path input, because the other taps of the selector are stiff nodes.
.subckt trim_path in out vdd vss
xon1n in vdd s1 vss sg13_lv_nmos w=0.6u l=0.13u
xon1p in vss s1 vdd sg13_lv_pmos w=1.0u l=0.13u
xoff1an in vss s1 vss sg13_lv_nmos w=0.6u l=0.13u
xoff1ap in vdd s1 vdd sg13_lv_pmos w=1.0u l=0.13u
xoff1bn in vss s1 vss sg13_lv_nmos w=0.6u l=0.13u
xoff1bp in vdd s1 vdd sg13_lv_pmos w=1.0u l=0.13u
xoff1cn in vss s1 vss sg13_lv_nmos w=0.6u l=0.13u
xoff1cp in vdd s1 vdd sg13_lv_pmos w=1.0u l=0.13u

xon2n s1 vdd s2 vss sg13_lv_nmos w=0.6u l=0.13u
xon2p s1 vss s2 vdd sg13_lv_pmos w=1.0u l=0.13u
xoff2an in vss s2 vss sg13_lv_nmos w=0.6u l=0.13u
xoff2ap in vdd s2 vdd sg13_lv_pmos w=1.0u l=0.13u
xoff2bn in vss s2 vss sg13_lv_nmos w=0.6u l=0.13u
xoff2bp in vdd s2 vdd sg13_lv_pmos w=1.0u l=0.13u
xoff2cn in vss s2 vss sg13_lv_nmos w=0.6u l=0.13u
xoff2cp in vdd s2 vdd sg13_lv_pmos w=1.0u l=0.13u

xon3n s2 vdd out vss sg13_lv_nmos w=0.6u l=0.13u
xon3p s2 vss out vdd sg13_lv_pmos w=1.0u l=0.13u
xoff3n in vss out vss sg13_lv_nmos w=0.6u l=0.13u
xoff3p in vdd out vdd sg13_lv_pmos w=1.0u l=0.13u
.ends trim_path

* Comparator with its sources and loads
* The pins are the ideal source nodes. Inputs see the 1 kOhm of the stage that drives them, and
* each reference sees 5 kOhm and one trim path. 5 fF on each output stands for a gate and wire.
.subckt comparator_case sinp sinn srefp srefn clk outp outn ready vdd vss
rinp sinp inp 1k
rinn sinn inn 1k
rrefp srefp tapp 5k
rrefn srefn tapn 5k
xpathp tapp refp vdd vss trim_path
xpathn tapn refn vdd vss trim_path
xdut inp inn refp refn clk outp outn ready vdd vss comparator
coutp outp vss 5f
coutn outn vss 5f
cready ready vss 5f
.ends comparator_case
