set here [file dirname [file normalize [info script]]]

# nets that the testbenches probe after extraction
set probes {mid hold_side_n hold_side_p input_side_n input_side_p shunt_n shunt_p}

if {[catch {
    set sizes [dict create]
    source $env(SIZES)
    source [file join $here common.tcl]
    source [file join $here [dict get $sizes kit].tcl]
    layout::build th_tswitch $env(NETLIST) $env(GDS) $probes
} message]} {
    puts stderr "layout: $message\n$::errorInfo"
    exit 1
}
exit 0
