# Folded rppd reference ladder

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root generators lib.tcl]
source [file join $root generators ladder_segment.tcl]
source [file join $root cells script.tcl]
set liftree::generator ladder
set cell ladder

# Units, um. The centre section holds the 72 tapped units. Each end section holds 59 units, and
# its switch takes the place of the 60th.
set unit_w 2.11
set unit_l 1.0
set centre_units 72
set end_units 59

# Switches, um. Each is sized to about one unit's resistance at tt.
set switch_w 12.8
set switch_fingers 8
set foot_w 4.2
set foot_fingers 4
set l 0.13

# Floorplan, nm
set ring_right_gap 1500
set well_gap 2400
set vdd_reach 900

set out [liftree::script_begin $cell {.mag .gds .pins .shapes _layout.spice}]

set length [liftree::nm l $l]
set elements {}
# Place a block with its drawing origin at (x, y), renaming its nets; returns its tracks
proc place {block x y nets} {
    global elements cell
    dict with block {}
    lassign $bbox x0 y0
    load $cell -silent
    box values [liftree::um [expr {$x + $x0}]] [liftree::um [expr {$y + $y0}]] \
        [liftree::um [expr {$x + $x0}]] [liftree::um [expr {$y + $y0}]]
    getcell $name
    set placed {}
    foreach item $tracks {
        lassign $item net layer a b c d
        lappend placed [list [rename $net $nets] $layer [expr {$a + $x}] [expr {$b + $y}] [expr {$c + $x}] [expr {$d + $y}]]
    }
    foreach line $netlist {
        set words [split $line]
        set mapped [lindex $words 0]
        set count [expr {[string match M* $mapped] ? 4 : 3}]
        foreach net [lrange $words 1 $count] {
            lappend mapped [rename $net $nets]
        }
        lappend elements [join [concat $mapped [lrange $words [expr {$count + 1}] end]]]
    }
    return $placed
}

proc rename {net nets} {
    return [expr {[dict exists $nets $net] ? [dict get $nets $net] : $net}]
}

# The one track of a net in a placed block
proc track {placed net} {
    set found [lsearch -all -inline -index 0 [lsearch -all -inline -index 1 $placed metal3] $net]
    if {[llength $found] != 1} {
        liftree::fail "expected one track of $net in a switch block, found [llength $found]"
    }
    return [lrange [lindex $found 0] 2 5]
}

# Stack vias from a metal2 head up to metal4 at (x, y)
proc rise {x y} {
    liftree::via via2 $x $y
    liftree::rect metal3 [expr {$x - 200}] [expr {$y - 200}] [expr {$x + 200}] [expr {$y + 200}]
    liftree::via via3 $x $y
}

# Run a metal4 line from a head at (x, y) right to column u, then down onto a track
proc head_to_track {x y u track} {
    lassign $track x0 y0 x1 y1
    if {$u - 150 < $x0 || $u + 150 > $x1} {
        liftree::fail "column at x = $u misses its track $x0 to $x1"
    }
    set ty [expr {($y0 + $y1) / 2}]
    rise $x $y
    liftree::via via3 $u $ty
    liftree::rect metal4 [expr {$x - 150}] [expr {$y - 150}] [expr {$u + 150}] [expr {$y + 150}]
    liftree::rect metal4 [expr {$u - 150}] [expr {min($y, $ty) - 150}] [expr {$u + 150}] [expr {max($y, $ty) + 150}]
}

# Draw the string of both sections, folded at the centre tap. The upper row climbs from VCM
# through TP1 to TP36 and on through the upper end section to TOP, and the lower row falls
# through TN1 to TN36 and on to BOT.
set units [expr {$centre_units + 2 * $end_units}]
set centre [expr {$units / 2}]
set half [expr {$centre_units / 2}]
set string [liftree::block ladder_string {
    liftree::ladder_segment [dict create w $unit_w l $unit_l n $units folded 1 body VSS]
}]
set string_shapes $liftree::gds_shapes
set names [dict create T$centre VCM T0 BOT T$units TOP]
for {set m 1} {$m < $centre} {incr m} {
    if {$m <= $half} {
        dict set names T[expr {$centre + $m}] TP$m
        dict set names T[expr {$centre - $m}] TN$m
    } else {
        dict set names T[expr {$centre + $m}] UP[expr {$m - $half}]
        dict set names T[expr {$centre - $m}] DOWN[expr {$m - $half}]
    }
}

