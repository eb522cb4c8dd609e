namespace eval ::kurfold::sizing {

    # SUPPLY AND BIAS
    variable supply 1.2
    variable drain_set 0.6                  ;# |Vds| of every device on the gate line, V
    variable drain_margin 0.1               ;# Vdsat must stay this far below the set point
    variable gate_margin 0.2                ;# the gate driver needs this much from the far rail
    variable full_scale 5e-6                ;# largest current of one copy unit, A
    variable quarter 0.25e-6                ;# one scaler unit, A

    # FOLDS AND MISMATCH BUDGET
    variable folds {1 2 3 4 5 6 7}
    variable keep_alive 2e-6
    variable scaler_reference 32            ;# quarter units
    variable sigma_limit 30e-9              ;# 4 sigma within 120 nA
    variable window 120e-9
    variable leg_share 0.45                 ;# of the sigma budget, for the scaler leg
    variable reference_units 2              ;# copy units in the reference

    # GATE LINE
    variable line_units 11                  ;# 2 reference, 2 IX, 7 comparator copies
    variable line_settle 40e-9
    variable settle_factor 8.6              ;# t = 4.3 * 2 * Cg / gm

    # CANDIDATES, um
    variable widths {0.5 1 1.5 2 3 4 6 8 10 12}
    variable lengths {0.5 1 2 3 4 6 8 10 12 15 20 25 30 35 40}
    variable fine_steps 2                   ;# points between a coarse pick and each neighbour

    # SEGMENTS, nm
    variable grid 5
    variable longest_segment 10000
    variable most_segments 16

    # CORNERS
    variable processes {tt ss ff sf fs}
    variable temperatures {-25 27 125}
    variable mismatch_corner tt
    variable mismatch_temperature 27

    # RUNS
    variable chunk 50                       ;# circuits per netlist
    variable jobs 3                         ;# ngspice processes at once
    variable sweep_step 0.01                ;# gate sweep from 0 to the supply, V
    variable columns_per_file 60
    variable direct_tolerance 1e-3          ;# direct PSP instance against the kit subckt

    # Kit subckt defaults for ng=1, used by the direct PSP instance
    variable junction {z1 0.34e-6 wmin 0.15e-6}

    variable forms {
        copier_p {copy pmos unit nmos}
        copier_n {copy nmos unit pmos}
    }

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable build [file join $root build sizing]
    variable run_count 0
    variable mismatch {}
    variable char {}
    variable sigma {}
}

# LIMITS AND CURRENTS
proc ::kurfold::sizing::vdsat_limit {} {
    variable drain_set
    variable drain_margin
    return [expr {$drain_set - $drain_margin}]
}

proc ::kurfold::sizing::vgs_limit {} {
    variable supply
    variable gate_margin
    return [expr {$supply - $gate_margin}]
}

proc ::kurfold::sizing::fold_current {fold} {
    variable keep_alive
    return [expr {$fold * 1e-6 + $keep_alive}]
}

proc ::kurfold::sizing::copy_current {fold} {
    return [expr {[fold_current $fold] / 2.0}]
}

proc ::kurfold::sizing::copy_currents {} {
    variable folds
    return [lmap fold $folds {copy_current $fold}]
}

# Every current at which the sensitivity of a geometry is worked out, in either role
proc ::kurfold::sizing::currents {} {
    variable quarter
    return [list $quarter {*}[copy_currents]]
}

# The largest current of each role, where headroom is checked
proc ::kurfold::sizing::headroom_currents {} {
    variable quarter
    variable full_scale
    return [list $quarter $full_scale]
}

# SEGMENTS
# Smallest count from ceil(l / 10 um) to 16 whose segment lies on the grid, or 0 for none
proc ::kurfold::sizing::segments {length} {
    variable grid
    variable longest_segment
    variable most_segments
    set nm [expr {round($length * 1000.0)}]
    if {abs($length * 1000.0 - $nm) > 1e-6 || $nm <= 0 || $nm % $grid != 0} {
        return 0
    }
    set fewest [expr {($nm + $longest_segment - 1) / $longest_segment}]
    for {set count $fewest} {$count <= $most_segments} {incr count} {
        if {$nm % ($count * $grid) == 0} {
            return $count
        }
    }
    return 0
}

proc ::kurfold::sizing::on_grid {value} {
    variable grid
    return [plain [expr {round($value * 1000.0 / $grid) * $grid / 1000.0}]]
}

# KIT MISMATCH COEFFICIENTS
proc ::kurfold::sizing::mismatch_library {} {
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moslv_mismatch.lib]
}

