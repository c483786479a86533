# The hand tables carry triangular pulses 2 ns wide on constant currents, so the trapezoids are exact.
# Edge table: agnd sinks 18 uA at the peak of rail_vdd after a 3 uA dip and sources 21 uA on rail_vss.
# The hold current is taken off from the peak at 26 ns on, so each charge is its pulse's area plus the
# hold current for the 5.95 ns from the hold edge to the peak: -20.999 - 0.00595 fC on rail_vss, the
# largest, and 14.96 + 0.119 fC on rail_vdd.
# Period table: the clock falls at 20.05 ns and 11.02005 us and rises at 10.02005 us. high_vdd holds 10 nA
# and low_vss -8 nA from 20.1 ns to 10.02 us, with pulses of 6 and -4 uA at 23 ns, so over the 11 us
# from 0.05 ns they average 9.635454 and -7.635636 nA.

proc agnd_edge_table {{apexes {}}} {
    set apexes [dict merge {rail_vdd 18e-6 dip -3e-6 rail_vss -21e-6 high_vdd 9e-6 low_vss -8e-6} $apexes]
    set base {20e-9 -1e-9 10e-9 -2e-9}
    set rows [list {time v(clk) i(vsink_rail_vdd) i(vsink_rail_vss) i(vsink_high_vdd) i(vsink_low_vss)}]
    foreach time {0 20e-9} {
        lappend rows [concat $time 1.8 $base]
    }
    foreach time {20.1e-9 23e-9} {
        lappend rows [concat $time 0 $base]
    }
    lappend rows [concat 24e-9 0 [lreplace $base 0 0 [dict get $apexes dip]]]
    lappend rows [concat 25e-9 0 $base]
    lappend rows [concat 26e-9 0 [dict get $apexes rail_vdd] [dict get $apexes rail_vss] \
        [dict get $apexes high_vdd] [dict get $apexes low_vss]]
    foreach time {27e-9 60e-9 70e-9 80e-9} {
        lappend rows [concat $time 0 $base]
    }
    return [table_text $rows]
}

proc agnd_period_table {{currents {}}} {
    set currents [dict merge {high_hold 10e-9 high_apex 6e-6 low_hold -8e-9 low_apex -4e-6} $currents]
    set high [dict get $currents high_hold]
    set low [dict get $currents low_hold]

    # the rail copies carry currents of their own, which the period figures must not read
    set rows [list {time v(clk) i(vsink_rail_vdd) i(vsink_rail_vss) i(vsink_high_vdd) i(vsink_low_vss)}]
    foreach {time clock high_value low_value} [list \
        0 1.8 0 0  20e-9 1.8 0 0  20.1e-9 0 $high $low  22e-9 0 $high $low \
        23e-9 0 [dict get $currents high_apex] [dict get $currents low_apex]  24e-9 0 $high $low \
        9e-6 0 $high $low  10.02e-6 0 $high $low  10.0201e-6 1.8 0 0  11.02e-6 1.8 0 0 \
        11.0201e-6 0 0 0  11.1e-6 0 0 0] {
        lappend rows [list $time $clock 50e-9 -50e-9 $high_value $low_value]
    }
    return [table_text $rows]
}

proc agnd_post {{apexes {}} {currents {}}} {
    set folder [test_folder]
    write_text [file join $folder agnd_edge.data] [agnd_edge_table $apexes]
    write_text [file join $folder agnd_period.data] [agnd_period_table $currents]
    return [run_post_at_corner agnd $folder]
}

proc agnd_figures {{apexes {}} {currents {}}} {
    set post [agnd_post $apexes $currents]
    if {[dict get $post status] != 0} {
        error "post refused: [string trim [dict get $post stderr]]"
    }
    return [dict get $post figures]
}

case agnd.tables_in_cases {
    check_equal "agnd_edge.data" [read_text [file join $::root tests cases agnd_edge.data]] [agnd_edge_table]
    check_equal "agnd_period.data" [read_text [file join $::root tests cases agnd_period.data]] [agnd_period_table]
}

# greatest sink, source and charge, once in a later column and once in an earlier one
case agnd.sink_later_copy {
    check_near agnd_sink_ua [figure [agnd_figures {high_vdd 18.1e-6}] agnd_sink_ua] 18.1 1e-6
}

case agnd.sink_earlier_copy {
    check_near agnd_sink_ua [figure [agnd_figures {rail_vdd 17.9e-6 high_vdd 17.8e-6}] agnd_sink_ua] 17.9 1e-6
}

