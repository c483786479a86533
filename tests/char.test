# reader on the hand tables

# the hand tables are made for a kit of their own, which has one device
dict set maktee::char::kits small {devices {nfet {model nfet polarity n}}}

proc char_small {} {
    maktee::char::load small [file join $::root tests cases char_small.tcl]
}

proc char_small_text {} {
    return [read_text [file join $::root tests cases char_small.tcl]]
}

# the hand table with one more entry of a table, the first value given and the rest ordinary
proc char_small_with {table first} {
    set ordinary [dict create on_resistance 100 channel_charge 1e-15 overlap 1e-16 released_charge 1e-15]
    set rest [expr {[dict exists $ordinary $table] ? [dict get $ordinary $table] : 1e-9}]
    set count [llength [dict get $maktee::char::tables $table axes]]
    set axes [lrepeat $count {0 1.0}]
    set values [concat [list $first] [lrepeat [expr {(1 << $count) - 1}] $rest]]
    return "[char_small_text]\ndict set char data $table nfet tt 1.0 0.1 [list [dict create axes $axes values $values]]\n"
}

proc char_load_text {name text {kit small}} {
    set path [file join [test_folder_path] $name.tcl]
    write_text $path $text
    return [list maktee::char::load $kit $path]
}

case char.reader_nokit {
    check_error {maktee::char::load nokit} "*kit nokit*"
    check_error [list maktee::char::load nokit [file join $::root tests cases char_small.tcl]] "*kit nokit*"
    check_error {maktee::char::value nokit on_resistance nfet tt 1.0 0.1 0.5} "*kit nokit*"
    check_error {maktee::char::kit nokit} "*nokit*"
}

case char.reader_wrong_kit {
    set folder [test_folder]
    check_error {maktee::char::load sky130 char/sg13g2.tcl} "*char/sg13g2.tcl*made for kit 'sg13g2', not for sky130*"
    check_error {maktee::char::value sky130 on_resistance sg13_lv_nmos tt 0.3 0.13 0.6} "*no device sg13_lv_nmos*"

    # a table of another kit under this name, and the devices against the kit
    set text [char_small_text]
    set path [file join $folder sky130.tcl]
    check_error [char_load_text sky130 $text sky130] "*$path*made for kit 'small', not for sky130*"
    set path [file join $folder device.tcl]
    check_error [char_load_text device [string map {{kit small} {kit sky130}} $text] sky130] \
        "*$path*device nfet is not a device of kit sky130*"
    set path [file join $folder model.tcl]
    check_error [char_load_text model [string map {{model nfet} {model pfet}} $text]] "*$path*device nfet has no model nfet*"
    set path [file join $folder polarity.tcl]
    check_error [char_load_text polarity [string map {{polarity n} {polarity p}} $text]] "*$path*device nfet has no polarity n*"
    set path [file join $folder kitless.tcl]
    check_error [char_load_text kitless [string map {{dict set char kit small} {}} $text]] "*$path has no kit*"
}

case char.reader_missing_names {
    char_small
    check_error {maktee::char::value small gate_current nfet tt 1.0 0.1 0 0 0} "*no table gate_current*"
    check_error {maktee::char::value small on_resistance pfet tt 1.0 0.1 0.5} "*no device pfet*"
    check_error {maktee::char::value small on_resistance nfet ss 1.0 0.1 0.5} "*no corner ss*"
    check_error {maktee::char::value small on_resistance nfet tt 1.0 0.1 0.5 0.5} "*coordinates*"
}

case char.reader_length_outside {
    char_small
    check_error {maktee::char::value small on_resistance nfet tt 1.0 0.099 0.5} "*length of nfet = 0.099*outside*"
    check_error {maktee::char::value small on_resistance nfet tt 1.0 0.301 0.5} "*length of nfet = 0.301*outside*"
}

case char.reader_width_outside {
    char_small
    check_error {maktee::char::value small on_resistance nfet tt 0.999 0.1 0.5} "*width of nfet = 0.999*outside*1.0 to 2.0*"
    check_error {maktee::char::value small on_resistance nfet tt 2.001 0.1 0.5} "*width of nfet = 2.001*outside*1.0 to 2.0*"
    check_error {maktee::char::axes small on_resistance nfet tt 1.5 0.1} "*no width 1.5*"
    check_near "on the edge" [maktee::char::value small on_resistance nfet tt 2.0 0.1 0] 300 1e-12
}

case char.reader_point_just_outside {
    char_small
    check_error {maktee::char::value small on_resistance nfet tt 1.0 0.1 1.001} "*vin = 1.001*outside*"
    check_error {maktee::char::value small on_resistance nfet tt 1.0 0.1 -0.001} "*vin = -0.001*outside*"
    check_error {maktee::char::value small off_current nfet tt 1.0 0.1 0.001 0.5} "*vgs = 0.001*outside*"
    check_error {maktee::char::value small off_current nfet tt 1.0 0.1 -0.25 1.001} "*vds = 1.001*outside*"
    check_near "on the edge" [maktee::char::value small on_resistance nfet tt 1.0 0.1 1.0] 200 1e-12
}

case char.reader_argument_not_number {
    char_small
    foreach text {NaN Inf -Inf 0x1 1e400 010} {
        check_error [list maktee::char::value small on_resistance nfet tt $text 0.1 0.5] "*width of nfet '$text' is not a decimal number*"
        check_error [list maktee::char::value small on_resistance nfet tt 1.0 $text 0.5] "*length of nfet '$text' is not a decimal number*"
        check_error [list maktee::char::value small on_resistance nfet tt 1.0 0.1 $text] "*on_resistance coordinate vin '$text' is not a decimal number*"
        check_error [list maktee::char::value small off_current nfet tt 1.0 0.1 -0.25 $text] "*off_current coordinate vds '$text' is not a decimal number*"
        check_error [list maktee::char::axes small on_resistance nfet tt $text 0.1] "*width of nfet '$text' is not a decimal number*"
        check_error [list maktee::char::axes small on_resistance nfet tt 1.0 $text] "*length of nfet '$text' is not a decimal number*"
    }

    # other decimal spellings are read
    check_near "leading point" [maktee::char::value small on_resistance nfet tt 1 .1 .75] 250 1e-12
    check_near "exponent" [maktee::char::value small on_resistance nfet tt 1e0 1.e-1 +7.5e-1] 250 1e-12
}

