# signoff sim output of the SKY130 study, captured from its six runs, stands in for the runs

proc crossings_plan {} {
    return [maktee::crossings::plan sky130 $::root]
}

proc crossings_log {name} {
    return [read_text [file join $::root tests cases crossings_sky130 $name.out]]
}

proc crossings_results {plan} {
    set results [dict create]
    foreach crossing [dict get $plan crossings] {
        set name [dict get $crossing name]
        dict set results $name [maktee::crossings::figures [crossings_log $name] $crossing]
    }
    return $results
}

proc no_fallbacks {plan} {
    set fallbacks [dict create]
    foreach crossing [dict get $plan crossings] {
        dict set fallbacks [dict get $crossing name] [dict create leakage 0 stack_leakage 0]
    }
    return $fallbacks
}

proc rc_sources {plan} {
    set sources [dict create]
    foreach crossing [dict get $plan crossings] {
        dict set sources [dict get $crossing name] [dict create leakage rc stack_leakage rc]
    }
    return $sources
}

# the sweeps of a crossing's schematic run, read from its captured rc run with each value doubled
proc schematic_figures {plan name} {
    set figures [maktee::crossings::figures [crossings_log $name] [maktee::crossings::crossing $plan $name] \
        {leakage stack_leakage}]
    dict for {bench values} $figures {
        dict for {key value} $values {
            dict set figures $bench $key [expr {2 * $value}]
        }
    }
    return $figures
}

proc crossings_line {lines figure} {
    foreach line $lines {
        if {[dict get $line figure] eq $figure} {
            return $line
        }
    }
    error "no line of $figure"
}

# the folder in which signoff sim runs a bench at a crossing, as in ss_temp_-40.0
proc run_folder {crossing} {
    set name [dict get $crossing corner]
    foreach {key value} [dict get $crossing at] {
        append name _${key}_[expr {double($value)}]
    }
    return $name
}

proc crossings_bounds {plan bench figure} {
    return [maktee::crossings::bounds [dict get [maktee::crossings::rows_of $plan $bench $figure] judged]]
}

# the log of a crossing with one line of a bench replaced
proc crossings_edited {name bench line} {
    set lines {}
    foreach old [split [crossings_log $name] \n] {
        if {[string match "$bench *: *" $old]} {
            if {$line ne ""} {
                lappend lines $line
            }
        } else {
            lappend lines $old
        }
    }
    return [join $lines \n]
}

# plan

case crossings.plan_sky130 {
    set plan [crossings_plan]
    set names [lmap crossing [dict get $plan crossings] {dict get $crossing name}]
    check_equal "crossings" $names {tt_27 ss_cold ff_low ff_cold ss_fast_passives ff_slow_passives}
    set low [maktee::crossings::crossing $plan ff_low]
    check_equal "ff_low changes" [dict get $low at] {vdd 1.62}
    check_equal "ff_low passives" [dict get $low passives] {res low cap low}
    set swapped [maktee::crossings::crossing $plan ss_fast_passives]
    check_equal "ss_fast_passives passives" [dict get $swapped passives] {res low cap low}
    check_equal "ss_fast_passives config" [dict get $swapped config] build/crossings/sky130/passives/th_sky130.toml
    check_equal "ss_cold command" [maktee::crossings::command $plan [maktee::crossings::crossing $plan ss_cold]] \
        {signoff sim signoff/th_sky130.toml track droop phases sndr held_error leakage stack_leakage --corner ss --at temp=-40 --samples 0 -j 1 --out build/crossings/sky130/ss_cold}
}

case crossings.plan_nokit_fails {
    check_error {maktee::crossings::plan nokit $::root} "maktee knows no kit nokit*"
}

set crossings_limits [join {
    {kit = "sky130"}
    {[[corner]]}
    {name = "ss"}
    {res = "high"}
    {cap = "high"}
    {[[corner]]}
    {name = "tt"}
    {[[corner]]}
    {cap = "low"}
    {name = "ff"}
    {res = "low"}
    {[[spec]]}
    {name = "droop"}
} \n]

