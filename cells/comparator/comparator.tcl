# Dual-input strong-arm comparator

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root generators lib.tcl]
source [file join $root generators pair.tcl]
source [file join $root generators ring_nwell.tcl]
source [file join $root cells script.tcl]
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
set replica_unit_gap 300
set replica_well_clearance 180
set facing_gap 320
# INPI and INNI lines reach this far below the replica's output track, trimmed so that the
# extracted INPI and INNI match REFP and REFN
set replica_line_extension 6000
set gate_line 1260
set channel_gap 640

set out [liftree::script_begin $cell {.mag .gds .pins _layout.spice}]

set length [liftree::nm l $l]
set elements {}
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

# Alternate two nets over the columns of a device with the given fingers
proc alternate {first second fingers} {
    set nets {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend nets [expr {$k % 2 ? $second : $first}]
    }
    return $nets
}

# Lay out the units of a replica strip from the inside edge of a side. A unit is {name fingers
# gate columns}; each gets its centre and column positions, measured outwards.
proc strip_plan {units} {
    global length replica_unit_gap
    set pitch [expr {$length + 380}]
    set u 0
    set plan {}
    foreach unit $units {
        lassign $unit name fingers gate columns
        set width [expr {$fingers * $pitch + 300}]
        set centre [expr {$u + $width / 2}]
        set positions {}
        for {set k 0} {$k <= $fingers} {incr k} {
            lappend positions [expr {$centre + (2 * $k - $fingers) * $pitch / 2}]
        }
        lappend plan [list $name $fingers $gate $columns $centre $positions]
        incr u [expr {$width + $replica_unit_gap}]
    }
    return $plan
}

# Place one kit device centred on (x, y) with its gate contacts on one side only
proc switch_device {instance type finger fingers x y gate_side} {
    global length
    set pitch [expr {$length + 380}]
    set half_x [expr {$fingers * $pitch / 2 + ($type eq "pmos" ? 460 : 150)}]
    set bare [expr {$type eq "pmos" ? 310 : 180}]
    set below [expr {$finger / 2 + ($gate_side eq "bottom" ? 370 : $bare)}]
    box values [liftree::um [expr {$x - $half_x}]] [liftree::um [expr {$y - $below}]] \
        [liftree::um [expr {$x - $half_x}]] [liftree::um [expr {$y - $below}]]
    magic::gencell sg13g2::sg13_lv_$type $instance \
        w [expr {$finger / 1000.0}] l [expr {$length / 1000.0}] nf $fingers \
        guard 0 conn_gates 1 viagate 0 topc [expr {$gate_side eq "top"}] botc [expr {$gate_side eq "bottom"}] \
        viasrc 100 viadrn 100
    select cell $instance
    lassign [lmap v [box values] {expr {int(round($v * 1000.0))}}] x0 y0
    select clear
    if {$x0 != $x - $half_x || $y0 != $y - $below} {
        liftree::fail "kit device sg13_lv_$type landed at $x0 $y0 instead of [expr {$x - $half_x}] [expr {$y - $below}]"
    }
}

# Input pairs, two copies of one cell
set input_pair [dict create form pair type nmos w $input_w pmos_w {} l $input_l fingers $input_fingers \
    rows 1 series 2 dummies 1 shared_source 1 body VSS tight 1 order {}]
set signal_pair [liftree::block comparator_signal_pair {liftree::pair $input_pair}]
set reference_pair [liftree::block comparator_reference_pair {liftree::pair $input_pair}]
set shared -400

# Latch pairs
set latch_nmos_pair [liftree::block comparator_latch_nmos_pair {
    liftree::pair [dict create form pair type nmos w $latch_nmos_w pmos_w {} l $l fingers $latch_fingers \
        rows 1 series 2 dummies 1 shared_source 0 body VSS tight 1 order DA,SA,SB,DB]
}]
set latch_pmos_pair [liftree::block comparator_latch_pmos_pair {
    liftree::pair [dict create form pair type pmos w $latch_pmos_w pmos_w {} l $l fingers $latch_fingers \
        rows 1 series 2 dummies 1 shared_source 1 body VDD tight 1 order {}]
}]

