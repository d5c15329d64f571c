# rppd ladder segment

set liftree::ladder_segment_parameters {
    {w number 2.11}
    {l number 1.0}
    {n integer 8}
    {folded oneof:0|1 0}
    {body name B}
}

# Place one kit rppd with its body along x and its bounding box at (x, y) in nm, and cover
# its poly with EXTBlock 0.18 um past every edge (Rppd.d), which Magic does not write.
proc liftree::rppd_unit {instance width length x y} {
    set span [expr {$length + 860}]
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::rppd $instance w [um $width] l [um $length] bar 0 guard 0 doports 0
    select cell $instance
    rotate 90
    set placed [lmap v [box values] {expr {int(round($v * 1000.0))}}]
    select clear
    set expected [list $x $y [expr {$x + $span}] [expr {$y + $width}]]
    if {$placed ne $expected} {
        fail "kit device rppd landed at $placed instead of $expected"
    }
    gds_rect 111 0 [expr {$x - 180}] [expr {$y - 180}] [expr {$x + $span + 180}] [expr {$y + $width + 180}]
}

# Units lie end to end along x with a dummy unit at both ends of every row. Straight, one
# row carries T0 to Tn from the left. Folded, the string turns at T(n/2) at the left end.
# The upper row climbs to Tn and the lower row falls to T0, so T(n/2+m) sits straight
# above T(n/2-m). A substrate ring encloses the rows and ties the dummies.
proc liftree::ladder_segment {values} {
    dict with values {}

    # Check the parameters
    liftree::within n $n 1 256 ""
    liftree::within w $w 0.5 20.0
    liftree::within l $l 0.5 50.0
    set width [liftree::nm w $w]
    set length [liftree::nm l $l]
    # The kit's head Metal2 meets the Metal2 area rule (M2.d) only from 0.53 um
    if {$width < 530} {
        fail "w = $w um is under 0.53 um, the narrowest unit whose head Metal2 meets the Metal2 area rule"
    }
    liftree::even_step w $width "kit device"
    liftree::even_step l $length "kit device"
    if {$folded && $n % 2} {
        fail "n = $n is odd, but a folded segment turns at its centre tap T(n/2), so n must be even"
    }

    # List the taps of every row from the left
    set centre [expr {$n / 2}]
    if {$folded} {
        set lower {}
        set upper {}
        for {set m 0} {$m <= $centre} {incr m} {
            lappend lower T[expr {$centre - $m}]
            lappend upper T[expr {$centre + $m}]
        }
        set rows [list $lower $upper]
    } else {
        set taps {}
        for {set k 0} {$k <= $n} {incr k} {
            lappend taps T$k
        }
        set rows [list $taps]
    }

    # Lay out in nm. Heads are 0.43 um long. Units and rows lie 0.3 um apart, so that the
    # EXTBlock, pSD and SalBlock of neighbours overlap and their spacing rules never arise.
    set span [expr {$length + 860}]
    set gap 300
    set pitch [expr {$span + $gap}]
    set ring 400
    set clearance 600
    set left [expr {$ring + $clearance}]
    set bottom [expr {$ring + $clearance}]
    set columns [expr {[llength [lindex $rows 0]] - 1}]
    set content_right [expr {$left + ($columns + 2) * $pitch - $gap}]
    set content_top [expr {$bottom + [llength $rows] * ($width + $gap) - $gap}]
    set right [expr {$content_right + $clearance + $ring}]
    set top [expr {$content_top + $clearance + $ring}]
    set w_um [format %g $w]
    set l_um [format %g $l]

    # Draw the substrate ring
    liftree::tap_ring psd [list $ring $ring [expr {$right - $ring}] [expr {$top - $ring}]] $ring 1

    set dummies 0
    set pins [dict create]
    for {set row 0} {$row < [llength $rows]} {incr row} {
        set taps [lindex $rows $row]
        set y [expr {$bottom + $row * ($width + $gap)}]

        # Tie the dummy units at both row ends to the ring on the row's outer side
        foreach column [list -1 $columns] {
            incr dummies
            set x [expr {$left + ($column + 1) * $pitch}]
            liftree::rppd_unit dummy$dummies $width $length $x $y
            foreach head [list [expr {$x + 45}] [expr {$x + $span - 335}]] {
                if {$row == 0} {
                    liftree::rect metal1 $head [expr {$bottom - $clearance - 100}] [expr {$head + 290}] [expr {$y + 20}]
                } else {
                    liftree::rect metal1 $head [expr {$y + $width - 20}] [expr {$head + 290}] [expr {$content_top + $clearance + 100}]
                }
            }
            liftree::element "RDUM$dummies $body $body $body rppd w=${w_um}u l=${l_um}u"
        }

        # Place the units of the string
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$left + ($column + 1) * $pitch}]
            set from [lindex $taps $column]
            set to [lindex $taps [expr {$column + 1}]]
            set index [expr {min([string range $from 1 end], [string range $to 1 end]) + 1}]
            liftree::rppd_unit unit$index $width $length $x $y
            liftree::element "R$index $from $to $body rppd w=${w_um}u l=${l_um}u"
        }

        # Join neighbouring heads on Metal1 and pin the tap on the Metal2 over both heads
        for {set joint 0} {$joint <= $columns} {incr joint} {
            set x [expr {$left + ($joint + 1) * $pitch}]
            set tap [lindex $taps $joint]
            if {$joint > 0 && $joint < $columns} {
                liftree::rect metal1 [expr {$x - $gap - 335}] [expr {$y + 20}] [expr {$x + 335}] [expr {$y + $width - 20}]
                liftree::rect metal2 [expr {$x - $gap - 375}] [expr {$y + 70}] [expr {$x + 375}] [expr {$y + $width - 70}]
                dict set pins $tap [list [expr {$x - $gap - 375}] [expr {$y + 70}] [expr {$x + 375}] [expr {$y + $width - 70}]]
            } elseif {$joint == $columns} {
                dict set pins $tap [list [expr {$x - $gap - 375}] [expr {$y + 70}] [expr {$x - $gap - 5}] [expr {$y + $width - 70}]]
            } elseif {!$folded} {
                dict set pins $tap [list [expr {$x + 5}] [expr {$y + 70}] [expr {$x + 375}] [expr {$y + $width - 70}]]
            }
        }
    }

    # Turn the string at the centre tap, labelled midway between the rows
    if {$folded} {
        set x [expr {$left + $pitch}]
        set upper [expr {$bottom + $width + $gap}]
        liftree::rect metal1 [expr {$x + 45}] [expr {$bottom + 20}] [expr {$x + 335}] [expr {$upper + $width - 20}]
        liftree::rect metal2 [expr {$x + 5}] [expr {$bottom + 70}] [expr {$x + 375}] [expr {$upper + $width - 70}]
        dict set pins T$centre [list [expr {$x + 5}] [expr {$bottom + 70}] [expr {$x + 375}] [expr {$upper + $width - 70}]]
    }

    # Label the ports in string order, then the ring
    for {set k 0} {$k <= $n} {incr k} {
        liftree::pin T$k metal2 {*}[dict get $pins T$k]
    }
    liftree::pin $body metal1 0 0 $ring $ring
    return [list 0 0 $right $top]
}
