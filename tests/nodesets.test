package require tcltest
namespace import ::tcltest::test ::tcltest::configure
configure -verbose {} -singleproc 1

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases nodesets]
source [file join $root tools nodesets.tcl]

set passed 0
set failed 0

proc case {name body result} {
    global passed failed
    set before $::tcltest::numTests(Failed)
    test nodesets.$name {} -body [list uplevel #0 $body] -result $result
    if {$::tcltest::numTests(Failed) > $before} {
        incr failed
        puts "not ok nodesets.$name"
    } else {
        incr passed
        puts "ok nodesets.$name"
    }
}

proc outcome {script} {
    if {[catch {uplevel #0 $script} message]} {
        return "error: $message"
    }
    return $message
}

# READING
case last_row {
    dict get [::kurfold::nodesets::read_nodes [file join $cases good.txt]] xdut.n2
} 4.100000000000e-01

case node_names {
    dict keys [::kurfold::nodesets::read_nodes [file join $cases good.txt]]
} {bench iin iref xdut.a1 xdut.n2}

case missing_file {
    string match "error: nodesets: * was not written" [outcome {::kurfold::nodesets::read_nodes [file join $cases none.txt]}]
} 1

case header_only {
    string match "error: nodesets: * holds no rows" [outcome {::kurfold::nodesets::read_nodes [file join $cases header_only.txt]}]
} 1

case short_row {
    string match "error: nodesets: the last row * has 6 fields, the header 7" \
        [outcome {::kurfold::nodesets::read_nodes [file join $cases short_row.txt]}]
} 1

case nan_value {
    outcome {::kurfold::nodesets::read_nodes [file join $cases nan.txt]}
} "error: nodesets: node xdut.a1 holds 'nan'"

case not_a_temperature_sweep {
    string match "error: nodesets: * is not a temperature sweep*" \
        [outcome {::kurfold::nodesets::read_nodes [file join $cases not_temp.txt]}]
} 1

case wrong_end_temperature {
    string match "error: nodesets: * ends at -2.4* C, not -25 C" \
        [outcome {::kurfold::nodesets::read_nodes [file join $cases wrong_end.txt]}]
} 1

case iref_missing {
    string match "error: nodesets: * lacks the nodes iin and iref" \
        [outcome {::kurfold::nodesets::read_nodes [file join $cases no_iref.txt]}]
} 1

case bracketed_name {
    string match "error: nodesets: * has the column 'v(xdut.a1)', not a node" \
        [outcome {::kurfold::nodesets::read_nodes [file join $cases bracketed.txt]}]
} 1

# TEXT
case lines_of_six {
    set nodes {}
    foreach k {1 2 3 4 5 6 7} {
        dict set nodes n$k 0.$k
    }
    lrange [split [::kurfold::nodesets::text $nodes] \n] 1 2
} {{.nodeset v(n1)=0.1 v(n2)=0.2 v(n3)=0.3 v(n4)=0.4 v(n5)=0.5 v(n6)=0.6} {.nodeset v(n7)=0.7}}

case missing_netlist {
    string match "error: nodesets: no netlist *" [outcome {::kurfold::nodesets::run [file join $cases none.spice] /dev/null}]
} 1

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
