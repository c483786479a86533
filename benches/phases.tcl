lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require maktee
namespace import maktee::measure::*

post {
    set gates {hold_side_n hold_side_p input_side_n input_side_p shunt_n shunt_p}
    set columns [concat time v(clk) v(vdd) [lmap name $gates {string cat v(xdut. $name )}]]
    set path [file join [run_directory] phases.data]
    set vdd [corner_vdd]
    set table [read_table $path $columns]
    check_supply $table v(vdd) $vdd $path
    foreach name $gates {
        dict set table v($name) [dict get $table v(xdut.$name)]
    }
    set results [nonoverlap $table $vdd]

    print hold_gap_ns [dict get $results hold_gap_ns]
    print track_gap_ns [dict get $results track_gap_ns]
    print nonoverlap_ns [expr {min([dict get $results hold_gap_ns], [dict get $results track_gap_ns])}]
    print hold_delay_ns [dict get $results hold_delay_ns]
}
