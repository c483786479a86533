# report, values and table of `signoff run signoff/th_sg13g2.toml` on the files of commit 215640d, copied from build/signoff/th_sg13g2

proc datasheet_fixture {name} {
    return [file join $::root tests fixtures datasheet_sg13g2 $name]
}

# the fixture with one edit of its text, in a test folder
proc datasheet_edited {name from to} {
    set text [read_text [datasheet_fixture $name]]
    if {[string first $from $text] < 0} {
        error "the fixture $name holds no '$from'"
    }
    set path [file join [test_folder] $name]
    write_text $path [string map [list $from $to] $text]
    return $path
}

# reading the run

case datasheet.report_read {
    set report [maktee::datasheet::read_report [datasheet_fixture report.json]]
    check_equal verdict [dict get $report verdict] OPEN
    check_equal "droop status" [dict get [maktee::datasheet::statuses $report] droop] pass
}

case datasheet.report_section_missing_fails {
    check_error {maktee::datasheet::read_report [datasheet_edited report.json {"figures"} {"numbers"}]} \
        "report */report.json has no section figures"
    check_error {maktee::datasheet::read_report [datasheet_edited report.json {"items"} {"entries"}]} \
        "report */report.json has no section checks.spec.items"
    check_error {maktee::datasheet::read_report [datasheet_edited report.json "\"verdict\"" "verdict"]} \
        "report */report.json is no JSON*"
    check_error {maktee::datasheet::read_report [file join [test_folder] report.json]} \
        "no report */report.json, so the sign-off run did not finish"
}

case datasheet.values_read {
    set values [maktee::datasheet::read_values [datasheet_fixture values.csv]]
    set pairs [maktee::datasheet::row_values $values tracking]
    check_equal "tracking places" [dict keys $pairs] {tt ss ff sf fs}
    check_equal "tracking at ss" [dict get $pairs ss] 125.258995
}

case datasheet.values_garbled_fails {
    check_error {maktee::datasheet::read_values [datasheet_edited values.csv "tracking,ss,125.258995,ns" "tracking,ss,125.25899S,ns"]} \
        "values */values.csv, line 3: '125.25899S' is not a finite decimal number"
    check_error {maktee::datasheet::read_values [datasheet_edited values.csv "tracking,ss,125.258995,ns,layout" "tracking,ss,125.258995,ns"]} \
        "values */values.csv, line 3: 4 fields where the header has 5"
    check_error {maktee::datasheet::read_values [datasheet_edited values.csv "row,where" "row;where"]} \
        "values */values.csv begins with *, not the header row,where,value,unit,netlist"
    check_error {maktee::datasheet::read_values [file join [test_folder] values.csv]} "no values */values.csv"
}

# the report's worst figure of each row is the one in the run's own table, row by row in the same order
case datasheet.worst_equals_table {
    set report [maktee::datasheet::read_report [datasheet_fixture report.json]]
    set values [maktee::datasheet::read_values [datasheet_fixture values.csv]]
    set rows {}
    foreach entry $values {
        if {[dict get $entry row] ni $rows} {
            lappend rows [dict get $entry row]
        }
    }
    set table {}
    foreach line [split [read_text [datasheet_fixture table.md]] \n] {
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[llength $cells] == 8 && [lindex $cells 0] ni {Row ---}} {
            lappend table [lindex $cells 2]
        }
    }
    check_equal "rows" [llength $table] [llength $rows]
    foreach row $rows worst $table {
        set figure [format %.5g [dict get $report figures spec.$row]]
        if {$figure != $worst} {
            error "row $row: the report gives $figure and the table $worst"
        }
    }
}

case datasheet.pick_both_orders {
    check_equal "least" [maktee::datasheet::pick {tt 2.5 ss 1.5} least] {ss 1.5}
    check_equal "least, reversed" [maktee::datasheet::pick {ss 1.5 tt 2.5} least] {ss 1.5}
    check_equal "greatest" [maktee::datasheet::pick {tt 2.5 ss 1.5} greatest] {tt 2.5}
    check_equal "greatest, reversed" [maktee::datasheet::pick {ss 1.5 tt 2.5} greatest] {tt 2.5}
    check_error {maktee::datasheet::pick {} least} "no value to pick the least from"
    check_error {maktee::datasheet::pick {tt 1} worst} "'worst' is neither greatest nor least"
}

