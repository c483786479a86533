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
        floor_pa 0.05
        floor_margin 80
    }
    stack_leakage {
        stack_pa 0.6
    }
    ron {
        plain_kohm 4
        stack_kohm 8
        tswitch_kohm 4.1666667
        ratio 1.0416667
    }
}

# the files each post reads, each with the hand table in tests/cases it is copied from
set bench_files {
    track {track.data track.data}
    droop {droop.data droop.data}
    phases {phases.data phases.data}
    leakage {leakage.data leakage.data leakage_gmin.data leakage_gmin.data}
    stack_leakage {leakage.data stack_leakage.data}
    ron {ron.data ron.data}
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

set reasons {
    empty "*too few*"
    too_few_lines "*too few*"
    short_row "*fields where the header has*"
    cut_mid_run "*"
    non_numeric "*'abc' is not a number*"
    nan_field "*'nan' is not a number*"
    missing_column "*has no column*"
    time_backwards "*time runs backwards*"
    clock_still "*clock never switches*"
}

set sweep_reasons {
    empty "*too few*"
    too_few_lines "*too few*"
    short_row "*fields where the header has*"
    non_numeric "*'abc' is not a number*"
    nan_field "*'nan' is not a number*"
    missing_column "*has no column*"
    sweep_backwards "*v-sweep runs backwards*"
}

# the leakage post subtracts its two sweeps point by point
set pair_reasons {
    fewer_points "*same points*"
    other_points "*same points*"
}

proc check_refused {post {reason *}} {
    if {[dict get $post status] == 0} {
        error "post exited with status 0"
    }
    if {[regexp -line {^\s*\w+\s*=.*$} [dict get $post stdout] line]} {
        error "post printed a figure line: $line"
    }
    set message [string trim [dict get $post stderr]]
    if {$message eq ""} {
        error "post gave no reason on stderr"
    }
    if {![string match $reason $message]} {
        error "post refused for another reason: $message"
    }
}

foreach bench [dict keys $bench_files] {
    case post.$bench.hand_table [list apply {{bench figures} {
        set folder [test_folder]
        copy_hand_tables $bench $folder
        set post [run_post $bench $folder]
        check_equal "status" [dict get $post status] 0
        dict for {name expected} $figures {
            check_near $name [figure [dict get $post figures] $name] $expected 1e-5
        }
    }} $bench [dict get $hand_figures $bench]]

    case post.$bench.no_signoff_dir [list apply {{bench} {
        set folder [test_folder]
        copy_hand_tables $bench $folder
        set post [run_command $::root [file join $folder post] [post_command $bench]]
        check_refused $post "*SIGNOFF_DIR*"
    }} $bench]
}

foreach bench {track droop phases} {
    case post.$bench.missing_file [list apply {{bench} {
        check_refused [run_post $bench [test_folder]] "*is missing*"
    }} $bench]

    dict for {kind reason} $reasons {
        case post.$bench.$kind [list apply {{bench kind cut_time reason} {
            set folder [test_folder]
            set text [read_text [file join $::root tests cases $bench.data]]
            write_text [file join $folder $bench.data] [garble $text $kind $cut_time]
            check_refused [run_post $bench $folder] $reason
        }} $bench $kind [dict get $cut_times $bench] $reason]
    }
}

# one table garbled and the others intact
foreach bench {leakage stack_leakage ron} {
    foreach {name source} [dict get $bench_files $bench] {
        set prefix post.$bench
        if {$name eq "leakage_gmin.data"} {
            append prefix .gmin
        }
        set garblings $sweep_reasons
        if {$bench eq "leakage"} {
            set garblings [dict merge $garblings $pair_reasons]
        }

        case $prefix.missing_file [list apply {{bench name} {
            set folder [test_folder]
            copy_hand_tables $bench $folder $name
            check_refused [run_post $bench $folder] "*/$name is missing*"
        }} $bench $name]

        dict for {kind reason} $garblings {
            case $prefix.$kind [list apply {{bench name source kind reason} {
                set folder [test_folder]
                copy_hand_tables $bench $folder $name
                set text [read_text [file join $::root tests cases $source]]
                write_text [file join $folder $name] [garble $text $kind {}]
                check_refused [run_post $bench $folder] $reason
            }} $bench $name $source $kind $reason]
        }
    }
}
