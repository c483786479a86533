# an RC of tau settles to 0.1 % of the step in tau ln(1000), 6.9078 tau

case track.rc_both_directions {
    set figures [bench_figures track switch_rc {resistance 10k}]
    foreach name {settle_up_ns settle_down_ns settle_ns} {
        check_near $name [figure $figures $name] 69.078
    }
}

case track.just_over_limit {
    set figures [bench_figures track switch_rc {resistance 145.5k}]
    check_near settle_ns [figure $figures settle_ns] 1005.08
    check_above settle_ns [figure $figures settle_ns] 1000
}

case track.just_under_limit {
    set figures [bench_figures track switch_rc {resistance 144k}]
    check_near settle_ns [figure $figures settle_ns] 994.72
    check_below settle_ns [figure $figures settle_ns] 1000
}

case track.up_slower {
    set figures [bench_figures track switch_split {r_up 20k r_down 10k}]
    check_near settle_up_ns [figure $figures settle_up_ns] 138.16
    check_near settle_down_ns [figure $figures settle_down_ns] 69.078
    check_near settle_ns [figure $figures settle_ns] 138.16
}

case track.down_slower {
    set figures [bench_figures track switch_split {r_up 10k r_down 20k}]
    check_near settle_up_ns [figure $figures settle_up_ns] 69.078
    check_near settle_down_ns [figure $figures settle_down_ns] 138.16
    check_near settle_ns [figure $figures settle_ns] 138.16
}

# 1 us of tau needs 6.9 us, over the 3 us tracking window, so the window is printed
case track.never_settles {
    set result [simulate track switch_rc {resistance 1meg}]
    check_equal "stage" [dict get $result stage] done
    check_near settle_ns [figure [dict get $result figures] settle_ns] 3000
    check_above settle_ns [figure [dict get $result figures] settle_ns] 1000
    if {![string match "*lower bound*" [dict get $result stdout]]} {
        error "no lower-bound note was printed"
    }
}

case track.switch_never_opens {
    set result [simulate track wire]
    if {[dict get $result stage] eq "done" && [figure [dict get $result figures] settle_ns] <= 1000} {
        error "a switch that never opens passes with settle_ns = [figure [dict get $result figures] settle_ns]"
    }
}
