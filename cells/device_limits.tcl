source [file join [file dirname [info script]] common.tcl]

# The device and ring generators at their smallest drawable sizes, and a channel just past one segment
start_cell device_limits
set devices {
    N1 {type n w 0.34 l 0.13}
    N2 {type n w 0.34 l 0.13 nf 3}
    N3 {type n w 0.5 l 10.01}
    P1 {type p w 0.34 l 0.13}
    P2 {type p w 0.34 l 0.13 nf 3}
    P3 {type p w 0.5 l 10.01}
}
set ports {}
set y 0.0
foreach {name params} $devices {
    if {$name eq "P1"} {
        set top $y
        set y [expr {$y + 3.0}]
    }
    set pins [kurfold::device [dict merge $params [list x 0 y $y]]]
    foreach terminal {S D G} {
        dict set all $terminal$name [dict get $pins $terminal]
        lappend ports $terminal$name
    }
    set y [expr {$y + [dict get $params w] + 1.5}]
}
set ring [kurfold::guard_ring [list type p box [list -1 -1 23 [expr {$top - 0.5}]]]]
set well [kurfold::guard_ring [list type n box [list -1 [expr {$top + 1.9}] 23 [expr {$y - 0.5}]]]]
dict set all VSS [list m1 {*}[lindex [dict get $ring rails] 0]]
dict set all VDD [list m1 {*}[lindex [dict get $well rails] 0]]
finish_cell device_limits $all [concat $ports VSS VDD]
