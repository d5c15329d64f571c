# Common-centroid MOS pair

set liftree::pair_parameters {
    {type oneof:nmos|pmos nmos}
    {w number 2.0}
    {l number 0.13}
    {fingers integer 2}
    {rows integer 1}
    {dummies integer 1}
    {shared_source oneof:0|1 1}
    {body name B}
}

# Rows of A B B A units (B A A B on the second row) between dummies, with a body tap
# strip under every row. Source/drain tracks run below each row on metal3, gate tracks
# above it, and metal2 risers at the left join the tracks of both rows.
proc liftree::pair {values} {
    dict with values {}

    # Check the combination
    liftree::within l $l 0.13 10.0
    liftree::within w $w 0.15 200.0
    liftree::within fingers $fingers 1 64 ""
    liftree::within rows $rows 1 2 ""
    liftree::within dummies $dummies 1 4 ""
    set units_per_device [expr {2 * $rows}]
    if {$fingers % $units_per_device != 0} {
        fail "fingers = $fingers cannot be split into $units_per_device equal units ($rows row(s) of A B B A)"
    }
    set unit_fingers [expr {$fingers / $units_per_device}]
    set length [liftree::nm l $l]
    set finger_width [expr {$w / double($fingers)}]
    # The kit's source and drain metal1 meets the 0.09 um2 area rule only from 0.44 um
    if {$finger_width < 0.44} {
        fail "w / fingers = [format %.4g $finger_width] um is under 0.44 um, the narrowest finger whose source and drain metal1 meets the Metal1 area rule"
    }
    set finger [liftree::nm "w / fingers" $finger_width]
    set pitch [expr {$length + 380}]
    set half_finger [expr {$finger / 2}]
    if {$finger % 10 != 0} {
        fail "w / fingers = [format %.4g $finger_width] um is not a multiple of 10 nm, so the device has no centre on the grid"
    }

    # Nets and tracks
    if {$shared_source} {
        set drain_tracks {DA DB S}
        set source_of {A S B S}
    } else {
        set drain_tracks {DA DB SA SB}
        set source_of {A SA B SB}
    }
    set gate_tracks {GA GB}
    set risers [expr {$rows > 1 ? [concat $drain_tracks $gate_tracks] : {}}]

    # Columns from the left: risers, then dummies, units and dummies
    set track 200
    set track_pitch 410
    set x [expr {[llength $risers] ? 100 + $track_pitch * [llength $risers] + 400 : 0}]
    set track_left [expr {[llength $risers] ? 50 : $x}]
    set dummy_width [expr {$pitch + 300}]
    set unit_width [expr {$unit_fingers * $pitch + 300}]
    set slots {}
    for {set i 0} {$i < $dummies} {incr i} {
        lappend slots dummy [expr {$x + $dummy_width / 2}]
        incr x [expr {$dummy_width + 420}]
    }
    for {set i 0} {$i < 4} {incr i} {
        lappend slots unit$i [expr {$x + $unit_width / 2}]
        incr x [expr {$unit_width + 420}]
    }
    set track_right [expr {$x - 420}]
    for {set i 0} {$i < $dummies} {incr i} {
        lappend slots dummy [expr {$x + $dummy_width / 2}]
        incr x [expr {$dummy_width + 420}]
    }
    set right [expr {$x - 420}]
    if {$rows > 1} {
        set right [expr {$right + 700}]
    }

    set tap [expr {$type eq "nmos" ? "psd" : "nsd"}]
    set device sg13_lv_$type
    set w_unit [format %g [expr {$unit_fingers * $finger / 1000.0}]]
    set w_dummy [format %g [expr {$finger / 1000.0}]]
    set l_um [format %g [expr {$length / 1000.0}]]
    set counts {A 0 B 0 DUM 0}

    set base 0
    set row_tracks {}
    for {set row 0} {$row < $rows} {incr row} {
        set pattern [expr {$row % 2 ? {B A A B} : {A B B A}}]

        # Body tap strip
        liftree::tap_strip $tap 0 $base $right [expr {$base + 400}]

        # Source and drain tracks below the devices
        set track_y [dict create]
        set y [expr {$base + 700}]
        foreach net $drain_tracks {
            dict set track_y $net $y
            liftree::rect metal3 $track_left $y $track_right [expr {$y + $track}]
            incr y $track_pitch
        }
        set centre [expr {$y - $track_pitch + $track + 400 + $half_finger + 370}]
        set top [expr {$centre + $half_finger}]

        # Gate tracks above the devices
        set y [expr {$top + 570 + 400}]
        foreach net $gate_tracks {
            dict set track_y $net $y
            liftree::rect metal3 $track_left $y $track_right [expr {$y + $track}]
            incr y $track_pitch
        }
        set next_base [expr {$y - $track_pitch + $track + 400}]

        # Devices
        foreach {slot x} $slots {
            if {$slot eq "dummy"} {
                dict incr counts DUM
                liftree::mos dum[dict get $counts DUM] $type $finger $length 1 $x $centre 0
                set half [expr {$pitch / 2 + 150}]
                liftree::rect metal1 [expr {$x - $half}] [expr {$centre - $half_finger - 300}] \
                    [expr {$x + $half}] [expr {$top + 300}]
                liftree::rect metal1 [expr {$x - 150}] [expr {$base + 200}] \
                    [expr {$x + 150}] [expr {$centre - $half_finger - 300}]
                liftree::element "MDUM[dict get $counts DUM] $body $body $body $body $device w=${w_dummy}u l=${l_um}u"
                continue
            }
            set side [lindex $pattern [string index $slot end]]
            dict incr counts $side
            set name $side[dict get $counts $side]
            liftree::mos [string tolower $name] $type $finger $length $unit_fingers $x $centre

            # Sources and drains down to their tracks
            set drain D$side
            set source [dict get $source_of $side]
            for {set k 0} {$k <= $unit_fingers} {incr k} {
                set column [liftree::column $x $length $unit_fingers $k]
                set net [expr {$k % 2 ? $source : $drain}]
                set y [dict get $track_y $net]
                liftree::rect metal2 [expr {$column - 100}] [expr {$y - 50}] [expr {$column + 100}] \
                    [expr {$centre - $half_finger + 100}]
                liftree::via via2 $column [expr {$y + $track / 2}]
            }

            # Gate up to its track; the lower gate strap alone is under the metal1 area rule
            set gate [liftree::gate $x $length $unit_fingers 0]
            set last [liftree::gate $x $length $unit_fingers [expr {$unit_fingers - 1}]]
            liftree::rect metal1 [expr {$gate - 255}] [expr {$centre - $half_finger - 400}] \
                [expr {$last + 255}] [expr {$centre - $half_finger - 140}]
            liftree::rect metal1 [expr {$gate - 150}] [expr {$top + 140}] [expr {$gate + 150}] [expr {$top + 570}]
            liftree::via via1 $gate [expr {$top + 420}]
            set y [dict get $track_y G$side]
            liftree::rect metal2 [expr {$gate - 100}] [expr {$top + 270}] [expr {$gate + 100}] [expr {$y + $track + 50}]
            liftree::via via2 $gate [expr {$y + $track / 2}]
            liftree::element "M$name $drain G$side $source $body $device w=${w_unit}u l=${l_um}u"
        }
        set base $next_base
        lappend row_tracks $track_y
    }
    set height [expr {$base - 400}]

    # Risers join the tracks of both rows, and a metal1 spine joins the tap strips
    set index 0
    foreach net $risers {
        set x [expr {200 + $track_pitch * $index}]
        incr index
        set bottom [dict get [lindex $row_tracks 0] $net]
        set upper [dict get [lindex $row_tracks end] $net]
        liftree::rect metal2 [expr {$x - 100}] [expr {$bottom - 50}] [expr {$x + 100}] [expr {$upper + $track + 50}]
        foreach tracks $row_tracks {
            liftree::via via2 $x [expr {[dict get $tracks $net] + $track / 2}]
        }
    }
    if {$rows > 1} {
        liftree::rect metal1 [expr {$right - 300}] 200 $right [expr {$height - 200}]
    }

    # Ports on the first row's tracks
    foreach net [concat [lrange $drain_tracks 0 1] $gate_tracks [lrange $drain_tracks 2 end]] {
        set y [dict get [lindex $row_tracks 0] $net]
        liftree::pin $net metal3 $track_left $y [expr {$track_left + $track}] [expr {$y + $track}]
    }
    liftree::pin $body metal1 0 50 300 350

    if {$type eq "pmos"} {
        liftree::rect nwell -400 -400 [expr {$right + 400}] [expr {$height + 400}]
    }
    return [list 0 0 $right $height]
}
