# Comparator slice: comparator over its trim tree, in one substrate ring

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root generators lib.tcl]
source [file join $root cells script.tcl]
set liftree::generator slice
set cell slice

set out [liftree::script_begin $cell {.mag .gds .pins _layout.spice}]
foreach part {comparator trim_tree} {
    foreach suffix {gds pins} {
        if {![file exists [file join $out $part.$suffix]]} {
            liftree::fail "no [file join $out $part.$suffix]; build the $part first"
        }
    }
}
cd $out

# Read the parts from their GDS, which holds the kit devices that the comparator places
foreach part {comparator trim_tree} {
    gds read $part.gds
}

# Floorplan, nm. The tree's top edge is the n-well over its top tap strip, which keeps 0.6 um
# from the comparator's bottom ring side.
set ring_width 400
set ring_half 6720
set tree_gap 600

# Port boxes that a part's script wrote, by name
proc part_pins {part} {
    set file [open $part.pins]
    set lines [split [string trim [read $file]] \n]
    close $file
    set pins [dict create]
    foreach line $lines {
        dict lappend pins [lindex $line 0] [lrange $line 1 end]
    }
    return $pins
}
set pins [dict create comparator [part_pins comparator] trim_tree [part_pins trim_tree]]

# The comparator takes VDD on a metal4 pin at its bottom edge
set comparator_vdd [lsearch -inline -index 0 [dict get $pins comparator VDD] metal4]
if {$comparator_vdd eq ""} {
    liftree::fail "comparator.pins holds no VDD port on metal4 at the bottom edge"
}
lassign $comparator_vdd - comparator_vdd_x0 - comparator_vdd_x1
set comparator_vdd_x [expr {($comparator_vdd_x0 + $comparator_vdd_x1) / 2}]

# The tree's top edge is where its reference lines end, 0.15 um under the top of their pins
foreach name {REFP REFN VDD} {
    if {![dict exists $pins trim_tree $name]} {
        liftree::fail "trim_tree.pins holds no $name port"
    }
}
lassign [lindex [dict get $pins trim_tree REFP] 0] - x0 - x1 y1
set tree_top [expr {$y1 - 150}]
set reference_x [expr {($x0 + $x1) / 2}]
lassign [lindex [dict get $pins trim_tree VDD] 0] - x0 - x1
set supply_x [expr {($x0 + $x1) / 2}]
load trim_tree -silent
lassign [liftree::cell_box] tree_x0 tree_y0 tree_x1 tree_y1
load comparator -silent
lassign [liftree::cell_box] comparator_x0 comparator_y0 comparator_x1 comparator_y1

load $cell -silent
set dy [expr {-$tree_gap - $tree_top}]

# Place the comparator at the origin and the tree under it; getcell puts a cell's lower left
# corner on the box
box values [liftree::um $comparator_x0] [liftree::um $comparator_y0] [liftree::um $comparator_x0] [liftree::um $comparator_y0]
getcell comparator
box values [liftree::um $tree_x0] [liftree::um [expr {$dy + $tree_y0}]] [liftree::um $tree_x0] [liftree::um [expr {$dy + $tree_y0}]]
getcell trim_tree

# Substrate ring around the tree; its top side runs along the comparator's bottom ring side
set margin [expr {($ring_width - 160) / 2}]
foreach box [list [list -$ring_half $dy [expr {-$ring_half + $ring_width}] $ring_width] \
    [list [expr {$ring_half - $ring_width}] $dy $ring_half $ring_width] \
    [list -$ring_half $dy $ring_half [expr {$dy + $ring_width}]]] {
    lassign $box x0 y0 x1 y1
    liftree::rect psd $x0 $y0 $x1 $y1
    liftree::rect metal1 $x0 $y0 $x1 $y1
    # Contacts of the sides stop short of the comparator's own ring contacts
    liftree::rect psc [expr {$x0 + $margin}] [expr {$y0 + $margin}] [expr {$x1 - $margin}] [expr {min($y1 - $margin, -$tree_gap / 2)}]
}

# Top side: overlap the comparator's ring by its width, with contacts only where there is room
# beside it
foreach sign {-1 1} {
    set outer [expr {$sign * $ring_half}]
    set inner [expr {$sign * ($comparator_x1 - $ring_width)}]
    set last [expr {$comparator_x1 + 240}]
    liftree::rect psd [expr {min($outer, $inner)}] 0 [expr {max($outer, $inner)}] $ring_width
    liftree::rect metal1 [expr {min($outer, $inner)}] 0 [expr {max($outer, $inner)}] $ring_width
    if {$ring_half - $margin - $last >= 160} {
        liftree::rect psc [expr {min($outer - $sign * $margin, $sign * $last)}] $margin \
            [expr {max($outer - $sign * $margin, $sign * $last)}] [expr {$ring_width - $margin}]
    }
}

# Reference lines on into the comparator's pins
foreach x [list -$reference_x $reference_x] {
    liftree::rect metal4 [expr {$x - 100}] [expr {-$tree_gap - 150}] [expr {$x + 100}] 150
}

# VDD from the tree's metal5 line across the gap to the comparator's metal4 pin; metal5 stays
# under the comparator, whose hold array covers it on that layer
set tree_vdd_top [expr {$dy + $tree_top + 150}]
set link_y [expr {-$tree_gap / 2}]
liftree::rect metal5 [expr {$supply_x - 150}] [expr {$tree_vdd_top - 300}] [expr {$supply_x + 150}] [expr {$link_y + 150}]
liftree::rect metal5 [expr {min($comparator_vdd_x, $supply_x) - 150}] [expr {$link_y - 150}] \
    [expr {max($comparator_vdd_x, $supply_x) + 150}] [expr {$link_y + 150}]
liftree::via via4 $comparator_vdd_x $link_y
liftree::rect metal4 [expr {$comparator_vdd_x - 100}] [expr {$link_y - 150}] [expr {$comparator_vdd_x + 100}] 150

# Ports on pieces of the parts' pins, so that each label sits on paint of this cell
set order {INP INN}
foreach side {P N} {
    for {set k 0} {$k <= 16} {incr k} {
        lappend order $side$k
    }
}
lappend order TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CLK OUTP OUTN READY VDD VSS
set wanted [dict create comparator {INP INN CLK OUTP OUTN READY VDD} trim_tree [lrange $order 2 40]]
foreach part {comparator trim_tree} offset [list 0 $dy] {
    set missing [lmap name [dict get $wanted $part] {expr {[dict exists $pins $part $name] ? [continue] : $name}}]
    if {[llength $missing]} {
        liftree::fail "$part.pins holds no port [join $missing {, }]"
    }
    foreach name [dict get $wanted $part] {
        lassign [lindex [dict get $pins $part $name] 0] layer x0 y0 x1 y1
        liftree::pin $name $layer $x0 [expr {$y0 + $offset}] $x1 [expr {$y1 + $offset}]
        liftree::rect $layer $x0 [expr {$y0 + $offset}] $x1 [expr {$y1 + $offset}]
    }
}
liftree::pin VSS metal1 -$ring_half $dy [expr {-$ring_half + $ring_width}] [expr {$dy + $ring_width}]

# Label the ports and write the cell; the parts stay subcells
load $cell -silent
liftree::label_ports $order
liftree::write_views $cell $out cells/slice/slice.tcl $order [list \
    "Xcomparator INP INN REFP REFN CLK OUTP OUTN READY VDD VSS comparator" \
    "Xtree [join [lrange $order 2 40]] REFP REFN VDD VSS trim_tree"]
exit 0
