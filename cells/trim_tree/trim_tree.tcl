# Trim selectors and predecoders of one comparator

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root generators lib.tcl]
source [file join $root generators strip.tcl]
source [file join $root cells script.tcl]
set liftree::generator trim_tree
set cell trim_tree

set out [liftree::script_begin $cell {.mag .gds .pins _layout.spice}]

# Sizes and floorplan, nm
set nfinger 600
set pfinger 1000
set length 130
set island_pitch 1530
set centre_gap 210
set half_width 5700
# Supply lines join the tap strips at the ends, VSS on the left and VDD on the right
set supply_x 5550
# The comparator takes REFP and REFN at these x on its bottom edge
set reference_x 3140

# Columns of an island from the centre outwards; the left half mirrors the right half
proc island {side index columns ngates pgates} {
    global island_pitch centre_gap
    set left [expr {$centre_gap / 2 + $island_pitch * $index}]
    set width [expr {[llength $ngates] * 510 + 300}]
    if {$side eq "P"} {
        return [list $left $columns $ngates $pgates]
    }
    return [list [expr {-$left - $width}] [lreverse $columns] [lreverse $ngates] [lreverse $pgates]]
}

# Column x of an island, right half
proc column_x {index k} {
    global island_pitch centre_gap
    return [expr {$centre_gap / 2 + $island_pitch * $index + 150 + 510 * $k}]
}

# One selector's islands in strip A to D; taps of side P are P0..P16, nets carry the side
proc selector {strip side} {
    set t [lmap k [lrange {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} 0 end] {expr {"$side$k"}}]
    set r [lmap g {0 1 2 3} {expr {"R$g$side"}}]
    lassign $r r0 r1 r2 r3
    set q Q$side
    set x X$side
    set y Y$side
    set output [dict get {P REFP N REFN} $side]
    switch $strip {
        A {
            return [list \
                [island $side 0 [list $r0 $q $r2] {U0 U2} {UB0 UB2}] \
                [island $side 1 [list [lindex $t 0] $r0 [lindex $t 1]] {S0 S1} {SB0 SB1}] \
                [island $side 2 [list [lindex $t 2] $r0 [lindex $t 3]] {S2 S3} {SB2 SB3}]]
        }
        B {
            return [list \
                [island $side 1 [list [lindex $t 8] $r2 [lindex $t 9]] {S0 S1} {SB0 SB1}] \
                [island $side 2 [list [lindex $t 10] $r2 [lindex $t 11]] {S2 S3} {SB2 SB3}]]
        }
        C {
            return [list \
                [island $side 0 [list $r1 $q $r3] {U1 U3} {UB1 UB3}] \
                [island $side 1 [list [lindex $t 4] $r1 [lindex $t 5]] {S0 S1} {SB0 SB1}] \
                [island $side 2 [list [lindex $t 6] $r1 [lindex $t 7]] {S2 S3} {SB2 SB3}]]
        }
        D {
            return [list \
                [island $side 0 [list $x $output $q] {TRIM4 HB} {HB TRIM4}] \
                [island $side 1 [list [lindex $t 12] $r3 [lindex $t 13]] {S0 S1} {SB0 SB1}] \
                [island $side 2 [list [lindex $t 14] $r3 [lindex $t 15]] {S2 S3} {SB2 SB3}]]
        }
        G {
            return [list \
                [island $side 0 [list [lindex $t 16] $x [lindex $t 16]] {HB HB} {TRIM4 TRIM4}] \
                [island $side 1 [list [lindex $t 16] $y $x] {HB TRIM4} {TRIM4 HB}] \
                [island $side 2 [list [lindex $t 16] $y [lindex $t 16]] {TRIM4 HB} {HB TRIM4}]]
        }
    }
}