proc ::kurfold::sizing::read_mismatch {file} {
    if {![file readable $file]} {
        error "sizing: mismatch library $file is missing"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    set result {}
    foreach type {nmos pmos} {
        foreach name {delvto factuo dw dl} {
            set pattern "^\\s*\\.param\\s+sg13g2_lv_${type}_${name}_mm\\s*=\\s*(\\S+)"
            if {![regexp -line -nocase $pattern $text -> value] || ![number $value]} {
                error "sizing: sg13g2_lv_${type}_${name}_mm is missing or not a number in $file"
            }
            dict set result $type $name $value
        }
    }
    return $result
}

proc ::kurfold::sizing::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# NETLIST PIECES
# Every device has its source and bulk at ground, and the PMOS bench is the NMOS one mirrored
# below ground, so the gate sweep drives both types from off to the full supply.
proc ::kurfold::sizing::polarity {type} {
    return [expr {$type eq "nmos" ? 1 : -1}]
}

proc ::kurfold::sizing::drain_voltage {type} {
    variable drain_set
    return [expr {[polarity $type] * $drain_set}]
}

proc ::kurfold::sizing::gate_node {type} {
    return [expr {$type eq "nmos" ? "gate" : "gate_p"}]
}

proc ::kurfold::sizing::um {value} {
    return [format %.9gu $value]
}

# A device drawn as series segments, drain side first. A change alters one segment:
# w or l on the kit subckt, delvto or factuo on the direct PSP instance.
proc ::kurfold::sizing::device_lines {name type w l segments drain gate {direct 0} {change {}}} {
    set length [expr {double($l) / $segments}]
    set lines {}
    for {set k 1} {$k <= $segments} {incr k} {
        set top [expr {$k == 1 ? $drain : "${name}_[expr {$k - 1}]"}]
        set bottom [expr {$k == $segments ? "0" : "${name}_$k"}]
        set params [dict create w $w l $length]
        if {$direct} {
            dict set params delvto 0
            dict set params factuo 1
        }
        if {[dict size $change] && [dict get $change segment] == $k} {
            set param [dict get $change param]
            dict set params $param [expr {[dict get $params $param] + [dict get $change delta]}]
        }
        set text "X${name}_$k $top $gate $bottom 0"
        append text [expr {$direct ? " direct_$type" : " sg13_lv_$type"}]
        append text " w=[um [dict get $params w]] l=[um [dict get $params l]]"
        if {$direct} {
            append text " delvto=[format %.9g [dict get $params delvto]] factuo=[format %.9g [dict get $params factuo]]"
        } else {
            append text " ng=1 m=1"
        }
        lappend lines $text
    }
    return $lines
}

proc ::kurfold::sizing::device_vector {name type segment op} {
    return "@n.x${name}_$segment.nsg13_lv_$type\[$op\]"
}

# One device with its own drain source at the set point, on the swept gate
proc ::kurfold::sizing::swept_device {name type w l segments {direct 0} {change {}}} {
    set lines [list "V$name ${name}d 0 [drain_voltage $type]"]
    lappend lines {*}[device_lines $name $type $w $l $segments ${name}d [gate_node $type] $direct $change]
    return $lines
}

proc ::kurfold::sizing::direct_subckt {type} {
    variable junction
    set z1 [dict get $junction z1]
    set wmin [dict get $junction wmin]
    return [list \
        ".subckt direct_$type d g s b w=1u l=1u delvto=0 factuo=1 ng=1 m=1 rfmode=0 pre_layout=1 z1=$z1 wmin=$wmin" \
        ".include sg13g2_moslv_parm.lib" \
        "N1 d g s b sg13g2_lv_${type}_psp w=w l=l nf=1 mult=1" \
        "+ as='max(w,wmin)*z1' ad='max(w,wmin)*z1' ps='2*(max(w,wmin)+z1)' pd='2*(max(w,wmin)+z1)'" \
        "+ dta=0 ngcon=2 delvto=delvto factuo=factuo" \
        ".ends"]
}

proc ::kurfold::sizing::result_files {temperature names} {
    variable columns_per_file
    set count [expr {([llength $names] + $columns_per_file - 1) / $columns_per_file}]
    set files {}
    for {set part 1} {$part <= $count} {incr part} {
        lappend files results_${temperature}_$part.txt
    }
    return $files
}

# A netlist that runs the analysis at every temperature and writes the named vectors in
# tables of at most $columns_per_file columns. The analysis is a gate sweep unless given, and the
# bias at each current is interpolated from it: netlists holding tens of current-forcing loops
# (drain sense to gate) failed to converge, even from nodesets, while a sweep steps from its
# last solution. An abstol below 1e-11 made the first point of sweeps of wide devices fail
# gmin stepping without changing any result.
proc ::kurfold::sizing::deck {title library body temperatures names {analysis {}} {options {}}} {
    variable supply
    variable sweep_step
    variable columns_per_file
    if {$analysis eq ""} {
        set analysis "dc Vgate 0 $supply $sweep_step"
    }
    set lines [list $title ".lib cornerMOSlv.lib $library" {*}$options \
        "Vgate gate 0 0" "Egate gate_p 0 gate 0 -1" {*}$body]
    for {set first 0} {$first < [llength $names]} {incr first $columns_per_file} {
        lappend lines ".save [join [lrange $names $first [expr {$first + $columns_per_file - 1}]]]"
    }
    lappend lines ".option reltol=1e-6 vntol=1e-9 abstol=1e-11" ".control" \
        "set wr_singlescale" "set wr_vecnames" "set numdgt=10"
    foreach temperature $temperatures {
        lappend lines "option temp=$temperature" $analysis
        set first 0
        foreach file [result_files $temperature $names] {
            set group [lrange $names $first [expr {$first + $columns_per_file - 1}]]
            lappend lines "wrdata $file [join $group]"
            incr first $columns_per_file
        }
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# CIRCUITS
# A circuit is a dict: name type w l segments
proc ::kurfold::sizing::char_circuit {circuit} {
    dict with circuit {}
    set lines [swept_device $name $type $w $l $segments]
    set names [list "i(v$name)"]
    if {$segments > 1} {
        lappend names "v(${name}_1)"
    }
    lappend names [device_vector $name $type 1 vdss]
    for {set k 1} {$k <= $segments} {incr k} {
        lappend names [device_vector $name $type $k cgg]
    }
    return [list $lines $names]
}

# Perturbed copies for the sensitivity: every segment instance has its own draws
proc ::kurfold::sizing::sigma_changes {circuit} {
    variable mismatch
    dict with circuit {}
    set coefficients [dict get $mismatch $type]
    set area [expr {$w * double($l) / $segments}]
    set changes {}
    for {set k 1} {$k <= $segments} {incr k} {
        lappend changes w$k [dict create segment $k param w delta [expr {[dict get $coefficients dw] * 1e6}]]
        lappend changes l$k [dict create segment $k param l delta [expr {[dict get $coefficients dl] * 1e6}]]
        lappend changes v$k [dict create segment $k param delvto delta [expr {[dict get $coefficients delvto] / sqrt($area)}]]
        lappend changes f$k [dict create segment $k param factuo delta [expr {[dict get $coefficients factuo] / sqrt($area)}]]
    }
    return $changes
}

proc ::kurfold::sizing::sigma_circuit {circuit} {
    dict with circuit {}
    set lines [swept_device ${name}k $type $w $l $segments]
    lappend lines {*}[swept_device ${name}n $type $w $l $segments 1]
    set names [list "i(v${name}k)" "i(v${name}n)"]
    dict for {label change} [sigma_changes $circuit] {
        set direct [expr {[dict get $change param] in {delvto factuo}}]
        lappend lines {*}[swept_device ${name}$label $type $w $l $segments $direct $change]
        lappend names "i(v${name}$label)"
    }
    return [list $lines $names]
}

# RUNS
proc ::kurfold::sizing::new_run {kind} {
    variable build
    variable run_count
    incr run_count
    set dir [file join $build runs [format %s_%03d $kind $run_count]]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

proc ::kurfold::sizing::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc ::kurfold::sizing::prepare {dir text} {
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        error "sizing: the kit's .spiceinit is missing ($init)"
    }
    set handle [open $init]
    set settings [read $handle]
    close $handle
    write_file [file join $dir .spiceinit] "$settings\nset num_threads=1\n"
    write_file [file join $dir deck.sp] $text
}

# Runs every prepared folder, at most $jobs at once. A folder whose ngspice exited non-zero
# fails the call once all have finished.
proc ::kurfold::sizing::run_all {dirs} {
    variable jobs
    variable running 0
    variable failures {}
    set queue $dirs
    while {[llength $queue] || $running} {
        while {$running < $jobs && [llength $queue]} {
            set queue [lassign $queue dir]
            set script {cd "$1" && exec ngspice -b deck.sp > stdout.txt 2> stderr.txt}
            set channel [open |[list sh -c $script sizing $dir] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list [namespace current]::finished $channel $dir]
            incr running
        }
        vwait [namespace current]::running
    }
    if {[llength $failures]} {
        lassign [lindex $failures 0] dir message
        error "sizing: ngspice failed in $dir: $message"
    }
}

proc ::kurfold::sizing::finished {channel dir} {
    variable running
    variable failures
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failures [list $dir $message]
    }
    incr running -1
}

# OUTPUT PARSING
proc ::kurfold::sizing::check_log {dir} {
    foreach log {stdout.txt stderr.txt} {
        set path [file join $dir $log]
        if {![file exists $path]} {
            error "sizing: run $dir has no $log"
        }
        set handle [open $path]
        set number 0
        while {[gets $handle line] >= 0} {
            incr number
            if {[regexp -nocase {\m(error|warning)} $line]} {
                close $handle
                error "sizing: run $dir, $log line $number: [string trim $line]"
            }
        }
        close $handle
    }
}

# One wrdata table: a header of the scale and the names, then rows of exactly that many numbers
proc ::kurfold::sizing::read_table {dir file names rows} {
    set path [file join $dir $file]
    set where "sizing: run $dir, $file"
    if {![file exists $path]} {
        error "$where is missing"
    }
    set handle [open $path]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    if {![llength $lines] || [lindex $lines 0] eq ""} {
        error "$where is empty"
    }
    if {[catch {lrange [lindex $lines 0] 1 end} header] || $header ne $names} {
        error "$where: the header does not name the expected vectors"
    }
    if {[llength $lines] - 1 != $rows} {
        error "$where has [expr {[llength $lines] - 1}] rows instead of $rows"
    }
    set width [expr {[llength $names] + 1}]
    set table {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} count] || $count != $width} {
            error "$where line $number: expected $width fields, found an unrecognised line"
        }
        foreach field $line {
            if {![number $field]} {
                error "$where line $number: '$field' is not a number"
            }
        }
        lappend table $line
    }
    return $table
}

