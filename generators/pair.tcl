# Common-centroid MOS pair, single device, series stack and transmission gate

set liftree::pair_parameters {
    {form oneof:pair|single|stack|tgate pair}
    {type oneof:nmos|pmos nmos}
    {w number 2.0}
    {pmos_w optional_number {}}
    {l number 0.13}
    {fingers integer 2}
    {rows integer 1}
    {series integer 2}
    {dummies integer 1}
    {shared_source oneof:0|1 1}
    {body name B}
    {tight oneof:0|1 0 quiet}
    {order text {} quiet}
    {track_step integer 410 quiet}
    {compact oneof:0|1 0 quiet}
}

# Refuse a parameter that the form does not use, unless it keeps its default
proc liftree::unused {values form names} {
    foreach name $names {
        set default [lindex [lsearch -inline -index 0 $liftree::pair_parameters $name] 2]
        if {[dict get $values $name] ne $default} {
            fail "$name = [dict get $values $name] does not apply to form = $form"
        }
    }
}

proc liftree::pair {values} {
    set values [dict merge {tight 0 order {} track_step 410 compact 0} $values]
    dict with values {}
    liftree::within l $l 0.13 10.0
    liftree::within w $w 0.15 200.0
    liftree::within fingers $fingers 1 64 ""
    liftree::within dummies $dummies 0 4 ""
    liftree::within track_step $track_step 410 2000 nm
    set length [liftree::nm l $l]
    switch $form {
        pair {
            liftree::unused $values $form {pmos_w series}
            if {$dummies < 1} {
                liftree::fail "dummies = $dummies leaves the pair's row ends bare; a pair needs at least one dummy at each end"
            }
            return [liftree::common_centroid $values $length]
        }
        single {
            liftree::unused $values $form {pmos_w series rows shared_source order track_step compact}
            set finger [liftree::finger_nm w $w $fingers]
            set row [dict create type $type finger $finger length $length dummies $dummies body $body \
                units [list [list 1 $fingers D G S]] below {D S} above {G} tight $tight]
            return [liftree::rows [list $row] [list D G S $body]]
        }
        stack {
            liftree::unused $values $form {pmos_w rows shared_source order track_step compact}
            liftree::within series $series 2 4 ""
            set finger [liftree::finger_nm w $w $fingers]
            set nets [list D]
            for {set i 1} {$i < $series} {incr i} {
                lappend nets N$i
            }
            lappend nets S
            set units {}
            set gates {}
            for {set i 1} {$i <= $series} {incr i} {
                lappend units [list $i $fingers [lindex $nets [expr {$i - 1}]] G$i [lindex $nets $i]]
                lappend gates G$i
            }
            set row [dict create type $type finger $finger length $length dummies $dummies body $body \
                units $units below $nets above $gates tight $tight]
            return [liftree::rows [list $row] [concat D $gates S $body]]
        }
        tgate {
            liftree::unused $values $form {type series rows shared_source body order track_step compact}
            if {$pmos_w eq ""} {
                set pmos_w $w
            }
            liftree::within pmos_w $pmos_w 0.15 200.0
            set nmos [dict create type nmos finger [liftree::finger_nm w $w $fingers] length $length \
                dummies $dummies body VSS units [list [list N $fingers A GN Y]] below {A Y} above {GN} tight $tight]
            set pmos [dict create type pmos finger [liftree::finger_nm pmos_w $pmos_w $fingers] length $length \
                dummies $dummies body VDD units [list [list P $fingers A GP Y]] below {A Y} above {GP} tight $tight]
            return [liftree::rows [list $nmos $pmos] {A Y GN GP VDD VSS}]
        }
    }
}

# Rows of A B B A units (B A A B on the second row) between dummies, all on one body
proc liftree::common_centroid {values length} {
    dict with values {}
    liftree::within rows $rows 1 2 ""
    set units_per_device [expr {2 * $rows}]
    if {$fingers % $units_per_device != 0} {
        fail "fingers = $fingers cannot be split into $units_per_device equal units ($rows row(s) of A B B A)"
    }
    set unit_fingers [expr {$fingers / $units_per_device}]
    set finger [liftree::finger_nm w $w $fingers]

    if {$shared_source} {
        set below {DA DB S}
        set source_of {A S B S}
    } else {
        set below {DA DB SA SB}
        set source_of {A SA B SB}
    }
    # An order names the source and drain tracks from the tap strip up
    if {$order ne ""} {
        set wanted [split $order ,]
        if {[lsort $wanted] ne [lsort $below]} {
            fail "order = $order does not name each of [join $below ,] once"
        }
        set below $wanted
    }
    if {$compact && !$shared_source} {
        fail "compact = 1 needs shared_source = 1, because its fingers share their source columns"
    }
    set counts {A 0 B 0}
    set specs {}
    for {set row 0} {$row < $rows} {incr row} {
        set units {}
        set sides [expr {$row % 2 ? {B A A B} : {A B B A}}]
        # A compact row is one island whose gates run A B B A over the columns D_A S D_B S D_A
        if {$compact} {
            lassign $sides first second
            set columns [list D$first]
            set gates {}
            for {set k 0} {$k < $unit_fingers} {incr k} {
                lappend columns S D$second S D$first
                lappend gates G$first G$second G$second G$first
            }
            lappend units [list I[expr {$row + 1}] [llength $gates] $columns $gates]
        }
        foreach side [expr {$compact ? {} : $sides}] {
            dict incr counts $side
            lappend units [list $side[dict get $counts $side] $unit_fingers D$side G$side [dict get $source_of $side]]
        }
        lappend specs [dict create type $type finger $finger length $length dummies $dummies body $body \
            units $units below $below above {GA GB} tight $tight track_step $track_step island $compact]
    }
    set outline [liftree::rows $specs [concat {DA DB GA GB} [lrange $below 2 end] $body]]
    return $outline
}