case crossings.swap_passives {
    set text [maktee::crossings::swap_passives $::crossings_limits ss ff]
    set expected [string map {{res = "high"} {res = "low"} {cap = "high"} {cap = "low"}
        {cap = "low"} {cap = "high"} {res = "low"} {res = "high"}} $::crossings_limits]
    check_equal "swapped limits" $text $expected
    check_equal "swapped back" [maktee::crossings::swap_passives $text ss ff] $::crossings_limits
}

case crossings.swap_without_passives_fails {
    check_error {maktee::crossings::swap_passives $::crossings_limits ss tt} "corner tt of the limits file sets no passive corner"
    check_error {maktee::crossings::swap_passives $::crossings_limits ss sf} "the limits file gives 0 corners named sf"
    set text [string map {{res = "low"} {}} $::crossings_limits]
    check_error {maktee::crossings::swap_passives $text ss ff} "corners ss and ff * do not set the same passive corners"
}

# reading the runs

case crossings.read_captured {
    set plan [crossings_plan]
    set figures [maktee::crossings::figures [crossings_log ss_cold] [maktee::crossings::crossing $plan ss_cold]]
    check_equal "settle_ns" [dict get $figures track settle_ns] 120.28
    check_equal "floor_margin" [dict get $figures leakage floor_margin] 8.0296e+06
    check_equal "stack_pa" [dict get $figures stack_leakage stack_pa] 0.00044409
}

# tt_27 missed leakage_floor, so its signoff sim exited with 1
case crossings.missed_row_read {
    set plan [crossings_plan]
    set text [crossings_log tt_27]
    if {![regexp -line {^row leakage_floor, missed} $text]} {
        error "the captured tt_27 run misses no row"
    }
    set figures [maktee::crossings::figures $text [maktee::crossings::crossing $plan tt_27]]
    check_equal "floor_margin" [dict get $figures leakage floor_margin] 0.41975
}

case crossings.missing_log_fails {
    set plan [crossings_plan]
    check_error {maktee::crossings::read_run [file join $::root tests cases crossings_sky130 absent.out] \
        [maktee::crossings::crossing $plan ff_cold]} "no log */absent.out, so crossing ff_cold did not run"
}

case crossings.unfinished_run_fails {
    set plan [crossings_plan]
    set text [string map {"Not a sign-off." "Traceback"} [crossings_log ff_low]]
    check_error {maktee::crossings::figures $text [maktee::crossings::crossing $plan ff_low]} \
        "crossing ff_low: signoff sim did not finish, its log ends with 'Traceback*'"
}

case crossings.garbled_figure_fails {
    set plan [crossings_plan]
    set crossing [maktee::crossings::crossing $plan ss_cold]
    set text [string map {settle_ns=120.28 settle_ns=120.2B} [crossings_log ss_cold]]
    check_error {maktee::crossings::figures $text $crossing} \
        "crossing ss_cold: bench track printed settle_ns=120.2B at ss temp=-40, not a number"
    set text [string map {settle_ns=120.28 {settle_ns 120.28}} [crossings_log ss_cold]]
    check_error {maktee::crossings::figures $text $crossing} "crossing ss_cold: cannot read 'settle_ns 120.28'*"
    set text [string map {sndr_db=64.057 sndr_db=none} [crossings_log ss_cold]]
    check_error {maktee::crossings::figures $text $crossing} "*sndr printed sndr_db=none *, not a number"
}

case crossings.bench_printed_nothing_fails {
    set plan [crossings_plan]
    set crossing [maktee::crossings::crossing $plan ff_cold]
    check_error {maktee::crossings::figures [crossings_edited ff_cold sndr ""] $crossing} \
        "crossing ff_cold: bench sndr printed nothing at ff temp=-40"
    set line "sndr ff temp=-40.0: no line 'name = number' was printed"
    check_error {maktee::crossings::figures [crossings_edited ff_cold sndr $line] $crossing} \
        "crossing ff_cold: bench sndr printed no figure at ff temp=-40: no line*"
    set line "sndr ff temp=-40.0: ngspice exited with status 1; see build/crossings/sky130/ff_cold/spec/sndr/run.log"
    check_error {maktee::crossings::figures [crossings_edited ff_cold sndr $line] $crossing} \
        "crossing ff_cold: bench sndr printed no figure at ff temp=-40: ngspice exited*"
    set line "droop ff temp=-40.0: droop_mv=0.00055748, stack_droop_mv=0.107, input_move_mv=0.046977"
    check_error {maktee::crossings::figures [crossings_edited ff_cold droop $line] $crossing} \
        "crossing ff_cold: bench droop printed no plain_droop_mv at ff temp=-40"
}

