namespace eval ::kurfold {
    variable sizes_file [file join [file dirname [file dirname [file normalize [info script]]]] sizing sizes.tcl]
}

source $::kurfold::sizes_file

# A value of the sizing table, for example [::kurfold::size copier_p copy w] or
# [::kurfold::size copier_n sigma_fold_na 7]; keys without a device part leave the last word out
proc ::kurfold::size {form device {key {}}} {
    set name [join [list $form $device {*}$key] .]
    if {![info exists ::kurfold::sizes::size($name)]} {
        error "kurfold: sizing/sizes.tcl has no key $name"
    }
    return $::kurfold::sizes::size($name)
}
