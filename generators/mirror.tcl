# Cascoded current mirror

set liftree::mirror_parameters {
    {type oneof:nmos|pmos nmos}
    {w number 2.0}
    {l number 1.0}
    {cascode_w number 2.0}
    {cascode_l number 0.5}
    {ratio integer 1}
    {fingers integer 2}
    {dummies integer 1}
}

# The mirror row holds the reference device A in two units and the output device B in
# 2 x ratio units, placed symmetrically about the row's centre; the cascode row above it
# repeats the pattern. The reference current enters REF, which is both the cascode drain and
# the mirror gate, and VC biases the cascode gates.
proc liftree::mirror {values} {
    dict with values {}
    liftree::within w $w 0.15 200.0
    liftree::within cascode_w $cascode_w 0.15 200.0
    liftree::within l $l 0.13 10.0
    liftree::within cascode_l $cascode_l 0.13 10.0
    liftree::within ratio $ratio 1 8 ""
    liftree::within fingers $fingers 2 64 ""
    liftree::within dummies $dummies 1 4 ""
    if {$fingers % 2} {
        fail "fingers = $fingers cannot be split into the reference device's 2 equal units"
    }
    set unit_fingers [expr {$fingers / 2}]
    set supply [expr {$type eq "nmos" ? "VSS" : "VDD"}]

    # Half a row, mirrored for the other half
    set half [concat [lrepeat [expr {$ratio / 2}] B] A [lrepeat [expr {($ratio + 1) / 2}] B]]
    set pattern [concat $half [lreverse $half]]

    set specs {}
    foreach prefix {{} C} width_name {w cascode_w} length_name {l cascode_l} {
        set counts {A 0 B 0}
        set units {}
        foreach side $pattern {
            dict incr counts $side
            if {$prefix eq ""} {
                set nets [list X$side REF $supply]
            } else {
                set nets [list [dict get {A REF B OUT} $side] VC X$side]
            }
            lappend units [concat $prefix$side[dict get $counts $side] $unit_fingers $nets]
        }
        set row [dict create type $type length [liftree::nm $length_name [set $length_name]] \
            finger [liftree::finger_nm $width_name [set $width_name] $fingers] \
            dummies $dummies body $supply units $units]
        if {$prefix eq ""} {
            dict set row below [list XA XB $supply]
            dict set row above REF
        } else {
            dict set row below {REF OUT XA XB}
            dict set row above VC
        }
        lappend specs $row
    }
    return [liftree::rows $specs [list REF OUT VC $supply]]
}
