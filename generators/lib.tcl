# liftree generator helpers

namespace eval liftree {
    variable netlist {}
    variable ports {}
    variable gds_shapes {}
}

# Report a refused parameter or a drawing fault and stop
proc liftree::fail {message} {
    variable generator
    puts stderr "$generator: $message"
    exit 1
}

# Convert nm to the micron strings Magic takes
proc liftree::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

# Convert a micron value to nm on the 5 nm grid, refusing off-grid values
proc liftree::nm {name value} {
    set scaled [expr {$value * 1000.0}]
    set rounded [expr {int(round($scaled))}]
    if {abs($scaled - $rounded) > 1e-6 || $rounded % 5 != 0} {
        fail "$name = $value um is off the 5 nm grid"
    }
    return $rounded
}

# Paint one rectangle given in nm
proc liftree::rect {layer x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        fail "empty $layer rectangle $x0 $y0 $x1 $y1"
    }
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Record a port label on a metal rectangle; a name may be labelled more than once
proc liftree::pin {name layer x0 y0 x1 y1} {
    variable ports
    lappend ports [list $name $layer $x0 $y0 $x1 $y1]
}

# Record a rectangle (nm) on a GDS layer that Magic does not write, added after the GDS is written
proc liftree::gds_rect {layer datatype x0 y0 x1 y1} {
    variable gds_shapes
    if {$x1 <= $x0 || $y1 <= $y0} {
        fail "empty GDS $layer/$datatype rectangle $x0 $y0 $x1 $y1"
    }
    lappend gds_shapes [list $layer $datatype $x0 $y0 $x1 $y1]
}

# Port names in netlist order
proc liftree::port_names {} {
    variable ports
    set names {}
    foreach port $ports {
        set name [lindex $port 0]
        if {$name ni $names} {
            lappend names $name
        }
    }
    return $names
}

# Delete the views that a run writes for the cell
proc liftree::remove_outputs {out cell} {
    file delete -force {*}[lmap suffix {mag gds spice shapes} {file join $out $cell.$suffix}]
}

# Flatten the scratch drawing into the cell, label its ports and write it out
proc liftree::finish {cell out title} {
    variable ports
    variable netlist
    variable gds_shapes
    flatten -nolabels $cell
    load $cell -silent
    set names [port_names]
    foreach port $ports {
        lassign $port name layer x0 y0 x1 y1
        box values [um $x0] [um $y0] [um $x1] [um $y1]
        label $name c $layer
        port make [expr {[lsearch -exact $names $name] + 1}]
    }
    file mkdir $out
    set here [pwd]
    cd $out
    save $cell
    gds write $cell
    if {[llength $gds_shapes]} {
        set file [open $cell.shapes w]
        puts $file [join $gds_shapes \n]
        close $file
    }
    set file [open $cell.spice w]
    puts $file "* $cell, $title"
    puts $file ".subckt $cell [join $names]"
    foreach line $netlist {
        puts $file $line
    }
    puts $file ".ends $cell"
    close $file
    cd $here
}

# Add one element line to the netlist of the cell
proc liftree::element {line} {
    variable netlist
    lappend netlist $line
}

# Parse key=value words against a table of {name kind default}
proc liftree::parameters {table words} {
    set values [dict create]
    foreach row $table {
        dict set values [lindex $row 0] [lindex $row 2]
    }
    foreach word $words {
        if {![regexp {^([a-z_]+)=(.*)$} $word -> key value]} {
            fail "parameter '$word' is not of the form name=value"
        }
        set row [lsearch -inline -index 0 $table $key]
        if {$row eq ""} {
            fail "unknown parameter '$key' (known: [join [lmap r $table {lindex $r 0}] {, }])"
        }
        dict set values $key $value
    }
    foreach row $table {
        lassign $row key kind
        set value [dict get $values $key]
        switch -glob -- $kind {
            number {
                if {![string is double -strict $value]} {
                    fail "$key = '$value' is not a number"
                }
            }
            integer {
                if {![string is integer -strict $value]} {
                    fail "$key = '$value' is not a whole number"
                }
            }
            box {
                set parts [split $value ,]
                if {[llength $parts] != 4} {
                    fail "$key = '$value' is not a box x0,y0,x1,y1 in um"
                }
                foreach part $parts {
                    if {![string is double -strict $part]} {
                        fail "$key = '$value' is not a box x0,y0,x1,y1 in um"
                    }
                }
                dict set values $key $parts
            }
            oneof:* {
                set choices [split [string range $kind 6 end] |]
                if {$value ni $choices} {
                    fail "$key = '$value' is not one of [join $choices {, }]"
                }
            }
            name {
                if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
                    fail "$key = '$value' is not a net name"
                }
            }
        }
    }
    return $values
}

