namespace eval maktee::crossings {
    variable benches {track droop phases sndr held_error leakage stack_leakage}

    # figure, bench, unit and the direction in which the figure is worse
    variable figures {
        {settle_ns track ns greatest}
        {droop_mv droop mV greatest}
        {plain_droop_mv droop mV greatest}
        {stack_droop_mv droop mV greatest}
        {input_move_mv droop mV greatest}
        {nonoverlap_ns phases ns least}
        {hold_delay_ns phases ns greatest}
        {sndr_db sndr dB least}
        {held_error_bow_mv held_error mV greatest}
        {predicted_sndr_db held_error dB least}
        {tswitch_pa leakage pA greatest}
        {plain_pa leakage pA greatest}
        {stack_pa stack_leakage pA greatest}
        {floor_pa leakage pA greatest}
        {ratio leakage {} least}
        {floor_margin leakage {} least}
    }

    variable cold -40
    variable sweeps {leakage stack_leakage}
    variable room 27
    variable passive_keys {res cap hbt}
}

# crossings of a kit's operating range, from its sign-off configuration and limits file
proc maktee::crossings::plan {kit root} {
    variable cold
    variable room
    maktee::kits::devices $kit

    set config_path signoff/th_$kit.toml
    if {![file isfile [file join $root $config_path]]} {
        error "no configuration $config_path for kit $kit"
    }
    set top [maktee::config::read [file join $root $config_path]]
    if {![dict exists $top include]} {
        error "configuration $config_path includes no limits file"
    }
    set config [maktee::config::read_with_include [file join $root $config_path] $root]
    set corners [dict create]
    foreach corner [expr {[dict exists $config corner] ? [dict get $config corner] : {}}] {
        dict set corners [dict get $corner name] $corner
    }
    foreach name {tt ss ff} {
        if {![dict exists $corners $name]} {
            error "the limits file [dict get $top include] has no corner $name"
        }
        foreach key {process vdd temp} {
            if {![dict exists $corners $name $key]} {
                error "corner $name of the limits file [dict get $top include] gives no $key"
            }
        }
    }
    set slow [passives $corners ss]
    set fast [passives $corners ff]
    if {![llength $slow] || [lsort [dict keys $slow]] ne [lsort [dict keys $fast]]} {
        error "corners ss and ff of the limits file [dict get $top include] do not set the same passive corners"
    }
    if {$slow eq $fast} {
        error "corners ss and ff of the limits file [dict get $top include] set the same passive corners"
    }

    set folder build/crossings/$kit
    set copy [file join $folder passives th_$kit.toml]
    set low [dict get $corners ss vdd]
    set crossings {}
    foreach {name corner at path own floor} [list \
            tt_27 tt [list temp $room] $config_path tt 1 \
            ss_cold ss [list temp $cold] $config_path ss 1 \
            ff_low ff [list vdd $low] $config_path ff 0 \
            ff_cold ff [list temp $cold] $config_path ff 1 \
            ss_fast_passives ss {} $copy ff 0 \
            ff_slow_passives ff {} $copy ss 0] {
        set conditions [dict merge [dict create vdd [dict get $corners $corner vdd] \
            temp [dict get $corners $corner temp]] $at]
        lappend crossings [dict create name $name corner $corner at $at config $path floor $floor \
            process [dict get $corners $corner process] vdd [dict get $conditions vdd] \
            temp [dict get $conditions temp] passives [passives $corners $own]]
    }
    return [dict create kit $kit config $config_path limits [dict get $top include] \
        folder $folder copy $copy copy_limits [file join $folder passives th_$kit.limits.toml] \
        rows [expr {[dict exists $config spec] ? [dict get $config spec] : {}}] \
        slow $slow fast $fast crossings $crossings]
}

proc maktee::crossings::passives {corners name} {
    variable passive_keys
    set result [dict create]
    foreach key $passive_keys {
        if {[dict exists $corners $name $key]} {
            dict set result $key [dict get $corners $name $key]
        }
    }
    return $result
}

proc maktee::crossings::passives_text {passives} {
    if {![dict size $passives]} {
        return typical
    }
    return [join [lmap {key value} $passives {string cat "$key $value"}] ", "]
}

