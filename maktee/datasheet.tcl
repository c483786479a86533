namespace eval maktee::datasheet {
    variable corners {tt ss ff sf fs}
    variable cells {tswitch plain stack}

    # conditions of a kit's figures that the sign-off run does not state
    variable notes {
        sky130 {
            in_function ", driven from a low-impedance source"
            in "in must be driven from a low-impedance source. Every figure was read with an ideal source. Through 5 kOhm the sndr row fails at ff."
            sndr_conditions ", for a sine in bin 3 only (about 4.3 kHz at 90.9 kS/s)"
            sndr "The sndr rows hold for a sine in bin 3 (about 4.3 kHz at 90.9 kS/s). Near Nyquist (bin 31) the sndr row fails at ss, because the on-resistance of the series gates changes with the level and the lag of tracking bends the held samples."
            valid "The block keeps little margin on t_valid: an input that moves 2.5 ns after clk falls fails the input_valid row at ss, sf and fs."
            hold_condition " with out at agnd"
            hold "With out held away from agnd the current is larger and depends on the corner, because the hold-side device then has up to VDD/4 across it."
        }
    }
}

# a kit's note, empty where the kit has none
proc maktee::datasheet::note {kit key} {
    variable notes
    if {[dict exists $notes $kit $key]} {
        return [dict get $notes $kit $key]
    }
    return ""
}

# a kit's note as a paragraph of its own
proc maktee::datasheet::note_paragraph {kit key} {
    set text [note $kit $key]
    return [expr {$text eq "" ? "" : "\n$text\n"}]
}

# reading a sign-off run

proc maktee::datasheet::read_report {path} {
    package require json
    if {![file isfile $path]} {
        error "no report $path, so the sign-off run did not finish"
    }
    if {[catch {json::json2dict [maktee::read_text $path]} report]} {
        error "report $path is no JSON: $report"
    }
    foreach keys {verdict version figures checks {checks spec} {checks spec items}} {
        if {![dict exists $report {*}$keys]} {
            error "report $path has no section [join $keys .]"
        }
    }
    return $report
}

# the status of each row of the spec check, by name
proc maktee::datasheet::statuses {report} {
    set result [dict create]
    foreach item [dict get $report checks spec items] {
        foreach key {name status} {
            if {![dict exists $item $key]} {
                error "an item of the report's spec check has no $key"
            }
        }
        dict set result [dict get $item name] [dict get $item status]
    }
    return $result
}

proc maktee::datasheet::read_values {path} {
    if {![file isfile $path]} {
        error "no values $path"
    }
    set lines [split [string trimright [maktee::read_text $path] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "values $path begins with '[lindex $lines 0]', not the header row,where,value,unit,netlist"
    }
    set result {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "values $path, line $number: [llength $fields] fields where the header has 5"
        }
        lassign $fields row where value unit netlist
        if {$row eq "" || $where eq ""} {
            error "values $path, line $number: no row or place"
        }
        if {![maktee::decimal $value]} {
            error "values $path, line $number: '$value' is not a finite decimal number"
        }
        lappend result [dict create row $row where $where value $value unit $unit]
    }
    if {![llength $result]} {
        error "values $path holds no value"
    }
    return $result
}

# place and value pairs of a row, in the order of the file
proc maktee::datasheet::row_values {values row} {
    set pairs {}
    foreach entry $values {
        if {[dict get $entry row] eq $row} {
            lappend pairs [dict get $entry where] [dict get $entry value]
        }
    }
    return $pairs
}

# the first of the least or greatest values, from place and value pairs
proc maktee::datasheet::pick {pairs direction} {
    return [maktee::crossings::worst $pairs $direction]
}

# figures that a post script printed as "name = number"
proc maktee::datasheet::read_printed {path} {
    if {![file isfile $path]} {
        error "no bench output $path"
    }
    set result [dict create]
    set number 0
    foreach line [split [string trimright [maktee::read_text $path] \n] \n] {
        incr number
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![maktee::decimal $value]} {
            error "bench output $path, line $number: cannot read '$line'"
        }
        dict set result $name $value
    }
    return $result
}

# one printed figure of a bench at every corner, as corner and value pairs
proc maktee::datasheet::printed {run bench name} {
    variable corners
    set pairs {}
    foreach corner $corners {
        set path [file join $run spec $bench $corner post.log]
        set figures [read_printed $path]
        if {![dict exists $figures $name]} {
            error "bench output $path prints no $name"
        }
        lappend pairs $corner [dict get $figures $name]
    }
    return $pairs
}