# Refuse a value outside [low, high]
proc liftree::within {name value low high {unit um}} {
    if {$value < $low || $value > $high} {
        fail "$name = $value $unit is outside $low to $high $unit"
    }
}

# Place a kit MOS device centred on (x, y) in nm, and check where it landed.
# Without stubs the source and drain stay on metal1, as dummies want.
proc liftree::mos {instance type finger_nm length_nm fingers x y {stubs 1}} {
    set device sg13_lv_$type
    set pitch [expr {$length_nm + 380}]
    set half_x [expr {$fingers * $pitch / 2 + ($type eq "pmos" ? 460 : 150)}]
    set half_y [expr {$finger_nm / 2 + 370}]
    box values [um [expr {$x - $half_x}]] [um [expr {$y - $half_y}]] \
        [um [expr {$x - $half_x}]] [um [expr {$y - $half_y}]]
    magic::gencell sg13g2::$device $instance \
        w [expr {$finger_nm / 1000.0}] l [expr {$length_nm / 1000.0}] nf $fingers \
        guard 0 conn_gates 1 viagate 0 topc 1 botc 1 \
        viasrc [expr {100 * $stubs}] viadrn [expr {100 * $stubs}]
    select cell $instance
    set placed [lmap v [box values] {expr {int(round($v * 1000.0))}}]
    select clear
    set expected [list [expr {$x - $half_x}] [expr {$y - $half_y}] \
        [expr {$x + $half_x}] [expr {$y + $half_y}]]
    if {$placed ne $expected} {
        fail "kit device $device landed at $placed instead of $expected"
    }
}

# Column x of source/drain contact k of a device centred on x
proc liftree::column {x length_nm fingers k} {
    return [expr {$x + (2 * $k - $fingers) * ($length_nm + 380) / 2}]
}

# Gate x of finger k of a device centred on x
proc liftree::gate {x length_nm fingers k} {
    return [expr {$x + (2 * $k + 1 - $fingers) * ($length_nm + 380) / 2}]
}

# Paint a via of the given kind centred on (x, y)
proc liftree::via {kind x y} {
    rect $kind [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
}

# Draw a tap strip (psd for the substrate, nsd for an n-well) with one contact row and metal1
proc liftree::tap_strip {diffusion x0 y0 x1 y1} {
    set contact [dict get {psd psc nsd nsc} $diffusion]
    rect $diffusion $x0 $y0 $x1 $y1
    set middle [expr {($y0 + $y1) / 2}]
    rect $contact [expr {$x0 + 120}] [expr {$middle - 80}] [expr {$x1 - 120}] [expr {$middle + 80}]
    rect metal1 $x0 [expr {$middle - 150}] $x1 [expr {$middle + 150}]
}

# Draw a closed tap ring whose opening is the box (nm): diffusion, contact rows and metal1
proc liftree::tap_ring {diffusion box width rows} {
    lassign $box x0 y0 x1 y1
    set contact [dict get {psd psc nsd nsc} $diffusion]
    set band [expr {$rows * 160 + ($rows - 1) * 180}]
    set margin [expr {($width - $band) / 2 / 5 * 5}]
    if {$margin < 70} {
        fail "width = [expr {$width / 1000.0}] um holds no $rows contact row(s) with 0.07 um of diffusion around them (needs [expr {($band + 140) / 1000.0}] um)"
    }
    foreach layer [list $diffusion metal1 $contact] inset [list 0 0 $margin] {
        set outer [expr {$width - $inset}]
        rect $layer [expr {$x0 - $outer}] [expr {$y0 - $outer}] [expr {$x0 - $inset}] [expr {$y1 + $outer}]
        rect $layer [expr {$x1 + $inset}] [expr {$y0 - $outer}] [expr {$x1 + $outer}] [expr {$y1 + $outer}]
        rect $layer [expr {$x0 - $inset}] [expr {$y0 - $outer}] [expr {$x1 + $inset}] [expr {$y0 - $inset}]
        rect $layer [expr {$x0 - $inset}] [expr {$y1 + $inset}] [expr {$x1 + $inset}] [expr {$y1 + $outer}]
    }
}

# Convert a box parameter in um to nm, refusing an empty or off-grid box
proc liftree::box_nm {name values} {
    set box [lmap value $values {nm $name $value}]
    lassign $box x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        fail "$name = [join $values ,] is empty: x1 must exceed x0 and y1 must exceed y0"
    }
    return $box
}

# Draw a guard ring from its parameters and label its net on the left side
proc liftree::guard_ring {diffusion values} {
    dict with values {}
    within rows $rows 1 4 ""
    within width $width 0.3 10.0
    set box [box_nm box $box]
    set width [nm width $width]
    tap_ring $diffusion $box $width $rows
    lassign $box x0 y0 x1 y1
    pin $net metal1 [expr {$x0 - $width}] $y0 $x0 [expr {$y0 + $width}]
    return [list $box $width]
}
