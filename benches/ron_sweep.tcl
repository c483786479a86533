lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require maktee
namespace import maktee::measure::*

post {
    set cells {plain tswitch}
    set columns [concat v-sweep [lmap cell $cells {string cat "i(v$cell)"}]]
    set above [read_table [file join [run_directory] ron_sweep_above.data] $columns]
    set below [read_table [file join [run_directory] ron_sweep_below.data] $columns]
    foreach cell $cells {
        set sweep [maktee::measure::resistance_sweep $above $below $cell 1e-3]
        set resistances [dict get $sweep resistances]
        set largest [tcl::mathfunc::max {*}$resistances]
        set least [tcl::mathfunc::min {*}$resistances]
        print ${cell}_ron_max_kohm [expr {$largest / 1e3}]
        print ${cell}_ron_spread [expr {$largest / $least}]
    }
}