# Values of one run: a dict temperature -> {scale column -> list}, every temperature and name present
proc ::kurfold::sizing::read_run {dir temperatures names rows} {
    variable columns_per_file
    check_log $dir
    set result {}
    foreach temperature $temperatures {
        set columns {}
        set scale {}
        set first 0
        foreach file [result_files $temperature $names] {
            set group [lrange $names $first [expr {$first + $columns_per_file - 1}]]
            set table [read_table $dir $file $group $rows]
            set index 0
            foreach name $group {
                incr index
                dict set columns $name [lmap row $table {lindex $row $index}]
            }
            set part [lmap row $table {lindex $row 0}]
            if {$scale eq ""} {
                set scale $part
            } elseif {$part ne $scale} {
                error "sizing: run $dir, $file does not share the sweep of the first table"
            }
            incr first $columns_per_file
        }
        dict set result $temperature [dict create scale $scale columns $columns]
    }
    return $result
}

proc ::kurfold::sizing::sweep_points {} {
    variable supply
    variable sweep_step
    return [expr {int(round($supply / $sweep_step)) + 1}]
}

proc ::kurfold::sizing::check_sweep {dir scale} {
    variable sweep_step
    set index 0
    foreach value $scale {
        if {abs($value - $index * $sweep_step) > 1e-9} {
            error "sizing: run $dir: sweep point $index is $value V"
        }
        incr index
    }
}

# INTERPOLATION
# Four-point Lagrange value and slope at x
proc ::kurfold::sizing::lagrange {xs ys x} {
    set value 0.0
    set slope 0.0
    foreach i {0 1 2 3} {
        set xi [lindex $xs $i]
        set basis 1.0
        set derivative 0.0
        foreach j {0 1 2 3} {
            if {$j == $i} {
                continue
            }
            set xj [lindex $xs $j]
            set others 1.0
            foreach m {0 1 2 3} {
                if {$m != $i && $m != $j} {
                    set others [expr {$others * ($x - [lindex $xs $m]) / ($xi - [lindex $xs $m])}]
                }
            }
            set derivative [expr {$derivative + $others / ($xi - $xj)}]
            set basis [expr {$basis * ($x - $xj) / ($xi - $xj)}]
        }
        set value [expr {$value + $basis * [lindex $ys $i]}]
        set slope [expr {$slope + $derivative * [lindex $ys $i]}]
    }
    return [list $value $slope]
}

# The four sweep points around interval index
proc ::kurfold::sizing::around {list index} {
    set first [expr {min(max($index - 1, 0), [llength $list] - 4)}]
    return [lrange $list $first [expr {$first + 3}]]
}

# ln|I| and its slope, so gm/Id
proc ::kurfold::sizing::level_at {scale currents index gate} {
    set levels [lmap current [around $currents $index] {expr {log(max(abs($current), 1e-30))}}]
    return [lagrange [around $scale $index] $levels $gate]
}

