lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require maktee
namespace import maktee::measure::*

post {
    set rails {rail_vdd rail_vss}
    set ranges {high_vdd low_vss}
    set copies [concat $rails $ranges]
    set columns [concat time v(clk) [lmap name $copies {string cat i(vsink_ $name )}]]
    set edge [edge_current [read_table [file join [run_directory] agnd_edge.data] $columns] $copies]
    set period [period_current [read_table [file join [run_directory] agnd_period.data] $columns] $ranges]

    # the ammeters read positive when agnd sinks, so a swapped one shows here
    set high [dict get $edge rail_vdd charge]
    set low [dict get $edge rail_vss charge]
    if {!($high > 0 && $low < 0)} {
        error [format "agnd must sink charge at the hold edge with the input at VDD and source it with the input at VSS,\
            read %.4g fC and %.4g fC" [expr {$high * 1e15}] [expr {$low * 1e15}]]
    }

    # every figure is formed before the first is printed, so a refused run prints none
    set sink [tcl::mathfunc::max {*}[lmap name $copies {dict get $edge $name sink}]]
    set source [tcl::mathfunc::max {*}[lmap name $copies {dict get $edge $name source}]]
    set charge [worst [lmap name $copies {dict get $edge $name charge}]]
    set average [worst [lmap name $ranges {dict get $period $name average}]]
    set hold [worst [lmap name $ranges {dict get $period $name hold}]]

    print agnd_sink_ua [expr {$sink * 1e6}]
    print agnd_source_ua [expr {$source * 1e6}]
    print agnd_charge_fc [expr {abs($charge) * 1e15}]
    print agnd_average_na [expr {abs($average) * 1e9}]
    print agnd_hold_na [expr {abs($hold) * 1e9}]
}
