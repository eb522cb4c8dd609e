namespace eval ::kurfold::schematic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sizes_file [file join $root sizing sizes.tcl]
    variable count                          ;# drawings made so far, for their names
}

# SIZING TABLE
# The committed table is read through lib/sizes.tcl. A table given in its place replaces it whole,
# so that a key the given table lacks is not taken from the committed one.
proc ::kurfold::schematic::read_sizes {{file {}}} {
    variable root
    variable sizes_file
    set library [file join $root lib sizes.tcl]
    set default [file join $root sizing sizes.tcl]
    if {$file eq {}} {
        set file $default
    }
    foreach table [list $default $file] {
        if {![file isfile $table]} {
            error "sizing table $table is missing (make sizes)"
        }
    }
    uplevel #0 [list source $library]
    if {[file normalize $file] ne [file normalize $default]} {
        array unset ::kurfold::sizes::size
        uplevel #0 [list source $file]
    }
    set sizes_file $file
}

proc ::kurfold::schematic::segment_counts {form {devices {copy unit}}} {
    variable sizes_file
    set counts {}
    foreach device $devices {
        set key $form.$device.segments
        if {![info exists ::kurfold::sizes::size($key)]} {
            error "$sizes_file has no $key"
        }
        set count [::kurfold::size $form $device segments]
        if {![string is digit -strict $count] || [scan $count %d] < 1} {
            error "$sizes_file gives $key = $count, which is not a whole number of at least 1"
        }
        dict set counts $device [scan $count %d]
    }
    return $counts
}

# DRAWING
# Devices are given as in copier_p, and a drawing of copier_n swaps every type and rail
proc ::kurfold::schematic::create {form ports groups note {segments {}}} {
    variable count
    set sch [namespace current]::drawing[incr count]
    set $sch [dict create form $form ports $ports groups $groups note $note segments $segments \
        devices {} passives {} instances {}]
    return $sch
}

proc ::kurfold::schematic::p_form {sch} {
    upvar #0 $sch drawing
    return [expr {[dict get $drawing form] eq "copier_p"}]
}

proc ::kurfold::schematic::kind {sch kind} {
    if {[p_form $sch]} {
        return $kind
    }
    return [dict get {pmos nmos nmos pmos} $kind]
}

proc ::kurfold::schematic::rail {sch net} {
    if {[p_form $sch] || $net ni {VDD VSS}} {
        return $net
    }
    return [dict get {VDD VSS VSS VDD} $net]
}

proc ::kurfold::schematic::check_group {sch group name} {
    upvar #0 $sch drawing
    if {![dict exists [dict get $drawing groups] $group]} {
        error "$name: no group $group"
    }
}

proc ::kurfold::schematic::device {sch group name kind drain gate source bulk args} {
    upvar #0 $sch drawing
    check_group $sch $group $name
    set sizes [dict merge {ng 1 m 1} $args]
    foreach key [dict keys $sizes] {
        if {$key ni {w l ng m}} {
            error "$name: unknown size $key"
        }
    }
    foreach key {w l} {
        if {![dict exists $sizes $key]} {
            error "$name has no $key"
        }
    }
    dict lappend drawing devices [list $group $name $kind $drain $gate $source $bulk $sizes]
}

proc ::kurfold::schematic::sized {sch group name kind drain gate source bulk key {m 1}} {
    upvar #0 $sch drawing
    if {![dict exists $drawing segments $key]} {
        error "$name: no segment count for $key"
    }
    set count [dict get $drawing segments $key]

    # sizes come from the sizing table at netlist time, one device per series segment
    set size "kurfold::size [dict get $drawing form] $key"
    set width [string map [list @ $size] {tcleval([@ w]u)}]
    set length [string map [list @ $size] {tcleval([format %.6g [expr [@ l]/[@ segments].0]]u)}]
    set nodes [list $drain]
    for {set k 1} {$k < $count} {incr k} {
        lappend nodes ${name}_$k
    }
    lappend nodes $source
    for {set k 0} {$k < $count} {incr k} {
        set suffix [expr {$count > 1 ? "_s[expr {$k + 1}]" : ""}]
        device $sch $group $name$suffix $kind [lindex $nodes $k] $gate [lindex $nodes $k+1] $bulk \
            w $width l $length ng 1 m $m
    }
}

proc ::kurfold::schematic::passive {sch group name model plus minus args} {
    upvar #0 $sch drawing
    check_group $sch $group $name
    dict lappend drawing passives [list $group $name $model $plus $minus $args]
}

# A subcircuit symbol, with each pin given as {net x y} relative to the symbol's origin; pins
# on the right (positive x) take their labels flipped
proc ::kurfold::schematic::instance {sch group name symbol pins args} {
    upvar #0 $sch drawing
    check_group $sch $group $name
    dict lappend drawing instances [list $group $name $symbol $pins $args]
}