proc ::kurfold::sizing::value_at {scale column index gate} {
    return [lindex [lagrange [around $scale $index] [around $column $index] $gate] 0]
}

# Gate voltage at which the current reaches target and the interval it lies in; short when the
# sweep ends below target, leaky when the device carries more than target with its gate at its
# source. Newton on the cubic through ln|I| starts from the straight line across the interval.
proc ::kurfold::sizing::crossing {scale currents target} {
    if {abs([lindex $currents 0]) >= $target} {
        return leaky
    }
    set index -1
    for {set k 1} {$k < [llength $currents]} {incr k} {
        if {abs([lindex $currents $k]) >= $target} {
            set index [expr {$k - 1}]
            break
        }
    }
    if {$index < 0} {
        return short
    }
    set goal [expr {log($target)}]
    set low [lindex $scale $index]
    set high [lindex $scale [expr {$index + 1}]]
    set below [expr {log(abs([lindex $currents $index]))}]
    set above [expr {log(abs([lindex $currents [expr {$index + 1}]]))}]
    set gate [expr {$low + ($high - $low) * ($goal - $below) / ($above - $below)}]
    for {set step 0} {$step < 8} {incr step} {
        lassign [level_at $scale $currents $index $gate] level slope
        if {$slope <= 0} {
            break
        }
        set gate [expr {min(max($gate - ($level - $goal) / $slope, $low), $high)}]
    }
    return [list $gate $index]
}

# OPERATING POINT OF ONE DEVICE
# |Vgs|, stack Vdsat, gm/Id and Cgg at the given current, or the status short or leaky. The stack
# saturates when its drain-side segment does, so Vdsat is that segment's own vdss plus the drop
# across the segments below it.
proc ::kurfold::sizing::operating_point {sweep circuit current} {
    dict with circuit {}
    set scale [dict get $sweep scale]
    set columns [dict get $sweep columns]
    set found [crossing $scale [dict get $columns "i(v$name)"] $current]
    if {[llength $found] == 1} {
        return [dict create status $found]
    }
    lassign $found gate index
    set gm_id [lindex [level_at $scale [dict get $columns "i(v$name)"] $index $gate] 1]
    set vdsat [expr {abs([value_at $scale [dict get $columns [device_vector $name $type 1 vdss]] $index $gate])}]
    if {$segments > 1} {
        set drop [value_at $scale [dict get $columns "v(${name}_1)"] $index $gate]
        set vdsat [expr {$vdsat + [polarity $type] * $drop}]
    }
    set cgg 0.0
    for {set k 1} {$k <= $segments} {incr k} {
        set cgg [expr {$cgg + [value_at $scale [dict get $columns [device_vector $name $type $k cgg]] $index $gate]}]
    }
    return [dict create status ok vgs $gate vdsat $vdsat gm_id $gm_id cgg $cgg]
}

# Relative current sigma of one device at the gate where the kit subckt carries current, by
# linear sensitivity, root-sum-square over every parameter of every segment instance
proc ::kurfold::sizing::sensitivity {dir sweep circuit current} {
    variable direct_tolerance
    set name [dict get $circuit name]
    set scale [dict get $sweep scale]
    set columns [dict get $sweep columns]
    set found [crossing $scale [dict get $columns "i(v${name}k)"] $current]
    if {[llength $found] == 1} {
        return [dict create status $found]
    }
    lassign $found gate index
    set changes [sigma_changes $circuit]
    set level [dict create]
    foreach label [list k n {*}[dict keys $changes]] {
        set column [dict get $columns "i(v${name}$label)"]
        dict set level $label [lindex [level_at $scale $column $index $gate] 0]
    }
    set kit [dict get $level k]
    set direct [dict get $level n]
    if {abs(exp($direct - $kit) - 1.0) > $direct_tolerance} {
        error "sizing: run $dir, circuit $name: the direct PSP instance carries [format %.4f [expr {(exp($direct - $kit) - 1.0) * 100}]] % more than the kit subckt at $current A"
    }
    set sum 0.0
    dict for {label change} $changes {
        set nominal [expr {[dict get $change param] in {delvto factuo} ? $direct : $kit}]
        set sum [expr {$sum + (exp([dict get $level $label] - $nominal) - 1.0) ** 2}]
    }
    set gm_id [lindex [level_at $scale [dict get $columns "i(v${name}k)"] $index $gate] 1]
    return [dict create status ok sigma [expr {sqrt($sum)}] vgs $gate gm_id $gm_id]
}

# CHARACTERISATION
proc ::kurfold::sizing::renamed {circuits} {
    set count 0
    return [lmap circuit $circuits {dict replace $circuit name c[incr count]}]
}

proc ::kurfold::sizing::chunks {items size} {
    set parts {}
    for {set first 0} {$first < [llength $items]} {incr first $size} {
        lappend parts [lrange $items $first [expr {$first + $size - 1}]]
    }
    return $parts
}

proc ::kurfold::sizing::circuits {geometries} {
    return [lmap geometry $geometries {
        lassign $geometry type w l
        dict create name c type $type w $w l $l segments [segments $l]
    }]
}

# Sweeps of one netlist per type, process and chunk, every temperature in each. Returns a list
# of {dir process circuits sweeps}.
proc ::kurfold::sizing::corner_runs {geometries} {
    variable processes
    variable temperatures
    variable chunk
    set runs {}
    foreach type {nmos pmos} {
        set list [lsearch -all -inline -index 0 -exact $geometries $type]
        foreach process $processes {
            foreach part [chunks $list $chunk] {
                set part [renamed [circuits $part]]
                set body {}
                set names {}
                foreach circuit $part {
                    lassign [char_circuit $circuit] lines vectors
                    lappend body {*}$lines
                    lappend names {*}$vectors
                }
                set dir [new_run char_${type}_$process]
                prepare $dir [deck "sizing gate sweep sg13_lv_$type mos_$process" mos_$process $body $temperatures $names]
                lappend runs [list $dir $process $part $names]
            }
        }
    }
    run_all [lmap run $runs {lindex $run 0}]
    return [lmap run $runs {
        lassign $run dir process part names
        set sweeps [read_run $dir $temperatures $names [sweep_points]]
        dict for {temperature sweep} $sweeps {
            check_sweep $dir [dict get $sweep scale]
        }
        list $dir $process $part $sweeps
    }]
}

