# Dual-input strong-arm comparator

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root generators lib.tcl]
source [file join $root generators pair.tcl]
source [file join $root generators ring_nwell.tcl]
set liftree::generator comparator
set cell comparator

# Device sizes, um
set input_w 6.0
set input_l 0.2
set input_fingers 4
set tail_w 8.0
set tail_fingers 8
set latch_nmos_w 2.0
set latch_pmos_w 1.0
set latch_fingers 2
set reset_w 0.5
set inverter_nmos_w 0.6
set inverter_pmos_w 1.2
set logic_nmos_w 0.3
set logic_pmos_w 0.6
set switch_nmos_w 0.6
set switch_pmos_w 1.0
set off_ratio 3
set l 0.13

# Floorplan, nm
set ring_width 400
set ring_clearance 210
set well_clearance 300
set well_space 300
set nmos_space 400
set replica_gap 220
set facing_gap 320
# INPI and INNI lines reach this far below the replica's output rows, trimmed so that the
# extracted INPI and INNI match REFP and REFN
set replica_line_extension 4540
set channel_gap 640

if {![info exists env(LIFTREE_OUT)]} {
    liftree::fail "LIFTREE_OUT is not set; call cells/layout"
}
set out [file normalize $env(LIFTREE_OUT)]
file delete -force {*}[lmap name [list $cell.mag $cell.gds ${cell}_layout.spice] {file join $out $name}]
if {[tech name] ne "ihp-sg13g2" || ![namespace exists ::sg13g2]} {
    liftree::fail "technology '[tech name]' is loaded, not ihp-sg13g2: the kit's file $env(LIFTREE_RCFILE) is missing or did not load"
}

set length [liftree::nm l $l]
set elements {}
set subcells {}

# Draw a block into a cell of its own; returns its cell, bounding box, outline, tracks and devices
proc block {name body} {
    global subcells
    set liftree::drawn {}
    set liftree::netlist {}
    set liftree::ports {}
    load ${name}_scratch -silent
    set outline [uplevel 1 $body]
    flatten -nolabels $name
    load $name -silent
    select top cell
    set bbox [lmap value [box values] {expr {int(round($value * 1000.0))}}]
    select clear
    lappend subcells $name
    return [dict create name $name bbox $bbox outline $outline tracks $liftree::drawn netlist $liftree::netlist]
}

# One tight row of devices without dummies
proc row {type width length body units below above {local {}} {contacts 1}} {
    dict create type $type finger [liftree::nm width $width] length $length dummies 0 body $body \
        units $units below $below above $above tight 1 local $local tap_contacts $contacts
}

# Place a block with its drawing origin at (x, y). A mirrored block runs leftwards from x, and
# a flipped block hangs downwards from y, so its tap strip ends up on top.
proc place {block x y prefix nets {mirror 0} {flip 0}} {
    global elements
    dict with block {}
    lassign $bbox x0 y0 x1 y1
    load comparator -silent
    set left [expr {$mirror ? $x - $x1 : $x + $x0}]
    set low [expr {$flip ? $y - $y1 : $y + $y0}]
    box values [liftree::um $left] [liftree::um $low] [liftree::um $left] [liftree::um $low]
    set orientation [dict get {00 {} 10 h 01 v 11 180} $mirror$flip]
    getcell $name {*}$orientation
    set placed {}
    foreach item $tracks {
        lassign $item net layer a b c d
        if {$mirror} {
            lassign [list [expr {$x - $c}] [expr {$x - $a}]] a c
        } else {
            incr a $x
            incr c $x
        }
        if {$flip} {
            lassign [list [expr {$y - $d}] [expr {$y - $b}]] b d
        } else {
            incr b $y
            incr d $y
        }
        lappend placed [list [expr {[dict exists $nets $net] ? [dict get $nets $net] : $net}] $layer $a $b $c $d]
    }
    foreach line $netlist {
        set words [split $line]
        set mapped [list M$prefix[string range [lindex $words 0] 1 end]]
        foreach net [lrange $words 1 4] {
            lappend mapped [expr {[dict exists $nets $net] ? [dict get $nets $net] : $net}]
        }
        lappend elements [join [concat $mapped [lrange $words 5 end]]]
    }
    return $placed
}

# Extent of a placed block's devices, tracks and strips
proc extent {placed} {
    set boxes [lmap item $placed {lrange $item 2 5}]
    return [list [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 0}]] \
        [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 1}]] \
        [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 2}]] \
        [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 3}]]]
}

