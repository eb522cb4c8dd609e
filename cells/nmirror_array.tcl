source [file join [file dirname [info script]] common.tcl]

# A small cascoded mirror array, 4 : 2 : 6 units in two rows
start_cell nmirror_array
set pins [kurfold::mirror_array {
    type    n
    unit    {w 1 l 2}
    devices {IN 4 A 2 B 6}
    rows    2
    cascode {w 1 l 0.5}
}]
finish_cell nmirror_array $pins {IN A B G CAS VSS}
