* cmim_binary group capacitance, extracted netlist, typical corner
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/extracted/cmim_binary.spice

* Hold every port at 0 V and drive one top plate at a time with 1 V AC
XARRAY T0 B0 T1 B1 T2 B2 T3 B3 VSS cmim_binary
VT0 T0 0 dc 0 ac 0
VB0 B0 0 dc 0 ac 0
VT1 T1 0 dc 0 ac 0
VB1 B1 0 dc 0 ac 0
VT2 T2 0 dc 0 ac 0
VB2 B2 0 dc 0 ac 0
VT3 T3 0 dc 0 ac 0
VB3 B3 0 dc 0 ac 0
VVSS VSS 0 dc 0

.control
set num_threads=1
set rndseed=1
let frequency = 1e6
foreach group 0 1 2 3
  alter vt$group acmag = 1
  ac lin 1 1e6 1e6
  * Take the group from the bottom plate current and the whole top node from its own
  let plates = abs(imag(i(vb$group))) / (2 * pi * frequency) * 1e15
  let node = abs(imag(i(vt$group))) / (2 * pi * frequency) * 1e15
  echo "group $group plates_fF $&plates node_fF $&node"
  alter vt$group acmag = 0
end
.endc
.end