case char.interpolation_unequal_neighbours {
    char_small
    # rising then falling neighbours along the input
    check_near "rising" [maktee::char::value small on_resistance nfet tt 1.0 0.1 0.25] 200 1e-12
    check_near "falling" [maktee::char::value small on_resistance nfet tt 1.0 0.1 0.75] 250 1e-12
    check_near "falling first" [maktee::char::value small on_resistance nfet tt 1.0 0.3 0.25] 300 1e-12
    check_near "rising second" [maktee::char::value small on_resistance nfet tt 1.0 0.3 0.75] 250 1e-12

    # between the lengths, both orders
    check_near "length, rising" [maktee::char::value small on_resistance nfet tt 1.0 0.15 0] 200 1e-12
    check_near "length, falling" [maktee::char::value small on_resistance nfet tt 1.0 0.15 0.5] 250 1e-12

    # both axes of a grid
    check_near "grid" [maktee::char::value small off_current nfet tt 1.0 0.1 -0.25 0.25] 10.75e-9 1e-12
    check_near "grid, falling" [maktee::char::value small off_current nfet tt 1.0 0.1 -0.25 0.75] 14e-9 1e-12
}

case char.interpolation_width {
    char_small
    # rising then falling neighbours across the width
    check_near "width, rising" [maktee::char::value small on_resistance nfet tt 1.25 0.1 0] 150 1e-12
    check_near "width, falling" [maktee::char::value small on_resistance nfet tt 1.25 0.1 0.5] 250 1e-12
    check_near "width, wide end" [maktee::char::value small on_resistance nfet tt 2.0 0.3 0.5] 300 1e-12

    # width, length and input together
    check_near "width and length" [maktee::char::value small on_resistance nfet tt 1.5 0.2 0] 400 1e-12
    check_near "width, length and input" [maktee::char::value small on_resistance nfet tt 1.5 0.2 0.25] 300 1e-12
    check_near "width and grid" [maktee::char::value small off_current nfet tt 1.5 0.2 -0.25 0.25] 10.75e-9 1e-12
}

case char.reader_missing_file {
    set folder [test_folder]
    set path [file join $folder absent.tcl]
    check_error [list maktee::char::load small $path] "*kit small*$path is missing*"
    check_error [list maktee::char::load small $folder] "*kit small*$folder is missing*"
}

case char.reader_garbled_file {
    set folder [test_folder]
    set text [char_small_text]
    set cases [dict create \
        syntax "$text\ndict set char data \{" \
        values [string map {{values {100 300 200}} {values {100 300}}} $text] \
        number [string map {{values {100 300 200}} {values {100 x 200}}} $text] \
        hex [string map {{values {100 300 200}} {values {100 0x12C 200}}} $text] \
        order [string map {{axes {{0 0.5 1.0}}} {axes {{0 1.0 0.5}}}} $text] \
        point [string map {{axes {{0 0.5 1.0}}} {axes {{0 0x1 Inf}}}} $text] \
        width [string map {{nfet tt 2.0 0.1} {nfet tt wide 0.1}} $text] \
        unlisted_width [string map {{nfet tt 2.0 0.1} {nfet tt 3.0 0.1}} $text] \
        unlisted_length [string map {{nfet tt 2.0 0.1} {nfet tt 2.0 0.2}} $text] \
        widths [string map {{widths {1.0 2.0}} {widths {1.0 -2.0}}} $text] \
        nan_widths [string map {{widths {1.0 2.0}} {widths {1.0 NaN}}} $text] \
        no_lengths [string map {{lengths {0.1 0.3}} {lengths {}}} $text] \
        unknown_table [string map {{data off_current nfet tt 2.0 0.3} {data off_leakage nfet tt 2.0 0.3}} $text] \
        unknown_corner [string map {{data off_current nfet tt 2.0 0.3} {data off_current nfet ss 2.0 0.3}} $text] \
        vdd [string map {{vdd 1.0} {vdd 0}} $text] \
        temp [string map {{temp 85} {temp hot}} $text] \
        cold [string map {{temp 85} {temp -273.15}} $text] \
        empty "" \
    ]
    set fields [dict create \
        values "*has 2 values where 3 are expected*" \
        number "*holds 'x', not a number*" \
        hex "*holds '0x12C', not a number*" \
        order "*axis that is not rising*" \
        point "*axis that is not rising*" \
        width "*width 'wide'*" \
        unlisted_width "*width '3.0', which is not among the widths of nfet*" \
        unlisted_length "*length '0.2', which is not among the lengths of nfet*" \
        widths "*widths of nfet hold '-2.0'*" \
        nan_widths "*widths of nfet hold 'NaN'*" \
        no_lengths "*device nfet has no lengths*" \
        unknown_table "*unknown table off_leakage*" \
        unknown_corner "*corner ss, which is not among its corners*" \
        vdd "*corner tt has vdd '0'*" \
        temp "*corner tt has temp 'hot'*" \
        cold "*corner tt has temp '-273.15'*" \
    ]
    dict for {name body} $cases {
        set path [file join $folder $name.tcl]
        write_text $path $body
        set pattern [expr {[dict exists $fields $name] ? [dict get $fields $name] : "*"}]
        check_error [list maktee::char::load small $path] "*$path$pattern"
    }

    # just inside the corner limits
    write_text [file join $folder warm.tcl] [string map {{temp 85} {temp -273.14} {vdd 1.0} {vdd 1e-3}} $text]
    maktee::char::load small [file join $folder warm.tcl]
}

