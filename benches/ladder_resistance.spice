* Ladder segment resistance, T0 to T16 of the extracted ladder_folded16

.control
set num_threads=1
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
setcs sourcepath = ( $sourcepath $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models build/extracted benches )
source ladder_resistance.cir
op

* Report the resistance that the 1 V drive sees
let resistance = -1 / i(vdrive)
echo "ladder_resistance: R(T0, T16) = $&resistance Ohm at res_typ, 27 C"
quit
.endc
.end
