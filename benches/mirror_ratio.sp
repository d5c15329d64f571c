* Mirror ratio of the NMOS and PMOS sign-off mirrors

* NMOS mirror at 10 uA, ratio 1, output held at mid-supply.
* VC keeps the reference cascode saturated at every corner; at 0.8 V it fell into triode at ff.
vdd vdd 0 {vdd}
iref_n vdd ref_n 10u
vc_n vc_n 0 0.65
vout_n out_n 0 0.6
xn ref_n out_n vc_n 0 mirror

* PMOS mirror at 10 uA, ratio 3, output held at mid-supply
iref_p ref_p 0 10u
vc_p vc_p 0 0.3
vout_p out_p 0 0.6
xp ref_p out_p vc_p vdd mirror_pmos

.control
op
let nmos_ratio = -i(vout_n) / 10u
let pmos_ratio = i(vout_p) / 10u
let nmos_ref_v = v(ref_n)
let pmos_ref_v = v(vdd) - v(ref_p)
echo "nmos_ratio = $&nmos_ratio"
echo "pmos_ratio = $&pmos_ratio"
echo "nmos_ref_v = $&nmos_ref_v"
echo "pmos_ref_v = $&pmos_ref_v"
.endc
.end
