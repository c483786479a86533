package provide maktee 0.1

namespace eval maktee {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

foreach part {config kits sizes netlist measure char spectrum rows} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}
