lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require maktee
namespace import maktee::measure::*

post {
    set cases {low_vss low_vdd high_vss high_vdd}
    set columns [concat time v(clk) v(in5) v(in6) v(low) v(high) [lmap name [concat $cases \
        [lmap name $cases {string cat plain_ $name}] [lmap name $cases {string cat stack_ $name}]] {
        string cat v( $name )
    }]]
    set table [read_table [file join [run_directory] droop.data] $columns]
    set references {low_vss low low_vdd low high_vss high high_vdd high}
    set results [droop $table [concat $cases low high]]
    set edge [maktee::measure::hold_edge $table]
    set times [dict get $table time]
    set levels [dict create \
        low [value_at $times [dict get $table v(in5)] $edge] \
        high [value_at $times [dict get $table v(in6)] $edge]]

    set droops {}
    set moves {}
    foreach name $cases {
        set reference [dict get $references $name]
        lappend droops [dict get $results $name droop_mv]
        lappend moves [expr {([dict get $results $name first] - [dict get $results $reference first]) * 1e3}]
        print droop_${name}_mv [dict get $results $name droop_mv]
    }
    set pedestals {}
    foreach name {low high} {
        lappend pedestals [expr {([dict get $results $name first] - [dict get $levels $name]) * 1e3}]
    }
    print droop_mv [expr {abs([worst $droops])}]
    foreach cell {plain stack} {
        set names [lmap name $cases {string cat ${cell}_ $name}]
        set others [droop $table $names]
        print ${cell}_droop_mv [expr {abs([worst [lmap name $names {dict get $others $name droop_mv}]])}]
    }
    print input_move_mv [expr {abs([worst $moves])}]
    print pedestal_mv [worst $pedestals]
}
