case measure.value_at.inside {
    set times {0 1e-9 3e-9}
    set values {0 1 -1}
    check_near "value at 0.5 ns" [maktee::measure::value_at $times $values 0.5e-9] 0.5 1e-9
    check_within "value at 2 ns" [maktee::measure::value_at $times $values 2e-9] 0 1e-12
    check_near "value at 3 ns" [maktee::measure::value_at $times $values 3e-9] -1 1e-9
}

case measure.value_at.integer_fields {
    check_numbers "value at 1" [maktee::measure::value_at {0 2} {0 1} 1] 0.5
}

case measure.value_at.before_start {
    check_error {maktee::measure::value_at {1e-9 2e-9 3e-9} {0 1 2} 0.5e-9} "*outside the waveform*"
}

case measure.value_at.after_end {
    check_error {maktee::measure::value_at {1e-9 2e-9 3e-9} {0 1 2} 3.5e-9} "*outside the waveform*"
}

case measure.crossings.interpolated {
    set times {0 1 2 3 4}
    set values {0 1 0 -1 0}
    check_numbers "rise at 0.25" [maktee::measure::crossings $times $values 0.25 rise] 0.25
    check_numbers "fall at 0.25" [maktee::measure::crossings $times $values 0.25 fall] 1.75
    check_numbers "fall at -0.5" [maktee::measure::crossings $times $values -0.5 fall] 2.5
    check_numbers "rise at -0.5" [maktee::measure::crossings $times $values -0.5 rise] 3.5
    check_numbers "rise at 2" [maktee::measure::crossings $times $values 2 rise] {}
}

case measure.crossings.several {
    set times {0 1 2 3 4 5}
    set values {0 2 0 2 0 2}
    check_numbers "rises" [maktee::measure::crossings $times $values 1 rise] {0.5 2.5 4.5}
    check_numbers "falls" [maktee::measure::crossings $times $values 1 fall] {1.5 3.5}
}

case measure.crossings.window {
    set times {0 1 2 3 4 5}
    set values {0 2 0 2 0 2}
    check_numbers "rises from 1" [maktee::measure::crossings $times $values 1 rise 1] {2.5 4.5}
    check_numbers "rises to 3" [maktee::measure::crossings $times $values 1 rise -Inf 3] {0.5 2.5}
    check_numbers "rises from 2.6 to 4.4" [maktee::measure::crossings $times $values 1 rise 2.6 4.4] {}
}

# a table may step at a repeated time point, and read_table accepts one
case measure.crossings.step_at_repeated_time {
    set times {0 1 1 2}
    set values {0 0 1.8 1.8}
    check_numbers "rise" [maktee::measure::crossings $times $values 0.9 rise] 1
    check_numbers "fall" [maktee::measure::crossings $times [lreverse $values] 0.9 fall] 1
}

case measure.worst.orders_and_signs {
    check_equal "-3 then 2" [maktee::measure::worst {-3 2}] -3
    check_equal "2 then -3" [maktee::measure::worst {2 -3}] -3
    check_equal "3 then -2" [maktee::measure::worst {3 -2}] 3
    check_equal "-2 then 3" [maktee::measure::worst {-2 3}] 3
    check_equal "largest in the middle" [maktee::measure::worst {1 -2 0.5 -0.1}] -2
    check_equal "one value" [maktee::measure::worst {-0.4}] -0.4
}

case measure.worst.empty {
    check_error {maktee::measure::worst {}} "*nothing*"
}

case measure.read_table.columns {
    set folder [test_folder]
    set path [file join $folder table.data]
    write_text $path " time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n 2e-9 5 6\n"
    set table [maktee::measure::read_table $path {time v(b)}]
    check_equal "time" [dict get $table time] {0 1e-9 2e-9}
    check_equal "v(b)" [dict get $table v(b)] {2 4 6}
    check_equal "columns kept" [lsort [dict keys $table]] {time v(b)}
}

case measure.read_table.sweep_order {
    set folder [test_folder]
    set path [file join $folder sweep.data]
    write_text $path " v-sweep v(in) i(vplain)\n 0 0 1\n 0.5 0.9 2\n 0.25 0.45 3\n"
    check_error [list maktee::measure::read_table $path {v-sweep i(vplain)}] "*line 4: v-sweep runs backwards*"
}

case measure.largest_magnitude.signs {
    check_equal "-3 then 2" [maktee::measure::largest_magnitude {-3 2}] 3
    check_equal "2 then -3" [maktee::measure::largest_magnitude {2 -3}] 3
    check_equal "largest in the middle" [maktee::measure::largest_magnitude {0.1 -0.2 0.05}] 0.2
}

case measure.read_table.refused_fields {
    set folder [test_folder]
    set path [file join $folder table.data]
    foreach field {1e999 -1e999 1.8e308 0x10 010 -010 0b1 0o7 Inf -inf NaN abc 1_0 1e 1.2.3 .} {
        write_text $path " time v(a) v(b)\n 0 1 2\n 1e-9 3 $field\n 2e-9 5 6\n"
        check_error [list maktee::measure::read_table $path {time v(a)}] \
            "waveform file $path, line 3, column v(b): '$field' is not a finite decimal number"
    }
}

