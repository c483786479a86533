set sizer_specification [file join $root sizing th_sky130.tcl]

proc sizer_fields {args} {
    set specification [maktee::sizer::read_specification $::sizer_specification]
    return [dict merge $specification $args]
}

proc write_specification {folder name specification} {
    set path [file join $folder $name.tcl]
    set lines {}
    dict for {key value} $specification {
        lappend lines [list dict set specification $key $value]
    }
    write_text $path [join $lines \n]\n
    return $path
}

# a single corner keeps the searches of these cases short
proc sizer_ss {args} {
    return [sizer_fields corners ss {*}$args]
}

# reading the specification

case sizer.specification_files_load {
    foreach kit {sky130 sg13g2} {
        set specification [maktee::sizer::read_specification [file join $::root sizing th_$kit.tcl]]
        check_equal "$kit kit" [dict get $specification kit] $kit
    }
}

case sizer.missing_field {
    set folder [test_folder]
    foreach field [dict keys $maktee::sizer::fields] {
        set specification [sizer_fields]
        dict unset specification $field
        set path [write_specification $folder $field $specification]
        check_error [list maktee::sizer::read_specification $path] "*has no $field"
    }
}

case sizer.refused_values {
    set folder [test_folder]
    set cases {
        supply 0 "*supply as '0'*above zero*"
        capacitor -1 "*capacitor as '-1'*above zero*"
        sndr abc "*sndr as 'abc'*above zero*"
        droop 1e999 "*droop as '1e999'*"
        input_move -0.25 "*input_move as '-0.25'*above zero*"
        margin 0x10 "*margin as '0x10'*"
        margin 1 "*margin as 1, which is no fraction below 1*"
        tracking_accuracy 0 "*tracking_accuracy as '0'*"
        sine_samples 64.5 "*sine_samples as '64.5'*whole number*"
        sine_bin 32 "*sine_bin 32*half of sine_samples*"
        signal_low 0.8 "*signal_low 0.8 at or above signal_high*"
        corners {} "*gives no corners*"
        corners {tt hot} "*corner 'hot'*do not hold*"
        kit nokit "*kit as 'nokit', which maktee does not know*"
        supply 1.2 "*supply 1.2 V, but corner tt runs at 1.8 V*"
    }
    set index 0
    foreach {field value pattern} $cases {
        set path [write_specification $folder case[incr index] [sizer_fields $field $value]]
        check_error [list maktee::sizer::read_specification $path] $pattern
    }
}

case sizer.garbled_and_truncated {
    set folder [test_folder]
    set text [read_text $::sizer_specification]
    set path [file join $folder truncated.tcl]
    write_text $path [string range $text 0 [expr {[string first "dict set specification sndr " $text] + 24}]]
    check_error [list maktee::sizer::read_specification $path] "*does not load*"
    set path [file join $folder cut.tcl]
    write_text $path [string range $text 0 [expr {[string first "dict set specification droop" $text] - 1}]]
    check_error [list maktee::sizer::read_specification $path] "*has no droop"
    set path [file join $folder unknown.tcl]
    write_text $path "$text\ndict set specification speed 3\n"
    check_error [list maktee::sizer::read_specification $path] "*gives speed, which is no specification field*"
    set path [file join $folder not_a_dict.tcl]
    write_text $path "set specification \{a \{b\}\n"
    check_error [list maktee::sizer::read_specification $path] "*does not load*"
    check_error [list maktee::sizer::read_specification [file join $folder missing.tcl]] "*is missing"
}

case sizer.unknown_kit_stops_make {
    set folder [test_folder]
    set make [run_command $::root [file join $folder make] {make size KIT=nokit}]
    if {[dict get $make status] == 0} {
        error "make size KIT=nokit succeeded"
    }
}

# the worst corner, in both orders

case sizer.worst_corner_both_orders {
    set context [maktee::sizer::context [sizer_fields]]
    foreach {first second} {{tt 1} {ss 2}} {
        foreach order [list [list $first $second] [list $second $first]] {
            set figures [dict create]
            foreach pair $order {
                lassign $pair corner value
                dict set figures $corner [dict create settle_ns [expr {100 * $value}] sndr_db [expr {60 + $value}]]
            }
            check_equal "slowest settling of $order" [maktee::sizer::worst $context $figures settle_ns] {200 ss}
            check_equal "lowest sndr of $order" [maktee::sizer::worst $context $figures sndr_db] {61 tt}
        }
    }
}

