namespace eval kurfold {
    namespace export device_netlist mirror_array_netlist cascode_mirror_netlist \
        mirror_array_ports cascode_mirror_ports

    # SPICE netlists of the primitives for LVS, written from the checked parameters and the
    # circuit of each primitive. They share the parameter checks and the array placement with
    # the drawing code, and nothing else.

    proc spice_value {nm} {
        return "[format %.10g [expr {$nm / 1000.0}]]u"
    }

    # Instance lines of a checked device on four nets. A device of one segment is one instance
    # of the fingers' whole width; a segmented one is a series stack for each finger, with
    # inner nets name_f_s.
    proc device_lines {name d drain gate source bulk} {
        set model [expr {[dict get $d type] eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
        set w [dict get $d w]
        set nf [dict get $d nf]
        set segments [dict get $d segments]
        set length [spice_value [dict get $d seglength]]
        if {$segments == 1} {
            return [list "X$name $drain $gate $source $bulk $model w=[spice_value [expr {$w * $nf}]] l=$length"]
        }
        set lines {}
        for {set finger 1} {$finger <= $nf} {incr finger} {
            set nets [list $drain]
            for {set s 1} {$s < $segments} {incr s} {
                lappend nets ${name}_${finger}_$s
            }
            lappend nets $source
            for {set s 0} {$s < $segments} {incr s} {
                lappend lines "X${name}_${finger}_[expr {$s + 1}] [lindex $nets $s] $gate\
                    [lindex $nets [expr {$s + 1}]] $bulk $model w=[spice_value $w] l=$length"
            }
        }
        return [lmap line $lines {regsub -all {\s+} $line " "}]
    }

    proc subckt {name ports lines} {
        return [join [concat [list ".subckt $name [join $ports]"] $lines [list .ends]] \n]\n
    }

    # DEVICE
    # Pins S, D and G as the layout labels them, and the bulk B, which the caller's ring ties
    proc device_netlist {name params} {
        set d [device_check $params]
        return [subckt $name {S D G B} [device_lines M $d D G S B]]
    }

    # MIRROR ARRAY
    proc mirror_array_ports {params} {
        return [array_pins [mirror_array_check $params]]
    }

    proc array_pins {c} {
        set ports [dict get $c names]
        lappend ports G
        if {[dict get $c cascode] ne ""} {
            lappend ports CAS
        }
        lappend ports [expr {[dict get $c type] eq "n" ? "VSS" : "VDD"}]
        return $ports
    }

    # Units of a device share drain, gate G and source rail; under a cascode the drain is the
    # inner net X<name>, and the cascode of count fingers on gate CAS takes the pin. A spare site
    # is a unit with its drain on its source and its gate on G. The ring of dummy rows (arrays of
    # more than one row) and the dummy at each row end have every terminal on the rail.
    proc mirror_array_netlist {name params} {
        set c [mirror_array_check $params]
        set rail [expr {[dict get $c type] eq "n" ? "VSS" : "VDD"}]
        set unit [dict get $c unit]
        set lines {}
        foreach {device count} [dict get $c devices] {
            set drain [expr {[dict get $c cascode] eq "" ? $device : "X$device"}]
            lappend lines "* $device, $count units"
            lappend lines {*}[device_lines U$device [dict replace $unit nf $count] $drain G $rail $rail]
            if {[dict get $c cascode] ne ""} {
                lappend lines {*}[device_lines C$device [dict replace [dict get $c cascode] nf $count] \
                    $device CAS $drain $rail]
            }
        }
        set rows [dict get $c rows]
        set columns [dict get $c columns]
        set spares 0
        foreach row [mirror_array_place $c] {
            foreach site $row {
                if {$site eq ""} {
                    incr spares
                }
            }
        }
        if {$spares > 0} {
            lappend lines "* spare sites, $spares units"
            lappend lines {*}[device_lines SPARE [dict replace $unit nf $spares] $rail G $rail $rail]
        }
        set dummies [expr {$rows > 1 ? ($rows + 2) * ($columns + 2) - $rows * $columns : 2}]
        lappend lines "* dummies, $dummies units"
        lappend lines {*}[device_lines DUMMY [dict replace $unit nf $dummies] $rail $rail $rail $rail]
        return [subckt $name [array_pins $c] $lines]
    }

    # CASCODE MIRROR
    proc cascode_mirror_ports {params} {
        return [mirror_pins [cascode_mirror_check $params]]
    }

    proc mirror_pins {c} {
        set ports IN
        for {set k 1} {$k <= [llength [dict get $c outputs]]} {incr k} {
            lappend ports OUT$k
        }
        return [concat $ports VDD VSS]
    }

    # Branch 0 is the reference, on IN; branch k gives OUTk. Each branch has its mirror device Mk
    # (drain Xk, gate IN), its cascode Ck (gate Ak) and the amplifier Ak, which holds Xk at its
    # gate voltage, with the load Pk of the other type. The tap T copies the reference into the
    # diode-connected bias device B, whose gate line VB biases the loads.
    proc cascode_mirror_netlist {name params} {
        set c [cascode_mirror_check $params]
        set rail [expr {[dict get $c type] eq "n" ? "VSS" : "VDD"}]
        set other [expr {[dict get $c type] eq "n" ? "VDD" : "VSS"}]
        set ratios [concat 1 [dict get $c outputs]]
        set lines {}
        for {set k 0} {$k < [llength $ratios]} {incr k} {
            set ratio [lindex $ratios $k]
            set drain [expr {$k == 0 ? "IN" : "OUT$k"}]
            set mirror [dict get $c mirror]
            set cascode [dict get $c cascode]
            lappend lines "* branch $k, ratio $ratio"
            lappend lines {*}[device_lines M$k [dict replace $mirror nf [expr {$ratio * [dict get $mirror nf]}]] \
                X$k IN $rail $rail]
            lappend lines {*}[device_lines C$k [dict replace $cascode nf [expr {$ratio * [dict get $cascode nf]}]] \
                $drain A$k X$k $rail]
            lappend lines {*}[device_lines A$k [dict get $c amp] A$k X$k $rail $rail]
            lappend lines {*}[device_lines P$k [dict get $c load] A$k VB $other $other]
        }
        lappend lines "* bias"
        lappend lines {*}[device_lines T [dict get $c tap] VB IN $rail $rail]
        lappend lines {*}[device_lines B [dict get $c load] VB VB $other $other]
        return [subckt $name [mirror_pins $c] $lines]
    }
}