case agnd.source_later_copy {
    check_near agnd_source_ua [figure [agnd_figures {low_vss -21.1e-6}] agnd_source_ua] 21.1 1e-6
}

# the dip of the sinking copy in the first column, whose peak keeps its charge positive
case agnd.source_earlier_copy {
    check_near agnd_source_ua [figure [agnd_figures {dip -21.2e-6 rail_vdd 30e-6}] agnd_source_ua] 21.2 1e-6
}

# rail_vdd: 1 ns times (-3.02 + 24.08) uA, and 20 nA for 5.95 ns
case agnd.charge_earlier_copy {
    check_near agnd_charge_fc [figure [agnd_figures {rail_vdd 24.1e-6}] agnd_charge_fc] 21.179 1e-6
}

# low_vss: 1 ns times -21.098 uA, and -2 nA for 5.95 ns
case agnd.charge_later_copy {
    check_near agnd_charge_fc [figure [agnd_figures {low_vss -21.1e-6}] agnd_charge_fc] 21.1099 1e-6
}

# the base table's 10 nA for 10.1 nA adds 0.1 nA times 9.9999 us over 11 us
case agnd.average_earlier_copy {
    set figures [agnd_figures {} {high_hold 10.1e-9 low_hold -10e-9}]
    check_near agnd_average_na [figure $figures agnd_average_na] 9.726354 1e-5
    check_near agnd_hold_na [figure $figures agnd_hold_na] 10.1 1e-6
}

# the base table's -8 nA for -10.3 nA adds -2.3 nA times 9.9999 us over 11 us
case agnd.average_later_copy {
    set figures [agnd_figures {} {high_hold 10e-9 low_hold -10.3e-9}]
    check_near agnd_average_na [figure $figures agnd_average_na] 9.726336 1e-5
    check_near agnd_hold_na [figure $figures agnd_hold_na] 10.3 1e-6
}

case agnd.ammeters_swapped {
    set post [agnd_post {rail_vdd -18e-6 dip 3e-6 rail_vss 21e-6}]
    check_post_refused $post "*must sink charge at the hold edge with the input at VDD*read -14.92 fC and 21 fC*"
}

case agnd.one_table_missing {
    foreach name {agnd_edge.data agnd_period.data} {
        set folder [test_folder]
        write_text [file join $folder agnd_edge.data] [agnd_edge_table]
        write_text [file join $folder agnd_period.data] [agnd_period_table]
        file delete [file join $folder $name]
        check_post_refused [run_post_at_corner agnd $folder] "*/$name is missing*"
    }
}

# the edge table cut inside the charge window, the period table before its second hold edge
case agnd.tables_cut {
    foreach {name cut reason} {
        agnd_edge.data 65e-9 "*lies outside the waveform*"
        agnd_period.data 11e-6 "*two hold edges and a track edge, found 1 and 1*"
    } {
        set folder [test_folder]
        copy_hand_tables agnd $folder
        set text [read_text [file join $folder $name]]
        write_text [file join $folder $name] [garble $text cut_mid_run $cut]
        check_post_refused [run_post_at_corner agnd $folder] $reason
    }
}

case agnd.tables_garbled {
    foreach name {agnd_edge.data agnd_period.data} {
        dict for {kind reason} $::reasons {
            if {$kind eq "cut_mid_run"} {
                continue
            }
            set folder [test_folder]
            copy_hand_tables agnd $folder
            set text [read_text [file join $folder $name]]
            write_text [file join $folder $name] [garble $text $kind {}]
            check_post_refused [run_post_at_corner agnd $folder] $reason
        }
    }
}

# the deck and post on a stand-in whose mid of 10 fF is shunted to agnd through 100 kohm, and whose
# input leaks into mid through 90 Mohm: the rail copies move 10 fF times 0.9 V, 9 fC, at a peak
# of 0.9 V over 100 kohm, 9 uA, and the held copies 10 nA in hold and 4.5 fC at the edge,
# (4.5 fC + 10 nA 10 us less 5 nA for t_valid) over 11 us, 9.4984 nA
case agnd.stand_in {
    set figures [bench_figures agnd agnd_shunt]
    check_near agnd_sink_ua [figure $figures agnd_sink_ua] 9.01
    check_near agnd_source_ua [figure $figures agnd_source_ua] 9.01
    check_near agnd_charge_fc [figure $figures agnd_charge_fc] 9.0
    check_near agnd_hold_na [figure $figures agnd_hold_na] 10.0
    check_near agnd_average_na [figure $figures agnd_average_na] 9.4984
}
