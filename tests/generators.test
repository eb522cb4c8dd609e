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
test device.segment_past {10.005 um would need 5.0025 um segments, off the grid} -body {
    rejected {kurfold::device {type n w 1 l 10.005}} "*does not split into 2 equal segments*"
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
test cascode_mirror.type_past {no such mirror} -body {
    rejected [list kurfold::cascode_mirror [dict replace $small type q]] "*type 'q'*"
} -result rejected

cleanupTests
