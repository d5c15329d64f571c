* Comparator decision time, READY delay and energy per decision

.include benches/comparator_paths.inc
.option reltol=1e-4
vcm cm 0 {vdd/2}

* Give each comparator its own supply and clock, so that their charges can be read apart.
* The input changes sign at 6.2 ns, with the clock low, so that the second firing at 10.2 ns
* follows a decision the other way. Both references sit at mid-supply.

* 25 mV overdrive, positive then negative
vdd0 vdd0 0 {vdd}
vclk0 clk0 0 pulse(0 {vdd} 0.2n 20p 20p 4.98n 10n)
vip0 sinp0 cm pwl(0 12.5m 6.2n 12.5m 6.3n -12.5m)
vin0 sinn0 cm pwl(0 -12.5m 6.2n -12.5m 6.3n 12.5m)
x0 sinp0 sinn0 cm cm clk0 outp0 outn0 ready0 vdd0 0 comparator_case

* 25 mV overdrive, negative then positive
vdd1 vdd1 0 {vdd}
vclk1 clk1 0 pulse(0 {vdd} 0.2n 20p 20p 4.98n 10n)
vip1 sinp1 cm pwl(0 -12.5m 6.2n -12.5m 6.3n 12.5m)
vin1 sinn1 cm pwl(0 12.5m 6.2n 12.5m 6.3n -12.5m)
x1 sinp1 sinn1 cm cm clk1 outp1 outn1 ready1 vdd1 0 comparator_case

* 1 mV overdrive, positive then negative
vdd2 vdd2 0 {vdd}
vclk2 clk2 0 pulse(0 {vdd} 0.2n 20p 20p 4.98n 10n)
vip2 sinp2 cm pwl(0 0.5m 6.2n 0.5m 6.3n -0.5m)
vin2 sinn2 cm pwl(0 -0.5m 6.2n -0.5m 6.3n 0.5m)
x2 sinp2 sinn2 cm cm clk2 outp2 outn2 ready2 vdd2 0 comparator_case

* 1 mV overdrive, negative then positive
vdd3 vdd3 0 {vdd}
vclk3 clk3 0 pulse(0 {vdd} 0.2n 20p 20p 4.98n 10n)
vip3 sinp3 cm pwl(0 -0.5m 6.2n -0.5m 6.3n 0.5m)
vin3 sinn3 cm pwl(0 0.5m 6.2n 0.5m 6.3n -0.5m)
x3 sinp3 sinn3 cm cm clk3 outp3 outn3 ready3 vdd3 0 comparator_case

.control
set num_threads=1

* Keep the largest step at 20 ps. Against a 2 ps step it moved the delays by under 3 ps,
* where 100 ps moved them by up to 10 ps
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
meas tran c0 integ i(vclk0) from=0.2n to=5.2n
meas tran c1 integ i(vclk1) from=0.2n to=5.2n
meas tran c2 integ i(vclk2) from=0.2n to=5.2n
meas tran c3 integ i(vclk3) from=0.2n to=5.2n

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
echo "decision_25mv_ps = $&decision_25mv_ps"
echo "decision_1mv_ps = $&decision_1mv_ps"
echo "ready_25mv_ps = $&ready_25mv_ps"
echo "ready_1mv_ps = $&ready_1mv_ps"
echo "energy_25mv_fj = $&energy_25mv_fj"
echo "energy_1mv_fj = $&energy_1mv_fj"
.endc
.end
