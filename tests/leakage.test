# stand-in currents run into out and are linear in the input, so the worst lies at an end of the sweep
# the T-switch's gmin part reaches its full value at in = vdd

case leakage.hand_figures {
    set figures [bench_figures leakage hold_current {
        plain_at_vss 120p plain_at_vdd -400p
        tswitch_at_vss -8p tswitch_at_vdd 2p tswitch_gmin_current 0.05p
    }]
    check_near plain_pa [figure $figures plain_pa] 400
    check_near tswitch_pa [figure $figures tswitch_pa] 8
    check_near ratio [figure $figures ratio] 50
    check_near floor_pa [figure $figures floor_pa] 0.05
    check_near floor_margin [figure $figures floor_margin] 160
}

# worst at in = vss, negative on th_plain and positive on th_tswitch
case leakage.worst_at_vss {
    set figures [bench_figures leakage hold_current {
        plain_at_vss -300p plain_at_vdd 100p
        tswitch_at_vss 6p tswitch_at_vdd -2p tswitch_gmin_current 0.1p
    }]
    check_near plain_pa [figure $figures plain_pa] 300
    check_near tswitch_pa [figure $figures tswitch_pa] 6
    check_near ratio [figure $figures ratio] 50
    check_near floor_margin [figure $figures floor_margin] 60
}

# worst at in = vdd, positive on th_plain and negative on th_tswitch
case leakage.worst_at_vdd {
    set figures [bench_figures leakage hold_current {
        plain_at_vss 100p plain_at_vdd 300p
        tswitch_at_vss -2p tswitch_at_vdd -6p tswitch_gmin_current 0.1p
    }]
    check_near plain_pa [figure $figures plain_pa] 300
    check_near tswitch_pa [figure $figures tswitch_pa] 5.9
    check_near ratio [figure $figures ratio] 50.847
    check_near floor_margin [figure $figures floor_margin] 59
}

case leakage.ratio_just_under_limit {
    set figures [bench_figures leakage hold_current {
        plain_at_vss 199p plain_at_vdd 199p
        tswitch_at_vss 9.9p tswitch_at_vdd 9.9p tswitch_gmin_current 0.1p
    }]
    check_near ratio [figure $figures ratio] 19.9
    check_below ratio [figure $figures ratio] 20
}

case leakage.ratio_just_over_limit {
    set figures [bench_figures leakage hold_current {
        plain_at_vss 201p plain_at_vdd 201p
        tswitch_at_vss 9.9p tswitch_at_vdd 9.9p tswitch_gmin_current 0.1p
    }]
    check_near ratio [figure $figures ratio] 20.1
    check_above ratio [figure $figures ratio] 20
}

case leakage.floor_margin_just_under_limit {
    set figures [bench_figures leakage hold_current {
        plain_at_vss 100p plain_at_vdd 100p
        tswitch_at_vss 0.89p tswitch_at_vdd 0.89p tswitch_gmin_current 0.1p
    }]
    check_near floor_pa [figure $figures floor_pa] 0.1
    check_near floor_margin [figure $figures floor_margin] 9.9
    check_below floor_margin [figure $figures floor_margin] 10
}

# the same with both currents out of the node
case leakage.floor_margin_just_over_limit {
    set figures [bench_figures leakage hold_current {
        plain_at_vss 100p plain_at_vdd 100p
        tswitch_at_vss -0.92p tswitch_at_vdd -0.92p tswitch_gmin_current -0.1p
    }]
    check_near floor_pa [figure $figures floor_pa] 0.1
    check_near floor_margin [figure $figures floor_margin] 10.2
    check_above floor_margin [figure $figures floor_margin] 10
}

case leakage.no_tswitch_current {
    set result [simulate leakage hold_current {plain_at_vss 100p plain_at_vdd 100p}]
    check_post_failed $result "*no ratio*"
    check_equal "figures printed" [figure_lines [dict get $result stdout]] {}
}

case leakage.floor_unread {
    set result [simulate leakage hold_current {
        plain_at_vss 100p plain_at_vdd 100p tswitch_at_vss 2p tswitch_at_vdd -3p
    }]
    check_post_failed $result "*floor*cannot be judged*"
    check_equal "figures printed" [figure_lines [dict get $result stdout]] {}
}

case leakage.stack_bench {
    foreach {at_vss at_vdd expected} {3p -7p 7 -9p 2p 9} {
        set figures [bench_figures stack_leakage hold_current [list stack_at_vss $at_vss stack_at_vdd $at_vdd]]
        check_equal "figures" [dict keys $figures] stack_pa
        check_near stack_pa [figure $figures stack_pa] $expected
    }
}