# a row with conditions of its own adds lines of the bench at other conditions
case crossings.other_conditions_ignored {
    set plan [crossings_plan]
    set crossing [maktee::crossings::crossing $plan ss_fast_passives]
    set text [string map {"\nheld_error ss:" "\nsndr ss temp=-40: sndr_db=11.5\nheld_error ss:"} \
        [crossings_log ss_fast_passives]]
    check_equal "sndr_db" [dict get [maktee::crossings::figures $text $crossing] sndr sndr_db] 67.828
    set text [string map {"\nheld_error ss:" "\nsndr ss: sndr_db=11.5\nheld_error ss:"} \
        [crossings_log ss_fast_passives]]
    check_error {maktee::crossings::figures $text $crossing} "crossing ss_fast_passives: bench sndr printed 2 lines at ss"
}

case crossings.transient_points {
    set text [read_text [file join $::root tests cases crossings_transient.out]]
    check_equal "fallbacks" [maktee::crossings::transient_points $text] 2
    check_equal "without" [maktee::crossings::transient_points [string map {"Transient op" "Dynamic gmin"} $text]] 0
}

case crossings.fallbacks_read {
    set folder [test_folder]
    set plan [dict replace [crossings_plan] folder $folder]
    set fallback [read_text [file join $::root tests cases crossings_transient.out]]
    foreach crossing [dict get $plan crossings] {
        foreach bench {leakage stack_leakage} {
            set run [file join [maktee::crossings::out $plan $crossing] spec $bench [run_folder $crossing]]
            file mkdir $run
            write_text [file join $run run.log] [expr {[dict get $crossing name] eq "ff_low" ? $fallback : ""}]
        }
    }
    set fallbacks [maktee::crossings::read_fallbacks $plan]
    check_equal "ff_low" [dict get $fallbacks ff_low] {leakage 2 stack_leakage 2}
    check_equal "tt_27" [dict get $fallbacks tt_27] {leakage 0 stack_leakage 0}

    # a run at a row's own conditions beside the crossing's is not the crossing's
    set other [file join $folder tt_27 spec leakage tt_temp_-40_vdd_1.08]
    file mkdir $other
    write_text [file join $other run.log] $fallback
    check_equal "tt_27 beside a row's run" [dict get [maktee::crossings::read_fallbacks $plan] tt_27] {leakage 0 stack_leakage 0}

    file delete [file join $folder ff_cold spec stack_leakage ff_temp_-40.0 run.log]
    check_error {maktee::crossings::read_fallbacks $plan} \
        "crossing ff_cold: 0 ngspice logs of bench stack_leakage at ff temp=-40 under *, where one is expected"
}

case crossings.folder_matches {
    set plan [crossings_plan]
    set cold [maktee::crossings::crossing $plan ss_cold]
    set passives [maktee::crossings::crossing $plan ss_fast_passives]
    check_equal "ss_temp_-40.0" [maktee::crossings::folder_matches ss_temp_-40.0 $cold] 1
    check_equal "ss_temp_-40" [maktee::crossings::folder_matches ss_temp_-40 $cold] 1
    check_equal "ss" [maktee::crossings::folder_matches ss $cold] 0
    check_equal "ss_temp_-40_vdd_1.62" [maktee::crossings::folder_matches ss_temp_-40_vdd_1.62 $cold] 0
    check_equal "ff_temp_-40.0" [maktee::crossings::folder_matches ff_temp_-40.0 $cold] 0
    check_equal "ss_temp" [maktee::crossings::folder_matches ss_temp $cold] 0
    check_equal "passives ss" [maktee::crossings::folder_matches ss $passives] 1
    check_equal "passives ss_temp_-40" [maktee::crossings::folder_matches ss_temp_-40 $passives] 0
}

# judging

