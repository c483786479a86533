# a current I into 1 pF moves the held value by I 9.9 us / 1 pF between 0.1 us and 10 us into hold

proc leak_everywhere {current} {
    return [dict create leak_low_vss $current leak_low_vdd $current leak_high_vss $current leak_high_vdd $current]
}

# th_plain and th_stack take the same four cases under their own prefix
proc leak_by_case {cell currents} {
    set parameters [dict create]
    foreach name {low_vss low_vdd high_vss high_vdd} current $currents {
        dict set parameters ${cell}_leak_$name $current
    }
    return $parameters
}

case droop.leak_50pA {
    set figures [bench_figures droop hold_leak [leak_everywhere 50p]]
    foreach name {low_vss low_vdd high_vss high_vdd} {
        check_near droop_${name}_mv [figure $figures droop_${name}_mv] 0.495
    }
    check_near droop_mv [figure $figures droop_mv] 0.495
}

case droop.just_over_limit {
    set figures [bench_figures droop hold_leak [leak_everywhere 102p]]
    check_near droop_mv [figure $figures droop_mv] 1.0098
    check_above droop_mv [figure $figures droop_mv] 1
}

case droop.just_under_limit {
    set figures [bench_figures droop hold_leak [leak_everywhere 99p]]
    check_near droop_mv [figure $figures droop_mv] 0.9801
    check_below droop_mv [figure $figures droop_mv] 1
}

case droop.leak_out_of_node {
    set figures [bench_figures droop hold_leak [leak_everywhere -50p]]
    check_near droop_low_vss_mv [figure $figures droop_low_vss_mv] -0.495
    check_near droop_mv [figure $figures droop_mv] 0.495
}

# largest magnitude first and negative, while the largest signed value is elsewhere
case droop.worst_first_negative {
    set figures [bench_figures droop hold_leak {
        leak_low_vss -80p leak_low_vdd 60p leak_high_vss 40p leak_high_vdd 20p
    }]
    check_near droop_low_vss_mv [figure $figures droop_low_vss_mv] -0.792
    check_near droop_low_vdd_mv [figure $figures droop_low_vdd_mv] 0.594
    check_near droop_high_vss_mv [figure $figures droop_high_vss_mv] 0.396
    check_near droop_high_vdd_mv [figure $figures droop_high_vdd_mv] 0.198
    check_near droop_mv [figure $figures droop_mv] 0.792
}

# largest magnitude last and positive, while the smallest signed value is elsewhere
case droop.worst_last_positive {
    set figures [bench_figures droop hold_leak {
        leak_low_vss -20p leak_low_vdd -40p leak_high_vss -60p leak_high_vdd 70p
    }]
    check_near droop_low_vss_mv [figure $figures droop_low_vss_mv] -0.198
    check_near droop_low_vdd_mv [figure $figures droop_low_vdd_mv] -0.396
    check_near droop_high_vss_mv [figure $figures droop_high_vss_mv] -0.594
    check_near droop_high_vdd_mv [figure $figures droop_high_vdd_mv] 0.693
    check_near droop_mv [figure $figures droop_mv] 0.693
}

# a coupling capacitor C moves out by 1.35 V C / (1 pF + C) when the input goes rail to rail
case droop.input_move_under_limit {
    set figures [bench_figures droop hold_coupling {coupling 0.1f}]
    check_near input_move_mv [figure $figures input_move_mv] 0.13499
    check_below input_move_mv [figure $figures input_move_mv] 0.25
    check_within droop_mv [figure $figures droop_mv] 0 1e-3
}

case droop.input_move_over_limit {
    set figures [bench_figures droop hold_coupling {coupling 0.2f}]
    check_near input_move_mv [figure $figures input_move_mv] 0.26995
    check_above input_move_mv [figure $figures input_move_mv] 0.25
}

case droop.ideal_switch {
    set figures [bench_figures droop hold_leak [leak_everywhere 0]]
    foreach name {droop_mv plain_droop_mv stack_droop_mv input_move_mv pedestal_mv} {
        check_within $name [figure $figures $name] 0 1e-3
    }
}

# each cell's worst is picked from its own four cases
case droop.plain_worst_first_stack_worst_last {
    set figures [bench_figures droop hold_leak [dict merge [leak_everywhere 10p] \
        [leak_by_case plain {-80p 60p 40p 20p}] [leak_by_case stack {-20p -40p -60p 70p}]]]
    check_near droop_mv [figure $figures droop_mv] 0.099
    check_near plain_droop_mv [figure $figures plain_droop_mv] 0.792
    check_near stack_droop_mv [figure $figures stack_droop_mv] 0.693
}

case droop.plain_worst_last_stack_worst_first {
    set figures [bench_figures droop hold_leak [dict merge [leak_everywhere 0] \
        [leak_by_case plain {-20p -40p -60p 70p}] [leak_by_case stack {-80p 60p 40p 20p}]]]
    check_within droop_mv [figure $figures droop_mv] 0 1e-3
    check_near plain_droop_mv [figure $figures plain_droop_mv] 0.693
    check_near stack_droop_mv [figure $figures stack_droop_mv] 0.792
}

# one case of one cell at a time, so that a column read for the wrong cell or case shows
case droop.plain_and_stack_cases_apart {
    foreach cell {plain stack} other {stack plain} {
        foreach index {0 1 2 3} {
            set currents [lreplace {0 0 0 0} $index $index -90p]
            set figures [bench_figures droop hold_leak [dict merge [leak_everywhere 0] [leak_by_case $cell $currents]]]
            check_near ${cell}_droop_mv [figure $figures ${cell}_droop_mv] 0.891
            check_within ${other}_droop_mv [figure $figures ${other}_droop_mv] 0 1e-3
            check_within droop_mv [figure $figures droop_mv] 0 1e-3
        }
    }
}
