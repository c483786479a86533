# the phases post reads the corner's VDD from the environment, as signoff starts it
proc at_corner_supply {script} {
    return [uplevel 1 [list with_corner_vdd [dict get [signoff_entry corner tt] vdd] $script]]
}

proc run_post_at_corner {bench folder} {
    return [at_corner_supply [list run_post $bench $folder]]
}

# the post with only the given variables set, as a start outside signoff would leave it
proc run_post_with {bench folder variables} {
    set saved [dict create]
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
    dict for {name value} $variables {
        set ::env($name) $value
    }
    try {
        return [run_command $::root [file join $folder post] [post_command $bench]]
    } finally {
        foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
            unset -nocomplain ::env($name)
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            }
        }
    }
}

# The ron table holds I = -g V (1 + 300 V^2) + 2 g V^2 at nine points 0.5 mV apart, with 1/g of 4, 8 and 4.1666667 kohm.
# The even term leaves the fitted slope alone, and the odd one raises it by 300 sum(V^4) / sum(V^2), a factor of 1.000885.
# The two points at -1 mV and 1 mV alone would raise it by 1.0003.
set hand_figures {
    track {
        settle_up_ns 198.15
        settle_down_ns 481.95
        settle_ns 481.95
    }
    droop {
        droop_low_vss_mv -0.3
        droop_low_vdd_mv 0.4
        droop_high_vss_mv -0.7
        droop_high_vdd_mv 0.2
        droop_mv 0.7
        plain_droop_mv 0.9
        stack_droop_mv 0.6
        input_move_mv 0.3
        pedestal_mv -0.2
    }
    phases {
        hold_gap_ns 2.2
        track_gap_ns 3.2
        nonoverlap_ns 2.2
        hold_delay_ns 1.85
    }
    leakage {
        plain_pa 240
        tswitch_pa 4
        ratio 60
        floor_pa 0.0092
        floor_margin 434.78261
    }
    stack_leakage {
        stack_pa 0.6
    }
    agnd {
        agnd_sink_ua 18
        agnd_source_ua 21
        agnd_charge_fc 21.00495
        agnd_average_na 9.635454
        agnd_hold_na 10
    }
    ron_sweep {
        plain_ron_max_kohm 4
        plain_ron_spread 2
        tswitch_ron_max_kohm 5
        tswitch_ron_spread 2
    }
    ron {
        plain_kohm 3.9964631
        stack_kohm 7.9929263
        tswitch_kohm 4.1629824
        ratio 1.0416667
        stack_ratio 1.92
    }
}

# the files each post reads, each with the hand table in tests/cases it is copied from
set bench_files {
    track {track.data track.data}
    droop {droop.data droop.data}
    phases {phases.data phases.data}
    leakage {leakage.data leakage.data leakage_known.data leakage_known.data}
    stack_leakage {leakage.data stack_leakage.data}
    ron {ron.data ron.data}
    agnd {agnd_edge.data agnd_edge.data agnd_period.data agnd_period.data}
    ron_sweep {ron_sweep_above.data ron_sweep_above.data ron_sweep_below.data ron_sweep_below.data}
}

proc copy_hand_tables {bench folder {except ""}} {
    foreach {name source} [dict get $::bench_files $bench] {
        if {$name ne $except} {
            file copy [file join $::root tests cases $source] [file join $folder $name]
        }
    }
}

# tables are cut before the second tracking edge, the end of the droop window and the track edge
set cut_times {track 4e-6 droop 5e-6 phases 100e-9}

proc table_rows {text} {
    set rows {}
    foreach line [split [string trim $text] \n] {
        lappend rows [regexp -all -inline {\S+} $line]
    }
    return $rows
}

proc table_text {rows} {
    return [join [lmap row $rows {join $row " "}] \n]\n
}

