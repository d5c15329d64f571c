# Dual-input strong-arm comparator with sampled gates

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root generators lib.tcl]
source [file join $root generators pair.tcl]
source [file join $root generators ring_nwell.tcl]
source [file join $root generators strip.tcl]
source [file join $root generators cmim_array.tcl]
source [file join $root cells script.tcl]
set liftree::generator comparator
set cell comparator

# Device sizes, um
set input_w 5.0
set input_l 0.3
set input_fingers 4
set tail_w 4.0
set tail_fingers 4
set latch_nmos_w 1.4
set latch_pmos_w 0.6
set latch_fingers 2
set reset_w 0.3
set inverter_nmos_w 0.6
set inverter_pmos_w 1.2
set logic_nmos_w 0.3
set logic_pmos_w 0.6
set switch_nmos_w 0.6
set switch_pmos_w 1.2
set clock_nmos_w 0.45
set clock_pmos_w 0.9
set tail_clock_nmos_w 0.8
set tail_clock_pmos_w 1.6
set drive_nmos_w 0.3
set drive_pmos_w 0.6
set swb_nmos_w 0.6
set swb_pmos_w 1.2
set pass_w 0.3
set hold_w 2.0
set hold_l 2.0
set l 0.13

# Floorplan, nm
set ring_width 400
set ring_clearance 210
set well_clearance 300
set well_space 300
set nmos_space 400
set facing_gap 320
set latch_track_step 620
set input_track_step 620

# Metal4 lines: the held gates and their VSS shields in the middle, every other net outside them.
# The latch nodes step in from QN and QP to latch_upper_x over the latch PMOS pair.
set hold_x [dict create HREFN -1530 HINP -510 HINN 510 HREFP 1530]
set shield_x {-2040 -1020 0 1020 2040}
set latch_upper_x 2880
set line_x [dict create XP -2670 XN 2670 OUTP -3720 OUTN 3720 QN -3300 QP 3300 TAIL 3300 NR -4560 \
    READY 4560 TCLK 3720 SW 4140 SWB -4140 CLK -5400 VDD 5220 VSS 6320]
# The trim tree delivers REFP and REFN at these x
set reference_x 3140

set out [liftree::script_begin $cell {.mag .gds .pins _layout.spice}]