# Tail in two halves, reset switches and output logic. The logic rows take their tracks in
# opposite orders, so that each output and latch node sees the same neighbours as its partner.
set tail_half [expr {$tail_fingers / 2}]
set tail [liftree::block comparator_tail {
    liftree::rows [list [row nmos [expr {$tail_w / $tail_fingers}] $length VSS \
        [list [list T1 $tail_half TAIL CLK VSS] [list T2 $tail_half TAIL CLK VSS]] {TAIL} {CLK} {VSS} 0]] {} 0
}]
set reset [liftree::block comparator_reset {
    liftree::rows [list [row pmos $reset_w $length VDD \
        {{R3 1 XP CLK VDD} {R1 1 QN CLK VDD} {R2 1 QP CLK VDD} {R4 1 XN CLK VDD}} {XP QN QP XN} {CLK} {VDD} 0]] {} 0
}]
set inverter_fingers [expr {int(round($inverter_nmos_w / $logic_nmos_w))}]
set logic_nmos [liftree::block comparator_logic_nmos {
    liftree::rows [list [row nmos $logic_nmos_w $length VSS \
        [list [list I1N $inverter_fingers OUTP QN VSS] {N1 1 NR GOUTP VSS} {RN 1 READY GNR VSS} \
            {N2 1 NR GOUTN VSS} [list I2N $inverter_fingers OUTN QP VSS]] \
        {OUTP NR READY OUTN} {QN GOUTP GNR GOUTN QP} {VSS}]] {} 0
}]
set logic_pmos [liftree::block comparator_logic_pmos {
    liftree::rows [list [row pmos $logic_pmos_w $length VDD \
        [list [list I1P $inverter_fingers OUTP QN VDD] {N3 1 NR GOUTP NS} {RP 1 READY GNR VDD} \
            {N4 1 NS GOUTN VDD} [list I2P $inverter_fingers OUTN QP VDD]] \
        {OUTN READY NS NR OUTP} {QP GOUTN GNR GOUTP QN} {VDD}]] {} 0
}]

load comparator -silent

# Replica switches. Each side holds two strips of one NMOS and one PMOS row, with the units of
# both rows in the same columns, so every source and drain column runs straight from one row
# to the other on metal2. Stage 1's switch and stage 2's switch share a diffusion, and so do
# stage 3's off gate and stage 2's off gates. The two PMOS rows face each other inside one
# n-well ring. From the bottom up: NMOS A, ring, PMOS A, VSS line, PMOS B, ring, NMOS B.
set strip_a [list [list ON12 2 on {R2 R1 IN}] [list OFF1 $off_ratio off [alternate IN R1 $off_ratio]]]
set strip_b [list [list ON3 1 on {R2 OUT}] [list OFF23 [expr {$off_ratio + 1}] off [concat OUT [alternate IN R2 $off_ratio]]]]
set replica_plan [dict create A [strip_plan $strip_a] B [strip_plan $strip_b]]
set switch_nmos [liftree::nm switch_nmos_w $switch_nmos_w]
set switch_pmos [liftree::nm switch_pmos_w $switch_pmos_w]
set contact_reach 370

# Row heights
set y_nmos_a [expr {$ring_width + $nmos_space + $switch_nmos / 2 + $contact_reach}]
set replica_well_bottom [expr {$y_nmos_a + $switch_nmos / 2 + $contact_reach + $nmos_space + 310 + $ring_width}]
set y_pmos_a [expr {$replica_well_bottom + $well_clearance + $switch_pmos / 2 + $contact_reach}]
set replica_vss [expr {$y_pmos_a + $switch_pmos / 2 + $contact_reach + 350}]
set y_pmos_b [expr {$replica_vss + 350 + $switch_pmos / 2 + $contact_reach}]
set replica_well_top [expr {$y_pmos_b + $switch_pmos / 2 + $contact_reach + $well_clearance}]
set y_nmos_b [expr {$replica_well_top + $ring_width + 310 + $nmos_space + $switch_nmos / 2 + $contact_reach}]
set replica_top [expr {$y_nmos_b + $switch_nmos / 2 + $contact_reach}]