# Adds every geometry not yet held to char: {type w l current} -> corner -> operating point
proc ::kurfold::sizing::extend_char {geometries} {
    variable char
    variable temperatures
    set missing {}
    foreach geometry $geometries {
        if {![dict exists $char [list {*}$geometry [lindex [headroom_currents] 0]]] && $geometry ni $missing} {
            lappend missing $geometry
        }
    }
    if {![llength $missing]} {
        return
    }
    foreach run [corner_runs $missing] {
        lassign $run dir process part sweeps
        foreach circuit $part {
            dict with circuit {}
            foreach temperature $temperatures {
                foreach current [headroom_currents] {
                    dict set char [list $type $w $l $current] ${process}_$temperature \
                        [operating_point [dict get $sweeps $temperature] $circuit $current]
                }
            }
        }
    }
}

# Adds every geometry not yet held to sigma: {type w l current} -> sensitivity at tt, 27 C
proc ::kurfold::sizing::extend_sigma {geometries {currents {}}} {
    variable sigma
    variable mismatch
    variable mismatch_corner
    variable mismatch_temperature
    variable chunk
    if {![dict size $mismatch]} {
        set mismatch [read_mismatch [mismatch_library]]
    }
    if {![llength $currents]} {
        set currents [currents]
    }
    set missing {}
    foreach geometry $geometries {
        if {![dict exists $sigma [list {*}$geometry [lindex $currents 0]]] && $geometry ni $missing} {
            lappend missing $geometry
        }
    }
    set runs {}
    foreach part [chunks [circuits $missing] $chunk] {
        set part [renamed $part]
        set body [concat [direct_subckt nmos] [direct_subckt pmos]]
        set names {}
        foreach circuit $part {
            lassign [sigma_circuit $circuit] lines vectors
            lappend body {*}$lines
            lappend names {*}$vectors
        }
        set dir [new_run sigma]
        prepare $dir [deck "sizing mismatch sensitivity mos_$mismatch_corner" mos_$mismatch_corner \
            $body [list $mismatch_temperature] $names]
        lappend runs [list $dir $part $names]
    }
    run_all [lmap run $runs {lindex $run 0}]
    foreach run $runs {
        lassign $run dir part names
        set sweep [dict get [read_run $dir [list $mismatch_temperature] $names [sweep_points]] $mismatch_temperature]
        check_sweep $dir [dict get $sweep scale]
        foreach circuit $part {
            dict with circuit {}
            foreach current $currents {
                dict set sigma [list $type $w $l $current] [sensitivity $dir $sweep $circuit $current]
            }
        }
    }
}

# Sensitivity of one device at one current, tt, 27 C, in a run of its own: a dict with
# status, sigma, vgs and gm_id
proc ::kurfold::sizing::unit_sigma {type w l current} {
    variable sigma
    if {[segments $l] == 0} {
        error "sizing: l $l um has no segment count on the grid"
    }
    set held $sigma
    set sigma {}
    set failed [catch {extend_sigma [list [list $type $w $l]] [list $current]} message options]
    set result $sigma
    set sigma $held
    if {$failed} {
        return -options $options $message
    }
    return [dict get $result [list $type $w $l $current]]
}

# CONSTRAINTS
proc ::kurfold::sizing::greatest {rows key} {
    set best {}
    foreach row $rows {
        if {$best eq "" || [dict get $row $key] > [dict get $best $key]} {
            set best $row
        }
    }
    return $best
}

# Worst corner of each headroom figure; rows are dicts with corner, vgs, vdsat and status
proc ::kurfold::sizing::headroom {rows} {
    variable processes
    variable temperatures
    set corners [lmap row $rows {dict get $row corner}]
    foreach process $processes {
        foreach temperature $temperatures {
            if {"${process}_$temperature" ni $corners} {
                error "sizing: no operating point at corner ${process}_$temperature"
            }
        }
    }
    set failed {}
    foreach row $rows {
        if {![dict exists $row status]} {
            continue
        }
        set name [dict get {ok {} short vgs_headroom leaky off_leakage} [dict get $row status]]
        if {$name ne "" && $name ni $failed} {
            lappend failed $name
            set corner [dict get $row corner]
        }
    }
    if {[llength $failed]} {
        return [dict create failed $failed vgs {} vgs_corner $corner vdsat {} vdsat_corner {}]
    }
    set vgs [greatest $rows vgs]
    set vdsat [greatest $rows vdsat]
    set failed {}
    if {[dict get $vdsat vdsat] > [vdsat_limit]} {
        lappend failed vdsat_headroom
    }
    if {[dict get $vgs vgs] > [vgs_limit]} {
        lappend failed vgs_headroom
    }
    return [dict create failed $failed \
        vgs [dict get $vgs vgs] vgs_corner [dict get $vgs corner] \
        vdsat [dict get $vdsat vdsat] vdsat_corner [dict get $vdsat corner]]
}

proc ::kurfold::sizing::leg_sigma {fold unit_sigma} {
    variable scaler_reference
    set units [expr {2 * ($fold + 2)}]
    return [expr {[fold_current $fold] * $unit_sigma * sqrt(1.0 / $units + 1.0 / $scaler_reference)}]
}

proc ::kurfold::sizing::fold_sigma {fold copy_sigma unit_sigma} {
    variable reference_units
    set copy [expr {sqrt(1.0 + 1.0 / $reference_units) * $copy_sigma}]
    set leg [expr {[leg_sigma $fold $unit_sigma] / [fold_current $fold]}]
    return [expr {[fold_current $fold] * sqrt($copy ** 2 + $leg ** 2)}]
}

# Scaler unit: every leg within its share of the budget
proc ::kurfold::sizing::leg_check {unit_sigma} {
    variable folds
    variable leg_share
    variable sigma_limit
    set shares {}
    set failed {}
    foreach fold $folds {
        set share [expr {[leg_sigma $fold $unit_sigma] / $sigma_limit}]
        lappend shares $share
        if {$share > $leg_share && "leg_share" ni $failed} {
            lappend failed leg_share
        }
    }
    return [dict create failed $failed shares $shares]
}

