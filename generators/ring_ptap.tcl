# Substrate-tie guard ring

set liftree::ring_ptap_parameters {
    {box box 0,0,4,4}
    {width number 0.5}
    {rows integer 1}
    {net name VSS}
}

# The box is the ring's opening; the ring lies wholly outside it
proc liftree::ring_ptap {values} {
    dict with values {}
    liftree::within rows $rows 1 4 ""
    liftree::within width $width 0.3 10.0
    set box [liftree::box_nm box $box]
    set width [liftree::nm width $width]
    liftree::tap_ring psd $box $width $rows
    lassign $box x0 y0 x1 y1
    liftree::pin $net metal1 [expr {$x0 - $width}] $y0 $x0 [expr {$y0 + $width}]
    return [list [expr {$x0 - $width}] [expr {$y0 - $width}] [expr {$x1 + $width}] [expr {$y1 + $width}]]
}