case char.reader_empty_sections {
    set folder [test_folder]
    set text [char_small_text]
    set header "set char \[dict create\]\ndict set char kit small\n"
    set cases [dict create \
        all "${header}dict set char corners {}\ndict set char devices {}\ndict set char data {}\n" \
        corners "[string map {{dict set char corners tt {process tt vdd 1.0 temp 85}} {dict set char corners {}}} $text]" \
        devices "$text\ndict set char devices {}\n" \
        data "$text\ndict set char data {}\n" \
        table "$text\ndict set char data large_signal {}\n" \
        device "$text\ndict set char data on_resistance nfet {}\n" \
        corner "$text\ndict set char data on_resistance nfet tt {}\n" \
        width "$text\ndict set char data on_resistance nfet tt 1.0 {}\n" \
        corner_fields "$text\ndict set char corners ss {process ss}\n" \
        device_fields "$text\ndict set char devices nfet {model nfet polarity n}\n" \
        corners_garbled "$text\ndict set char corners {tt}\n" \
    ]
    set fields [dict create \
        all "*corners is empty*" \
        corners "*corners is empty*" \
        devices "*devices is empty*" \
        data "*data is empty*" \
        table "*data of large_signal is empty*" \
        device "*data of on_resistance nfet is empty*" \
        corner "*data of on_resistance nfet tt is empty*" \
        width "*data of on_resistance nfet tt 1.0 is empty*" \
        corner_fields "*corner ss has no vdd*" \
        device_fields "*device nfet has no widths*" \
        corners_garbled "*corners is not a dictionary*" \
    ]
    dict for {name body} $cases {
        set path [file join $folder $name.tcl]
        write_text $path $body
        check_error [list maktee::char::load small $path] "*$path: [dict get $fields $name]"
    }
}

# values of each table at and just past what a device can give
case char.reader_unphysical_values {
    set folder [test_folder]
    set positive {on_resistance channel_charge overlap}
    set currents {off_current junction large_signal gate_current}
    set refused {}
    set accepted {}
    foreach table $positive {
        lappend refused $table 0 $table -0 $table -4751 $table -1e-30
        lappend accepted $table 1e-30
    }
    foreach table $currents {
        lappend refused $table 0.0100001 $table -0.0100001
        lappend accepted $table 0.01 $table -0.01 $table 0 $table -2.5e-12
    }
    lappend accepted released_charge -1e-15 released_charge 0 released_charge 1e-15
    foreach table [dict keys $maktee::char::tables] {
        lappend refused $table NaN $table Inf $table -Inf $table 1e400 $table 0x10
    }

    set index 0
    foreach {table value} $refused {
        set path [file join $folder refused_[incr index].tcl]
        write_text $path [char_small_with $table $value]
        check_error [list maktee::char::load small $path] "*$path: $table nfet tt 1.0 0.1 holds*$value*"
    }
    foreach {table value} $accepted {
        set path [file join $folder accepted_[incr index].tcl]
        write_text $path [char_small_with $table $value]
        if {[catch {maktee::char::load small $path} message]} {
            error "$table value $value is refused: $message"
        }
    }

    # a refused table leaves the one loaded before in place
    char_small
    catch {maktee::char::load small [file join $folder refused_1.tcl]}
    check_near "after a refused table" [maktee::char::value small on_resistance nfet tt 1.0 0.1 0.5] 300 1e-12
}

# corners of the limits file

proc char_limits_text {} {
    return [read_text [file join $::root signoff th_sky130.limits.toml]]
}

proc char_limits_copy {folder name text} {
    set path [file join $folder $name.toml]
    write_text $path $text
    return $path
}

