source [file join [file dirname [info script]] common.tcl]

start_cell pmirror_long
set pins [kurfold::cascode_mirror {
    type p
    outputs {3 3 2}
    mirror  {w 6.53 l 12.09 nf 1}
    cascode {w 3.69 l 1.375 nf 2}
    amp     {w 0.815 l 2.165 nf 2}
    load    {w 0.595 l 1.465 nf 1}
    tap     {w 1.585 l 12.09 nf 1}
}]
finish_cell pmirror_long $pins {IN OUT1 OUT2 OUT3 VDD VSS}