case crossings.worst_both_orders {
    check_equal "greatest" [maktee::crossings::worst {a 1.5 b 2.5} greatest] {b 2.5}
    check_equal "greatest, reversed" [maktee::crossings::worst {b 2.5 a 1.5} greatest] {b 2.5}
    check_equal "least" [maktee::crossings::worst {a 1.5 b 2.5} least] {a 1.5}
    check_equal "least, reversed" [maktee::crossings::worst {b 2.5 a 1.5} least] {a 1.5}
    check_equal "first of equal" [maktee::crossings::worst {b 2.5 a 2.5} greatest] {b 2.5}
    check_error {maktee::crossings::worst {} least} "no value to pick the least from"
}

case crossings.worst_crossing_both_orders {
    set plan [crossings_plan]
    set results [crossings_results $plan]
    set sources [rc_sources $plan]
    foreach {first second} {tt_27 ff_low ff_low tt_27} {
        set edited $results
        dict set edited $first track settle_ns 131
        dict set edited $second track settle_ns 130
        dict set edited $first sndr sndr_db 61
        dict set edited $second sndr sndr_db 62
        set lines [maktee::crossings::judge $plan $edited $sources]
        check_equal "worst settle_ns" [dict get [crossings_line $lines settle_ns] worst] "$first 131"
        check_equal "worst sndr_db" [dict get [crossings_line $lines sndr_db] worst] "$first 61"
    }
}

case crossings.limits_just_past {
    set plan [crossings_plan]
    set results [crossings_results $plan]
    set sources [rc_sources $plan]
    lassign [crossings_bounds $plan track settle_ns] -> most
    lassign [crossings_bounds $plan sndr sndr_db] least
    foreach {settle sndr missed} [list $most $least {} [expr {$most + 0.01}] [expr {$least - 0.01}] ff_low] {
        dict set results ff_low track settle_ns $settle
        dict set results ff_low sndr sndr_db $sndr
        set lines [maktee::crossings::judge $plan $results $sources]
        check_equal "settle_ns $settle missed at" [dict get [crossings_line $lines settle_ns] missed] $missed
        check_equal "sndr_db $sndr missed at" [dict get [crossings_line $lines sndr_db] missed] $missed
    }
}

case crossings.ratio_only_above_floor {
    set plan [crossings_plan]
    set results [crossings_results $plan]
    set sources [rc_sources $plan]
    lassign [crossings_bounds $plan leakage ratio] ratio_least
    lassign [crossings_bounds $plan leakage floor_margin] floor_least
    dict set results ss_cold leakage floor_margin 0.5

    dict set results ff_low leakage ratio [expr {$ratio_least - 0.01}]
    set lines [maktee::crossings::judge $plan $results $sources]
    check_equal "ratio missed at" [dict get [crossings_line $lines ratio] missed] ff_low
    check_equal "ratio not formed at" [dict get [crossings_line $lines ratio] skipped] {tt_27 ss_cold ff_cold}
    dict set results ff_low leakage ratio $ratio_least
    check_equal "ratio at the limit missed at" [dict get [crossings_line [maktee::crossings::judge $plan $results $sources] ratio] missed] {}

    dict set results ff_low leakage floor_margin [expr {$floor_least - 0.01}]
    dict set results ff_low leakage ratio 1
    set lines [maktee::crossings::judge $plan $results $sources]
    check_equal "floor_margin missed at" [dict get [crossings_line $lines floor_margin] missed] ff_low
    check_equal "ratio below the floor missed at" [dict get [crossings_line $lines ratio] missed] {}
    check_equal "ratio not formed at" [dict get [crossings_line $lines ratio] skipped] {tt_27 ss_cold ff_low ff_cold}
}

# a crossing below the specification's temperature is not held to the floor margin,
# but a current above it gives a ratio
case crossings.cold_floor_margin {
    set plan [crossings_plan]
    set results [crossings_results $plan]
    set sources [rc_sources $plan]
    lassign [crossings_bounds $plan leakage floor_margin] floor_least
    dict set results ss_cold leakage floor_margin [expr {$floor_least - 0.01}]
    dict set results ff_cold leakage floor_margin $floor_least
    dict set results ff_cold leakage ratio 7.65
    set lines [maktee::crossings::judge $plan $results $sources]
    check_equal "floor_margin not judged at" [dict get [crossings_line $lines floor_margin] skipped] {tt_27 ss_cold ff_cold}
    check_equal "floor_margin missed at" [dict get [crossings_line $lines floor_margin] missed] {}
    check_equal "ratio not formed at" [dict get [crossings_line $lines ratio] skipped] {tt_27 ss_cold}
    check_equal "ratio missed at" [dict get [crossings_line $lines ratio] missed] ff_cold
}

