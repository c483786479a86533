case ron.hand_figures {
    set figures [bench_figures ron switch_resistors {
        plain_resistance 4.5k stack_resistance 9k tswitch_resistance 4.2k
    }]
    check_near plain_kohm [figure $figures plain_kohm] 4.5
    check_near stack_kohm [figure $figures stack_kohm] 9
    check_near tswitch_kohm [figure $figures tswitch_kohm] 4.2
    check_near ratio [figure $figures ratio] 0.93333
    check_near stack_ratio [figure $figures stack_ratio] 2.142857
}

case ron.ratio_just_under_range {
    set figures [bench_figures ron switch_resistors {plain_resistance 4k tswitch_resistance 3.56k}]
    check_near ratio [figure $figures ratio] 0.89
    check_below ratio [figure $figures ratio] 0.9
}

case ron.ratio_just_over_range {
    set figures [bench_figures ron switch_resistors {plain_resistance 4k tswitch_resistance 4.44k}]
    check_near ratio [figure $figures ratio] 1.11
    check_above ratio [figure $figures ratio] 1.1
}

case ron.stack_ratio_just_under_window {
    set figures [bench_figures ron switch_resistors {stack_resistance 3.956k tswitch_resistance 4k}]
    check_near stack_ratio [figure $figures stack_ratio] 0.989
    check_below stack_ratio [figure $figures stack_ratio] 0.99
}

case ron.stack_ratio_just_over_window {
    set figures [bench_figures ron switch_resistors {stack_resistance 4.044k tswitch_resistance 4k}]
    check_near stack_ratio [figure $figures stack_ratio] 1.011
    check_above stack_ratio [figure $figures stack_ratio] 1.01
}

# th_plain's first point reads about a quarter of its current, like the bad DC point seen at tt with delay_length 4
case ron.one_bad_point {
    set folder [test_folder]
    file copy [file join $::root tests cases ron_bad_point.data] [file join $folder ron.data]
    set post [run_post ron $folder]
    check_equal "figures" [dict get $post figures] {}
    if {[dict get $post status] == 0} {
        error "post exited with status 0"
    }
    set pattern "*/ron.data: i(vplain) at v-sweep = -0.002 lies * % of the current span off the line fitted to plain*"
    if {![string match $pattern [dict get $post stderr]]} {
        error "post refused for another reason: [string trim [dict get $post stderr]]"
    }
}

# the fit against the old reading, the current change between -1 mV and 1 mV
proc two_point_kohm {path cell} {
    set table [maktee::measure::read_table $path [list v-sweep i(v$cell)]]
    set sweep [dict get $table v-sweep]
    set low [lsearch -exact -real $sweep -1e-3]
    set high [lsearch -exact -real $sweep 1e-3]
    if {$low < 0 || $high < 0} {
        error "$path has no points at -1 mV and 1 mV"
    }
    set currents [dict get $table i(v$cell)]
    return [expr {2e-3 / abs([lindex $currents $high] - [lindex $currents $low]) / 1e3}]
}

proc check_fit_against_two_points {figures path tolerance} {
    foreach cell {plain stack tswitch} {
        set old [two_point_kohm $path $cell]
        check_near "${cell}_kohm against the two-point [format %.6g $old]" [figure $figures ${cell}_kohm] $old $tolerance
    }
}

# the hand table's fit sits 0.06 % below the two-point figure
case ron.fit_against_two_points {
    set folder [test_folder]
    file copy [file join $::root tests cases ron.data] [file join $folder ron.data]
    set post [run_post ron $folder]
    check_equal "status" [dict get $post status] 0
    check_fit_against_two_points [dict get $post figures] [file join $folder ron.data] 1e-3
    check_error [list check_near plain_kohm [figure [dict get $post figures] plain_kohm] \
        [two_point_kohm [file join $folder ron.data] plain] 1e-4]
}

case ron.open_tswitch {
    set result [simulate ron switch_open]
    check_post_failed $result "*tswitch*not conducting*"
    check_unprinted $result {plain_kohm stack_kohm tswitch_kohm ratio}
}

# hand check on the kit

set kit_library [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] \
    sky130A libs.tech combined sky130.lib.spice]

proc kit_fingers {folder sizes} {
    set deck [list "* one finger of each switch device at analog ground" \
        ".lib $::kit_library tt" ".param vdd=1.8" ".temp 85" ".option gmin=1e-15" \
        "vdd vdd 0 {vdd}" "vss vss 0 0" "vsource source 0 {vdd/2}" \
        "vdrain_n drain_n 0 {vdd/2 + 1m}" "vdrain_p drain_p 0 {vdd/2 + 1m}" \
        [format "xn drain_n vdd source vss %s w=%s l=%s" \
            [dict get $sizes switch_nmos] [dict get $sizes switch_n_width] [dict get $sizes switch_n_length]] \
        [format "xp drain_p vss source vdd %s w=%s l=%s" \
            [dict get $sizes switch_pmos] [dict get $sizes switch_p_width] [dict get $sizes switch_p_length]] \
        ".control" "set numdgt=9" "op" "print i(vdrain_n) i(vdrain_p)" ".endc" ".end"]
    write_text [file join $folder fingers.sp] [join $deck \n]\n
    set run [run_command $folder [file join $folder fingers] {ngspice -b fingers.sp}]
    set currents {}
    foreach name {vdrain_n vdrain_p} {
        if {![regexp -line "^i\\($name\\) = (\\S+)$" [dict get $run stdout] -> current]
                || ![string is double -strict $current]} {
            error "the finger run printed no current through $name"
        }
        # a source current is positive into its + node, so the drain current is its negative
        lappend currents [expr {-$current}]
    }
    return $currents
}