# Track heights. R1 and R2 take one track over the n-well ring, joining columns that run from row
# to row. The other nets take a track beside each row, so their columns stop short of the ring.
set replica_tracks [dict create \
    A [dict create R1 [expr {$replica_well_bottom - $ring_width / 2}] \
        IN [list [expr {$y_nmos_a + $switch_nmos / 2 + 300}] [expr {$y_pmos_a - $switch_pmos / 2 - 300}]]] \
    B [dict create R2 [expr {$replica_well_top + $ring_width / 2}] \
        OUT [list [expr {$y_pmos_b + $switch_pmos / 2 + 300}] [expr {$y_nmos_b - $switch_nmos / 2 - 300}]] \
        IN [list [expr {$y_pmos_b + $switch_pmos / 2 + 300}] [expr {$y_nmos_b - $switch_nmos / 2 - 300}]]]]

# Input pairs meet gate track to gate track, so the lines of XP, XN and TAIL cross all four
# gate tracks once, and the four gate lines cross the reference pair's source and drain tracks once
set top [expr {$replica_top + 300}]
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
set replica_reach 0
foreach unit [concat {*}[dict values $replica_plan]] {
    lassign $unit name fingers gate columns centre
    set replica_reach [expr {max($replica_reach, $replica_gap / 2 + $centre + $fingers * ($length + 380) / 2 + 460)}]
}
set replica_well_half [expr {$replica_reach + $replica_well_clearance}]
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
set nmos_blocks $core_nmos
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

