source [file join [file dirname [info script]] common.tcl]

start_cell nmirror_large
set pins [kurfold::cascode_mirror {
    type n
    outputs {1 1}
    mirror  {w 6 l 16}
    cascode {w 2 l 1 nf 4}
    amp     {w 1 l 4}
    load    {w 1 l 4}
    tap     {w 1.5 l 16}
}]
finish_cell nmirror_large $pins {IN OUT1 OUT2 VDD VSS}