# pins of a LEF macro: each port's layer and rectangles, and the macro's size
proc maktee::datasheet::read_lef {path cell} {
    if {![file isfile $path]} {
        error "no LEF $path"
    }
    set text [maktee::read_text $path]
    set start [string first "MACRO $cell\n" $text]
    set finish [string first "END $cell" $text]
    if {$start < 0 || $finish < $start} {
        error "LEF $path has no macro $cell"
    }
    set body [string range $text $start $finish]
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> width height]
            || ![maktee::decimal $width] || ![maktee::decimal $height]} {
        error "LEF $path gives macro $cell no size"
    }
    set origin {0 0}
    if {[regexp {\n\s*ORIGIN\s+(\S+)\s+(\S+)\s*;} $body -> x y]} {
        if {![maktee::decimal $x] || ![maktee::decimal $y]} {
            error "LEF $path gives macro $cell the origin '$x $y'"
        }
        set origin [list $x $y]
    }
    lassign $origin shift_x shift_y
    set pins [dict create]
    set name {}
    set layer {}
    foreach line [split $body \n] {
        if {$name eq ""} {
            if {[regexp {^\s*PIN\s+(\S+)\s*$} $line -> name]} {
                set layer {}
                dict set pins $name {}
            }
        } elseif {[regexp "^\\s*END\\s+[string map {. \\.} $name]\\s*\$" $line]} {
            if {![llength [dict get $pins $name]]} {
                error "LEF $path, pin $name has no rectangle"
            }
            set name {}
        } elseif {[regexp {^\s*LAYER\s+(\S+)\s*;} $line -> found]} {
            set layer $found
        } elseif {[regexp {^\s*RECT\s+(.*);\s*$} $line -> numbers]} {
            if {[llength $numbers] != 4 || [llength [lmap number $numbers {
                    expr {[maktee::decimal $number] ? $number : [continue]}}]] != 4} {
                error "LEF $path, pin $name: cannot read RECT $numbers"
            }
            lassign $numbers left bottom right top
            dict lappend pins $name [list $layer [expr {$left + $shift_x}] [expr {$bottom + $shift_y}] \
                [expr {$right + $shift_x}] [expr {$top + $shift_y}]]
        }
    }
    if {$name ne ""} {
        error "LEF $path, pin $name has no END"
    }
    return [dict create width $width height $height pins $pins]
}

# the edge that a pin's rectangle touches, and its centre
proc maktee::datasheet::pin_place {macro name} {
    if {![dict exists $macro pins $name]} {
        error "the LEF gives no pin $name"
    }
    set width [dict get $macro width]
    set height [dict get $macro height]
    set slack 0.0005
    foreach rectangle [dict get $macro pins $name] {
        lassign $rectangle layer left bottom right top
        set x [expr {($left + $right) / 2.0}]
        set y [expr {($bottom + $top) / 2.0}]
        foreach {edge touches} [list left [expr {$left <= $slack}] right [expr {$right >= $width - $slack}] \
                bottom [expr {$bottom <= $slack}] top [expr {$top >= $height - $slack}]] {
            if {$touches} {
                return [dict create edge $edge layer $layer x $x y $y]
            }
        }
    }
    error "pin $name reaches no edge of the cell"
}

# plot data

proc maktee::datasheet::write_columns {path rows} {
    set lines {}
    foreach row $rows {
        lappend lines [join [lmap value $row {format %.9g $value}] " "]
    }
    maktee::write_text $path [join $lines \n]\n
}

# spectrum of the held samples in dB below the signal bin
proc maktee::datasheet::spectrum {path bin} {
    set table [maktee::measure::read_table $path {time v(clk) v(in) v(out)}]
    set times [dict get $table time]
    set samples [lmap edge [maktee::measure::clock_edges $table rise] {
        maktee::measure::value_at $times [dict get $table v(out)] $edge
    }]
    maktee::spectrum::check_samples $samples $bin
    set bins [maktee::spectrum::power $samples]
    set signal [lindex $bins $bin]
    if {!($signal > 0)} {
        error "$path: the signal bin $bin holds no power"
    }
    set rows {}
    for {set k 1} {$k < [llength $bins]} {incr k} {
        set ratio [expr {max([lindex $bins $k] / $signal, 1e-15)}]
        lappend rows [list $k [expr {10 * log10($ratio)}]]
    }
    return $rows
}

