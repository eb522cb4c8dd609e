source [file join [file dirname [info script]] common.tcl]

draw_primitive draw_c01
