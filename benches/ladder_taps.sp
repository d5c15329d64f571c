* Ladder taps and current, in operation and in power-down

* Two ladders, each on its own supply so that their currents read apart. The first runs
* with PD low, and the second with PD high, its taps named with the prefix pd_.
vdd_on vdd_on 0 {vdd}
vpd_on pd_on 0 0
xon pd_on
+ tn36 tn35 tn34 tn33 tn32 tn31 tn30 tn29 tn28 tn27 tn26 tn25
+ tn24 tn23 tn22 tn21 tn20 tn19 tn18 tn17 tn16 tn15 tn14 tn13
+ tn12 tn11 tn10 tn9 tn8 tn7 tn6 tn5 tn4 tn3 tn2 tn1
+ vcm
+ tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12
+ tp13 tp14 tp15 tp16 tp17 tp18 tp19 tp20 tp21 tp22 tp23 tp24
+ tp25 tp26 tp27 tp28 tp29 tp30 tp31 tp32 tp33 tp34 tp35 tp36
+ vdd_on 0 ladder

vdd_off vdd_off 0 {vdd}
vpd_off pd_off 0 {vdd}
xoff pd_off
+ pd_tn36 pd_tn35 pd_tn34 pd_tn33 pd_tn32 pd_tn31 pd_tn30 pd_tn29 pd_tn28 pd_tn27 pd_tn26 pd_tn25
+ pd_tn24 pd_tn23 pd_tn22 pd_tn21 pd_tn20 pd_tn19 pd_tn18 pd_tn17 pd_tn16 pd_tn15 pd_tn14 pd_tn13
+ pd_tn12 pd_tn11 pd_tn10 pd_tn9 pd_tn8 pd_tn7 pd_tn6 pd_tn5 pd_tn4 pd_tn3 pd_tn2 pd_tn1
+ pd_vcm
+ pd_tp1 pd_tp2 pd_tp3 pd_tp4 pd_tp5 pd_tp6 pd_tp7 pd_tp8 pd_tp9 pd_tp10 pd_tp11 pd_tp12
+ pd_tp13 pd_tp14 pd_tp15 pd_tp16 pd_tp17 pd_tp18 pd_tp19 pd_tp20 pd_tp21 pd_tp22 pd_tp23 pd_tp24
+ pd_tp25 pd_tp26 pd_tp27 pd_tp28 pd_tp29 pd_tp30 pd_tp31 pd_tp32 pd_tp33 pd_tp34 pd_tp35 pd_tp36
+ vdd_off 0 ladder

.control
set num_threads=1
op

* The ideal ladder steps by VDD/192, 6.25 mV at 1.2 V, from VDD/2 at VCM
let step = v(vdd_on) / 192
let middle = v(vdd_on) / 2

* Every reading starts from a value that fails its row, so a tap that cannot be read leaves
* the figure failed and never at zero

* Differential reference of each tap pair
let worst_pair = 0
let worst_pair_m = 0
let m = 1
while m <= 36
  let deviation = 1
  let deviation = abs(v(tp$&m) - v(tn$&m) - 2 * m * step)
  if deviation > worst_pair
    let worst_pair = deviation
    let worst_pair_m = m
  end
  let m = m + 1
end

* Every tap against its ideal voltage, VCM included
let worst_tap = abs(v(vcm) - middle)
let worst_tap_j = 0
let m = 1
while m <= 36
  let deviation = 1
  let deviation = abs(v(tp$&m) - middle - m * step)
  if deviation > worst_tap
    let worst_tap = deviation
    let worst_tap_j = m
  end
  let deviation = 1
  let deviation = abs(v(tn$&m) - middle + m * step)
  if deviation > worst_tap
    let worst_tap = deviation
    let worst_tap_j = -m
  end
  let m = m + 1
end

* Highest tap in power-down
let highest = 1
let highest = v(pd_vcm)
let m = 1
while m <= 36
  let level = 1
  let level = max(v(pd_tp$&m), v(pd_tn$&m))
  if level > highest
    let highest = level
  end
  let m = m + 1
end

* Supply currents
let current = 0
let current = -i(vdd_on)
let pd_current = 1
let pd_current = -i(vdd_off)

let diff_error_mv = worst_pair * 1e3
let tap_error_mv = worst_tap * 1e3
let current_ua = current * 1e6
let pd_current_ua = pd_current * 1e6
let pd_tap_mv = highest * 1e3
echo "diff_error_mv = $&diff_error_mv"
echo "diff_error_pair = $&worst_pair_m"
echo "tap_error_mv = $&tap_error_mv"
echo "tap_error_tap = $&worst_tap_j"
echo "current_ua = $&current_ua"
echo "pd_current_ua = $&pd_current_ua"
echo "pd_tap_mv = $&pd_tap_mv"
.endc
.end