# Centre of the devices of an unplaced block
proc device_centre {block} {
    set spans [lsearch -all -inline -index 1 [dict get $block tracks] devices]
    set x0 [tcl::mathfunc::min {*}[lmap span $spans {lindex $span 2}]]
    set x1 [tcl::mathfunc::max {*}[lmap span $spans {lindex $span 4}]]
    return [expr {($x0 + $x1) / 2}]
}

# Height of a block's rows, from its first tap strip to its last gate track
proc height {block} {
    return [lindex [dict get $block outline] 3]
}

# Stack a row a gap above the column that has reached height top. A flipped row turns its tap
# strip up, and a row that shares the tap strip of the flipped row below it takes a gap of -0.4 um.
proc next_row {block flip gap} {
    upvar 2 top top
    set y [expr {$flip ? $top + $gap + [height $block] : $top + $gap}]
    set top [expr {$flip ? $y : $y + [height $block]}]
    return $y
}
proc stack_row {block prefix nets flip gap} {
    set y [next_row $block $flip $gap]
    return [place $block [expr {-[device_centre $block]}] $y $prefix $nets 0 $flip]
}

# Stack the two sides of a replica row, the N side the mirror image of the P side
proc stack_replica {block prefix flip gap} {
    global replica_gap
    set y [next_row $block $flip $gap]
    set x [expr {$replica_gap / 2}]
    return [dict create \
        P [place $block -$x $y P$prefix {IN INP R1 R1P R2 R2P OUT INPI} 1 $flip] \
        N [place $block $x $y N$prefix {IN INN R1 R1N R2 R2N OUT INNI} 0 $flip]]
}

# Drop a via3 from a metal4 line at x onto every track of the net; returns their heights
proc drop {placed net x} {
    set ys {}
    foreach item $placed {
        lassign $item name layer x0 y0 x1 y1
        if {$name ne $net || $layer ne "metal3"} {
            continue
        }
        if {$x - 150 < $x0 || $x + 150 > $x1} {
            liftree::fail "line of $net at x = $x misses its track $x0 to $x1"
        }
        set y [expr {($y0 + $y1) / 2}]
        liftree::via via3 $x $y
        lappend ys $y
    }
    return $ys
}

# Drop a net's vias in the given blocks; returns the heights that its line must span
proc reach {net x blocks extra} {
    set ys $extra
    foreach placed $blocks {
        set found [drop $placed $net $x]
        if {![llength $found]} {
            liftree::fail "no track of $net in a block that the line at x = $x should reach"
        }
        lappend ys {*}$found
    }
    return $ys
}

# Paint a metal4 line at x over the span of the heights
proc line {x ys} {
    liftree::rect metal4 [expr {$x - 100}] [expr {[tcl::mathfunc::min {*}$ys] - 150}] \
        [expr {$x + 100}] [expr {[tcl::mathfunc::max {*}$ys] + 150}]
}

# Run a metal4 line at x through the tracks of a net in the given blocks and to extra heights
proc route {net x blocks {extra {}}} {
    line $x [reach $net $x $blocks $extra]
}

# Run the lines of two nets at -x and x over one span, so they load their nets alike
proc mirrored {left right x blocks {extra {}} {right_blocks {}}} {
    if {![llength $right_blocks]} {
        set right_blocks $blocks
    }
    set ys [concat [reach $left -$x $blocks $extra] [reach $right $x $right_blocks $extra]]
    line -$x $ys
    line $x $ys
}

# Stack vias from metal1 up to metal4 at (x, y); without a via1 the pad must land on a metal2 tie
proc stack {x y {via1 1}} {
    if {$via1} {
        liftree::via via1 $x $y
    }
    liftree::rect metal2 [expr {$x - 200}] [expr {$y - 200}] [expr {$x + 200}] [expr {$y + 200}]
    liftree::via via2 $x $y
    liftree::rect metal3 [expr {$x - 200}] [expr {$y - 200}] [expr {$x + 200}] [expr {$y + 200}]
    liftree::via via3 $x $y
    return $y
}

# Height of the middle of a placed block's tap strip
proc tap_centre {placed} {
    set strip [lindex [lsearch -all -inline -index 1 $placed metal1] 0]
    return [expr {([lindex $strip 3] + [lindex $strip 5]) / 2}]
}

