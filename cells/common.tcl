set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require kurfold

proc start_cell {name} {
    cellname rename (UNNAMED) $name
    load $name
    snap internal
}

proc finish_cell {name pins ports} {
    global root
    foreach port $ports {
        kurfold::label_pin $port [lindex [dict get $pins $port] 0] [lrange [dict get $pins $port] 1 end]
    }
    set order 1
    foreach port $ports {
        port $port index $order
        incr order
    }
    set out [expr {[info exists ::env(GDS_DIR)] ? $::env(GDS_DIR) : [file join $root build gds]}]
    file mkdir $out
    gds write [file join $out $name.gds]
    puts "wrote [file join $out $name.gds]"
}

# Draws a cell of cells/primitives.tcl with its pins in the order of the primitive's netlist
proc draw_primitive {name} {
    global root
    source [file join $root lib sizes.tcl]
    source [file join $root cells primitives.tcl]
    set cells [primitive_cells]
    if {![dict exists $cells $name]} {
        error "cells/primitives.tcl has no cell $name"
    }
    lassign [dict get $cells $name] primitive params
    start_cell $name
    set pins [kurfold::$primitive $params]
    finish_cell $name $pins [kurfold::${primitive}_ports $params]
    return $pins
}