case datasheet.row_lines {
    set report [maktee::datasheet::read_report [datasheet_fixture report.json]]
    set values [maktee::datasheet::read_values [datasheet_fixture values.csv]]
    set config [dict create spec [list \
        [dict create name tracking figure track.settle_ns max 1000 unit ns] \
        [dict create name droop_plain figure droop.plain_droop_mv unit mV stretch 1] \
        [dict create name sndr_cold figure sndr.sndr_db min 60 unit dB corners ss at {temp -40}]]]
    set lines [maktee::datasheet::row_lines $config $report $values]
    set tracking [lindex $lines 0]
    check_equal "tracking least" [dict get $tracking least] {ff 44.8706305}
    check_equal "tracking greatest" [dict get $tracking greatest] {ss 125.258995}
    check_equal "tracking typical" [dict get $tracking typical] 71.8540889
    check_equal "tracking worst" [dict get $tracking worst] 125.258995
    check_equal "tracking limit" [dict get $tracking limit] "at most 1000 ns"
    check_equal "stretch status" [dict get [lindex $lines 1] status] stretch
    check_equal "sndr_cold conditions" [dict get [lindex $lines 2] conditions] "ss, -40 C"
    dict lappend config spec [dict create name absent figure track.settle_ns max 1]
    check_error {maktee::datasheet::row_lines $config $report $values} "the run's values hold no row absent"
}

case datasheet.printed_garbled_fails {
    set path [file join [test_folder] post.log]
    write_text $path "sndr_db = 65.75\nsndr_db 65.75\n"
    check_error {maktee::datasheet::read_printed $path} "bench output */post.log, line 2: cannot read 'sndr_db 65.75'"
    write_text $path "sndr_db = 65.7S\n"
    check_error {maktee::datasheet::read_printed $path} "bench output */post.log, line 1: cannot read 'sndr_db = 65.7S'"
    check_error {maktee::datasheet::read_printed [file join [test_folder] absent.log]} "no bench output */absent.log"
}

# pins

# the rectangles are given from an origin of 1 and 2 um, as Magic writes them
case datasheet.lef_pins {
    set macro [maktee::datasheet::read_lef [file join $::root tests cases datasheet_cell.lef] th_tswitch]
    check_equal "size" [list [dict get $macro width] [dict get $macro height]] {40 30}
    check_equal "in" [maktee::datasheet::pin_place $macro in] {edge left layer met3 x 0.5 y 10.5}
    check_equal "out" [maktee::datasheet::pin_place $macro out] {edge right layer met3 x 39.5 y 14.5}
    check_equal "vdd" [dict get [maktee::datasheet::pin_place $macro vdd] edge] top
    check_equal "vss" [dict get [maktee::datasheet::pin_place $macro vss] edge] bottom
    check_error {maktee::datasheet::pin_place $macro clk} "pin clk reaches no edge of the cell"
    check_error {maktee::datasheet::pin_place $macro agnd} "the LEF gives no pin agnd"
    check_error {maktee::datasheet::read_lef [file join $::root tests cases datasheet_cell.lef] th_plain} \
        "LEF */datasheet_cell.lef has no macro th_plain"
    check_error {maktee::datasheet::read_lef [file join [test_folder] absent.lef] th_tswitch} "no LEF */absent.lef"
}

case datasheet.lef_garbled_fails {
    set text [read_text [file join $::root tests cases datasheet_cell.lef]]
    set path [file join [test_folder] cell.lef]
    write_text $path [string map {"RECT 38 12 39 13 ;" "RECT 38 12 39 ;"} $text]
    check_error {maktee::datasheet::read_lef $path th_tswitch} "LEF */cell.lef, pin out: cannot read RECT 38 12 39 "
    write_text $path [string map {"SIZE 40 BY 30 ;" ""} $text]
    check_error {maktee::datasheet::read_lef $path th_tswitch} "LEF */cell.lef gives macro th_tswitch no size"
}

# crossings

case datasheet.crossing_lines {
    set lines [maktee::datasheet::crossing_lines [file join $::root doc crossings_sky130.md]]
    set figures [lmap line $lines {dict get $line figure}]
    if {"track.settle_ns" ni $figures || "held_error.held_error_bow_mv" in $figures} {
        error "judged figures read as '$figures'"
    }
    set text [read_text [file join $::root doc crossings_sky130.md]]
    set path [file join [test_folder] crossings.md]
    write_text $path [regsub -line {^(\| track\.settle_ns \|.*)$} $text {\1 extra |}]
    check_error {maktee::datasheet::crossing_lines $path} "crossing table */crossings.md: the line of track.settle_ns has * cells where the header has *"
    check_error {maktee::datasheet::crossing_lines [file join [test_folder] absent.md]} "no crossing table */absent.md"
}

# plot data

# a sine of amplitude 0.25 V in bin 3 with a 2.5 mV second harmonic, 40 dB below it,
# held from each rising edge of a 64-period clock
proc datasheet_held_samples {path} {
    set pi [expr {acos(-1)}]
    set lines [list " time v(clk) v(in) v(out)"]
    for {set k 0} {$k < 64} {incr k} {
        set angle [expr {2 * $pi * 3 * $k / 64.0}]
        set held [expr {0.9 + 0.25 * sin($angle) + 0.0025 * sin(2 * $angle)}]
        set start [expr {$k * 1e-6}]
        lappend lines " $start 0 0.9 $held" " [expr {$start + 0.5e-6}] 0 0.9 $held" " [expr {$start + 0.6e-6}] 1.8 0.9 $held"
    }
    write_text $path [join $lines \n]\n
}