# Bridge the tap strips of a placed block to a ring edge at left and right; {} skips a side
proc bridge {placed diffusion left right} {
    foreach item $placed {
        lassign $item net layer x0 y0 x1 y1
        if {$layer ne "metal1"} {
            continue
        }
        foreach {a b} [list $left $x0 $x1 $right] {
            if {$a ne "" && $b ne "" && $b > $a} {
                liftree::rect $diffusion $a [expr {$y0 - 50}] $b [expr {$y1 + 50}]
                liftree::rect metal1 $a $y0 $b $y1
            }
        }
    }
}

# Input pairs, two copies of one cell
set input_pair [dict create form pair type nmos w $input_w pmos_w {} l $input_l fingers $input_fingers \
    rows 1 series 2 dummies 1 shared_source 1 body VSS tight 1 order {}]
set signal_pair [block comparator_signal_pair {liftree::pair $input_pair}]
set reference_pair [block comparator_reference_pair {liftree::pair $input_pair}]
set shared -400

# Latch pairs
set latch_nmos_pair [block comparator_latch_nmos_pair {
    liftree::pair [dict create form pair type nmos w $latch_nmos_w pmos_w {} l $l fingers $latch_fingers \
        rows 1 series 2 dummies 1 shared_source 0 body VSS tight 1 order DA,SA,SB,DB]
}]
set latch_pmos_pair [block comparator_latch_pmos_pair {
    liftree::pair [dict create form pair type pmos w $latch_pmos_w pmos_w {} l $l fingers $latch_fingers \
        rows 1 series 2 dummies 1 shared_source 1 body VDD tight 1 order {}]
}]

# Tail in two halves, reset switches and output logic. The logic rows take their tracks in
# opposite orders, so that each output and latch node sees the same neighbours as its partner.
set tail_half [expr {$tail_fingers / 2}]
set tail [block comparator_tail {
    liftree::rows [list [row nmos [expr {$tail_w / $tail_fingers}] $length VSS \
        [list [list T1 $tail_half TAIL CLK VSS] [list T2 $tail_half TAIL CLK VSS]] {TAIL} {CLK} {VSS} 0]] {} 0
}]
set reset [block comparator_reset {
    liftree::rows [list [row pmos $reset_w $length VDD \
        {{R3 1 XP CLK VDD} {R1 1 QN CLK VDD} {R2 1 QP CLK VDD} {R4 1 XN CLK VDD}} {XP QN QP XN} {CLK} {VDD} 0]] {} 0
}]
set inverter_fingers [expr {int(round($inverter_nmos_w / $logic_nmos_w))}]
set logic_nmos [block comparator_logic_nmos {
    liftree::rows [list [row nmos $logic_nmos_w $length VSS \
        [list [list I1N $inverter_fingers OUTP QN VSS] {N1 1 NR GOUTP VSS} {RN 1 READY GNR VSS} \
            {N2 1 NR GOUTN VSS} [list I2N $inverter_fingers OUTN QP VSS]] \
        {OUTP NR READY OUTN} {QN GOUTP GNR GOUTN QP} {VSS}]] {} 0
}]
set logic_pmos [block comparator_logic_pmos {
    liftree::rows [list [row pmos $logic_pmos_w $length VDD \
        [list [list I1P $inverter_fingers OUTP QN VDD] {N3 1 NR GOUTP NS} {RP 1 READY GNR VDD} \
            {N4 1 NS GOUTN VDD} [list I2P $inverter_fingers OUTN QP VDD]] \
        {OUTN READY NS NR OUTP} {QP GOUTN GNR GOUTP QN} {VDD}]] {} 0
}]

# Replica switches, one row for each stage and type; the N side is the P side mirrored
set replica_blocks {}
foreach type {nmos pmos} width [list $switch_nmos_w $switch_pmos_w] on {VDD VSS} off {VSS VDD} \
    contacts {{0 1 1} {0 1 0}} {
    set body $off
    dict set replica_blocks $type,1 [block comparator_replica_${type}_1 {
        liftree::rows [list [row $type $width $length $body \
            [list [list 1D $off_ratio IN $off R1] [list 1 1 IN $on R1]] {IN R1} [list $on $off] {} [lindex $contacts 0]]] {} 0
    }]
    dict set replica_blocks $type,2 [block comparator_replica_${type}_2 {
        liftree::rows [list [row $type $width $length $body \
            [list [list 2D $off_ratio IN $off R2] [list 2 1 R1 $on R2]] {IN R1 R2} [list $on $off] {} [lindex $contacts 1]]] {} 0
    }]
    dict set replica_blocks $type,3 [block comparator_replica_${type}_3 {
        liftree::rows [list [row $type $width $length $body \
            [list [list 3D 1 IN $off OUT] [list 3 1 R2 $on OUT]] {IN R2 OUT} [list $on $off] {} [lindex $contacts 2]]] {} 0
    }]
}

