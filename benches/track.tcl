lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require maktee
namespace import maktee::measure::*

post {
    set table [read_table [file join [run_directory] track.data] {time v(clk) v(in) v(out)}]
    set results [settling $table]
    set worst 0
    foreach direction {up down} {
        set figure [dict get $results $direction]
        if {![dict get $figure settled]} {
            puts "note: the $direction step is still outside the band when tracking ends, so settle_${direction}_ns is a lower bound"
        }
        print settle_${direction}_ns [dict get $figure settle_ns]
        set worst [expr {max($worst, [dict get $figure settle_ns])}]
    }
    print settle_ns $worst
}