# the limits text with the passive corners of two [[corner]] entries exchanged
proc maktee::crossings::swap_passives {text first second} {
    variable passive_keys
    set lines [split $text \n]
    set block -1
    set names [dict create]
    set found [dict create]
    set index 0
    foreach line $lines {
        if {[regexp {^\s*\[\[\s*(\w+)\s*\]\]} $line -> kind]} {
            incr block
            set corner_block [expr {$kind eq "corner"}]
        } elseif {[regexp {^\s*\[} $line]} {
            set corner_block 0
        } elseif {$block >= 0 && $corner_block} {
            if {[regexp {^\s*name\s*=\s*"([^"]*)"} $line -> name]} {
                dict set names $block $name
            } elseif {[regexp {^\s*(\w+)\s*=\s*"([^"]*)"} $line -> key value] && $key in $passive_keys} {
                dict set found $block $key [list $index $value]
            }
        }
        incr index
    }

    set sides {}
    foreach name [list $first $second] {
        set blocks [lmap {block corner} $names {expr {$corner eq $name ? $block : [continue]}}]
        if {[llength $blocks] != 1} {
            error "the limits file gives [llength $blocks] corners named $name"
        }
        set block [lindex $blocks 0]
        if {![dict exists $found $block]} {
            error "corner $name of the limits file sets no passive corner"
        }
        lappend sides [dict get $found $block]
    }
    lassign $sides one two
    if {[lsort [dict keys $one]] ne [lsort [dict keys $two]]} {
        error "corners $first and $second of the limits file do not set the same passive corners"
    }
    dict for {key place} $one {
        lassign $place first_line first_value
        lassign [dict get $two $key] second_line second_value
        lset lines $first_line [string map [list "\"$first_value\"" "\"$second_value\""] [lindex $lines $first_line]]
        lset lines $second_line [string map [list "\"$second_value\"" "\"$first_value\""] [lindex $lines $second_line]]
    }
    return [join $lines \n]
}

# the copy of the configuration that the passive crossings run, paths relative to root
proc maktee::crossings::write_passives {plan root} {
    set source [maktee::read_text [file join $root [dict get $plan config]]]
    set include "include = \"[dict get $plan limits]\""
    set at [lsearch -all [split $source \n] $include]
    if {[llength $at] != 1} {
        error "configuration [dict get $plan config] does not give '$include' on one line"
    }
    set limits [swap_passives [maktee::read_text [file join $root [dict get $plan limits]]] ss ff]
    set lines [split $source \n]
    lset lines [lindex $at 0] "include = \"[dict get $plan copy_limits]\""

    file mkdir [file join $root [file dirname [dict get $plan copy]]]
    maktee::write_text [file join $root [dict get $plan copy_limits]] $limits
    maktee::write_text [file join $root [dict get $plan copy]] [join $lines \n]
}

proc maktee::crossings::crossing {plan name} {
    foreach crossing [dict get $plan crossings] {
        if {[dict get $crossing name] eq $name} {
            return $crossing
        }
    }
    error "kit [dict get $plan kit] has no crossing $name"
}

proc maktee::crossings::out {plan crossing} {
    return [file join [dict get $plan folder] [dict get $crossing name]]
}

proc maktee::crossings::log {plan crossing} {
    return [out $plan $crossing].log
}

proc maktee::crossings::schematic_out {plan crossing} {
    return [out $plan $crossing]_schematic
}

proc maktee::crossings::schematic_log {plan crossing} {
    return [schematic_out $plan $crossing].log
}

# one run of every bench at the crossing, on one core so that the command is the same for any JOBS
proc maktee::crossings::command {plan crossing} {
    variable benches
    return [list signoff sim [dict get $crossing config] {*}$benches {*}[conditions $crossing] \
        --samples 0 -j 1 --out [out $plan $crossing]]
}

proc maktee::crossings::conditions {crossing} {
    set options [list --corner [dict get $crossing corner]]
    foreach {key value} [dict get $crossing at] {
        lappend options --at $key=$value
    }
    return $options
}

# the sweeps again on the schematic, which stand in where the rc extraction finds no DC point
proc maktee::crossings::schematic_command {plan crossing} {
    variable sweeps
    return [list signoff sim [dict get $crossing config] {*}$sweeps {*}[conditions $crossing] \
        --schematic --samples 0 -j 1 --out [schematic_out $plan $crossing]]
}

# reading the runs

proc maktee::crossings::read_run {path crossing {benches {}}} {
    if {![file isfile $path]} {
        error "no log $path, so crossing [dict get $crossing name] did not run"
    }
    return [figures [maktee::read_text $path] $crossing $benches]
}

proc maktee::crossings::condition_text {crossing} {
    return [join [concat [dict get $crossing corner] [lmap {key value} [dict get $crossing at] {
        string cat $key = $value
    }]]]
}

# a label such as "ss temp=-40.0" names the crossing's corner and exactly its changes
proc maktee::crossings::label_matches {label crossing} {
    set words [split [string trim $label] " "]
    if {[lindex $words 0] ne [dict get $crossing corner]} {
        return 0
    }
    set changes [dict create]
    foreach word [lrange $words 1 end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> key value] || ![maktee::decimal $value]} {
            return 0
        }
        dict set changes $key $value
    }
    set wanted [dict get $crossing at]
    if {[lsort [dict keys $changes]] ne [lsort [dict keys $wanted]]} {
        return 0
    }
    dict for {key value} $wanted {
        if {abs([dict get $changes $key] - $value) > 1e-9 * max(1.0, abs($value))} {
            return 0
        }
    }
    return 1
}

