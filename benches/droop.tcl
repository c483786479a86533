lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require maktee
namespace import maktee::measure::*

post {
    set cases {low_vss low_vdd high_vss high_vdd}
    set references {low_vss low low_vdd low high_vss high high_vdd high}
    set cell_cases [concat $cases [lmap name $cases {string cat plain_ $name}] [lmap name $cases {string cat stack_ $name}]]
    set columns [concat time v(clk) v(in_low) v(in_high) v(low) v(high) [lmap name $cell_cases {string cat v( $name )}]]
    set table [read_table [file join [run_directory] droop.data] $columns]

    # every figure is formed before the first is printed, so a refused run prints none
    set results [droop $table [concat $cell_cases low high]]
    set edge [maktee::measure::hold_edge $table]
    set times [dict get $table time]
    set pedestals {}
    foreach name {low high} {
        set level [value_at $times [dict get $table v(in_$name)] $edge]
        lappend pedestals [expr {([dict get $results $name first] - $level) * 1e3}]
    }
    set moves {}
    foreach name $cases {
        set reference [dict get $references $name]
        lappend moves [expr {([dict get $results $name first] - [dict get $results $reference first]) * 1e3}]
    }
    foreach cell {tswitch plain stack} prefix {{} plain_ stack_} {
        set worst($cell) [expr {abs([worst [lmap name $cases {dict get $results $prefix$name droop_mv}]])}]
    }

    foreach name $cases {
        print droop_${name}_mv [dict get $results $name droop_mv]
    }
    print droop_mv $worst(tswitch)
    print plain_droop_mv $worst(plain)
    print stack_droop_mv $worst(stack)
    print input_move_mv [expr {abs([worst $moves])}]
    print pedestal_mv [worst $pedestals]
}
