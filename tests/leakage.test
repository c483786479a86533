# stand-in currents run into out and are linear in the input, so the worst lies at an end of the sweep
# the known 1e-14 S of the second sweep carries 9 fA at the 0.9 V of analog ground at tt

case leakage.hand_figures {
    set figures [bench_figures leakage hold_current {
        plain_at_vss 120p plain_at_vdd -400p tswitch_at_vss -8p tswitch_at_vdd 2p
    }]
    check_near plain_pa [figure $figures plain_pa] 400
    check_near tswitch_pa [figure $figures tswitch_pa] 8
    check_near ratio [figure $figures ratio] 50
    check_near floor_pa [figure $figures floor_pa] 0.009 1e-3
    check_near floor_margin [figure $figures floor_margin] 888.89
}

# worst at in = vss, negative on th_plain and positive on th_tswitch
case leakage.worst_at_vss {
    set figures [bench_figures leakage hold_current {
        plain_at_vss -300p plain_at_vdd 100p tswitch_at_vss 6p tswitch_at_vdd -2p
    }]
    check_near plain_pa [figure $figures plain_pa] 300
    check_near tswitch_pa [figure $figures tswitch_pa] 6
    check_near ratio [figure $figures ratio] 50
    check_near floor_margin [figure $figures floor_margin] 666.67
}

# worst at in = vdd, positive on th_plain and negative on th_tswitch
case leakage.worst_at_vdd {
    set figures [bench_figures leakage hold_current {
        plain_at_vss 100p plain_at_vdd 300p tswitch_at_vss -2p tswitch_at_vdd -6p
    }]
    check_near plain_pa [figure $figures plain_pa] 300
    check_near tswitch_pa [figure $figures tswitch_pa] 6
    check_near ratio [figure $figures ratio] 50
    check_near floor_margin [figure $figures floor_margin] 666.67
}

case leakage.ratio_just_under_limit {
    set figures [bench_figures leakage hold_current {
        plain_at_vss 199p plain_at_vdd 199p tswitch_at_vss 10p tswitch_at_vdd 10p
    }]
    check_near ratio [figure $figures ratio] 19.9
    check_below ratio [figure $figures ratio] 20
}

case leakage.ratio_just_over_limit {
    set figures [bench_figures leakage hold_current {
        plain_at_vss 201p plain_at_vdd 201p tswitch_at_vss 10p tswitch_at_vdd 10p
    }]
    check_near ratio [figure $figures ratio] 20.1
    check_above ratio [figure $figures ratio] 20
}

case leakage.floor_margin_just_under_limit {
    set figures [bench_figures leakage hold_current {
        plain_at_vss 100p plain_at_vdd 100p tswitch_at_vss 0.0891p tswitch_at_vdd 0.0891p
    }]
    check_near floor_pa [figure $figures floor_pa] 0.009 1e-3
    check_near floor_margin [figure $figures floor_margin] 9.9 1e-3
    check_below floor_margin [figure $figures floor_margin] 10
}

# the same with the T-switch's current out of the node, against the known current into it
case leakage.floor_margin_just_over_limit {
    set figures [bench_figures leakage hold_current {
        plain_at_vss 100p plain_at_vdd 100p tswitch_at_vss -0.0909p tswitch_at_vdd -0.0909p
    }]
    check_near floor_pa [figure $figures floor_pa] 0.009 1e-3
    check_near floor_margin [figure $figures floor_margin] 10.1 1e-3
    check_above floor_margin [figure $figures floor_margin] 10
}

case leakage.no_tswitch_current {
    set result [simulate leakage hold_current {plain_at_vss 100p plain_at_vdd 100p}]
    check_post_failed $result "*no ratio*"
    check_equal "figures printed" [figure_lines [dict get $result stdout]] {}
}

case leakage.stack_bench {
    foreach {at_vss at_vdd expected} {3p -7p 7 -9p 2p 9} {
        set figures [bench_figures stack_leakage hold_current [list stack_at_vss $at_vss stack_at_vdd $at_vdd]]
        check_equal "figures" [dict keys $figures] stack_pa
        check_near stack_pa [figure $figures stack_pa] $expected
    }
}

# hand tables

proc leakage_rows {name} {
    return [lmap line [split [string trim [read_text [file join $::root tests cases $name]]] \n] {
        regexp -all -inline {\S+} $line
    }]
}