# the figures that signoff sim printed for each bench at the crossing's own conditions;
# a row missed is no fault of the run, so the exit status is not read
proc maktee::crossings::figures {text crossing {benches {}}} {
    variable figures
    if {![llength $benches]} {
        set benches $maktee::crossings::benches
    }
    set name [dict get $crossing name]
    set lines [split [string trimright $text \n] \n]
    if {![llength [lsearch -all -regexp $lines {^Not a sign-off\.}]]} {
        error "crossing $name: signoff sim did not finish, its log ends with '[string trim [lindex $lines end]]'"
    }

    set where [condition_text $crossing]
    set results [dict create]
    foreach bench $benches {
        set matching {}
        foreach line $lines {
            if {[regexp {^(\w+) ([^:]+): (.*)$} $line -> printed label rest] && $printed eq $bench
                    && [label_matches $label $crossing]} {
                lappend matching $rest
            }
        }
        if {![llength $matching]} {
            error "crossing $name: bench $bench printed nothing at $where"
        }
        if {[llength $matching] > 1} {
            error "crossing $name: bench $bench printed [llength $matching] lines at $where"
        }
        set rest [lindex $matching 0]
        if {![regexp {^\w+=} $rest]} {
            error "crossing $name: bench $bench printed no figure at $where: $rest"
        }
        set values [dict create]
        foreach pair [split $rest ,] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> key value]} {
                error "crossing $name: cannot read '[string trim $pair]' of bench $bench at $where"
            }
            if {![maktee::decimal $value]} {
                error "crossing $name: bench $bench printed $key=$value at $where, not a number"
            }
            if {[dict exists $values $key]} {
                error "crossing $name: bench $bench printed $key twice at $where"
            }
            dict set values $key $value
        }
        foreach entry $figures {
            lassign $entry figure figure_bench
            if {$figure_bench eq $bench && ![dict exists $values $figure]} {
                error "crossing $name: bench $bench printed no $figure at $where"
            }
        }
        dict set results $bench $values
    }
    return $results
}

proc maktee::crossings::read_runs {plan} {
    set results [dict create]
    foreach crossing [dict get $plan crossings] {
        dict set results [dict get $crossing name] [read_run [log $plan $crossing] $crossing]
    }
    return $results
}

# ngspice falls back to a transient operating point where a DC point does not converge, and in
# the leakage sweeps such points read tens of nanoamperes, far off the points beside them
proc maktee::crossings::transient_points {text} {
    return [llength [regexp -all -inline -line {^Note: Transient op started} $text]]
}

