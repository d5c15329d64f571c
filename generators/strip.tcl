# Compact switch and logic strips

# A strip is one NMOS row and one PMOS row whose devices share diffusion within an island and
# stand in the same columns, so that a column joins the two rows on metal2 where both carry one
# net. Gates are contacted on the outer side of each row and run to metal3 track rows there. Nets
# that join several columns take metal3 segments in the channel between the rows. A riser is a
# metal2 line beside the islands that joins a supply's channel segment to its tap strip. The
# NMOS row sits on a substrate tap strip and the PMOS row under an n-well tap strip.

namespace eval liftree::strip {
    variable track_pitch 410
    variable level_pitch 520
    # Base, height and flip of the strip being drawn
    variable frame {0 0 0}
}

# Height in the drawing of a height in the strip being drawn
proc liftree::strip::Y {y} {
    variable frame
    lassign $frame base height flip
    return [expr {$flip ? $base + $height - $y : $base + $y}]
}

proc liftree::strip::draw_rect {layer x0 y0 x1 y1} {
    set a [Y $y0]
    set b [Y $y1]
    liftree::rect $layer $x0 [expr {min($a, $b)}] $x1 [expr {max($a, $b)}]
}

proc liftree::strip::draw_via {kind x y} {
    liftree::via $kind $x [Y $y]
}

# Greedy interval colouring: spans is a list of {net x0 x1} of via centres; returns net -> row.
# Segments reach 0.15 um past their end vias, so two in one row need centres 0.51 um apart.
proc liftree::strip::colour {spans} {
    set rows [dict create]
    foreach span [lsort -integer -index 1 $spans] {
        lassign $span net x0 x1
        if {[dict exists $rows $net]} {
            continue
        }
        set placed 0
        for {set row 0} {!$placed} {incr row} {
            set free 1
            foreach other $spans {
                lassign $other name a b
                if {$name ne $net && [dict exists $rows $name] && [dict get $rows $name] == $row && \
                    !($x1 + 510 <= $a || $b + 510 <= $x0)} {
                    set free 0
                    break
                }
            }
            if {$free} {
                dict set rows $net $row
                set placed 1
            }
        }
    }
    return $rows
}

# Positions of a net, with those that the tables give it
proc liftree::strip::gather {net xs args} {
    foreach table $args {
        if {[dict exists $table $net]} {
            lappend xs {*}[dict get $table $net]
        }
    }
    return $xs
}

# Extent of the via centres of a segment; a short one grows to the metal3 area rule
proc liftree::strip::reach {xs} {
    set x0 [tcl::mathfunc::min {*}$xs]
    set x1 [tcl::mathfunc::max {*}$xs]
    if {$x1 - $x0 < 420} {
        set middle [expr {($x0 + $x1) / 2}]
        return [list [expr {$middle - 210}] [expr {$middle + 210}]]
    }
    return [list $x0 $x1]
}

# Place a kit device whose diffusion starts at (x, y) in nm, gate contacts on one side only
proc liftree::strip::device {instance type finger length fingers x y gate_side} {
    set pitch [expr {$length + 380}]
    set width [expr {$fingers * $pitch + 300}]
    set well [expr {$type eq "pmos" ? 310 : 0}]
    set bare [expr {$type eq "pmos" ? 310 : 180}]
    set below [expr {$gate_side eq "bottom" ? 370 : $bare}]
    set above [expr {$gate_side eq "top" ? 370 : $bare}]
    set x0 [expr {$x - $well}]
    set y0 [expr {$y - $below}]
    box values [liftree::um $x0] [liftree::um $y0] [liftree::um $x0] [liftree::um $y0]
    magic::gencell sg13g2::sg13_lv_$type $instance \
        w [expr {$finger / 1000.0}] l [expr {$length / 1000.0}] nf $fingers \
        guard 0 conn_gates 0 viagate 0 topc [expr {$gate_side eq "top"}] botc [expr {$gate_side eq "bottom"}] \
        viasrc 100 viadrn 100
    select cell $instance
    set placed [lmap v [box values] {expr {int(round($v * 1000.0))}}]
    select clear
    set expected [list $x0 $y0 [expr {$x + $width + $well}] [expr {$y + $finger + $above}]]
    if {$placed ne $expected} {
        liftree::fail "kit device sg13_lv_$type landed at $placed instead of $expected"
    }
}