# at ss_cold only the sndr, settling and shunt limits apply
case sizer.crossing_corner_skipped {
    set context [maktee::sizer::context [sizer_fields]]
    set figures [dict create tt [dict create droop_mv 0.1 sndr_db 70] ss_cold [dict create droop_mv 5 sndr_db 65]]
    check_equal "worst droop" [maktee::sizer::worst $context $figures droop_mv] {0.1 tt}
    check_equal "worst sndr" [maktee::sizer::worst $context $figures sndr_db] {65 ss_cold}
}

case sizer.limit_checks_just_past {
    set context [maktee::sizer::context [sizer_fields]]
    set bound [lindex [dict get [maktee::sizer::limits $context] sndr_db] 1]
    check_equal "sndr just inside" [maktee::sizer::meets $context \
        [dict create tt [dict create sndr_db [expr {$bound + 0.01}]]] sndr_db] 1
    check_equal "sndr just past" [maktee::sizer::meets $context \
        [dict create tt [dict create sndr_db [expr {$bound - 0.01}]]] sndr_db] 0
    set bound [lindex [dict get [maktee::sizer::limits $context] droop_mv] 1]
    check_equal "droop just inside" [maktee::sizer::meets $context \
        [dict create tt [dict create droop_mv [expr {$bound * 0.999}]]] droop_mv] 1
    check_equal "droop just past" [maktee::sizer::meets $context \
        [dict create tt [dict create droop_mv [expr {$bound * 1.001}]]] droop_mv] 0
    set bound [lindex [dict get [maktee::sizer::limits $context] input_move_mv] 1]
    check_near "input move limit with the margin" $bound [expr {0.25 / 1.5}] 1e-9
    check_equal "input move just inside" [maktee::sizer::meets $context \
        [dict create fs [dict create input_move_mv [expr {$bound * 0.999}]]] input_move_mv] 1
    check_equal "input move just past" [maktee::sizer::meets $context \
        [dict create fs [dict create input_move_mv [expr {$bound * 1.001}]]] input_move_mv] 0
}

# targets at the edge of reach

proc fastest_settling {specification} {
    set context [maktee::sizer::context $specification]
    set design [maktee::sizer::design [lindex [maktee::sizer::widths $context n] end] \
        [lindex [maktee::sizer::lengths $context n] 0] [lindex [maktee::sizer::widths $context p] end] \
        [lindex [maktee::sizer::lengths $context p] 0]]
    return [dict get [maktee::sizer::settling $context $design ss] settle_ns]
}

case sizer.tracking_just_past_reach {
    set specification [sizer_ss]
    set margin [dict get $specification margin]
    set best [fastest_settling $specification]
    set time [format %.3f [expr {0.99 * $best * (1 + $margin)}]]
    check_error [list maktee::sizer::size [dict replace $specification tracking_time $time] past] \
        "specification past: no size reaches tracking_time*best reachable is [format %.4g $best] at ss*"
}

# Settling runs for every candidate of a search where tracking binds, which takes
# many minutes, so the target just inside reach is taken on the droop. Its best
# figure comes from the sizer's own refusal of an unreachable droop.
case sizer.droop_just_inside_reach {
    set specification [sizer_ss sndr 1 tracking_time 1e6 leakage_ratio 1e-3]
    if {![catch {maktee::sizer::size [dict replace $specification droop 1e-6] past} message]} {
        error "a droop of 1e-6 mV was reached"
    }
    if {![regexp {droop_mv must be at most \S+ with the margin, and the best reachable is (\S+) at} $message -> best]} {
        error "the refusal gives no best droop: $message"
    }
    set margin [dict get $specification margin]
    set limit [format %.6g [expr {1.01 * $best * (1 + $margin)}]]
    set result [maktee::sizer::size [dict replace $specification droop $limit] inside]
    check_below "droop_mv" [dict get $result figures ss droop_mv] [expr {$limit / (1 + $margin)}]
}

case sizer.sndr_past_reach {
    set specification [sizer_ss sndr 120]
    check_error [list maktee::sizer::size $specification high] \
        "specification high: no size reaches sndr; sndr_db must be at least 126*best reachable is * at ss*"
}

case sizer.droop_past_reach {
    set specification [sizer_ss droop 1e-6]
    check_error [list maktee::sizer::size $specification low] \
        "specification low: no size reaches droop; droop_mv must be at most*best reachable is*"
}

# what the sizer writes

