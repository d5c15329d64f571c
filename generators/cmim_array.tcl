# MIM capacitor array

set liftree::cmim_array_parameters {
    {w number 5.0}
    {l number 5.0}
    {rows integer 2}
    {columns integer 2}
    {groups text all}
    {dummy name VSS}
    {sheet oneof:0|1 0 quiet}
    {spines text {} quiet}
}

# Split the group list into unit counts, refusing any that do not fit the array
proc liftree::cmim_counts {text units rows columns} {
    if {$text eq "all"} {
        return [list $units]
    }
    if {$text eq ""} {
        fail "groups = '' is empty: give unit counts such as 1,2,4,8, or all"
    }
    if {![regexp {^[0-9]+(,[0-9]+)*$} $text]} {
        fail "groups = '$text' is not a comma list of unit counts such as 1,2,4,8"
    }
    set counts [lmap count [split $text ,] {scan $count %d}]
    if {0 in $counts} {
        fail "groups = '$text' holds a group of 0 units"
    }
    if {[llength $counts] > 16} {
        fail "groups = '$text' names [llength $counts] groups, more than 16"
    }
    set total [tcl::mathop::+ {*}$counts]
    if {$total > $units} {
        fail "groups = '$text' add up to $total units, more than the $rows x $columns = $units active units"
    }
    return $counts
}

# List the pairs of active positions that mirror each other through the array centre, as
# {distance members} innermost first. The centre of an odd by odd array is a pair of one.
proc liftree::cmim_orbits {rows columns} {
    set orbits {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set mirror [list [expr {$rows - 1 - $row}] [expr {$columns - 1 - $column}]]
            set here [list $row $column]
            if {[lindex $mirror 0] < $row || ([lindex $mirror 0] == $row && [lindex $mirror 1] < $column)} {
                continue
            }
            set dx [expr {2 * $column - $columns + 1}]
            set dy [expr {2 * $row - $rows + 1}]
            set members [expr {$here eq $mirror ? [list $here] : [list $here $mirror]}]
            lappend orbits [list [expr {$dx * $dx + $dy * $dy}] $members]
        }
    }
    return [lsort -integer -index 0 $orbits]
}

# Measure the squared distance from a position to the nearest of others
proc liftree::cmim_nearest {position others} {
    lassign $position row column
    set nearest Inf
    foreach other $others {
        lassign $other other_row other_column
        set nearest [expr {min($nearest, ($row - $other_row) ** 2 + ($column - $other_column) ** 2)}]
    }
    return $nearest
}

# Assign every active position to a group (0, 1, ...) or to the spare units (-1). Whole
# mirror pairs keep a group's centroid on the array centre, and an odd group's last unit
# shares the innermost free pair with another odd group or a spare unit.
proc liftree::cmim_placement {rows columns counts} {
    set orbits [cmim_orbits $rows $columns]
    set spare [expr {$rows * $columns - [tcl::mathop::+ {*}$counts]}]
    set need [dict create]
    set index 0
    foreach count $counts {
        dict set need $index $count
        incr index
    }
    set place [dict create]
    set units [dict create]

    # Give the centre of an odd array to the smallest odd group
    lassign [lindex $orbits 0] distance first
    if {[llength $first] == 1} {
        set odd [lsort -integer -index 1 [lmap {group count} $need {
            expr {$count % 2 ? [list $group $count] : [continue]}
        }]]
        set owner [expr {[llength $odd] ? [lindex $odd 0 0] : -1}]
        dict set place [lindex $first 0] $owner
        dict lappend units $owner [lindex $first 0]
        if {$owner >= 0} {
            dict incr need $owner -1
        } else {
            incr spare -1
        }
        set orbits [lrange $orbits 1 end]
    }

    # Pair up the odd groups, smallest first, with a spare unit last
    set odd [lsort -integer -index 1 [lmap {group count} $need {
        expr {$count % 2 ? [list $group $count] : [continue]}
    }]]
    if {$spare % 2} {
        lappend odd [list -1 $spare]
    }
    foreach {one other} $odd {
        set orbit [lindex $orbits 0 1]
        set orbits [lrange $orbits 1 end]
        foreach member $orbit owner [list [lindex $one 0] [lindex $other 0]] {
            dict set place $member $owner
            dict lappend units $owner $member
            if {$owner >= 0} {
                dict incr need $owner -1
            } else {
                incr spare -1
            }
        }
    }

    # Hand out whole pairs to the group that lacks the largest share of its units, taking of
    # the innermost pairs left the one farthest from its own units
    while {[llength $orbits]} {
        set best -1
        set best_share 0.0
        dict for {group count} $need {
            set share [expr {$count / double([lindex $counts $group])}]
            if {$count > 0 && ($share > $best_share + 1e-9 || ($best >= 0 &&
                    abs($share - $best_share) <= 1e-9 && [lindex $counts $group] < [lindex $counts $best]))} {
                set best $group
                set best_share $share
            }
        }
        set innermost [lindex $orbits 0 0]
        set choice 0
        set farthest -1
        set own [expr {[dict exists $units $best] ? [dict get $units $best] : {}}]
        for {set index 0} {$index < [llength $orbits] && [lindex $orbits $index 0] == $innermost} {incr index} {
            set members [lindex $orbits $index 1]
            set distance [cmim_nearest [lindex $members 0] $own]
            if {$distance > $farthest} {
                set choice $index
                set farthest $distance
            }
        }
        foreach member [lindex $orbits $choice 1] {
            dict set place $member $best
            dict lappend units $best $member
        }
        set orbits [lreplace $orbits $choice $choice]
        if {$best >= 0} {
            dict incr need $best -2
        }
    }
    return $place
}