case measure.read_table.accepted_fields {
    set folder [test_folder]
    set path [file join $folder table.data]
    set fields {0 -0 +3E+2 1.5 .5 5. -2.5e-07 12.00005e-6 1e-999 1.7e308 10}
    set text " v-sweep v(a)\n"
    foreach field $fields {
        append text " 0 $field\n"
    }
    write_text $path $text
    check_equal "v(a)" [dict get [maktee::measure::read_table $path {v-sweep v(a)}] v(a)] $fields
}

# residuals by hand: mean (1, 2), slope 5 / 2
case measure.line_fit.by_hand {
    set fit [maktee::measure::line_fit {0 1 2} {0 1 5}]
    check_numbers "slope" [dict get $fit slope] 2.5
    check_numbers "residuals" [dict get $fit residuals] {0.5 -1 0.5}
}

case measure.line_fit.one_abscissa {
    check_error {maktee::measure::line_fit {1 1 1} {0 1 2}} "*one abscissa*"
}

set ron_sweep {-2e-3 -1.5e-3 -1e-3 -0.5e-3 0 0.5e-3 1e-3 1.5e-3 2e-3}

# 4 kohm, so the current spans 1 uA over the sweep
proc ron_currents {changes} {
    set currents [lmap voltage $::ron_sweep {expr {-$voltage / 4000.0}}]
    dict for {index change} $changes {
        lset currents $index [expr {[lindex $currents $index] + $change}]
    }
    return [dict create v-sweep $::ron_sweep i(vplain) $currents]
}

case measure.on_resistance.either_sign {
    set falling [lmap voltage $::ron_sweep {expr {-$voltage / 5000.0}}]
    set rising [lmap voltage $::ron_sweep {expr {$voltage / 5000.0}}]
    check_near "falling current" [maktee::measure::on_resistance \
        [dict create v-sweep $::ron_sweep i(vplain) $falling] plain] 5000 1e-9
    check_near "rising current" [maktee::measure::on_resistance \
        [dict create v-sweep $::ron_sweep i(vplain) $rising] plain] 5000 1e-9
}

# a point at 0 V moves no slope and leaves 8/9 of its error as residual
case measure.on_resistance.bad_point_just_under_limit {
    check_near "resistance" [maktee::measure::on_resistance [ron_currents {4 1.11375e-8}] plain] 4000 1e-9
}

case measure.on_resistance.bad_point_just_over_limit {
    check_error {maktee::measure::on_resistance [ron_currents {4 1.13625e-8}] plain} \
        "i(vplain) at v-sweep = 0 lies 1.01 % of the current span off the line fitted to plain, more than the 1 % allowed"
}

# two bad points, the larger first or last, and the larger named
case measure.on_resistance.worst_point_either_order {
    check_error {maktee::measure::on_resistance [ron_currents {0 3e-8 8 2e-8}] plain} "*at v-sweep = -0.002 lies*"
    check_error {maktee::measure::on_resistance [ron_currents {0 2e-8 8 3e-8}] plain} "*at v-sweep = 0.002 lies*"
}

case measure.on_resistance.refusals {
    check_error {maktee::measure::on_resistance [dict create v-sweep $::ron_sweep i(vplain) {0 0 0 0 0 0 0 0 0}] plain} \
        "*plain*not conducting*"
    check_error {maktee::measure::on_resistance {v-sweep {1e-3 0 1e-3 0 1e-3} i(vplain) {1e-7 0 -1e-7 0 1e-7}} plain} \
        "*does not rise*"
    check_error {maktee::measure::on_resistance {v-sweep {-1e-3 0 1e-3 2e-3} i(vplain) {2e-7 0 -2e-7 -4e-7}} plain} \
        "*plain holds 4 points, too few*"
}

# SIGNOFF_VDD set to a value, or unset, around a script
proc with_corner_vdd {value script} {
    set saved [expr {[info exists ::env(SIGNOFF_VDD)] ? [list $::env(SIGNOFF_VDD)] : {}}]
    if {$value eq "unset"} {
        unset -nocomplain ::env(SIGNOFF_VDD)
    } else {
        set ::env(SIGNOFF_VDD) $value
    }
    try {
        uplevel 1 $script
    } finally {
        if {[llength $saved]} {
            set ::env(SIGNOFF_VDD) [lindex $saved 0]
        } else {
            unset -nocomplain ::env(SIGNOFF_VDD)
        }
    }
}

case measure.corner_vdd.read {
    check_equal "SIGNOFF_VDD" [with_corner_vdd 1.62 {maktee::measure::corner_vdd}] 1.62
}

case measure.corner_vdd.refused {
    check_error {with_corner_vdd unset {maktee::measure::corner_vdd}} "SIGNOFF_VDD is not set*"
    foreach value {"" abc 1e999 0x1 01 0 -1.8} {
        check_error [list with_corner_vdd $value {maktee::measure::corner_vdd}] "SIGNOFF_VDD*"
    }
}

case measure.check_supply.limit {
    set times {0 1e-9 2e-9}
    maktee::measure::check_supply [dict create time $times v(vdd) {1.7991 1.8 1.8009}] v(vdd) 1.8 phases.data
    check_error {maktee::measure::check_supply [dict create time $times v(vdd) {1.8 1.8 1.8011}] v(vdd) 1.8 phases.data} \
        "waveform file phases.data, column v(vdd): 1.8011 V at 2e-09 s where the corner's VDD (SIGNOFF_VDD) is 1.8 V"
    check_error {maktee::measure::check_supply [dict create time $times v(vdd) {1.7989 1.8 1.8}] v(vdd) 1.8 phases.data} \
        "*1.7989 V at 0 s*"
}
