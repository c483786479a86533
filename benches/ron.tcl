lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require maktee
namespace import maktee::measure::*

post {
    set cells {plain stack tswitch}
    set columns [concat v-sweep [lmap cell $cells {string cat "i(v$cell)"}]]
    set table [read_table [file join [run_directory] ron.data] $columns]
    foreach cell $cells {
        set resistance($cell) [on_resistance $table $cell]
    }
    foreach cell $cells {
        print ${cell}_kohm [expr {$resistance($cell) / 1e3}]
    }
    print ratio [expr {$resistance(tswitch) / $resistance(plain)}]
}
