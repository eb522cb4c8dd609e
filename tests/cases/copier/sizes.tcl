namespace eval ::kurfold::sizes {
    variable size
    array set size {
        copier_p.copy.type      pmos
        copier_p.copy.w         2
        copier_p.copy.l         6
        copier_p.copy.segments  1
        copier_p.unit.type      nmos
        copier_p.unit.w         1
        copier_p.unit.l         7
        copier_p.unit.segments  1
        copier_p.gate_load_ff   1200
        copier_n.copy.type      nmos
        copier_n.copy.w         2
        copier_n.copy.l         25
        copier_n.copy.segments  4
        copier_n.unit.type      pmos
        copier_n.unit.w         1
        copier_n.unit.l         7
        copier_n.unit.segments  1
        copier_n.gate_load_ff   4500
    }
}