load comparator -silent

# Replica NMOS rows above the bottom of the substrate ring
set top [expr {$ring_width + $nmos_space}]
set replica {}
foreach stage {1 2 3} flip {1 0 1} gap [list 0 $shared $facing_gap] {
    dict set replica nmos,$stage [stack_replica [dict get $replica_blocks nmos,$stage] NR$stage $flip $gap]
}

# Replica n-well with the PMOS rows
set replica_well_bottom [expr {$top + $nmos_space + 310 + $ring_width}]
set top [expr {$replica_well_bottom + $well_clearance}]
foreach stage {3 2 1} flip {1 0 1} gap [list 0 $shared $facing_gap] {
    dict set replica pmos,$stage [stack_replica [dict get $replica_blocks pmos,$stage] PR$stage $flip $gap]
}
set replica_well_top [expr {$top + $well_clearance}]

# Input pairs meet gate track to gate track, so the lines of XP, XN and TAIL cross all four
# gate tracks once, and the four gate lines cross the reference pair's source and drain tracks once
set top [expr {$replica_well_top + $ring_width + 310 + $nmos_space}]
set placed_reference [stack_row $reference_pair F {DA XN GA REFP DB XP GB REFN S TAIL} 0 0]
set placed_signal [stack_row $signal_pair S {DA XP GA INPI DB XN GB INNI S TAIL} 1 $channel_gap]
set placed_tail [stack_row $tail {} {} 0 $shared]
set placed_latch_nmos [stack_row $latch_nmos_pair L {DA QN GA QP SA XP DB QP GB QN SB XN} 0 0]

# Latch n-well: reset switches, latch PMOS pair and output PMOS. The clock track of the reset
# row faces the ring, and the latch PMOS pair's QN track faces the QN track of the output row,
# so the clock reaches QP and QN alike.
set latch_well_bottom [expr {$top + $nmos_space + 310 + $ring_width}]
set top [expr {$latch_well_bottom + $well_clearance}]
set placed_reset [stack_row $reset {} {} 1 0]
set placed_latch_pmos [stack_row $latch_pmos_pair P {DA QN GA QP DB QP GB QN S VDD} 0 $shared]
set gate_nets {GOUTP OUTP GNR NR GOUTN OUTN}
set placed_logic_pmos [stack_row $logic_pmos {} $gate_nets 1 $facing_gap]
set latch_well_top [expr {$top + $well_clearance}]

# Output NMOS row under the top edge
set top [expr {$latch_well_top + $ring_width + 310 + $nmos_space}]
set placed_logic_nmos [stack_row $logic_nmos {} $gate_nets 0 0]

# N-well rings, each around its PMOS blocks
set replica_pmos [concat {*}[lmap stage {1 2 3} {dict values [dict get $replica pmos,$stage]}]]
set replica_nmos [concat {*}[lmap stage {1 2 3} {dict values [dict get $replica nmos,$stage]}]]
set latch_pmos_blocks [list $placed_latch_pmos $placed_reset $placed_logic_pmos]
proc well_half {blocks} {
    global well_clearance
    set half 0
    foreach placed $blocks {
        lassign [extent $placed] x0 y0 x1 y1
        set half [expr {max($half, -$x0, $x1)}]
    }
    return [expr {$half + $well_clearance}]
}
set replica_well_half [well_half $replica_pmos]
set latch_well_half [well_half $latch_pmos_blocks]
set well_rings {}
foreach well_half_width [list $replica_well_half $latch_well_half] low [list $replica_well_bottom $latch_well_bottom] \
    high [list $replica_well_top $latch_well_top] {
    lappend well_rings [liftree::ring_nwell [dict create box [list [liftree::um -$well_half_width] [liftree::um $low] \
        [liftree::um $well_half_width] [liftree::um $high]] width [liftree::um $ring_width] rows 1 net VDD]]
}
set liftree::ports {}

# Substrate ring opening: everything drawn, and the n-wells kept clear of its taps
set core_nmos [list $placed_reference $placed_signal $placed_tail $placed_latch_nmos $placed_logic_nmos]
set nmos_blocks [concat $replica_nmos $core_nmos]
set half 0
foreach ring $well_rings {
    set half [expr {max($half, [lindex $ring 2] + $well_space)}]
}
foreach placed $nmos_blocks {
    lassign [extent $placed] x0 y0 x1 y1
    set half [expr {max($half, -$x0 + $ring_clearance, $x1 + $ring_clearance)}]
}
set bottom $ring_width
set top [expr {$top + $nmos_space}]