set length [liftree::nm l $l]
set elements {}
# One tight, trimmed row of devices without dummies
proc row {type width length body units below above {local {}} {contacts 1}} {
    dict create type $type finger [liftree::nm width $width] length $length dummies 0 body $body \
        units $units below $below above $above tight 1 trim 1 local $local tap_contacts $contacts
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
        set mapped [list [string index [lindex $words 0] 0]$prefix[string range [lindex $words 0] 1 end]]
        set count [expr {[string index [lindex $words 0] 0] eq "C" ? 2 : 4}]
        foreach net [lrange $words 1 $count] {
            lappend mapped [expr {[dict exists $nets $net] ? [dict get $nets $net] : $net}]
        }
        lappend elements [join [concat $mapped [lrange $words [expr {$count + 1}] end]]]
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

# Run the metal3 tracks of the given nets on to x, so that a line there can land on them
proc widen {placed nets x} {
    set widened {}
    foreach item $placed {
        lassign $item net layer x0 y0 x1 y1
        if {$net in $nets && $layer eq "metal3"} {
            if {$x + 150 > $x1} {
                liftree::rect metal3 $x1 $y0 [expr {$x + 150}] $y1
                set x1 [expr {$x + 150}]
            }
            if {$x - 150 < $x0} {
                liftree::rect metal3 [expr {$x - 150}] $y0 $x0 $y1
                set x0 [expr {$x - 150}]
            }
        }
        lappend widened [list $net $layer $x0 $y0 $x1 $y1]
    }
    return $widened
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
proc mirrored {left right x blocks {extra {}}} {
    set ys [concat [reach $left -$x $blocks $extra] [reach $right $x $blocks $extra]]
    line -$x $ys
    line $x $ys
}

# Stack vias from metal1 up to metal4 at (x, y)
proc stack {x y} {
    liftree::via via1 $x $y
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

# Bridge the tap strips of a placed block to a ring edge at left and right
proc bridge {placed diffusion left right} {
    foreach item $placed {
        lassign $item net layer x0 y0 x1 y1
        if {$layer ne "metal1"} {
            continue
        }
        foreach {a b} [list $left $x0 $x1 $right] {
            if {$b > $a} {
                liftree::rect $diffusion $a [expr {$y0 - 50}] $b [expr {$y1 + 50}]
                liftree::rect metal1 $a $y0 $b $y1
            }
        }
    }
}

# Metal3 pieces of a strip as placed tracks, of the given kinds
proc strip_tracks {drawn {kinds {ngate pgate channel}}} {
    set placed {}
    dict for {net pieces} [dict get $drawn pieces] {
        foreach piece $pieces {
            lassign $piece where y x0 x1
            if {$where ni $kinds} {
                continue
            }
            lappend placed [list $net metal3 $x0 [expr {$y - 100}] $x1 [expr {$y + 100}]]
        }
    }
    return $placed
}

# Land a metal4 line on a strip column in the channel: via2, a metal3 pad and via3
proc land {x y} {
    liftree::via via2 $x $y
    liftree::rect metal3 [expr {$x - 100}] [expr {$y - 360}] [expr {$x + 100}] [expr {$y + 360}]
    liftree::via via3 $x $y
}

# Dummy device beside a strip row, every terminal tied on metal1 to a piece of its tap strip,
# so that the block holds the tie and the kit's deck drops the dummy like a pair's
proc strip_dummy {instance type bottom finger tap} {
    global length
    set width [expr {$length + 380 + 300}]
    set well [expr {$type eq "pmos" ? 310 : 0}]
    set below [expr {$type eq "nmos" ? 370 : 310}]
    box values [liftree::um -$well] [liftree::um [expr {$bottom - $below}]] [liftree::um -$well] [liftree::um [expr {$bottom - $below}]]
    magic::gencell sg13g2::sg13_lv_$type $instance w [expr {$finger / 1000.0}] l [expr {$length / 1000.0}] nf 1 \
        guard 0 conn_gates 0 viagate 0 topc [expr {$type eq "pmos"}] botc [expr {$type eq "nmos"}] viasrc 0 viadrn 0
    set size "w=[format %g [expr {$finger / 1000.0}]]u l=[format %g [expr {$length / 1000.0}]]u"
    if {$type eq "nmos"} {
        liftree::rect metal1 20 [expr {$bottom - 560}] [expr {$width - 20}] [expr {$bottom + $finger}]
        liftree::rect metal1 [expr {$width / 2 - 150}] [expr {$tap - 200}] [expr {$width / 2 + 150}] [expr {$bottom - 560}]
        liftree::tap_strip psd -300 [expr {$tap - 200}] [expr {$width + 300}] [expr {$tap + 200}] 0
        liftree::rect psc 200 [expr {$tap - 80}] [expr {$width - 200}] [expr {$tap + 80}]
        liftree::element "M$instance VSS VSS VSS VSS sg13_lv_nmos $size"
    } else {
        set top [expr {$bottom + $finger}]
        liftree::rect metal1 20 $bottom [expr {$width - 20}] [expr {$top + 560}]
        liftree::rect metal1 [expr {$width / 2 - 150}] [expr {$top + 560}] [expr {$width / 2 + 150}] [expr {$tap + 200}]
        liftree::tap_strip nsd -300 [expr {$tap - 200}] [expr {$width + 300}] [expr {$tap + 200}] 0
        liftree::rect nsc 200 [expr {$tap - 80}] [expr {$width - 200}] [expr {$tap + 80}]
        liftree::rect nwell -550 [expr {$bottom - 310}] [expr {$width + 550}] [expr {$tap + 510}]
        liftree::element "M$instance VDD VDD VDD VDD sg13_lv_pmos $size"
    }
}

# Hold capacitors: one sheet array, the units of each held gate mirrored through its centre
set hold_nets {HINP HINN HREFP HREFN}
set hold [liftree::block comparator_hold {
    liftree::cmim_array [dict create w $hold_w l $hold_l rows 4 columns 2 groups 2,2,2,2 dummy VSS sheet 1 \
        spines [join [lmap net $hold_nets {liftree::um [dict get $hold_x $net]}] ,]]
}]
set hold_box [dict get $hold bbox]
set hold_height [expr {[lindex $hold_box 3] - [lindex $hold_box 1]}]
set hold_half [expr {([lindex $hold_box 2] - [lindex $hold_box 0]) / 2}]
set spine_low [lindex [lsearch -inline -index 0 [dict get $hold pins] T0] 3]
# Gaps between the array's rows, where the sheet takes the VSS vias
set hold_pitch [expr {[liftree::nm hold_l $hold_l] + 3320}]
set hold_gap_low [expr {600 + [liftree::nm hold_l $hold_l] + 1660}]

# Input pairs, two copies of one cell
set input_pair [dict create form pair type nmos w $input_w pmos_w {} l $input_l fingers $input_fingers \
    rows 1 series 2 dummies 1 shared_source 1 body VSS tight 1 order DA,S,DB track_step $input_track_step compact 1]
set signal_pair [liftree::block comparator_signal_pair {liftree::pair $input_pair}]
set reference_pair [liftree::block comparator_reference_pair {liftree::pair $input_pair}]
set shared -400

# Latch pairs
set latch_nmos_pair [liftree::block comparator_latch_nmos_pair {
    liftree::pair [dict create form pair type nmos w $latch_nmos_w pmos_w {} l $l fingers $latch_fingers \
        rows 1 series 2 dummies 1 shared_source 0 body VSS tight 1 order DA,SA,SB,DB track_step $latch_track_step]
}]
set latch_pmos_pair [liftree::block comparator_latch_pmos_pair {
    liftree::pair [dict create form pair type pmos w $latch_pmos_w pmos_w {} l $l fingers $latch_fingers \
        rows 1 series 2 dummies 1 shared_source 1 body VDD tight 1 order DB,S,DA track_step $latch_track_step]
}]

# Tail in two halves, reset switches and output logic. The logic rows take their tracks in
# opposite orders, so that each output and latch node sees the same neighbours as its partner.
set tail_half [expr {$tail_fingers / 2}]
set tail [liftree::block comparator_tail {
    liftree::rows [list [row nmos [expr {$tail_w / $tail_fingers}] $length VSS \
        [list [list T1 $tail_half TAIL TCLK VSS] [list T2 $tail_half TAIL TCLK VSS]] {TAIL} {TCLK} {VSS}]] {} 0
}]
set reset [liftree::block comparator_reset {
    liftree::rows [list [row pmos $reset_w $length VDD \
        {{R3 1 XP TCLK VDD} {R1 1 QN TCLK VDD} {R2 1 QP TCLK VDD} {R4 1 XN TCLK VDD}} {QN QP VDD XP XN} {TCLK} {VDD} 0]] {} 0
}]
set inverter_fingers [expr {int(round($inverter_nmos_w / $logic_nmos_w))}]
set logic_nmos [liftree::block comparator_logic_nmos {
    liftree::rows [list [row nmos $logic_nmos_w $length VSS \
        [list [list I1N $inverter_fingers OUTP QN VSS] {N1 1 NR GOUTP VSS} {RN 1 READY GNR VSS} \
            {N2 1 NR GOUTN VSS} [list I2N $inverter_fingers OUTN QP VSS]] \
        {OUTP READY NR OUTN} {GOUTP QP QN GOUTN GNR} {VSS}]] {} 0
}]
set logic_pmos [liftree::block comparator_logic_pmos {
    liftree::rows [list [row pmos $logic_pmos_w $length VDD \
        [list [list I1P $inverter_fingers OUTP QN VDD] {N3 1 NR GOUTP NS} {RP 1 READY GNR VDD} \
            {N4 1 NS GOUTN VDD} [list I2P $inverter_fingers OUTN QP VDD]] \
        {OUTP READY NR OUTN NS} {GOUTP QP QN GOUTN GNR} {VDD}]] {} 0
}]

load comparator -silent
set liftree::netlist {}

# Sampling switches: four identical transmission gates in one strip, a dummy at each end. Each
# held column stands under its line, so the four lines drop alike.
set strip_half 5500
set switch_nmos [liftree::nm switch_nmos_w $switch_nmos_w]
set switch_pmos [liftree::nm switch_pmos_w $switch_pmos_w]
set switch_order {HREFN REFN HINP INP HINN INN HREFP REFP}
set switch_islands {}
foreach {held input} $switch_order {
    set x [expr {[dict get $hold_x $held] - 660}]
    lappend switch_islands [list $x [list [list $input $input] [list $held $held]] {SW} {SWB}]
}
set switch_base $ring_width
set dummy_left [expr {[lindex $switch_islands 0 0] - 1020}]
set dummy_right [expr {[lindex $switch_islands end 0] + 1020}]
set switch_strip [liftree::strip::draw [dict create name sw nfinger $switch_nmos pfinger $switch_pmos \
    length $length base $switch_base flip 0 left [expr {$dummy_left + 1000}] right [expr {$dummy_right - 190}] \
    islands $switch_islands \
    extra [dict create SW [dict get $line_x SW] SWB [dict get $line_x SWB]]]]
lassign [dict get $switch_strip channel] switch_n_top switch_p_bottom
set switch_channel [expr {($switch_n_top + $switch_p_bottom) / 2}]
set switch_top [expr {$switch_base + [dict get $switch_strip height]}]
set switch_nwell_bottom [expr {$switch_p_bottom - 310}]
set switch_tap [expr {$switch_top - 310 - 200}]
set placed_switch [strip_tracks $switch_strip]
set strip_elements $liftree::netlist
set switch_dummy [liftree::block comparator_switch_dummy {
    strip_dummy DUMN nmos [expr {$switch_n_top - $switch_nmos - $switch_base}] $switch_nmos 200
    strip_dummy DUMP pmos [expr {$switch_p_bottom - $switch_base}] $switch_pmos [expr {$switch_tap - $switch_base}]
}]
place $switch_dummy $dummy_left $switch_base L {}
place $switch_dummy $dummy_right $switch_base R {}

# The n-well tap strip runs on to the VDD line
liftree::rect nsd [expr {$dummy_right + 1110}] [expr {$switch_tap - 200}] $strip_half [expr {$switch_tap + 200}]
liftree::rect metal1 [expr {$dummy_right + 1110}] [expr {$switch_tap - 150}] $strip_half [expr {$switch_tap + 150}]
liftree::rect nwell [expr {$dummy_right + 1110}] $switch_nwell_bottom [expr {$strip_half + 310}] $switch_top
set liftree::netlist $strip_elements

# Clock inverters and switch drive: CLKB and TCLK from CLK, SN = NOR(CLK, READY), SWB from SN by
# an inverter at the left end and SW from SN by an always-on transmission gate at the right end,
# mirrored about the middle, so SW and SWB reach their lines alike. The strip sits right above
# the switch strip and under the tail, so that SW, SWB and TCLK stay short and only CLK and
# READY come down from the top edge.
set drive_n [liftree::nm drive_nmos_w $drive_nmos_w]
set drive_p [liftree::nm drive_pmos_w $drive_pmos_w]
set pass [liftree::nm pass_w $pass_w]
# Jumpers from CLKB and SN in the channel to their gate tracks, clear of the VSS shields and TCLK
set jumper_x {-2450 -3310}
# The pass gate's NMOS gate track runs on to the VDD line and its PMOS gate track to the right
# VSS line, which tie them on. VSS has no riser, because a riser would pull that gate track
# across the strip, so its channel segment runs out to both VSS lines instead.
set clock_islands [list \
    [list -3450 [list {SWB SWB} {VSS VDD}] {SN} {SN} [liftree::nm swb_nmos_w $swb_nmos_w] [liftree::nm swb_pmos_w $swb_pmos_w]] \
    [list -2200 [list {CLKB CLKB} {VSS VDD}] {CLK} {CLK} [liftree::nm clock_nmos_w $clock_nmos_w] [liftree::nm clock_pmos_w $clock_pmos_w]] \
    [list -1180 [list {VSS VDD} {TCLK TCLK}] {CLKB} {CLKB}] \
    [list -160 [list {VSS VDD} {SN SS} {VSS SN}] {READY CLK} {READY CLK} $drive_n $drive_p] \
    [list 2640 [list {SN SN} {SW SW}] {VDD} {VSS} $pass $pass] \
    [list 4700 riser VDD]]
set drive_base [expr {$switch_top + $nmos_space}]
set drive_strip [liftree::strip::draw [dict create name drive nfinger [liftree::nm tail_clock_nmos_w $tail_clock_nmos_w] \
    pfinger [liftree::nm tail_clock_pmos_w $tail_clock_pmos_w] length $length base $drive_base flip 0 \
    left -$strip_half right $strip_half islands $clock_islands \
    extra [dict create TCLK -[dict get $line_x TCLK] SWB [dict get $line_x SWB] SW [dict get $line_x SW] \
        VSS -[dict get $line_x VSS]] \
    through [dict create CLK [dict get $line_x CLK] READY [dict get $line_x READY] CLKB [lindex $jumper_x 0] \
        SN [lindex $jumper_x 1] VDD [dict get $line_x VDD] VSS [dict get $line_x VSS]]]]
set drive_top [expr {$drive_base + [dict get $drive_strip height]}]
# The riser ends on its tap strip's via; close its metal2 past it
liftree::rect metal2 4600 [expr {$drive_top - 610}] 4800 [expr {$drive_top - 360}]
set placed_drive [strip_tracks $drive_strip]
set drive_channel [strip_tracks $drive_strip channel]

# Input stage and latch, from the bottom: the tail, the reference pair upside down, the signal
# pair on their shared tap strip and the latch NMOS pair. The drain and tail tracks of both
# pairs lie around the shared strip, and each pair's gate tracks face a tap strip.
set top [expr {$drive_top + $nmos_space}]
set placed_tail [stack_row $tail {} {} 1 0]
set placed_reference [stack_row $reference_pair F {DA XN GA HREFP DB XP GB HREFN S TAIL} 1 $facing_gap]
set placed_signal [stack_row $signal_pair S {DA XP GA HINP DB XN GB HINN S TAIL} 0 $shared]
set placed_latch_nmos [stack_row $latch_nmos_pair L {DA QN GA QP SA XP DB QP GB QN SB XN} 0 0]

# Latch n-well: reset switches, latch PMOS pair and output PMOS. The clock track of the reset
# row faces the ring, and the latch PMOS pair's QN track faces the QN track of the output row.
set latch_well_bottom [expr {$top + $nmos_space + 310 + $ring_width}]
set top [expr {$latch_well_bottom + $well_clearance}]
set placed_reset [stack_row $reset {} {} 1 0]
set placed_latch_pmos [stack_row $latch_pmos_pair P {DA QN GA QP DB QP GB QN S VDD} 0 $shared]
set gate_nets {GOUTP OUTP GNR NR GOUTN OUTN}
set placed_logic_pmos [stack_row $logic_pmos {} $gate_nets 1 $facing_gap]
set latch_well_top [expr {$top + $well_clearance}]

# Output NMOS row over the n-well ring
set top [expr {$latch_well_top + $ring_width + 310 + $nmos_space}]
set placed_logic_nmos [stack_row $logic_nmos {} $gate_nets 1 0]

# Narrow fingers: each column's metal1 grows into the channel to the area rule
foreach islands [list $switch_islands $clock_islands] drawn [list $switch_strip $drive_strip] \
    nfinger [list $switch_nmos [liftree::nm tail_clock_nmos_w $tail_clock_nmos_w]] \
    pfinger [list $switch_pmos [liftree::nm tail_clock_pmos_w $tail_clock_pmos_w]] {
    lassign [dict get $drawn channel] n_top p_bottom
    set n_bottom [expr {$n_top - $nfinger}]
    set p_top [expr {$p_bottom + $pfinger}]
    foreach island $islands {
        lassign $island x columns - - n_width p_width
        if {$columns eq "riser"} {
            continue
        }
        if {$n_width eq ""} {
            set n_width $nfinger
        }
        if {$p_width eq ""} {
            set p_width $pfinger
        }
        foreach column $columns k [lsearch -all $columns *] {
            set u [expr {$x + 150 + 510 * $k}]
            if {$n_width < 440} {
                liftree::rect metal1 [expr {$u - 130}] [expr {$n_bottom + 50}] [expr {$u + 130}] [expr {$n_bottom + $n_width + 200}]
            }
            if {$p_width < 440} {
                liftree::rect metal1 [expr {$u - 130}] [expr {$p_top - $p_width - 200}] [expr {$u + 130}] [expr {$p_top - 50}]
            }
        }
    }
}

# N-well ring around the latch PMOS blocks
set latch_pmos_blocks [list $placed_latch_pmos $placed_reset $placed_logic_pmos]
set latch_well_half 0
foreach placed $latch_pmos_blocks {
    lassign [extent $placed] x0 y0 x1 y1
    set latch_well_half [expr {max($latch_well_half, -$x0, $x1)}]
}
set latch_well_half [expr {$latch_well_half + $well_clearance}]
if {$latch_well_half > 5110} {
    liftree::fail "the latch n-well ring reaches past x = +-5.11 um, too close to the substrate ring"
}
set latch_well_half 5110
set well_ring [liftree::ring_nwell [dict create box [list [liftree::um -$latch_well_half] [liftree::um $latch_well_bottom] \
    [liftree::um $latch_well_half] [liftree::um $latch_well_top]] width [liftree::um $ring_width] rows 1 net VDD]]
set liftree::ports {}

# Substrate ring, as wide as the hold array and as tall as the cell
set half [expr {$hold_half - $ring_width - 30}]
set bottom $ring_width
set top [expr {max($top + $nmos_space, $hold_height - $ring_width)}]
foreach placed [list $placed_tail $placed_reference $placed_signal $placed_latch_nmos $placed_logic_nmos] {
    lassign [extent $placed] x0 y0 x1 y1
    if {-$x0 + $ring_clearance > $half || $x1 + $ring_clearance > $half} {
        liftree::fail "a row reaches past the substrate ring at x = +-$half"
    }
}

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
liftree::rect metal1 -$half [expr {$ring_width - 50}] $half [expr {$switch_base + 100}]

# Tie the tap strips to the rings
foreach placed [list $placed_tail $placed_reference $placed_signal $placed_latch_nmos $placed_logic_nmos] {
    bridge $placed psd -$half $half
}
foreach placed $latch_pmos_blocks {
    bridge $placed nsd -$latch_well_half $latch_well_half
}
foreach y [list [expr {$switch_base + 200}] [expr {$drive_base + 200}]] \
    ends [list [list [expr {$dummy_left - 300}] [expr {$dummy_right + 1110}]] [list -$strip_half $strip_half]] {
    lassign $ends left right
    foreach {a b} [list -$half $left $right $half] {
        liftree::rect psd $a [expr {$y - 250}] $b [expr {$y + 250}]
        liftree::rect metal1 $a [expr {$y - 150}] $b [expr {$y + 150}]
    }
}

# Place the hold array over everything, flush with the top edge
set hold_y [expr {$top + $ring_width - $hold_height}]
set placed_hold [place $hold -$hold_half $hold_y H [dict create T0 HINP T1 HINN T2 HREFP T3 HREFN]]
incr spine_low $hold_y
incr hold_gap_low $hold_y

# Held gate lines from their switch columns to the array's spines, through both pairs' gate tracks
foreach net $hold_nets {
    set x [dict get $hold_x $net]
    land $x $switch_channel
    line $x [list $switch_channel $spine_low]
    drop $placed_reference $net $x
    drop $placed_signal $net $x
}

# VSS shields beside the held gate lines, tied down at the pairs' shared tap strip
set shared_tap [tap_centre $placed_signal]
set spine_high [lindex [lsearch -inline -index 1 $placed_hold metal4] 5]
foreach x $shield_x {
    stack $x $shared_tap
    line $x [list [expr {$switch_top + 150}] $spine_high]
}

# Inputs from the bottom edge to their switch columns; REFP and REFN step over from the tree's x
set pin_bottom 0
foreach {held input} $switch_order {
    set x [expr {[dict get $hold_x $held] - 510}]
    land $x $switch_channel
    set pin $x
    if {$input in {REFP REFN}} {
        set pin [expr {$input eq "REFP" ? $reference_x : -$reference_x}]
        set jog 1000
        liftree::rect metal4 [expr {min($x, $pin) - 100}] [expr {$jog - 100}] [expr {max($x, $pin) + 100}] [expr {$jog + 100}]
        liftree::rect metal4 [expr {$pin - 100}] $pin_bottom [expr {$pin + 100}] [expr {$jog + 100}]
        line $x [list $jog $switch_channel]
    } else {
        line $x [list [expr {$pin_bottom + 150}] $switch_channel]
    }
    liftree::pin $input metal4 [expr {$pin - 100}] $pin_bottom [expr {$pin + 100}] [expr {$pin_bottom + 400}]
}

# Integrating nodes, tail and latch nodes
set placed_tail [widen $placed_tail {TAIL TCLK} [dict get $line_x TAIL]]
set placed_tail [widen $placed_tail {TCLK} [dict get $line_x TCLK]]
set placed_tail [widen $placed_tail {TCLK} -[dict get $line_x TCLK]]
set placed_tail [widen $placed_tail {TAIL} -[dict get $line_x TAIL]]
foreach sign {-1 1} {
    set placed_reference [widen $placed_reference {TAIL} [expr {$sign * [dict get $line_x TAIL]}]]
    set placed_signal [widen $placed_signal {TAIL} [expr {$sign * [dict get $line_x TAIL]}]]
}
mirrored TAIL TAIL [dict get $line_x TAIL] [list $placed_tail $placed_reference $placed_signal]
set placed_latch_nmos [widen $placed_latch_nmos {XP QN} [dict get $line_x QN]]
set placed_latch_nmos [widen $placed_latch_nmos {XN QP} [dict get $line_x QP]]
set placed_reset [widen $placed_reset {XP QN TCLK} [dict get $line_x QN]]
set placed_reset [widen $placed_reset {XN QP TCLK} [dict get $line_x QP]]
set placed_reset [widen $placed_reset {TCLK} -[dict get $line_x TCLK]]
set placed_reset [widen $placed_reset {TCLK} [dict get $line_x TCLK]]
mirrored XP XN [dict get $line_x XN] [list $placed_reference $placed_signal $placed_latch_nmos $placed_reset]
set placed_latch_pmos [widen $placed_latch_pmos {QN QP} -$latch_upper_x]
set placed_latch_pmos [widen $placed_latch_pmos {QN QP} $latch_upper_x]
set output_x [dict merge $line_x [dict create QN -$latch_upper_x QP $latch_upper_x]]
foreach name {logic_pmos logic_nmos} {
    foreach net {QN QP OUTP OUTN NR READY} {
        set placed_$name [widen [set placed_$name] $net [dict get $output_x $net]]
    }
}

# Latch nodes: outside the XP and XN lines up to the reset row, then a step in over the tap
# strip that the reset row shares with the latch PMOS pair
set latch_x [dict get $line_x QP]
set lower [concat [reach QN -$latch_x [list $placed_latch_nmos $placed_reset] {}] \
    [reach QP $latch_x [list $placed_latch_nmos $placed_reset] {}]]
set upper_blocks [list $placed_latch_pmos $placed_logic_pmos $placed_logic_nmos]
set upper [concat [reach QN -$latch_upper_x $upper_blocks {}] [reach QP $latch_upper_x $upper_blocks {}]]
set step_y [tap_centre $placed_latch_pmos]
foreach sign {-1 1} {
    line [expr {$sign * $latch_x}] [concat $lower $step_y]
    line [expr {$sign * $latch_upper_x}] [concat $upper $step_y]
    liftree::rect metal4 [expr {min($sign * $latch_x, $sign * $latch_upper_x) - 100}] [expr {$step_y - 100}] \
        [expr {max($sign * $latch_x, $sign * $latch_upper_x) + 100}] [expr {$step_y + 100}]
}

# Clock: TCLK from the drive strip to the reset row and the tail, on two mirrored lines
set top_edge [expr {$top + $ring_width - 150}]
mirrored TCLK TCLK [dict get $line_x TCLK] [list $placed_reset $placed_tail]
route TCLK -[dict get $line_x TCLK] [list $drive_channel $placed_reset]

# Switch drive down to the sampling switches
route SW [dict get $line_x SW] [list $drive_channel $placed_switch]
route SWB [dict get $line_x SWB] [list $drive_channel $placed_switch]

# Outputs, ready detector and clock to the top edge
set above_reset [list $placed_logic_pmos $placed_logic_nmos]
mirrored OUTP OUTN [dict get $line_x OUTN] $above_reset [list $top_edge]
route NR [dict get $line_x NR] $above_reset
route READY [dict get $line_x READY] [concat $above_reset [list $placed_drive]] [list $top_edge]
route CLK [dict get $line_x CLK] [list $placed_drive] [list $top_edge]

# Drive strip jumpers: CLKB and SN from their channel segments to their gate tracks
route CLKB [lindex $jumper_x 0] [list $placed_drive]
route SN [lindex $jumper_x 1] [list $placed_drive]

# VDD: latch PMOS sources, the n-well ring and the n-well tap strips of both strips
set latch_tap [tap_centre $placed_latch_pmos]
set vdd_x [dict get $line_x VDD]
set placed_latch_pmos [widen $placed_latch_pmos {VDD} $vdd_x]
set ys [list {*}[drop $placed_latch_pmos VDD $vdd_x] [stack $vdd_x [expr {$latch_well_bottom - $ring_width / 2}]] [stack $vdd_x [expr {$latch_well_top + $ring_width / 2}]] \
    [stack $vdd_x $switch_tap] [stack $vdd_x [expr {$drive_top - 510}]] {*}[drop $placed_drive VDD $vdd_x]]
# The line runs on to the bottom edge, where the slice brings VDD in
line $vdd_x [concat $ys 150]

# VSS: lines over the ring sides, tied to the ring, to the drive strip's channel and the pass gate
# and to the hold array's sheet in every gap
foreach sign {-1 1} {
    set x [expr {$sign * [dict get $line_x VSS]}]
    set ys [list [stack $x [expr {$bottom + 1000}]] [stack $x [expr {$top - 1000}]]]
    line $x $ys
    foreach item $placed_drive {
        lassign $item net layer x0 y0 x1 y1
        if {$net eq "VSS" && $x0 <= $x - 150 && $x + 150 <= $x1} {
            liftree::via via3 $x [expr {($y0 + $y1) / 2}]
        }
    }
    for {set gap 0} {$gap <= 4} {incr gap} {
        liftree::via via4 $x [expr {$hold_gap_low + $gap * $hold_pitch}]
    }
}

# Ports
set pin_top [expr {$top + $ring_width}]
foreach name {CLK OUTP OUTN READY} {
    set x [dict get $line_x $name]
    liftree::pin $name metal4 [expr {$x - 100}] [expr {$pin_top - 400}] [expr {$x + 100}] $pin_top
}
set well_outer [expr {$latch_well_half + $ring_width}]
liftree::pin VDD metal1 -$well_outer [expr {$latch_well_top - $ring_width}] -$latch_well_half $latch_well_top
liftree::pin VSS metal1 [expr {-$half - $ring_width}] [expr {$bottom - $ring_width}] -$half $bottom
liftree::pin VDD metal4 [expr {$vdd_x - 100}] 0 [expr {$vdd_x + 100}] 400

# Label the ports and write the cell, its blocks and the netlist it was meant to hold
set order {INP INN REFP REFN CLK OUTP OUTN READY VDD VSS}
set elements [concat $elements $liftree::netlist]
liftree::label_ports $order
liftree::write_views $cell $out cells/comparator/comparator.tcl $order $elements
exit 0