# a run folder such as ss_temp_-40.0 names the crossing's corner and exactly its changes
proc maktee::crossings::folder_matches {folder crossing} {
    set words [split $folder _]
    if {[llength $words] % 2 != 1} {
        return 0
    }
    set label [lindex $words 0]
    foreach {key value} [lrange $words 1 end] {
        append label " $key=$value"
    }
    return [label_matches $label $crossing]
}

proc maktee::crossings::read_schematic_runs {plan} {
    variable sweeps
    set results [dict create]
    foreach crossing [dict get $plan crossings] {
        dict set results [dict get $crossing name] [read_run [schematic_log $plan $crossing] $crossing $sweeps]
    }
    return $results
}

# fallbacks of each sweep, in the runs of the rc extraction or, with schematic, of the schematic
proc maktee::crossings::read_fallbacks {plan {schematic 0}} {
    variable sweeps
    set result [dict create]
    foreach crossing [dict get $plan crossings] {
        set name [dict get $crossing name]
        set run [expr {$schematic ? [schematic_out $plan $crossing] : [out $plan $crossing]}]
        foreach bench $sweeps {
            set folder [file join $run spec $bench]
            set logs {}
            foreach path [lsort [glob -nocomplain -type f -directory $folder */run.log]] {
                if {[folder_matches [file tail [file dirname $path]] $crossing]} {
                    lappend logs $path
                }
            }
            if {[llength $logs] != 1} {
                error "crossing $name: [llength $logs] ngspice logs of bench $bench at [condition_text $crossing]\
                    under $folder, where one is expected"
            }
            dict set result $name $bench [transient_points [maktee::read_text [lindex $logs 0]]]
        }
    }
    return $result
}

# where the rc sweep fell back and the schematic's did not, the schematic's figures stand in;
# returns the results to judge and the source of each sweep: rc, schematic or transient
proc maktee::crossings::stand_in {plan results fallbacks schematic schematic_fallbacks} {
    variable sweeps
    set sources [dict create]
    foreach crossing [dict get $plan crossings] {
        set name [dict get $crossing name]
        foreach bench $sweeps {
            if {![dict exists $fallbacks $name $bench]} {
                error "no ngspice logs of bench $bench read for crossing $name"
            }
            if {[dict get $fallbacks $name $bench] == 0} {
                dict set sources $name $bench rc
            } elseif {[dict exists $schematic $name $bench] && [dict exists $schematic_fallbacks $name $bench]
                    && [dict get $schematic_fallbacks $name $bench] == 0} {
                dict set sources $name $bench schematic
                dict set results $name $bench [dict get $schematic $name $bench]
            } else {
                dict set sources $name $bench transient
            }
        }
    }
    return [list $results $sources]
}

# judging

# the first of the greatest or least values, from a list of name and value pairs
proc maktee::crossings::worst {pairs direction} {
    if {![llength $pairs]} {
        error "no value to pick the $direction from"
    }
    if {$direction ni {greatest least}} {
        error "'$direction' is neither greatest nor least"
    }
    set best {}
    foreach {name value} $pairs {
        if {$best eq "" || ($direction eq "greatest" && $value > [lindex $best 1])
                || ($direction eq "least" && $value < [lindex $best 1])} {
            set best [list $name $value]
        }
    }
    return $best
}

# rows that read the figure at every corner judge it; the others are named
proc maktee::crossings::rows_of {plan bench figure} {
    set judged {}
    set stretch {}
    set left {}
    foreach row [dict get $plan rows] {
        if {![dict exists $row figure] || [dict get $row figure] ne "$bench.$figure"} {
            continue
        }
        set name [dict get $row name]
        if {[dict exists $row samples]} {
            lappend left $name samples
        } elseif {[dict exists $row corners] || [dict exists $row at]} {
            lappend left $name conditions
        } elseif {[dict exists $row stretch] && [dict get $row stretch]} {
            lappend stretch $name
        } elseif {[dict exists $row min] || [dict exists $row max]} {
            lappend judged $row
        }
    }
    return [dict create judged $judged stretch $stretch left $left]
}

proc maktee::crossings::bounds {rows} {
    set least {}
    set most {}
    foreach row $rows {
        if {[dict exists $row min] && ($least eq "" || [dict get $row min] > $least)} {
            set least [dict get $row min]
        }
        if {[dict exists $row max] && ($most eq "" || [dict get $row max] < $most)} {
            set most [dict get $row max]
        }
    }
    return [list $least $most]
}