# RENDERING
proc ::kurfold::schematic::pin_label {sch lines_name x y net right} {
    upvar 1 $lines_name lines
    lappend lines "C {lab_pin.sym} $x $y 0 [expr {$right ? 1 : 0}] {name=l[llength $lines] lab=[rail $sch $net]}"
}

proc ::kurfold::schematic::render {sch} {
    upvar #0 $sch drawing
    set lines {{v {xschem version=3.4.7 file_version=1.2}} {G {}} {K {}} {V {}} {S {}} {E {}}}

    set k 0
    foreach port [dict get $drawing ports] {
        lappend lines "C {iopin.sym} -200 [expr {$k * 30}] 0 0 {name=p[incr k] lab=$port}"
    }
    set column {}
    set rows {}
    dict for {group title} [dict get $drawing groups] {
        set x [expr {[dict size $column] * 300}]
        dict set column $group $x
        dict set rows $group 0
        lappend lines "T {$title} $x -80 0 0 0.4 0.4 {}"
    }

    foreach item [dict get $drawing devices] {
        lassign $item group name kind drain gate source bulk sizes
        set x [dict get $column $group]
        set y [expr {[dict get $rows $group] * 120}]
        dict incr rows $group
        set actual [kind $sch $kind]
        set values {}
        foreach key {l w ng m} {
            set value [dict get $sizes $key]
            # tcleval sizes and subcircuit expressions in quotes must reach the netlist whole
            if {[string match *tcleval* $value] || [string match *'* $value]} {
                lappend values "$key=\"$value\""
            } else {
                lappend values $key=$value
            }
        }
        lappend lines "C {sg13g2_pr/sg13_lv_$actual.sym} $x $y 0 0\
            {name=$name [join $values] model=sg13_lv_$actual spiceprefix=X}"

        # drain above the symbol for NMOS and below it for PMOS
        set offset [expr {$actual eq "nmos" ? -30 : 30}]
        pin_label $sch lines [expr {$x + 20}] [expr {$y + $offset}] $drain 1
        pin_label $sch lines [expr {$x + 20}] [expr {$y - $offset}] $source 1
        pin_label $sch lines [expr {$x - 20}] $y $gate 0
        pin_label $sch lines [expr {$x + 20}] $y $bulk 1
    }

    foreach item [dict get $drawing passives] {
        lassign $item group name model plus minus values
        set x [expr {[dict get $column $group] + 100}]
        set y [expr {[dict get $rows $group] * 120}]
        dict incr rows $group
        set body [expr {$model eq "cap_cmim" ? "" : " body=VSS"}]
        set text [join [lmap {key value} $values {string cat $key = $value}]]
        lappend lines "C {sg13g2_pr/$model.sym} $x $y 0 0\
            {name=$name $text model=$model spiceprefix=X m=1$body}"
        pin_label $sch lines $x [expr {$y - 30}] $plus 0
        pin_label $sch lines $x [expr {$y + 30}] $minus 0
    }
    foreach item [dict get $drawing instances] {
        lassign $item group name symbol pins values
        set x [expr {[dict get $column $group] + 100}]
        set y [expr {[dict get $rows $group] * 120}]
        dict incr rows $group 2
        set attributes [string trim "name=$name [join [lmap {key value} $values {string cat $key = $value}]]"]
        lappend lines "C {$symbol} $x $y 0 0 {$attributes}"
        foreach {net dx dy} $pins {
            pin_label $sch lines [expr {$x + $dx}] [expr {$y + $dy}] $net [expr {$dx > 0}]
        }
    }
    lappend lines "T {[dict get $drawing note]} -200 -160 0 0 0.3 0.3 {}"
    return "[join $lines \n]\n"
}

# SCRIPTS
proc ::kurfold::schematic::options {script arguments {folder xschem}} {
    variable root
    set options [dict create sizes {} out [file join $root $folder] check 0]
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            --sizes - --out {
                if {![llength $arguments]} {
                    error "$option needs a value"
                }
                set arguments [lassign $arguments value]
                dict set options [string range $option 2 end] $value
            }
            --check {
                dict set options check 1
            }
            default {
                error "usage: tclsh $script \[--sizes FILE\] \[--out DIR\] \[--check\]"
            }
        }
    }
    return $options
}

proc ::kurfold::schematic::read_text {path} {
    set handle [open $path r]
    fconfigure $handle -translation lf -encoding utf-8
    set text [read $handle]
    close $handle
    return $text
}

proc ::kurfold::schematic::write_text {path text} {
    set handle [open $path w]
    fconfigure $handle -translation lf -encoding utf-8
    puts -nonewline $handle $text
    close $handle
}

# With check set nothing is written, and the result is 1 when a file differs
proc ::kurfold::schematic::emit {script folder check files} {
    set status 0
    dict for {name text} $files {
        set path [file join $folder $name]
        if {!$check} {
            write_text $path $text
        } elseif {![file isfile $path] || [read_text $path] ne $text} {
            puts "$script: $path differs from what the script draws"
            set status 1
        }
    }
    return $status
}
