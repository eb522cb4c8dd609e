package require tcltest
namespace import ::tcltest::test ::tcltest::configure
configure -verbose {} -singleproc 1

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require kurfold

set passed 0
set failed 0

proc case {name body result} {
    global passed failed
    set before $::tcltest::numTests(Failed)
    test netlist.$name {} -body [list uplevel #0 $body] -result $result
    if {$::tcltest::numTests(Failed) > $before} {
        incr failed
        puts "not ok netlist.$name"
    } else {
        incr passed
        puts "ok netlist.$name"
    }
}

proc outcome {script} {
    if {[catch {uplevel #0 $script} message]} {
        return "error: $message"
    }
    return $message
}

# Instance lines of a subckt, without comments
proc instances {text} {
    lmap line [split [string trim $text] \n] {
        expr {[string match X* $line] ? $line : [continue]}
    }
}

# Total width in um of the instances whose line matches pattern, from their w= fields
proc width {text pattern} {
    set total 0.0
    foreach line [instances $text] {
        if {[string match $pattern $line] && [regexp {w=([0-9.]+)u} $line -> w]} {
            set total [expr {$total + $w}]
        }
    }
    return [format %.4g $total]
}

# DEVICE
case device_one_segment {
    instances [kurfold::device_netlist d {type n w 0.34 l 0.13 nf 3}]
} {{XM D G S B sg13_lv_nmos w=1.02u l=0.13u}}

case device_two_segments {
    instances [kurfold::device_netlist d {type p w 0.5 l 10.01 nf 2}]
} {{XM_1_1 D G M_1_1 B sg13_lv_pmos w=0.5u l=5.005u} {XM_1_2 M_1_1 G S B sg13_lv_pmos w=0.5u l=5.005u} {XM_2_1 D G M_2_1 B sg13_lv_pmos w=0.5u l=5.005u} {XM_2_2 M_2_1 G S B sg13_lv_pmos w=0.5u l=5.005u}}

case device_refused {
    outcome {kurfold::device_netlist d {type n w 0.335 l 1}}
} {error: kurfold: w 0.335 um is below 0.34 um, the contact strip with its drain via (Cnt.c, V1.c1)}

# MIRROR ARRAY
set array {type n unit {w 1 l 2} devices {IN 4 A 2 B 6} rows 2}

case array_ports {
    list [kurfold::mirror_array_ports $array] \
        [kurfold::mirror_array_ports [dict replace $array type p cascode {w 1 l 0.5}]]
} {{IN A B G VSS} {IN A B G CAS VDD}}

# Two rows of six with a ring of dummy rows: 8 x 4 sites less 12 units
case array_dummies_ring {
    width [kurfold::mirror_array_netlist a $array] {XDUMMY VSS VSS VSS VSS *}
} 20

# One row: a dummy at each end only
case array_dummies_one_row {
    width [kurfold::mirror_array_netlist a [dict replace $array rows 1]] {XDUMMY *}
} 2

# 4 + 2 + 5 units in one row of 11 leave no spare. In three rows the odd device needs an odd
# number of columns, so 3 x 5 sites leave four spares, on G
case array_spare {
    set odd [dict replace $array devices {IN 4 A 2 B 5}]
    list [width [kurfold::mirror_array_netlist a [dict replace $odd rows 1]] {XSPARE *}] \
        [width [kurfold::mirror_array_netlist a [dict replace $odd rows 3]] {XSPARE VSS G VSS VSS *}]
} {0 4}

case array_units_and_cascodes {
    set text [kurfold::mirror_array_netlist a [dict replace $array cascode {w 1 l 0.5}]]
    list [width $text {XUB XB G VSS VSS *}] [width $text {XCB B CAS XB VSS *}]
} {6 6}

# A 40 um unit is four 10 um segments, one stack a unit
case array_segments {
    llength [lsearch -all [instances [kurfold::mirror_array_netlist a \
        [dict replace $array unit {w 1 l 40}]]] XUA_*]
} 8

case array_refused {
    outcome {kurfold::mirror_array_netlist a [dict replace $array devices {A 4 G 2}]}
} {error: kurfold: device name 'G' is taken by a pin or key of the array}

# CASCODE MIRROR
set mirror {type p outputs {3 1} mirror {w 2 l 6 nf 2} cascode {w 1 l 1 nf 4} amp {w 1 l 2 nf 2} load {w 0.5 l 3} tap {w 0.5 l 6}}

case mirror_ports {
    kurfold::cascode_mirror_ports $mirror
} {IN OUT1 OUT2 VDD VSS}

# Output 1 at ratio 3 has 3 x 2 mirror fingers and 3 x 4 cascode fingers
case mirror_ratios {
    set text [kurfold::cascode_mirror_netlist m $mirror]
    list [width $text {XM0 X0 IN VDD VDD *}] [width $text {XM1 X1 IN VDD VDD *}] \
        [width $text {XC1 OUT1 A1 X1 VDD *}] [width $text {XC2 OUT2 A2 X2 VDD *}]
} {4 12 12 4}

case mirror_loads_other_type {
    set text [kurfold::cascode_mirror_netlist m $mirror]
    list [width $text {XP1 A1 VB VSS VSS sg13_lv_nmos *}] [width $text {XB VB VB VSS VSS sg13_lv_nmos *}] \
        [width $text {XA1 A1 X1 VDD VDD sg13_lv_pmos *}] [width $text {XT VB IN VDD VDD sg13_lv_pmos *}]
} {0.5 0.5 2 0.5}

case mirror_refused {
    outcome {kurfold::cascode_mirror_netlist m [dict replace $mirror amp {w 0.335 l 1}]}
} {error: kurfold: amp w 0.335 um is below 0.34 um, the contact strip with its drain via (Cnt.c, V1.c1)}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
