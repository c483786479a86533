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

proc crossings_line {lines figure} {
    foreach line $lines {
        if {[dict get $line figure] eq $figure} {
            return $line
        }
    }
    error "no line of $figure"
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
            set run [file join [maktee::crossings::out $plan $crossing] spec $bench point]
            file mkdir $run
            write_text [file join $run run.log] [expr {[dict get $crossing name] eq "ff_low" ? $fallback : ""}]
        }
    }
    set fallbacks [maktee::crossings::read_fallbacks $plan]
    check_equal "ff_low" [dict get $fallbacks ff_low] {leakage 2 stack_leakage 2}
    check_equal "tt_27" [dict get $fallbacks tt_27] {leakage 0 stack_leakage 0}

    file delete [file join $folder ff_cold spec stack_leakage point run.log]
    check_error {maktee::crossings::read_fallbacks $plan} "crossing ff_cold: no ngspice log of bench stack_leakage under *"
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
    set fallbacks [no_fallbacks $plan]
    foreach {first second} {tt_27 ff_low ff_low tt_27} {
        set edited $results
        dict set edited $first track settle_ns 131
        dict set edited $second track settle_ns 130
        dict set edited $first sndr sndr_db 61
        dict set edited $second sndr sndr_db 62
        set lines [maktee::crossings::judge $plan $edited $fallbacks]
        check_equal "worst settle_ns" [dict get [crossings_line $lines settle_ns] worst] "$first 131"
        check_equal "worst sndr_db" [dict get [crossings_line $lines sndr_db] worst] "$first 61"
    }
}

case crossings.limits_just_past {
    set plan [crossings_plan]
    set results [crossings_results $plan]
    set fallbacks [no_fallbacks $plan]
    lassign [crossings_bounds $plan track settle_ns] -> most
    lassign [crossings_bounds $plan sndr sndr_db] least
    foreach {settle sndr missed} [list $most $least {} [expr {$most + 0.01}] [expr {$least - 0.01}] ff_low] {
        dict set results ff_low track settle_ns $settle
        dict set results ff_low sndr sndr_db $sndr
        set lines [maktee::crossings::judge $plan $results $fallbacks]
        check_equal "settle_ns $settle missed at" [dict get [crossings_line $lines settle_ns] missed] $missed
        check_equal "sndr_db $sndr missed at" [dict get [crossings_line $lines sndr_db] missed] $missed
    }
}

case crossings.ratio_only_above_floor {
    set plan [crossings_plan]
    set results [crossings_results $plan]
    set fallbacks [no_fallbacks $plan]
    lassign [crossings_bounds $plan leakage ratio] ratio_least
    lassign [crossings_bounds $plan leakage floor_margin] floor_least
    dict set results ss_cold leakage floor_margin 0.5

    dict set results ff_low leakage ratio [expr {$ratio_least - 0.01}]
    set lines [maktee::crossings::judge $plan $results $fallbacks]
    check_equal "ratio missed at" [dict get [crossings_line $lines ratio] missed] ff_low
    check_equal "ratio not formed at" [dict get [crossings_line $lines ratio] skipped] {tt_27 ss_cold ff_cold}
    dict set results ff_low leakage ratio $ratio_least
    check_equal "ratio at the limit missed at" [dict get [crossings_line [maktee::crossings::judge $plan $results $fallbacks] ratio] missed] {}

    dict set results ff_low leakage floor_margin [expr {$floor_least - 0.01}]
    dict set results ff_low leakage ratio 1
    set lines [maktee::crossings::judge $plan $results $fallbacks]
    check_equal "floor_margin missed at" [dict get [crossings_line $lines floor_margin] missed] ff_low
    check_equal "ratio below the floor missed at" [dict get [crossings_line $lines ratio] missed] {}
    check_equal "ratio not formed at" [dict get [crossings_line $lines ratio] skipped] {tt_27 ss_cold ff_low ff_cold}
}

# a crossing below the specification's temperature is not held to the floor margin,
# but a current above it gives a ratio
case crossings.cold_floor_margin {
    set plan [crossings_plan]
    set results [crossings_results $plan]
    set fallbacks [no_fallbacks $plan]
    lassign [crossings_bounds $plan leakage floor_margin] floor_least
    dict set results ss_cold leakage floor_margin [expr {$floor_least - 0.01}]
    dict set results ff_cold leakage floor_margin $floor_least
    dict set results ff_cold leakage ratio 7.65
    set lines [maktee::crossings::judge $plan $results $fallbacks]
    check_equal "floor_margin not judged at" [dict get [crossings_line $lines floor_margin] skipped] {tt_27 ss_cold ff_cold}
    check_equal "floor_margin missed at" [dict get [crossings_line $lines floor_margin] missed] {}
    check_equal "ratio not formed at" [dict get [crossings_line $lines ratio] skipped] {tt_27 ss_cold}
    check_equal "ratio missed at" [dict get [crossings_line $lines ratio] missed] ff_cold
}

case crossings.transient_sweep_fails {
    set plan [crossings_plan]
    set fallbacks [no_fallbacks $plan]
    dict set fallbacks ss_cold leakage 4
    dict set fallbacks ff_cold stack_leakage 1
    set lines [maktee::crossings::judge $plan [crossings_results $plan] $fallbacks]
    set line [crossings_line $lines stack_pa]
    check_equal "transient at" [dict get $line transient] ff_cold
    if {[lindex [dict get $line worst] 0] eq "ff_cold"} {
        error "the worst stack_pa is taken from a sweep with fallbacks"
    }
    check_equal "failures" [maktee::crossings::failures $lines] [list \
        "leakage at ss_cold fell back to transient operating points, so its figures (tswitch_pa, plain_pa, floor_pa, ratio, floor_margin) are no DC readings" \
        "stack_leakage at ff_cold fell back to transient operating points, so its figures (stack_pa) are no DC readings"]
}

# the generated table

case crossings.table {
    set plan [crossings_plan]
    set results [crossings_results $plan]
    set fallbacks [no_fallbacks $plan]
    dict set fallbacks ss_cold leakage 4
    set text [maktee::crossings::table $plan $results $fallbacks]
    check_equal "rebuilt table" [maktee::crossings::table $plan $results $fallbacks] $text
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
    }
    foreach {figure cells} {
        track.settle_ns {70.149 120.28 67.686 41.518 97.596 59.363 {120.28 (ss_cold)} met}
        leakage.ratio {{below floor} {0.5655 (transient op)} 32109 {below floor} 238.62 36706 {238.62 (ss_fast_passives)}}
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
    check_error {maktee::crossings::table $plan $results [no_fallbacks $plan]} "no figures of crossing ff_cold"
}
