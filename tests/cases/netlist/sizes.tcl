# Test table in the generated layout, with a segmented copy unit
namespace eval ::kurfold::sizes {
    variable size
    array set size {
        copier_p.copy.type      pmos
        copier_p.copy.w         2.5
        copier_p.copy.l         12
        copier_p.copy.segments  2
        copier_p.unit.type      nmos
        copier_p.unit.w         1
        copier_p.unit.l         8
        copier_p.unit.segments  1
    }
}
