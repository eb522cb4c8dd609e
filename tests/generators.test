package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error} -singleproc 1

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require kurfold

set cellcount 0

# Each case draws into a new, empty cell
proc fresh {} {
    global cellcount
    incr cellcount
    ::magic::load case$cellcount
    ::magic::snap internal
}

proc drawn_layers {} {
    ::magic::box values -500um -500um 500um 500um
    ::magic::select area
    set layers [lindex [::magic::what -list] 0]
    ::magic::select clear
    return $layers
}

# Runs a generator call; returns the error message (empty when it drew) and the layers left behind
proc attempt {script} {
    fresh
    set failed [catch {uplevel #0 $script} message]
    return [list [expr {$failed ? $message : ""}] [drawn_layers]]
}

proc rejected {script pattern} {
    lassign [attempt $script] message layers
    if {$message eq ""} {
        return "drew without error"
    }
    if {![string match $pattern $message]} {
        return "wrong message: $message"
    }
    if {[llength $layers] > 0} {
        return "drew $layers before rejecting"
    }
    return rejected
}

proc drawn {script} {
    lassign [attempt $script] message layers
    if {$message ne ""} {
        return "rejected: $message"
    }
    if {[llength $layers] == 0} {
        return "nothing drawn"
    }
    return drawn
}

# DEVICE
test device.w_inside {finger width at the smallest drawable value} -body {
    drawn {kurfold::device {type n w 0.34 l 0.13}}
} -result drawn
test device.w_past {finger width 5 nm below it} -body {
    rejected {kurfold::device {type n w 0.335 l 0.13}} "*w 0.335 um*Cnt.c*V1.c1*"
} -result rejected
test device.l_inside {minimum channel length} -body {
    drawn {kurfold::device {type p w 1 l 0.13}}
} -result drawn
test device.l_past {channel length below Gat.a1} -body {
    rejected {kurfold::device {type p w 1 l 0.125}} "*l 0.125 um*Gat.a1*"
} -result rejected
test device.grid_inside {width on the 5 nm grid} -body {
    drawn {kurfold::device {type n w 0.345 l 0.13}}
} -result drawn
test device.grid_past {width off the 5 nm grid} -body {
    rejected {kurfold::device {type n w 0.343 l 0.13}} "*w 0.343 um is off the 5 nm grid*"
} -result rejected
test device.nf_inside {one finger} -body {
    drawn {kurfold::device {type n w 1 l 1 nf 1}}
} -result drawn
test device.nf_past {no fingers} -body {
    rejected {kurfold::device {type n w 1 l 1 nf 0}} "*nf '0'*"
} -result rejected
test device.nf_garbled {finger count that is not a number} -body {
    rejected {kurfold::device {type n w 1 l 1 nf two}} "*nf 'two'*"
} -result rejected
test device.segment_inside {10.01 um splits into two 5.005 um segments} -body {
    drawn {kurfold::device {type n w 1 l 10.01}}
} -result drawn
test device.segment_odd {10.005 um cannot halve on the grid, so it takes three 3.335 um segments} -body {
    lassign [attempt {kurfold::device {type n w 1 l 10.005}}] message
    list $message [dict get [kurfold::device_check {type n w 1 l 10.005}] segments]
} -result {{} 3}
test device.segment_three {12.825 um splits into three 4.275 um segments} -body {
    lassign [attempt {set ::drawn [kurfold::device {type n w 1 l 12.825}]}] message
    list $message [dict get $::drawn segments] [dict get $::drawn seglength]
} -result {{} 3 4275}
test device.segment_seven {23.87 um first splits evenly at seven 3.41 um segments} -body {
    lassign [attempt {set ::drawn [kurfold::device {type p w 1 l 23.87}]}] message
    list $message [dict get $::drawn segments] [dict get $::drawn seglength]
} -result {{} 7 3410}
test device.segment_prime {10.015 um is 2003 grid steps, a prime, so no count up to 16 splits it} -body {
    rejected {kurfold::device {type n w 1 l 10.015}} "*l 10.015 um does not split into 2 to 16 equal segments on the 5 nm grid (Grid)*"
} -result rejected
test device.segment_most {160 um is sixteen 10 um segments, the most drawn} -body {
    lassign [attempt {set ::drawn [kurfold::device {type n w 1 l 160}]}] message
    list $message [dict get $::drawn segments]
} -result {{} 16}
test device.segment_beyond {160.005 um would need seventeen segments} -body {
    rejected {kurfold::device {type n w 1 l 160.005}} "*needs more than 16 segments of at most 10.0 um*"
} -result rejected
test device.type_past {a kind the library does not draw} -body {
    rejected {kurfold::device {type x w 1 l 1}} "*type 'x'*"
} -result rejected
test device.unknown_parameter {a misspelt parameter} -body {
    rejected {kurfold::device {type n w 1 l 1 width 2}} "*no parameter 'width'*"
} -result rejected
test device.missing_parameter {no length given} -body {
    rejected {kurfold::device {type n w 1}} "*needs parameter 'l'*"
} -result rejected
test device.garbled_number {a width that is not a number} -body {
    rejected {kurfold::device {type n w 1u l 1}} "*w '1u' is not a number*"
} -result rejected

# Long channels come out as series segments that add up to the drawn length
proc extracted_devices {name script} {
    global root
    set folder [file join $root build run generators]
    file mkdir $folder
    ::magic::load $name
    ::magic::snap internal
    uplevel #0 $script
    set here [pwd]
    cd $folder
    ::magic::extract all
    ::magic::ext2spice lvs
    ::magic::ext2spice -o $name.spice
    cd $here
    set devices {}
    set stream [open [file join $folder $name.spice]]
    foreach line [split [read $stream] \n] {
        if {[regexp {^X\S+ (\S+) (\S+) (\S+) \S+ sg13_lv_[np]mos .*\yl=([0-9.]+)u} $line -> d g s l]} {
            lappend devices [list $d $s $l]
        }
    }
    close $stream
    return $devices
}

test generators.segmented_length {a 16 um device extracts as two 8 um devices in series} -body {
    set devices [extracted_devices segmented {kurfold::device {type n w 1 l 16}}]
    set total 0.0
    foreach device $devices {
        set total [expr {$total + [lindex $device 2]}]
    }
    lassign $devices first second
    set shared [expr {[lindex $first 0] in [lrange $second 0 1] || [lindex $first 1] in [lrange $second 0 1]}]
    list [llength $devices] [format %.3f $total] $shared
} -result {2 16.000 1}
test generators.unsegmented_length {a 10 um device stays one device} -body {
    set devices [extracted_devices unsegmented {kurfold::device {type n w 1 l 10}}]
    list [llength $devices] [lindex $devices 0 2]
} -result {1 10}

# GUARD RING
test guard_ring.tie_single {a row just too short for two cuts a contact space apart has one in its middle} -body {
    kurfold::tie_steps 335
} -result 165
test guard_ring.tie_two {a row just long enough for two} -body {
    kurfold::tie_steps 340
} -result {0 340}
test guard_ring.tie_pitch {cuts at most 2 um apart: 2 um of span takes two, 5 nm more takes three} -body {
    list [kurfold::tie_steps 2000] [kurfold::tie_steps 2005]
} -result {{0 2000} {0 1000 2005}}
test guard_ring.width_inside {one contact row} -body {
    drawn {kurfold::guard_ring {type p box {0 0 2 2} width 0.3}}
} -result drawn
test guard_ring.width_past {narrower than a contact row} -body {
    rejected {kurfold::guard_ring {type p box {0 0 2 2} width 0.295}} "*width 0.295 um*Cnt.c*"
} -result rejected
test guard_ring.box_inside {hole as wide as an n-well} -body {
    drawn {kurfold::guard_ring {type n box {0 0 0.62 0.62}}}
} -result drawn
test guard_ring.box_past {hole 5 nm narrower} -body {
    rejected {kurfold::guard_ring {type n box {0 0 0.615 0.62}}} "*NW.a*"
} -result rejected
test guard_ring.box_garbled {three corners given} -body {
    rejected {kurfold::guard_ring {type n box {0 0 2}}} "*box '0 0 2'*"
} -result rejected
test guard_ring.type_past {no such ring} -body {
    rejected {kurfold::guard_ring {type x box {0 0 2 2}}} "*type 'x'*"
} -result rejected

test guard_ring.strap_inside {a strap that leaves exactly an n-well width of hole on both sides} -body {
    drawn {kurfold::guard_ring {type p box {0 0 4 1.54} straps {0.62}}}
} -result drawn
test guard_ring.strap_past {a strap 5 nm too low} -body {
    rejected {kurfold::guard_ring {type p box {0 0 4 1.54} straps {0.615}}} "*strap at 0.615 um leaves less than 0.62 um*NW.a*"
} -result rejected
test guard_ring.strap_top_past {a strap 5 nm too high} -body {
    rejected {kurfold::guard_ring {type n box {0 0 4 1.54} straps {0.625}}} "*strap at 0.625 um*NW.a*"
} -result rejected
test guard_ring.strap_garbled {a strap position that is not a number} -body {
    rejected {kurfold::guard_ring {type p box {0 0 4 4} straps {one}}} "*straps 'one' is not a number*"
} -result rejected

# Farthest active from the ties below and above, which places the straps of a mirror
test cascode_mirror.farthest_low {a span near the lower tie is measured from it} -body {
    kurfold::farthest {{1000 3000}} 0 10000
} -result 3000
test cascode_mirror.farthest_high {a span near the upper tie is measured from it} -body {
    kurfold::farthest {{7000 9500}} 0 10000
} -result 3000
test cascode_mirror.farthest_order {the worse of two unequal spans wins in either order} -body {
    list [kurfold::farthest {{1000 2000} {6000 9000}} 0 10000] [kurfold::farthest {{6000 9000} {1000 2000}} 0 10000]
} -result {4000 4000}
test cascode_mirror.farthest_middle {a span across the middle is half the gap from each tie} -body {
    kurfold::farthest {{4000 6000}} 0 10000
} -result 5000.0

# CASCODE MIRROR
set small {type n outputs {1} mirror {w 1 l 1} cascode {w 1 l 0.5} amp {w 1 l 1} load {w 1 l 1} tap {w 0.5 l 1}}

test cascode_mirror.ratio_inside {one output at ratio 1} -body {
    drawn [list kurfold::cascode_mirror $small]
} -result drawn
test cascode_mirror.ratio_past {an output at ratio 0} -body {
    rejected [list kurfold::cascode_mirror [dict replace $small outputs {1 0}]] "*ratio '0'*"
} -result rejected
test cascode_mirror.outputs_past {no outputs} -body {
    rejected [list kurfold::cascode_mirror [dict replace $small outputs {}]] "*at least one ratio*"
} -result rejected
test cascode_mirror.tap_length_past {a tap longer than the mirror devices} -body {
    rejected [list kurfold::cascode_mirror [dict replace $small tap {w 0.5 l 1.005}]] "*tap l must equal mirror l*"
} -result rejected
test cascode_mirror.load_past {a load below the smallest finger, checked before anything is drawn} -body {
    rejected [list kurfold::cascode_mirror [dict replace $small load {w 0.335 l 1}]] "*w 0.335 um*"
} -result rejected
test cascode_mirror.part_named {an error of each part's size names the part} -body {
    set named {}
    foreach part {mirror cascode amp load tap} {
        if {[rejected [list kurfold::cascode_mirror [dict replace $small $part {w 0.335 l 1}]] \
                "kurfold: $part w 0.335 um is below*"] eq "rejected"} {
            lappend named $part
        }
    }
    set named
} -result {mirror cascode amp load tap}
test cascode_mirror.lu_inside {the widest NMOS row that straps keep within 20 um of a substrate tie} -body {
    drawn [list kurfold::cascode_mirror [dict replace $small mirror {w 38.02 l 1} tap {w 0.5 l 1}]]
} -result drawn
test cascode_mirror.lu_past {an NMOS row 5 nm wider} -body {
    rejected [list kurfold::cascode_mirror [dict replace $small mirror {w 38.025 l 1}]] "*mirror w 38.025 um is wider than 38.02 um*20.0 um of a tie (LU.b)*"
} -result rejected
test cascode_mirror.lu_load_past {a PMOS load row 5 nm too wide, held to the n-well tie rule} -body {
    rejected [list kurfold::cascode_mirror [dict replace $small load {w 38.025 l 1}]] "*load w 38.025 um*(LU.a)*"
} -result rejected
test cascode_mirror.type_past {no such mirror} -body {
    rejected [list kurfold::cascode_mirror [dict replace $small type q]] "*type 'q'*"
} -result rejected

# MIRROR ARRAY
set scaler_devices {REF 32 L1 6 L2 8 L3 10 L4 12 L5 14 L6 16 L7 18 Y1 4 Y2 4 Y3 4 Y4 4 Y5 4 Y6 4 Y7 4}
set pair [dict create type n unit {w 1 l 1} devices {A 4 B 2} rows 2]

# Largest distance in nm of any device's centroid from the centre of all sites
proc centroid_offset {pins} {
    lassign [dict get $pins centre] cx cy
    set worst 0
    dict for {name sites} [dict get $pins units] {
        set sx 0.0
        set sy 0.0
        foreach site $sites {
            set sx [expr {$sx + [lindex $site 0]}]
            set sy [expr {$sy + [lindex $site 1]}]
        }
        set count [llength $sites]
        set worst [expr {max($worst, abs($sx / $count - $cx), abs($sy / $count - $cy))}]
    }
    return $worst
}

proc centred {params} {
    fresh
    set pins [kurfold::mirror_array $params]
    puts [kurfold::mirror_array_map [dict get $pins layout]]
    set offset [centroid_offset $pins]
    if {$offset > [kurfold::rules::rule grid]} {
        return "centroid $offset nm from the centre"
    }
    return centred
}

test mirror_array.centroid_scaler {every device of the scaler has its centroid at the centre} -body {
    centred [dict create type n unit {w 2 l 40} devices $scaler_devices rows 8]
} -result centred
test mirror_array.centroid_one_odd {one odd device takes the centre site of three rows} -body {
    centred [dict create type n unit {w 1 l 1} devices {A 3 B 4 C 2} rows 3]
} -result centred
test mirror_array.centroid_spare {an odd number of spare sites leaves the centre to a spare} -body {
    centred [dict create type p unit {w 1 l 1} devices {A 4 B 4} rows 3]
} -result centred
test mirror_array.centroid_one_row {one row, no ring of dummies} -body {
    centred [dict create type n unit {w 1 l 1} devices {A 2 B 6} rows 1]
} -result centred
test mirror_array.centroid_check {a unit moved by one grid step puts its device off the centre} -body {
    fresh
    set pins [kurfold::mirror_array $pair]
    set units [dict get $pins units]
    set sites [dict get $units B]
    lset sites 0 0 [expr {[lindex $sites 0 0] + 2 * [kurfold::rules::rule grid] * [llength $sites]}]
    dict set pins units [dict replace $units B $sites]
    expr {[centroid_offset $pins] > [kurfold::rules::rule grid]}
} -result 1
test mirror_array.place_spread {no device of the scaler keeps all its units in one row} -body {
    set c [kurfold::mirror_array_check [dict create type n unit {w 2 l 40} devices $scaler_devices rows 8]]
    set grid [kurfold::mirror_array_place $c]
    set bunched {}
    foreach {name count} $scaler_devices {
        set rows 0
        foreach row $grid {
            if {$name in $row} {
                incr rows
            }
        }
        if {$rows < 2} {
            lappend bunched $name
        }
    }
    set bunched
} -result {}
test mirror_array.odd_two_past {two odd devices, the second one named} -body {
    rejected [list kurfold::mirror_array [dict replace $pair devices {A 3 B 5}]] "*device 'B' has an odd unit count, and so has 'A'*no common centroid*"
} -result rejected
test mirror_array.odd_even_rows_past {one odd device in two rows} -body {
    rejected [list kurfold::mirror_array [dict replace $pair devices {A 3 B 4}]] "*device 'A' has an odd unit count*not 2*"
} -result rejected
test mirror_array.rows_inside {as many rows as units} -body {
    drawn [list kurfold::mirror_array [dict replace $pair rows 6]]
} -result drawn
test mirror_array.rows_past {one row more than units} -body {
    rejected [list kurfold::mirror_array [dict replace $pair rows 7]] "*rows '7'*1 to the 6 units*"
} -result rejected
test mirror_array.count_past {a device of no units} -body {
    rejected [list kurfold::mirror_array [dict replace $pair devices {A 4 B 0}]] "*device 'B' has unit count '0'*"
} -result rejected
test mirror_array.name_past {a device name that is no pin name} -body {
    rejected [list kurfold::mirror_array [dict replace $pair devices {A 4 2B 2}]] "*device name '2B'*"
} -result rejected
test mirror_array.name_twice {a device named twice} -body {
    rejected [list kurfold::mirror_array [dict replace $pair devices {A 4 A 2}]] "*device 'A' is named twice*"
} -result rejected
test mirror_array.name_pin_past {a device named after a pin of the array} -body {
    set refused {}
    foreach name {G CAS VSS VDD g vss bbox units centre layout ring} {
        if {[rejected [list kurfold::mirror_array [dict replace $pair devices [list A 4 $name 2]]] \
                "*device name '$name' is taken by a pin or key of the array*"] eq "rejected"} {
            lappend refused $name
        }
    }
    set refused
} -result {G CAS VSS VDD g vss bbox units centre layout ring}
test mirror_array.name_case_twice {two device names that differ only in case, as SPICE reads them} -body {
    rejected [list kurfold::mirror_array [dict replace $pair devices {A 4 a 2}]] "*device 'a' is named twice*"
} -result rejected
test mirror_array.unit_named {an error of the unit's size names the unit} -body {
    rejected [list kurfold::mirror_array [dict replace $pair unit {w 1 l 0.1}]] "kurfold: unit l 0.1 um is below*"
} -result rejected
test mirror_array.cascode_named {an error of the cascode's size names the cascode} -body {
    rejected [list kurfold::mirror_array [dict replace $pair cascode {w 0.335 l 1}]] "kurfold: cascode w 0.335 um is below*"
} -result rejected
test mirror_array.devices_past {a name without a count} -body {
    rejected [list kurfold::mirror_array [dict replace $pair devices {A 4 B}]] "*pairs of name and unit count*"
} -result rejected
test mirror_array.unit_past {a unit below the smallest finger, checked before anything is drawn} -body {
    rejected [list kurfold::mirror_array [dict replace $pair unit {w 0.335 l 1}]] "*w 0.335 um*"
} -result rejected
test mirror_array.lu_inside {the widest unit that keeps its active within 20 um of a tie with two tracks} -body {
    drawn [list kurfold::mirror_array [dict replace $pair unit {w 35.85 l 1}]]
} -result drawn
test mirror_array.lu_past {a unit 5 nm wider} -body {
    rejected [list kurfold::mirror_array [dict replace $pair unit {w 35.855 l 1}]] "*unit w 35.855 um with 2 drain tracks*20.0 um*(LU.b)*"
} -result rejected
test mirror_array.cascode_drawn {a cascode under every device, with the CAS pin} -body {
    fresh
    set pins [kurfold::mirror_array [dict replace $pair cascode {w 1 l 0.5}]]
    expr {[dict exists $pins CAS] && [dict exists $pins A] && [dict exists $pins B]}
} -result 1
test mirror_array.cascode_past {a cascode below the smallest finger, checked before anything is drawn} -body {
    rejected [list kurfold::mirror_array [dict replace $pair cascode {w 0.335 l 0.5}]] "*w 0.335 um*"
} -result rejected
test mirror_array.cascode_lu_inside {the widest cascode that keeps its active within 20 um of a tie with two tracks each side} -body {
    drawn [list kurfold::mirror_array [dict replace $pair cascode {w 35.32 l 0.5}]]
} -result drawn
test mirror_array.cascode_lu_past {a cascode 5 nm wider} -body {
    rejected [list kurfold::mirror_array [dict replace $pair cascode {w 35.325 l 0.5}]] "*cascode w 35.325 um with 2 tracks on each side*(LU.b)*"
} -result rejected
test mirror_array.key_past {a parameter the generator does not know} -body {
    rejected [list kurfold::mirror_array [dict replace $pair ratio 2]] "*no parameter 'ratio'*"
} -result rejected

cleanupTests