# held error at the still levels and the best straight line through it, in mV
proc maktee::datasheet::held_error {path {count 9}} {
    set columns {time v(clk)}
    for {set k 0} {$k < $count} {incr k} {
        lappend columns v(level$k) v(held$k)
    }
    set table [maktee::measure::read_table $path $columns]
    set times [dict get $table time]
    set read_at [expr {[maktee::measure::hold_edge $table] + 0.1e-6}]
    set levels {}
    set errors {}
    for {set k 0} {$k < $count} {incr k} {
        set level [maktee::measure::value_at $times [dict get $table v(level$k)] $read_at]
        lappend levels $level
        lappend errors [expr {[maktee::measure::value_at $times [dict get $table v(held$k)] $read_at] - $level}]
    }
    set fit [maktee::measure::line_fit $levels $errors]
    set rows {}
    foreach level $levels error $errors residual [dict get $fit residuals] {
        lappend rows [list $level [expr {$error * 1e3}] [expr {($error - $residual) * 1e3}]]
    }
    return $rows
}

# change of the held value from 0.1 us after the hold edge, in mV against us, for the named columns
proc maktee::datasheet::droop_traces {path names} {
    set table [maktee::measure::read_table $path [concat time v(clk) [lmap name $names {string cat v( $name )}]]]
    set times [dict get $table time]
    set start [expr {[maktee::measure::hold_edge $table] + 0.1e-6}]
    set stop [expr {$start + 9.9e-6}]
    set firsts [lmap name $names {maktee::measure::value_at $times [dict get $table v($name)] $start}]
    set rows {}
    set index 0
    foreach time $times {
        if {$time >= $start && $time <= $stop} {
            set row [list [expr {($time - $start) * 1e6}]]
            foreach name $names first $firsts {
                lappend row [expr {([lindex [dict get $table v($name)] $index] - $first) * 1e3}]
            }
            lappend rows $row
        }
        incr index
    }
    if {[llength $rows] < 2} {
        error "$path holds no hold from 0.1 to 10 us after the hold edge"
    }
    return $rows
}

# the droop case of each cell whose change at the end of the hold is largest
proc maktee::datasheet::worst_droop_cases {path} {
    set cases {low_vss low_vdd high_vss high_vdd}
    set result {}
    foreach prefix {{} plain_ stack_} {
        set names [lmap name $cases {string cat $prefix $name}]
        set rows [droop_traces $path $names]
        set last [lindex $rows end]
        set changes {}
        foreach name $names change [lrange $last 1 end] {
            lappend changes $name [expr {abs($change)}]
        }
        lappend result [lindex [pick $changes greatest] 0]
    }
    return $result
}

# hold-node current magnitude in pA against the input, from a leakage sweep
proc maktee::datasheet::currents {path cells} {
    set table [maktee::measure::read_table $path [concat v-sweep v(in) [lmap cell $cells {string cat "i(v$cell)"}]]]
    set rows {}
    set index 0
    foreach input [dict get $table v(in)] {
        set row [list $input]
        foreach cell $cells {
            lappend row [expr {max(abs([lindex [dict get $table i(v$cell)] $index]) * 1e12, 1e-6)}]
        }
        lappend rows $row
        incr index
    }
    return $rows
}

# the document

proc maktee::datasheet::number {value {digits 4}} {
    return [format %.${digits}g $value]
}

proc maktee::datasheet::limit_text {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    if {[dict exists $row min] && [dict exists $row max]} {
        return "[dict get $row min] to [dict get $row max]$unit"
    }
    if {[dict exists $row min]} {
        return "at least [dict get $row min]$unit"
    }
    if {[dict exists $row max]} {
        return "at most [dict get $row max]$unit"
    }
    return "printed"
}

proc maktee::datasheet::conditions_text {row} {
    if {[string match *.area_um2 [dict get $row figure]]} {
        return "layout"
    }
    set parts {}
    if {[dict exists $row corners]} {
        lappend parts [join [dict get $row corners] ", "]
    }
    if {[dict exists $row at]} {
        foreach {key value} [dict get $row at] {
            lappend parts [expr {$key eq "temp" ? "$value C" : "$key $value"}]
        }
    }
    if {[dict exists $row samples]} {
        lappend parts "[dict get $row samples] mismatch samples"
    }
    return [expr {[llength $parts] ? [join $parts ", "] : "every corner"}]
}