# Place kit MIM unit number count with its lower left corner on (x0, y0) in nm, and check where
# it landed; the kit's cell reaches 0.6 um past the MIM on every side
proc liftree::cmim_unit {count x0 y0 width length} {
    box values [um $x0] [um $y0] [um $x0] [um $y0]
    magic::gencell sg13g2::cap_cmim unit$count w [um $width] l [um $length] \
        nx 1 ny 1 guard 0 doports 0
    select cell unit$count
    set placed [lmap v [box values] {expr {int(round($v * 1000.0))}}]
    select clear
    set expected [list $x0 $y0 [expr {$x0 + $width + 1200}] [expr {$y0 + $length + 1200}]]
    if {$placed ne $expected} {
        fail "kit device cap_cmim landed at $placed instead of $expected"
    }
}

# Each top plate rises on a TopMetal1 pad into the channel above its row and drops through
# TopVia1 to a Metal5 island, which lands on a Metal4 track of its group low in that channel.
# Each bottom plate drops on Metal5 to a Metal4 track of its group high in the channel below
# its row. Top tracks end on Metal5 spines at the left, bottom tracks on Metal5 spines at the
# right. A dummy's top plate is tied to its own bottom plate by a TopVia1 above the unit.
proc liftree::cmim_array {values} {
    dict with values {}

    # Check the parameters
    liftree::within w $w 2.0 30.0
    liftree::within l $l 2.0 30.0
    liftree::within rows $rows 1 16 ""
    liftree::within columns $columns 1 16 ""
    set width [liftree::nm w $w]
    set length [liftree::nm l $l]
    liftree::even_step w $width unit
    liftree::even_step l $length unit
    set counts [liftree::cmim_counts $groups [expr {$rows * $columns}] $rows $columns]
    set tops [lmap index [lsearch -all $counts *] {string cat T $index}]
    set bottoms [lmap index [lsearch -all $counts *] {string cat B $index}]
    if {$dummy in [concat $tops $bottoms]} {
        fail "dummy = '$dummy' is also a group's plate net"
    }
    set place [liftree::cmim_placement $rows $columns $counts]
    if {$sheet} {
        return [liftree::cmim_sheet $width $length $rows $columns $counts $place $dummy $spines]
    }
    if {$spines ne ""} {
        fail "spines = '$spines' needs sheet = 1"
    }

    # Lay out the grid with its ring of dummies
    set plate_x [expr {$width + 1200}]
    set plate_y [expr {$length + 1200}]
    set pitch_x [expr {$plate_x + 600}]
    set grid_rows [expr {$rows + 2}]
    set grid_columns [expr {$columns + 2}]
    set net {}
    for {set row 0} {$row < $grid_rows} {incr row} {
        set line {}
        for {set column 0} {$column < $grid_columns} {incr column} {
            set key [list [expr {$row - 1}] [expr {$column - 1}]]
            set group [expr {[dict exists $place $key] ? [dict get $place $key] : -1}]
            lappend line $group
        }
        lappend net $line
    }

    # Set the channel geometry above a plate's top edge. The TopVia1 contact keeps the 1.117 um
    # from the MIM contact below it that Magic asks, and its island keeps 0.24 um from the
    # plate. Bottom plate vias keep 0.85 um from the MIM above them, past Magic's 0.81 um.
    # Top tracks keep twice the minimum space, which cuts the coupling between groups' top
    # plates by over a third.
    set track_width 200
    set top_pitch 620
    set bottom_pitch 410
    set island_bottom 240
    set topvia_bottom 320
    set pad_top 1260
    set tie_top 940
    set first_top_track 290
    set last_bottom_gap 450
    set spine_width 500
    set spine_pitch 1500

    # List the tracks of each row, the dummy net's bottom track lowest next to the top tracks
    set top_tracks {}
    set bottom_tracks {}
    foreach line $net {
        set groups_here [lsearch -all -inline -not [lsort -integer -unique $line] -1]
        lappend top_tracks $groups_here
        lappend bottom_tracks [expr {-1 in $line ? [concat $groups_here -1] : $groups_here}]
    }

    # Size the channels. Every channel takes the height of the fullest so that mirror pairs
    # stay symmetric. Top islands and bottom drops keep 0.24 um of Metal5 apart, and the
    # TopMetal1 pads keep 1.64 um from the next row's top plates.
    set channel [expr {$pad_top + 1640 - 800}]
    for {set row 0} {$row < $grid_rows - 1} {incr row} {
        set top_count [llength [lindex $top_tracks $row]]
        set bottom_count [llength [lindex $bottom_tracks $row+1]]
        set island [expr {max($tie_top, $first_top_track + $top_pitch * ($top_count - 1) + $track_width + 50)}]
        set channel [expr {max($channel, $island + 240 + 50 + $last_bottom_gap + $bottom_pitch * ($bottom_count - 1))}]
    }
    set pitch_y [expr {$plate_y + $channel}]
    set base [expr {100 + $last_bottom_gap + $bottom_pitch * ([llength [lindex $bottom_tracks 0]] - 1)}]
    set row_y [lmap row [lsearch -all $net *] {expr {$base + $row * $pitch_y}}]
    set top_edge [expr {[lindex $row_y end] + $plate_y + $pad_top}]
    set right [expr {$grid_columns * $pitch_x - 600}]

    # Place the units
    set count 0
    for {set row 0} {$row < $grid_rows} {incr row} {
        for {set column 0} {$column < $grid_columns} {incr column} {
            set x0 [expr {$column * $pitch_x}]
            set y0 [lindex $row_y $row]
            cmim_unit [incr count] $x0 $y0 $width $length
        }
    }

    # Bring top plates down to their tracks and tie the dummies
    set top_reach [dict create]
    for {set row 0} {$row < $grid_rows} {incr row} {
        set plate_top [expr {[lindex $row_y $row] + $plate_y}]
        set tracks [lindex $top_tracks $row]
        for {set column 0} {$column < $grid_columns} {incr column} {
            set group [lindex $net $row $column]
            set x [expr {$column * $pitch_x + $plate_x / 2}]
            liftree::rect metal6 [expr {$x - 820}] [expr {$plate_top - 800}] [expr {$x + 820}] [expr {$plate_top + $pad_top}]
            if {$group < 0} {
                liftree::rect metal5 [expr {$x - 310}] [expr {$plate_top - 100}] [expr {$x + 310}] [expr {$plate_top + $tie_top}]
            } else {
                set track_y [expr {$plate_top + $first_top_track + $top_pitch * [lsearch $tracks $group]}]
                liftree::rect metal5 [expr {$x - 310}] [expr {$plate_top + $island_bottom}] \
                    [expr {$x + 310}] [expr {max($plate_top + $tie_top, $track_y + $track_width + 50)}]
                liftree::via via4 $x [expr {$track_y + $track_width / 2}]
                dict lappend top_reach $group [list $track_y [expr {$x + 300}]]
            }
            liftree::rect via5 [expr {$x - 310}] [expr {$plate_top + $topvia_bottom}] \
                [expr {$x + 310}] [expr {$plate_top + $tie_top}]
        }
    }

    # Drop bottom plates to their tracks
    set bottom_reach [dict create]
    for {set row 0} {$row < $grid_rows} {incr row} {
        set plate_bottom [lindex $row_y $row]
        set tracks [lindex $bottom_tracks $row]
        for {set column 0} {$column < $grid_columns} {incr column} {
            set group [lindex $net $row $column]
            set x [expr {$column * $pitch_x + $plate_x / 2}]
            set track_y [expr {$plate_bottom - $last_bottom_gap - $bottom_pitch * [lsearch $tracks $group]}]
            liftree::rect metal5 [expr {$x - 150}] [expr {$track_y - 50}] [expr {$x + 150}] $plate_bottom
            liftree::via via4 $x [expr {$track_y + $track_width / 2}]
            dict lappend bottom_reach $group [list $track_y [expr {$x - 300}]]
        }
    }

    # Draw the top plate tracks and spines, group 0 nearest the array
    set top_spine [dict create]
    foreach group [lsort -integer [dict keys $top_reach]] {
        set spine_right [expr {-600 - $spine_pitch * $group}]
        set spine_left [expr {$spine_right - $spine_width}]
        set highest 0
        foreach track [lsort -unique -index 0 [dict get $top_reach $group]] {
            set track_y [lindex $track 0]
            set far [tcl::mathfunc::max {*}[lmap reach [dict get $top_reach $group] {
                expr {[lindex $reach 0] == $track_y ? [lindex $reach 1] : [continue]}
            }]]
            liftree::rect metal4 $spine_left $track_y $far [expr {$track_y + $track_width}]
            liftree::via via4 [expr {$spine_left + $spine_width / 2}] [expr {$track_y + $track_width / 2}]
            set highest [expr {max($highest, $track_y + $track_width + 50)}]
        }
        liftree::rect metal5 $spine_left 0 $spine_right $highest
        dict set top_spine $group [list $spine_left $spine_right]
    }

    # Draw the bottom plate tracks and spines, the dummy net's last
    set spines [concat [lsort -integer [lsearch -all -inline -not [dict keys $bottom_reach] -1]] -1]
    set index 0
    foreach group $spines {
        set spine_left [expr {$right + 600 + $spine_pitch * $index}]
        set spine_right [expr {$spine_left + $spine_width}]
        incr index
        set highest 0
        foreach track [lsort -unique -index 0 [dict get $bottom_reach $group]] {
            set track_y [lindex $track 0]
            set near [tcl::mathfunc::min {*}[lmap reach [dict get $bottom_reach $group] {
                expr {[lindex $reach 0] == $track_y ? [lindex $reach 1] : [continue]}
            }]]
            liftree::rect metal4 $near $track_y $spine_right [expr {$track_y + $track_width}]
            liftree::via via4 [expr {$spine_left + $spine_width / 2}] [expr {$track_y + $track_width / 2}]
            set highest [expr {max($highest, $track_y + $track_width + 50)}]
        }
        liftree::rect metal5 $spine_left 0 $spine_right $highest
        dict set bottom_spine $group [list $spine_left $spine_right]
    }

    # Label the ports and write the netlist, top plate first
    set unit_l [format %g [expr {$length / 1000.0}]]
    set unit_w [format %g [expr {$width / 1000.0}]]
    foreach group [lsort -integer [dict keys $top_reach]] {
        lassign [dict get $top_spine $group] spine_left spine_right
        liftree::pin T$group metal5 $spine_left 0 $spine_right $spine_width
        lassign [dict get $bottom_spine $group] spine_left spine_right
        liftree::pin B$group metal5 $spine_left 0 $spine_right $spine_width
    }
    lassign [dict get $bottom_spine -1] spine_left spine_right
    liftree::pin $dummy metal5 $spine_left 0 $spine_right $spine_width
    set serial [dict create]
    for {set row 0} {$row < $grid_rows} {incr row} {
        for {set column 0} {$column < $grid_columns} {incr column} {
            set group [lindex $net $row $column]
            set name [expr {$group < 0 ? "DUM" : $group}]
            dict incr serial $name
            set nets [expr {$group < 0 ? "$dummy $dummy" : "T$group B$group"}]
            liftree::element "C${name}_[dict get $serial $name] $nets cap_cmim w=${unit_w}u l=${unit_l}u"
        }
    }

    set left [expr {-600 - $spine_pitch * ([llength $counts] - 1) - $spine_width}]
    return [list $left 0 [expr {$right + 600 + $spine_pitch * ([llength $spines] - 1) + $spine_width}] $top_edge]
}

