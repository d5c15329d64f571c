# Pair inside its guard rings

source [file join [file dirname [info script]] pair.tcl]
source [file join [file dirname [info script]] ring_ptap.tcl]
source [file join [file dirname [info script]] ring_nwell.tcl]

# The pair's own parameters but its form and body, and the ring width
set liftree::guarded_pair_parameters {}
foreach row $liftree::pair_parameters {
    if {[lindex $row 0] ni {form pmos_w series body}} {
        lappend liftree::guarded_pair_parameters $row
    }
}
lappend liftree::guarded_pair_parameters {ring_width number 0.5}

# An NMOS pair sits in a substrate ring. A PMOS pair sits in an n-well ring, and that
# ring in a substrate ring, so both bodies are tied by the rings as well as by the pair.
proc liftree::guarded_pair {values} {
    set ring_width [dict get $values ring_width]
    liftree::within ring_width $ring_width 0.3 10.0
    set body [expr {[dict get $values type] eq "nmos" ? "VSS" : "VDD"}]
    set pair [dict create]
    foreach row $liftree::pair_parameters {
        dict set pair [lindex $row 0] [lindex $row 2]
    }
    set pair [dict merge $pair [dict remove $values ring_width]]
    dict set pair body $body
    set outline [liftree::pair $pair]

    # Keep the rings 0.9 um off the outline, clear of the pair's own n-well (0.4 um)
    set clearance 900
    set opening [lmap value $outline sign {-1 -1 1 1} {expr {$value + $sign * $clearance}}]
    set box [lmap value $opening {expr {$value / 1000.0}}]
    if {[dict get $values type] eq "pmos"} {
        set well [liftree::ring_nwell [dict create box $box width $ring_width rows 1 net VDD]]
        set opening [lmap value $well sign {-1 -1 1 1} {expr {$value + $sign * 600}}]
        set box [lmap value $opening {expr {$value / 1000.0}}]
    }
    return [liftree::ring_ptap [dict create box $box width $ring_width rows 1 net VSS]]
}