# one line per row of the specification: limit, least, typical, worst and status
proc maktee::datasheet::row_lines {config report values} {
    set statuses [statuses $report]
    set lines {}
    foreach row [dict get $config spec] {
        set name [dict get $row name]
        set pairs [row_values $values $name]
        if {![llength $pairs]} {
            error "the run's values hold no row $name"
        }
        if {![dict exists $report figures spec.$name]} {
            error "the report has no figure spec.$name"
        }
        set stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}]
        if {$stretch} {
            set status stretch
        } elseif {[dict exists $statuses $name]} {
            set status [dict get $statuses $name]
        } else {
            error "the report's spec check has no item $name"
        }
        set typical [expr {[dict exists $pairs tt] ? [dict get $pairs tt] : ""}]
        lappend lines [dict create name $name row $row limit [limit_text $row] \
            conditions [conditions_text $row] least [pick $pairs least] greatest [pick $pairs greatest] \
            typical $typical worst [dict get $report figures spec.$name] status $status stretch $stretch \
            limited [expr {[dict exists $row min] || [dict exists $row max]}]]
    }
    return $lines
}

# judged lines of a generated crossing table: figure, limit, worst and status
proc maktee::datasheet::crossing_lines {path} {
    if {![file isfile $path]} {
        error "no crossing table $path"
    }
    set result {}
    set header {}
    foreach line [split [maktee::read_text $path] \n] {
        if {![string match "|*|" $line]} {
            continue
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[lindex $cells 0] eq "figure"} {
            set header $cells
            continue
        }
        if {![llength $header] || [string match ---* [lindex $cells 0]]} {
            continue
        }
        if {[llength $cells] != [llength $header]} {
            error "crossing table $path: the line of [lindex $cells 0] has [llength $cells] cells where the header has [llength $header]"
        }
        set entry [dict create]
        foreach key $header cell $cells {
            dict set entry $key $cell
        }
        if {[dict get $entry limit] ne "none"} {
            lappend result $entry
        }
    }
    if {![llength $result]} {
        error "crossing table $path holds no judged figure"
    }
    return $result
}

