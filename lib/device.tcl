namespace eval kurfold {
    namespace export device device_check to_nm

    # um value to nm, or an error naming the parameter and the grid rule
    proc to_nm {name value} {
        if {![string is double -strict $value]} {
            error "kurfold: $name '$value' is not a number"
        }
        set nm [expr {round($value * 1000.0)}]
        set grid [rules::rule grid]
        if {abs($value * 1000.0 - $nm) > 1e-6 || $nm % $grid != 0} {
            error "kurfold: $name $value um is off the $grid nm grid ([rules::rulename grid])"
        }
        return $nm
    }

    proc require_keys {what params keys} {
        dict for {key value} $params {
            if {$key ni $keys} {
                error "kurfold: $what has no parameter '$key'"
            }
        }
    }

    # Smallest finger width: one contact row (Cnt.a, Cnt.c both sides) with the drain via
    # and its Metal1 endcap (V1.c1) inside the contact strip.
    proc min_finger_width {} {
        set via [expr {[rules::rule via1_size] + 10}]
        set strip [expr {$via + 2 * [rules::rule m1_endcap_via1]}]
        set contact [expr {[rules::rule cont_size] + 2 * [rules::rule act_enc_cont]}]
        set width [expr {max($strip + 2 * 20, $contact)}]
        return [expr {int(ceil($width / 5.0)) * 5}]
    }

    variable most_segments 16

    proc device_check {params} {
        require_keys device $params {type w l nf x y}
        foreach key {type w l} {
            if {![dict exists $params $key]} {
                error "kurfold: device needs parameter '$key'"
            }
        }
        set type [dict get $params type]
        if {$type ni {n p}} {
            error "kurfold: type '$type' must be n (sg13_lv_nmos) or p (sg13_lv_pmos)"
        }
        set w [to_nm w [dict get $params w]]
        set l [to_nm l [dict get $params l]]
        set nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
        set x [to_nm x [expr {[dict exists $params x] ? [dict get $params x] : 0}]]
        set y [to_nm y [expr {[dict exists $params y] ? [dict get $params y] : 0}]]

        set wmin [min_finger_width]
        if {$w < $wmin} {
            error "kurfold: w [expr {$w / 1000.0}] um is below [expr {$wmin / 1000.0}] um, the contact strip with its drain via ([rules::rulename act_enc_cont], [rules::rulename m1_endcap_via1])"
        }
        set lmin [rules::rule gate_length]
        if {$l < $lmin} {
            error "kurfold: l [expr {$l / 1000.0}] um is below [expr {$lmin / 1000.0}] um ([rules::rulename gate_length])"
        }
        if {![string is integer -strict $nf] || $nf < 1} {
            error "kurfold: nf '$nf' must be a whole number of fingers, 1 or more"
        }

        # Channels beyond the models' fitted length become equal series segments, as few as the
        # grid allows: 12.825 um needs 3, 23.87 um needs 7
        variable most_segments
        set longest [rules::rule model_length]
        set grid [rules::rule grid]
        set fewest [expr {($l + $longest - 1) / $longest}]
        if {$fewest > $most_segments} {
            error "kurfold: l [expr {$l / 1000.0}] um needs more than $most_segments segments of at most [expr {$longest / 1000.0}] um ([rules::rulename model_length])"
        }
        set segments 0
        for {set count $fewest} {$count <= $most_segments} {incr count} {
            if {$l % ($count * $grid) == 0} {
                set segments $count
                break
            }
        }
        if {$segments == 0} {
            error "kurfold: l [expr {$l / 1000.0}] um does not split into $fewest to $most_segments equal segments on the $grid nm grid ([rules::rulename grid])"
        }
        return [dict create type $type w $w l $l nf $nf x $x y $y \
            segments $segments seglength [expr {$l / $segments}]]
    }

    # device_check on a size nested in another primitive's parameters; its errors name the part
    proc part_check {part params} {
        if {[catch {device_check $params} checked]} {
            error [regsub {^kurfold: } $checked "kurfold: $part "]
        }
        return $checked
    }

    proc device {params} {
        set d [device_check $params]
        return [device_draw $d]
    }

    # Geometry in nm. Contact columns alternate source and drain, starting with a source.
    proc device_draw {d} {
        dict with d {}
        if {$type eq "n"} {
            set diff ndiff
            set diffcont ndc
        } else {
            set diff pdiff
            set diffcont pdc
        }
        set cont [rules::rule cont_size]
        set enclosure [rules::rule act_enc_cont]
        set gap [rules::rule cont_gate_space]
        set polyspace [rules::rule poly_space]
        set endcap [rules::rule poly_endcap]
        set finger [expr {$segments * $seglength + ($segments - 1) * $polyspace}]
        set pitch [expr {$cont + 2 * $gap + $finger}]

        set columns {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend columns [expr {$x + $enclosure + $k * $pitch}]
        }
        set right [expr {[lindex $columns end] + $cont + $enclosure}]
        set top [expr {$y + $w}]

        # ACTIVE AND CONTACTS
        paint $diff $x $y $right $top
        foreach cx $columns {
            paint $diffcont $cx [expr {$y + $enclosure}] [expr {$cx + $cont}] [expr {$top - $enclosure}]
        }

        # GATES
        set gates {}
        for {set f 0} {$f < $nf} {incr f} {
            set gx [expr {[lindex $columns $f] + $cont + $gap}]
            for {set s 0} {$s < $segments} {incr s} {
                paint poly $gx [expr {$y - $endcap}] [expr {$gx + $seglength}] [expr {$top + $endcap}]
                lappend gates $gx
                incr gx [expr {$seglength + $polyspace}]
            }
        }
        set strap_left [lindex $gates 0]
        set strap_right [expr {[lindex $gates end] + $seglength}]
        set strap_min [expr {$cont + 2 * [rules::rule poly_enc_cont]}]
        if {$strap_right - $strap_left < $strap_min} {
            set middle [expr {($strap_left + $strap_right) / 2}]
            set strap_left [expr {$middle - $strap_min / 2}]
            set strap_right [expr {$strap_left + $strap_min}]
        }
        set strap_bottom [expr {$top + $endcap}]
        set strap_top [expr {$strap_bottom + $strap_min}]
        paint poly $strap_left $strap_bottom $strap_right $strap_top
        set pc_bottom [expr {$strap_bottom + [rules::rule poly_enc_cont]}]
        set pc_left [expr {$strap_left + [rules::rule poly_enc_cont]}]
        set pc_right [expr {$strap_right - [rules::rule poly_enc_cont]}]
        paint pc $pc_left $pc_bottom $pc_right [expr {$pc_bottom + $cont}]
        # Metal1 and Metal2 pins are kept above the minimum areas (M1.d, M2.d)
        set bar_left [expr {$pc_left - 50}]
        set bar_right [expr {max($pc_right + 50, $bar_left + 400)}]
        set gate_pin [list $bar_left [expr {$strap_bottom + 20}] $bar_right [expr {$strap_top - 20}]]
        paint m1 {*}$gate_pin

        # SOURCE AND DRAIN STRIPS
        set bus_top [expr {$y - 220}]
        set bus_bottom [expr {$bus_top - 260}]
        set drain_y [expr {$y + $w / 2}]
        set sources {}
        set drains {}
        set k -1
        foreach cx $columns {
            incr k
            set x1 [expr {$cx - 30}]
            set x2 [expr {$cx + $cont + 30}]
            if {$k % 2 == 0} {
                paint m1 $x1 $bus_bottom $x2 [expr {$top - 20}]
                lappend sources $x1 $x2
            } else {
                paint m1 $x1 [expr {$y + 20}] $x2 [expr {$top - 20}]
                via m1 [expr {$cx + $cont / 2}] $drain_y
                lappend drains [expr {$cx + $cont / 2}]
            }
        }
        set source_pin [list [lindex $sources 0] $bus_bottom [lindex $sources end] $bus_top]
        paint m1 {*}$source_pin
        set drain_left [expr {[lindex $drains 0] - 150}]
        set drain_right [expr {max([lindex $drains end] + 150, $drain_left + 500)}]
        set drain_pin [list $drain_left [expr {$drain_y - 150}] $drain_right [expr {$drain_y + 150}]]
        paint m2 {*}$drain_pin

        set bbox [list [expr {min($x, $strap_left)}] $bus_bottom \
            [expr {max($right, $strap_right, $drain_right, $bar_right)}] $strap_top]
        return [dict create S [list m1 {*}$source_pin] D [list m2 {*}$drain_pin] \
            G [list m1 {*}$gate_pin] bbox $bbox type $type w $w l $l nf $nf \
            segments $segments seglength $seglength]
    }
}
