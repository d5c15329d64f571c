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
    lassign [liftree::guard_ring nsd $values] box width
    set well [lmap value $box sign {-1 -1 1 1} {expr {$value + $sign * ($width + 310)}}]
    liftree::rect nwell {*}$well
    return $well
}