# Draw the array on one Metal5 sheet that carries every bottom plate and every dummy. Units of
# the left column drop their top plates into the gap above, units of the right column into the
# gap below, each through a TopMetal1 tab and a TopVia1 onto a Metal5 island in a hole of the
# sheet. The island runs along the gap to its group's Metal4 spine, so a gap holds one island
# from each side. Dummy top plates share a TopMetal1 frame that drops onto the sheet in every gap.
proc liftree::cmim_sheet {width length rows columns counts place dummy spines} {
    if {$columns != 2} {
        fail "sheet = 1 draws two columns of active units, one dropping each way, not columns = $columns"
    }

    # Pitch: the kit's TopMetal1 over each unit sets it, 1.64 um wide and 1.64 um apart
    set top_width [expr {max($width - 400, 1640)}]
    set pitch_x [expr {max($width + 600, $top_width + 1640)}]
    # A gap takes a tab up from the row below and one down from the row above. The TopVia1 keeps
    # 1.117 um from its own MIM contact, its tab ends 0.32 um past it, and the two islands
    # keep the 0.24 um that wide Metal5 needs.
    set via_gap 920
    set tab_reach 1860
    set gap 3320
    set pitch_y [expr {$length + $gap}]
    set grid_rows [expr {$rows + 2}]
    set grid_columns [expr {$columns + 2}]
    set sheet_x [expr {($grid_columns - 1) * $pitch_x + $width + 1200}]
    set sheet_y [expr {($grid_rows - 1) * $pitch_y + $length + 1200}]
    set centre [expr {$sheet_x / 2}]
    set dummy_x [expr {$pitch_x + $pitch_x / 2}]

    # Spines, one a group, as offsets from the centre line
    set groups [llength $counts]
    if {$spines eq ""} {
        set spines [lmap index [lsearch -all $counts *] {expr {(2 * $index - $groups + 1) * 420 / 1000.0}}]
    } else {
        set spines [split $spines ,]
    }
    if {[llength $spines] != $groups} {
        fail "spines = '[join $spines ,]' gives [llength $spines] spine(s) for $groups group(s)"
    }
    set offsets {}
    foreach spine $spines {
        if {![string is double -strict $spine]} {
            fail "spines = '[join $spines ,]' holds '$spine', which is not a number"
        }
        set offset [nm spine $spine]
        if {abs($offset) > $dummy_x - 860} {
            fail "spine at $spine um leaves the sheet under the dummy ties; keep it within [um [expr {$dummy_x - 860}]] um of the centre"
        }
        lappend offsets $offset
    }
    set sorted [lsort -integer $offsets]
    foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] {
        if {$b - $a < 410} {
            fail "spines [um $a] um and [um $b] um are closer than 0.41 um"
        }
    }

    # Place the units
    set net {}
    set count 0
    for {set row 0} {$row < $grid_rows} {incr row} {
        set line {}
        for {set column 0} {$column < $grid_columns} {incr column} {
            set key [list [expr {$row - 1}] [expr {$column - 1}]]
            lappend line [expr {[dict exists $place $key] ? [dict get $place $key] : -2}]
            set x0 [expr {$column * $pitch_x}]
            set y0 [expr {$row * $pitch_y}]
            cmim_unit [incr count] $x0 $y0 $width $length
        }
        lappend net $line
    }

    # Find each active unit's drop: TopVia1 height and island
    set drops {}
    for {set row 1} {$row <= $rows} {incr row} {
        foreach column {1 2} {
            set group [lindex $net $row $column]
            set x [expr {$column * $pitch_x + 600 + $width / 2}]
            set mim_bottom [expr {$row * $pitch_y + 600}]
            if {$column == 1} {
                set via [expr {$mim_bottom + $length + $via_gap}]
                set tab [list [expr {$mim_bottom + $length - 200}] [expr {$mim_bottom + $length + $tab_reach}]]
            } else {
                set via [expr {$mim_bottom - $via_gap - 620}]
                set tab [list [expr {$mim_bottom - $tab_reach}] [expr {$mim_bottom + 200}]]
            }
            lappend drops [list $group $x $via $tab]
        }
    }

    # Every spine spans the same heights, from the lowest island to the highest
    set islands [lmap drop $drops {expr {[lindex $drop 0] >= 0 ? [lindex $drop 2] + 310 : [continue]}}]
    set spine_low [expr {[tcl::mathfunc::min {*}$islands] - 150}]
    set spine_high [expr {[tcl::mathfunc::max {*}$islands] + 150}]

    # Sheet, with one hole a gap around its islands
    rect metal5 0 0 $sheet_x $sheet_y
    set holes [dict create]
    foreach drop $drops {
        lassign $drop group x via
        if {$group < 0} {
            continue
        }
        set spine [expr {$centre + [lindex $offsets $group]}]
        set hole [list [expr {min($x, $spine) - 550}] [expr {$via - 240}] [expr {max($x, $spine) + 550}] [expr {$via + 860}]]
        set key [expr {($via + 310) / $pitch_y}]
        if {[dict exists $holes $key]} {
            lassign [dict get $holes $key] a b c d
            lassign $hole e f g h
            set hole [list [expr {min($a, $e)}] [expr {min($b, $f)}] [expr {max($c, $g)}] [expr {max($d, $h)}]]
        }
        dict set holes $key $hole
    }
    dict for {key hole} $holes {
        box values {*}[lmap value $hole {um $value}]
        erase metal5
    }

    # Tabs, TopVia1, islands and their vias onto the spines; a spare unit drops onto the sheet
    foreach drop $drops {
        lassign $drop group x via tab
        rect metal6 [expr {$x - $top_width / 2}] [lindex $tab 0] [expr {$x + $top_width / 2}] [lindex $tab 1]
        rect via5 [expr {$x - 310}] $via [expr {$x + 310}] [expr {$via + 620}]
        if {$group < 0} {
            continue
        }
        set spine [expr {$centre + [lindex $offsets $group]}]
        rect metal5 [expr {min($x, $spine) - 310}] $via [expr {max($x, $spine) + 310}] [expr {$via + 620}]
        via via4 $spine [expr {$via + 310}]
    }

    # Dummy frame on TopMetal1, dropping onto the sheet in every gap at both sides
    set low [expr {600 + 200}]
    set high [expr {$sheet_y - 600 - 200}]
    foreach x [list [expr {$centre - $dummy_x}] [expr {$centre + $dummy_x}]] {
        rect metal6 [expr {$x - $top_width / 2}] $low [expr {$x + $top_width / 2}] $high
        for {set row 0} {$row < $grid_rows - 1} {incr row} {
            set y [expr {$row * $pitch_y + 600 + $length + $gap / 2}]
            rect via5 [expr {$x - 310}] [expr {$y - 310}] [expr {$x + 310}] [expr {$y + 310}]
        }
    }
    # The end bars keep the TopMetal1 width (TM1.a) on units under 2.04 um
    set bar [expr {max($length - 400, 1640)}]
    foreach y [list $low [expr {$sheet_y - 600 - $length + 200}]] {
        set middle [expr {$y + ($length - 400) / 2}]
        rect metal6 [expr {$centre - $dummy_x - $top_width / 2}] [expr {$middle - $bar / 2}] \
            [expr {$centre + $dummy_x + $top_width / 2}] [expr {$middle + $bar / 2}]
    }

    # Spines, labelled at their foot
    foreach offset $offsets group [lsearch -all $counts *] {
        set x [expr {$centre + $offset}]
        rect metal4 [expr {$x - 100}] $spine_low [expr {$x + 100}] $spine_high
        lappend liftree::drawn [list T$group metal4 [expr {$x - 100}] $spine_low [expr {$x + 100}] $spine_high]
        pin T$group metal4 [expr {$x - 100}] $spine_low [expr {$x + 100}] [expr {$spine_low + 300}]
    }
    pin $dummy metal5 0 0 600 600

    # Netlist, top plate first
    set unit_l [format %g [expr {$length / 1000.0}]]
    set unit_w [format %g [expr {$width / 1000.0}]]
    set serial [dict create]
    foreach line $net {
        foreach group $line {
            set name [expr {$group < 0 ? "DUM" : $group}]
            dict incr serial $name
            set nets [expr {$group < 0 ? "$dummy $dummy" : "T$group $dummy"}]
            element "C${name}_[dict get $serial $name] $nets cap_cmim w=${unit_w}u l=${unit_l}u"
        }
    }
    return [list 0 0 $sheet_x $sheet_y]
}
