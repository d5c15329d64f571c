# N-well guard ring

set liftree::ring_nwell_parameters {
    {box box 0,0,4,4}
    {width number 0.5}
    {rows integer 1}
    {net name VDD}
}

# The n-well covers the opening and the ring, and reaches 0.31 um past the ring's
# N+ diffusion, which leaves room for P+ diffusion up to the ring inside.
proc liftree::ring_nwell {values} {
    dict with values {}
    liftree::within rows $rows 1 4 ""
    liftree::within width $width 0.3 10.0
    set box [liftree::box_nm box $box]
    set width [liftree::nm width $width]
    liftree::tap_ring nsd $box $width $rows
    lassign $box x0 y0 x1 y1
    set well [expr {$width + 310}]
    liftree::rect nwell [expr {$x0 - $well}] [expr {$y0 - $well}] [expr {$x1 + $well}] [expr {$y1 + $well}]
    liftree::pin $net metal1 [expr {$x0 - $width}] $y0 $x0 [expr {$y0 + $width}]
    return [list [expr {$x0 - $well}] [expr {$y0 - $well}] [expr {$x1 + $well}] [expr {$y1 + $well}]]
}