case crossings.transient_sweep_fails {
    set plan [crossings_plan]
    set sources [rc_sources $plan]
    dict set sources ss_cold leakage transient
    dict set sources ff_cold stack_leakage transient
    set lines [maktee::crossings::judge $plan [crossings_results $plan] $sources]
    set line [crossings_line $lines stack_pa]
    check_equal "transient at" [dict get $line transient] ff_cold
    if {[lindex [dict get $line worst] 0] eq "ff_cold"} {
        error "the worst stack_pa is taken from a sweep with fallbacks"
    }
    check_equal "failures" [maktee::crossings::failures $lines] [list \
        "leakage at ss_cold fell back to transient operating points on the rc extraction and on the schematic, so its figures (tswitch_pa, plain_pa, floor_pa, ratio, floor_margin) are no DC readings" \
        "stack_leakage at ff_cold fell back to transient operating points on the rc extraction and on the schematic, so its figures (stack_pa) are no DC readings"]
    dict set sources ff_cold stack_leakage dc
    check_error {maktee::crossings::judge $plan [crossings_results $plan] $sources} \
        "crossing ff_cold: bench stack_leakage has the unknown source 'dc'"
    dict unset sources ff_cold stack_leakage
    check_error {maktee::crossings::judge $plan [crossings_results $plan] $sources} \
        "no source of bench stack_leakage for crossing ff_cold"
}

# schematic stand-in

case crossings.schematic_command {
    set plan [crossings_plan]
    check_equal "ss_cold" [maktee::crossings::schematic_command $plan [maktee::crossings::crossing $plan ss_cold]] \
        {signoff sim signoff/th_sky130.toml leakage stack_leakage --corner ss --at temp=-40 --schematic --samples 0 -j 1 --out build/crossings/sky130/ss_cold_schematic}
    check_equal "log" [maktee::crossings::schematic_log $plan [maktee::crossings::crossing $plan ss_cold]] \
        build/crossings/sky130/ss_cold_schematic.log
}

case crossings.schematic_run_read {
    set plan [crossings_plan]
    set crossing [maktee::crossings::crossing $plan ss_cold]
    set figures [maktee::crossings::figures [crossings_log ss_cold] $crossing {leakage stack_leakage}]
    check_equal "benches" [dict keys $figures] {leakage stack_leakage}
    check_equal "stack_pa" [dict get $figures stack_leakage stack_pa] 0.00044409
    check_error {maktee::crossings::figures [crossings_edited ss_cold stack_leakage ""] $crossing {leakage stack_leakage}} \
        "crossing ss_cold: bench stack_leakage printed nothing at ss temp=-40"
    check_error {maktee::crossings::read_run [file join $::root tests cases crossings_sky130 absent_schematic.out] \
        $crossing {leakage stack_leakage}} "no log */absent_schematic.out, so crossing ss_cold did not run"
}