case char.limits_corners_checked {
    set folder [test_folder]
    set text [char_limits_text]
    set tt "name = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 85\n"
    set refused [dict create \
        hot [list [string map {"vdd = 1.8\ntemp = 85" "vdd = 1.8\ntemp = \"hot\""} $text] "corner tt: temp 'hot'"] \
        twice [list [string map {{name = "ss"} {name = "tt"}} $text] "corner tt is given twice"] \
        vdd_zero [list [string map {"vdd = 1.8\n" "vdd = 0\n"} $text] "corner tt: vdd '0' is not a number above zero"] \
        vdd_negative [list [string map {"vdd = 1.8\n" "vdd = -1.8\n"} $text] "corner tt: vdd '-1.8'"] \
        vdd_text [list [string map {"vdd = 1.8\n" "vdd = \"1.8 V\"\n"} $text] "corner tt: vdd '1.8 V'"] \
        vdd_hex [list [string map {"vdd = 1.8\n" "vdd = 0x1\n"} $text] "line 9: '0x1'"] \
        vdd_quoted_hex [list [string map {"vdd = 1.8\n" "vdd = \"0x1\"\n"} $text] "corner tt: vdd '0x1'"] \
        vdd_octal [list [string map {"vdd = 1.8\n" "vdd = 010\n"} $text] "line 9: '010'"] \
        vdd_huge [list [string map {"vdd = 1.8\n" "vdd = 1e400\n"} $text] "corner tt: vdd '1e400'"] \
        vdd_array [list [string map {"vdd = 1.8\n" "vdd = \[1.8, 1.62\]\n"} $text] "corner tt: vdd '1.8 1.62'"] \
        cold [list [string map {"vdd = 1.8\ntemp = 85" "vdd = 1.8\ntemp = -273.15"} $text] "corner tt: temp '-273.15'"] \
        no_name [list [string map [list $tt "process = \"tt\"\nvdd = 1.8\ntemp = 85\n"] $text] "corner 1 has no name"] \
        no_process [list [string map [list $tt "name = \"tt\"\nvdd = 1.8\ntemp = 85\n"] $text] "corner 1 has no process"] \
        no_vdd [list [string map [list $tt "name = \"tt\"\nprocess = \"tt\"\ntemp = 85\n"] $text] "corner 1 has no vdd"] \
        no_temp [list [string map [list $tt "name = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\n"] $text] "corner 1 has no temp"] \
        name_spaced [list [string map {{name = "ss"} {name = "s s"}} $text] "corner 2: name 's s'"] \
        name_kept [list [string map {{name = "ss"} {name = "tt_27"}} $text] "corner tt_27: the name tt_27 is kept"] \
        name_kept_cold [list [string map {{name = "sf"} {name = "ss_cold"}} $text] "corner ss_cold: the name ss_cold is kept"] \
        process_spaced [list [string map {{process = "ss"} {process = "s s"}} $text] "corner ss: process 's s'"] \
        no_tt [list [string map {{name = "tt"} {name = "typical"}} $text] " has no tt corner"] \
        no_corners [list [regsub -all {\[\[corner\]\]} $text {[[corners]]}] " has no *corner* entries"] \
        corner_table [list "\[corner\]\n$tt" " has no *corner* entries"] \
        garbled [list [string map {"vdd = 1.8\n" "vdd 1.8\n"} $text] "line 9: cannot read"] \
    ]
    dict for {name entry} $refused {
        lassign $entry body pattern
        set path [char_limits_copy $folder $name $body]
        check_error [list maktee::char::limits_corners $path] "*$path*$pattern*"
    }
    check_error [list maktee::char::limits_corners [file join $folder absent.toml]] "*absent.toml is missing*"

    # just inside the limits
    set path [char_limits_copy $folder inside [string map {"vdd = 1.8\ntemp = 85" "vdd = 1e-3\ntemp = -273.14"} $text]]
    set corners [maktee::char::limits_corners $path]
    check_equal "tt" [dict get $corners tt] {process tt vdd 1e-3 temp -273.14}
    check_equal "corners" [dict keys $corners] {tt ss ff sf fs}
    foreach kit {sky130 sg13g2} {
        check_equal "$kit corners" [dict keys [maktee::char::corners $kit]] {tt ss ff sf fs tt_27 ss_cold}
    }
}

# committed tables

proc char_vdd {kit corner} {
    return [dict get [maktee::char::corners $kit] $corner vdd]
}

proc char_limits_corners {kit} {
    return [dict keys [maktee::char::limits_corners [file join $::root signoff th_$kit.limits.toml]]]
}

case char.committed_tables_complete {
    foreach kit {sky130 sg13g2} {
        set char [maktee::char::load $kit]
        set properties [maktee::char::kit $kit]
        set tables {}
        foreach deck [dict get $properties decks] {
            lappend tables {*}[dict get $maktee::char::decks $deck]
        }
        foreach table $tables {
            dict for {device settings} [dict get $properties devices] {
                foreach corner [concat [char_limits_corners $kit] tt_27 ss_cold] {
                    foreach width [dict get $settings widths] {
                        foreach length [dict get $settings lengths] {
                            if {![dict exists $char data $table $device $corner $width $length]} {
                                error "$kit table has no $table for $device at $corner, w = $width, l = $length"
                            }
                        }
                    }
                }
            }
        }
        set first_line [lindex [split [read_text [file join $::root char $kit.tcl]] \n] 0]
        if {![string match "# generated by bin/characterise*" $first_line]} {
            error "char/$kit.tcl does not name its generator on its first line"
        }
    }
}

case char.committed_width_outside {
    foreach kit {sky130 sg13g2} {
        maktee::char::load $kit
        dict for {device settings} [dict get [maktee::char::kit $kit] devices] {
            set widths [dict get $settings widths]
            set length [lindex [dict get $settings lengths] 0]
            set level [expr {[char_vdd $kit tt] / 2}]
            foreach width [list [expr {[lindex $widths 0] - 0.001}] [expr {[lindex $widths end] + 0.001}]] {
                check_error [list maktee::char::value $kit on_resistance $device tt $width $length $level] \
                    "*width of $device = $width*outside*"
            }
        }
    }
}

# second simulations

# the middle width and the shortest length
proc char_device {kit polarity} {
    dict for {device properties} [dict get [maktee::char::kit $kit] devices] {
        if {[dict get $properties polarity] eq $polarity} {
            set widths [dict get $properties widths]
            set width [lindex $widths [expr {[llength $widths] / 2}]]
            return [list $device $width [lindex [dict get $properties lengths] 0]]
        }
    }
    error "kit $kit has no $polarity device"
}

