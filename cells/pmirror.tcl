source [file join [file dirname [info script]] common.tcl]

start_cell pmirror
set pins [kurfold::cascode_mirror {
    type p
    outputs {1 1}
    mirror  {w 10 l 10}
    cascode {w 4 l 1 nf 4}
    amp     {w 2 l 2}
    load    {w 1 l 4}
    tap     {w 2.5 l 10}
}]
finish_cell pmirror $pins {IN OUT1 OUT2 VDD VSS}