# One predecoder strip: inputs A1 A0 with their complements, outputs Y and YB; islands from x
# on the left, with the inverter pair after the island named in its place. A NAND and the
# inverter of its output share one island, which ends in Y.
proc predecoder {a0 a1 y yb x0 pair_after extra_islands} {
    global island_pitch
    set complement0 ${a0}B
    set complement1 ${a1}B
    set islands {}
    set x $x0
    for {set k 0} {$k < 4} {incr k} {
        set in1 [expr {$k & 2 ? $a1 : $complement1}]
        set in0 [expr {$k & 1 ? $a0 : $complement0}]
        set out [lindex $y $k]
        set bar [lindex $yb $k]
        lappend islands [list $x [list [list $bar VDD] [list M$out $bar] {VSS VDD} [list $out $out]] \
            [list $in1 $in0 $bar] [list $in1 $in0 $bar]]
        incr x [expr {3 * 510 + 300 + 210}]
        if {$k == $pair_after} {
            lappend islands [list $x [list [list $complement0 $complement0] {VSS VDD} [list $complement1 $complement1]] \
                [list $a0 $a1] [list $a0 $a1]]
            incr x [expr {2 * 510 + 300 + 210}]
        }
    }
    foreach island $extra_islands {
        lappend islands [list $x {*}$island]
        incr x [expr {[llength [lindex $island 1]] * 510 + 300 + 210}]
    }
    return $islands
}

# Every island column is a pair of one net on both rows
proc pairs {islands} {
    lmap island $islands {
        lassign $island x columns ngates pgates
        list $x [lmap net $columns {list $net $net}] $ngates $pgates
    }
}

# Lines between the strips of one side, right-half x: tap 16's series node, the stage 2 node,
# the group 2 and 3 nodes, and the output up to the comparator
set links {X 0 Q 1 R2 2 R3 2}
set link_x [dict create]
foreach side {P N} sign {1 -1} {
    dict for {net index} $links {
        dict set link_x $net$side [expr {$sign * [column_x 0 $index]}]
    }
    dict set link_x [dict get {P REFP N REFN} $side] [expr {$sign * $reference_x}]
}

# Select lines on metal5, x of each. Each predecoder keeps free metal4 columns between its
# drops for its jumpers, and the nets that strip G and the NMOS side of strip D carry keep
# clear of the output lines that cross them.
set select_x [dict create \
    S0 -4965 U0 -4555 SB1 -4145 UB1 -3735 SB0 -3325 UB0 -2915 S1 -2505 U1 -2095 TRIM4 -1685 \
    S2 1685 U2 2095 UB2 2505 SB2 2915 SB3 3325 UB3 3735 S3 4145 U3 4555 HB 4965]

# Nets each strip must reach at given x: its links and its select drops
proc extras {strip islands} {
    global link_x select_x jumper_x
    set nets {}
    foreach island $islands {
        lassign $island x columns ngates pgates
        lappend nets {*}[lmap pair $columns {lindex $pair 0}] {*}$ngates {*}$pgates
    }
    set extra [dict create]
    foreach net [lsort -unique $nets] {
        if {[dict exists $link_x $net]} {
            dict lappend extra $net [dict get $link_x $net]
        }
        if {[dict exists $select_x $net]} {
            dict lappend extra $net [dict get $select_x $net]
        }
    }
    return $extra
}

load ${cell}_scratch -silent

# Metal4 jumpers in the predecoder strips join an output to the gates it drives, at x between
# the select drops
set jumper_x [dict create \
    E [dict create SB0 -4555 SB1 -2095 TRIM1 -2915 TRIM0B -1275 TRIM0 -455 TRIM1B 410 SB2 2095 SB3 3735] \
    F [dict create UB0 -4145 UB1 -2505 TRIM2 -3325 TRIM2B -1275 TRIM3 -455 TRIM3B 410 UB2 1685 UB3 3325]]

# Predecoder strips, then the selector strips, stacked with shared tap strips and flipped in turn
set decoder [dict create \
    E [predecoder TRIM0 TRIM1 {S0 S1 S2 S3} {SB0 SB1 SB2 SB3} -5250 1 {}] \
    F [predecoder TRIM2 TRIM3 {U0 U1 U2 U3} {UB0 UB1 UB2 UB3} -5250 1 [list [list {{HB HB} {VSS VDD}} TRIM4 TRIM4]]]]
