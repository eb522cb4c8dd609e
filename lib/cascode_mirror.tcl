namespace eval kurfold {
    namespace export cascode_mirror cascode_mirror_check

    # A regulated cascode mirror. Each branch (the reference and every output) has its mirror
    # device, a cascode, and a one-device amplifier that holds the mirror drain at the
    # amplifier's gate voltage by driving the cascode gate. The amplifiers' loads are biased
    # from a tap of the mirror through the diode-connected bias device, so the amplifier current
    # follows the input.
    proc cascode_mirror_check {params} {
        require_keys cascode_mirror $params {type outputs mirror cascode amp load tap x y}
        foreach key {type outputs mirror cascode amp load tap} {
            if {![dict exists $params $key]} {
                error "kurfold: cascode_mirror needs parameter '$key'"
            }
        }
        set type [dict get $params type]
        if {$type ni {n p}} {
            error "kurfold: type '$type' must be n (NMOS mirror) or p (PMOS mirror)"
        }
        set other [expr {$type eq "n" ? "p" : "n"}]
        set outputs [dict get $params outputs]
        if {[llength $outputs] < 1} {
            error "kurfold: outputs '$outputs' must list at least one ratio"
        }
        foreach ratio $outputs {
            if {![string is integer -strict $ratio] || $ratio < 1} {
                error "kurfold: output ratio '$ratio' must be a whole number of reference fingers"
            }
        }
        set checked [dict create type $type outputs $outputs]
        foreach part {mirror cascode amp tap} {
            dict set checked $part [part_check $part [dict merge [dict get $params $part] [list type $type]]]
        }
        foreach part {load} {
            dict set checked $part [part_check $part [dict merge [dict get $params $part] [list type $other]]]
        }
        variable tie_above
        variable strap_under
        foreach part {mirror cascode amp tap load} {
            set kind [expr {$part eq "load" ? $other : $type}]
            set rule [tie_rule $kind]
            set widest [expr {2 * [rules::rule $rule] - $strap_under - $tie_above}]
            set w [dict get $checked $part w]
            if {$w > $widest} {
                error "kurfold: $part w [expr {$w / 1000.0}] um is wider than [expr {$widest / 1000.0}] um, the widest row that tie straps keep within [expr {[rules::rule $rule] / 1000.0}] um of a tie ([rules::rulename $rule])"
            }
        }
        if {[dict get $checked tap l] != [dict get $checked mirror l]} {
            error "kurfold: tap l must equal mirror l, so that the tap copies the reference"
        }
        dict set checked x [to_nm x [expr {[dict exists $params x] ? [dict get $params x] : 0}]]
        dict set checked y [to_nm y [expr {[dict exists $params y] ? [dict get $params y] : 0}]]
        return $checked
    }

    proc cascode_mirror {params} {
        set c [cascode_mirror_check $params]
        return [cascode_mirror_draw $c]
    }

    proc cascode_mirror_draw {c} {
        set type [dict get $c type]
        set other [expr {$type eq "n" ? "p" : "n"}]
        set rail [expr {$type eq "n" ? "VSS" : "VDD"}]
        set otherrail [expr {$type eq "n" ? "VDD" : "VSS"}]
        set outputs [dict get $c outputs]
        set count [llength $outputs]

        # ROWS: name, part, fingers, source net, drain net, gate net
        set mirrors {}
        set half [expr {$count / 2}]
        for {set k 1} {$k <= $count} {incr k} {
            set ratio [lindex $outputs [expr {$k - 1}]]
            set row [list M$k mirror [expr {$ratio * [dict get $c mirror nf]}] $rail X$k IN]
            if {$k <= $half} {
                lappend mirrors $row
            } else {
                lappend rest $row
            }
        }
        lappend mirrors [list M0 mirror [dict get $c mirror nf] $rail X0 IN]
        if {[info exists rest]} {
            lappend mirrors {*}$rest
        }
        set main $mirrors
        lappend main [list T tap [dict get $c tap nf] $rail VB IN]
        for {set k 0} {$k <= $count} {incr k} {
            set drain [expr {$k == 0 ? "IN" : "OUT$k"}]
            set ratio [expr {$k == 0 ? 1 : [lindex $outputs [expr {$k - 1}]]}]
            lappend main [list C$k cascode [expr {$ratio * [dict get $c cascode nf]}] X$k $drain A$k]
        }
        for {set k 0} {$k <= $count} {incr k} {
            lappend main [list A$k amp [dict get $c amp nf] $rail A$k X$k]
        }
        set complement [list [list B load [dict get $c load nf] $otherrail VB VB]]
        for {set k 0} {$k <= $count} {incr k} {
            lappend complement [list P$k load [dict get $c load nf] $otherrail A$k VB]
        }

        # PLACEMENT
        set x0 [dict get $c x]
        set y0 [dict get $c y]
        set clear 600
        set gate_stack 1100
        set ring_width 300
        variable tie_above
        variable strap_over
        variable strap_under
        set left [expr {$x0 - $gate_stack - 150 - $clear}]
        set right 0
        foreach row [concat $main $complement] {
            lassign $row name part nf
            set dev [dict get $c $part]
            dict set dev nf $nf
            set width [device_width $dev]
            set right [expr {max($right, $x0 + $width)}]
        }
        set exit [expr {$right + 600}]
        set hole_right [expr {$exit + 1000 + 150 + $clear}]

        set rings {}
        set pins {}
        set stubs {}
        set y [expr {$y0 + $ring_width + $clear + 480}]
        foreach group [list [list $type $main $rail] [list $other $complement $otherrail]] {
            lassign $group gtype rows supply
            set bottom [expr {$y - 480 - $clear}]
            set reach [rules::rule [tie_rule $gtype]]

            # A strap goes in below a row when that row would leave active out of reach
            set lower $bottom
            set spans {}
            set straps {}
            set previous ""
            foreach row $rows {
                lassign $row name part nf source drain gate
                set dev [dict get $c $part]
                set w [dict get $dev w]
                set span [list $y [expr {$y + $w}]]
                set upper [expr {$y + $w + $tie_above}]
                if {$previous ne "" && [farthest [concat $spans [list $span]] $lower $upper] > $reach} {
                    set strap [expr {$previous + $strap_over}]
                    lappend straps $strap
                    set lower [expr {$strap + $ring_width}]
                    set y [expr {$lower + $strap_under}]
                    set span [list $y [expr {$y + $w}]]
                    set spans {}
                }
                lappend spans $span
                dict set dev nf $nf
                dict set dev x $x0
                dict set dev y $y
                set drawn [device_draw $dev]
                lappend stubs {*}[device_exits $drawn $source $drain $gate $supply $left $exit]
                set previous [expr {$y + $w}]
                set y [expr {$y + $w + 960 + 500}]
            }
            set top [expr {$y - 500 - 480 + $clear}]
            set ring [guard_ring_draw [dict create type [expr {$gtype eq "n" ? "p" : "n"}] \
                x1 $left y1 $bottom x2 $hole_right y2 $top width $ring_width straps $straps]]
            lappend rings $supply $ring
            # Supplies run to the ring's left rail
            foreach stub $stubs {
                lassign $stub net layer x1 y1 x2 y2
                if {$net eq $supply && $layer eq "m1left"} {
                    paint m1 [expr {$left - 100}] $y1 $x2 $y2
                }
            }
            set y [expr {$top + $ring_width + 2000 + $ring_width + $clear + 480}]
        }

        # TRUNKS
        set nets {}
        foreach stub $stubs {
            lassign $stub net layer
            if {$layer eq "m3" && $net ni $nets} {
                lappend nets $net
            }
        }
        set nets [lsort -dictionary $nets]
        set trunk_x [expr {$hole_right + $ring_width + 1000}]
        set trunks {}
        foreach net $nets {
            set ys {}
            foreach stub $stubs {
                lassign $stub name layer x1 y1 x2 y2
                if {$name ne $net || $layer ne "m3"} {
                    continue
                }
                set middle [expr {($y1 + $y2) / 2}]
                paint m3 $x1 $y1 [expr {$trunk_x + 150}] $y2
                via m3 $trunk_x $middle
                lappend ys $middle
            }
            set ys [lsort -integer $ys]
            set y1 [expr {[lindex $ys 0] - 150}]
            set y2 [expr {[lindex $ys end] + 150}]
            if {$y2 - $y1 < 1000} {
                set y2 [expr {$y1 + 1000}]
            }
            paint m4 [expr {$trunk_x - 150}] $y1 [expr {$trunk_x + 150}] $y2
            dict set trunks $net [list m4 [expr {$trunk_x - 150}] [expr {$y2 - 600}] [expr {$trunk_x + 150}] $y2]
            incr trunk_x 700
        }

        # PINS
        dict set pins IN [dict get $trunks IN]
        for {set k 1} {$k <= $count} {incr k} {
            dict set pins OUT$k [dict get $trunks OUT$k]
        }
        foreach {supply ring} $rings {
            dict set pins $supply [list m1 {*}[lindex [dict get $ring rails] 0]]
        }
        set extent [list $left $y0 [expr {$trunk_x - 700 + 150}] [lindex [dict get [lindex $rings 3] outer] 3]]
        lassign [dict get [lindex $rings 1] outer] ox1 oy1
        lset extent 0 [expr {min($ox1, [lindex $extent 0])}]
        lset extent 1 [expr {min($oy1, [lindex $extent 1])}]
        dict set pins bbox $extent
        dict set pins nets $nets
        dict set pins rings [list [dict get [lindex $rings 1] outer] [dict get [lindex $rings 3] outer]]
        return $pins
    }

    # Distances in nm between a row's active and the ties next to it. The straps keep 400 nm
    # from the metal of the rows on both sides.
    variable tie_above 1080  ;# active top to the ring above the last row
    variable strap_over 880  ;# active top to a strap above the row
    variable strap_under 900 ;# strap top to the active of the next row

    # Latch-up rule for the active of a group: n-well ties for PMOS, substrate ties for NMOS
    proc tie_rule {type} {
        return [expr {$type eq "p" ? "latchup_tie" : "latchup_substrate"}]
    }

    # Largest distance from any point of the active spans {bottom top} to the nearer of the
    # ties at lower and upper. The straps run the whole width of the hole, so it is vertical.
    proc farthest {spans lower upper} {
        set middle [expr {($lower + $upper) / 2.0}]
        set worst 0
        foreach span $spans {
            lassign $span bottom top
            if {$top <= $middle} {
                set distance [expr {$top - $lower}]
            } elseif {$bottom >= $middle} {
                set distance [expr {$upper - $bottom}]
            } else {
                set distance [expr {$middle - $lower}]
            }
            set worst [expr {max($worst, $distance)}]
        }
        return $worst
    }

    # Width of a device row in nm, the same sum device_draw makes
    proc device_width {d} {
        set finger [expr {[dict get $d segments] * [dict get $d seglength] + \
            ([dict get $d segments] - 1) * [rules::rule poly_space]}]
        set pitch [expr {[rules::rule cont_size] + 2 * [rules::rule cont_gate_space] + $finger}]
        return [expr {2 * [rules::rule act_enc_cont] + [rules::rule cont_size] + [dict get $d nf] * $pitch + 150}]
    }

    # Brings the source, drain and gate of a drawn device out to Metal3 stubs (or to the ring
    # for a supply source). Returns {net layer x1 y1 x2 y2} for each stub.
    proc device_exits {drawn source drain gate supply left exit} {
        set stubs {}
        lassign [dict get $drawn S] layer sx1 sy1 sx2 sy2
        set sy [expr {($sy1 + $sy2) / 2}]
        if {$source eq $supply} {
            lappend stubs [list $source m1left $left $sy1 $sx2 $sy2]
        } else {
            paint m1 $sx1 $sy1 [expr {$exit + 750}] $sy2
            set landing [via_stack m1 m3 [expr {$exit + 600}] $sy]
            lappend stubs [list $source m3 $landing [expr {$sy - 100}] $landing [expr {$sy + 100}]]
        }

        lassign [dict get $drawn D] layer dx1 dy1 dx2 dy2
        set dy [expr {($dy1 + $dy2) / 2}]
        paint m2 $dx1 $dy1 [expr {$exit + 150}] $dy2
        via m2 $exit $dy
        lappend stubs [list $drain m3 $exit [expr {$dy - 100}] $exit [expr {$dy + 100}]]

        lassign [dict get $drawn G] layer gx1 gy1 gx2 gy2
        set gy [expr {($gy1 + $gy2) / 2}]
        set start [expr {$left + 600 + 150}]
        paint m1 [expr {$start - 150}] $gy1 $gx2 $gy2
        set landing [via_stack m1 m3 $start $gy]
        lappend stubs [list $gate m3 $landing [expr {$gy - 100}] $landing [expr {$gy + 100}]]
        return $stubs
    }
}
