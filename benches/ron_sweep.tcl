lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require maktee
namespace import maktee::measure::*

post {
    set sweeps [maktee::measure::resistance_sweeps [run_directory] {plain tswitch}]
    dict for {cell sweep} $sweeps {
        set resistances [dict get $sweep resistances]
        set largest [tcl::mathfunc::max {*}$resistances]
        set least [tcl::mathfunc::min {*}$resistances]
        print ${cell}_ron_max_kohm [expr {$largest / 1e3}]
        print ${cell}_ron_spread [expr {$largest / $least}]
    }
}