# Draw a strip. The spec holds nfinger, pfinger, length (nm), base (nm), flip (1 puts the NMOS
# row on top), left and right (nm), name (a prefix of its instances) and islands. An island is
# {x columns ngates pgates}, with x the left edge of its diffusion and each column a pair
# {nnet pnet}; a riser is {x riser VSS} or {x riser VDD}. The optional key extra maps a net to x
# positions that its channel segment must reach, or its gate tracks where it has no channel
# segment, and through maps a net to x positions that all its pieces must reach, for a metal4
# jumper from gate track to channel to gate track. Returns a dict: height, the drawn heights of
# the channel's edges, and per net its metal3 pieces {where y x0 x1} in drawn coordinates.
proc liftree::strip::draw {spec} {
    variable track_pitch
    variable level_pitch
    dict with spec {}
    if {![info exists extra]} {
        set extra {}
    }
    if {![info exists through]} {
        set through {}
    }
    if {![info exists name]} {
        set name ""
    }
    set col_pitch [expr {$length + 380}]

    # Columns, gates and risers of every island
    set columns {}
    set ngate_x [dict create]
    set pgate_x [dict create]
    set riser_x [dict create]
    set devices {}
    foreach island $islands {
        if {[lindex $island 1] eq "riser"} {
            lassign $island x - net
            if {$net ni {VSS VDD}} {
                liftree::fail "riser at x = $x is on $net; a riser joins VSS or VDD to its tap strip"
            }
            dict lappend riser_x $net $x
            continue
        }
        lassign $island x cols ngates pgates island_nfinger island_pfinger
        set fingers [llength $ngates]
        if {[llength $cols] != $fingers + 1 || [llength $pgates] != $fingers} {
            liftree::fail "island at x = $x has [llength $cols] columns for $fingers gates"
        }
        for {set k 0} {$k <= $fingers} {incr k} {
            lappend columns [list [expr {$x + 150 + $col_pitch * $k}] {*}[lindex $cols $k]]
        }
        for {set k 0} {$k < $fingers} {incr k} {
            set gx [expr {$x + 150 + $col_pitch * $k + $col_pitch / 2}]
            dict lappend ngate_x [lindex $ngates $k] $gx
            dict lappend pgate_x [lindex $pgates $k] $gx
        }
        # An island may take narrower fingers than its rows; they keep to the gate side
        foreach side {n p} value [list $island_nfinger $island_pfinger] {
            if {$value eq ""} {
                set ${side}_width [set ${side}finger]
            } elseif {![string is integer -strict $value] || $value < 300 || $value > [set ${side}finger]} {
                liftree::fail "island at x = $x asks for [liftree::um $value] um fingers, not 0.3 um to [liftree::um [set ${side}finger]] um"
            } else {
                set ${side}_width $value
            }
        }
        lappend devices [list $x $fingers $cols $ngates $pgates $n_width $p_width]
    }

    # Channel nets: every source or drain net on two or more column parts, a riser or an extra
    set parts [dict create]
    foreach column $columns {
        lassign $column x nnet pnet
        dict lappend parts $nnet $x
        if {$pnet ne $nnet} {
            dict lappend parts $pnet $x
        }
    }
    set spans {}
    # A gate-only net takes its extra positions on its gate tracks
    set gate_extra [dict filter $extra script {net x} {expr {![dict exists $parts $net]}}]
    dict for {net xs} $parts {
        set reach [gather $net $xs $riser_x $extra $through]
        if {[llength $reach] < 2 && ![dict exists $extra $net] && ![dict exists $through $net] && ![dict exists $riser_x $net]} {
            continue
        }
        if {$net in {VSS VDD}} {
            continue
        }
        lappend spans [list $net {*}[reach $reach]]
    }
    # Supplies take the lowest and the highest channel level, so a split column's NMOS part
    # always stops below its PMOS part
    set levels [colour $spans]
    set signal_levels [expr {[dict size $levels] ? [tcl::mathfunc::max {*}[dict values $levels]] + 1 : 0}]
    set supplies {}
    foreach net {VSS VDD} {
        if {[dict exists $parts $net]} {
            lappend supplies $net
        }
    }
    set shift [expr {"VSS" in $supplies ? 1 : 0}]
    dict for {net level} $levels {
        dict set levels $net [expr {$level + $shift}]
    }
    if {"VSS" in $supplies} {
        dict set levels VSS 0
    }
    if {"VDD" in $supplies} {
        dict set levels VDD [expr {$signal_levels + $shift}]
    }
    set level_count [expr {$signal_levels + [llength $supplies]}]
    foreach column $columns {
        lassign $column x nnet pnet
        if {$nnet ne $pnet && [dict exists $levels $nnet] && [dict exists $levels $pnet] && \
            [dict get $levels $nnet] >= [dict get $levels $pnet]} {
            liftree::fail "column at x = $x joins $nnet below $pnet, but $nnet took the higher channel level"
        }
        # The lowest level runs over the NMOS contacts, so only a full column may use it there
        if {$nnet ne $pnet && [dict exists $levels $pnet] && [dict get $levels $pnet] == 0} {
            liftree::fail "column at x = $x would take $pnet down to the lowest channel level, onto the contact of $nnet"
        }
    }

    # Gate track rows, counted outwards from each row
    set gate_rows [dict create]
    foreach side {n p} {
        set spans {}
        dict for {net xs} [set ${side}gate_x] {
            lappend spans [list $net {*}[reach [gather $net $xs $riser_x $gate_extra $through]]]
        }
        dict set gate_rows $side [colour $spans]
    }
    set n_rows [expr {[dict size [dict get $gate_rows n]] ? [tcl::mathfunc::max {*}[dict values [dict get $gate_rows n]]] + 1 : 0}]
    set p_rows [expr {[dict size [dict get $gate_rows p]] ? [tcl::mathfunc::max {*}[dict values [dict get $gate_rows p]]] + 1 : 0}]

    # Heights, unflipped
    set n_bottom [expr {1300 + $track_pitch * max($n_rows - 1, 0)}]
    set n_top [expr {$n_bottom + $nfinger}]
    set channel [expr {max(620, $level_pitch * $level_count + 100)}]
    set p_bottom [expr {$n_top + $channel}]
    set p_top [expr {$p_bottom + $pfinger}]
    set tap_bottom [expr {$p_top + 900 + $track_pitch * max($p_rows - 1, 0)}]
    set tap_top [expr {$tap_bottom + 400}]
    set height [expr {$tap_top + 310}]
    set level_y [dict create]
    dict for {net level} $levels {
        dict set level_y $net [expr {$n_top + 105 + $level_pitch * $level}]
    }
    set track_y [dict create]
    foreach side {n p} {
        dict for {net row} [dict get $gate_rows $side] {
            dict set track_y $side $net [expr {$side eq "n" ? $n_bottom - 500 - $track_pitch * $row : $p_top + 500 + $track_pitch * $row}]
        }
    }
    variable frame [list $base $height $flip]

    # Tap strips and n-well
    liftree::tap_strip psd $left [expr {min([Y 0], [Y 400])}] $right [expr {max([Y 0], [Y 400])}]
    liftree::tap_strip nsd $left [expr {min([Y $tap_bottom], [Y $tap_top])}] $right [expr {max([Y $tap_bottom], [Y $tap_top])}]
    draw_rect nwell [expr {$left - 310}] [expr {$p_bottom - 310}] [expr {$right + 310}] $height

    # Devices and their gates
    set pieces [dict create]
    set index 0
    foreach device $devices {
        lassign $device x fingers cols ngates pgates n_width p_width
        incr index
        foreach type {nmos pmos} finger [list $n_width $p_width] bottom [list $n_bottom [expr {$p_top - $p_width}]] \
            gates [list $ngates $pgates] side {n p} {
            set outer [expr {$type eq "nmos" ? "bottom" : "top"}]
            if {$flip} {
                set outer [dict get {bottom top top bottom} $outer]
            }
            set world_bottom [expr {min([Y $bottom], [Y [expr {$bottom + $finger}]])}]
            device $name$side$index $type $finger $length $fingers $x $world_bottom $outer
            set body [expr {$type eq "nmos" ? "VSS" : "VDD"}]
            for {set k 0} {$k < $fingers} {incr k} {
                set gx [expr {$x + 150 + $col_pitch * $k + $col_pitch / 2}]
                set gate [lindex $gates $k]
                set drain [lindex $cols $k]
                set source [lindex $cols [expr {$k + 1}]]
                set pick [expr {$type eq "nmos" ? 0 : 1}]
                liftree::element "M$name[string toupper $side]${index}_$k [lindex $drain $pick] $gate [lindex $source $pick] $body sg13_lv_$type w=[format %g [expr {$finger / 1000.0}]]u l=[format %g [expr {$length / 1000.0}]]u"

                # Gate pad, via and stub out to its track row; the stub keeps 0.72 um for the metal2 area rule
                set track [dict get $track_y $side $gate]
                if {$type eq "nmos"} {
                    set edge $bottom
                    draw_rect metal1 [expr {$gx - 130}] [expr {$edge - 560}] [expr {$gx + 130}] [expr {$edge - 140}]
                    draw_via via1 $gx [expr {$edge - 410}]
                    draw_rect metal2 [expr {$gx - 100}] [expr {min($track - 150, $edge - 975)}] [expr {$gx + 100}] [expr {$edge - 255}]
                } else {
                    set edge [expr {$bottom + $finger}]
                    draw_rect metal1 [expr {$gx - 130}] [expr {$edge + 140}] [expr {$gx + 130}] [expr {$edge + 560}]
                    draw_via via1 $gx [expr {$edge + 410}]
                    draw_rect metal2 [expr {$gx - 100}] [expr {$edge + 255}] [expr {$gx + 100}] [expr {max($track + 150, $edge + 975)}]
                }
                draw_via via2 $gx $track
            }
        }
    }

    # Gate tracks
    foreach side {n p} {
        dict for {net row} [dict get $gate_rows $side] {
            lassign [reach [gather $net [dict get [set ${side}gate_x] $net] $riser_x $gate_extra $through]] x0 x1
            incr x0 -150
            incr x1 150
            set y [dict get $track_y $side $net]
            draw_rect metal3 $x0 [expr {$y - 100}] $x1 [expr {$y + 100}]
            dict lappend pieces $net [list ${side}gate [Y $y] $x0 $x1]
        }
    }

    # Source and drain columns
    foreach column $columns {
        lassign $column x nnet pnet
        if {$nnet eq $pnet} {
            draw_rect metal2 [expr {$x - 100}] [expr {$n_bottom + 30}] [expr {$x + 100}] [expr {$p_top - 30}]
            if {[dict exists $levels $nnet]} {
                draw_via via2 $x [dict get $level_y $nnet]
            }
            continue
        }
        # A part that joins nothing still grows into the channel to the metal2 area rule
        if {[dict exists $levels $nnet]} {
            set y [dict get $level_y $nnet]
            draw_rect metal2 [expr {$x - 100}] [expr {$n_bottom + 30}] [expr {$x + 100}] [expr {max($y + 150, $n_top - 30)}]
            draw_via via2 $x $y
        } else {
            draw_rect metal2 [expr {$x - 100}] [expr {$n_bottom + 30}] [expr {$x + 100}] [expr {max($n_bottom + 750, $n_top - 30)}]
        }
        if {[dict exists $levels $pnet]} {
            set y [dict get $level_y $pnet]
            draw_rect metal2 [expr {$x - 100}] [expr {min($y - 150, $p_bottom + 30)}] [expr {$x + 100}] [expr {$p_top - 30}]
            draw_via via2 $x $y
        } else {
            draw_rect metal2 [expr {$x - 100}] [expr {min($p_top - 750, $p_bottom + 30)}] [expr {$x + 100}] [expr {$p_top - 30}]
        }
    }

    # Channel segments
    dict for {net level} $levels {
        lassign [reach [gather $net [dict get $parts $net] $riser_x $extra $through]] x0 x1
        incr x0 -150
        incr x1 150
        set y [dict get $level_y $net]
        draw_rect metal3 $x0 [expr {$y - 100}] $x1 [expr {$y + 100}]
        dict lappend pieces $net [list channel [Y $y] $x0 $x1]
    }

    # Risers from each supply's channel segment to its tap strip
    dict for {net xs} $riser_x {
        foreach x $xs {
            if {$net eq "VSS"} {
                set low 200
                set high [expr {[dict get $level_y VSS] + 150}]
                draw_via via1 $x 200
            } else {
                set low [expr {[dict get $level_y VDD] - 150}]
                set high [expr {$tap_bottom + 200}]
                draw_via via1 $x [expr {$tap_bottom + 200}]
            }
            draw_via via2 $x [dict get $level_y $net]
            draw_rect metal2 [expr {$x - 100}] $low [expr {$x + 100}] $high
        }
    }
    return [dict create height $height pieces $pieces channel [list [Y $n_top] [Y $p_bottom]]]
}
