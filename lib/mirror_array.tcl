namespace eval kurfold {
    namespace export mirror_array mirror_array_check mirror_array_place mirror_array_map

    # Distances in nm around a row of units with its active bottom at y
    variable array_gap 400       ;# between units of a row
    variable array_bus 1200      ;# source rail bottom below the active, a wide rail against IR drop
    variable array_track 1000    ;# first drain track above the active top
    variable array_pitch 600     ;# drain track pitch
    variable array_strap 500     ;# clearance on both sides of a tie strap
    variable array_clear 600     ;# clearance inside the ring
    variable array_taken {G CAS VDD VSS bbox units centre layout ring}

    # A ratioed mirror array. Every device is made of equal units of one finger, which share one
    # gate line and one source rail and are placed in point-symmetric pairs about the array centre,
    # so each device's centroid is the centre. Dummies end every row, and a ring of dummy rows
    # surrounds an array of more than one row.
    proc mirror_array_check {params} {
        require_keys mirror_array $params {type unit devices rows cascode x y}
        foreach key {type unit devices} {
            if {![dict exists $params $key]} {
                error "kurfold: mirror_array needs parameter '$key'"
            }
        }
        set unit [part_check unit [dict merge [dict get $params unit] \
            [list type [dict get $params type] nf 1]]]
        set devices [dict get $params devices]
        if {[llength $devices] < 2 || [llength $devices] % 2 != 0} {
            error "kurfold: devices '$devices' must be pairs of name and unit count"
        }
        # Pin names and the keys of the returned dict are taken, and SPICE reads names in any case
        variable array_taken
        set names {}
        set total 0
        foreach {name count} $devices {
            if {![regexp {^[A-Za-z][A-Za-z0-9]*$} $name]} {
                error "kurfold: device name '$name' must be a letter followed by letters and digits"
            }
            if {[lsearch -exact -nocase $array_taken $name] >= 0} {
                error "kurfold: device name '$name' is taken by a pin or key of the array"
            }
            if {[lsearch -exact -nocase $names $name] >= 0} {
                error "kurfold: device '$name' is named twice"
            }
            if {![string is integer -strict $count] || $count < 1} {
                error "kurfold: device '$name' has unit count '$count', which must be a whole number, 1 or more"
            }
            lappend names $name
            incr total $count
        }
        set rows [expr {[dict exists $params rows] ? [dict get $params rows] : 1}]
        if {![string is integer -strict $rows] || $rows < 1 || $rows > $total} {
            error "kurfold: rows '$rows' must be a whole number from 1 to the $total units"
        }

        # Only one device can own the centre site, and only a grid of odd rows and columns has one
        set odd {}
        foreach {name count} $devices {
            if {$count % 2} {
                lappend odd $name
            }
        }
        if {[llength $odd] > 1} {
            error "kurfold: device '[lindex $odd 1]' has an odd unit count, and so has '[lindex $odd 0]'; only one device can own the centre site, so the array has no common centroid"
        }
        set columns [expr {($total + $rows - 1) / $rows}]
        if {[llength $odd] == 1} {
            if {$rows % 2 == 0} {
                error "kurfold: device '[lindex $odd 0]' has an odd unit count, which needs the centre site of an odd number of rows, not $rows"
            }
            if {$columns % 2 == 0} {
                incr columns
            }
        }
        # With every count even, an odd number of spares means odd rows and columns, and the
        # centre site is a spare
        # Ties run between the rows, below each row's source rail and above its drain tracks,
        # so the active must lie within reach of one of them with every device on a track.
        # The ring is a little farther off than a strap, and both are taken at the ring's distance.
        variable array_bus
        variable array_track
        variable array_pitch
        variable array_clear
        set w [dict get $unit w]
        set lower [expr {-$array_clear - $array_bus}]
        set upper [expr {$w + $array_track + ([llength $names] - 1) * $array_pitch + 150 + $array_clear}]
        set rule [tie_rule [dict get $params type]]
        if {[farthest [list [list 0 $w]] $lower $upper] > [rules::rule $rule]} {
            error "kurfold: unit w [expr {$w / 1000.0}] um with [llength $names] drain tracks puts active more than [expr {[rules::rule $rule] / 1000.0}] um from the ties between the rows ([rules::rulename $rule])"
        }
        # The cascodes sit in one row below the array, with the tracks of their sources below
        # them and those of their drains above, so both sides of the row are track zones
        set cascode {}
        if {[dict exists $params cascode]} {
            set cascode [part_check cascode [dict merge [dict get $params cascode] \
                [list type [dict get $params type] nf 1]]]
            set wc [dict get $cascode w]
            set lower [expr {-$array_clear - ([llength $names] - 1) * $array_pitch - 150 - 980}]
            set upper [expr {$wc + $array_track + ([llength $names] - 1) * $array_pitch + 150 + $array_clear}]
            if {[farthest [list [list 0 $wc]] $lower $upper] > [rules::rule $rule]} {
                error "kurfold: cascode w [expr {$wc / 1000.0}] um with [llength $names] tracks on each side puts active more than [expr {[rules::rule $rule] / 1000.0}] um from the ties ([rules::rulename $rule])"
            }
        }
        set x [to_nm x [expr {[dict exists $params x] ? [dict get $params x] : 0}]]
        set y [to_nm y [expr {[dict exists $params y] ? [dict get $params y] : 0}]]
        return [dict create type [dict get $params type] unit $unit devices $devices names $names \
            total $total rows $rows columns $columns cascode $cascode x $x y $y]
    }

    # Grid of device names, row 0 at the bottom; "" is a spare site, a unit with its drain on its source.
    # Sites are taken in point-symmetric pairs, and each pair goes to the device whose share of
    # the pairs so far lags most behind its share of the whole, so every device is spread out.
    proc mirror_array_place {c} {
        set rows [dict get $c rows]
        set columns [dict get $c columns]
        set sites [expr {$rows * $columns}]
        set spare [expr {$sites - [dict get $c total]}]
        set grid [lrepeat $rows [lrepeat $columns ""]]

        set wanted {}
        foreach {name count} [dict get $c devices] {
            dict set wanted $name [expr {$count / 2}]
            if {$count % 2} {
                lset grid [expr {$rows / 2}] [expr {$columns / 2}] $name
            }
        }
        if {$spare / 2 > 0} {
            dict set wanted "" [expr {$spare / 2}]
        }
        set pairs [expr {$sites / 2}]
        set given [dict map {name count} $wanted {set count 0}]
        set step 0
        for {set index 0} {$index < $sites} {incr index} {
            set row [expr {$index / $columns}]
            set column [expr {$index % $columns}]
            set mirror [expr {$sites - 1 - $index}]
            if {$mirror <= $index} {
                break
            }
            incr step
            set best ""
            set lag -1e9
            dict for {name count} $wanted {
                set behind [expr {double($count) * $step / $pairs - [dict get $given $name]}]
                if {[dict get $given $name] < $count && $behind > $lag} {
                    set best $name
                    set lag $behind
                }
            }
            dict incr given $best
            lset grid $row $column $best
            lset grid [expr {$mirror / $columns}] [expr {$mirror % $columns}] $best
        }
        return $grid
    }

    proc mirror_array {params} {
        set c [mirror_array_check $params]
        return [mirror_array_draw $c [mirror_array_place $c]]
    }

    proc mirror_array_draw {c grid} {
        variable array_gap
        variable array_bus
        variable array_track
        variable array_pitch
        variable array_strap
        variable array_clear
        set unit [dict get $c unit]
        set w [dict get $unit w]
        set rows [dict get $c rows]
        set columns [dict get $c columns]
        set names [dict get $c names]
        set x0 [dict get $c x]
        set y0 [dict get $c y]
        set ring_width 300
        set clear $array_clear

        # A ring of dummy rows where there is more than one row, and a dummy at each row end.
        # Those dummies are "." and have their gates off; a spare site inside the grid stays ""
        # and keeps its gate on the gate line, so the line need not break.
        set layout {}
        set outer [expr {$rows > 1}]
        if {$outer} {
            lappend layout [lrepeat [expr {$columns + 2}] .]
        }
        foreach row $grid {
            lappend layout [concat [list .] $row [list .]]
        }
        if {$outer} {
            lappend layout [lrepeat [expr {$columns + 2}] .]
        }
        set tracks 0
        foreach row $layout {
            set present [lsort -unique [lsearch -all -inline -not -regexp $row {^\.?$}]]
            set tracks [expr {max($tracks, [llength $present])}]
        }
        set tracks [expr {max($tracks, 1)}]

        set width [device_width $unit]
        set pitch_x [expr {$width + $array_gap}]
        set row_height [expr {$w + $array_track + ($tracks - 1) * $array_pitch + 150}]
        set strap_step [expr {2 * $array_strap + $ring_width}]
        set pitch_y [expr {$row_height + $strap_step + $array_bus}]
        set gate_trunk [expr {$x0 - 800}]
        set left [expr {$gate_trunk - 150 - $clear}]
        set right [expr {$x0 + [llength [lindex $layout 0]] * $pitch_x - $array_gap + $clear}]
        set bottom [expr {$y0 - $array_bus - $clear}]
        set straps {}

        # CASCODES
        # One device of count fingers for each array device, in a row below the array. Its
        # source track lies below the row and its drain track above it.
        set cascode [dict get $c cascode]
        set source_ends {}
        set output_ends {}
        if {$cascode ne ""} {
            set wc [dict get $cascode w]
            set count [llength $names]
            set yc [expr {$bottom + $clear + 150 + ($count - 1) * $array_pitch + 980}]
            set x $x0
            set gate_first ""
            set t 0
            foreach {name units_of} [dict get $c devices] {
                set drawn [device_draw [dict merge $cascode [list nf $units_of x $x y $yc]]]
                lassign [dict get $drawn S] layer sx1 sy1 sx2 sy2
                set sx [expr {$sx1 + 110}]
                set st [expr {$sy1 - 500 - $t * $array_pitch}]
                via m1 $sx [expr {($sy1 + $sy2) / 2}]
                paint m2 [expr {$sx - 150}] [expr {$st - 150}] [expr {$sx + 150}] [expr {($sy1 + $sy2) / 2}]
                via m2 $sx $st
                dict set source_ends $name [list $sx $st]
                lassign [dict get $drawn D] layer dx1 dy1 dx2 dy2
                set dx [expr {$dx1 + 150}]
                set ot [expr {$yc + $wc + $array_track + $t * $array_pitch}]
                paint m2 [expr {$dx - 150}] $dy1 [expr {$dx + 150}] [expr {$ot + 150}]
                via m2 $dx $ot
                dict set output_ends $name [list $dx $ot]
                if {$gate_first eq ""} {
                    set gate_first [dict get $drawn G]
                }
                set gate_last [dict get $drawn G]
                set x [expr {[lindex [dict get $drawn bbox] 2] + $array_gap}]
                incr t
            }
            set right [expr {max($right, $x - $array_gap + $clear)}]

            # gate line and its stub to the left, the CAS pin
            lassign $gate_first layer cx1 cy1
            lassign $gate_last layer lx1 ly1 cx2 cy2
            paint m1 $cx1 $cy1 $cx2 $cy2
            set cy [expr {($cy1 + $cy2) / 2}]
            via m1 [expr {$cx1 + 150}] $cy
            paint m2 [expr {$gate_trunk - 150}] [expr {$cy - 150}] [expr {$cx1 + 150}] [expr {$cy + 150}]
            set cascode_pin [list m2 [expr {$gate_trunk - 150}] [expr {$cy - 150}] [expr {$gate_trunk + 450}] [expr {$cy + 150}]]

            set top [expr {$yc + $wc + $array_track + ($count - 1) * $array_pitch + 150}]
            lappend straps [expr {$top + $array_strap}]
            set y0 [expr {$top + $strap_step + $array_bus}]
        }

        # UNITS
        set units {}
        set track_ends {}
        set gate_lines {}
        set y [expr {$y0}]
        set r 0
        set sites {}
        foreach row $layout {
            set present [lsort -unique [lsearch -all -inline -not -regexp $row {^\.?$}]]
            set order [lmap name $names {expr {$name in $present ? $name : [continue]}}]
            set first ""
            set last ""
            set k 0
            foreach name $row {
                set x [expr {$x0 + $k * $pitch_x}]
                set dev [dict merge $unit [list x $x y $y]]
                set drawn [device_draw $dev]
                lassign [dict get $drawn bbox] bx1 by1 bx2 by2
                set centre [list [expr {($bx1 + $bx2) / 2.0}] [expr {$y + $w / 2.0}]]
                lappend sites $centre
                lassign [dict get $drawn S] layer sx1
                set dx2 [expr {[lindex [dict get $drawn D] 1] + 150 + 30}]
                # the tie starts at the drain via's pad, so that no notch is left between them
                set tie [expr {min($y + $w - 320, $y + $w / 2 - 150)}]
                if {$name eq "."} {
                    # dummy: source, drain and gate tied together on Metal1
                    lassign [dict get $drawn G] layer gx1 gy1 gx2 gy2
                    paint m1 $sx1 $tie [expr {max($dx2, $gx2)}] $gy2
                } elseif {$name eq ""} {
                    # spare: drain tied to source below the gate line
                    paint m1 $sx1 $tie $dx2 [expr {$y + $w - 20}]
                    if {$first eq ""} {
                        set first $drawn
                    }
                    set last $drawn
                } else {
                    if {$first eq ""} {
                        set first $drawn
                    }
                    set last $drawn
                    lassign [dict get $drawn D] layer dx1 dy1 dx2 dy2
                    set dx [expr {$dx1 + 150}]
                    set t [lsearch -exact $order $name]
                    set ty [expr {$y + $w + $array_track + $t * $array_pitch}]
                    paint m2 [expr {$dx - 150}] $dy1 [expr {$dx + 150}] [expr {$ty + 150}]
                    via m2 $dx $ty
                    if {![dict exists $track_ends $r,$name]} {
                        dict set track_ends $r,$name [list $dx $ty]
                    }
                    dict lappend units $name $centre
                }
                incr k
            }

            # SOURCE RAIL AND GATE LINE
            set rail [list $left [expr {$y - $array_bus}] [expr {$right - 100}] [expr {$y - 220}]]
            paint m1 [expr {$left - 100}] [lindex $rail 1] [expr {$right + 100}] [lindex $rail 3]
            if {$first ne ""} {
                lassign [dict get $first G] layer gx1 gy1
                lassign [dict get $last G] layer lx1 ly1 gx2 gy2
                paint m1 $gx1 $gy1 $gx2 $gy2
                set gy [expr {($gy1 + $gy2) / 2}]
                via m1 [expr {$gx1 + 150}] $gy
                paint m2 [expr {$gate_trunk - 150}] [expr {$gy - 150}] [expr {$gx1 + 150}] [expr {$gy + 150}]
                lappend gate_lines $gy
            }

            set top [expr {$y + $row_height}]
            if {$r < [llength $layout] - 1} {
                lappend straps [expr {$top + $array_strap}]
            }
            set y [expr {$top + $strap_step + $array_bus}]
            incr r
        }
        set top [expr {$y - $strap_step - $array_bus + $clear}]

        # RING
        set ring [guard_ring_draw [dict create type [expr {[dict get $c type] eq "n" ? "p" : "n"}] \
            x1 $left y1 $bottom x2 $right y2 $top width $ring_width straps $straps]]
        lassign [dict get $ring outer] ox1 oy1 ox2 oy2

        # GATE TRUNK
        set gate_lines [lsort -integer $gate_lines]
        set gy1 [expr {[lindex $gate_lines 0] - 150}]
        set gy2 [expr {[lindex $gate_lines end] + 150}]
        paint m2 [expr {$gate_trunk - 150}] $gy1 [expr {$gate_trunk + 150}] $gy2

        # DRAIN TRACKS AND TRUNKS
        set trunk_x [expr {$ox2 + 1000}]
        set pins [dict create]
        foreach name $names {
            set ys {}
            if {[dict exists $source_ends $name]} {
                lassign [dict get $source_ends $name] sx st
                paint m3 [expr {$sx - 150}] [expr {$st - 150}] [expr {$trunk_x + 150}] [expr {$st + 150}]
                via m3 $trunk_x $st
                lappend ys $st
            }
            dict for {key end} $track_ends {
                lassign [split $key ,] row owner
                if {$owner ne $name} {
                    continue
                }
                lassign $end dx ty
                paint m3 [expr {$dx - 150}] [expr {$ty - 150}] [expr {$trunk_x + 150}] [expr {$ty + 150}]
                via m3 $trunk_x $ty
                lappend ys $ty
            }
            set ys [lsort -integer $ys]
            set y1 [expr {[lindex $ys 0] - 150}]
            set y2 [expr {max([lindex $ys end] + 150, $y1 + 1000)}]
            paint m4 [expr {$trunk_x - 150}] $y1 [expr {$trunk_x + 150}] $y2
            dict set pins $name [list m4 [expr {$trunk_x - 150}] [expr {$y2 - 600}] [expr {$trunk_x + 150}] $y2]
            incr trunk_x 700
        }
        foreach name $names {
            if {![dict exists $output_ends $name]} {
                continue
            }
            lassign [dict get $output_ends $name] dx ot
            paint m3 [expr {$dx - 150}] [expr {$ot - 150}] [expr {$trunk_x + 150}] [expr {$ot + 150}]
            via m3 $trunk_x $ot
            paint m4 [expr {$trunk_x - 150}] [expr {$ot - 150}] [expr {$trunk_x + 150}] [expr {$ot + 850}]
            dict set pins $name [list m4 [expr {$trunk_x - 150}] [expr {$ot + 250}] [expr {$trunk_x + 150}] [expr {$ot + 850}]]
            incr trunk_x 700
        }
        if {$cascode ne ""} {
            dict set pins CAS $cascode_pin
        }

        # PINS
        dict set pins G [list m2 [expr {$gate_trunk - 150}] $gy1 [expr {$gate_trunk + 150}] [expr {$gy1 + 600}]]
        set supply [expr {[dict get $c type] eq "n" ? "VSS" : "VDD"}]
        dict set pins $supply [list m1 {*}[lindex [dict get $ring rails] 0]]
        dict set pins bbox [list $ox1 $oy1 [expr {$trunk_x - 700 + 150}] $oy2]
        dict set pins units $units
        set sx 0.0
        set sy 0.0
        foreach site $sites {
            set sx [expr {$sx + [lindex $site 0]}]
            set sy [expr {$sy + [lindex $site 1]}]
        }
        dict set pins centre [list [expr {$sx / [llength $sites]}] [expr {$sy / [llength $sites]}]]
        dict set pins layout $layout
        dict set pins ring [dict get $ring outer]
        return $pins
    }

    # The grid as text, one line a row from the top, a dummy as "."
    proc mirror_array_map {layout} {
        set width 1
        foreach row $layout {
            foreach name $row {
                set width [expr {max($width, [string length $name])}]
            }
        }
        set lines {}
        foreach row [lreverse $layout] {
            lappend lines [join [lmap name $row {format %-${width}s [expr {$name eq "" ? "." : $name}]}] " "]
        }
        return [join [lmap line $lines {string trimright $line}] \n]
    }
}