# Copy unit: copy_sigmas holds the single-device sigma at the copy current of every fold, and
# the copy takes what the chosen scaler leaves of the budget
proc ::kurfold::sizing::fold_check {copy_sigmas unit_sigma} {
    variable folds
    variable sigma_limit
    set sigmas {}
    set failed {}
    foreach fold $folds copy $copy_sigmas {
        set sigma [fold_sigma $fold $copy $unit_sigma]
        lappend sigmas $sigma
        if {$sigma > $sigma_limit && "fold_sigma" ni $failed} {
            lappend failed fold_sigma
        }
    }
    return [dict create failed $failed sigmas $sigmas]
}

# PICKS
# Candidates are dicts with w, l, failed and, for the copy, cgg
proc ::kurfold::sizing::order {key first second} {
    foreach field [list $key area w] {
        if {$field eq "area"} {
            set a [expr {[dict get $first w] * [dict get $first l]}]
            set b [expr {[dict get $second w] * [dict get $second l]}]
        } else {
            set a [dict get $first $field]
            set b [dict get $second $field]
        }
        if {$a < $b} {
            return -1
        }
        if {$a > $b} {
            return 1
        }
    }
    return 0
}

proc ::kurfold::sizing::least {candidates key} {
    set passed {}
    foreach candidate $candidates {
        if {[dict exists $candidate failed] && ![llength [dict get $candidate failed]]} {
            lappend passed $candidate
        }
    }
    if {![llength $passed]} {
        return {}
    }
    return [lindex [lsort -command [list [namespace current]::order $key] $passed] 0]
}

proc ::kurfold::sizing::pick_copy {candidates} {
    return [least $candidates cgg]
}

proc ::kurfold::sizing::pick_unit {candidates} {
    return [least $candidates area]
}

# The constraint that rejected the most candidates, for the error when none passed
proc ::kurfold::sizing::worst_constraint {candidates} {
    set counts {}
    foreach candidate $candidates {
        foreach name [dict get $candidate failed] {
            dict incr counts $name
        }
    }
    set best ""
    set most 0
    dict for {name count} $counts {
        if {$count > $most} {
            set best $name
            set most $count
        }
    }
    return [list $best $most]
}

# SEARCH
proc ::kurfold::sizing::coarse_geometries {type} {
    variable widths
    variable lengths
    set list {}
    foreach w $widths {
        foreach l $lengths {
            if {[segments $l]} {
                lappend list [list $type $w $l]
            }
        }
    }
    return $list
}

proc ::kurfold::sizing::neighbours {values value} {
    variable fine_steps
    set values [lsort -real $values]
    set index [lsearch -exact -real $values $value]
    set low [lindex $values [expr {max($index - 1, 0)}]]
    set high [lindex $values [expr {min($index + 1, [llength $values] - 1)}]]
    set points {}
    foreach {from to} [list $low $value $value $high] {
        for {set step 0} {$step <= $fine_steps} {incr step} {
            lappend points [on_grid [expr {$from + ($to - $from) * $step / double($fine_steps)}]]
        }
    }
    return [lsort -real -unique $points]
}

proc ::kurfold::sizing::fine_geometries {type pick} {
    variable widths
    variable lengths
    set list {}
    foreach w [neighbours $widths [dict get $pick w]] {
        foreach l [neighbours $lengths [dict get $pick l]] {
            if {[segments $l]} {
                lappend list [list $type $w $l]
            }
        }
    }
    return $list
}

proc ::kurfold::sizing::corner_rows {type w l current} {
    variable char
    set rows {}
    dict for {corner point} [dict get $char [list $type $w $l $current]] {
        lappend rows [dict merge $point [dict create corner $corner]]
    }
    return $rows
}

# Candidates with headroom checked, in the order the pick prefers them
proc ::kurfold::sizing::headroom_candidates {geometries current key} {
    variable char
    variable full_scale
    variable mismatch_corner
    variable mismatch_temperature
    set candidates {}
    foreach geometry $geometries {
        lassign $geometry type w l
        set check [headroom [corner_rows $type $w $l $current]]
        set candidate [dict create type $type w $w l $l segments [segments $l] \
            failed [dict get $check failed] headroom $check cgg 0.0]
        set typical [dict get $char [list $type $w $l $full_scale] ${mismatch_corner}_$mismatch_temperature]
        if {[dict get $typical status] eq "ok"} {
            dict set candidate cgg [dict get $typical cgg]
        }
        lappend candidates $candidate
    }
    return [lsort -command [list [namespace current]::order $key] $candidates]
}

proc ::kurfold::sizing::undecided {candidate} {
    return [expr {![llength [dict get $candidate failed]] && ![dict exists $candidate sigma]}]
}

proc ::kurfold::sizing::decided {candidates} {
    return [lmap candidate $candidates {expr {[undecided $candidate] ? [continue] : $candidate}}]
}

# True when every candidate ahead of the pick in preference order has been decided
proc ::kurfold::sizing::prefix_judged {candidates pick} {
    foreach candidate $candidates {
        if {$candidate eq $pick} {
            return 1
        }
        if {[undecided $candidate]} {
            return 0
        }
    }
    return 1
}

# Sigma is worked out in preference order, a batch of candidates per search and round, and a
# search ends once every candidate ahead of its pick is decided: later ones would lose the pick.
proc ::kurfold::sizing::search {searches} {
    variable sigma
    variable chunk
    variable jobs
    variable quarter
    set done {}
    while {1} {
        set open [lmap name [dict keys $searches] {expr {$name in $done ? [continue] : $name}}]
        if {![llength $open]} {
            break
        }
        set room [expr {max(1, $chunk * $jobs / [llength $open])}]
        set batch {}
        foreach name $open {
            set taken 0
            foreach candidate [dict get $searches $name candidates] {
                if {[undecided $candidate] && $taken < $room} {
                    lappend batch [list [dict get $candidate type] [dict get $candidate w] [dict get $candidate l]]
                    incr taken
                }
            }
        }
        extend_sigma $batch
        foreach name $open {
            set entry [dict get $searches $name]
            set updated {}
            foreach candidate [dict get $entry candidates] {
                set key [list [dict get $candidate type] [dict get $candidate w] [dict get $candidate l] $quarter]
                if {[undecided $candidate] && [dict exists $sigma $key]} {
                    set candidate [{*}[dict get $entry judge] $candidate]
                }
                lappend updated $candidate
            }
            dict set entry candidates $updated
            set pick [{*}[dict get $entry pick] [decided $updated]]
            set left [llength [lmap candidate $updated {expr {[undecided $candidate] ? 1 : [continue]}}]]
            if {!$left || ([dict size $pick] && [prefix_judged $updated $pick])} {
                lappend done $name
            }
            dict set searches $name $entry
        }
    }
    return $searches
}

