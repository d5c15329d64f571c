# Layout script helpers

set liftree::subcells {}

# Refuse a run outside cells/layout or on another technology, and delete the views it writes
proc liftree::script_begin {cell suffixes} {
    global env
    if {![info exists env(LIFTREE_OUT)]} {
        fail "LIFTREE_OUT is not set; call cells/layout"
    }
    set out [file normalize $env(LIFTREE_OUT)]
    file delete -force {*}[lmap suffix $suffixes {file join $out $cell$suffix}]
    require_kit $env(LIFTREE_RCFILE)
    return $out
}

# Bounding box of the loaded cell in nm
proc liftree::cell_box {} {
    select top cell
    set box [lmap value [box values] {expr {int(round($value * 1000.0))}}]
    select clear
    return $box
}

# Draw a block into a cell of its own; returns its cell, bounding box, outline, tracks, pins
# and devices
proc liftree::block {name body} {
    variable subcells
    set liftree::drawn {}
    set liftree::netlist {}
    set liftree::ports {}
    load ${name}_scratch -silent
    set outline [uplevel 1 $body]
    flatten -nolabels $name
    load $name -silent
    set bbox [cell_box]
    lappend subcells $name
    return [dict create name $name bbox $bbox outline $outline tracks $liftree::drawn pins $liftree::ports \
        netlist $liftree::netlist]
}

# Label the ports of the loaded cell, numbered in the given order
proc liftree::label_ports {order} {
    variable ports
    foreach port $ports {
        lassign $port name layer x0 y0 x1 y1
        box values [um $x0] [um $y0] [um $x1] [um $y1]
        label $name c $layer
        port make [expr {[lsearch -exact $order $name] + 1}]
    }
}

# Write the cell with its blocks, its port boxes for the cells that place it, and the netlist
# it was meant to hold
proc liftree::write_views {cell out script order lines} {
    variable subcells
    variable ports
    load $cell -silent
    lassign [cell_box] x0 y0 x1 y1
    file mkdir $out
    cd $out
    foreach subcell $subcells {
        load $subcell -silent
        save $subcell
    }
    load $cell -silent
    save $cell
    gds write $cell
    set file [open $cell.pins w]
    puts $file [join $ports \n]
    close $file
    set file [open ${cell}_layout.spice w]
    puts $file "* $cell, drawn by $script"
    puts $file ".subckt $cell [join $order]"
    foreach line $lines {
        puts $file $line
    }
    puts $file ".ends $cell"
    close $file
    puts "$cell: wrote $cell into $out, [um [expr {$x1 - $x0}]] um by [um [expr {$y1 - $y0}]] um"
}
