source [file join [file dirname [info script]] common.tcl]

start_cell nmirror_small
set pins [kurfold::cascode_mirror {
    type n
    outputs {1 1}
    mirror  {w 2 l 6}
    cascode {w 2 l 1 nf 4}
    amp     {w 1 l 4}
    load    {w 1 l 4}
    tap     {w 0.5 l 6}
}]
finish_cell nmirror_small $pins {IN OUT1 OUT2 VDD VSS}