# Tie the tap strips to the rings
foreach placed $core_nmos {
    bridge $placed psd -$half $half
}
foreach placed $latch_pmos_blocks {
    bridge $placed nsd -$latch_well_half $latch_well_half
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

# Replica rows: type, strip, height, and where the ties of the VDD gates and of the VSS gates end.
# The VDD gates face the n-well ring and the VSS gates the substrate ring, the VSS line inside
# the n-well or the reference pair's tap strip.
set replica_rows [list \
    [list nmos A $y_nmos_a bottom [expr {$replica_well_bottom - $ring_width / 2}] [expr {$ring_width / 2}]] \
    [list pmos A $y_pmos_a top [expr {$replica_well_bottom - $ring_width / 2}] $replica_vss] \
    [list pmos B $y_pmos_b bottom [expr {$replica_well_top + $ring_width / 2}] $replica_vss] \
    [list nmos B $y_nmos_b top [expr {$replica_well_top + $ring_width / 2}] $reference_tap]]
set pitch [expr {$length + 380}]
foreach side {P N} sign {-1 1} {
    set nets [dict create IN IN$side R1 R1$side R2 R2$side OUT [dict get {P INPI N INNI} $side]]
    foreach row $replica_rows {
        lassign $row type strip y far vdd_end vss_end
        set finger [expr {$type eq "nmos" ? $switch_nmos : $switch_pmos}]
        set near [dict get {top bottom bottom top} $far]
        foreach unit [dict get $replica_plan $strip] {
            lassign $unit name fingers role columns centre positions
            set x [expr {$sign * ($replica_gap / 2 + $centre)}]
            set gate [dict get {nmos,on VDD nmos,off VSS pmos,on VSS pmos,off VDD} $type,$role]
            set gate_side [expr {$gate eq "VDD" ? $near : $far}]
            switch_device [string tolower $type$side$name] $type $finger $fingers $x $y $gate_side

            # Tie the gate contacts to their supply
            set first [expr {$x - $sign * ($fingers - 1) * $pitch / 2}]
            set last [expr {$x + $sign * ($fingers - 1) * $pitch / 2}]
            set end [expr {$gate eq "VDD" ? $vdd_end : $vss_end}]
            if {$gate_side eq "top"} {
                set edge [expr {$y + $finger / 2 + 140}]
            } else {
                set edge [expr {$y - $finger / 2 - 140}]
            }
            liftree::rect metal1 [expr {min($first, $last) - 150}] [expr {min($edge, $end)}] \
                [expr {max($first, $last) + 150}] [expr {max($edge, $end)}]

            # Record one device for each pair of source and drain nets
            set widths [dict create]
            for {set k 0} {$k < $fingers} {incr k} {
                set pair [lsort [list [lindex $columns $k] [lindex $columns [expr {$k + 1}]]]]
                dict incr widths $pair $finger
            }
            set body [expr {$type eq "nmos" ? "VSS" : "VDD"}]
            dict for {pair width} $widths {
                lassign $pair drain source
                lappend elements "M[string toupper $type]$side$name[join $pair {}] [dict get $nets $drain] $gate\
                    [dict get $nets $source] $body sg13_lv_$type w=[format %g [expr {$width / 1000.0}]]u l=[format %g [expr {$length / 1000.0}]]u"
            }
        }
    }

    # Source and drain columns on metal2. R1 and R2 run from the NMOS row to the PMOS row of
    # their strip, the other nets only to the track beside their row, and the column that R2
    # holds in both strips runs on through the PMOS rows.
    set column_at [dict create]
    foreach strip {A B} {
        foreach unit [dict get $replica_plan $strip] {
            lassign $unit name fingers role columns centre positions
            foreach net $columns u $positions {
                dict lappend column_at $strip,$net $u
            }
        }
    }
    set through [lmap u [dict get $column_at B,R2] {expr {$u in [dict get $column_at A,R2] ? $u : [continue]}}]
    if {[llength [dict get $column_at A,R2]] != 1 || [llength $through] != 1} {
        liftree::fail "strip A's R2 column is not a column of R2 in strip B"
    }
    foreach strip {A B} low [list $y_nmos_a $y_pmos_b] high [list $y_pmos_a $y_nmos_b] \
        low_edge [list [expr {$y_nmos_a - $switch_nmos / 2}] [expr {$y_pmos_b - $switch_pmos / 2}]] \
        high_edge [list [expr {$y_pmos_a + $switch_pmos / 2}] [expr {$y_nmos_b + $switch_nmos / 2}]] {
        set tracks [dict get $replica_tracks $strip]
        foreach unit [dict get $replica_plan $strip] {
            lassign $unit name fingers role columns centre positions
            foreach net $columns u $positions {
                set x [expr {$sign * ($replica_gap / 2 + $u)}]
                if {$net eq "R2" && $u == $through} {
                    liftree::rect metal2 [expr {$x - 100}] [expr {$y_nmos_a - $switch_nmos / 2}] \
                        [expr {$x + 100}] [expr {$y_nmos_b + $switch_nmos / 2}]
                } elseif {[llength [dict get $tracks $net]] == 1} {
                    liftree::rect metal2 [expr {$x - 100}] $low_edge [expr {$x + 100}] $high_edge
                } else {
                    lassign [dict get $tracks $net] low_track high_track
                    liftree::rect metal2 [expr {$x - 100}] $low [expr {$x + 100}] [expr {$low_track + 150}]
                    liftree::rect metal2 [expr {$x - 100}] [expr {$high_track - 150}] [expr {$x + 100}] $high
                }
            }
        }

        # Join the columns of each net on metal3
        dict for {net ys} $tracks {
            set us [dict get $column_at $strip,$net]
            set x0 [expr {$sign * ($replica_gap / 2 + [tcl::mathfunc::min {*}$us] - 150)}]
            set x1 [expr {$sign * ($replica_gap / 2 + [tcl::mathfunc::max {*}$us] + 150)}]
            if {$net eq "OUT"} {
                set x0 [expr {$sign * min(abs($x0), $gate_line - 150)}]
                set x1 [expr {$sign * max(abs($x1), $gate_line + 150)}]
            }
            foreach y $ys {
                liftree::rect metal3 [expr {min($x0, $x1)}] [expr {$y - 100}] [expr {max($x0, $x1)}] [expr {$y + 100}]
                foreach u $us {
                    liftree::via via2 [expr {$sign * ($replica_gap / 2 + $u)}] $y
                }
            }
        }
    }

    # Input line from the bottom edge to both strips' input tracks, over an input column of each
    set replica_input_column [lindex [lmap u [dict get $column_at B,IN] {expr {$u in [dict get $column_at A,IN] ? $u : [continue]}}] 0]
    set x [expr {$sign * ($replica_gap / 2 + $replica_input_column)}]
    set ys [concat [dict get $replica_tracks A IN] [dict get $replica_tracks B IN]]
    foreach y $ys {
        liftree::via via3 $x $y
    }
    line $x [concat $ys $bottom_edge]

    # VSS line between the PMOS rows, out over the n-well ring to the substrate ring on metal2
    set inner [expr {$replica_well_half - 300}]
    liftree::rect metal1 [expr {min($sign * $inner, 0)}] [expr {$replica_vss - 150}] [expr {max($sign * $inner, 0)}] [expr {$replica_vss + 150}]
    set hop_from [expr {$sign * ($inner - 200)}]
    set hop_to [expr {$sign * ($half + 200)}]
    liftree::via via1 $hop_from $replica_vss
    liftree::via via1 $hop_to $replica_vss
    liftree::rect metal2 [expr {min($hop_from, $hop_to) - 100}] [expr {$replica_vss - 150}] \
        [expr {max($hop_from, $hop_to) + 100}] [expr {$replica_vss + 150}]

    # VSS shield lines over the pairs; the one inside each reference line runs from the bottom edge
    foreach x {840 1680 3560} {
        line [expr {$sign * $x}] [list [stack [expr {$sign * $x}] $reference_tap] $channel_top]
    }
    line [expr {$sign * 2720}] [list [stack [expr {$sign * 2720}] [expr {$bottom - $ring_width / 2}]] $channel_top]
}

# Gate lines of equal reach over the pairs; the replica's output lines run on below its output
# track by as much as makes INPI and INNI match REFP and REFN
lassign [dict get $replica_tracks B OUT] replica_output_low replica_output
foreach net {INPI INNI} x [list -$gate_line $gate_line] {
    foreach y [list $replica_output_low $replica_output] {
        liftree::via via3 $x $y
    }
    line $x [concat [reach $net $x [list $placed_signal] {}] [expr {max($replica_output - $replica_line_extension, $bottom_edge)}] \
        $replica_output_low $channel_top]
}
foreach net {REFN REFP} x {-3140 3140} {
    line $x [concat [reach $net $x [list $placed_reference] {}] $bottom_edge $channel_top]
}

# Link the n-wells. The replica's source and drain columns cross its ring, so the line leaves
# from the ring's corner and steps over to the latch ring on metal4.
set replica_corner [expr {$replica_well_half + $ring_width / 2}]
set latch_link [expr {$latch_well_half + $ring_width / 2}]
set latch_ring_bottom [expr {$latch_well_bottom - $ring_width / 2}]
foreach sign {-1 1} {
    line [expr {$sign * $replica_corner}] [list [stack [expr {$sign * $replica_corner}] [expr {$replica_well_top + $ring_width / 2}]] $latch_ring_bottom]
    stack [expr {$sign * $latch_link}] $latch_ring_bottom
    liftree::rect metal4 [expr {min($sign * $latch_link, $sign * $replica_corner) - 100}] [expr {$latch_ring_bottom - 150}] \
        [expr {max($sign * $latch_link, $sign * $replica_corner) + 100}] [expr {$latch_ring_bottom + 150}]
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
set input_x [expr {$replica_gap / 2 + $replica_input_column}]
foreach {name x} [list INP -$input_x INN $input_x REFP 3140 REFN -3140] {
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
liftree::label_ports $order
liftree::write_views $cell $out cells/comparator/comparator.tcl $order $elements
exit 0
