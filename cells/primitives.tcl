# Cells that hold one primitive each, as {primitive parameters}. cells/NAME.tcl draws the cell
# with draw_primitive, and schematics/write.tcl writes schematics/NAME.spice from the same entry.
# The draw_ cells are parameter sets of a random draw of the generators, held as test cells.
proc primitive_cells {} {
    set cells {
        nmirror_large {cascode_mirror {
            type n outputs {1 1}
            mirror {w 6 l 16} cascode {w 2 l 1 nf 4} amp {w 1 l 4} load {w 1 l 4} tap {w 1.5 l 16}
        }}
        nmirror_small {cascode_mirror {
            type n outputs {1 1}
            mirror {w 2 l 6} cascode {w 2 l 1 nf 4} amp {w 1 l 4} load {w 1 l 4} tap {w 0.5 l 6}
        }}
        pmirror {cascode_mirror {
            type p outputs {1 1}
            mirror {w 10 l 10} cascode {w 4 l 1 nf 4} amp {w 2 l 2} load {w 1 l 4} tap {w 2.5 l 10}
        }}
        pmirror_wide {cascode_mirror {
            type p outputs {4 3 1}
            mirror {w 6.735 l 9.2 nf 2} cascode {w 3.655 l 0.52 nf 4} amp {w 1.21 l 2.225 nf 1}
            load {w 1.85 l 2.455 nf 2} tap {w 2.105 l 9.2 nf 1}
        }}
        pmirror_long {cascode_mirror {
            type p outputs {3 3 2}
            mirror {w 6.53 l 12.09 nf 1} cascode {w 3.69 l 1.375 nf 2} amp {w 0.815 l 2.165 nf 2}
            load {w 0.595 l 1.465 nf 1} tap {w 1.585 l 12.09 nf 1}
        }}
        nmirror_tall {cascode_mirror {
            type n outputs {3 2 2}
            mirror {w 5.2 l 8 nf 2} cascode {w 3 l 0.8 nf 2} amp {w 1 l 2} load {w 1 l 3} tap {w 1.3 l 8}
        }}
        nmirror_array {mirror_array {
            type n unit {w 1 l 2} devices {IN 4 A 2 B 6} rows 2 cascode {w 1 l 0.5}
        }}
        draw_a02 {mirror_array {type p unit {w 1.325 l 23.595} devices {IN 10 D 4 Ref2 8 K7 4 A 10} rows 4}}
        draw_a06 {mirror_array {type n unit {w 13.035 l 1.93} devices {IN 6 Ref2 10 K7 6} rows 2}}
        draw_a07 {mirror_array {type p unit {w 19.025 l 10.125} devices {IN 7 C 4} rows 3}}
        draw_a13 {mirror_array {type n unit {w 21.405 l 0.765} devices {IN 6 OUT1 10 K7 2 D 2} rows 2 cascode {w 2.855 l 18.825}}}
        draw_c01 {cascode_mirror {type p outputs {1 1 2 4} mirror {w 0.905 l 25.55 nf 2} cascode {w 3.29 l 2.96 nf 4} amp {w 3.525 l 0.145 nf 1} load {w 1.425 l 3.475 nf 2} tap {w 0.79 l 25.55 nf 1}}}
        draw_c05 {cascode_mirror {type n outputs {3 3 2} mirror {w 27.915 l 20.225 nf 3} cascode {w 1.925 l 2.86 nf 2} amp {w 2.655 l 0.18 nf 2} load {w 0.55 l 0.21 nf 1} tap {w 23.48 l 20.225 nf 1}}}
    }
    dict set cells scaler [list mirror_array [scaler_parameters]]
    return $cells
}

# The folder's scaler in quarter units of IF/4 from the sizing table, which the caller has read:
# reference 32, leg k has 2k units and the four that balance the copy's half of the keep-alive,
# each fold unit IY has 4, and K has the 8 that sink the copier's keep-alive
proc scaler_parameters {} {
    set devices {REF 32}
    for {set k 1} {$k <= 7} {incr k} {
        lappend devices L$k [expr {2 * $k + 4}]
    }
    for {set k 1} {$k <= 7} {incr k} {
        lappend devices Y$k 4
    }
    lappend devices K 8
    set unit [dict create w [kurfold::size copier_p unit w] l [kurfold::size copier_p unit l]]
    return [dict create type n unit $unit devices $devices rows 8]
}
