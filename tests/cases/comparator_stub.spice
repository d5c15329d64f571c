* Behavioural comparator for the bench tests

* The including netlist sets every stub_ parameter. Offset and hysteresis are in V of
* (INP - INN) - (REFP - REFN), and stub_mode 0 compares, 1 and -1 stick above and below, and
* 2 never decides. Exactly at its threshold the stub decides nothing.
.subckt comparator inp inn refp refn clk outp outn ready vdd vss
bclock high 0 v = (1 + tanh((v(clk) - v(vdd) / 2) * 50)) / 2

* Remember the last decision: m1 follows it while CLK is high, m2 takes m1 while CLK is low
bfollow 0 m1 i = 1m * v(high) * (v(d) - v(m1))
bhold 0 m2 i = 1m * (1 - v(high)) * (v(m1) - v(m2))
cm1 m1 0 1p
cm2 m2 0 1p
rm1 m1 0 1g
rm2 m2 0 1g

* Decide, then delay each output by an RC stage, which crosses half-way after ln(2) RC
bdecide d 0 v = stub_mode == 0 ? tanh((v(inp) - v(inn) - v(refp) + v(refn) - stub_offset - stub_hysteresis * v(m2)) / 1u) : stub_mode
bp p 0 v = stub_mode == 2 ? 0 : v(vdd) * v(high) * (1 + v(d)) / 2
bn n 0 v = stub_mode == 2 ? 0 : v(vdd) * v(high) * (1 - v(d)) / 2
br r 0 v = max(v(p), v(n))
rp p pd 1k
rn n nd 1k
rr r rd 1k
cp pd 0 {stub_delay_p / (1k * ln(2))}
cn nd 0 {stub_delay_n / (1k * ln(2))}
cr rd 0 {stub_delay_ready / (1k * ln(2))}
ep outp 0 pd 0 1
en outn 0 nd 0 1
er ready 0 rd 0 1

* Load the supply and the clock
isupply vdd vss {stub_supply}
cclock clk vss {stub_clock_cap}
.ends comparator