proc maktee::crossings::within {value least most} {
    return [expr {($least eq "" || $value >= $least) && ($most eq "" || $value <= $most)}]
}

proc maktee::crossings::limit_text {least most unit} {
    set suffix [expr {$unit eq "" ? "" : " $unit"}]
    if {$least ne "" && $most ne ""} {
        return "$least to $most$suffix"
    }
    if {$least ne ""} {
        return "at least $least$suffix"
    }
    if {$most ne ""} {
        return "at most $most$suffix"
    }
    return none
}

# crossings where the leakage ratio is a reading, those whose floor margin meets its rows
proc maktee::crossings::formed {plan results} {
    lassign [bounds [dict get [rows_of $plan leakage floor_margin] judged]] least most
    if {$least eq "" && $most eq ""} {
        error "no row limits leakage.floor_margin, so no leakage ratio can be told from the floor"
    }
    set names {}
    foreach crossing [dict get $plan crossings] {
        set name [dict get $crossing name]
        if {[within [dict get $results $name leakage floor_margin] $least $most]} {
            lappend names $name
        }
    }
    return $names
}

# a row with conditions of its own that holds the figure at exactly this crossing: its corner
# among the row's corners, the configuration's own passives and the same changes as the row's at
proc maktee::crossings::row_covers {plan row crossing} {
    if {[dict get $crossing config] ne [dict get $plan config] || [dict exists $row samples]} {
        return 0
    }
    if {[dict exists $row corners] && [dict get $crossing corner] ni [dict get $row corners]} {
        return 0
    }
    set at [expr {[dict exists $row at] ? [dict get $row at] : {}}]
    set changes [dict get $crossing at]
    if {[lsort [dict keys $at]] ne [lsort [dict keys $changes]]} {
        return 0
    }
    dict for {key value} $changes {
        set found 0
        foreach allowed [dict get $at $key] {
            if {[maktee::decimal $allowed] && abs($allowed - $value) <= 1e-9 * max(1.0, abs($value))} {
                set found 1
            }
        }
        if {!$found} {
            return 0
        }
    }
    return 1
}

# the row of its own conditions that keeps a missed figure at a crossing, or nothing
proc maktee::crossings::keeping_row {plan bench figure crossing} {
    foreach row [dict get $plan rows] {
        if {[dict exists $row figure] && [dict get $row figure] eq "$bench.$figure"
                && ([dict exists $row min] || [dict exists $row max])
                && !([dict exists $row stretch] && [dict get $row stretch])
                && [row_covers $plan $row $crossing]} {
            return [dict get $row name]
        }
    }
    return {}
}

# one line per figure: its values, worst crossing, limit and the crossings that fail it
proc maktee::crossings::judge {plan results sources} {
    variable figures
    variable sweeps
    foreach crossing [dict get $plan crossings] {
        set name [dict get $crossing name]
        if {![dict exists $results $name]} {
            error "no figures of crossing $name"
        }
        foreach bench $sweeps {
            if {![dict exists $sources $name $bench]} {
                error "no source of bench $bench for crossing $name"
            }
            if {[dict get $sources $name $bench] ni {rc schematic transient}} {
                error "crossing $name: bench $bench has the unknown source '[dict get $sources $name $bench]'"
            }
        }
    }
    set formed [formed $plan $results]
    set lines {}
    foreach entry $figures {
        lassign $entry figure bench unit direction
        set rows [rows_of $plan $bench $figure]
        lassign [bounds [dict get $rows judged]] least most
        set line [dict create figure $figure bench $bench unit $unit \
            rows [concat [lmap row [dict get $rows judged] {dict get $row name}] \
                [lmap name [dict get $rows stretch] {string cat "$name (stretch)"}]] \
            left [dict get $rows left] limit [limit_text $least $most $unit] \
            limited [expr {$least ne "" || $most ne ""}] \
            values {} worst {} skipped {} missed {} kept {} transient {} schematic {}]
        set judged {}
        foreach crossing [dict get $plan crossings] {
            set name [dict get $crossing name]
            set value [dict get $results $name $bench $figure]
            dict set line values $name $value
            set source [expr {[dict exists $sources $name $bench] ? [dict get $sources $name $bench] : "rc"}]
            if {$source eq "schematic"} {
                dict lappend line schematic $name
            }
            if {$source eq "transient"} {
                dict lappend line transient $name
            } elseif {$figure eq "ratio" && $name ni $formed} {
                dict lappend line skipped $name
            } elseif {$figure eq "floor_margin" && [dict get $crossing floor]} {
                dict lappend line skipped $name
            } else {
                lappend judged $name $value
                if {![within $value $least $most]} {
                    dict lappend line missed $name
                    set row [keeping_row $plan $bench $figure $crossing]
                    if {$row ne ""} {
                        dict set line kept $name $row
                    }
                }
            }
        }
        if {[llength $judged]} {
            dict set line worst [worst $judged $direction]
        }
        lappend lines $line
    }
    return $lines
}