case datasheet.spectrum_by_hand {
    set path [file join [test_folder] sndr.data]
    datasheet_held_samples $path
    set rows [maktee::datasheet::spectrum $path 3]
    check_equal "bins" [llength $rows] 32
    check_within "signal bin" [lindex $rows 2 1] 0 1e-9
    check_within "second harmonic" [lindex $rows 5 1] -40 0.01
    if {[lindex $rows 9 1] > -100} {
        error "bin 10 reads [lindex $rows 9 1] dB where nothing was put"
    }
}

# 1 mV/us of droop from 2 us on, with clk falling at 1.5 us, so the read starts at 1.6 us
case datasheet.droop_by_hand {
    set path [file join [test_folder] droop.data]
    set lines [list " time v(clk) v(a)"]
    foreach time {0 1e-6 2e-6 2.1e-6 7e-6 12e-6 13e-6} {
        set a [expr {$time > 2e-6 ? 0.5 - 1e-3 * ($time - 2e-6) / 1e-6 : 0.5}]
        set clock [expr {$time < 1.5e-6 ? 1.8 : 0}]
        lappend lines " $time $clock $a"
    }
    write_text $path [join $lines \n]\n
    set rows [maktee::datasheet::droop_traces $path {a}]
    check_equal "points" [lmap row $rows {format %.4g [lindex $row 0]}] {0.4 0.5 5.4}
    check_within "change at 5.4 us" [lindex $rows end 1] -5.0 1e-9
    check_error {maktee::datasheet::droop_traces $path {a b}} "waveform file */droop.data has no column v(b)"
}

case datasheet.missing_plot_data_fails {
    set folder [test_folder]
    check_error {maktee::datasheet::spectrum [file join $folder sndr.data] 3} "waveform file */sndr.data is missing"
    check_error {maktee::datasheet::held_error [file join $folder held_error.data]} "waveform file */held_error.data is missing"
    check_error {maktee::measure::resistance_sweeps $folder {tswitch}} "waveform file */ron_sweep_above.data is missing"
    check_error {maktee::datasheet::currents [file join $folder leakage.data] {tswitch plain}} "waveform file */leakage.data is missing"
}

case datasheet.currents_read {
    set currents [maktee::datasheet::currents [file join $::root tests cases leakage.data] {plain tswitch}]
    set table [maktee::measure::read_table [file join $::root tests cases leakage.data] {v-sweep v(in) i(vplain) i(vtswitch)}]
    check_equal "points" [llength $currents] [llength [dict get $table v(in)]]
    check_near "first plain" [lindex $currents 0 1] [expr {max(abs([lindex [dict get $table i(vplain)] 0]) * 1e12, 1e-6)}] 1e-9
}

case datasheet.gate_area {
    set path [file join [test_folder] cell.spice]
    write_text $path [join {
        ".subckt th_tswitch in out clk agnd vdd vss"
        "X1 vdd__t0 clk__t2 a vdd__t0 sg13_lv_pmos ad=0.4p w=1.2u l=0.13u"
        "X2 vss clk b vss sg13_lv_nmos w=0.3u l=0.13u"
        "X3 vss clkb c vss sg13_lv_nmos w=5u l=5u"
        "X4 clk d e vss sg13_lv_nmos w=5u l=5u"
        "X5 vss__t1 clk__t4 f vss sky130_fd_pr__nfet_01v8 ad=0.1218 w=0.42 l=0.15"
        ".ends"
    } \n]\n
    set found [maktee::datasheet::gate_area $path clk]
    check_equal "count" [dict get $found count] 3
    check_near "area" [dict get $found area] [expr {1.5 * 0.13 + 0.42 * 0.15}] 1e-9
    check_error {maktee::datasheet::gate_area $path agnd} "netlist */cell.spice holds no gate on agnd"
    write_text $path "X1 vss clk b vss sg13_lv_nmos w=3e-07 l=0.13u\n"
    check_error {maktee::datasheet::gate_area $path clk} "netlist */cell.spice: cannot read the width and length of*"
}

case datasheet.kit_notes {
    check_equal "sky130 input" [maktee::datasheet::note sky130 in_function] ", driven from a low-impedance source"
    check_equal "sg13g2 input" [maktee::datasheet::note sg13g2 in_function] ""
    check_equal "unknown key" [maktee::datasheet::note sky130 out] ""
    check_equal "paragraph" [maktee::datasheet::note_paragraph sky130 hold] "\n[maktee::datasheet::note sky130 hold]\n"
    check_equal "no paragraph" [maktee::datasheet::note_paragraph sg13g2 hold] ""
}
