set kit_minimum_width 0.42

proc build_netlist {} {
    set folder [test_folder]
    set make [run_command $::root [file join $folder make] {make size netlist}]
    if {[dict get $make status] != 0} {
        error "make size netlist failed: [string trim [dict get $make stderr]]"
    }
    return [file join $::root build sky130 spice th_tswitch.spice]
}

proc netlist_lines {path} {
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# the last token that is no parameter names the model or subcircuit
proc instance_model {line} {
    foreach token [lreverse [regexp -all -inline {\S+} $line]] {
        if {![string match *=* $token]} {
            return $token
        }
    }
    return ""
}

case sizes.built_file_passes {
    build_netlist
    set sizes [maktee::sizes::read [file join $::root build sky130 sizes.tcl]]
    check_equal "kit" [dict get $sizes kit] sky130
    check_near "minimum_width" [dict get $sizes minimum_width] $::kit_minimum_width 1e-9
}

case sizes.hand_file_passes {
    maktee::sizes::read [file join $::root sizing hand_sky130.tcl]
}

case sizes.width_under_minimum_fails {
    set folder [test_folder]
    set text [read_text [file join $::root sizing hand_sky130.tcl]]
    foreach key $maktee::sizes::widths {
        set path [file join $folder $key.tcl]
        write_text $path "$text\ndict set sizes $key 0.41\n"
        check_error [list maktee::sizes::read $path] "*$key*minimum*"
    }
}

case sizes.minimum_width_missing_fails {
    set folder [test_folder]
    set path [file join $folder sizes.tcl]
    write_text $path "[read_text [file join $::root sizing hand_sky130.tcl]]\ndict unset sizes minimum_width\n"
    check_error [list maktee::sizes::read $path] "*minimum_width*"
}

case sizes.unknown_kit_does_not_build {
    set folder [test_folder]
    set make [run_command $::root [file join $folder make] {make size KIT=nokit}]
    if {[dict get $make status] == 0} {
        error "make size KIT=nokit succeeded"
    }
    if {[file exists [file join $::root build nokit sizes.tcl]]} {
        error "build/nokit/sizes.tcl was written"
    }
}

proc narrow_devices {path} {
    set found {}
    set count 0
    foreach line [netlist_lines $path] {
        if {![regexp {^[xXmM]} $line]
                || ![string match -nocase sky130_fd_pr__?fet_01v8* [instance_model $line]]} {
            continue
        }
        incr count
        if {![regexp -nocase {\sw=(\S+)} $line -> width]
                || ![string is double -strict $width]
                || $width < $::kit_minimum_width - 1e-9} {
            lappend found $line
        }
    }
    if {$count == 0} {
        error "no nfet_01v8 or pfet_01v8 device in $path"
    }
    return $found
}

proc multiplied_cells {path} {
    set lines [netlist_lines $path]
    set own {}
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            lappend own [string tolower $name]
        }
    }
    set found {}
    foreach line $lines {
        if {[regexp {^[xX]} $line]
                && [string tolower [instance_model $line]] in $own
                && [regexp -nocase {\sm\s*=} $line]} {
            lappend found $line
        }
    }
    return $found
}

case netlist.device_widths {
    set found [narrow_devices [build_netlist]]
    if {[llength $found]} {
        error "under $::kit_minimum_width um: [join $found {; }]"
    }
}

case netlist.no_multiplier_on_own_cells {
    set found [multiplied_cells [build_netlist]]
    if {[llength $found]} {
        error "multiplier on an own cell: [join $found {; }]"
    }
}

# the two checks above must see a doctored netlist
case netlist.checks_catch_faults {
    set text [read_text [build_netlist]]
    set folder [test_folder]

    set path [file join $folder narrow.spice]
    write_text $path [regsub {(sky130_fd_pr__nfet_01v8\S*\s+w=)\S+} $text {\10.36}]
    check_equal "narrow devices" [llength [narrow_devices $path]] 1

    set path [file join $folder multiplied.spice]
    write_text $path [regsub -line {^(xclock .*)$} $text {\1 m=2}]
    check_equal "multiplied cells" [llength [multiplied_cells $path]] 1
}

case netlist.fully_substituted {
    set text [read_text [build_netlist]]
    if {[regexp -line {^.*\$\{.*$} $text line]} {
        error "unsubstituted size: $line"
    }
}