proc emitted_sizes {specification} {
    set result [maktee::sizer::size $specification]
    set sizes [maktee::sizer::sizes $result]
    maktee::sizes::check $sizes sizer
    return [list $result $sizes]
}

proc check_minima {label sizes} {
    set devices [maktee::kits::devices [dict get $sizes kit]]
    foreach {key model_key dimension} {
        switch_n_width switch_nmos width switch_n_length switch_nmos length
        switch_p_width switch_pmos width switch_p_length switch_pmos length
        logic_n_width logic_nmos width logic_p_width logic_pmos width nor_p_width logic_pmos width
        delay_n_width logic_nmos width delay_p_width logic_pmos width
        logic_length logic_nmos length delay_length logic_nmos length driver_length logic_nmos length
        capacitor_width capacitor width capacitor_length capacitor length
    } {
        set least [dict get $devices [dict get $sizes $model_key] $dimension]
        if {[dict get $sizes $key] < $least - 1e-9} {
            error "$label: $key = [dict get $sizes $key] um is under the minimum $least um"
        }
    }
}

case sizer.minimum_widths_every_sizing {
    lassign [emitted_sizes [sizer_fields]] result sizes
    check_minima "sky130 specification" $sizes
    lassign [emitted_sizes [sizer_ss sndr 1 droop 1000 tracking_time 1e6 leakage_ratio 1e-3]] result sizes
    check_minima "sky130 at the lowest targets" $sizes
    check_equal "unit finger at the lowest targets" [dict get $result design] \
        {n_width 0.42 n_length 0.15 p_width 0.42 p_length 0.35}
    set specification [maktee::sizer::read_specification [file join $::root sizing th_sg13g2.tcl]]
    lassign [emitted_sizes [dict replace $specification sndr 1 droop 1000 tracking_time 1e6 leakage_ratio 1e-3 corners ss]] result sizes
    check_minima "sg13g2 at the lowest targets" $sizes
}

case sizer.least_nmos_width {
    lassign [emitted_sizes [sizer_fields]] result sizes
    check_equal "nmos finger width" [dict get $sizes switch_n_width] 0.42
    check_equal "nmos widths searched" [maktee::sizer::widths [dict get $result context] n] 0.42
}

case sizer.paper_rule {
    lassign [emitted_sizes [sizer_fields]] result sizes
    set fingers $maktee::sizer::fingers
    set series [expr {[dict get $fingers series] * [dict get $sizes switch_n_width]}]
    set plain [expr {[dict get $fingers plain] * [dict get $sizes switch_n_width]}]
    check_near "series width over twice the plain width" $series [expr {2 * $plain}] 1e-12
    check_equal "dummy fingers" [expr {2 * [dict get $fingers dummy]}] [dict get $fingers series]
    set text [read_text [file join $::root cells th_tswitch.spice]]
    check_equal "hold-side nmos instances" [regexp -all -line {^xhold_side_n\d } $text] [dict get $fingers series]
    check_equal "dummy nmos instances" [regexp -all -line {^xdummy_n\d } $text] [dict get $fingers dummy]
    set text [read_text [file join $::root cells th_plain.spice]]
    check_equal "plain nmos instances" [regexp -all -line {^xgate_n\d } $text] [dict get $fingers plain]
}

# figures against a hand calculation or a second computation

case sizer.capacitance_by_hand {
    set context [maktee::sizer::context [sizer_fields]]
    check_equal "side" [dict get $context side] 22.20
    # 22.2 um square at 2.0 fF/um2 and 0.19 fF/um of edge
    check_near "tt" [dict get $context corners tt capacitance] [expr {(22.2 * 22.2 * 2.0 + 4 * 22.2 * 0.19) * 1e-15}] 1e-9
    check_near "ss, high corner" [dict get $context corners ss capacitance] [expr {(22.2 * 22.2 * 2.231 + 4 * 22.2 * 0.35) * 1e-15}] 1e-9
    check_near "ff, low corner" [dict get $context corners ff capacitance] [expr {(22.2 * 22.2 * 1.778 + 4 * 22.2 * 0.03) * 1e-15}] 1e-9
}

case sizer.sndr_against_dft {
    set samples {}
    for {set k 0} {$k < 64} {incr k} {
        set phase [expr {2 * acos(-1) * 3 * $k / 64}]
        lappend samples [expr {0.9 + 0.45 * sin($phase) + 1e-3 * sin(2 * $phase) + 4e-4 * cos(5 * $phase)}]
    }
    check_within "sndr" [maktee::sizer::sndr $samples 3] [maktee::spectrum::sndr $samples 3] 0.01
}