# Draw the PD switch, which PD high opens, and the always-on foot device
set switch_finger [liftree::finger_nm switch_w $switch_w $switch_fingers]
set foot_finger [liftree::finger_nm foot_w $foot_w $foot_fingers]
set switch [liftree::block ladder_switch {
    liftree::rows [list [dict create type pmos finger $switch_finger length $length dummies 0 body VDD \
        units [list [list SW $switch_fingers TOP PD VDD]] below {TOP} above {PD} tight 1 local {VDD}]] {} 0
}]
set foot [liftree::block ladder_foot {
    liftree::rows [list [dict create type nmos finger $foot_finger length $length dummies 0 body VSS \
        units [list [list FT $foot_fingers BOT VDD VSS]] below {BOT} above {VDD} tight 1 local {VSS}]] {} 0
}]

# Place the string with its ring at the origin
load $cell -silent
place $string 0 0 $names
set ring_right [expr {[lindex [dict get $string bbox] 2] - 30}]
set ring_width 400

# Place the foot device right of the ring, its tap strip in line with the ring's lower side
set foot_x [expr {$ring_right + $ring_right_gap}]
set placed_foot [place $foot $foot_x 0 {}]
set foot_right [expr {$foot_x + [lindex [dict get $foot bbox] 2]}]
liftree::rect psd [expr {$ring_right - 50}] 0 [expr {$foot_x + 50}] $ring_width
liftree::rect metal1 [expr {$ring_right - 50}] 50 [expr {$foot_x + 50}] 350

# Place the PD switch right of the foot device, in its own n-well
set switch_x [expr {$foot_right + $well_gap}]
set placed_switch [place $switch $switch_x 0 {}]

# Join the string's ends to the drains
set ends {}
foreach pin [dict get $string pins] {
    lassign $pin name layer x0 y0 x1 y1
    if {$name in [list T0 T$units]} {
        dict set ends $name [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
    }
}
lassign [dict get $ends T0] x y
set bot [track $placed_foot BOT]
head_to_track $x $y [expr {[lindex $bot 0] + 300}] $bot
lassign [dict get $ends T$units] x y
set top [track $placed_switch TOP]
head_to_track $x $y [expr {[lindex $top 2] - 300}] $top

# Tie the foot device's gate to VDD. The switch's n-well tap strip and its well reach left past
# the switch, and a metal3 line rises from there to the gate track.
set well_tap [lsearch -inline -index 1 $placed_switch metal1]
lassign $well_tap - - tap_x0 tap_y0 tap_x1 tap_y1
set riser [expr {$switch_x - $vdd_reach + 250}]
liftree::rect nsd [expr {$switch_x - $vdd_reach}] 0 [expr {$switch_x + 50}] $ring_width
liftree::rect metal1 [expr {$switch_x - $vdd_reach}] $tap_y0 [expr {$switch_x + 50}] $tap_y1
liftree::rect nwell [expr {$switch_x - $vdd_reach - 400}] -400 $switch_x [expr {$ring_width + 400}]
liftree::via via1 $riser 200
liftree::rect metal2 [expr {$riser - 200}] 0 [expr {$riser + 200}] 400
liftree::via via2 $riser 200
set gate [track $placed_foot VDD]
lassign $gate gate_x0 gate_y0 gate_x1 gate_y1
liftree::rect metal3 [expr {$riser - 100}] 0 [expr {$riser + 100}] $gate_y1
liftree::rect metal3 [expr {$gate_x1 - 100}] $gate_y0 [expr {$riser + 100}] $gate_y1

# Pin the taps on the string's Metal2, PD on the switch's gate track and the supplies on the taps
set order [list PD]
for {set m $half} {$m >= 1} {incr m -1} {
    lappend order TN$m
}
lappend order VCM
for {set m 1} {$m <= $half} {incr m} {
    lappend order TP$m
}
lappend order VDD VSS
set liftree::ports {}
foreach pin [dict get $string pins] {
    lassign $pin name layer x0 y0 x1 y1
    set net [rename $name $names]
    if {[string match T* $name] && $net in $order} {
        liftree::rect metal2 $x0 $y0 $x1 $y1
        liftree::pin $net metal2 $x0 $y0 $x1 $y1
    }
}
lassign [track $placed_switch PD] x0 y0 x1 y1
liftree::pin PD metal3 [expr {$x1 - 200}] $y0 $x1 $y1
liftree::pin VDD metal1 [expr {$switch_x - $vdd_reach}] $tap_y0 [expr {$switch_x - $vdd_reach + 300}] $tap_y1
liftree::pin VSS metal1 0 0 $ring_width $ring_width
foreach name $order {
    if {[lsearch -index 0 $liftree::ports $name] < 0} {
        liftree::fail "port $name has no pin"
    }
}

# Label the ports and write the cell, its blocks, the EXTBlock shapes and the netlist it was meant to hold
liftree::label_ports $order
liftree::write_views $cell $out cells/ladder/ladder.tcl $order $elements
set file [open $cell.shapes w]
puts $file [join $string_shapes \n]
close $file
exit 0
