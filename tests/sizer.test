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

# The block of a kit, netlisted by make in a build folder of the tests' own from the
# sizes that make gives it (the sizer's on SKY130, the hand sizes on SG13G2), and a copy
# of the sign-off configuration that reads its schematics from there.
set blocks [dict create]

proc block {kit} {
    if {![dict exists $::blocks $kit]} {
        set build build/tests/block_$kit
        set folder [file join $::root $build]
        file delete -force $folder
        file mkdir $folder
        set make [run_command $::root [file join $folder make] [list make netlist KIT=$kit BUILD=$build]]
        if {[dict get $make status] != 0} {
            error "make netlist KIT=$kit failed: [string trim [dict get $make stderr]]"
        }
        set source [file join $::root signoff th_$kit.toml]
        set text [read_text $source]
        set line "schematic = \"build/$kit/spice/{cell}.spice\""
        if {[string first $line $text] < 0} {
            error "$source has no line '$line'"
        }
        set config [file join $folder th_$kit.toml]
        write_text $config [string map [list $line "schematic = \"$build/spice/{cell}.spice\""] $text]
        dict set ::blocks $kit [dict create config $config sizes [maktee::sizes::read [file join $folder sizes.tcl]]]
    }
    return [dict get $::blocks $kit]
}

proc schematic_figures {kit bench corner} {
    set folder [test_folder_path]
    file mkdir $folder
    set config [dict get [block $kit] config]
    set run [run_command $::root [file join $folder $bench] [list signoff sim $config $bench \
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

# the relations at the sizes the SKY130 block is built with
proc sizer_result {} {
    if {![info exists ::sizer_result]} {
        set sizes [dict get [block sky130] sizes]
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
    set bench [dict get [schematic_figures sky130 track $corner] settle_ns]
    check_factor "settle_ns at $corner" $bench $predicted 1.2
}

case sizer.resistance_against_ron {
    set result [sizer_result]
    set figures [schematic_figures sky130 ron tt]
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
    set figures [schematic_figures sky130 droop fs]
    set capacitance [dict get $context corners fs capacitance]
    set bench [expr {[dict get $figures droop_high_vss_mv] * 1e-3 * $capacitance / 9.9e-6 * 1e12}]
    puts "  with the junctions the sizer predicts [format %.4g [expr {$total * 1e12}]] pA"
    check_factor "hold-node current at fs and 3VDD/4 without junctions, pA" $bench $predicted 1.5
}

# th_plain's worst current on the leakage bench, whose schematic has no junctions
case sizer.plain_leakage_against_bench {
    set result [sizer_result]
    lassign [maktee::sizer::leakage_ratio [dict get $result context] [dict get $result design] tt] ratio plain
    set figures [schematic_figures sky130 leakage tt]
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

# bodies of maktee::kits::bodies

proc design_of {sizes} {
    return [maktee::sizer::design [dict get $sizes switch_n_width] [dict get $sizes switch_n_length] \
        [dict get $sizes switch_p_width] [dict get $sizes switch_p_length]]
}

proc sg13g2_context {} {
    return [maktee::sizer::context [maktee::sizer::read_specification [file join $::root sizing th_sg13g2.tcl]]]
}

proc sg13g2_hand_design {} {
    return [design_of [maktee::sizes::read [file join $::root sizing hand_sg13g2.tcl]]]
}

# a procedure of the sizer replaced for the length of a script
proc with_stub {name arguments body script} {
    set saved [list [info args maktee::sizer::$name] [info body maktee::sizer::$name]]
    proc maktee::sizer::$name $arguments $body
    try {
        uplevel 1 $script
    } finally {
        proc maktee::sizer::$name {*}$saved
    }
}

# every body on a rail: the hold-side gate from hold_current, the dummy's strips reverse-biased
case sizer.bodies_sky130_by_hand {
    set context [maktee::sizer::context [sizer_fields]]
    check_equal "bodies" [dict get $context bodies] {hold_side_p_body vdd dummy_p_body vdd}
    set design [maktee::sizer::design 0.42 0.3 0.61 0.5]
    set vdd [dict get $context corners fs vdd]
    set v [expr {0.75 * $vdd}]
    set hold_n [maktee::char::value sky130 hold_current nfet_01v8_lvt fs 0.42 0.3 $v]
    set hold_p [maktee::char::value sky130 hold_current pfet_01v8_lvt fs 0.61 0.5 [expr {$vdd - $v}]]
    set junction_n [maktee::char::value sky130 junction nfet_01v8_lvt fs 0.42 0.3 $v]
    set junction_p [maktee::char::value sky130 junction pfet_01v8_lvt fs 0.61 0.5 [expr {$vdd - $v}]]
    set expected [expr {4 * (0.42 * $hold_n - 0.61 * $hold_p - 0.42 * $junction_n + 0.61 * $junction_p)}]
    check_near "hold-node current at fs and 3VDD/4" [maktee::sizer::hold_current $context $design fs $v] $expected 1e-9
    foreach level [maktee::sizer::levels $context fs 9] {
        check_equal "forward current at $level V" [maktee::sizer::forward_current $context $design fs $level] 0.0
    }
}

# hold-side pmos on mid from hold_current_tied, dummy pmos on out without bias
case sizer.bodies_sg13g2_by_hand {
    set context [sg13g2_context]
    check_equal "bodies" [dict get $context bodies] {hold_side_p_body mid dummy_p_body out}
    set design [sg13g2_hand_design]
    dict with design {}
    set vdd [dict get $context corners ff vdd]
    set v [expr {0.75 * $vdd}]
    set hold_n [maktee::char::value sg13g2 hold_current sg13_lv_nmos ff $n_width $n_length $v]
    set tied_p [maktee::char::value sg13g2 hold_current_tied sg13_lv_pmos ff $p_width $p_length [expr {$vdd - $v}]]
    set junction_n [maktee::char::value sg13g2 junction sg13_lv_nmos ff $n_width $n_length $v]
    set unbiased_p [maktee::char::value sg13g2 junction sg13_lv_pmos ff $p_width $p_length 0]
    set expected [expr {4 * ($n_width * $hold_n - $p_width * $tied_p - $n_width * $junction_n + $p_width * $unbiased_p)}]
    check_near "hold-node current at ff and 3VDD/4" [maktee::sizer::hold_current $context $design ff $v] $expected 1e-9

    # VDD/4 forward on the hold-side pmos's four out-side strips, which discharge out
    set forward [expr {4 * $p_width * [maktee::char::value sg13g2 junction sg13_lv_pmos ff $p_width $p_length [expr {-$vdd / 4}]]}]
    check_near "forward current at 3VDD/4" [maktee::sizer::forward_current $context $design ff $v] $forward 1e-9
    check_below "forward current at 3VDD/4" $forward 0
    check_equal "forward current at agnd" [maktee::sizer::forward_current $context $design ff [expr {$vdd / 2}]] 0.0
    check_equal "forward current at VDD/4" [maktee::sizer::forward_current $context $design ff [expr {$vdd / 4}]] 0.0

    # at the leakage row's condition neither pmos on out carries junction bias
    set agnd [expr {$vdd / 2}]
    set tswitch [expr {4 * $n_width * (abs([maktee::char::value sg13g2 hold_current sg13_lv_nmos ff $n_width $n_length $agnd])
        + abs([maktee::char::value sg13g2 junction sg13_lv_nmos ff $n_width $n_length $agnd]))
        + 4 * $p_width * (abs([maktee::char::value sg13g2 hold_current_tied sg13_lv_pmos ff $p_width $p_length $agnd])
        + abs($unbiased_p))}]
    check_near "T-switch current of the leakage row" [lindex [maktee::sizer::leakage_ratio $context $design ff] 2] $tswitch 1e-9
}

# the tables end 0.3 VDD off the body, and nothing is extrapolated
case sizer.forward_just_past_table {
    set context [sg13g2_context]
    set design [sg13g2_hand_design]
    set vdd [dict get $context corners ff vdd]
    maktee::sizer::forward_current $context $design ff [expr {0.8 * $vdd}]
    check_error [list maktee::sizer::forward_current $context $design ff [expr {0.8 * $vdd + 1e-3}]] "*outside the table*"
    maktee::sizer::hold_current $context $design ff [expr {0.8 * $vdd}]
    check_error [list maktee::sizer::hold_current $context $design ff [expr {0.8 * $vdd + 1e-3}]] "*outside the table*"
    check_error [list maktee::sizer::hold_current $context $design ff [expr {0.2 * $vdd - 1e-3}]] "*outside the table*"
}

case sizer.bodies_refused {
    set design [sg13g2_hand_design]
    set context [sg13g2_context]
    set v [expr {0.75 * [dict get $context corners ff vdd]}]
    dict set context bodies hold_side_p_body in
    check_error [list maktee::sizer::hold_current $context $design ff $v] "*no hold-side pmos relation for a body on in"
    set context [sg13g2_context]
    dict set context bodies dummy_p_body nowhere
    check_error [list maktee::sizer::hold_current $context $design ff $v] "*no relation for a body on nowhere"
    check_error [list maktee::sizer::forward_current $context $design ff $v] "*no relation for a body on nowhere"
    check_error {maktee::kits::bodies nokit} "*nokit*"

    # the tables without the tied hold current
    set context [sg13g2_context]
    set saved [dict get $maktee::char::loaded sg13g2]
    set maktee::sizer::cache [dict create]
    dict unset maktee::char::loaded sg13g2 data hold_current_tied
    try {
        check_error [list maktee::sizer::hold_current $context $design ff $v] "*has no table hold_current_tied"
    } finally {
        dict set maktee::char::loaded sg13g2 $saved
        set maktee::sizer::cache [dict create]
    }
}

# droop at the two held levels, unequal currents of either sign in both orders
case sizer.droop_level_both_orders {
    set context [sg13g2_context]
    set design [sg13g2_hand_design]
    set vdd [dict get $context corners ff vdd]
    set capacitance [dict get $context corners ff capacitance]
    with_stub gate_current {context design corner v} {return 0.0} {
        foreach {low high larger} {-2e-12 -5e-11 -5e-11 -5e-11 -2e-12 -5e-11 3e-11 -1e-11 3e-11 -1e-11 3e-11 3e-11} {
            set ::stub_currents [list $low $high]
            with_stub hold_current {context design corner v} {
                return [lindex $::stub_currents [expr {$v > [dict get $context corners $corner vdd] / 2}]]
            } {
                lassign [maktee::sizer::droop $context $design ff] droop leakage
            }
            check_equal "current taken from $low and $high" $leakage $larger
            check_near "droop_mv from $low and $high" $droop [expr {abs($larger) * 9.9e-6 / $capacitance * 1e3}] 1e-9
        }
    }
}

# A current of g C / hold per volt above agnd takes g of the sine's upper half-wave. The
# half-wave leaves 1/8 - 1/pi^2 of the squared peak outside DC and the signal, and takes
# g/2 off the amplitude. The 64 samples and their 10 uV rounding read 0.04 dB lower.
# The current is put first on the forward junctions, then on the gates.
case sizer.sndr_droop_half_wave {
    set context [sg13g2_context]
    set design [sg13g2_hand_design]
    set capacitance [dict get $context corners ff capacitance]
    set ::stub_conductance [expr {1e-3 * $capacitance / 10e-6}]
    set pi [expr {acos(-1)}]
    set expected [expr {20 * log10((1 - 0.5e-3) / (1e-3 * sqrt(2 * (1.0 / 8 - 1 / ($pi * $pi)))))}]
    set half_wave {
        set agnd [expr {[dict get $context corners $corner vdd] / 2}]
        return [expr {-$::stub_conductance * max(0.0, $v - $agnd)}]
    }
    with_stub held_error {context design corner v} {return 0.0} {
        with_stub plain_resistance {context design corner v {types {n p}}} {return 0.0} {
            foreach {forward gate} [list $half_wave {return 0.0} {return 0.0} $half_wave] {
                with_stub forward_current {context design corner v} $forward {
                    with_stub gate_current {context design corner v} $gate {
                        set sndr [maktee::sizer::predicted_sndr $context $design ff]
                    }
                }
                set on [expr {$gate eq {return 0.0} ? "forward junctions" : "gates"}]
                puts "  sndr_db of the half-wave droop on the $on: [format %.3f $sndr], by hand [format %.3f $expected]"
                check_within "sndr_db of the half-wave droop on the $on" $sndr $expected 0.1
            }
        }
    }
}

# Held at 3VDD/4 at ff the hold-side pmos's out-side junctions are forward-biased by
# VDD/4. Each held level is compared with its sign, because the gate currents of the
# dummy charge out at VDD/4 and discharge it at 3VDD/4.
case sizer.droop_against_schematic_sg13g2 {
    set context [sg13g2_context]
    set design [design_of [dict get [block sg13g2] sizes]]
    set vdd [dict get $context corners ff vdd]
    set capacitance [dict get $context corners ff capacitance]
    set figures [schematic_figures sg13g2 droop ff]
    foreach name {droop_low_vss_mv droop_high_vss_mv} level [list [expr {$vdd / 4}] [expr {0.75 * $vdd}]] {
        set hold [maktee::sizer::hold_current $context $design ff $level]
        set gate [maktee::sizer::gate_current $context $design ff $level]
        set forward [maktee::sizer::forward_current $context $design ff $level]
        puts "  held at $level V: hold-node current [format %.4g [expr {$hold * 1e12}]] pA, of which forward\
            [format %.4g [expr {$forward * 1e12}]] pA, gate current [format %.4g [expr {$gate * 1e12}]] pA"
        set predicted [expr {($hold + $gate) * 9.9e-6 / $capacitance * 1e3}]
        set bench [dict get $figures $name]
        check_above "$name times its prediction" [expr {$bench * $predicted}] 0
        check_factor "$name at ff" $bench $predicted 1.3
    }
    check_factor "droop_mv at ff" [dict get $figures droop_mv] [lindex [maktee::sizer::droop $context $design ff] 0] 1.3
}

# bin/size -check: the figures of a sizes file's unit finger, and its refusals
case sizer.check_sizes_file {
    set folder [test_folder]
    set hand [file join $::root sizing hand_sg13g2.tcl]
    set run [run_command $::root [file join $folder check] [list tclsh bin/size sizing/th_sg13g2.tcl -check $hand]]
    check_equal "status" [dict get $run status] 0
    set text [dict get $run stdout]
    if {![regexp -line {^ff\s+(.*)$} $text -> line] || ![regexp -line {^corner\s+(.*)$} $text -> header]} {
        error "no ff figures in: $text"
    }
    set figures [dict create {*}[concat {*}[lmap name $header value $line {list $name $value}]]]
    set droop [lindex [maktee::sizer::droop [sg13g2_context] [sg13g2_hand_design] ff] 0]
    check_near "droop_mv at ff" [dict get $figures droop_mv] $droop 1e-3

    set garbled [file join $folder garbled.tcl]
    write_text $garbled "dict set sizes kit sg13g2\ndict set sizes switch_n_width \{\n"
    foreach {arguments pattern} [list \
            [list sizing/th_sg13g2.tcl -check [file join $folder absent.tcl]] "size: sizes file * is missing" \
            [list sizing/th_sky130.tcl -check $hand] "size: sizes file * is for kit sg13g2, the specification for sky130" \
            [list sizing/th_sg13g2.tcl -check $garbled] "size: sizes file * does not load*" \
            [list sizing/th_sg13g2.tcl -check] "usage: size*"] {
        set run [run_command $::root [file join $folder refused] [concat tclsh bin/size $arguments]]
        if {[dict get $run status] == 0} {
            error "bin/size $arguments exited with status 0"
        }
        check_error [list error [string trim [dict get $run stderr]]] $pattern
    }
}

# equal conductance on SG13G2 holds for the nmos, whose bodies stay on vss

case sizer.paper_rule_sg13g2 {
    set sizes [maktee::sizes::read [file join $::root sizing hand_sg13g2.tcl]]
    set fingers $maktee::sizer::fingers
    set series [expr {[dict get $fingers series] * [dict get $sizes switch_n_width]}]
    set plain [expr {[dict get $fingers plain] * [dict get $sizes switch_n_width]}]
    check_near "nmos series width over twice the plain width" $series [expr {2 * $plain}] 1e-12
    set text [read_text [file join $::root cells th_tswitch.spice]]
    check_equal "hold-side nmos instances" [regexp -all -line {^xhold_side_n\d } $text] [dict get $fingers series]
    check_equal "input-side nmos instances" [regexp -all -line {^xinput_side_n\d } $text] [dict get $fingers series]
    set text [read_text [file join $::root cells th_plain.spice]]
    check_equal "plain nmos instances" [regexp -all -line {^xgate_n\d } $text] [dict get $fingers plain]
    puts "  pmos: series [format %.2f [expr {[dict get $fingers series] * [dict get $sizes switch_p_width]}]] um\
        against plain [format %.2f [expr {[dict get $fingers plain] * [dict get $sizes switch_p_width]}]] um,\
        hold-side body on [dict get [maktee::kits::bodies sg13g2] hold_side_p_body], plain body on vdd"
}

proc sizer_ngspice {kit corner title lines} {
    set folder [test_folder]
    maktee::char::prepare $folder $kit $corner
    maktee::char::environment $kit
    write_text [file join $folder run.sp] "$title\n.include setup.spice\n[join $lines \n]\n.end\n"
    set run [run_command $folder [file join $folder run] {ngspice -b run.sp}]
    set log [dict get $run stdout]\n[dict get $run stderr]
    if {[dict get $run status] != 0} {
        error "ngspice exited with status [dict get $run status] in $folder"
    }
    if {[regexp -line -nocase {^\s*error\M.*$} $log line]} {
        error "ngspice: [string trim $line]"
    }
    return [maktee::char::read_data [file join $folder check.data]]
}

# One ngspice run at agnd, 1 mV across: per type the T-switch's two series gates of four
# fingers, the hold-side pmos on its body of maktee::kits::bodies, and the plain gate of two.
proc sg13g2_halves {sizes corner} {
    set kit sg13g2
    set vdd [dict get [maktee::char::corners $kit] $corner vdd]
    set agnd [expr {$vdd / 2}]
    set bodies [maktee::kits::bodies $kit]
    set lines [list "vin in 0 $agnd" "vtop top 0 [expr {$agnd + 1e-3}]" "vvdd vdd 0 $vdd" "vvss vss 0 0"]
    set fingers $maktee::sizer::fingers
    set vectors {}
    foreach type {n p} device {sg13_lv_nmos sg13_lv_pmos} gate {vdd vss} rail {vss vdd} {
        set width [dict get $sizes switch_${type}_width]
        set length [dict get $sizes switch_${type}_length]
        set hold_body [expr {$type eq "n" ? "vss" : [dict get $bodies hold_side_p_body]}]
        set hold_body [string map [list mid mid_$type out out_$type] $hold_body]
        lappend lines "vt_$type top out_$type 0" "vp_$type top plain_$type 0"
        for {set i 1} {$i <= [dict get $fingers series]} {incr i} {
            lappend lines [maktee::char::instance $kit $device $width $length [list xin_$type$i in $gate mid_$type $rail]]
            lappend lines [maktee::char::instance $kit $device $width $length [list xhold_$type$i mid_$type $gate out_$type $hold_body]]
        }
        for {set i 1} {$i <= [dict get $fingers plain]} {incr i} {
            lappend lines [maktee::char::instance $kit $device $width $length [list xplain_$type$i in $gate plain_$type $rail]]
        }
        lappend vectors vt_$type#branch vp_$type#branch
    }
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=9" \
        "op" "wrdata check.data $vectors" ".endc"
    set data [sizer_ngspice $kit $corner "on-resistance of the switch halves" $lines]
    set result [dict create]
    foreach vector $vectors {
        dict set result [lindex [split $vector #] 0] [expr {1e-3 / [lindex [maktee::char::column $data $vector] 0]}]
    }
    return $result
}

case sizer.resistance_halves_sg13g2 {
    set sizes [maktee::sizes::read [file join $::root sizing hand_sg13g2.tcl]]
    set context [sg13g2_context]
    set design [design_of $sizes]
    set agnd [expr {[dict get $context corners tt vdd] / 2}]
    set halves [sg13g2_halves $sizes tt]
    set predicted [expr {[maktee::sizer::plain_resistance $context $design tt $agnd n] / 1e3}]
    check_factor "nmos half of the plain gate, kohm" [expr {[dict get $halves vp_n] / 1e3}] $predicted 1.1
    check_factor "nmos half of the T-switch, kohm" [expr {[dict get $halves vt_n] / 1e3}] $predicted 1.1
    set ratio [expr {[dict get $halves vt_n] / [dict get $halves vp_n]}]
    puts "  nmos half at tt: T-switch over plain [format %.4f $ratio]"
    check_within "nmos half, T-switch over plain" $ratio 1.0 0.1
    set plain [maktee::sizer::plain_resistance $context $design tt $agnd p]
    puts "  pmos half at tt: plain gate [format %.2f [expr {[dict get $halves vp_p] / 1e3}]] kohm\
        (sizer [format %.2f [expr {$plain / 1e3}]]), T-switch [format %.2f [expr {[dict get $halves vt_p] / 1e3}]] kohm,\
        T-switch over plain [format %.3f [expr {[dict get $halves vt_p] / [dict get $halves vp_p]}]]"
}
