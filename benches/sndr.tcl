lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require maktee
namespace import maktee::measure::*

post {
    set count 64
    set bin 3
    set table [read_table [file join [run_directory] sndr.data] {time v(clk) v(in) v(out)}]
    set times [dict get $table time]

    # each sample is the held value as clk rises to end its hold
    set edges [maktee::measure::clock_edges $table rise]
    if {[llength $edges] != $count} {
        error "found [llength $edges] ends of hold where the bench makes $count"
    }
    set samples [lmap edge $edges {value_at $times [dict get $table v(out)] $edge}]

    set sndr [maktee::spectrum::sndr $samples $bin]
    set fit [maktee::spectrum::sndr_fit $samples $bin]
    if {abs($sndr - $fit) > 0.1} {
        error "the dft gives [format %.2f $sndr] dB and the sine fit [format %.2f $fit] dB"
    }
    print sndr_db $sndr
}
