# Strip drawn from the spec in LIFTREE_STRIP

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root generators lib.tcl]
source [file join $root generators strip.tcl]
set liftree::generator strip_case

load strip_case -silent
set drawn [liftree::strip::draw $env(LIFTREE_STRIP)]
puts "strip_case: height [dict get $drawn height]"
foreach net [lsort [dict keys [dict get $drawn pieces]]] {
    puts "strip_case: $net [dict get $drawn pieces $net]"
}
puts "strip_case: netlist [llength $liftree::netlist] devices"
exit 0