# Substrate ring, one side a call
proc ring_side {side} {
    global half bottom top ring_width
    set outer [expr {$half + $ring_width}]
    switch $side {
        bottom {set box [list -$outer [expr {$bottom - $ring_width}] $outer $bottom]}
        top {set box [list -$outer $top $outer [expr {$top + $ring_width}]]}
        left {set box [list -$outer $bottom -$half $top]}
        right {set box [list $half $bottom $outer $top]}
    }
    lassign $box x0 y0 x1 y1
    liftree::rect psd $x0 $y0 $x1 $y1
    liftree::rect metal1 $x0 $y0 $x1 $y1
    set margin [expr {($ring_width - 160) / 2}]
    liftree::rect psc [expr {$x0 + $margin}] [expr {$y0 + $margin}] [expr {$x1 - $margin}] [expr {$y1 - $margin}]
}
ring_side bottom
ring_side top
ring_side left
ring_side right

# Tie the tap strips to the rings; each replica side only to its own edge
foreach placed $core_nmos {
    bridge $placed psd -$half $half
}
foreach placed $latch_pmos_blocks {
    bridge $placed nsd -$latch_well_half $latch_well_half
}
foreach stage {1 2 3} {
    foreach type {nmos pmos} diffusion {psd nsd} edge [list $half $replica_well_half] {
        set sides [dict get $replica $type,$stage]
        bridge [dict get $sides P] $diffusion -$edge {}
        bridge [dict get $sides N] $diffusion {} $edge
    }
}

# Gate tracks of the input pairs
set bottom_edge [expr {$bottom - $ring_width + 150}]
set gate_tracks [lsearch -all -inline -regexp -index 0 [concat $placed_reference $placed_signal] {^(INPI|INNI|REFP|REFN)$}]
set reference_tap [tap_centre $placed_reference]

# Shield every gate track on its far side with a VSS track 0.22 um away: one between the
# facing tracks of the two pairs, and one on the device side of each A track
set channel_tracks [lsort -integer [lmap item $gate_tracks {lindex $item 3}]]
lassign $channel_tracks a_reference b_reference b_signal a_signal
lassign [extent $gate_tracks] shield_left - shield_right
foreach shield_bottom [list [expr {$a_reference - 420}] [expr {($b_reference + 200 + $b_signal) / 2 - 100}] \
    [expr {$a_signal + 420}]] {
    liftree::rect metal3 $shield_left $shield_bottom $shield_right [expr {$shield_bottom + 200}]
    foreach x {-2720 -1680 -840 840 1680 2720} {
        liftree::via via3 $x [expr {$shield_bottom + 100}]
    }
}
set channel_top [expr {$a_signal + 520}]

# Replica nets, each side a mirror of the other. Every gate line has a VSS line or a quiet
# replica line 0.42 um away on both sides, and no switching line runs beside it.
set replica_well_ring_bottom [expr {$replica_well_bottom - $ring_width / 2}]
foreach side {P N} sign {-1 1} {
    set rows [lmap key {nmos,1 nmos,2 nmos,3 pmos,3 pmos,2 pmos,1} {dict get $replica $key $side}]
    lassign $rows nmos1 nmos2 nmos3 pmos3 pmos2 pmos1
    route IN$side [expr {$sign * 420}] $rows [list $bottom_edge]
    route R1$side [expr {$sign * 2100}] [list $nmos1 $nmos2 $pmos2 $pmos1]
    route R2$side [expr {$sign * 840}] [list $nmos2 $nmos3 $pmos3 $pmos2]
    route VDD [expr {$sign * 1680}] [list $nmos1 $nmos2 $nmos3] [list [stack [expr {$sign * 1680}] $replica_well_ring_bottom]]
    route VSS [expr {$sign * 1680}] [list $pmos3 $pmos2 $pmos1] \
        [list [stack [expr {$sign * 1680}] $reference_tap] $channel_top]
    line [expr {$sign * 840}] [list [stack [expr {$sign * 840}] $reference_tap] $channel_top]
    foreach x {2720 3560} {
        line [expr {$sign * $x}] [list [stack [expr {$sign * $x}] [expr {$bottom - $ring_width / 2}]] $channel_top]
    }
}