proc ::kurfold::sizing::judge_unit {candidate} {
    variable sigma
    variable quarter
    set key [list [dict get $candidate type] [dict get $candidate w] [dict get $candidate l] $quarter]
    set point [dict get $sigma $key]
    if {[dict get $point status] ne "ok"} {
        error "sizing: the scaler candidate $key passed headroom but carries no current at tt, 27 C"
    }
    set check [leg_check [dict get $point sigma]]
    dict set candidate sigma [dict get $point sigma]
    dict set candidate shares [dict get $check shares]
    dict set candidate failed [dict get $check failed]
    return $candidate
}

proc ::kurfold::sizing::judge_copy {unit_sigma candidate} {
    variable sigma
    set copies {}
    foreach current [copy_currents] {
        set key [list [dict get $candidate type] [dict get $candidate w] [dict get $candidate l] $current]
        set point [dict get $sigma $key]
        if {[dict get $point status] ne "ok"} {
            error "sizing: the copy candidate $key passed headroom but carries no current at tt, 27 C"
        }
        lappend copies [dict get $point sigma]
    }
    set check [fold_check $copies $unit_sigma]
    dict set candidate sigma $copies
    dict set candidate fold_sigmas [dict get $check sigmas]
    dict set candidate failed [dict get $check failed]
    return $candidate
}

proc ::kurfold::sizing::final_pick {form role entry} {
    set pick [{*}[dict get $entry pick] [decided [dict get $entry candidates]]]
    if {![dict size $pick]} {
        lassign [worst_constraint [dict get $entry candidates]] constraint count
        set device [dict get {copy "copy unit" unit "scaler unit"} $role]
        error "sizing: no $device of $form passes, $constraint rejected $count of [llength [dict get $entry candidates]] candidates"
    }
    return $pick
}

# Two passes per role: the coarse grid, then a finer grid around the coarse pick
proc ::kurfold::sizing::choose {role current key pick judges} {
    variable forms
    set picks {}
    foreach pass {coarse fine} {
        set searches {}
        set all {}
        foreach form [dict keys $forms] {
            set type [dict get $forms $form $role]
            if {$pass eq "coarse"} {
                set geometries [coarse_geometries $type]
            } else {
                set geometries [fine_geometries $type [dict get $picks $form]]
            }
            lappend all {*}$geometries
            dict set searches $form [dict create geometries $geometries pick $pick judge [dict get $judges $form]]
        }
        extend_char $all
        dict for {form entry} $searches {
            dict set searches $form candidates \
                [headroom_candidates [dict get $entry geometries] $current $key]
        }
        set searches [search $searches]
        foreach form [dict keys $forms] {
            dict set picks $form [final_pick $form $role [dict get $searches $form]]
        }
    }
    return $picks
}

