case ron.hand_figures {
    set figures [bench_figures ron switch_resistors {
        plain_resistance 4.5k stack_resistance 9k tswitch_resistance 4.2k
    }]
    check_near plain_kohm [figure $figures plain_kohm] 4.5
    check_near stack_kohm [figure $figures stack_kohm] 9
    check_near tswitch_kohm [figure $figures tswitch_kohm] 4.2
    check_near ratio [figure $figures ratio] 0.93333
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

    # th_plain's gate has two fingers of each device
    lassign [kit_fingers $folder [maktee::sizes::read [file join $::root sizing hand_sky130.tcl]]] nmos pmos
    set hand [expr {1e-3 / (2 * $nmos + 2 * $pmos) / 1e3}]
    check_near "plain_kohm against [format %.4g $hand] kohm by hand" $bench $hand 0.02

    # a factor of two or a reversed sign must not pass
    check_error [list check_near plain_kohm $bench [expr {2 * $hand}] 0.02]
    check_error [list check_near plain_kohm [expr {-$bench}] $hand 0.02]
}
