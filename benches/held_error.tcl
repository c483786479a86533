lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require maktee
namespace import maktee::measure::*

post {
    set count 9
    set columns {time v(clk)}
    for {set k 0} {$k < $count} {incr k} {
        lappend columns v(level$k) v(held$k)
    }
    set table [read_table [file join [run_directory] held_error.data] $columns]
    set times [dict get $table time]
    set read_at [expr {[maktee::measure::hold_edge $table] + 0.1e-6}]

    set levels {}
    set errors {}
    for {set k 0} {$k < $count} {incr k} {
        set level [value_at $times [dict get $table v(level$k)] $read_at]
        lappend levels $level
        lappend errors [expr {[value_at $times [dict get $table v(held$k)] $read_at] - $level}]
    }
    set line [maktee::spectrum::line_fit $levels $errors]
    set centre [expr {([lindex $levels 0] + [lindex $levels end]) / 2.0}]
    set amplitude [expr {([lindex $levels end] - [lindex $levels 0]) / 2.0}]
    set predicted [maktee::spectrum::predicted_sndr $levels $errors $centre $amplitude 64 3]

    for {set k 0} {$k < $count} {incr k} {
        print held_error_${k}_mv [expr {[lindex $errors $k] * 1e3}]
    }
    print held_error_bow_mv [expr {abs([dict get $line bow]) * 1e3}]
    print held_error_slope [dict get $line slope]
    print predicted_sndr_db $predicted
}
