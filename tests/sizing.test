package require tcltest
namespace import ::tcltest::test ::tcltest::configure ::tcltest::cleanupTests
configure -verbose {} -singleproc 1

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases sizing]
source [file join $root sizing size.tcl]
namespace eval ::kurfold::sizing {
    variable build [file join $root build tests sizing]
}

set passed 0
set failed 0

# Each case runs as a tcltest test and reports itself as an ok / not ok line, with the note
# a body leaves in ::note
proc case {name description body result} {
    global passed failed outcome note
    set note ""
    set before $::tcltest::numTests(Failed)
    test sizing.$name $description -body [list measure $name $body] -result $result
    if {$::tcltest::numTests(Failed) > $before} {
        incr failed
        puts "not ok sizing.$name (got [string range $outcome($name) 0 300], expected $result)"
    } else {
        incr passed
        puts "ok sizing.$name[expr {$note eq "" ? "" : " ($note)"}]"
    }
}

proc measure {name body} {
    global outcome
    if {[catch {uplevel #0 $body} result]} {
        set outcome($name) "error: $result"
        return -code error $result
    }
    set outcome($name) $result
    return $result
}

# The error of a script, or "no error"
proc raises {script pattern} {
    if {![catch {uplevel #0 $script} message]} {
        return "no error"
    }
    if {![string match $pattern $message]} {
        return "wrong message: $message"
    }
    return raised
}

# FABRICATED OPERATING POINTS
# Fifteen corners at safe values, one of them changed
proc corners {{corner {}} {key {}} {value {}}} {
    set rows {}
    foreach process {tt ss ff sf fs} {
        foreach temperature {-25 27 125} {
            set row [dict create corner ${process}_$temperature status ok vgs 0.6 vdsat 0.2]
            if {"${process}_$temperature" eq $corner} {
                dict set row $key $value
            }
            lappend rows $row
        }
    }
    return $rows
}

proc headroom_failures {rows} {
    set failures [dict get [::kurfold::sizing::headroom $rows] failed]
    return [expr {[llength $failures] ? $failures : "passed"}]
}

# HEADROOM
case headroom.vdsat_past {Vdsat 1 mV over the limit} {
    headroom_failures [corners ss_125 vdsat [expr {[::kurfold::sizing::vdsat_limit] + 0.001}]]
} vdsat_headroom
case headroom.vdsat_inside {Vdsat 1 mV under the limit} {
    headroom_failures [corners ss_125 vdsat [expr {[::kurfold::sizing::vdsat_limit] - 0.001}]]
} passed
case headroom.vgs_past {|Vgs| 1 mV over the limit} {
    headroom_failures [corners ss_-25 vgs [expr {[::kurfold::sizing::vgs_limit] + 0.001}]]
} vgs_headroom
case headroom.vgs_inside {|Vgs| 1 mV under the limit} {
    headroom_failures [corners ss_-25 vgs [expr {[::kurfold::sizing::vgs_limit] - 0.001}]]
} passed
case headroom.short {a corner where the device cannot carry its current inside the supply} {
    headroom_failures [corners fs_-25 status short]
} vgs_headroom
case headroom.leaky {a corner where the device carries its current with its gate at its source} {
    headroom_failures [corners ff_125 status leaky]
} off_leakage
case headroom.missing_corner {fourteen corners} {
    raises {::kurfold::sizing::headroom [lrange [corners] 1 end]} "*no operating point at corner tt_-25*"
} raised
case headroom.worst_vgs_order {greatest |Vgs| over corners, in both orders} {
    set rows [corners ff_27 vgs 0.71]
    lset rows 13 [dict replace [lindex $rows 13] vgs 0.74]
    set forward [dict get [::kurfold::sizing::headroom $rows] vgs_corner]
    set backward [dict get [::kurfold::sizing::headroom [lreverse $rows]] vgs_corner]
    list $forward $backward
} {fs_27 fs_27}
case headroom.worst_vdsat_order {greatest Vdsat over corners, in both orders} {
    set rows [corners tt_125 vdsat 0.45]
    lset rows 4 [dict replace [lindex $rows 4] vdsat 0.43]
    set forward [dict get [::kurfold::sizing::headroom $rows] vdsat_corner]
    set backward [dict get [::kurfold::sizing::headroom [lreverse $rows]] vdsat_corner]
    list $forward $backward
} {tt_125 tt_125}

# MISMATCH BUDGET
# Single-device copy sigmas that put fold 7 at sigma nA, with a scaler unit of 0.4 % and the
# other folds well inside
proc copy_sigmas {sigma unit} {
    set fold 7
    set leg [expr {[::kurfold::sizing::leg_sigma $fold $unit] / [::kurfold::sizing::fold_current $fold]}]
    set total [expr {$sigma * 1e-9 / [::kurfold::sizing::fold_current $fold]}]
    set copy [expr {sqrt($total ** 2 - $leg ** 2) / sqrt(1.5)}]
    return [list 0.001 0.001 0.001 0.001 0.001 0.001 $copy]
}

proc fold_result {sigma} {
    set check [::kurfold::sizing::fold_check [copy_sigmas $sigma 0.004] 0.004]
    return [list [format %.3f [expr {[lindex [dict get $check sigmas] end] * 1e9}]] [dict get $check failed]]
}

# Unit sigma that puts the leg of fold 7, the largest, at share of the budget
proc leg_result {share} {
    set unit [expr {$share * 30e-9 / [::kurfold::sizing::leg_sigma 7 1.0]}]
    set check [::kurfold::sizing::leg_check $unit]
    return [list [format %.4f [lindex [dict get $check shares] end]] [dict get $check failed]]
}

case fold.sigma_past {fold sigma 30.001 nA} {fold_result 30.001} {30.001 fold_sigma}
case fold.sigma_inside {fold sigma 29.999 nA} {fold_result 29.999} {29.999 {}}
case leg.share_past {scaler leg at 45.01 % of the budget} {leg_result 0.4501} {0.4501 leg_share}
case leg.share_inside {scaler leg at 44.99 % of the budget} {leg_result 0.4499} {0.4499 {}}
case fold.formula {fold 7 with a 0.2 % copy unit and a 0.5 % scaler unit} {
    format %.3f [expr {[::kurfold::sizing::fold_sigma 7 0.002 0.005] * 1e9}]
} [format %.3f [expr {9000 * sqrt(1.5 * 0.002 ** 2 + 0.005 ** 2 * (1.0 / 18 + 1.0 / 32))}]]

# PICKS
proc candidate {name w l cgg failed} {
    return [dict create name $name type nmos w $w l $l segments 1 cgg $cgg failed $failed]
}

proc picked {command candidates} {
    set forward [dict get [::kurfold::sizing::$command $candidates] name]
    set backward [dict get [::kurfold::sizing::$command [lreverse $candidates]] name]
    return [list $forward $backward]
}

case pick.copy_least_cgg {least gate capacitance, in both orders} {
    picked pick_copy [list [candidate A 2 10 2.0e-13 {}] [candidate B 1 8 2.4e-13 {}] \
        [candidate C 1 1 1.0e-13 fold_sigma]]
} {A A}
case pick.copy_tie {equal gate capacitance goes to the smaller area} {
    picked pick_copy [list [candidate A 2 10 2.0e-13 {}] [candidate B 1 10 2.0e-13 {}]]
} {B B}
case pick.unit_least_area {least area, in both orders} {
    picked pick_unit [list [candidate A 2 20 0 {}] [candidate B 1 30 0 {}] [candidate C 1 10 0 leg_share]]
} {B B}
case pick.unit_tie {equal area goes to the smaller width} {
    picked pick_unit [list [candidate A 2 20 0 {}] [candidate B 4 10 0 {}]]
} {A A}
case pick.none {no candidate passes: the constraint that rejected the most is named} {
    ::kurfold::sizing::worst_constraint [list [candidate A 2 20 0 leg_share] \
        [candidate B 4 10 0 {vdsat_headroom vgs_headroom}] [candidate C 1 10 0 vgs_headroom]]
} {vgs_headroom 2}

# SEGMENTS
case segments.long {25 um in 4 segments of 6.25 um} {
    set count [::kurfold::sizing::segments 25]
    list $count [expr {25.0 / $count}]
} {4 6.25}
case segments.short {6 um in one segment} {::kurfold::sizing::segments 6} 1
case segments.off_grid {10.055 um has no count from 2 to 16 on the 5 nm grid} {
    set held $::kurfold::sizing::lengths
    set ::kurfold::sizing::lengths {6 10.055 25}
    set lengths [lmap geometry [::kurfold::sizing::coarse_geometries nmos] {lindex $geometry 2}]
    set ::kurfold::sizing::lengths $held
    list [::kurfold::sizing::segments 10.055] [lsort -unique $lengths]
} {0 {25 6}}

# INTERPOLATION
case crossing.exact {gate at a current between sweep points, on an exponential} {
    set scale {}
    set currents {}
    for {set k 0} {$k <= 120} {incr k} {
        lappend scale [expr {$k * 0.01}]
        lappend currents [expr {1e-12 * exp($k * 0.01 / 0.04)}]
    }
    lassign [::kurfold::sizing::crossing $scale $currents 1e-7] gate
    format %.6f $gate
} [format %.6f [expr {0.04 * log(1e5)}]]

# NGSPICE OUTPUT
set names {i(vc1) i(vc2)}
case parse.good {a well-formed table} {
    set values [::kurfold::sizing::read_run [file join $cases good] 27 $names 3]
    lindex [dict get $values 27 columns i(vc2)] end
} 1.9161035582e-12
case parse.missing_file {no results table} {
    raises {::kurfold::sizing::read_run [file join $cases missing] 27 $names 3} "*results_27_1.txt is missing*"
} raised
case parse.nan {a value nan} {
    raises {::kurfold::sizing::read_run [file join $cases nan] 27 $names 3} "*'nan' is not a number*"
} raised
case parse.token {a value that is not a number} {
    raises {::kurfold::sizing::read_run [file join $cases token] 27 $names 3} "*'-4.51955x68331e-11' is not a number*"
} raised
case parse.truncated {a row cut short} {
    raises {::kurfold::sizing::read_run [file join $cases truncated] 27 $names 3} "*line 4: expected 3 fields*"
} raised
case parse.error_line {an ngspice Error line in the log} {
    raises {::kurfold::sizing::read_run [file join $cases error_log] 27 $names 3} "*stderr.txt line 2: Error*"
} raised
case parse.missing_corner {a temperature without results} {
    raises {::kurfold::sizing::read_run [file join $cases good] {27 125} $names 3} "*results_125_1.txt is missing*"
} raised
case parse.short_table {fewer rows than the sweep} {
    raises {::kurfold::sizing::read_run [file join $cases good] 27 $names 4} "*has 3 rows instead of 4*"
} raised

# SIZING TABLE
case table.accessor {lib/sizes.tcl reads the committed table} {
    source [file join $root lib sizes.tcl]
    list [::kurfold::size copier_p copy type] [::kurfold::size copier_n unit type] \
        [string is double -strict [::kurfold::size copier_p gate_load_ff]] \
        [string is double -strict [::kurfold::size copier_n sigma_fold_na 7]]
} {pmos pmos 1 1}
case table.missing_key {a key the table does not hold} {
    raises {::kurfold::size copier_p copy width} "*no key copier_p.copy.width*"
} raised

# MONTE CARLO AGAINST SENSITIVITY
# Pairs of a reference, its current forced and its gate found by the loop, and a copy at that
# gate, both drains at the set point, on the kit's mismatch library. Every instance draws its own
# agauss values.
proc monte_carlo {type w l current pairs seed} {
    set segments [::kurfold::sizing::segments $l]
    set drain [::kurfold::sizing::drain_voltage $type]
    set body {}
    set names {}
    for {set k 1} {$k <= $pairs} {incr k} {
        set name p$k
        lappend body "V$name ${name}d 0 $drain" "V${name}c ${name}cd 0 $drain"
        lappend body {*}[::kurfold::sizing::device_lines ${name}r $type $w $l $segments ${name}d ${name}l]
        lappend body {*}[::kurfold::sizing::device_lines ${name}c $type $w $l $segments ${name}cd ${name}l]
        lappend body "V${name}s ${name}g ${name}l 0" "F$name ${name}g 0 V$name -1" \
            "F${name}s 0 ${name}g V${name}s 1" "R$name ${name}g 0 1e12"
        if {$type eq "nmos"} {
            lappend body "I$name 0 ${name}g $current"
        } else {
            lappend body "I$name ${name}g 0 $current"
        }
        lappend names "i(v$name)" "i(v${name}c)"
    }
    set dir [::kurfold::sizing::new_run monte_carlo_$type]
    ::kurfold::sizing::prepare $dir [::kurfold::sizing::deck "sizing Monte Carlo sg13_lv_$type" \
        mos_tt_mismatch $body 27 $names op [list ".option seed=$seed"]]
    ::kurfold::sizing::run_all [list $dir]
    set columns [dict get [::kurfold::sizing::read_run $dir 27 $names 1] 27 columns]
    return [lmap {reference copy} $names {
        expr {[dict get $columns $copy] / [dict get $columns $reference] - 1.0}
    }]
}

proc spread {samples} {
    set count [llength $samples]
    set mean [expr {[tcl::mathop::+ {*}$samples] / $count}]
    set sum 0.0
    foreach sample $samples {
        set sum [expr {$sum + ($sample - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

proc against_monte_carlo {type w l} {
    global note
    set current 4.5e-6
    set point [::kurfold::sizing::unit_sigma $type $w $l $current]
    set sensitivity [expr {sqrt(2.0) * [dict get $point sigma]}]
    set samples [monte_carlo $type $w $l $current 200 1]
    set measured [spread $samples]
    set note [format "sensitivity %.3f %%, Monte Carlo %.3f %%, 200 samples, seed 1" \
        [expr {$sensitivity * 100}] [expr {$measured * 100}]]
    return [expr {abs($measured / $sensitivity - 1.0) <= 0.15 ? "agree" : "differ by more than 15 %: $note"}]
}

::kurfold::sizing::environment
file delete -force $::kurfold::sizing::build
case sigma_vs_mc_pmos {1:1 copy of PMOS 2/6 um at 4.5 uA} {against_monte_carlo pmos 2 6} agree
case sigma_vs_mc_nmos {1:1 copy of NMOS 2/25 um, 4 segments, at 4.5 uA} {against_monte_carlo nmos 2 25} agree
case monte_carlo.seed {the same seed repeats its draws and another seed does not} {
    set first [monte_carlo pmos 2 6 4.5e-6 4 1]
    set again [monte_carlo pmos 2 6 4.5e-6 4 1]
    set other [monte_carlo pmos 2 6 4.5e-6 4 2]
    list [expr {$first eq $again}] [expr {$first ne $other}]
} {1 1}

cleanupTests
puts "sizing: $passed passed, $failed failed"
exit [expr {$failed > 0}]