# Gate lines of equal reach over the pairs; the replica's lines stop short of the bottom edge
# by as much as its own tracks add to INPI and INNI
set replica_line_bottom [expr {[tcl::mathfunc::min {*}[concat \
    [drop [dict get $replica nmos,3 P] INPI -1260] [drop [dict get $replica pmos,3 P] INPI -1260] \
    [drop [dict get $replica nmos,3 N] INNI 1260] [drop [dict get $replica pmos,3 N] INNI 1260]]] - $replica_line_extension}]
set replica_line_bottom [expr {max($replica_line_bottom, $bottom_edge)}]
foreach net {INPI INNI} x {-1260 1260} {
    line $x [concat [reach $net $x [list $placed_signal] {}] $replica_line_bottom $channel_top]
}
foreach net {REFN REFP} x {-3140 3140} {
    line $x [concat [reach $net $x [list $placed_reference] {}] $bottom_edge $channel_top]
}

# Link the n-wells over the middle of the narrower ring
set link [expr {min($replica_well_half, $latch_well_half) + $ring_width / 2}]
foreach x [list -$link $link] {
    line $x [list [stack $x [expr {$replica_well_top + $ring_width / 2}]] [stack $x [expr {$latch_well_bottom - $ring_width / 2}]]]
}

# Latch PMOS sources down to their tap strip. The metal2 pad is narrowed and set off to the right,
# clear of the reset row's source column 0.26 um to the left.
set latch_tap [tap_centre $placed_latch_pmos]
liftree::via via1 100 $latch_tap
liftree::rect metal2 -50 [expr {$latch_tap - 250}] 250 [expr {$latch_tap + 250}]
liftree::via via2 100 $latch_tap
liftree::rect metal3 -200 [expr {$latch_tap - 200}] 200 [expr {$latch_tap + 200}]
liftree::via via3 0 $latch_tap
route VDD 0 [list $placed_latch_pmos] [list $latch_tap]

# Integrating nodes, tail and latch nodes
route TAIL 0 [list $placed_tail $placed_reference $placed_signal]
mirrored XP XN 420 [list $placed_reset $placed_latch_nmos $placed_reference $placed_signal]
mirrored QN QP 840 [list $placed_latch_pmos $placed_reset $placed_logic_pmos $placed_logic_nmos $placed_latch_nmos]

# Outputs, ready detector and clock to the top edge; the clock takes two lines, so it reaches QP
# and QN alike
set top_edge [expr {$top + $ring_width - 150}]
mirrored OUTP OUTN 2520 [list $placed_logic_pmos $placed_logic_nmos] [list $top_edge]
route NR 0 [list $placed_logic_pmos $placed_logic_nmos]
route READY 2100 [list $placed_logic_pmos $placed_logic_nmos] [list $top_edge]
foreach x {-1680 1680} {
    route CLK $x [list $placed_reset $placed_tail] [list $top_edge]
}

# Ports
set pin_bottom [expr {$bottom - $ring_width}]
set pin_top [expr {$top + $ring_width}]
foreach {name x} {INP -420 INN 420 REFP 3140 REFN -3140} {
    liftree::pin $name metal4 [expr {$x - 100}] $pin_bottom [expr {$x + 100}] [expr {$pin_bottom + 400}]
}
foreach {name x} {CLK -1680 OUTP -2520 OUTN 2520 READY 2100} {
    liftree::pin $name metal4 [expr {$x - 100}] [expr {$pin_top - 400}] [expr {$x + 100}] $pin_top
}
set well_outer [expr {$latch_well_half + $ring_width}]
liftree::pin VDD metal1 -$well_outer [expr {$latch_well_top - $ring_width}] -$latch_well_half $latch_well_top
liftree::pin VSS metal1 [expr {-$half - $ring_width}] [expr {$bottom - $ring_width}] -$half $bottom

# Label the ports and write the cell, its blocks and the netlist it was meant to hold
set order {INP INN REFP REFN CLK OUTP OUTN READY VDD VSS}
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
foreach subcell $subcells {
    load $subcell -silent
    save $subcell
}
load comparator -silent
save comparator
gds write comparator
set file [open ${cell}_layout.spice w]
puts $file "* $cell, drawn by cells/comparator/comparator.tcl"
puts $file ".subckt $cell [join $order]"
foreach line $elements {
    puts $file $line
}
puts $file ".ends $cell"
close $file
puts "$cell: wrote $cell into $out, [liftree::um [expr {$x1 - $x0}]] um by [liftree::um [expr {$y1 - $y0}]] um"
exit 0
