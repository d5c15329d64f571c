# liftree generator entry for batch Magic

set here [file dirname [file normalize [info script]]]
source $here/lib.tcl

foreach variable {LIFTREE_GENERATOR LIFTREE_CELL LIFTREE_OUT LIFTREE_RCFILE} {
    if {![info exists env($variable)]} {
        puts stderr "run.tcl: $variable is not set; call generators/gencell"
        exit 1
    }
}
set liftree::generator $env(LIFTREE_GENERATOR)
set cell $env(LIFTREE_CELL)
set out [file normalize $env(LIFTREE_OUT)]
set words [expr {[info exists env(LIFTREE_PARAMS)] ? $env(LIFTREE_PARAMS) : ""}]

foreach {what name} [list "cell name" $cell "generator name" $liftree::generator] {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        liftree::fail "$what '$name' is not a plain identifier"
    }
}

# Remove stale outputs before anything else can fail
liftree::remove_outputs $out $cell

# Refuse any technology but the kit's
liftree::require_kit $env(LIFTREE_RCFILE)

set source [file join $here $liftree::generator.tcl]
if {![file exists $source]} {
    liftree::fail "no generator file $source"
}
source $source

# Draw into a scratch cell, then write the flattened cell
load liftree_scratch -silent
set values [liftree::parameters [set liftree::${liftree::generator}_parameters] $words]
# Leave quiet parameters out of the title while they keep their defaults
set shown $values
foreach row [set liftree::${liftree::generator}_parameters] {
    lassign $row key kind default quiet
    if {$quiet eq "quiet" && [dict get $values $key] eq $default} {
        set shown [dict remove $shown $key]
    }
}
if {[catch {
    liftree::$liftree::generator $values
    liftree::finish $cell $out "drawn by generators/$liftree::generator.tcl with $shown"
} message]} {
    liftree::remove_outputs $out $cell
    liftree::fail "drawing failed: $message"
}
puts "$liftree::generator: wrote $cell into $out"
exit 0
