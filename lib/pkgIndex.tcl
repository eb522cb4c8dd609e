package ifneeded kurfold 0.1 [list apply {{dir} {
    foreach file {rules draw device guard_ring cascode_mirror mirror_array netlist} {
        source [file join $dir $file.tcl]
    }
    package provide kurfold 0.1
}} $dir]