# every figure that misses its limit, unless a row of its own conditions keeps it, or could not
# be read, and each sweep with fallbacks once
proc maktee::crossings::failures {lines} {
    set result {}
    set sweeps [dict create]
    foreach line $lines {
        set figure [dict get $line bench].[dict get $line figure]
        foreach name [dict get $line missed] {
            if {![dict exists $line kept $name]} {
                lappend result "$figure at $name is [dict get $line values $name], [dict get $line limit]"
            }
        }
        foreach name [dict get $line transient] {
            dict lappend sweeps "[dict get $line bench] at $name" [dict get $line figure]
        }
    }
    dict for {where names} $sweeps {
        lappend result "$where fell back to transient operating points on the rc extraction and on the\
            schematic, so its figures ([join $names {, }]) are no DC readings"
    }
    return $result
}

# the missed figures that rows of their own conditions keep
proc maktee::crossings::kept {lines} {
    set result {}
    foreach line $lines {
        dict for {name row} [dict get $line kept] {
            lappend result "[dict get $line bench].[dict get $line figure] at $name is\
                [dict get $line values $name], [dict get $line limit], kept as row $row"
        }
    }
    return $result
}

# the generated table

proc maktee::crossings::status {line} {
    if {![dict get $line limited]} {
        set text printed
    } elseif {[llength [dict get $line missed]]} {
        set text "missed at [join [lmap name [dict get $line missed] {
            expr {[dict exists $line kept $name] ? "$name (kept as row [dict get $line kept $name])" : $name}
        }] {, }]"
    } else {
        set text met
    }
    if {[llength [dict get $line skipped]]} {
        set verb [expr {[dict get $line figure] eq "ratio" ? "not formed" : "not judged"}]
        append text "; $verb at [join [dict get $line skipped] {, }]"
    }
    if {[llength [dict get $line schematic]]} {
        append text "; schematic at [join [dict get $line schematic] {, }]"
    }
    if {[llength [dict get $line transient]]} {
        append text "; no DC reading at [join [dict get $line transient] {, }]"
    }
    return $text
}

