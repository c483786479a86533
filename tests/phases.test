# parameters give ramp starts; ramps last 0.2 ns, so a gate reads on 0.02 ns
# and off 0.18 ns after its ramp starts, with the clock edges at 50.05 ns and 150.05 ns

set ramps_track_gap_smaller {
    hold_n_off 50.37n hold_p_off 50.3n input_n_off 51n input_p_off 50.9n
    shunt_n_on 54.16n shunt_p_on 54.5n
    shunt_n_off 150.2n shunt_p_off 150.3n
    hold_n_on 152.46n hold_p_on 152.8n input_n_on 153n input_p_on 153.2n
}

set ramps_hold_gap_smaller {
    hold_n_off 51.02n hold_p_off 50.9n input_n_off 51.5n input_p_off 51.6n
    shunt_n_on 53.26n shunt_p_on 53.5n
    shunt_n_off 150.6n shunt_p_off 150.7n
    hold_n_on 155n hold_p_on 154.86n input_n_on 155.3n input_p_on 155.4n
}

# series off at 51.18 ns, shunt on at 54.18 ns, shunt off at 150.48 ns, series on at 152.48 ns
case phases.track_gap_smaller {
    set figures [at_corner_supply {bench_figures phases phase_ramps $::ramps_track_gap_smaller}]
    check_near hold_gap_ns [figure $figures hold_gap_ns] 3.0
    check_near track_gap_ns [figure $figures track_gap_ns] 2.0
    check_near nonoverlap_ns [figure $figures nonoverlap_ns] 2.0
    check_near hold_delay_ns [figure $figures hold_delay_ns] 0.5
}

# series off at 51.78 ns, shunt on at 53.28 ns, shunt off at 150.88 ns, series on at 154.88 ns
case phases.hold_gap_smaller {
    set figures [at_corner_supply {bench_figures phases phase_ramps $::ramps_hold_gap_smaller}]
    check_near hold_gap_ns [figure $figures hold_gap_ns] 1.5
    check_near track_gap_ns [figure $figures track_gap_ns] 4.0
    check_near nonoverlap_ns [figure $figures nonoverlap_ns] 1.5
    check_near hold_delay_ns [figure $figures hold_delay_ns] 1.15
}

case phases.gap_just_under_limit {
    set ramps [dict merge $::ramps_track_gap_smaller {shunt_n_on 52.11n shunt_p_on 52.3n}]
    set figures [at_corner_supply {bench_figures phases phase_ramps $ramps}]
    check_near hold_gap_ns [figure $figures hold_gap_ns] 0.95
    check_near nonoverlap_ns [figure $figures nonoverlap_ns] 0.95
    check_below nonoverlap_ns [figure $figures nonoverlap_ns] 1
}

case phases.shunt_on_before_series_off {
    set ramps [dict merge $::ramps_track_gap_smaller {shunt_n_on 50.48n shunt_p_on 50.6n}]
    set figures [at_corner_supply {bench_figures phases phase_ramps $ramps}]
    check_near hold_gap_ns [figure $figures hold_gap_ns] -0.68
    check_below nonoverlap_ns [figure $figures nonoverlap_ns] 0
}

case phases.series_on_before_shunt_off {
    set ramps [dict merge $::ramps_track_gap_smaller {hold_n_on 150.3n}]
    set figures [at_corner_supply {bench_figures phases phase_ramps $ramps}]
    check_near track_gap_ns [figure $figures track_gap_ns] -0.16
    check_below nonoverlap_ns [figure $figures nonoverlap_ns] 0
}

# a shunt already on at the hold edge can fail the post script or read low, but never pass
case phases.shunt_on_before_clock_edge {
    set ramps [dict merge $::ramps_track_gap_smaller {shunt_n_on 49n}]
    set result [at_corner_supply {simulate phases phase_ramps $ramps}]
    if {[dict get $result stage] eq "ngspice"} {
        error "run failed, [dict get $result message]"
    }
    if {[dict get $result stage] eq "done"} {
        check_below nonoverlap_ns [figure [dict get $result figures] nonoverlap_ns] 1
    }
}

# the hold-side nmos gate turns on again for 2 ns in hold, which must not read as a clean gap
case phases.series_glitch_in_hold {
    set folder [test_folder]
    file copy -force [file join $::root tests/cases/phases_glitch.data] [file join $folder phases.data]
    set result [run_post_at_corner phases $folder]
    check_equal "post figures" [dict get $result figures] {}
    if {[dict get $result status] == 0} {
        error "post script passed a glitching gate"
    }
    if {![string match "*hold_side_n crosses its threshold*glitch*" [dict get $result stderr]]} {
        error "post refused for another reason: [string trim [dict get $result stderr]]"
    }
}