case sizer.shunt_time_by_hand {
    set context [maktee::sizer::context [sizer_fields]]
    set design [maktee::sizer::design 0.42 0.15 0.84 0.5]
    set resistance [maktee::sizer::shunt_resistance $context $design tt]
    set overlap_n [maktee::char::value sky130 overlap nfet_01v8_lvt tt 0.42 0.15 0.9]
    set overlap_p [maktee::char::value sky130 overlap pfet_01v8_lvt tt 0.84 0.5 0.9]
    # nine fingers per type on mid, overlap doubled for the junctions, one side of two
    set capacitance [expr {9 * (0.42 * $overlap_n + 0.84 * $overlap_p)}]
    check_near "shunt_ns" [maktee::sizer::shunt_time $context $design tt] [expr {$resistance * $capacitance * log(1000) * 1e9}] 1e-6
    set rn [maktee::char::value sky130 on_resistance nfet_01v8_lvt tt 0.42 0.15 0.9]
    set rp [maktee::char::value sky130 on_resistance pfet_01v8_lvt tt 0.84 0.5 0.9]
    check_near "shunt resistance" $resistance [expr {1 / (0.42 / $rn + 0.84 / $rp)}] 1e-6
}

# hold-side pmos of the hand sizes at fs with no gate-source voltage, 3VDD/4 across
case sizer.input_move_by_hand {
    set context [maktee::sizer::context [sizer_fields]]
    set design [maktee::sizer::design 0.42 0.15 0.84 0.5]
    set current [expr {4 * 0.84 * [maktee::char::value sky130 off_current pfet_01v8_lvt fs 0.84 0.5 0 1.215]}]
    set capacitance [dict get $context corners fs capacitance]
    check_near "input_move_mv at fs" [maktee::sizer::input_move $context $design fs] \
        [expr {0.035 + $current * 0.125e-9 / $capacitance * 1e3}] 1e-6
    check_within "pmos off current at fs, nA" [expr {$current * 1e9}] 436 5
}

case sizer.settling_of_a_linear_switch {
    # a switch that is a plain conductance settles in C R ln(1000)
    set context [maktee::sizer::context [sizer_ss]]
    set design [maktee::sizer::design 0.42 0.15 0.84 0.5]
    set saved [info body maktee::sizer::gate_current_between]
    proc maktee::sizer::gate_current_between {context design corner upper lower} {
        return [expr {($upper - $lower) / 5e3}]
    }
    try {
        set settle [dict get [maktee::sizer::settling $context $design ss] settle_ns]
    } finally {
        proc maktee::sizer::gate_current_between {context design corner upper lower} $saved
    }
    set capacitance [dict get $context corners ss capacitance]
    check_near "settle_ns" $settle [expr {$capacitance * 1e4 * log(1000) * 1e9}] 0.002
}

# predicted figures against the benches on the schematic netlist

proc schematic_figures {bench corner} {
    set folder [test_folder_path]
    file mkdir $folder
    set run [run_command $::root [file join $folder $bench] [list signoff sim signoff/th_sky130.toml $bench \
        --schematic --corner $corner --samples 0 --out [file join $folder $bench]]]
    # signoff sim exits non-zero when a row is missed, so the run is judged on its lines
    if {![regexp -line {^Not a sign-off\.} [dict get $run stdout]]} {
        error "signoff sim $bench did not finish: [string trim [dict get $run stdout]]\n[string trim [dict get $run stderr]]"
    }
    if {![regexp -line "^$bench $corner: (.*)$" [dict get $run stdout] -> line]} {
        error "signoff sim printed no figures of $bench at $corner"
    }
    set figures [dict create]
    foreach pair [split $line ,] {
        if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value] || ![maktee::decimal $value]} {
            error "cannot read '$pair' from signoff sim"
        }
        dict set figures $name $value
    }
    return $figures
}

# the relations at the sizes the block is built with (the hand sizes on SKY130)
proc sizer_result {} {
    if {![info exists ::sizer_result]} {
        build_netlist
        set sizes [maktee::sizes::read [file join $::root build sky130 sizes.tcl]]
        set context [maktee::sizer::context [sizer_fields]]
        set design [maktee::sizer::design [dict get $sizes switch_n_width] [dict get $sizes switch_n_length] \
            [dict get $sizes switch_p_width] [dict get $sizes switch_p_length]]
        set ::sizer_result [dict create context $context design $design \
            figures [maktee::sizer::evaluate $context $design 1]]
    }
    return $::sizer_result
}

