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