proc garble {text kind cut_time} {
    set rows [table_rows $text]
    set header [lindex $rows 0]
    set body [lrange $rows 1 end]
    set last [expr {[llength $header] - 1}]
    switch $kind {
        empty {
            return ""
        }
        too_few_lines {
            return [table_text [list $header [lindex $body 0]]]
        }
        short_row {
            lset body end [lrange [lindex $body end] 0 1]
        }
        cut_mid_run {
            set body [lmap row $body {expr {[lindex $row 0] < $cut_time ? $row : [continue]}}]
        }
        non_numeric {
            lset body 2 $last abc
        }
        nan_field {
            lset body 2 $last nan
        }
        missing_column {
            set header [lrange $header 0 end-1]
            set body [lmap row $body {lrange $row 0 end-1}]
        }
        time_backwards {
            set early [lindex $body 3 0]
            lset body 3 0 [lindex $body 4 0]
            lset body 4 0 $early
        }
        clock_still {
            set level [lindex $body 0 1]
            set body [lmap row $body {lreplace $row 1 1 $level}]
        }
        sweep_backwards {
            set early [lindex $body end-1 0]
            lset body end-1 0 [lindex $body end 0]
            lset body end 0 $early
        }
        fewer_points {
            set body [lrange $body 0 end-1]
        }
        other_points {
            set low [lindex $body 1 0]
            set high [lindex $body 2 0]
            lset body 1 0 [expr {($low + $high) / 2.0}]
        }
        default {
            error "no garbling called $kind"
        }
    }
    return [table_text [concat [list $header] $body]]
}

proc set_field {text row column value} {
    set rows [table_rows $text]
    lset rows $row $column $value
    return [table_text $rows]
}

set reasons {
    empty "*too few*"
    too_few_lines "*too few*"
    short_row "*fields where the header has*"
    cut_mid_run "*"
    non_numeric "*line 4, column *: 'abc' is not a finite decimal number*"
    nan_field "*line 4, column *: 'nan' is not a finite decimal number*"
    missing_column "*has no column*"
    time_backwards "*time runs backwards*"
    clock_still "*clock never switches*"
}

set sweep_reasons {
    empty "*too few*"
    too_few_lines "*too few*"
    short_row "*fields where the header has*"
    non_numeric "*line 4, column *: 'abc' is not a finite decimal number*"
    nan_field "*line 4, column *: 'nan' is not a finite decimal number*"
    missing_column "*has no column*"
    sweep_backwards "*v-sweep runs backwards*"
}

# the leakage and ron_sweep posts pair their two sweeps point by point
set pair_reasons {
    fewer_points "*same points*"
    other_points "*same points*"
}


foreach bench [dict keys $bench_files] {
    case post.$bench.hand_table [list apply {{bench figures} {
        set folder [test_folder]
        copy_hand_tables $bench $folder
        set post [run_post_at_corner $bench $folder]
        check_equal "status" [dict get $post status] 0
        dict for {name expected} $figures {
            check_near $name [figure [dict get $post figures] $name] $expected 1e-5
        }
    }} $bench [dict get $hand_figures $bench]]

    case post.$bench.no_signoff_dir [list apply {{bench} {
        set folder [test_folder]
        copy_hand_tables $bench $folder
        set post [run_post_with $bench $folder [list SIGNOFF_VDD [dict get [signoff_entry corner tt] vdd]]]
        check_post_refused $post "*SIGNOFF_DIR*"
    }} $bench]

    # a value that Tcl would read as infinite or as an integer in another base, in every column of every table
    foreach {name source} [dict get $bench_files $bench] {
        set prefix post.$bench
        if {$name eq "leakage_known.data"} {
            append prefix .known
        } elseif {$name eq "agnd_period.data"} {
            append prefix .period
        } elseif {$name eq "ron_sweep_below.data"} {
            append prefix .below
        }
        foreach {kind value} {huge_field 1e999 negative_huge_field -1e999 hex_field 0x10 octal_field 010} {
            case $prefix.$kind [list apply {{bench name source value} {
                set folder [test_folder]
                set text [read_text [file join $::root tests cases $source]]
                set header [lindex [table_rows $text] 0]
                for {set column 0} {$column < [llength $header]} {incr column} {
                    file delete -force {*}[glob -nocomplain -directory $folder *]
                    copy_hand_tables $bench $folder $name
                    write_text [file join $folder $name] [set_field $text 3 $column $value]
                    check_post_refused [run_post_at_corner $bench $folder] \
                        "*/$name, line 4, column [lindex $header $column]: '$value' is not a finite decimal number*"
                }
            }} $bench $name $source $value]
        }
    }
}

foreach bench {track droop phases} {
    case post.$bench.missing_file [list apply {{bench} {
        check_post_refused [run_post_at_corner $bench [test_folder]] "*is missing*"
    }} $bench]

    dict for {kind reason} $reasons {
        case post.$bench.$kind [list apply {{bench kind cut_time reason} {
            set folder [test_folder]
            set text [read_text [file join $::root tests cases $bench.data]]
            write_text [file join $folder $bench.data] [garble $text $kind $cut_time]
            check_post_refused [run_post_at_corner $bench $folder] $reason
        }} $bench $kind [dict get $cut_times $bench] $reason]
    }
}