proc check_factor {label value expected factor} {
    set ratio [expr {abs($value) / abs($expected)}]
    puts "  $label: predicted [format %.4g $expected], bench [format %.4g $value], ratio [format %.3f $ratio]"
    if {$ratio > $factor || $ratio < 1.0 / $factor} {
        error "$label: bench [format %.4g $value] against predicted [format %.4g $expected], more than $factor times apart"
    }
}

case sizer.settling_against_track {
    set result [sizer_result]
    lassign [maktee::sizer::worst [dict get $result context] [dict get $result figures] settle_ns] predicted corner
    set bench [dict get [schematic_figures track $corner] settle_ns]
    check_factor "settle_ns at $corner" $bench $predicted 1.2
}

case sizer.resistance_against_ron {
    set result [sizer_result]
    set figures [schematic_figures ron tt]
    check_factor "ron_kohm, plain" [dict get $figures plain_kohm] [dict get $result figures tt ron_kohm] 1.1
    check_factor "ron_kohm, T-switch" [dict get $figures tswitch_kohm] [dict get $result figures tt ron_kohm] 1.1
}

# The schematic has no diffusion areas, so the junctions on out are taken out of the
# sizer's current before the comparison (the hold_current table holds the series
# fingers' own junctions). Held at 3VDD/4 the hold-side pmos leaks most at fs.
case sizer.leakage_against_droop {
    set result [sizer_result]
    set context [dict get $result context]
    set design [dict get $result design]
    set level [expr {0.75 * [dict get $context corners fs vdd]}]
    set total [maktee::sizer::hold_current $context $design fs $level]
    set junctions [maktee::sizer::junction_current $context $design fs $level $maktee::sizer::out_strips]
    set predicted [expr {($total - $junctions) * 1e12}]
    set figures [schematic_figures droop fs]
    set capacitance [dict get $context corners fs capacitance]
    set bench [expr {[dict get $figures droop_high_vss_mv] * 1e-3 * $capacitance / 9.9e-6 * 1e12}]
    puts "  with the junctions the sizer predicts [format %.4g [expr {$total * 1e12}]] pA"
    check_factor "hold-node current at fs and 3VDD/4 without junctions, pA" $bench $predicted 1.5
}

# th_plain's worst current on the leakage bench, whose schematic has no junctions
case sizer.plain_leakage_against_bench {
    set result [sizer_result]
    lassign [maktee::sizer::leakage_ratio [dict get $result context] [dict get $result design] tt] ratio plain
    set figures [schematic_figures leakage tt]
    check_factor "plain_pa at tt" [dict get $figures plain_pa] [expr {$plain * 1e12}] 1.5
}

# The dummy residual was fitted on the hand-sized block, so the bow is compared on the
# sizer's own designs, whose schematic held_error bench at ff was recorded from
# signoff sim --schematic before the block went back to its hand sizes.
case sizer.bow_recorded_designs {
    set context [maktee::sizer::context [sizer_fields]]
    foreach {finger bench} {
        {0.42 0.3 0.42 0.5} 0.36512
        {0.42 0.15 0.83 0.35} 0.32067
        {0.83 0.15 0.54 0.5} 0.41536
    } {
        set predicted [dict get [maktee::sizer::corner_figures $context [maktee::sizer::design {*}$finger] ff] held_error_bow_mv]
        check_factor "held_error_bow_mv at ff, fingers $finger" $bench $predicted 1.5
    }
}

# input_move_mv of the extracted blocks from their rc sign-off runs: the hand sizes at
# every corner and the 0.35 um pmos fingers of the second sizer design at fs
case sizer.input_move_recorded_designs {
    set context [maktee::sizer::context [sizer_fields]]
    foreach {finger corner bench} {
        {0.42 0.15 0.84 0.5} tt 0.039
        {0.42 0.15 0.84 0.5} ss 0.031
        {0.42 0.15 0.84 0.5} ff 0.050
        {0.42 0.15 0.84 0.5} sf 0.035
        {0.42 0.15 0.84 0.5} fs 0.064
        {0.42 0.15 0.83 0.35} fs 0.311
    } {
        set predicted [maktee::sizer::input_move $context [maktee::sizer::design {*}$finger] $corner]
        check_factor "input_move_mv at $corner, fingers $finger" $bench $predicted 1.5
    }
}
