# Substrate-tie guard ring

set liftree::ring_ptap_parameters {
    {box box 0,0,4,4}
    {width number 0.5}
    {rows integer 1}
    {net name VSS}
}

# The box is the ring's opening; the ring lies wholly outside it
proc liftree::ring_ptap {values} {
    lassign [liftree::guard_ring psd $values] box width
    return [lmap value $box sign {-1 -1 1 1} {expr {$value + $sign * $width}}]
}
