lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require maktee
namespace import maktee::measure::*

post {
    set cells [expr {$argc ? $argv : {plain tswitch}}]
    set columns [concat v-sweep v(in) [lmap cell $cells {string cat "i(v$cell)"}]]
    set table [read_table [file join [run_directory] leakage.data] $columns]
    set worst [leakage $table $cells]

    # both sweeps are read and judged before the first figure, so a refused run prints none
    if {"tswitch" in $cells} {
        set known [read_table [file join [run_directory] leakage_known.data] $columns]

        # rknown of leakage.sp, from out at analog ground to vss
        set floor [leakage_floor $table $known tswitch 1e-14 [expr {[corner_vdd] / 2.0}]]

        set tswitch [dict get $worst tswitch]
        if {!($tswitch > 0)} {
            error "the T-switch's leakage reads $tswitch pA, so no ratio can be formed"
        }
    }

    foreach cell $cells {
        print ${cell}_pa [dict get $worst $cell]
    }
    if {"tswitch" in $cells} {
        print ratio [expr {[dict get $worst plain] / $tswitch}]
        print floor_pa $floor
        print floor_margin [expr {$tswitch / $floor}]
    }
}