proc maktee::crossings::table {plan results sources} {
    variable benches
    variable cold
    variable sweeps
    set kit [dict get $plan kit]
    set lines [judge $plan $results $sources]
    set crossings [dict get $plan crossings]
    set names [lmap crossing $crossings {dict get $crossing name}]
    set copied [lmap crossing $crossings {
        expr {[dict get $crossing config] eq [dict get $plan copy] ? [dict get $crossing name] : [continue]}
    }]
    set below [lmap crossing $crossings {expr {[dict get $crossing floor] ? [dict get $crossing name] : [continue]}}]
    lassign [bounds [dict get [rows_of $plan leakage floor_margin] judged]] least most

    set text "<!-- generated by bin/crossings $kit from the signoff sim runs in [dict get $plan folder],"
    append text " rebuilt by make crossings KIT=$kit; do not edit -->\n"
    append text "# th_tswitch at the crossings on [string toupper $kit]\n\n"
    append text "Each crossing is one signoff sim run of the benches [join [lrange $benches 0 end-1] {, }]\
        and [lindex $benches end] on the rc extraction"
    append text " of the layouts in build/$kit/gds. Every figure of a column comes from the command of its crossing.\n\n"

    append text "| crossing | process | VDD | temperature | passives | command |\n"
    append text "|---|---|---|---|---|---|\n"
    foreach crossing $crossings {
        append text "| [dict get $crossing name] | [dict get $crossing process] | [dict get $crossing vdd] V\
            | [dict get $crossing temp] C | [passives_text [dict get $crossing passives]]\
            | `[command $plan $crossing]` |\n"
    }
    append text "\nEach crossing also runs the sweeps [join $sweeps { and }] on the schematic netlists, whose figures"
    append text " stand in where the sweep on the rc extraction fell back to a transient operating point:\n\n"
    append text "| crossing | schematic command |\n"
    append text "|---|---|\n"
    foreach crossing $crossings {
        append text "| [dict get $crossing name] | `[schematic_command $plan $crossing]` |\n"
    }
    if {[llength $copied]} {
        append text "\n[join $copied { and }] read [dict get $plan copy], a copy of the configuration whose limits"
        append text " file gives corner ss the passives of ff ([passives_text [dict get $plan fast]])"
        append text " and ff those of ss ([passives_text [dict get $plan slow]]).\n"
    }

    append text "\n| figure | rows | limit | [join $names { | }] | worst | status |\n"
    append text "|[string repeat ---| [expr {[llength $names] + 5}]]\n"
    set left {}
    foreach line $lines {
        set cells [list "[dict get $line bench].[dict get $line figure]" \
            [expr {[llength [dict get $line rows]] ? [join [dict get $line rows] {, }] : "none"}] \
            [dict get $line limit]]
        foreach name $names {
            set value [dict get $line values $name]
            if {$name in [dict get $line transient]} {
                lappend cells "$value (transient op)"
            } elseif {$name in [dict get $line schematic]} {
                lappend cells "$value (schematic)"
            } elseif {[dict get $line figure] eq "ratio" && $name in [dict get $line skipped]} {
                lappend cells "below floor"
            } else {
                lappend cells $value
            }
        }
        if {[llength [dict get $line worst]]} {
            lassign [dict get $line worst] where value
            lappend cells "$value ($where)"
        } else {
            lappend cells none
        }
        lappend cells [status $line]
        append text "| [join $cells { | }] |\n"
        foreach {name reason} [dict get $line left] {
            dict set left $name $reason
        }
    }

    append text "\nA limit is the tightest of the rows that read the figure at every corner, and a value equal"
    append text " to it meets it. The worst is taken over the crossings where the figure is judged."
    set sampled [lmap {name reason} $left {expr {$reason eq "samples" ? $name : [continue]}}]
    set own [lmap {name reason} $left {expr {$reason eq "conditions" ? $name : [continue]}}]
    set kinds {}
    if {[llength $sampled]} {
        lappend kinds "with mismatch samples ([join $sampled {, }])"
    }
    if {[llength $own]} {
        lappend kinds "with their own corners or conditions ([join $own {, }])"
    }
    if {[llength $kinds]} {
        append text " Rows [join $kinds { or }] are not judged here."
    }
    set temperatures [lsort -real -unique [lmap crossing $crossings {
        expr {[dict get $crossing floor] ? [dict get $crossing temp] : [continue]}
    }]]
    append text "\n\nAt [join $temperatures { and }] C ([join $below {, }]) the hold-node currents are expected below the leakage floor,"
    append text " so the floor margin is not judged there and tswitch_pa, plain_pa and floor_pa are given. The leakage"
    append text " ratio is formed and judged only where the floor margin meets [limit_text $least $most {}],"
    append text " at any crossing, and reads below floor elsewhere. Where the DC sweep"
    append text " of [join $sweeps { or }] on the rc extraction fell back to a transient operating point (ngspice's log"
    append text " of the run says Transient op started), such points have read tens of nanoamperes, far off the points"
    append text " beside them, so the figures of that bench come from the schematic run of the crossing, marked"
    append text " schematic. Where that run fell back as well they are marked transient op and are not judged."
    append text " A figure missed at a crossing that a row of the configuration holds at exactly that crossing"
    append text " (its corners and at) is kept as that row, which the sign-off run judges.\n"
    return $text
}
