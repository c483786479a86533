lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require maktee
namespace import maktee::measure::*

post {
    set cells {plain stack tswitch}
    set columns [concat v-sweep [lmap cell $cells {string cat "i(v$cell)"}]]
    set path [file join [run_directory] ron.data]
    set table [read_table $path $columns]
    foreach cell $cells {
        try {
            set resistance($cell) [on_resistance $table $cell]
        } on error message {
            error "waveform file $path: $message"
        }
    }

    foreach cell $cells {
        print ${cell}_kohm [expr {$resistance($cell) / 1e3}]
    }
    print ratio [expr {$resistance(tswitch) / $resistance(plain)}]
    print stack_ratio [expr {$resistance(stack) / $resistance(tswitch)}]
}