proc leakage_text {rows} {
    return [join [lmap row $rows {join $row " "}] \n]\n
}

# the first sweep of tests/cases and a second one whose T-switch current is shifted by the given fA per point
proc leakage_tables {folder shifts} {
    set rows [leakage_rows leakage.data]
    write_text [file join $folder leakage.data] [leakage_text $rows]
    set column [lsearch -exact [lindex $rows 0] i(vtswitch)]
    set row 1
    foreach shift $shifts {
        set current [lindex $rows $row $column]
        lset rows $row $column [format %.9e [expr {$current + $shift * 1e-15}]]
        incr row
    }
    write_text [file join $folder leakage_known.data] [leakage_text $rows]
}

# the post as signoff starts it, with SIGNOFF_VDD left out when vdd is empty
proc leakage_post {folder {vdd 1.8}} {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    set ::env(SIGNOFF_DIR) [file normalize $folder]
    if {$vdd ne ""} {
        set ::env(SIGNOFF_VDD) $vdd
    }
    try {
        set post [run_command $::root [file join $folder post] [post_command leakage]]
    } finally {
        array unset ::env SIGNOFF_*
        array set ::env $saved
    }
    dict set post figures [figure_lines [dict get $post stdout]]
    return $post
}

proc leakage_passed {post} {
    if {[dict get $post status] != 0} {
        error "post refused the run: [string trim [dict get $post stderr]]"
    }
    return [dict get $post figures]
}

# the tables of tests/cases shift the T-switch's current by 8.9, 9.0, 9.2, 9.1 and 8.8 fA
case leakage.hand_tables {
    set folder [test_folder]
    foreach name {leakage.data leakage_known.data} {
        file copy [file join $::root tests cases $name] [file join $folder $name]
    }
    set figures [leakage_passed [leakage_post $folder]]
    check_near floor_pa [figure $figures floor_pa] 0.0092 1e-6
    check_near floor_margin [figure $figures floor_margin] 434.78 1e-5
    check_near ratio [figure $figures ratio] 60 1e-6
}

case leakage.largest_shift_first {
    set folder [test_folder]
    leakage_tables $folder {10 9 8 9 9}
    check_near floor_pa [figure [leakage_passed [leakage_post $folder]] floor_pa] 0.010 1e-6
}

case leakage.largest_shift_last {
    set folder [test_folder]
    leakage_tables $folder {8 9 9 9 10}
    check_near floor_pa [figure [leakage_passed [leakage_post $folder]] floor_pa] 0.010 1e-6
}

# G times V is 9 fA, and 40 % of it is allowed either way
case leakage.shift_just_within {
    set folder [test_folder]
    foreach shifts {{12.5 9 9 9 9} {9 9 9 9 5.5} {12.5 5.5 12.5 5.5 12.5}} {
        leakage_tables $folder $shifts
        leakage_passed [leakage_post $folder]
    }
}

case leakage.shift_just_too_large {
    set folder [test_folder]
    leakage_tables $folder {9 9 9 9 12.7}
    check_post_refused [leakage_post $folder] \
        "*moved i(vtswitch) by 12.7 fA at v-sweep = 1, where G times V is 9 fA, +41.1 % off against the 40 % allowed*"
}

case leakage.shift_just_too_small {
    set folder [test_folder]
    leakage_tables $folder {5.3 9 9 9 9}
    check_post_refused [leakage_post $folder] "*by 5.3 fA at v-sweep = 0, where G times V is 9 fA, -41.1 % off*"
}

case leakage.shift_doubled {
    set folder [test_folder]
    leakage_tables $folder {18 18 18 18 18}
    check_post_refused [leakage_post $folder] "*by 18 fA at v-sweep = 0,*+100 % off*"
    leakage_tables $folder {9 9 18 9 9}
    check_post_refused [leakage_post $folder] "*by 18 fA at v-sweep = 0.5,*+100 % off*"
}

case leakage.shift_halved {
    set folder [test_folder]
    leakage_tables $folder {4.5 4.5 4.5 4.5 4.5}
    check_post_refused [leakage_post $folder] "*by 4.5 fA at v-sweep = 0,*-50 % off*"
    leakage_tables $folder {9 9 9 4.5 9}
    check_post_refused [leakage_post $folder] "*by 4.5 fA at v-sweep = 0.75,*-50 % off*"
}

