set here [file dirname [file normalize [info script]]]

# nets that the testbenches probe after extraction
set phases {hold_side_n hold_side_p input_side_n input_side_p shunt_n shunt_p}
set probes [dict create \
    th_tswitch [concat mid $phases] \
    th_stack [concat mid $phases] \
    th_plain $phases]

if {[catch {
    set sizes [dict create]
    source $env(SIZES)
    source [file join $here common.tcl]
    source [file join $here [dict get $sizes kit].tcl]
    layout::build $env(CELL) $env(NETLIST) $env(GDS) [dict get $probes $env(CELL)] $phases {mid out}
    lef write $env(LEF) -hide
} message]} {
    puts stderr "layout: $message\n$::errorInfo"
    exit 1
}
exit 0