case ron.kit_plain_by_hand {
    if {![file readable $::kit_library]} {
        error "the SKY130 models are not at $::kit_library"
    }
    set netlist_folder [file dirname [build_netlist]]
    set cells ".lib $::kit_library tt\n"
    foreach cell {th_plain th_stack th_tswitch} {
        append cells [read_text [file join $netlist_folder $cell.spice]] \n
    }
    set folder [test_folder]
    set result [run_deck ron $folder "the sky130 schematic netlists at tt" $cells \
        {{set ngbehavior=hsa} {set num_threads=1}}]
    if {[dict get $result stage] ne "done"} {
        error "run failed, [dict get $result message]"
    }
    set bench [figure [dict get $result figures] plain_kohm]
    check_fit_against_two_points [dict get $result figures] [file join $folder ron.data] 2e-3

    # th_plain's gate has two fingers of each device
    lassign [kit_fingers $folder [maktee::sizes::read [file join $::root build sky130 sizes.tcl]]] nmos pmos
    set hand [expr {1e-3 / (2 * $nmos + 2 * $pmos) / 1e3}]
    check_near "plain_kohm against [format %.4g $hand] kohm by hand" $bench $hand 0.02

    # a factor of two or a reversed sign must not pass
    check_error [list check_near plain_kohm $bench [expr {2 * $hand}] 0.02]
    check_error [list check_near plain_kohm [expr {-$bench}] $hand 0.02]
}

# resistance across the input range: plain rises from 2 to 5.6 kOhm over 0 to 1.8 V, and the
# T-switch falls from 4 to 2.2 kOhm, so the largest lies at the last level and at the first
case ron_sweep.hand_figures {
    set figures [bench_figures ron_sweep switch_sweep {
        plain_base 2k plain_rise 1 tswitch_base 4k tswitch_rise -0.25
    }]
    check_near plain_ron_max_kohm [figure $figures plain_ron_max_kohm] 5.6 1e-4
    check_near plain_ron_spread [figure $figures plain_ron_spread] 2.8 1e-4
    check_near tswitch_ron_max_kohm [figure $figures tswitch_ron_max_kohm] 4 1e-4
    check_near tswitch_ron_spread [figure $figures tswitch_ron_spread] [expr {1 / 0.55}] 1e-4
}

case ron_sweep.resistance_by_levels {
    set above {v-sweep {0 0.5 1} i(vplain) {-1e-6 -0.5e-6 -0.25e-6}}
    set below {v-sweep {0 0.5 1} i(vplain) {1e-6 0.5e-6 0.25e-6}}
    set sweep [maktee::measure::resistance_sweep $above $below plain 1e-3]
    check_equal levels [dict get $sweep levels] {0 0.5 1}
    foreach resistance [dict get $sweep resistances] expected {1000 2000 4000} {
        check_near resistance $resistance $expected 1e-12
    }
}

case ron_sweep.refusals {
    set above {v-sweep {0 0.5 1} i(vplain) {-1e-6 -0.5e-6 -0.25e-6}}
    check_error {maktee::measure::resistance_sweep $above {v-sweep {0 0.5 1} i(vplain) {1e-6 -0.5e-6 0.25e-6}} plain 1e-3} \
        "plain carries the same current at 0.5 V with the input above and below, so it is not conducting"
    check_error {maktee::measure::resistance_sweep $above {v-sweep {0 0.6 1} i(vplain) {1e-6 0.5e-6 0.25e-6}} plain 1e-3} \
        "the two sweeps of plain do not run over the same points"
    check_error {maktee::measure::resistance_sweep {v-sweep 0 i(vplain) -1e-6} {v-sweep 0 i(vplain) 1e-6} plain 1e-3} \
        "the sweep holds 1 levels"
}

case ron_sweep.missing_or_garbled_file {
    set folder [test_folder]
    set post [run_post ron_sweep $folder]
    if {[dict get $post status] == 0 || ![string match "*ron_sweep_above.data is missing*" [dict get $post stderr]]} {
        error "post without its data: status [dict get $post status], '[string trim [dict get $post stderr]]'"
    }
    set lines [list " v-sweep v(level) i(vplain) i(vtswitch)" " 0 0 -1e-6 -1e-6" " 0.5 0.5 -5e-7 -5e-7" " 1 1 -2.5e-7 -2.5e-7"]
    write_text [file join $folder ron_sweep_above.data] [join $lines \n]\n
    lset lines 2 " 0.5 0.5 5e-7 5e-7x"
    write_text [file join $folder ron_sweep_below.data] [join $lines \n]\n
    set post [run_post ron_sweep $folder]
    if {[dict get $post status] == 0 || ![string match "*ron_sweep_below.data, line 3, column i(vtswitch): '5e-7x'*" [dict get $post stderr]]} {
        error "post with a garbled line: status [dict get $post status], '[string trim [dict get $post stderr]]'"
    }
}