# a second sweep that the known conductance left unchanged, as gmin left the sg13g2 devices
case leakage.shift_missing {
    set folder [test_folder]
    leakage_tables $folder {0 0 0 0 0}
    check_post_refused [leakage_post $folder] "*by 0 fA at v-sweep = 0,*-100 % off*"
}

case leakage.shift_reversed {
    set folder [test_folder]
    leakage_tables $folder {-9 -9 -9 -9 -9}
    check_post_refused [leakage_post $folder] "*by -9 fA at v-sweep = 0,*-200 % off*"
}

# tables made at 1.8 V and judged at a corner of half or twice that
case leakage.other_corner_vdd {
    set folder [test_folder]
    leakage_tables $folder {9 9 9 9 9}
    check_post_refused [leakage_post $folder 0.9] "*where G times V is 4.5 fA, +100 % off*"
    check_post_refused [leakage_post $folder 3.6] "*where G times V is 18 fA, -50 % off*"
}

case leakage.no_corner_vdd {
    set folder [test_folder]
    leakage_tables $folder {9 9 9 9 9}
    check_post_refused [leakage_post $folder ""] "*SIGNOFF_VDD is not set*"
}

case leakage.second_sweep_missing {
    set folder [test_folder]
    leakage_tables $folder {9 9 9 9 9}
    file delete [file join $folder leakage_known.data]
    check_post_refused [leakage_post $folder] "*/leakage_known.data is missing*"
}

case leakage.second_sweep_garbled_line {
    set folder [test_folder]
    leakage_tables $folder {9 9 9 9 9}
    set path [file join $folder leakage_known.data]
    set lines [split [read_text $path] \n]
    write_text $path [join [lreplace $lines 3 3 "0.5 0.9 -3.5e-11 -9.9l-13"] \n]
    check_post_refused [leakage_post $folder] "*leakage_known.data, line 4, column i(vtswitch): '-9.9l-13' is not*"
    write_text $path [join [lreplace $lines 3 3 "0.5 0.9 -3.5e-11"] \n]
    check_post_refused [leakage_post $folder] "*leakage_known.data, line 4: 3 fields where the header has 4*"
}

case leakage.first_sweep_garbled_line {
    set folder [test_folder]
    leakage_tables $folder {9 9 9 9 9}
    set path [file join $folder leakage.data]
    set lines [split [read_text $path] \n]
    write_text $path [join [lreplace $lines 2 2 "0.25 0.45 4.0e-11 --2.5e-12"] \n]
    check_post_refused [leakage_post $folder] "*leakage.data, line 3, column i(vtswitch): '--2.5e-12' is not*"
}

case leakage.sweeps_on_other_points {
    set folder [test_folder]
    leakage_tables $folder {9 9 9 9 9}
    set path [file join $folder leakage_known.data]
    set lines [split [string trim [read_text $path]] \n]
    write_text $path [join [lrange $lines 0 end-1] \n]\n
    check_post_refused [leakage_post $folder] "*same points*"
}

# the floor on its own

case leakage.floor_largest_shift {
    set table {v-sweep {0 0.5 1} i(vtswitch) {1e-12 2e-12 -3e-12}}
    check_near "largest last" [maktee::measure::leakage_floor $table \
        {v-sweep {0 0.5 1} i(vtswitch) {1.009e-12 2.009e-12 -2.989e-12}} tswitch 1e-14 1] 0.011 1e-9
    check_near "largest first" [maktee::measure::leakage_floor $table \
        {v-sweep {0 0.5 1} i(vtswitch) {1.011e-12 2.009e-12 -2.991e-12}} tswitch 1e-14 1] 0.011 1e-9
}

case leakage.floor_other_points {
    set table {v-sweep {0 0.5 1} i(vtswitch) {1e-12 2e-12 3e-12}}
    set known {v-sweep {0 0.6 1} i(vtswitch) {1.01e-12 2.01e-12 3.01e-12}}
    check_error [list maktee::measure::leakage_floor $table $known tswitch 1e-14 1] "*same points*"
}

case leakage.floor_no_known_current {
    set table {v-sweep {0 1} i(vtswitch) {1e-12 2e-12}}
    foreach {conductance voltage} {0 1 1e-14 0 1e-14 -0.9} {
        check_error [list maktee::measure::leakage_floor $table $table tswitch $conductance $voltage] \
            "*carries no current*"
    }
}
