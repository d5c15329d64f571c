* Behavioural comparator slice for the bench tests

* The including netlist sets slice_fault and the stub_ parameters of comparator_stub.spice.
* slice_fault 0 selects REFP = P(code) and REFN = N(code), 1 swaps the two sides and 2 turns
* the code round (code c selects tap 16 - c).
.subckt slice inp inn p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16
+ trim0 trim1 trim2 trim3 trim4 clk outp outn ready vdd vss

* Read the code, with 16 to 31 acting as 16
bword word 0 v = (v(trim0) > v(vdd) / 2 ? 1 : 0) + (v(trim1) > v(vdd) / 2 ? 2 : 0)
+ + (v(trim2) > v(vdd) / 2 ? 4 : 0) + (v(trim3) > v(vdd) / 2 ? 8 : 0)
+ + (v(trim4) > v(vdd) / 2 ? 16 : 0)
bcode code 0 v = slice_fault == 2 ? 16 - min(v(word), 16) : min(v(word), 16)

* Select one tap on each side
bselp selp 0 v = v(p0) * (abs(v(code) - 0) < 0.5 ? 1 : 0) + v(p1) * (abs(v(code) - 1) < 0.5 ? 1 : 0)
+ + v(p2) * (abs(v(code) - 2) < 0.5 ? 1 : 0) + v(p3) * (abs(v(code) - 3) < 0.5 ? 1 : 0)
+ + v(p4) * (abs(v(code) - 4) < 0.5 ? 1 : 0) + v(p5) * (abs(v(code) - 5) < 0.5 ? 1 : 0)
+ + v(p6) * (abs(v(code) - 6) < 0.5 ? 1 : 0) + v(p7) * (abs(v(code) - 7) < 0.5 ? 1 : 0)
+ + v(p8) * (abs(v(code) - 8) < 0.5 ? 1 : 0) + v(p9) * (abs(v(code) - 9) < 0.5 ? 1 : 0)
+ + v(p10) * (abs(v(code) - 10) < 0.5 ? 1 : 0) + v(p11) * (abs(v(code) - 11) < 0.5 ? 1 : 0)
+ + v(p12) * (abs(v(code) - 12) < 0.5 ? 1 : 0) + v(p13) * (abs(v(code) - 13) < 0.5 ? 1 : 0)
+ + v(p14) * (abs(v(code) - 14) < 0.5 ? 1 : 0) + v(p15) * (abs(v(code) - 15) < 0.5 ? 1 : 0)
+ + v(p16) * (abs(v(code) - 16) < 0.5 ? 1 : 0)
bseln seln 0 v = v(n0) * (abs(v(code) - 0) < 0.5 ? 1 : 0) + v(n1) * (abs(v(code) - 1) < 0.5 ? 1 : 0)
+ + v(n2) * (abs(v(code) - 2) < 0.5 ? 1 : 0) + v(n3) * (abs(v(code) - 3) < 0.5 ? 1 : 0)
+ + v(n4) * (abs(v(code) - 4) < 0.5 ? 1 : 0) + v(n5) * (abs(v(code) - 5) < 0.5 ? 1 : 0)
+ + v(n6) * (abs(v(code) - 6) < 0.5 ? 1 : 0) + v(n7) * (abs(v(code) - 7) < 0.5 ? 1 : 0)
+ + v(n8) * (abs(v(code) - 8) < 0.5 ? 1 : 0) + v(n9) * (abs(v(code) - 9) < 0.5 ? 1 : 0)
+ + v(n10) * (abs(v(code) - 10) < 0.5 ? 1 : 0) + v(n11) * (abs(v(code) - 11) < 0.5 ? 1 : 0)
+ + v(n12) * (abs(v(code) - 12) < 0.5 ? 1 : 0) + v(n13) * (abs(v(code) - 13) < 0.5 ? 1 : 0)
+ + v(n14) * (abs(v(code) - 14) < 0.5 ? 1 : 0) + v(n15) * (abs(v(code) - 15) < 0.5 ? 1 : 0)
+ + v(n16) * (abs(v(code) - 16) < 0.5 ? 1 : 0)
brefp refp 0 v = slice_fault == 1 ? v(seln) : v(selp)
brefn refn 0 v = slice_fault == 1 ? v(selp) : v(seln)

xcomparator inp inn refp refn clk outp outn ready vdd vss comparator
.ends slice