set strips {}
set base 0
foreach strip {F E A B C D G} flip {0 1 0 1 0 1 0} {
    if {[dict exists $decoder $strip]} {
        set islands [dict get $decoder $strip]
        lappend islands [list -$supply_x riser VSS] [list $supply_x riser VDD]
    } else {
        set islands [pairs [concat [selector $strip N] [selector $strip P]]]
    }
    set spec [dict create name [string tolower $strip] nfinger $nfinger pfinger $pfinger length $length base $base flip $flip \
        left -$half_width right $half_width islands $islands extra [extras $strip $islands] \
        through [expr {[dict exists $jumper_x $strip] ? [dict get $jumper_x $strip] : {}}]]
    set drawn [liftree::strip::draw $spec]
    dict set strips $strip [dict merge $drawn [dict create base $base islands $islands flip $flip]]
    set height [dict get $drawn height]
    # The next strip shares this one's top tap strip
    set base [expr {$base + $height - ($flip ? 400 : 1020)}]
}
set top [expr {[dict get $strips G base] + [dict get $strips G height]}]

# Metal3 pieces of a net in a strip
proc pieces {strip net {where {}}} {
    global strips
    set found {}
    foreach piece [dict get $strips $strip pieces $net] {
        if {$where eq "" || [lindex $piece 0] eq $where} {
            lappend found $piece
        }
    }
    if {![llength $found]} {
        liftree::fail "strip $strip has no metal3 of $net"
    }
    return $found
}

# Land a metal4 line at x on every piece of the net; returns their heights
proc land {strip net x {where {}}} {
    set ys {}
    foreach piece [pieces $strip $net $where] {
        lassign $piece kind y x0 x1
        if {$x - 100 < $x0 || $x + 100 > $x1} {
            liftree::fail "metal3 of $net in strip $strip runs $x0 to $x1 and misses x = $x"
        }
        liftree::via via3 $x $y
        lappend ys $y
    }
    return $ys
}

# Link lines between strips
foreach side {P N} {
    set ys [concat [land A Q$side [dict get $link_x Q$side]] [land C Q$side [dict get $link_x Q$side]] \
        [land D Q$side [dict get $link_x Q$side]]]
    set lines [list [list Q$side $ys]]
    lappend lines [list X$side [concat [land D X$side [dict get $link_x X$side]] [land G X$side [dict get $link_x X$side]]]]
    lappend lines [list R2$side [concat [land A R2$side [dict get $link_x R2$side]] [land B R2$side [dict get $link_x R2$side]]]]
    lappend lines [list R3$side [concat [land C R3$side [dict get $link_x R3$side]] [land D R3$side [dict get $link_x R3$side]]]]
    set output [dict get {P REFP N REFN} $side]
    lappend lines [list $output [concat [land D $output [dict get $link_x $output]] $top]]
    foreach line $lines {
        lassign $line net ys
        set x [dict get $link_x $net]
        liftree::rect metal4 [expr {$x - 100}] [expr {[tcl::mathfunc::min {*}$ys] - 150}] \
            [expr {$x + 100}] [expr {[tcl::mathfunc::max {*}$ys] + 150}]
    }
    liftree::pin $output metal4 [expr {[dict get $link_x $output] - 100}] [expr {$top - 400}] \
        [expr {[dict get $link_x $output] + 100}] [expr {$top + 150}]
}

# Jumpers of the predecoders
dict for {strip jumpers} $jumper_x {
    dict for {net x} $jumpers {
        set ys [land $strip $net $x]
        liftree::rect metal4 [expr {$x - 100}] [expr {[tcl::mathfunc::min {*}$ys] - 150}] \
            [expr {$x + 100}] [expr {[tcl::mathfunc::max {*}$ys] + 150}]
    }
}

# Select lines: a metal4 pad and vias at every drop, metal5 over the span
dict for {net x} $select_x {
    set ys {}
    foreach strip {F E A B C D G} {
        if {![dict exists $strips $strip pieces $net]} {
            continue
        }
        set where [expr {"channel" in [lmap piece [dict get $strips $strip pieces $net] {lindex $piece 0}] ? "channel" : ""}]
        foreach y [land $strip $net $x $where] {
            liftree::rect metal4 [expr {$x - 100}] [expr {$y - 360}] [expr {$x + 100}] [expr {$y + 360}]
            liftree::via via4 $x $y
            lappend ys $y
        }
    }
    liftree::rect metal5 [expr {$x - 100}] [expr {[tcl::mathfunc::min {*}$ys] - 360}] \
        [expr {$x + 100}] [expr {[tcl::mathfunc::max {*}$ys] + 360}]
}

