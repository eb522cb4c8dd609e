namespace eval kurfold {
    namespace export guard_ring guard_ring_check

    proc guard_ring_check {params} {
        require_keys guard_ring $params {type box width straps}
        foreach key {type box} {
            if {![dict exists $params $key]} {
                error "kurfold: guard_ring needs parameter '$key'"
            }
        }
        set type [dict get $params type]
        if {$type ni {p n}} {
            error "kurfold: type '$type' must be p (substrate ring) or n (n-well ring)"
        }
        set box [dict get $params box]
        if {[llength $box] != 4} {
            error "kurfold: box '$box' must be {x1 y1 x2 y2} in um"
        }
        set nm {}
        foreach name {x1 y1 x2 y2} value $box {
            lappend nm [to_nm box.$name $value]
        }
        lassign $nm x1 y1 x2 y2
        set contact [expr {[rules::rule cont_size] + 2 * [rules::rule act_enc_cont]}]
        set width [expr {[dict exists $params width] ? [to_nm width [dict get $params width]] : $contact}]
        if {$width < $contact} {
            error "kurfold: width [expr {$width / 1000.0}] um is below [expr {$contact / 1000.0}] um, one contact row ([rules::rulename act_enc_cont])"
        }
        # The hole must hold the ring's own contact spacing and an n-well's minimum width
        set hole [rules::rule nwell_width]
        if {$x2 - $x1 < $hole || $y2 - $y1 < $hole} {
            error "kurfold: box [join $box { }] is narrower than [expr {$hole / 1000.0}] um ([rules::rulename nwell_width])"
        }
        set straps {}
        if {[dict exists $params straps]} {
            foreach value [dict get $params straps] {
                lappend straps [to_nm straps $value]
            }
        }
        strap_check $straps $y1 $y2 $width
        return [dict create type $type x1 $x1 y1 $y1 x2 $x2 y2 $y2 width $width straps $straps]
    }

    # Every part of the hole that the straps leave must still be a legal hole
    proc strap_check {straps y1 y2 width} {
        set hole [rules::rule nwell_width]
        set below $y1
        foreach strap $straps {
            if {$strap - $below < $hole} {
                error "kurfold: strap at [expr {$strap / 1000.0}] um leaves less than [expr {$hole / 1000.0}] um of hole below it ([rules::rulename nwell_width])"
            }
            set below [expr {$strap + $width}]
        }
        if {[llength $straps] > 0 && $y2 - $below < $hole} {
            error "kurfold: strap at [expr {[lindex $straps end] / 1000.0}] um leaves less than [expr {$hole / 1000.0}] um of hole above it ([rules::rulename nwell_width])"
        }
    }

    # The box is the hole: the ring's diffusion starts at its edge
    variable tie_pitch 2000      ;# most distance between the cuts of a tie row

    # Single cuts along a contact stripe, spread evenly from end to end at most tie_pitch apart.
    # Continuous rows of cuts made Magic's resistance extraction grow with the cube of their count.
    proc tie_cuts {layer x1 y1 x2 y2} {
        set cont [rules::rule cont_size]
        if {$x2 - $x1 >= $y2 - $y1} {
            foreach x [tie_steps [expr {$x2 - $x1 - $cont}]] {
                paint $layer [expr {$x1 + $x}] $y1 [expr {$x1 + $x + $cont}] $y2
            }
        } else {
            foreach y [tie_steps [expr {$y2 - $y1 - $cont}]] {
                paint $layer $x1 [expr {$y1 + $y}] $x2 [expr {$y1 + $y + $cont}]
            }
        }
    }

    # Offsets of the cuts along a stripe whose cuts may start anywhere in 0 to span; a stripe too
    # short for two cuts a contact space apart gets one in its middle
    proc tie_steps {span} {
        variable tie_pitch
        set cont [rules::rule cont_size]
        set grid [rules::rule grid]
        if {$span < $cont + [rules::rule cont_space]} {
            return [list [expr {$span / 2 / $grid * $grid}]]
        }
        set count [expr {($span + $tie_pitch - 1) / $tie_pitch}]
        set steps {}
        for {set k 0} {$k <= $count} {incr k} {
            lappend steps [expr {$span * $k / $count / $grid * $grid}]
        }
        return $steps
    }

    proc guard_ring {params} {
        set r [guard_ring_check $params]
        return [guard_ring_draw $r]
    }

    proc guard_ring_draw {r} {
        dict with r {}
        if {$type eq "p"} {
            set diff psd
            set diffcont psc
        } else {
            set diff nsd
            set diffcont nsc
        }
        set enclosure [rules::rule act_enc_cont]
        set cont [rules::rule cont_size]
        set ox1 [expr {$x1 - $width}]
        set oy1 [expr {$y1 - $width}]
        set ox2 [expr {$x2 + $width}]
        set oy2 [expr {$y2 + $width}]

        if {$type eq "n"} {
            set margin [rules::rule nwell_enc_ntie]
            paint nwell [expr {$ox1 - $margin}] [expr {$oy1 - $margin}] [expr {$ox2 + $margin}] [expr {$oy2 + $margin}]
        }

        # DIFFUSION, CONTACTS, METAL1
        set sides [list \
            [list $ox1 $oy1 $ox2 $y1] \
            [list $ox1 $y2 $ox2 $oy2] \
            [list $ox1 $oy1 $x1 $oy2] \
            [list $x2 $oy1 $ox2 $oy2]]
        foreach side $sides {
            paint $diff {*}$side
        }
        set inset [expr {($width - $cont) / 2}]
        set cx1 [expr {$ox1 + $inset}]
        set cy1 [expr {$oy1 + $inset}]
        set cx2 [expr {$ox2 - $inset}]
        set cy2 [expr {$oy2 - $inset}]
        tie_cuts $diffcont $cx1 $cy1 $cx2 [expr {$cy1 + $cont}]
        tie_cuts $diffcont $cx1 [expr {$cy2 - $cont}] $cx2 $cy2
        # Side rows stop a contact space short of the corners, so the cut arrays never meet
        set space [rules::rule cont_space]
        set sy1 [expr {$cy1 + $cont + $space}]
        set sy2 [expr {$cy2 - $cont - $space}]
        tie_cuts $diffcont $cx1 $sy1 [expr {$cx1 + $cont}] $sy2
        tie_cuts $diffcont [expr {$cx2 - $cont}] $sy1 $cx2 $sy2

        set metal [expr {max($width - 40, 260)}]
        set mi [expr {($width - $metal) / 2}]
        set rails {}
        foreach side $sides {
            lassign $side a b c e
            set rect [list [expr {$a + $mi}] [expr {$b + $mi}] [expr {$c - $mi}] [expr {$e - $mi}]]
            paint m1 {*}$rect
            lappend rails $rect
        }

        # TIE STRAPS
        # A strap crosses the hole and joins both side rails, so the ring becomes a ladder.
        # Its contact row stops a contact space short of the side rows, as at the corners.
        set bars {}
        if {[dict exists $r straps]} {
            foreach strap [dict get $r straps] {
                set top [expr {$strap + $width}]
                paint $diff $x1 $strap $x2 $top
                tie_cuts $diffcont [expr {$x1 + $space}] [expr {$strap + $inset}] \
                    [expr {$x2 - $space}] [expr {$strap + $inset + $cont}]
                set rect [list [expr {$x1 - $mi}] [expr {$strap + $mi}] [expr {$x2 + $mi}] [expr {$top - $mi}]]
                paint m1 {*}$rect
                lappend bars $rect
            }
        }
        return [dict create type $type rails $rails straps $bars outer [list $ox1 $oy1 $ox2 $oy2] \
            inner [list $x1 $y1 $x2 $y2]]
    }
}
