source [file join [file dirname [info script]] common.tcl]

start_cell pmirror_wide
set pins [kurfold::cascode_mirror {
    type p
    outputs {4 3 1}
    mirror  {w 6.735 l 9.2 nf 2}
    cascode {w 3.655 l 0.52 nf 4}
    amp     {w 1.21 l 2.225 nf 1}
    load    {w 1.85 l 2.455 nf 2}
    tap     {w 2.105 l 9.2 nf 1}
}]
finish_cell pmirror_wide $pins {IN OUT1 OUT2 OUT3 VDD VSS}
