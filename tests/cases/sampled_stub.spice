* Behavioural sampled-gate comparator for the settling bench tests

* The including netlist sets every stub_ parameter. Each pin reaches its held gate through a
* 1 Ohm switch that is closed while CLK is low, onto its own hold capacitor. stub_kick couples
* CLK into the INP and REFP pins, so a firing disturbs both source networks.
.subckt comparator inp inn refp refn clk outp outn ready vdd vss
.model closed_low sw vt=-0.6 vh=0.01 ron=1 roff=1e12
sinp inp hinp vss clk closed_low
sinn inn hinn vss clk closed_low
srefp refp hrefp vss clk closed_low
srefn refn hrefn vss clk closed_low
chinp hinp vss {stub_hold_p}
chinn hinn vss {stub_hold_n}
chrefp hrefp vss {stub_hold_ref}
chrefn hrefn vss {stub_hold_ref}
ckinp clk inp {stub_kick}
ckrefp clk refp {stub_kick}

* Outputs stay low
routp outp vss 1k
routn outn vss 1k
rready ready vss 1k
.ends comparator
