namespace eval kurfold {
    namespace export um paint label_pin via via_stack rect_union

    # nm integers in, Magic box values out
    proc um {nm} {
        return [format %.3fum [expr {$nm / 1000.0}]]
    }

    proc paint {layer x1 y1 x2 y2} {
        if {$x2 <= $x1 || $y2 <= $y1} {
            error "kurfold: empty rectangle for $layer ($x1 $y1 $x2 $y2)"
        }
        ::magic::box values [um $x1] [um $y1] [um $x2] [um $y2]
        ::magic::paint $layer
    }

    proc label_pin {name layer rect} {
        lassign $rect x1 y1 x2 y2
        ::magic::box values [um $x1] [um $y1] [um $x2] [um $y2]
        ::magic::label $name FreeSans 0.1um 0 0 0 c $layer
        ::magic::port make
    }

    variable metal {m1 m2 m3 m4 m5}
    variable cut   {via1 via2 via3 via4}

    # One cut between metal n and n+1, centred at (x, y), with 300 nm pads on both metals
    proc via {lower x y} {
        variable metal
        variable cut
        set index [lsearch -exact $metal $lower]
        if {$index < 0 || $index >= [llength $cut]} {
            error "kurfold: no via above $lower"
        }
        set upper [lindex $metal [expr {$index + 1}]]
        paint $lower [expr {$x - 150}] [expr {$y - 150}] [expr {$x + 150}] [expr {$y + 150}]
        paint $upper [expr {$x - 150}] [expr {$y - 150}] [expr {$x + 150}] [expr {$y + 150}]
        paint [lindex $cut $index] [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
    }

    # Vias from metal `from` up to metal `to`, stepping 400 nm in x so that no two cuts stack.
    # Returns the x of the last via, where the upper metal lands.
    proc via_stack {from to x y {step 400}} {
        variable metal
        set first [lsearch -exact $metal $from]
        set last [lsearch -exact $metal $to]
        if {$first < 0 || $last <= $first} {
            error "kurfold: no via stack from $from to $to"
        }
        for {set i $first} {$i < $last} {incr i} {
            via [lindex $metal $i] $x $y
            if {$i + 1 < $last} {
                paint [lindex $metal [expr {$i + 1}]] [expr {$x - 150}] [expr {$y - 150}] \
                    [expr {$x + $step + 150}] [expr {$y + 150}]
                incr x $step
            }
        }
        return $x
    }
}
