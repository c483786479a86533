lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require maktee
namespace import maktee::measure::*

post {
    set columns {time v(clk) v(vdd)}
    foreach name {hold_side_n hold_side_p input_side_n input_side_p shunt_n shunt_p} {
        lappend columns v(xdut.$name)
    }
    set table [read_table [file join [run_directory] phases.data] $columns]
    foreach name {hold_side_n hold_side_p input_side_n input_side_p shunt_n shunt_p} {
        dict set table v($name) [dict get $table v(xdut.$name)]
    }
    set vdd [lindex [dict get $table v(vdd)] 0]
    set results [nonoverlap $table $vdd]
    print hold_gap_ns [dict get $results hold_gap_ns]
    print track_gap_ns [dict get $results track_gap_ns]
    print nonoverlap_ns [expr {min([dict get $results hold_gap_ns], [dict get $results track_gap_ns])}]
    print hold_delay_ns [dict get $results hold_delay_ns]
}