case crossings.schematic_stands_in {
    set plan [crossings_plan]
    set results [crossings_results $plan]
    set fallbacks [no_fallbacks $plan]
    set schematic [dict create]
    foreach crossing [dict get $plan crossings] {
        set name [dict get $crossing name]
        dict set schematic $name [schematic_figures $plan $name]
    }
    set schematic_fallbacks [no_fallbacks $plan]
    dict set fallbacks tt_27 stack_leakage 2
    dict set fallbacks ss_cold stack_leakage 27
    dict set schematic_fallbacks ss_cold stack_leakage 1
    dict set fallbacks ff_cold leakage 3
    lassign [maktee::crossings::stand_in $plan $results $fallbacks $schematic $schematic_fallbacks] stood sources
    check_equal "tt_27 sources" [dict get $sources tt_27] {leakage rc stack_leakage schematic}
    check_equal "ss_cold sources" [dict get $sources ss_cold] {leakage rc stack_leakage transient}
    check_equal "ff_cold sources" [dict get $sources ff_cold] {leakage schematic stack_leakage rc}
    check_equal "tt_27 stack_pa" [dict get $stood tt_27 stack_leakage stack_pa] \
        [expr {2 * [dict get $results tt_27 stack_leakage stack_pa]}]
    check_equal "tt_27 tswitch_pa" [dict get $stood tt_27 leakage tswitch_pa] [dict get $results tt_27 leakage tswitch_pa]
    check_equal "ff_cold ratio" [dict get $stood ff_cold leakage ratio] [expr {2 * [dict get $results ff_cold leakage ratio]}]
    check_equal "ss_cold stack_pa" [dict get $stood ss_cold stack_leakage stack_pa] [dict get $results ss_cold stack_leakage stack_pa]

    set lines [maktee::crossings::judge $plan $stood $sources]
    set line [crossings_line $lines stack_pa]
    check_equal "schematic at" [dict get $line schematic] tt_27
    check_equal "transient at" [dict get $line transient] ss_cold
    check_equal "status" [maktee::crossings::status $line] "printed; schematic at tt_27; no DC reading at ss_cold"

    dict unset schematic tt_27 stack_leakage
    lassign [maktee::crossings::stand_in $plan $results $fallbacks $schematic $schematic_fallbacks] stood sources
    check_equal "no schematic figures" [dict get $sources tt_27 stack_leakage] transient
    dict unset fallbacks tt_27 stack_leakage
    check_error {maktee::crossings::stand_in $plan $results $fallbacks $schematic $schematic_fallbacks} \
        "no ngspice logs of bench stack_leakage read for crossing tt_27"
}

case crossings.schematic_fallbacks_read {
    set folder [test_folder]
    set plan [dict replace [crossings_plan] folder $folder]
    set fallback [read_text [file join $::root tests cases crossings_transient.out]]
    foreach crossing [dict get $plan crossings] {
        foreach run [list [maktee::crossings::out $plan $crossing] [maktee::crossings::schematic_out $plan $crossing]] {
            foreach bench {leakage stack_leakage} {
                set point [file join $run spec $bench [run_folder $crossing]]
                file mkdir $point
                set fell [expr {[dict get $crossing name] eq "tt_27" && [string match *_schematic $run]}]
                write_text [file join $point run.log] [expr {$fell ? $fallback : ""}]
            }
        }
    }
    check_equal "rc tt_27" [dict get [maktee::crossings::read_fallbacks $plan] tt_27] {leakage 0 stack_leakage 0}
    check_equal "schematic tt_27" [dict get [maktee::crossings::read_fallbacks $plan 1] tt_27] {leakage 2 stack_leakage 2}
    file delete [file join $folder ss_cold_schematic spec leakage ss_temp_-40.0 run.log]
    check_error {maktee::crossings::read_fallbacks $plan 1} "crossing ss_cold: 0 ngspice logs of bench leakage at ss temp=-40 under *ss_cold_schematic*"
}

# rows of their own conditions

proc cold_ratio_row {corners at} {
    return [dict create name leakage_ratio_cold figure leakage.ratio min 20 cell th_tswitch corners $corners at $at]
}

case crossings.row_covers {
    set plan [crossings_plan]
    set cold [maktee::crossings::crossing $plan ff_cold]
    set low [maktee::crossings::crossing $plan ff_low]
    set passives [maktee::crossings::crossing $plan ff_slow_passives]
    check_equal "ff at -40 covers ff_cold" [maktee::crossings::row_covers $plan [cold_ratio_row ff {temp -40}] $cold] 1
    check_equal "a list of temperatures" [maktee::crossings::row_covers $plan [cold_ratio_row {ss ff} {temp {-40 125}}] $cold] 1
    check_equal "ss at -40" [maktee::crossings::row_covers $plan [cold_ratio_row ss {temp -40}] $cold] 0
    check_equal "ff at -39" [maktee::crossings::row_covers $plan [cold_ratio_row ff {temp -39}] $cold] 0
    check_equal "ff at -40 and 1.62 V" [maktee::crossings::row_covers $plan [cold_ratio_row ff {temp -40 vdd 1.62}] $cold] 0
    check_equal "ff_low" [maktee::crossings::row_covers $plan [cold_ratio_row ff {temp -40}] $low] 0
    check_equal "ff without at, swapped passives" [maktee::crossings::row_covers $plan [cold_ratio_row ff {}] $passives] 0
    set sampled [dict replace [cold_ratio_row ff {temp -40}] samples 8]
    check_equal "with samples" [maktee::crossings::row_covers $plan $sampled $cold] 0
}

