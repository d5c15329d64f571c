# Trim selectors and predecoders of one comparator

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root generators lib.tcl]
source [file join $root generators strip.tcl]
set liftree::generator trim_tree
set cell trim_tree

if {![info exists env(LIFTREE_OUT)]} {
    liftree::fail "LIFTREE_OUT is not set; call cells/layout"
}
set out [file normalize $env(LIFTREE_OUT)]
file delete -force {*}[lmap name [list $cell.mag $cell.gds ${cell}_layout.spice] {file join $out $name}]
if {[tech name] ne "ihp-sg13g2" || ![namespace exists ::sg13g2]} {
    liftree::fail "technology '[tech name]' is loaded, not ihp-sg13g2: the kit's file $env(LIFTREE_RCFILE) is missing or did not load"
}

# Sizes and floorplan, nm
set nfinger 600
set pfinger 1000
set length 130
set island_pitch 1530
set centre_gap 210
set half_width 5400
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
                [island $side 0 [list $x $y [lindex $t 16]] {TRIM4 TRIM4} {HB HB}] \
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
    }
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

# Select lines on metal5, x of each. Nets that the output lines cross in strip D keep clear of them.
set select_x [dict create \
    S0 1685 S1 2095 S2 2505 SB0 2915 SB1 3325 S3 3735 SB2 4145 SB3 4555 HB 4965 \
    TRIM4 -1685 U0 -2095 U1 -2505 UB0 -2915 UB1 -3325 U2 -3735 U3 -4145 UB2 -4555 UB3 -4965]

# Nets each strip must reach at given x: its links and its select drops
proc extras {strip islands} {
    global link_x select_x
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

# Selector strips, stacked with shared tap strips: A up, B flipped, C up, D flipped
set strips {}
set base 0
foreach strip {A B C D} flip {0 1 0 1} {
    set islands [pairs [concat [selector $strip N] [selector $strip P]]]
    set spec [dict create name [string tolower $strip] nfinger $nfinger pfinger $pfinger length $length base $base flip $flip \
        left -$half_width right $half_width islands $islands extra [extras $strip $islands]]
    set drawn [liftree::strip::draw $spec]
    dict set strips $strip [dict merge $drawn [dict create base $base islands $islands]]
    set height [dict get $drawn height]
    # The next strip shares this one's top tap strip
    set base [expr {$base + $height - ($flip ? 400 : 1020)}]
}
set top [expr {$base + 400}]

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
    lappend lines [list X$side [concat [land B X$side [dict get $link_x X$side]] [land D X$side [dict get $link_x X$side]]]]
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

# Select lines: a metal4 pad and vias at every drop, metal5 over the span
dict for {net x} $select_x {
    set ys {}
    foreach strip {A B C D} {
        if {![dict exists $strips $strip pieces $net]} {
            continue
        }
        foreach y [land $strip $net $x] {
            liftree::rect metal4 [expr {$x - 100}] [expr {$y - 360}] [expr {$x + 100}] [expr {$y + 360}]
            liftree::via via4 $x $y
            lappend ys $y
        }
    }
    liftree::rect metal5 [expr {$x - 100}] [expr {[tcl::mathfunc::min {*}$ys] - 360}] \
        [expr {$x + 100}] [expr {[tcl::mathfunc::max {*}$ys] + 360}]
    liftree::pin $net metal5 [expr {$x - 100}] [expr {[tcl::mathfunc::min {*}$ys] - 360}] \
        [expr {$x + 100}] [expr {[tcl::mathfunc::min {*}$ys] - 160}]
}

# Tap pins on their columns, in the channel of their strip
foreach strip {A B C D} {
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

# Join the tap strips of each supply on metal2 at both ends
foreach supply {VSS VDD} inset {200 620} {
    set ys {}
    foreach strip {A B C D} flip {0 1 0 1} {
        set base [dict get $strips $strip base]
        set height [dict get $strips $strip height]
        set local [expr {$supply eq "VSS" ? 200 : $height - 510}]
        lappend ys [expr {$flip ? $base + $height - $local : $base + $local}]
    }
    set ys [lsort -unique -integer $ys]
    foreach x [list [expr {-$half_width + $inset}] [expr {$half_width - $inset}]] {
        foreach y $ys {
            liftree::via via1 $x $y
        }
        liftree::rect metal2 [expr {$x - 100}] [expr {[lindex $ys 0] - 150}] [expr {$x + 100}] [expr {[lindex $ys end] + 150}]
    }
}

# Supplies on the bottom tap strip and the first n-well tap strip
liftree::pin VSS metal1 -$half_width 50 [expr {-$half_width + 300}] 350
set a_height [dict get $strips A height]
liftree::pin VDD metal1 -$half_width [expr {$a_height - 660}] [expr {-$half_width + 300}] [expr {$a_height - 360}]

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
foreach port $liftree::ports {
    lassign $port name layer x0 y0 x1 y1
    box values [liftree::um $x0] [liftree::um $y0] [liftree::um $x1] [liftree::um $y1]
    label $name c $layer
    port make [expr {[lsearch -exact $order $name] + 1}]
}
select top cell
lassign [lmap value [box values] {expr {int(round($value * 1000.0))}}] x0 y0 x1 y1
select clear
file mkdir $out
cd $out
save $cell
gds write $cell
set ports [lmap name $order {expr {[lsearch -exact -index 0 $liftree::ports $name] >= 0 ? $name : [continue]}}]
set file [open ${cell}_layout.spice w]
puts $file "* $cell, drawn by cells/trim_tree/trim_tree.tcl"
puts $file ".subckt $cell [join $ports]"
foreach line $liftree::netlist {
    puts $file $line
}
puts $file ".ends $cell"
close $file
puts "$cell: wrote $cell into $out, [liftree::um [expr {$x1 - $x0}]] um by [liftree::um [expr {$y1 - $y0}]] um"
exit 0