# OUTPUT FILES
proc ::kurfold::sizing::plain {value {digits 3}} {
    set text [format %.${digits}f $value]
    if {[string first . $text] >= 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    return $text
}

proc ::kurfold::sizing::results {units copies} {
    variable forms
    variable line_units
    variable line_settle
    variable settle_factor
    variable folds
    variable window
    set table {}
    dict for {form roles} $forms {
        set copy [dict get $copies $form]
        set unit [dict get $units $form]
        foreach {role pick} [list copy $copy unit $unit] {
            dict set table $form.$role.type [dict get $pick type]
            dict set table $form.$role.w [plain [dict get $pick w]]
            dict set table $form.$role.l [plain [dict get $pick l]]
            dict set table $form.$role.segments [dict get $pick segments]
        }

        # every scaler leg has its own entry, drawn from the unit, so that one leg can be sized apart
        foreach fold $folds {
            foreach key {type w l segments} {
                dict set table $form.leg.$fold.$key [dict get $table $form.unit.$key]
            }
        }
        set load [expr {$line_units * [dict get $copy cgg]}]
        dict set table $form.gate_load_ff [plain [expr {$load * 1e15}] 2]
        dict set table $form.out_gm_min_us [plain [expr {$settle_factor * $load / $line_settle * 1e6}] 2]
        foreach fold $folds sigma [dict get $copy fold_sigmas] {
            dict set table $form.sigma_fold_na.$fold [plain [expr {$sigma * 1e9}] 2]
        }
        foreach fold $folds sigma [dict get $copy fold_sigmas] {
            dict set table $form.margin.$fold [plain [expr {$window / $sigma}] 2]
        }
    }
    return $table
}

proc ::kurfold::sizing::sizes_text {table} {
    set width [expr {max(23, [tcl::mathfunc::max {*}[lmap key [dict keys $table] {string length $key}]] + 1)}]
    set lines [list \
        "# Generated by sizing/size.tcl (make sizes) from ngspice operating points on the kit's models." \
        "# Edit the script and run it again; this file is overwritten." \
        "namespace eval ::kurfold::sizes \{" \
        "    variable size" \
        "    array set size \{"]
    dict for {key value} $table {
        lappend lines [format "        %-*s %s" $width $key $value]
    }
    lappend lines "    \}" "\}"
    return "[join $lines \n]\n"
}

proc ::kurfold::sizing::report_text {table units copies} {
    variable forms
    variable folds
    variable quarter
    variable full_scale
    variable sigma_limit
    variable leg_share
    variable line_units
    set lines [list \
        "Generated by sizing/size.tcl with `make sizes`. Edit the script and run it again." \
        "" \
        "Operating points are taken from ngspice gate sweeps on the kit's models with |Vds| = 0.6 V." \
        "Headroom is checked at 15 corners (tt ss ff sf fs at -25, 27 and 125 C), mismatch by linear" \
        "sensitivity at tt, 27 C. The limits are Vdsat <= [plain [vdsat_limit]] V and |Vgs| <= [plain [vgs_limit]] V at every corner," \
        "a fold sigma of at most [plain [expr {$sigma_limit * 1e9}]] nA and a scaler leg of at most [plain [expr {$leg_share * 100}]] % of it." \
        ""]
    dict for {form roles} $forms {
        set copy [dict get $copies $form]
        set unit [dict get $units $form]
        lappend lines $form
        foreach {role pick current} [list copy $copy $full_scale unit $unit $quarter] {
            set room [dict get $pick headroom]
            lappend lines [format "  %-4s  %s w %s um, l %s um in %d segment(s)" $role [dict get $pick type] \
                [plain [dict get $pick w]] [plain [dict get $pick l]] [dict get $pick segments]]
            lappend lines [format "        at %s uA worst |Vgs| %.3f V (%s), margin %.0f mV" \
                [plain [expr {$current * 1e6}] 2] [dict get $room vgs] [dict get $room vgs_corner] \
                [expr {([vgs_limit] - [dict get $room vgs]) * 1e3}]]
            lappend lines [format "        at %s uA worst Vdsat %.3f V (%s), margin %.0f mV" \
                [plain [expr {$current * 1e6}] 2] [dict get $room vdsat] [dict get $room vdsat_corner] \
                [expr {([vdsat_limit] - [dict get $room vdsat]) * 1e3}]]
        }
        lappend lines [format "  scaler unit sigma %.3f %% at 0.25 uA" [expr {[dict get $unit sigma] * 100}]]
        lappend lines "  fold  copy uA  copy sigma %  leg nA  leg share  fold sigma nA  margin"
        foreach fold $folds copy [dict get $copy sigma] sigma [dict get $copy fold_sigmas] share [dict get $unit shares] {
            lappend lines [format "  %4d  %7.2f  %12.3f  %6.2f  %8.1f%%  %13.2f  %6.2f" $fold \
                [expr {[copy_current $fold] * 1e6}] [expr {$copy * 100}] [expr {$share * $sigma_limit * 1e9}] \
                [expr {$share * 100}] [expr {$sigma * 1e9}] [dict get $table $form.margin.$fold]]
        }
        lappend lines "  gate load [dict get $table $form.gate_load_ff] fF ($line_units copy units at 5 uA, tt, 27 C)," \
            "  so the output stage needs gm >= [dict get $table $form.out_gm_min_us] uS to settle in 40 ns" ""
    }
    return "[join $lines \n]\n"
}

proc ::kurfold::sizing::write_tables {} {
    variable char
    variable sigma
    variable build
    foreach type {nmos pmos} {
        set lines [list "type,process,temperature,w_um,l_um,segments,current_ua,status,vgs_v,vdsat_v,gm_id_per_v,cgg_ff"]
        foreach key [lsort [dict keys $char]] {
            lassign $key kind w l current
            if {$kind ne $type} {
                continue
            }
            dict for {corner point} [dict get $char $key] {
                lassign [split $corner _] process temperature
                set row [list $type $process $temperature $w $l [segments $l] [plain [expr {$current * 1e6}] 3] \
                    [dict get $point status]]
                if {[dict get $point status] eq "ok"} {
                    lappend row [format %.5f [dict get $point vgs]] [format %.5f [dict get $point vdsat]] \
                        [format %.4f [dict get $point gm_id]] [format %.3f [expr {[dict get $point cgg] * 1e15}]]
                } else {
                    lappend row {} {} {} {}
                }
                lappend lines [join $row ,]
            }
        }
        write_file [file join $build char_$type.csv] "[join $lines \n]\n"
        set lines [list "type,w_um,l_um,segments,current_ua,status,sigma_pct,vgs_v,gm_id_per_v"]
        foreach key [lsort [dict keys $sigma]] {
            lassign $key kind w l current
            if {$kind ne $type} {
                continue
            }
            set point [dict get $sigma $key]
            set row [list $type $w $l [segments $l] [plain [expr {$current * 1e6}] 3] [dict get $point status]]
            if {[dict get $point status] eq "ok"} {
                lappend row [format %.4f [expr {[dict get $point sigma] * 100}]] \
                    [format %.5f [dict get $point vgs]] [format %.4f [dict get $point gm_id]]
            } else {
                lappend row {} {} {}
            }
            lappend lines [join $row ,]
        }
        write_file [file join $build sigma_$type.csv] "[join $lines \n]\n"
    }
}

# MAIN
proc ::kurfold::sizing::environment {} {
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    set ::env(PDK) ihp-sg13g2
    if {[catch {exec sh -c {command -v ngspice}}]} {
        error "sizing: ngspice is not on the PATH"
    }
}

proc ::kurfold::sizing::main {} {
    variable root
    variable build
    variable mismatch
    variable forms
    variable full_scale
    variable quarter
    variable run_count
    set start [clock milliseconds]
    environment
    set mismatch [read_mismatch [mismatch_library]]
    file delete -force [file join $build runs]
    file mkdir $build

    set judges {}
    foreach form [dict keys $forms] {
        dict set judges $form [namespace current]::judge_unit
    }
    set units [choose unit $quarter area [namespace current]::pick_unit $judges]
    foreach form [dict keys $forms] {
        dict set judges $form [list [namespace current]::judge_copy [dict get $units $form sigma]]
    }
    set copies [choose copy $full_scale cgg [namespace current]::pick_copy $judges]

    write_tables
    set table [results $units $copies]
    write_file [file join $root sizing sizes.tcl] [sizes_text $table]
    write_file [file join $root sizing report.txt] [report_text $table $units $copies]
    puts -nonewline [report_text $table $units $copies]
    puts "sizing: $run_count ngspice runs in [plain [expr {([clock milliseconds] - $start) / 1000.0}] 0] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::kurfold::sizing::main} message]} {
        puts stderr $message
        exit 1
    }
}