proc char_simulate {kit corner title body} {
    set folder [test_folder]
    maktee::char::prepare $folder $kit $corner
    maktee::char::environment $kit
    write_text [file join $folder run.sp] "$title\n.include setup.spice\n$body\n.end\n"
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


# on-resistance against the time constant of a 1 pF capacitor settling 2 mV onto the input
proc char_check_on_resistance {kit polarity} {
    lassign [char_device $kit $polarity] device width length
    set vdd [char_vdd $kit tt]
    set level [expr {$vdd / 2}]
    set resistance [expr {[maktee::char::value $kit on_resistance $device tt $width $length $level] / $width}]
    set tau [expr {$resistance * 1e-12}]
    set gate [expr {$polarity eq "n" ? $vdd : 0}]
    set body [expr {$polarity eq "n" ? 0 : $vdd}]
    set data [char_simulate $kit tt "on-resistance check" [join [list \
        "vin in 0 $level" "vgate g 0 $gate" "vbody b 0 $body" \
        [maktee::char::instance $kit $device $width $length {x1 out g in b}] \
        "cload out 0 1p" ".ic v(out)=[expr {$level + 2e-3}]" \
        ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=9" \
        "tran [expr {$tau / 200}] [expr {4 * $tau}]" "wrdata check.data v(out)" ".endc"] \n]]
    set times [maktee::char::column $data time]
    set excess [lmap value [maktee::char::column $data v(out)] {expr {$value - $level}}]
    set start [lindex $excess 0]
    set crossing [lindex [maktee::measure::crossings $times $excess [expr {$start * exp(-1)}] fall] 0]
    if {$crossing eq ""} {
        error "the capacitor never settles to 1/e of its step"
    }
    set measured [expr {$crossing / 1e-12}]
    puts "  $kit $device w=$width l=$length tt, vin $level V: table [format %.4g $resistance] ohm, RC [format %.4g $measured] ohm"
    check_near "$kit $device on-resistance from RC" $measured $resistance 0.05
}

case char.check_on_resistance_sky130 {
    char_check_on_resistance sky130 n
}

case char.check_on_resistance_sg13g2 {
    char_check_on_resistance sg13g2 p
}

# off-current against the droop of 1 pF on the drain, gate at the source
proc char_check_off_current {kit polarity} {
    lassign [char_device $kit $polarity] device width length
    set vdd [char_vdd $kit tt]
    set current [expr {[maktee::char::value $kit off_current $device tt $width $length 0 $vdd] * $width}]
    set window [expr {1e-12 * 0.01 * $vdd / $current}]
    if {$polarity eq "n"} {
        set bias [list "vsource s 0 0" "vgate g 0 0" "vbody b 0 0" ".ic v(out)=$vdd"]
    } else {
        set bias [list "vsource s 0 $vdd" "vgate g 0 $vdd" "vbody b 0 $vdd" ".ic v(out)=0"]
    }
    set data [char_simulate $kit tt "off-current check" [join [concat $bias [list \
        [maktee::char::instance $kit $device $width $length {x1 out g s b}] \
        "cload out 0 1p" \
        ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=9" \
        "tran [expr {$window / 100}] $window" "wrdata check.data v(out)" ".endc"]] \n]]
    set values [maktee::char::column $data v(out)]
    set step [expr {[lindex $values end] - [lindex $values 0]}]
    set sign [expr {$polarity eq "n" ? -1 : 1}]
    set measured [expr {$sign * 1e-12 * $step / [lindex [maktee::char::column $data time] end]}]
    set middle [expr {$vdd - abs($step) / 2}]
    set expected [expr {[maktee::char::value $kit off_current $device tt $width $length 0 $middle] * $width}]
    puts "  $kit $device w=$width l=$length tt, vgs 0: table [format %.4g $expected] A, droop [format %.4g $measured] A"
    check_near "$kit $device off-current from droop" $measured $expected 0.05
}

# hold current against the droop of 1 pF on the source, held VDD/10 from the off rail
# at a fast corner, because at tt and VDD/4 the current is near the gmin floor
proc char_check_hold_current {kit polarity corner} {
    lassign [char_device $kit $polarity] device width length
    set vdd [char_vdd $kit $corner]
    set level [expr {0.1 * $vdd}]
    set current [expr {[maktee::char::value $kit hold_current $device $corner $width $length $level] * $width}]
    set window [expr {1e-12 * 0.002 * $vdd / abs($current)}]
    if {$polarity eq "n"} {
        set bias [list "vdrain d 0 [expr {$vdd / 2}]" "vgate g 0 0" "vbody b 0 0" ".ic v(out)=$level"]
        set start $level
    } else {
        set bias [list "vdrain d 0 [expr {$vdd / 2}]" "vgate g 0 $vdd" "vbody b 0 $vdd" ".ic v(out)=[expr {$vdd - $level}]"]
    }
    set data [char_simulate $kit $corner "hold-current check" [join [concat $bias [list \
        [maktee::char::instance $kit $device $width $length {x1 d g out b}] \
        "cload out 0 1p" \
        ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=9" \
        "tran [expr {$window / 100}] $window" "wrdata check.data v(out)" ".endc"]] \n]]
    set values [maktee::char::column $data v(out)]
    set step [expr {[lindex $values end] - [lindex $values 0]}]
    # into the hold node for the nmos; out of it for the mirrored pmos
    set sign [expr {$polarity eq "n" ? 1 : -1}]
    set measured [expr {$sign * 1e-12 * $step / [lindex [maktee::char::column $data time] end]}]
    set middle [expr {$level + $sign * $step / 2}]
    set expected [expr {[maktee::char::value $kit hold_current $device $corner $width $length $middle] * $width}]
    puts "  $kit $device w=$width l=$length $corner, held $level V from the off rail: table [format %.4g $expected] A, droop [format %.4g $measured] A"
    check_near "$kit $device hold current from droop" $measured $expected 0.05
}

case char.check_hold_current_sky130 {
    char_check_hold_current sky130 p fs
}

case char.check_hold_current_sg13g2 {
    char_check_hold_current sg13g2 n ff
}

case char.check_off_current_sky130 {
    char_check_off_current sky130 p
}

case char.check_off_current_sg13g2 {
    char_check_off_current sg13g2 n
}

# gate charge against the step on 1 pF holding source, drain and body, the gate turned off as in the table
proc char_check_channel_charge {kit polarity} {
    lassign [char_device $kit $polarity] device width length
    set vdd [char_vdd $kit tt]
    if {$polarity eq "n"} {
        set level 0
        set ramp "pwl(0 $vdd 10n $vdd 110n 0)"
        set sign 1
    } else {
        set level $vdd
        set ramp "pwl(0 0 10n 0 110n $vdd)"
        set sign -1
    }
    set charge [expr {[maktee::char::value $kit channel_charge $device tt $width $length $level] * $width * $length
        + [maktee::char::value $kit overlap $device tt $width $length $level] * $width * $vdd}]
    set expected [expr {-$sign * $charge / 1e-12}]
    set data [char_simulate $kit tt "channel charge check" [join [list \
        "vgate g 0 $ramp" \
        [maktee::char::instance $kit $device $width $length {x1 out g out out}] \
        "cload out 0 1p" ".ic v(out)=$level" \
        ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=9" \
        "tran 0.1n 120n 0 0.1n" "wrdata check.data v(out)" ".endc"] \n]]
    set times [maktee::char::column $data time]
    set values [maktee::char::column $data v(out)]
    set measured [expr {[lindex $values end] - [maktee::measure::value_at $times $values 10e-9]}]
    puts "  $kit $device w=$width l=$length tt, input $level V: table [format %.4g $expected] V, step [format %.4g $measured] V"
    check_near "$kit $device step from gate charge" $measured $expected 0.05
}

case char.check_channel_charge_sky130 {
    char_check_channel_charge sky130 n
}

case char.check_channel_charge_sg13g2 {
    char_check_channel_charge sg13g2 p
}

# released charge against the step on 1 pF holding source and drain only, body at its rail
case char.check_released_charge_sky130 {
    set kit sky130
    lassign [char_device $kit n] device width length
    set vdd [char_vdd $kit tt]
    set level [expr {$vdd / 4}]
    set charge [expr {[maktee::char::value $kit released_charge $device tt $width $length $level] * $width * $length
        + [maktee::char::value $kit overlap $device tt $width $length $level] * $width * $vdd}]
    set expected [expr {-$charge / 1e-12}]
    set data [char_simulate $kit tt "released charge check" [join [list \
        "vgate g 0 pwl(0 $vdd 10n $vdd 110n 0)" "vbody b 0 0" \
        [maktee::char::instance $kit $device $width $length {x1 out g out b}] \
        "cload out 0 1p" ".ic v(out)=$level" \
        ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=9" \
        "tran 0.1n 120n 0 0.1n" "wrdata check.data v(out)" ".endc"] \n]]
    set times [maktee::char::column $data time]
    set values [maktee::char::column $data v(out)]
    set measured [expr {[lindex $values end] - [maktee::measure::value_at $times $values 10e-9]}]
    puts "  $kit $device w=$width l=$length tt, input $level V: table [format %.4g $expected] V, step [format %.4g $measured] V"
    check_near "$kit $device step from released charge" $measured $expected 0.05
}

# junction current against the droop of 1 pF on drain, source and gate, body at the rail
case char.check_junction_sky130 {
    set kit sky130
    lassign [char_device $kit n] device width length
    set vdd [char_vdd $kit tt]
    set level [expr {$vdd / 2}]
    set current [expr {2 * [maktee::char::value $kit junction $device tt $width $length $level] * $width}]
    set window [expr {1e-12 * 0.01 * $vdd / $current}]
    set data [char_simulate $kit tt "junction check" [join [list \
        "vbody b 0 0" \
        [maktee::char::instance $kit $device $width $length {x1 out out out b}] \
        "cload out 0 1p" ".ic v(out)=$level" \
        ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=9" \
        "tran [expr {$window / 100}] $window" "wrdata check.data v(out)" ".endc"] \n]]
    set values [maktee::char::column $data v(out)]
    set step [expr {[lindex $values end] - [lindex $values 0]}]
    set measured [expr {-1e-12 * $step / [lindex [maktee::char::column $data time] end]}]
    set expected [expr {2 * [maktee::char::value $kit junction $device tt $width $length [expr {$level + $step / 2}]] * $width}]
    puts "  $kit $device w=$width l=$length tt, both junctions at $level V: table [format %.4g $expected] A, droop [format %.4g $measured] A"
    check_near "$kit $device junction current from droop" $measured $expected 0.05
}

# large-signal current against the slope of 1 pF discharging from vdd/2 away from the source
proc char_check_large_signal {kit polarity} {
    lassign [char_device $kit $polarity] device width length
    set vdd [char_vdd $kit tt]
    if {$polarity eq "n"} {
        set source [expr {$vdd / 4}]
        set start [expr {$source + $vdd / 2}]
        set bias [list "vsource s 0 $source" "vgate g 0 $vdd" "vbody b 0 0"]
        set sense fall
    } else {
        set source [expr {3 * $vdd / 4}]
        set start [expr {$source - $vdd / 2}]
        set bias [list "vsource s 0 $source" "vgate g 0 0" "vbody b 0 $vdd"]
        set sense rise
    }
    set current [expr {[maktee::char::value $kit large_signal $device tt $width $length $source [expr {$vdd / 4}]] * $width}]
    set duration [expr {1e-12 * $vdd / $current}]
    set data [char_simulate $kit tt "large-signal check" [join [concat $bias [list \
        [maktee::char::instance $kit $device $width $length {x1 out g s b}] \
        "cload out 0 1p" ".ic v(out)=$start" \
        ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=9" \
        "tran [expr {$duration / 2000}] $duration" "wrdata check.data v(out)" ".endc"]] \n]]
    set times [maktee::char::column $data time]
    set values [maktee::char::column $data v(out)]
    set middle [expr {($source + $start) / 2}]
    set before [lindex [maktee::measure::crossings $times $values [expr {$middle + 0.005}] $sense] 0]
    set after [lindex [maktee::measure::crossings $times $values [expr {$middle - 0.005}] $sense] 0]
    if {$before eq "" || $after eq ""} {
        error "the capacitor never passes [format %.3f $middle] V"
    }
    set measured [expr {1e-12 * 0.01 / abs($after - $before)}]
    puts "  $kit $device w=$width l=$length tt, source $source V, vds vdd/4: table [format %.4g $current] A, slope [format %.4g $measured] A"
    check_near "$kit $device current from the slope" $measured $current 0.05
}

case char.check_large_signal_sky130 {
    char_check_large_signal sky130 p
}

case char.check_large_signal_sg13g2 {
    char_check_large_signal sg13g2 n
}

# gate current against the droop of 1 pF on source and drain, gate high against gate low
case char.check_gate_current_sg13g2 {
    set kit sg13g2
    lassign [char_device $kit n] device width
    set length 0.5
    set vdd [char_vdd $kit tt]
    set level [expr {$vdd / 4}]
    set expected [expr {([maktee::char::value $kit gate_current $device tt $width $length $vdd $level $level]
        - [maktee::char::value $kit gate_current $device tt $width $length 0 $level $level]) * $width}]
    set window 100e-6
    set data [char_simulate $kit tt "gate current check" [join [list \
        "vhigh high 0 $vdd" "vlow low 0 0" \
        [maktee::char::instance $kit $device $width $length {x1 on high on low}] \
        [maktee::char::instance $kit $device $width $length {x2 off low off low}] \
        "con on 0 1p" "coff off 0 1p" ".ic v(on)=$level v(off)=$level" \
        ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=9" \
        "tran 1u $window" "wrdata check.data v(on) v(off)" ".endc"] \n]]
    set on [maktee::char::column $data v(on)]
    set off [maktee::char::column $data v(off)]
    set measured [expr {1e-12 * (([lindex $on end] - [lindex $on 0]) - ([lindex $off end] - [lindex $off 0])) / $window}]
    puts "  $kit $device w=$width l=$length tt, held $level V: table [format %.4g $expected] A, droop [format %.4g $measured] A"
    check_near "$kit $device gate current from droop" $measured $expected 0.05
}

# on-resistance between two table widths against a direct run at that width, drain 1 mV above the source
proc char_check_width {kit polarity width} {
    lassign [char_device $kit $polarity] device - length
    set vdd [char_vdd $kit tt]
    set level [expr {$vdd / 2}]
    set expected [expr {[maktee::char::value $kit on_resistance $device tt $width $length $level] / $width}]
    set gate [expr {$polarity eq "n" ? $vdd : 0}]
    set body [expr {$polarity eq "n" ? 0 : $vdd}]
    set data [char_simulate $kit tt "width interpolation check" [join [list \
        "vin in 0 $level" "vdelta top 0 [expr {$level + 1e-3}]" "vgate g 0 $gate" "vbody b 0 $body" \
        "vd top d 0" "vs in s 0" \
        [maktee::char::instance $kit $device $width $length {x1 d g s b}] \
        ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=9" \
        "dc vin $level $level 0.1" "wrdata check.data vd#branch vs#branch" ".endc"] \n]]
    set drain [lindex [maktee::char::column $data vd#branch] 0]
    set source [lindex [maktee::char::column $data vs#branch] 0]
    set measured [expr {1e-3 / (($drain - $source) / 2)}]
    puts "  $kit $device w=$width l=$length tt, vin $level V: table [format %.4g $expected] ohm, direct [format %.4g $measured] ohm"
    check_near "$kit $device on-resistance at w=$width" $measured $expected 0.10
}

case char.check_width_sky130 {
    char_check_width sky130 n 1.26
}

case char.check_width_sg13g2 {
    char_check_width sg13g2 n 0.6
}

# regeneration of one corner of one table against the committed file
proc char_drift {kit corner table} {
    set folder [test_folder]
    set output [file join $folder $kit.tcl]
    set run [run_command $::root [file join $folder characterise] [list tclsh bin/characterise $kit \
        -corner $corner -table $table -jobs 2 -output $output -work [file join $folder runs]]]
    if {[dict get $run status] != 0} {
        error "characterise failed: [string trim [dict get $run stderr]]"
    }
    # the committed table is loaded last, so it is the one the later cases read
    set fresh [maktee::char::load $kit $output]
    set committed [maktee::char::load $kit]
    set compared 0
    dict for {device corners} [dict get $fresh data $table] {
        dict for {width lengths} [dict get $corners $corner] {
            dict for {length entry} $lengths {
                set where "$table for $device at $corner, w = $width, l = $length"
                if {![dict exists $committed data $table $device $corner $width $length]} {
                    error "the committed $kit table has no $where"
                }
                set old [dict get $committed data $table $device $corner $width $length]
                if {[dict get $old axes] ne [dict get $entry axes]} {
                    error "$where: the axes have changed"
                }
                foreach new [dict get $entry values] value [dict get $old values] {
                    check_near "$table $device $corner w=$width l=$length" $new $value 0.01
                    incr compared
                }
            }
        }
    }
    if {$compared == 0} {
        error "no values were compared"
    }
}

case char.drift_sky130 {
    char_drift sky130 tt on_resistance
}

case char.drift_sg13g2 {
    char_drift sg13g2 tt gate_current
}

# driver on a copy of the project, with a stand-in for ngspice

# the driver, the package, the decks and the sky130 limits file, which the cases change
proc char_tree {folder} {
    set tree [file join $folder tree]
    foreach {part pattern} {bin characterise maktee *.tcl char *.sp signoff th_sky130.limits.toml} {
        file mkdir [file join $tree $part]
        foreach path [glob -directory [file join $::root $part] $pattern] {
            file copy $path [file join $tree $part]
        }
    }
    return $tree
}

proc char_stand_in {folder} {
    set fake [file join $folder fake]
    file mkdir $fake
    file copy -force [file join $::root tests cases char_fake_ngspice.tcl] [file join $fake ngspice]
    file attributes [file join $fake ngspice] -permissions 0755
    return $fake
}

# the driver's run with the stand-in first on PATH, and the folders the stand-in ran in
proc char_characterise {folder current arguments} {
    set fake [char_stand_in $folder]
    set calls [file join $fake calls]
    file delete $calls
    set path $::env(PATH)
    set ::env(PATH) $fake:$path
    set ::env(MAKTEE_FAKE_CURRENT) $current
    set ::env(MAKTEE_FAKE_CALLS) $calls
    try {
        set run [run_command $folder [file join $folder characterise] \
            [list tclsh [file join $folder tree bin characterise] sky130 -jobs 1 {*}$arguments]]
    } finally {
        set ::env(PATH) $path
        unset ::env(MAKTEE_FAKE_CURRENT) ::env(MAKTEE_FAKE_CALLS)
    }
    dict set run calls [expr {[file exists $calls] ? [split [string trim [read_text $calls]] \n] : {}}]
    return $run
}

proc char_check_refused {run pattern} {
    if {[dict get $run status] == 0} {
        error "characterise exited with status 0: [string trim [dict get $run stdout]]"
    }
    set message [string trim [dict get $run stderr]]
    if {![string match "characterise: $pattern" $message]} {
        error "characterise stopped with '$message', which does not match '$pattern'"
    }
    if {[string match "*while executing*" $message]} {
        error "characterise stopped with a stack trace: $message"
    }
}

proc char_check_no_runs {run} {
    if {[llength [dict get $run calls]]} {
        error "ngspice ran [llength [dict get $run calls]] times before the driver stopped"
    }
}

# what is left beside the output
proc char_check_beside {output expected} {
    set left [lsort [glob -nocomplain -tails -directory [file dirname $output] *]]
    check_equal "files beside [file tail $output]" $left [lsort $expected]
}

case char.driver_writes_table {
    set folder [test_folder]
    set tree [char_tree $folder]
    set output [file join $folder table sky130.tcl]
    set run [char_characterise $folder 1e-4 [list -corner tt -table large_signal -output $output -work [file join $folder runs]]]
    if {[dict get $run status] != 0} {
        error "characterise failed: [string trim [dict get $run stderr]]"
    }
    check_equal "runs" [llength [dict get $run calls]] 1
    char_check_beside $output sky130.tcl
    set table [maktee::char::load sky130 $output]
    maktee::char::load sky130
    set values [dict get $table data large_signal nfet_01v8_lvt tt 0.42 0.15 values]
    check_near "large_signal" [lindex $values end] [expr {1e-4 / 0.42}] 1e-3
}

case char.driver_reload_fails {
    set folder [test_folder]
    set tree [char_tree $folder]
    set output [file join $folder table sky130.tcl]
    set arguments [list -corner tt -table large_signal -output $output -work [file join $folder runs]]

    # 1 A through every device, over 2 A per um
    set run [char_characterise $folder 1 $arguments]
    char_check_beside $output {}
    char_check_refused $run "the table made does not load, so $output is left as it was: *large_signal * holds *larger than 0.01*"

    write_text $output "earlier table\n"
    set run [char_characterise $folder 1 $arguments]
    char_check_beside $output sky130.tcl
    check_equal "earlier table" [read_text $output] "earlier table\n"
    char_check_refused $run "the table made does not load*"
}

case char.driver_vdd_zero {
    set folder [test_folder]
    set tree [char_tree $folder]
    set limits [file join $tree signoff th_sky130.limits.toml]
    write_text $limits [string map {"vdd = 1.8\n" "vdd = 0\n"} [read_text $limits]]
    set output [file join $folder table sky130.tcl]
    set run [char_characterise $folder 1e-4 [list -corner tt -table on_resistance -output $output -work [file join $folder runs]]]
    if {[file exists [file dirname $output]]} {
        char_check_beside $output {}
    }
    char_check_refused $run "limits file $limits, corner tt: vdd '0' is not a number above zero"
    char_check_no_runs $run
}

case char.driver_limits_refused {
    set folder [test_folder]
    set tree [char_tree $folder]
    set limits [file join $tree signoff th_sky130.limits.toml]
    set text [read_text $limits]
    set output [file join $folder table sky130.tcl]
    foreach {change pattern} [list \
            {"vdd = 1.8\ntemp = 85" "vdd = 1.8\ntemp = \"hot\""} "limits file $limits, corner tt: temp 'hot' is not a number*" \
            {{name = "ss"} {name = "tt"}} "limits file $limits, corner tt is given twice" \
            {"vdd = 1.8\n" "vdd = 1.8V\n"} "configuration $limits, line 9: '1.8V' is neither*"] {
        write_text $limits [string map $change $text]
        set run [char_characterise $folder 1e-4 [list -corner tt -table on_resistance -output $output -work [file join $folder runs]]]
        if {[file exists [file dirname $output]]} {
            char_check_beside $output {}
        }
        char_check_refused $run $pattern
        char_check_no_runs $run
    }
}

case char.driver_output_unusable {
    set folder [test_folder]
    set tree [char_tree $folder]
    write_text [file join $folder plain] "a file, not a folder\n"
    foreach {output pattern} [list \
            [file join $folder plain sky130.tcl] "cannot write the table to -output [file join $folder plain sky130.tcl]: *" \
            $folder "-output $folder is a folder"] {
        set run [char_characterise $folder 1e-4 [list -corner tt -table large_signal -output $output -work [file join $folder runs]]]
        char_check_refused $run $pattern
        char_check_no_runs $run
    }
    check_equal "plain file" [read_text [file join $folder plain]] "a file, not a folder\n"
}