# one table garbled and the others intact
foreach bench {leakage stack_leakage ron ron_sweep} {
    foreach {name source} [dict get $bench_files $bench] {
        set prefix post.$bench
        if {$name eq "leakage_known.data"} {
            append prefix .known
        } elseif {$name eq "ron_sweep_below.data"} {
            append prefix .below
        }
        set garblings $sweep_reasons
        if {$bench in {leakage ron_sweep}} {
            set garblings [dict merge $garblings $pair_reasons]
        }

        case $prefix.missing_file [list apply {{bench name} {
            set folder [test_folder]
            copy_hand_tables $bench $folder $name
            check_post_refused [run_post_at_corner $bench $folder] "*/$name is missing*"
        }} $bench $name]

        dict for {kind reason} $garblings {
            case $prefix.$kind [list apply {{bench name source kind reason} {
                set folder [test_folder]
                copy_hand_tables $bench $folder $name
                set text [read_text [file join $::root tests cases $source]]
                write_text [file join $folder $name] [garble $text $kind {}]
                check_post_refused [run_post_at_corner $bench $folder] $reason
            }} $bench $name $source $kind $reason]
        }
    }
}

# the supply column of the phases table against the corner's VDD

proc phases_with_supply {folder changes} {
    set text [read_text [file join $::root tests cases phases.data]]
    set column [lsearch -exact [lindex [table_rows $text] 0] v(vdd)]
    dict for {row value} $changes {
        set text [set_field $text $row $column $value]
    }
    write_text [file join $folder phases.data] $text
}

case post.phases.no_corner_vdd {
    set folder [test_folder]
    copy_hand_tables phases $folder
    check_post_refused [run_post_with phases $folder [list SIGNOFF_DIR [file normalize $folder]]] \
        "*SIGNOFF_VDD is not set*"
}

case post.phases.garbled_corner_vdd {
    set folder [test_folder]
    copy_hand_tables phases $folder
    foreach value {"" abc 1e999 0x1 01 nan {1.8 V} 0 -1.8} {
        set post [run_post_with phases $folder [list SIGNOFF_DIR [file normalize $folder] SIGNOFF_VDD $value]]
        check_post_refused $post "*SIGNOFF_VDD*"
    }
}

case post.phases.supply_zero {
    set folder [test_folder]
    set rows [llength [table_rows [read_text [file join $::root tests cases phases.data]]]]
    set changes [dict create]
    for {set row 1} {$row < $rows} {incr row} {
        dict set changes $row 0
    }
    phases_with_supply $folder $changes
    check_post_refused [run_post_at_corner phases $folder] \
        "*/phases.data, column v(vdd): 0 V at 0 s where the corner's VDD (SIGNOFF_VDD) is 1.8 V*"
}

# 1.1 mV off at the last point, then 1.1 mV low at the first
case post.phases.supply_just_off {
    set folder [test_folder]
    set rows [llength [table_rows [read_text [file join $::root tests cases phases.data]]]]
    phases_with_supply $folder [dict create [expr {$rows - 1}] 1.8011]
    check_post_refused [run_post_at_corner phases $folder] "*column v(vdd): 1.8011 V at 2.5e-07 s*"
    phases_with_supply $folder {1 1.7989}
    check_post_refused [run_post_at_corner phases $folder] "*column v(vdd): 1.7989 V at 0 s*"
}

case post.phases.supply_just_within {
    set folder [test_folder]
    set rows [llength [table_rows [read_text [file join $::root tests cases phases.data]]]]
    phases_with_supply $folder [dict create 1 1.7991 [expr {$rows - 1}] 1.8009]
    set post [run_post_at_corner phases $folder]
    check_equal "status" [dict get $post status] 0
    dict for {name expected} [dict get $::hand_figures phases] {
        check_near $name [figure [dict get $post figures] $name] $expected 1e-5
    }
}

# a table run at tt and judged at a corner of 1.62 V
case post.phases.other_corner {
    set folder [test_folder]
    copy_hand_tables phases $folder
    set post [run_post_with phases $folder [list SIGNOFF_DIR [file normalize $folder] SIGNOFF_VDD 1.62]]
    check_post_refused $post "*column v(vdd): 1.8 V at 0 s where the corner's VDD (SIGNOFF_VDD) is 1.62 V*"
}
