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

# the runner itself

case runner.pattern_matching_nothing_fails {
    set folder [test_folder]
    set run [run_command $::root [file join $folder none] {tclsh tests/run.tcl no_such_case.*}]
    check_refused_run $run "no case matches 'no_such_case.\\*'"
    set run [run_command $::root [file join $folder one] {tclsh tests/run.tcl config.values}]
    check_equal "status" [dict get $run status] 0
    check_equal "count" [lindex [split [string trim [dict get $run stdout]] \n] end] "1 passed, 0 failed"
}

# distribution packages, with stand-ins for tclsh, id and apt-get as the only tools on PATH

# the stand-in tclsh loads math::fourier once the stand-in apt-get has installed tcllib
proc package_tools {folder args} {
    set options [dict merge {tclsh 1 installed 0 uid 0 apt_get 0} $args]
    set bin [file join $folder bin]
    file delete -force $bin [file join $folder calls] [file join $folder installed]
    file mkdir $bin
    set calls [file join $folder calls]
    set installed [file join $folder installed]
    if {[dict get $options installed]} {
        write_text $installed ""
    }
    if {[dict get $options tclsh]} {
        stand_in $bin tclsh "\[ -e $installed \] && exit 0\nexit 1"
    }
    stand_in $bin id "echo [dict get $options uid]"
    set status [dict get $options apt_get]
    if {$status ne "none"} {
        set body "echo \"\$*\" >> $calls"
        if {$status == 0} {
            append body "\n\[ \"\$1\" = install \] && : > $installed"
        }
        stand_in $bin apt-get "$body\nexit $status"
    }
    return $bin
}

proc make_with_tools {folder bin goal} {
    set make [run_command $::root [file join $folder make] \
        [list env PATH=$bin {*}[auto_execok make] $goal BUILD=[test_build]]]
    set calls [file join $folder calls]
    dict set make calls [expr {[file exists $calls] ? [split [string trim [read_text $calls]] \n] : {}}]
    return $make
}

case setup.packages_installed_when_missing {
    set folder [test_folder]
    set make [make_with_tools $folder [package_tools $folder installed 1] packages]
    check_equal "status with tcllib in place" [dict get $make status] 0
    check_equal "apt-get calls with tcllib in place" [dict get $make calls] {}
    set make [make_with_tools $folder [package_tools $folder] packages]
    check_equal "status" [dict get $make status] 0
    check_equal "apt-get calls" [dict get $make calls] {{update -qq} {install -y -qq tcllib}}
}

case setup.packages_refused {
    set folder [test_folder]
    foreach {tools pattern calls} {
        {apt_get none} "*missing packages (tcllib), and there is no apt-get*" {}
        {uid 1000} "*missing packages (tcllib), which only root can install*" {}
        {apt_get 100} "*apt-get could not install tcllib*" {{update -qq}}
        {tclsh 0} "*tclsh cannot load math::fourier after apt-get installed tcl tcllib*"
            {{update -qq} {install -y -qq tcl tcllib}}
    } {
        set make [make_with_tools $folder [package_tools $folder {*}$tools] packages]
        check_refused_run $make $pattern
        check_equal "apt-get calls with $tools" [dict get $make calls] $calls
    }
}

# make test and make signoff begin with the packages, so a refusal there comes before any step
case setup.signoff_and_test_install_first {
    set folder [test_folder]
    set make [make_with_tools $folder [package_tools $folder] test]
    check_equal "make test status" [dict get $make status] 0
    check_equal "apt-get calls of make test" [dict get $make calls] {{update -qq} {install -y -qq tcllib}}
    foreach goal {test signoff} {
        set make [make_with_tools $folder [package_tools $folder apt_get none] $goal]
        check_refused_run $make "make: missing packages (tcllib), and there is no apt-get*"
    }
    if {[file exists [file join $::root [test_build]]]} {
        error "make signoff wrote [test_build]"
    }
}