case crossings.missed_figure_kept_by_row {
    set plan [crossings_plan]
    set results [crossings_results $plan]
    set sources [rc_sources $plan]
    lassign [crossings_bounds $plan leakage ratio] least
    dict set results ss_cold leakage floor_margin 0.5
    dict set results ff_cold leakage floor_margin 72
    dict set results ff_cold leakage ratio [expr {$least - 0.01}]
    dict set results ff_low leakage ratio [expr {$least - 0.01}]

    set lines [maktee::crossings::judge $plan $results $sources]
    check_equal "without the row" [llength [maktee::crossings::failures $lines]] 2

    dict lappend plan rows [cold_ratio_row ff {temp -40}]
    set lines [maktee::crossings::judge $plan $results $sources]
    set line [crossings_line $lines ratio]
    check_equal "missed at" [dict get $line missed] {ff_low ff_cold}
    check_equal "kept" [dict get $line kept] {ff_cold leakage_ratio_cold}
    check_equal "failures" [maktee::crossings::failures $lines] [list "leakage.ratio at ff_low is [expr {$least - 0.01}], at least $least"]
    check_equal "kept figures" [maktee::crossings::kept $lines] \
        [list "leakage.ratio at ff_cold is [expr {$least - 0.01}], at least $least, kept as row leakage_ratio_cold"]
    check_equal "status" [maktee::crossings::status $line] \
        "missed at ff_low, ff_cold (kept as row leakage_ratio_cold); not formed at tt_27, ss_cold"

    set stretch [dict replace [cold_ratio_row ff {temp -40}] stretch 1]
    dict set plan rows [lreplace [dict get $plan rows] end end $stretch]
    check_equal "a stretch row keeps nothing" [llength [maktee::crossings::failures [maktee::crossings::judge $plan $results $sources]]] 2
}

# the generated table

case crossings.table {
    set plan [crossings_plan]
    set results [crossings_results $plan]
    set sources [rc_sources $plan]
    dict set sources ss_cold leakage transient
    dict set sources ff_cold stack_leakage schematic
    set text [maktee::crossings::table $plan $results $sources]
    check_equal "rebuilt table" [maktee::crossings::table $plan $results $sources] $text
    set lines [split $text \n]
    if {![string match "<!-- generated by bin/crossings sky130 *make crossings KIT=sky130; do not edit -->" [lindex $lines 0]]} {
        error "first line '[lindex $lines 0]' does not name the generator"
    }
    if {[string first $::root $text] >= 0} {
        error "the table holds the absolute path $::root"
    }
    foreach crossing [dict get $plan crossings] {
        if {[string first "`[maktee::crossings::command $plan $crossing]`" $text] < 0} {
            error "the table does not give the command of [dict get $crossing name]"
        }
        if {[string first "`[maktee::crossings::schematic_command $plan $crossing]`" $text] < 0} {
            error "the table does not give the schematic command of [dict get $crossing name]"
        }
    }
    foreach {figure cells} {
        track.settle_ns {70.149 120.28 67.686 41.518 97.596 59.363 {120.28 (ss_cold)} met}
        leakage.ratio {{below floor} {0.5655 (transient op)} 32109 {below floor} 238.62 36706 {238.62 (ss_fast_passives)}}
        stack_leakage.stack_pa {69.627 0.00044409 24845 {85857 (schematic)} 162.9 25938 {85857 (ff_cold)}}
    } {
        set row [lsearch -inline -glob $lines "| $figure |*"]
        set found [lrange [lmap cell [split $row |] {string trim $cell}] 4 end-1]
        if {[lrange $found 0 [llength $cells]-1] ne $cells} {
            error "row $figure reads '$found' where '$cells' is expected first"
        }
    }
}

case crossings.table_missing_crossing_fails {
    set plan [crossings_plan]
    set results [crossings_results $plan]
    dict unset results ff_cold
    check_error {maktee::crossings::table $plan $results [rc_sources $plan]} "no figures of crossing ff_cold"
}
