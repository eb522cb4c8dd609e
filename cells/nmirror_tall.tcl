source [file join [file dirname [info script]] common.tcl]

start_cell nmirror_tall
set pins [kurfold::cascode_mirror {
    type n
    outputs {3 2 2}
    mirror  {w 5.2 l 8 nf 2}
    cascode {w 3 l 0.8 nf 2}
    amp     {w 1 l 2}
    load    {w 1 l 3}
    tap     {w 1.3 l 8}
}]
finish_cell nmirror_tall $pins {IN OUT1 OUT2 OUT3 VDD VSS}
