case runner.ngspice_error_is_a_failed_run {
    set result [simulate track broken]
    check_equal "stage" [dict get $result stage] ngspice
    check_equal "figures" [dict get $result figures] {}
}

case runner.missing_vector_is_a_failed_run {
    set result [simulate phases switch_rc {resistance 10k}]
    check_equal "stage" [dict get $result stage] ngspice
    check_error {bench_figures phases switch_rc {resistance 10k}} "run failed*"
}

case runner.post_error_is_a_failed_run {
    set result [simulate track wire]
    check_equal "stage" [dict get $result stage] post
    check_equal "figures" [dict get $result figures] {}
}

case runner.deck_header {
    simulate track switch_rc {resistance 10k}
    set lines [split [read_text [file join [test_folder_path] run.sp]] \n]
    check_equal "header" [lrange $lines 1 5] [list {.param vdd=1.8} {.temp 85} \
        ".option [dict get $::signoff_config spice options]" \
        ".include [file join $::root benches valid_sky130.sp]" {.include cells.spice}]
    check_equal "tolerances" [regexp -all {gmin=1e-15|reltol=1e-5} [lindex $lines 3]] 2
    check_equal "deck" [lindex $lines 6] [lindex [split [read_text [file join $::root benches track.sp]] \n] 1]
    check_equal "spiceinit" [read_text [file join [test_folder_path] .spiceinit]] "set num_threads=1\n"
}
