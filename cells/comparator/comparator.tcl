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
set ring_width 500
set well_clearance 300
set well_space 300
set nmos_space 400
set block_gap 500
set replica_gap 400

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

# Draw a block into a cell of its own; returns its cell, bounding box, tracks and devices
proc block {name body} {
    global subcells
    set liftree::drawn {}
    set liftree::netlist {}
    set liftree::ports {}
    load ${name}_scratch -silent
    uplevel 1 $body
    flatten -nolabels $name
    load $name -silent
    select top cell
    set bbox [lmap value [box values] {expr {int(round($value * 1000.0))}}]
    select clear
    lappend subcells $name
    return [dict create name $name bbox $bbox tracks $liftree::drawn netlist $liftree::netlist]
}

# One row of devices without dummies
proc row {type width length body units below above} {
    dict create type $type finger [liftree::nm width $width] length $length dummies 0 body $body \
        units $units below $below above $above
}

# Place a block with its drawing origin at (x, y); a mirrored block runs leftwards from x
proc place {block x y prefix nets {mirror 0}} {
    global elements
    dict with block {}
    lassign $bbox x0 y0 x1 y1
    load comparator -silent
    if {$mirror} {
        box values [liftree::um [expr {$x - $x1}]] [liftree::um [expr {$y + $y0}]] \
            [liftree::um [expr {$x - $x1}]] [liftree::um [expr {$y + $y0}]]
        getcell $name h
    } else {
        box values [liftree::um [expr {$x + $x0}]] [liftree::um [expr {$y + $y0}]] \
            [liftree::um [expr {$x + $x0}]] [liftree::um [expr {$y + $y0}]]
        getcell $name
    }
    set placed {}
    foreach item $tracks {
        lassign $item net layer a b c d
        if {$mirror} {
            lassign [list [expr {$x - $c}] [expr {$x - $a}]] a c
        } else {
            incr a $x
            incr c $x
        }
        lappend placed [list [expr {[dict exists $nets $net] ? [dict get $nets $net] : $net}] \
            $layer $a [expr {$b + $y}] $c [expr {$d + $y}]]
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

# Centre of the devices of a placed block
proc centre {placed} {
    set spans [lsearch -all -inline -index 1 $placed devices]
    set x0 [tcl::mathfunc::min {*}[lmap span $spans {lindex $span 2}]]
    set x1 [tcl::mathfunc::max {*}[lmap span $spans {lindex $span 4}]]
    return [expr {($x0 + $x1) / 2}]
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

# Stack vias from a metal1 ring up to metal4 at (x, y)
proc stack {x y} {
    liftree::via via1 $x $y
    liftree::rect metal2 [expr {$x - 200}] [expr {$y - 200}] [expr {$x + 200}] [expr {$y + 200}]
    liftree::via via2 $x $y
    liftree::rect metal3 [expr {$x - 200}] [expr {$y - 200}] [expr {$x + 200}] [expr {$y + 200}]
    liftree::via via3 $x $y
    return $y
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

# Signal and reference pairs
set input_pair [dict create form pair type nmos w $input_w pmos_w {} l $input_l fingers $input_fingers \
    rows 2 series 2 dummies 1 shared_source 1 body VSS]
set signal_pair [block comparator_signal_pair {liftree::pair $input_pair}]
set reference_pair [block comparator_reference_pair {liftree::pair $input_pair}]

# Latch pairs
set latch_nmos_pair [block comparator_latch_nmos_pair {
    liftree::pair [dict create form pair type nmos w $latch_nmos_w pmos_w {} l $l fingers $latch_fingers \
        rows 1 series 2 dummies 1 shared_source 0 body VSS]
}]
set latch_pmos_pair [block comparator_latch_pmos_pair {
    liftree::pair [dict create form pair type pmos w $latch_pmos_w pmos_w {} l $l fingers $latch_fingers \
        rows 1 series 2 dummies 1 shared_source 1 body VDD]
}]

# Tail, reset switches and output logic
set tail [block comparator_tail {
    liftree::rows [list [row nmos [expr {$tail_w / $tail_fingers}] $length VSS \
        [list [list T $tail_fingers TAIL CLK VSS]] {TAIL VSS} {CLK}]] {} 0
}]
set reset [block comparator_reset {
    liftree::rows [list [row pmos $reset_w $length VDD \
        {{R3 1 XP CLK VDD} {R1 1 QN CLK VDD} {R2 1 QP CLK VDD} {R4 1 XN CLK VDD}} {XP QN QP XN VDD} {CLK}]] {} 0
}]
set inverter_fingers [expr {int(round($inverter_nmos_w / $logic_nmos_w))}]
set logic_nmos [block comparator_logic_nmos {
    liftree::rows [list [row nmos $logic_nmos_w $length VSS \
        [list [list I1N $inverter_fingers OUTP QN VSS] {N1 1 NR GOUTP VSS} {RN 1 READY GNR VSS} \
            {N2 1 NR GOUTN VSS} [list I2N $inverter_fingers OUTN QP VSS]] \
        {OUTP NR VSS READY OUTN} {QN GOUTP GNR GOUTN QP}]] {} 0
}]
set logic_pmos [block comparator_logic_pmos {
    liftree::rows [list [row pmos $logic_pmos_w $length VDD \
        [list [list I1P $inverter_fingers OUTP QN VDD] {N3 1 NR GOUTP NS} {RP 1 READY GNR VDD} \
            {N4 1 NS GOUTN VDD} [list I2P $inverter_fingers OUTN QP VDD]] \
        {OUTP NR NS VDD READY OUTN} {QN GOUTP GNR GOUTN QP}]] {} 0
}]

# Replica switches, one side; the other side is the same cells mirrored
set replica_blocks {}
foreach type {nmos pmos} width [list $switch_nmos_w $switch_pmos_w] on {VDD VSS} off {VSS VDD} {
    set body [expr {$type eq "nmos" ? "VSS" : "VDD"}]
    dict set replica_blocks $type,a [block comparator_replica_${type}_a {
        liftree::rows [list [row $type $width $length $body \
            [list [list 1 1 IN $on R1] [list 1D $off_ratio IN $off R1] [list 3D 1 IN $off OUT]] \
            {IN R1 OUT} [list $on $off]]] {} 0
    }]
    dict set replica_blocks $type,b [block comparator_replica_${type}_b {
        liftree::rows [list [row $type $width $length $body \
            [list [list 2 1 R1 $on R2] [list 2D $off_ratio IN $off R2] [list 3 1 R2 $on OUT]] \
            {IN R1 R2 OUT} [list $on $off]]] {} 0
    }]
}

# Block heights and widths from their outlines
proc height {block} {
    return [lindex [dict get $block bbox] 3]
}
proc width {block} {
    return [tcl::mathfunc::max {*}[lmap item [dict get $block tracks] {lindex $item 4}]]
}

load comparator -silent

# Replica PMOS rows inside the lower n-well ring, both sides mirrored about x = 0
set y [expr {$ring_width + $well_space + 310 + $ring_width + $well_clearance}]
set lower_well_bottom [expr {$y - $well_clearance}]
set replica {}
foreach key {pmos,a pmos,b} prefix {A B} {
    set block [dict get $replica_blocks $key]
    set x [expr {$replica_gap / 2 + [width $block]}]
    dict set replica $key,P [place $block -$x $y PP$prefix {IN INP R1 R1P R2 R2P OUT INPI}]
    dict set replica $key,N [place $block $x $y PN$prefix {IN INN R1 R1N R2 R2N OUT INNI} 1]
    set y [expr {$y + [height $block] + 400}]
}
set lower_well_top [expr {$y - 400 + $well_clearance}]
set y [expr {$lower_well_top + $ring_width + 310 + $nmos_space}]

# Replica NMOS rows
foreach key {nmos,a nmos,b} prefix {A B} {
    set block [dict get $replica_blocks $key]
    set x [expr {$replica_gap / 2 + [width $block]}]
    dict set replica $key,P [place $block -$x $y NP$prefix {IN INP R1 R1P R2 R2P OUT INPI}]
    dict set replica $key,N [place $block $x $y NN$prefix {IN INN R1 R1N R2 R2N OUT INNI} 1]
    set y [expr {$y + [height $block] + 400}]
}
set y [expr {$y - 400 + $block_gap}]

# Input stage, tail and latch, centred on x = 0
proc stage {block prefix nets} {
    upvar y y
    set probe [place_probe $block]
    set placed [place $block [expr {-$probe}] $y $prefix $nets]
    set y [expr {$y + [height $block] + $::block_gap}]
    return $placed
}
proc place_probe {block} {
    set spans [lsearch -all -inline -index 1 [dict get $block tracks] devices]
    set x0 [tcl::mathfunc::min {*}[lmap span $spans {lindex $span 2}]]
    set x1 [tcl::mathfunc::max {*}[lmap span $spans {lindex $span 4}]]
    return [expr {($x0 + $x1) / 2}]
}
set placed_signal [stage $signal_pair S {DA XP DB XN GA INPI GB INNI S TAIL}]
set placed_reference [stage $reference_pair F {DA XP DB XN GA REFN GB REFP S TAIL}]
set placed_tail [stage $tail {} {}]
set placed_latch_nmos [stage $latch_nmos_pair L {DA QN GA QP SA XP DB QP GB QN SB XN}]
set gate_nets {GOUTP OUTP GNR NR GOUTN OUTN}
set placed_logic_nmos [stage $logic_nmos {} $gate_nets]

# Upper n-well ring: logic PMOS, reset switches and latch PMOS pair
set y [expr {$y - $block_gap + $nmos_space + 310 + $ring_width + $well_clearance}]
set upper_well_bottom [expr {$y - $well_clearance}]
set placed_logic_pmos [stage $logic_pmos {} $gate_nets]
set y [expr {$y - $block_gap + 400}]
set placed_reset [stage $reset {} {}]
set y [expr {$y - $block_gap + 400}]
set placed_latch_pmos [stage $latch_pmos_pair P {DA QN GA QP DB QP GB QN S VDD}]
set upper_well_top [expr {$y - $block_gap + $well_clearance}]

# N-well rings share one width, set by the widest PMOS block
set pmos_blocks [concat [lmap key {pmos,a,P pmos,a,N pmos,b,P pmos,b,N} {dict get $replica $key}] \
    [list $placed_logic_pmos $placed_reset $placed_latch_pmos]]
set well_half 0
foreach placed $pmos_blocks {
    lassign [extent $placed] x0 y0 x1 y1
    set well_half [expr {max($well_half, -$x0, $x1)}]
}
set well_half [expr {$well_half + $well_clearance}]
set lower_ring [liftree::ring_nwell [dict create box [list [liftree::um -$well_half] [liftree::um $lower_well_bottom] \
    [liftree::um $well_half] [liftree::um $lower_well_top]] width [liftree::um $ring_width] rows 1 net VDD]]
set upper_ring [liftree::ring_nwell [dict create box [list [liftree::um -$well_half] [liftree::um $upper_well_bottom] \
    [liftree::um $well_half] [liftree::um $upper_well_top]] width [liftree::um $ring_width] rows 1 net VDD]]
set liftree::ports {}

# Substrate ring opening: everything drawn, and the n-wells kept clear of its taps
set nmos_blocks [list $placed_signal $placed_reference $placed_tail $placed_latch_nmos $placed_logic_nmos \
    [dict get $replica nmos,a,P] [dict get $replica nmos,a,N] [dict get $replica nmos,b,P] [dict get $replica nmos,b,N]]
set half [expr {[lindex $upper_ring 2] + $well_space}]
foreach placed $nmos_blocks {
    lassign [extent $placed] x0 y0 x1 y1
    set half [expr {max($half, -$x0 + 300, $x1 + 300)}]
}
set bottom $ring_width
set top [expr {[lindex $upper_ring 3] + $well_space}]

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
foreach placed [lrange $nmos_blocks 0 4] {
    bridge $placed psd -$half $half
}
foreach placed [lrange $nmos_blocks 5 end] side {P N P N} {
    bridge $placed psd [expr {$side eq "P" ? -$half : ""}] [expr {$side eq "P" ? "" : $half}]
}
foreach placed [lrange $pmos_blocks 4 end] {
    bridge $placed nsd -$well_half $well_half
}
foreach placed [lrange $pmos_blocks 0 3] {
    set side [expr {[lindex [extent $placed] 0] < 0 ? "P" : "N"}]
    bridge $placed nsd [expr {$side eq "P" ? -$well_half : ""}] [expr {$side eq "P" ? "" : $well_half}]
}

# Replica nets, each side a mirror of the other
set lower_centre [expr {$bottom - $ring_width / 2}]
foreach side {P N} sign {-1 1} {
    set input IN$side
    set blocks [lmap key {pmos,a pmos,b nmos,a nmos,b} {dict get $replica $key,$side}]
    set nmos_side [lmap key {nmos,a nmos,b} {dict get $replica $key,$side}]
    set pmos_side [lmap key {pmos,a pmos,b} {dict get $replica $key,$side}]
    route $input [expr {$sign * 2730}] $blocks [list [expr {$bottom - $ring_width + 150}]]
    route R1$side [expr {$sign * 3150}] $blocks
    route R2$side [expr {$sign * 3570}] [list [lindex $blocks 1] [lindex $blocks 3]]
    route VDD [expr {$sign * 3990}] $nmos_side [list [stack [expr {$sign * 3990}] [expr {[lindex $lower_ring 3] - 310 - $ring_width / 2}]]]
    route VSS [expr {$sign * 4410}] $pmos_side [list [stack [expr {$sign * 4410}] $lower_centre]]
}
mirrored INPI INNI 1470 [concat [lmap key {pmos,a pmos,b nmos,a nmos,b} {dict get $replica $key,P}] \
    [list $placed_signal]] {} [concat [lmap key {pmos,a pmos,b nmos,a nmos,b} {dict get $replica $key,N}] \
    [list $placed_signal]]

# Reference inputs from the bottom edge
mirrored REFN REFP 1890 [list $placed_reference] [list [expr {$bottom - $ring_width + 150}]]

# Integrating nodes, tail and latch nodes
route TAIL 0 [list $placed_signal $placed_reference $placed_tail]
mirrored XP XN 630 [list $placed_signal $placed_reference $placed_latch_nmos $placed_reset]
mirrored QN QP 1050 [list $placed_latch_nmos $placed_logic_nmos $placed_logic_pmos $placed_reset $placed_latch_pmos]

# Outputs, ready detector and clock to the top edge
set top_edge [expr {$top + $ring_width - 150}]
mirrored OUTP OUTN 1470 [list $placed_logic_nmos $placed_logic_pmos] [list $top_edge]
route NR -2310 [list $placed_logic_nmos $placed_logic_pmos]
route READY 2310 [list $placed_logic_nmos $placed_logic_pmos] [list $top_edge]
route CLK -1890 [list $placed_tail $placed_reset] [list $top_edge]

# Latch PMOS sources up to the upper n-well ring
route VDD -2730 [list $placed_latch_pmos] [list [stack -2730 [expr {[lindex $upper_ring 3] - 310 - $ring_width / 2}]]]

# Join the two n-well rings on both sides
foreach sign {-1 1} {
    set x [expr {$sign * ($well_half + $ring_width / 2)}]
    stack $x [expr {[lindex $lower_ring 3] - 310 - $ring_width / 2}]
    stack $x [expr {[lindex $upper_ring 1] + 310 + $ring_width / 2}]
    liftree::rect metal4 [expr {$x - 100}] [expr {[lindex $lower_ring 3] - 310 - $ring_width / 2 - 150}] \
        [expr {$x + 100}] [expr {[lindex $upper_ring 1] + 310 + $ring_width / 2 + 150}]
}

# Ports
set pin_bottom [expr {$bottom - $ring_width}]
set pin_top [expr {$top + $ring_width}]
foreach {name x} {INP -2730 INN 2730 REFP 1890 REFN -1890} {
    liftree::pin $name metal4 [expr {$x - 100}] $pin_bottom [expr {$x + 100}] [expr {$pin_bottom + 400}]
}
foreach {name x} {CLK -1890 OUTP -1470 OUTN 1470 READY 2310} {
    liftree::pin $name metal4 [expr {$x - 100}] [expr {$pin_top - 400}] [expr {$x + 100}] $pin_top
}
set upper_left [expr {$well_half + $ring_width}]
liftree::pin VDD metal1 -$upper_left [expr {[lindex $upper_ring 3] - 310 - $ring_width}] -$well_half [expr {[lindex $upper_ring 3] - 310}]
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