# the run named under every figure, refused where its inputs differ from the files now
proc maktee::datasheet::run_name {root run report} {
    if {![dict exists $report inputs]} {
        error "report of $run has no section inputs"
    }
    set changed {}
    dict for {path hash} [dict get $report inputs] {
        set file [file join $root $path]
        if {![file isfile $file]} {
            lappend changed "$path (missing)"
        } elseif {[lindex [exec sha256sum $file] 0] ne $hash} {
            lappend changed $path
        }
    }
    if {[llength $changed]} {
        error "the run in $run was made from other files than those here: [join $changed {, }]"
    }
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    set sources [concat [dict keys [dict get $report inputs]] signoff benches cells layout maktee sizing]
    set dirty [string trim [exec git -C $root status --porcelain -- {*}[lmap path $sources {
        expr {[string match build/* $path] ? [continue] : $path}
    }]]]
    set tree [expr {$dirty eq "" ? "the tree of commit $commit" : "the working tree after commit $commit"}]
    return [dict create commit $commit tree $tree verdict [dict get $report verdict] version [dict get $report version]]
}

proc maktee::datasheet::gnuplot {folder name script target} {
    set path [file join $folder $name.gp]
    maktee::write_text $path "set terminal svg size 640,400 noenhanced font 'sans,11' background rgb 'white'\nset output '$target'\n$script\n"
    if {[catch {exec gnuplot $path 2>@1} message]} {
        error "gnuplot $path: $message"
    }
    if {![file isfile $target] || [file size $target] == 0} {
        error "gnuplot $path wrote no $target"
    }
}

# a comment naming the generator after the svg's first line
proc maktee::datasheet::mark_svg {path kit} {
    set text [maktee::read_text $path]
    set cut [string first \n $text]
    set comment "<!-- generated by bin/datasheet $kit from a sign-off run, rebuilt by make datasheet KIT=$kit; do not edit -->"
    maktee::write_text $path "[string range $text 0 $cut]$comment\n[string range $text [expr {$cut + 1}] end]"
}

proc maktee::datasheet::corner_vdd {config corner} {
    foreach entry [dict get $config corner] {
        if {[dict get $entry name] eq $corner} {
            return [dict get $entry vdd]
        }
    }
    error "the configuration has no corner $corner"
}

# every plot: its data from the run, its script, and the caption under it
proc maktee::datasheet::plots {kit root run config lines folder target} {
    variable corners
    set plots {}
    set spec [file join $run spec]

    # spectra at tt and at the worst sndr corner
    set sndr [line_of $lines sndr]
    set worst [lindex [dict get $sndr least] 0]
    foreach corner [lsort -unique [list tt $worst]] {
        set data [file join $folder spectrum_$corner.dat]
        write_columns $data [spectrum [file join $spec sndr $corner sndr.data] 3]
        set name spectrum_$corner
        gnuplot $folder $name "set xlabel 'bin'\nset ylabel 'power below the signal (dB)'\nset yrange \[-140:5\]\nset grid\nplot '$data' using 1:2 with impulses lw 2 title 'th_tswitch at $corner, 64 held samples'" [file join $target $name.svg]
        lappend plots [list $name "Spectrum of the 64 held samples of the sndr bench at $corner, signal in bin 3." "sndr bench, corner $corner"]
    }

    # held error at the nine levels
    set bow [line_of $lines held_error_bow]
    set worst [lindex [dict get $bow greatest] 0]
    set series {}
    foreach corner [lsort -unique [list tt $worst]] {
        set data [file join $folder held_error_$corner.dat]
        write_columns $data [held_error [file join $spec held_error $corner held_error.data]]
        lappend series "'$data' using 1:2 with points pt 7 title 'held error at $corner'" "'$data' using 1:3 with lines title 'straight line at $corner'"
    }
    gnuplot $folder held_error "set xlabel 'held level (V)'\nset ylabel 'held error (mV)'\nset grid\nset key bottom left\nplot [join $series {, }]" [file join $target held_error.svg]
    lappend plots [list held_error "Held error 0.1 us after clk falls at the nine still levels of the held_error bench, with the best straight line, at tt and at the corner of the largest bow." "held_error bench, corners [join [lsort -unique [list tt $worst]] { and }]"]

    # droop traces at ff
    set path [file join $spec droop ff droop.data]
    set names [worst_droop_cases $path]
    set data [file join $folder droop_ff.dat]
    write_columns $data [droop_traces $path $names]
    set series {}
    foreach name $names cell {th_tswitch th_plain th_stack} column {2 3 4} {
        lappend series "'$data' using 1:$column with lines lw 2 title '$cell ($name)'"
    }
    gnuplot $folder droop_ff "set xlabel 'time after the start of the read (us)'\nset ylabel 'change of the held value (mV)'\nset grid\nset key top left\nplot [join $series {, }]" [file join $target droop_ff.svg]
    lappend plots [list droop_ff "Change of the held value of each cell from 0.1 us after clk falls, at ff, for the case of the droop bench that moves most (held level and rail of the input in parentheses)." "droop bench, corner ff"]

    # on-resistance against the input
    set series [dict create]
    foreach corner $corners {
        dict for {cell sweep} [maktee::measure::resistance_sweeps [file join $spec ron_sweep $corner] {tswitch plain}] {
            set data [file join $folder ron_${cell}_$corner.dat]
            write_columns $data [lmap level [dict get $sweep levels] value [dict get $sweep resistances] {
                list $level [expr {$value / 1e3}]
            }]
            dict lappend series $cell "'$data' using 1:2 with lines lw 2 title '$corner'"
        }
    }
    foreach cell {tswitch plain} title {th_tswitch th_plain} {
        gnuplot $folder ron_$cell "set xlabel 'input and output level (V)'\nset ylabel 'on-resistance (kOhm)'\nset grid\nplot [join [dict get $series $cell] {, }]" [file join $target ron_$cell.svg]
        lappend plots [list ron_$cell "On-resistance of $title in track against the level, at every corner." "ron_sweep bench, every corner"]
    }

    # hold-node current against the input
    foreach corner {ss tt ff} {
        set data [file join $folder leakage_$corner.dat]
        set stack [file join $folder stack_leakage_$corner.dat]
        write_columns $data [currents [file join $spec leakage $corner leakage.data] {tswitch plain}]
        write_columns $stack [currents [file join $spec stack_leakage $corner leakage.data] {stack}]
        gnuplot $folder leakage_$corner "set xlabel 'input (V)'\nset ylabel 'hold-node current (pA)'\nset logscale y\nset grid\nset key bottom right\nplot '$data' using 1:2 with lines lw 2 title 'th_tswitch', '$data' using 1:3 with lines lw 2 title 'th_plain', '$stack' using 1:2 with lines lw 2 title 'th_stack'" [file join $target leakage_$corner.svg]
        lappend plots [list leakage_$corner "Hold-node current of the three cells in hold against the input, out forced to agnd, at $corner." "leakage and stack_leakage benches, corner $corner"]
    }

    foreach plot $plots {
        mark_svg [file join $target [lindex $plot 0].svg] $kit
    }
    return $plots
}

proc maktee::datasheet::line_of {lines name} {
    foreach line $lines {
        if {[dict get $line name] eq $name} {
            return $line
        }
    }
    error "the specification has no row $name"
}

proc maktee::datasheet::spread_text {pairs {digits 4}} {
    lassign [pick $pairs least] low_where low
    lassign [pick $pairs greatest] high_where high
    return "[number $low $digits] ($low_where) to [number $high $digits] ($high_where)"
}

proc maktee::datasheet::build {kit root run} {
    variable corners
    set title [string toupper $kit]
    set config [maktee::config::read_with_include [file join $root signoff th_$kit.toml] $root]
    set report [read_report [file join $run report.json]]
    set values [read_values [file join $run spec values.csv]]
    set named [run_name $root $run $report]
    set lines [row_lines $config $report $values]
    set lef [read_lef [file join $root build $kit lef th_tswitch.lef] th_tswitch]
    set crossings [crossing_lines [file join $root doc crossings_$kit.md]]
    set valid_text [maktee::read_text [file join $root benches valid_$kit.sp]]
    if {![regexp -line {^\.param valid=(\d+(?:\.\d+)?)n\s*$} $valid_text -> valid]} {
        error "benches/valid_$kit.sp sets no valid time in ns"
    }

    set folder [file join $root build datasheet $kit]
    set target [file join $root doc datasheets $kit]
    file delete -force $folder
    file mkdir $folder $target
    foreach old [glob -nocomplain -directory $target *.svg] {
        file delete $old
    }
    set plots [plots $kit $root $run $config $lines $folder $target]

    set vdds [lmap corner $corners {corner_vdd $config $corner}]
    set nominal [corner_vdd $config tt]
    set source "`signoff run signoff/th_$kit.toml` on [dict get $named tree] (report version [dict get $named version], verdict [dict get $named verdict])"

    set text "<!-- generated by bin/datasheet $kit from the sign-off run in $run, rebuilt by make datasheet KIT=$kit; do not edit -->\n"
    append text "# th_tswitch on $title\n\n"
    append text "th_tswitch is a track-and-hold with an analog T-switch and its own hold capacitor. While clk is high the output follows the input through two series gates. When clk falls the gates open and a shunt gate ties their middle node (mid) to agnd, so the hold-side gate holds with no voltage across it and its leakage is suppressed. Charge-injection dummies sit on out. A phase generator inside the cell makes the series, shunt and dummy gate phases from clk with a gap between them. Every figure of this datasheet comes from $source, with the block built from the sizer's sizes, on the rc extraction of the layout.\n\n"

    append text "## Ports\n\n"
    append text "The cell is [number [dict get $lef width] 5] um wide and [number [dict get $lef height] 5] um high (its LEF abstract, build/$kit/lef/th_tswitch.lef). Pin places are the centres of the pin shapes on the cell edge, from the lower left corner.\n\n"
    append text "| port | direction | function | edge | layer | x (um) | y (um) |\n|---|---|---|---|---|---|---|\n"
    foreach {port direction function} {
        in input "analog input, tracked while clk is high"
        out output "held value, on the hold capacitor inside the cell"
        clk input "track while high, hold while low"
        agnd supply "analog ground at VDD/2, to which mid is tied in hold"
        vdd supply "positive supply"
        vss supply "ground"
    } {
        set place [pin_place $lef $port]
        if {$port eq "in"} {
            append function [note $kit in_function]
        }
        append text "| $port | $direction | $function | [dict get $place edge] | [dict get $place layer] | [number [dict get $place x] 5] | [number [dict get $place y] 5] |\n"
    }

    append text [note_paragraph $kit in]

    set clk_gates [gate_area [file join $run netlists th_tswitch.spice] clk]
    append text "\nclk drives only gates, [dict get $clk_gates count] devices of the phase generator with [number [dict get $clk_gates area] 3] um2 of gate between them. No antenna diode is drawn on it, so the level above must keep the metal on clk within the kit's antenna ratio for that gate area, or repair it with a diode or a jump to a higher metal next to the pin, as a router's antenna repair does. Every other port reaches a diffusion inside the cell.\n"

    append text "\n## Supplies and analog ground\n\n"
    append text "VDD is $nominal V nominal, and the corners run from [tcl::mathfunc::min {*}$vdds] to [tcl::mathfunc::max {*}$vdds] V. agnd must be a low-impedance source at VDD/2. It takes the charge of mid at every sampling instant, when the shunt gate pulls mid from the input to agnd.\n\n"
    set agnd_lines [lmap line $lines {expr {[string match agnd.* [dict get $line row figure]] ? $line : [continue]}}]
    if {![llength $agnd_lines]} {
        error "the configuration has no row on the agnd bench, so the datasheet cannot state what agnd must supply"
    }
    append text "| figure | least | typical (tt) | greatest |\n|---|---|---|---|\n"
    foreach line $agnd_lines {
        set unit [expr {[dict exists $line row unit] ? " [dict get $line row unit]" : ""}]
        lassign [dict get $line least] low_where low
        lassign [dict get $line greatest] high_where high
        append text "| [dict get $line row about] | [number $low]$unit ($low_where) | [number [dict get $line typical]]$unit | [number $high]$unit ($high_where) |\n"
    }

    append text "\n## Timing\n\n"
    set delays [printed $run phases hold_delay_ns]
    set nonoverlap [line_of $lines nonoverlap]
    set settle [line_of $lines tracking]
    append text "| parameter | value |\n|---|---|\n"
    append text "| sampling instant, after clk falls (hold-side gate off) | [spread_text $delays 3] ns |\n"
    append text "| input valid after clk falls (t_valid), after which the input may move anywhere between the rails | $valid ns |\n"
    append text "| gap between series and shunt conduction at both clock edges | at least [number [lindex [dict get $nonoverlap least] 1] 3] ns ([lindex [dict get $nonoverlap least] 0]) |\n"
    append text "| track time for a full-range step (VDD/4 to 3VDD/4) to settle to 0.1 % | [number [dict get $settle worst] 4] ns at worst ([lindex [dict get $settle greatest] 0]) |\n"
    append text "| track and hold of the sndr bench | 1 us and 10 us |\n"
    set moved [line_of $lines input_valid]
    append text "\nThe sampling instant is where the hold-side gates have crossed 10 % and 90 % of VDD. t_valid is set by the input_valid row instead: an input that moves to a rail at t_valid changes the held value by at most [number [dict get $moved worst] 3] mV ([lindex [dict get $moved greatest] 0]), against [dict get $moved limit], so t_valid can come before the sampling instant.\n"
    append text [note_paragraph $kit valid] [note_paragraph $kit sndr]

    append text "\n## Specification\n\n"
    append text "Least and greatest are over the places that the row is read at (the corners, mismatch samples or its own conditions). Worst is the figure that the sign-off run judges against the limit, and a printed row has none.\n\n"
    append text "| row | figure | conditions | limit | least | typical (tt) | greatest | worst | status |\n|---|---|---|---|---|---|---|---|---|\n"
    foreach line $lines {
        set unit [expr {[dict exists $line row unit] ? [dict get $line row unit] : ""}]
        lassign [dict get $line least] low_where low
        lassign [dict get $line greatest] high_where high
        set typical [expr {[dict get $line typical] eq "" ? "" : [number [dict get $line typical]]}]
        set worst [expr {[dict get $line limited] ? [string trim "[number [dict get $line worst]] $unit"] : ""}]
        set suffix [expr {$unit eq "" ? "" : " $unit"}]
        set conditions [dict get $line conditions]
        if {[dict get $line row figure] eq "sndr.sndr_db"} {
            append conditions [note $kit sndr_conditions]
        }
        append text "| [dict get $line name] | [dict get $line row figure] | $conditions | [dict get $line limit]\
            | [number $low]$suffix ($low_where) | $typical | [number $high]$suffix ($high_where) | $worst | [dict get $line status] |\n"
    }

    append text "\n## Crossings\n\n"
    append text "The benches were also run at the crossings of the operating range that the corners do not reach, in the generated table \"th_tswitch at the crossings on $title\". Its judged figures:\n\n"
    append text "| figure | limit | worst | status |\n|---|---|---|---|\n"
    foreach entry $crossings {
        append text "| [dict get $entry figure] | [dict get $entry limit] | [dict get $entry worst] | [dict get $entry status] |\n"
    }

    append text "\n## Comparison\n\n"
    append text "th_plain is a single CMOS gate of the series conductance, and th_stack the two series gates of th_tswitch without the shunt. Both have the same hold capacitor and phase generator.\n\n"
    set resistances [dict create]
    foreach cell {tswitch plain stack} {
        dict set resistances $cell [dict get [printed $run ron ${cell}_kohm] tt]
    }
    set leakage [dict create tswitch [pick [printed $run leakage tswitch_pa] greatest] \
        plain [pick [printed $run leakage plain_pa] greatest] stack [pick [printed $run stack_leakage stack_pa] greatest]]
    set droop [dict create tswitch [dict get [line_of $lines droop] worst] plain [dict get [line_of $lines droop_plain] greatest] \
        stack [dict get [line_of $lines droop_stack] greatest]]
    append text "| figure | th_tswitch | th_plain | th_stack |\n|---|---|---|---|\n"
    append text "| on-resistance at agnd, tt (kOhm) | [join [lmap cell {tswitch plain stack} {number [dict get $resistances $cell]}] { | }] |\n"
    append text "| droop, worst over the corners (mV) | [number [dict get $droop tswitch]] | [number [lindex [dict get $droop plain] 1]] ([lindex [dict get $droop plain] 0]) | [number [lindex [dict get $droop stack] 1]] ([lindex [dict get $droop stack] 0]) |\n"
    append text "| hold-node current[note $kit hold_condition], worst over the input and the corners (pA) | [join [lmap cell {tswitch plain stack} {string cat [number [lindex [dict get $leakage $cell] 1]] " ([lindex [dict get $leakage $cell] 0])"}] { | }] |\n"
    append text "| area (um2) | [join [lmap cell {tswitch plain stack} {
        if {![dict exists $report figures th_$cell.area_um2]} {
            error "the report has no figure th_$cell.area_um2"
        }
        number [dict get $report figures th_$cell.area_um2]
    }] { | }] |\n"
    append text [note_paragraph $kit hold]

    append text "\n## Plots\n\n"
    foreach plot $plots {
        lassign $plot name caption bench
        append text "!\[$name\]($kit/$name.svg)\n\n$caption Data: the $bench of $source.\n\n"
    }
    set path [file join $root doc datasheets th_tswitch_$kit.md]
    maktee::write_text $path [string trimright $text \n]\n
    return [dict create path [file join doc datasheets th_tswitch_$kit.md] plots [lmap plot $plots {lindex $plot 0}]]
}

# gate area on a net of an extracted netlist, in um2, from each device whose gate is on
# the net or one of its pieces (NET__...); sizes are in um, with the suffix u (SG13G2) or
# without one (SKY130, whose models are scaled)
proc maktee::datasheet::gate_area {path net} {
    if {![file isfile $path]} {
        error "no netlist $path"
    }
    set area 0.0
    set count 0
    foreach line [split [maktee::read_text $path] \n] {
        if {![regexp -nocase {^x\S*\s+\S+\s+(\S+)\s} $line -> gate]} {
            continue
        }
        if {$gate ne $net && ![string match ${net}__* $gate]} {
            continue
        }
        if {![regexp {\sw=([0-9.eE+-]+)u?(\s|$)} $line -> width] || ![regexp {\sl=([0-9.eE+-]+)u?(\s|$)} $line -> length]
                || ![maktee::decimal $width] || ![maktee::decimal $length] || $width < 0.01 || $length < 0.01} {
            error "netlist $path: cannot read the width and length of '$line'"
        }
        set area [expr {$area + $width * $length}]
        incr count
    }
    if {!$count} {
        error "netlist $path holds no gate on $net"
    }
    return [dict create area $area count $count]
}