# Tap pins on their columns, in the channel of their strip
foreach strip {A B C D G} {
    lassign [dict get $strips $strip channel] y0 y1
    set middle [expr {($y0 + $y1) / 2}]
    foreach island [dict get $strips $strip islands] {
        lassign $island x columns
        for {set k 0} {$k < [llength $columns]} {incr k} {
            set net [lindex $columns $k 0]
            if {[regexp {^[PN][0-9]+$} $net]} {
                set cx [expr {$x + 150 + 510 * $k}]
                liftree::pin $net metal2 [expr {$cx - 100}] [expr {$middle - 100}] [expr {$cx + 100}] [expr {$middle + 100}]
            }
        }
    }
}

# Join the tap strips of each supply on metal2 at the ends
foreach supply {VSS VDD} x [list -$supply_x $supply_x] {
    set ys {}
    dict for {strip drawn} $strips {
        set base [dict get $drawn base]
        set height [dict get $drawn height]
        set local [expr {$supply eq "VSS" ? 200 : $height - 510}]
        lappend ys [expr {[dict get $drawn flip] ? $base + $height - $local : $base + $local}]
    }
    set ys [lsort -unique -integer $ys]
    foreach y $ys {
        liftree::via via1 $x $y
    }
    liftree::rect metal2 [expr {$x - 100}] [expr {[lindex $ys 0] - 150}] [expr {$x + 100}] [expr {[lindex $ys end] + 150}]
}

# VDD up to the top edge on metal5, from the highest n-well tap strip, for the comparator above
set vdd_ys [lsort -integer [dict values [dict map {strip drawn} $strips {
    set local [expr {[dict get $drawn height] - 510}]
    expr {[dict get $drawn flip] ? [dict get $drawn base] + [dict get $drawn height] - $local : [dict get $drawn base] + $local}
}]]]
set vdd_top [lindex $vdd_ys end]
liftree::via via2 $supply_x $vdd_top
liftree::rect metal3 [expr {$supply_x - 200}] [expr {$vdd_top - 200}] [expr {$supply_x + 200}] [expr {$vdd_top + 200}]
liftree::via via3 $supply_x $vdd_top
liftree::rect metal4 [expr {$supply_x - 200}] [expr {$vdd_top - 200}] [expr {$supply_x + 200}] [expr {$vdd_top + 200}]
liftree::via via4 $supply_x $vdd_top
liftree::rect metal5 [expr {$supply_x - 150}] [expr {$vdd_top - 200}] [expr {$supply_x + 150}] [expr {$top + 150}]

# Trim inputs on their gate tracks, supplies on the bottom tap strips
foreach net {TRIM0 TRIM1 TRIM2 TRIM3 TRIM4} strip {E E F F F} {
    lassign [lindex [pieces $strip $net ngate] 0] kind y x0 x1
    liftree::pin $net metal3 $x0 [expr {$y - 100}] [expr {$x0 + 300}] [expr {$y + 100}]
}
liftree::pin VSS metal2 [expr {-$supply_x - 100}] 50 [expr {-$supply_x + 100}] 350
liftree::pin VDD metal5 [expr {$supply_x - 150}] [expr {$top - 250}] [expr {$supply_x + 150}] [expr {$top + 150}]

# Label the ports, flatten and write the cell and the netlist it was meant to hold
set order {}
foreach side {P N} {
    for {set k 0} {$k <= 16} {incr k} {
        lappend order $side$k
    }
}
lappend order TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 REFP REFN VDD VSS
foreach port $liftree::ports {
    if {[lindex $port 0] ni $order} {
        lappend order [lindex $port 0]
    }
}
flatten -nolabels $cell
load $cell -silent
liftree::label_ports $order
set ports [lmap name $order {expr {[lsearch -exact -index 0 $liftree::ports $name] >= 0 ? $name : [continue]}}]
liftree::write_views $cell $out cells/trim_tree/trim_tree.tcl $ports $liftree::netlist
exit 0
