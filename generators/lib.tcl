# liftree generator helpers

namespace eval liftree {
    variable netlist {}
    variable ports {}
    variable gds_shapes {}
    variable drawn {}
}

# Report a refused parameter or a drawing fault and stop
proc liftree::fail {message} {
    variable generator
    puts stderr "$generator: $message"
    exit 1
}

# Refuse any technology but the kit's; Magic falls back to another when the kit's files are missing
proc liftree::require_kit {rcfile} {
    if {[tech name] ne "ihp-sg13g2" || ![namespace exists ::sg13g2]} {
        fail "technology '[tech name]' is loaded, not ihp-sg13g2: the kit's file $rcfile is missing or did not load"
    }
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

# Refuse a length (nm) off the 10 nm step, whose centre would fall off the 5 nm grid
proc liftree::even_step {name value what} {
    if {$value % 10 != 0} {
        fail "$name = [um $value] um is not a multiple of 10 nm, so the $what has no centre on the 5 nm grid"
    }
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
            optional_number {
                if {$value ne "" && ![string is double -strict $value]} {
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
            text {}
            default {
                fail "parameter table gives $key the unknown kind '$kind'"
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

# Place a kit MOS device with its diffusion centred on (x, y) in nm, and check where it
# landed. Without stubs the source and drain stay on metal1, as dummies want. Without a
# bottom gate contact the poly ends 0.18 um below the diffusion, and a PMOS device's n-well
# 0.31 um below it.
proc liftree::mos {instance type finger_nm length_nm fingers x y {stubs 1} {bottom_contact 1} {connected 1}} {
    set device sg13_lv_$type
    set pitch [expr {$length_nm + 380}]
    set half_x [expr {$fingers * $pitch / 2 + ($type eq "pmos" ? 460 : 150)}]
    set below [expr {$finger_nm / 2 + ($bottom_contact ? 370 : ($type eq "pmos" ? 310 : 180))}]
    set above [expr {$finger_nm / 2 + 370}]
    box values [um [expr {$x - $half_x}]] [um [expr {$y - $below}]] \
        [um [expr {$x - $half_x}]] [um [expr {$y - $below}]]
    magic::gencell sg13g2::$device $instance \
        w [expr {$finger_nm / 1000.0}] l [expr {$length_nm / 1000.0}] nf $fingers \
        guard 0 conn_gates $connected viagate 0 topc 1 botc $bottom_contact \
        viasrc [expr {100 * $stubs}] viadrn [expr {100 * $stubs}]
    select cell $instance
    set placed [lmap v [box values] {expr {int(round($v * 1000.0))}}]
    select clear
    set expected [list [expr {$x - $half_x}] [expr {$y - $below}] \
        [expr {$x + $half_x}] [expr {$y + $above}]]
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

# Check a finger width in nm against what the kit's device and the row's metal allow
proc liftree::finger_nm {name width fingers} {
    set finger [expr {$width / double($fingers)}]
    # Under 0.3 um the kit draws dog-bone diffusion, which the rows do not place
    if {$finger < 0.3} {
        fail "$name / fingers = [format %.4g $finger] um is under 0.3 um, the narrowest finger the rows draw without dog-bone diffusion"
    }
    set finger_nm [nm "$name / fingers" $finger]
    even_step "$name / fingers" $finger_nm device
    return $finger_nm
}

# Draw rows of devices between dummies, each row on its own body tap strip.
# A row is a dict of type, finger, length (nm), dummies, body, units, below and above; a
# unit is {name fingers drain gate source}. Nets of a row run on metal3 tracks, sources and
# drains below the devices and gates above. Nets on more than one row are joined by metal2
# risers at the left, and a track of the row's own body net is tied down to its tap strip.
# Ports are labelled on the first track or tap strip that carries them. A row may have no
# dummies, and with join 0 the tracks of a net on several rows are left for the caller to
# join. Every track and tap strip is recorded in liftree::drawn as {net layer x0 y0 x1 y1}, and
# the span of each row's devices and dummies as {{} devices x0 y0 x1 y1}. Optional row keys:
# tight 1 runs the source and drain tracks under the devices and only across the units, local
# lists the body net when its sources drop straight onto the tap strip without a track,
# tap_contacts 0 leaves the contacts of the tap strip to a wider row that shares it, and trim 1
# ends each track just past the outermost vias of its net instead of running it across the row.
# track_step sets the pitch of the row's own tracks, 0.41 um by default.
proc liftree::rows {rows ports {join 1}} {
    variable drawn
    set track 200
    set track_pitch 410

    # Nets on more than one row
    set risers {}
    set seen {}
    foreach row [expr {$join ? $rows : {}}] {
        set nets {}
        foreach net [concat [dict get $row below] [dict get $row above]] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
        foreach net $nets {
            if {$net in $seen && $net ni $risers} {
                lappend risers $net
            }
            lappend seen $net
        }
    }
    set start [expr {[llength $risers] ? 100 + $track_pitch * [llength $risers] + 400 : 0}]
    set track_left [expr {[llength $risers] ? 50 : $start}]

    # Columns of every row from the left: dummies, units, dummies
    set plans {}
    set right 0
    foreach row $rows {
        set pitch [expr {[dict get $row length] + 380}]
        set dummy_width [expr {$pitch + 300}]
        set x $start
        set slots {}
        for {set i 0} {$i < [dict get $row dummies]} {incr i} {
            lappend slots [list [expr {$x + $dummy_width / 2}]]
            incr x [expr {$dummy_width + 420}]
        }
        foreach unit [dict get $row units] {
            set width [expr {[lindex $unit 1] * $pitch + 300}]
            lappend slots [list [expr {$x + $width / 2}] $unit]
            incr x [expr {$width + 420}]
        }
        set track_right [expr {$x - 420}]
        set units_left [expr {$start + [dict get $row dummies] * ($dummy_width + 420)}]
        for {set i 0} {$i < [dict get $row dummies]} {incr i} {
            lappend slots [list [expr {$x + $dummy_width / 2}]]
            incr x [expr {$dummy_width + 420}]
        }
        # Without dummies the tap strip runs on under the tie of the body track
        set tied [expr {[dict get $row body] in [concat [dict get $row below] [dict get $row above]]}]
        set tight [expr {[dict exists $row tight] && [dict get $row tight]}]
        if {[dict get $row dummies] == 0 && ($tied || !$tight)} {
            incr x 450
        }
        set right [expr {max($right, $x - 420)}]
        lappend plans [list $slots $track_right $units_left]
    }
    set bodies [lsort -unique [lmap row $rows {dict get $row body}]]
    set spine [expr {[llength $rows] > 1 && [llength $bodies] == 1}]
    if {$spine} {
        incr right 700
    }

    set base 0
    set row_tracks {}
    set row_lefts {}
    set bases {}
    set dummy_count 0
    foreach row $rows plan $plans {
        dict with row {}
        lassign $plan slots track_right units_left
        set tight [expr {[dict exists $row tight] && [dict get $row tight]}]
        set local [expr {[dict exists $row local] ? [dict get $row local] : {}}]
        set row_left [expr {$tight && ![llength $risers] ? $units_left : $track_left}]
        set pitch [expr {$length + 380}]
        set half_finger [expr {$finger / 2}]
        set device sg13_lv_$type
        set l_um [format %g [expr {$length / 1000.0}]]
        set bottom_contact [expr {$finger >= 440}]
        set step [expr {[dict exists $row track_step] ? [dict get $row track_step] : $track_pitch}]
        lappend bases $base

        # Body tap strip; a row that shares the strip of a wider row can leave the contacts to it
        set contacts [expr {![dict exists $row tap_contacts] || [dict get $row tap_contacts]}]
        liftree::tap_strip [expr {$type eq "nmos" ? "psd" : "nsd"}] 0 $base $right [expr {$base + 400}] $contacts
        lappend drawn [list $body metal1 0 [expr {$base + 50}] $right [expr {$base + 350}]]

        # Source and drain tracks below the devices
        set track_y [dict create]
        set y [expr {$base + 700}]
        foreach net $below {
            dict set track_y $net $y
            incr y $step
        }
        set centre [expr {$y - $step + $track + 400 + $half_finger + 370}]
        # A tight row runs its source and drain tracks under the devices, to below the top of the diffusion
        if {$tight} {
            set centre [expr {max($base + 1070 + $finger, $base + 1020 + ([llength $below] - 1) * $step) - $half_finger}]
        }
        set top [expr {$centre + $half_finger}]

        # Gate tracks above the devices
        set y [expr {$top + 570 + 400}]
        foreach net $above {
            dict set track_y $net $y
            incr y $step
        }
        set next_base [expr {$y - $step + $track + 400}]

        # A trimmed row ends each track 0.15 um past its outermost vias
        set trim [expr {[dict exists $row trim] && [dict get $row trim]}]
        if {$trim} {
            set reaches [liftree::track_reaches $slots $length $local $track_right $body $risers $track_pitch]
        }

        # Tracks, and the tie of a body track to the tap strip past the last unit
        set starts [dict create]
        dict for {net y} $track_y {
            set begin $row_left
            set end $track_right
            if {$net eq $body} {
                set end [expr {$track_right + 450}]
                set x [expr {$track_right + 300}]
                liftree::via via2 $x [expr {$y + $track / 2}]
                liftree::rect metal2 [expr {$x - 100}] [expr {$base + 50}] [expr {$x + 100}] [expr {$y + $track + 50}]
                liftree::via via1 $x [expr {$base + 200}]
            }
            if {$trim && [dict exists $reaches $net]} {
                lassign [dict get $reaches $net] begin end
            }
            dict set starts $net $begin
            liftree::rect metal3 $begin $y $end [expr {$y + $track}]
            lappend drawn [list $net metal3 $begin $y $end [expr {$y + $track}]]
        }

        # Devices
        foreach slot $slots {
            lassign $slot x unit
            if {$unit eq ""} {
                incr dummy_count
                liftree::mos dum$dummy_count $type $finger $length 1 $x $centre 0 $bottom_contact
                set half [expr {$pitch / 2 + 150}]
                liftree::rect metal1 [expr {$x - $half}] [expr {$centre - $half_finger - 300}] \
                    [expr {$x + $half}] [expr {$top + 300}]
                liftree::rect metal1 [expr {$x - 150}] [expr {$base + 200}] \
                    [expr {$x + 150}] [expr {$centre - $half_finger - 300}]
                liftree::element "MDUM$dummy_count $body $body $body $body $device w=[format %g [expr {$finger / 1000.0}]]u l=${l_um}u"
                continue
            }
            if {[dict exists $row island] && [dict get $row island]} {
                liftree::island $unit $type $finger $length $x $centre $base $top $track $track_y $tight $body
                continue
            }
            lassign $unit name fingers drain gate source
            liftree::mos [string tolower $name] $type $finger $length $fingers $x $centre 1 $bottom_contact

            # Sources and drains down to their tracks
            for {set k 0} {$k <= $fingers} {incr k} {
                set column [liftree::column $x $length $fingers $k]
                set net [expr {$k % 2 ? $source : $drain}]
                set bottom [expr {$centre - $half_finger}]
                # A local net drops straight onto the tap strip and needs no track
                if {$net in $local} {
                    if {$net ne $body} {
                        fail "local net $net of unit $name is not the row's body net $body"
                    }
                    liftree::rect metal2 [expr {$column - 100}] [expr {$base + 50}] [expr {$column + 100}] \
                        [expr {$bottom + 100}]
                    liftree::via via1 $column [expr {$base + 200}]
                } else {
                    set y [dict get $track_y $net]
                    set low [expr {min($y - 50, $bottom)}]
                    set high [expr {max($y + $track + 50, $bottom + 100)}]
                    # A short column of a tight row grows up over its diffusion, then down, to the metal2 area rule
                    if {$tight} {
                        set high [expr {max($high, min($low + 740, $top + 50))}]
                        set low [expr {min($low, $high - 740)}]
                    }
                    liftree::rect metal2 [expr {$column - 100}] $low [expr {$column + 100}] $high
                    liftree::via via2 $column [expr {$y + $track / 2}]
                }
                # A narrow finger's source and drain metal1 grows down to meet the area rule
                if {!$bottom_contact} {
                    liftree::rect metal1 [expr {$column - 150}] [expr {$centre - $half_finger - 100}] \
                        [expr {$column + 150}] [expr {$centre - $half_finger + 100}]
                }
            }

            # Gate up to its track; the lower gate strap alone is under the metal1 area rule
            set first [liftree::gate $x $length $fingers 0]
            set last [liftree::gate $x $length $fingers [expr {$fingers - 1}]]
            if {$bottom_contact} {
                liftree::rect metal1 [expr {$first - 255}] [expr {$centre - $half_finger - 400}] \
                    [expr {$last + 255}] [expr {$centre - $half_finger - 140}]
            }
            liftree::rect metal1 [expr {$first - 150}] [expr {$top + 140}] [expr {$first + 150}] [expr {$top + 570}]
            liftree::via via1 $first [expr {$top + 420}]
            set y [dict get $track_y $gate]
            liftree::rect metal2 [expr {$first - 100}] [expr {$top + 270}] [expr {$first + 100}] [expr {$y + $track + 50}]
            liftree::via via2 $first [expr {$y + $track / 2}]
            liftree::element "M$name $drain $gate $source $body $device w=[format %g [expr {$fingers * $finger / 1000.0}]]u l=${l_um}u"
        }

        if {$type eq "pmos"} {
            liftree::rect nwell -400 [expr {$base - 400}] [expr {$right + 400}] $next_base
        }
        lappend drawn [list {} devices $start $base [expr {$track_right + 420 * [dict get $row dummies] + ($pitch + 300) * [dict get $row dummies]}] $next_base]
        set base $next_base
        lappend row_tracks $track_y
        lappend row_lefts $starts
    }
    set height [expr {$base - 400}]

    # Risers join the tracks of a net on every row that has it
    set index 0
    foreach net $risers {
        set x [expr {200 + $track_pitch * $index}]
        incr index
        set ys {}
        foreach tracks $row_tracks {
            if {[dict exists $tracks $net]} {
                lappend ys [dict get $tracks $net]
                liftree::via via2 $x [expr {[dict get $tracks $net] + $track / 2}]
            }
        }
        liftree::rect metal2 [expr {$x - 100}] [expr {[tcl::mathfunc::min {*}$ys] - 50}] \
            [expr {$x + 100}] [expr {[tcl::mathfunc::max {*}$ys] + $track + 50}]
    }
    if {$spine} {
        liftree::rect metal1 [expr {$right - 300}] 200 $right [expr {$height - 200}]
    }

    # Ports on the first tap strip or track that carries them
    foreach net $ports {
        set index [lsearch -exact [lmap row $rows {dict get $row body}] $net]
        if {$index >= 0} {
            set y [lindex $bases $index]
            liftree::pin $net metal1 0 [expr {$y + 50}] 300 [expr {$y + 350}]
            continue
        }
        set found 0
        foreach tracks $row_tracks starts $row_lefts {
            if {[dict exists $tracks $net]} {
                set left [dict get $starts $net]
                set y [dict get $tracks $net]
                liftree::pin $net metal3 $left $y [expr {$left + $track}] [expr {$y + $track}]
                set found 1
                break
            }
        }
        if {!$found} {
            fail "port $net is on no track or tap strip"
        }
    }
    return [list 0 0 $right $height]
}

# Draw one shared-diffusion island of a row centred on x: a kit device with a gate contact on
# every finger, each column down to the track of its net and each gate up to the track of its own.
# A unit is {name fingers columns gates}, with one net for each column and each gate.
proc liftree::island {unit type finger length x centre base top track track_y tight body} {
    lassign $unit name fingers columns gates
    set half_finger [expr {$finger / 2}]
    set bottom [expr {$centre - $half_finger}]
    set size "w=[format %g [expr {$finger / 1000.0}]]u l=[format %g [expr {$length / 1000.0}]]u"
    if {[llength $columns] != $fingers + 1 || [llength $gates] != $fingers} {
        fail "island $name has [llength $columns] columns for [llength $gates] gates"
    }
    liftree::mos [string tolower $name] $type $finger $length $fingers $x $centre 0 0 0

    # Columns down to their tracks. Each column takes one via1 next to its track instead of the
    # kit's full-height vias, so that neighbouring source and drain columns overlap little on metal2.
    # The via's metal1 pad keeps 0.18 um below the gate pads.
    for {set k 0} {$k <= $fingers} {incr k} {
        set column [liftree::column $x $length $fingers $k]
        set y [dict get $track_y [lindex $columns $k]]
        set middle [expr {$y + $track / 2}]
        set via_y [expr {min(max($middle, $bottom + 150), $top - 200)}]
        set low [expr {min($y - 50, $via_y - 150)}]
        set high [expr {max($y + $track + 50, $via_y + 150)}]
        set grow [expr {max(0, 740 - ($high - $low))}]
        set high [expr {min($top + 50, $high + $grow / 2)}]
        set low [expr {min($low, $high - 740)}]
        rect metal2 [expr {$column - 100}] $low [expr {$column + 100}] $high
        rect metal1 [expr {$column - 150}] [expr {$via_y - 160}] [expr {$column + 150}] [expr {$via_y + 160}]
        via via1 $column $via_y
        via via2 $column $middle
        if {$finger < 440} {
            rect metal1 [expr {$column - 150}] [expr {$bottom - 100}] [expr {$column + 150}] [expr {$bottom + 100}]
        }
    }

    # Gates up to their tracks, one finger a device
    for {set k 0} {$k < $fingers} {incr k} {
        set gate_x [liftree::gate $x $length $fingers $k]
        set gate [lindex $gates $k]
        set y [dict get $track_y $gate]
        rect metal1 [expr {$gate_x - 150}] [expr {$top + 140}] [expr {$gate_x + 150}] [expr {$top + 570}]
        via via1 $gate_x [expr {$top + 420}]
        rect metal2 [expr {$gate_x - 100}] [expr {$top + 270}] [expr {$gate_x + 100}] [expr {$y + $track + 50}]
        via via2 $gate_x [expr {$y + $track / 2}]
        element "M${name}_$k [lindex $columns $k] $gate [lindex $columns [expr {$k + 1}]] $body sg13_lv_$type $size"
    }
}

# Ends of each track of a trimmed row: 0.15 um past the outermost via2 of the net, and at
# least 0.72 um long for the metal3 area rule
proc liftree::track_reaches {slots length local track_right body risers track_pitch} {
    set xs [dict create]
    foreach slot $slots {
        lassign $slot x unit
        if {$unit eq ""} {
            continue
        }
        lassign $unit name fingers drain gate source
        # An island unit lists its columns and gates
        if {[llength $unit] == 4} {
            lassign $unit name fingers columns gates
            for {set k 0} {$k <= $fingers} {incr k} {
                dict lappend xs [lindex $columns $k] [liftree::column $x $length $fingers $k]
            }
            for {set k 0} {$k < $fingers} {incr k} {
                dict lappend xs [lindex $gates $k] [liftree::gate $x $length $fingers $k]
            }
            continue
        }
        for {set k 0} {$k <= $fingers} {incr k} {
            set net [expr {$k % 2 ? $source : $drain}]
            if {$net ni $local} {
                dict lappend xs $net [liftree::column $x $length $fingers $k]
            }
        }
        dict lappend xs $gate [liftree::gate $x $length $fingers 0]
    }
    dict lappend xs $body [expr {$track_right + 300}]
    foreach net $risers {
        dict lappend xs $net [expr {200 + $track_pitch * [lsearch -exact $risers $net]}]
    }
    set reaches [dict create]
    dict for {net list} $xs {
        set x0 [expr {[tcl::mathfunc::min {*}$list] - 150}]
        set x1 [expr {[tcl::mathfunc::max {*}$list] + 150}]
        if {$x1 - $x0 < 720} {
            set middle [expr {($x0 + $x1) / 2}]
            lassign [list [expr {$middle - 360}] [expr {$middle + 360}]] x0 x1
        }
        dict set reaches $net [list $x0 $x1]
    }
    return $reaches
}

# Draw a tap strip (psd for the substrate, nsd for an n-well) with one contact row and metal1
proc liftree::tap_strip {diffusion x0 y0 x1 y1 {contacts 1}} {
    set contact [dict get {psd psc nsd nsc} $diffusion]
    rect $diffusion $x0 $y0 $x1 $y1
    set middle [expr {($y0 + $y1) / 2}]
    if {$contacts} {
        rect $contact [expr {$x0 + 120}] [expr {$middle - 80}] [expr {$x1 - 120}] [expr {$middle + 80}]
    }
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
