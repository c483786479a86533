# kit minima of the hand file's devices, in um
set hand_minima {
    switch_n_width 0.42 switch_n_length 0.15 switch_p_width 0.42 switch_p_length 0.35
    logic_n_width 0.42 logic_p_width 0.42 nor_p_width 0.42 logic_length 0.15
    delay_n_width 0.42 delay_p_width 0.42 delay_length 0.15
    capacitor_width 2.0 capacitor_length 2.0
}

# minimum width and length of every sky130 device, in um
set device_minima {
    sky130_fd_pr__nfet_01v8_lvt {0.42 0.15}
    sky130_fd_pr__pfet_01v8_lvt {0.42 0.35}
    sky130_fd_pr__nfet_01v8 {0.42 0.15}
    sky130_fd_pr__pfet_01v8 {0.42 0.15}
    sky130_fd_pr__cap_mim_m3_1 {2.0 2.0}
}

proc build_netlist {} {
    set folder [test_folder]
    set make [run_command $::root [file join $folder make] {make size netlist}]
    if {[dict get $make status] != 0} {
        error "make size netlist failed: [string trim [dict get $make stderr]]"
    }
    return [file join $::root build sky130 spice th_tswitch.spice]
}

# the hand file with lines appended, which override its entries
proc hand_sizes {folder name args} {
    set path [file join $folder $name.tcl]
    set text [read_text [file join $::root tests cases hand_sky130.tcl]]
    write_text $path "$text\n[join $args \n]\n"
    return $path
}

proc run_netlist {folder sizes_path output templates} {
    return [run_command $::root [file join $folder netlist] \
        [concat [list tclsh bin/netlist $sizes_path $output] $templates]]
}

# the command must fail with the pattern in its message and leave no file in the output folder
proc check_refused {folder sizes_path templates pattern} {
    set output_folder [file join $folder output]
    file delete -force $output_folder
    set output [file join $output_folder netlist.spice]
    set run [run_netlist $folder $sizes_path $output $templates]
    set message [string trim [dict get $run stderr]]
    if {[dict get $run status] == 0} {
        error "bin/netlist exited with status 0 on $sizes_path"
    }
    if {![string match $pattern $message]} {
        error "bin/netlist said '$message', which does not match '$pattern'"
    }
    if {[llength [glob -nocomplain -directory $output_folder *]]} {
        error "bin/netlist left [glob -directory $output_folder *]"
    }
    return $message
}

proc cell_templates {cell} {
    return [list [file join $::root cells $cell.spice] [file join $::root cells th_phases.spice]]
}

case sizes.built_file_passes {
    build_netlist
    set sizes [maktee::sizes::read [file join $::root build sky130 sizes.tcl]]
    check_equal "kit" [dict get $sizes kit] sky130
    check_equal "minimum_width given" [dict exists $sizes minimum_width] 0
}

case sizes.hand_file_passes {
    maktee::sizes::read [file join $::root tests cases hand_sky130.tcl]
}

case sizes.sg13g2_file_passes {
    set sizes [maktee::sizes::read [file join $::root tests cases sizes_sg13g2.tcl]]
    check_equal "kit" [dict get $sizes kit] sg13g2
}

case sizes.every_key_required {
    set folder [test_folder]
    foreach key $maktee::sizes::required {
        set path [hand_sizes $folder $key "dict unset sizes $key"]
        check_error [list maktee::sizes::read $path] "*$path has no $key"
    }
}

case sizes.missing_file_fails {
    set folder [test_folder]
    set path [file join $folder none.tcl]
    check_error [list maktee::sizes::read $path] "*$path is missing"
    check_error [list maktee::sizes::read $folder] "*$folder is missing"
    check_refused $folder $path [cell_templates th_tswitch] "*$path*"
}

case sizes.garbled_file_fails {
    set folder [test_folder]
    set path [hand_sizes $folder unloadable "dict set sizes kit \{"]
    check_error [list maktee::sizes::read $path] "*$path does not load*"
    check_refused $folder $path [cell_templates th_tswitch] "*$path does not load*"
    set path [hand_sizes $folder odd "set sizes {kit sky130 switch_nmos}"]
    check_error [list maktee::sizes::read $path] "*$path leaves sizes as no dict"
}

case sizes.unknown_kit_fails {
    set folder [test_folder]
    set path [hand_sizes $folder nokit "dict set sizes kit nokit"]
    check_refused $folder $path [cell_templates th_tswitch] "*$path gives kit as 'nokit'*"
}

# the minimum comes from maktee, so a smaller one in the file changes nothing
case sizes.minimum_width_from_kit {
    set folder [test_folder]
    set path [hand_sizes $folder own_minimum "dict set sizes minimum_width 0.1" \
        "dict set sizes switch_n_width 0.3"]
    check_refused $folder $path [cell_templates th_tswitch] "*$path gives switch_n_width = 0.3 um, under*"
    set path [hand_sizes $folder narrow "dict set sizes switch_n_width 0.3"]
    check_refused $folder $path [cell_templates th_tswitch] "*$path gives switch_n_width = 0.3 um, under*"
    set path [hand_sizes $folder unread "dict set sizes minimum_width 0.42"]
    check_error [list maktee::sizes::read $path] "*$path gives minimum_width, which is no size key*"
}

case sizes.size_at_minimum_passes {
    set folder [test_folder]
    dict for {key minimum} $::hand_minima {
        maktee::sizes::read [hand_sizes $folder $key "dict set sizes $key $minimum"]
    }
}

case sizes.size_under_minimum_fails {
    set folder [test_folder]
    dict for {key minimum} $::hand_minima {
        set value [format %.3f [expr {$minimum - 0.001}]]
        set path [hand_sizes $folder $key "dict set sizes $key $value"]
        check_error [list maktee::sizes::read $path] "*$path gives $key = $value um, under the minimum*"
    }
    set path [hand_sizes $folder short "dict set sizes switch_n_length 0.05"]
    check_refused $folder $path [cell_templates th_tswitch] "*$path gives switch_n_length = 0.05 um*"
}

case sizes.garbled_number_fails {
    set folder [test_folder]
    set values {NaN nan Inf -Inf 0x10 -0.42 -1 {} abc 0.42u 4.2e-1 010 .5 1. { 0.42} {0.42 0.5}}
    dict for {key minimum} $::hand_minima {
        set index 0
        foreach value $values {
            set path [hand_sizes $folder $key.[incr index] [list dict set sizes $key $value]]
            check_error [list maktee::sizes::read $path] "*$path gives $key as '$value', which is no plain decimal*"
        }
    }
    foreach {key value} {switch_n_width NaN switch_p_length Inf switch_n_width 0x10
            logic_length -0.15 capacitor_width abc} {
        set path [hand_sizes $folder netlist_$key [list dict set sizes $key $value]]
        check_refused $folder $path [cell_templates th_tswitch] "*$path gives $key as '$value'*"
    }
}

case sizes.model_outside_kit_fails {
    set folder [test_folder]
    foreach {key model} {switch_nmos sg13_lv_nmos switch_nmos sky130_fd_pr__nfet_g5v0d10v5
            logic_pmos sky130_fd_pr__pfet_01v8_hvt capacitor sky130_fd_pr__cap_mim_m3_2
            capacitor {}} {
        set path [hand_sizes $folder $key [list dict set sizes $key $model]]
        check_error [list maktee::sizes::read $path] "*$path gives $key as '$model', which is no device of kit sky130*"
    }
    set path [hand_sizes $folder outside "dict set sizes switch_pmos sg13_lv_pmos"]
    check_refused $folder $path [cell_templates th_tswitch] "*$path gives switch_pmos as 'sg13_lv_pmos'*"
}

case sizes.model_of_wrong_kind_fails {
    set folder [test_folder]
    foreach {key model found} {switch_nmos sky130_fd_pr__pfet_01v8_lvt pmos
            switch_pmos sky130_fd_pr__nfet_01v8_lvt nmos
            logic_nmos sky130_fd_pr__cap_mim_m3_1 capacitor
            capacitor sky130_fd_pr__nfet_01v8 nmos} {
        set path [hand_sizes $folder $key [list dict set sizes $key $model]]
        check_error [list maktee::sizes::read $path] "*$path gives $key as '$model', of kind $found where $key needs*"
    }
}

# logic_length and delay_length size both logic devices, so the greater minimum applies
case sizes.shared_length_takes_greater_minimum {
    set folder [test_folder]
    set sizes [maktee::sizes::read [file join $::root tests cases hand_sky130.tcl]]
    set devices [maktee::kits::devices sky130]
    foreach {nmos pmos longer} {0.5 0.15 sky130_fd_pr__nfet_01v8 0.15 0.5 sky130_fd_pr__pfet_01v8} {
        set table $devices
        dict set table sky130_fd_pr__nfet_01v8 length $nmos
        dict set table sky130_fd_pr__pfet_01v8 length $pmos
        foreach key {logic_length delay_length} {
            set trial [dict replace $sizes logic_length 0.5 delay_length 0.5]
            maktee::sizes::check_against $trial trial $table
            dict set trial $key 0.499
            check_error [list maktee::sizes::check_against $trial trial $table] \
                "*$key = 0.499 um, under the minimum length of 0.5 um of $longer in*"
        }
    }

    set path [hand_sizes $folder lvt "dict set sizes logic_pmos sky130_fd_pr__pfet_01v8_lvt" \
        "dict set sizes logic_length 0.3"]
    check_error [list maktee::sizes::read $path] "*logic_length = 0.3 um*of sky130_fd_pr__pfet_01v8_lvt*"
}

# wmin and lmin of a device generator of Magic in the PDK
proc generator_minima {file namespace model} {
    set path [file join $::env(PDK_ROOT) {*}$file]
    if {![file readable $path]} {
        error "no Magic device file at $path"
    }
    set text [read_text $path]
    set start [string first "proc ${namespace}::${model}_defaults " $text]
    if {$start < 0} {
        error "$path has no defaults for $model"
    }
    set end [string first "\nproc " $text [expr {$start + 1}]]
    set defaults [string range $text $start [expr {$end < 0 ? "end" : $end}]]
    set minima {}
    foreach name {wmin lmin} {
        if {![regexp "\\m$name\\s+(\[0-9.\]+)" $defaults -> value]} {
            error "$path gives no $name for $model"
        }
        lappend minima $value
    }
    return $minima
}

case sizes.kit_minima_match_pdk {
    set files {
        sky130 {
            nmos {sky130A libs.tech magic sky130A.tcl}
            pmos {sky130A libs.tech magic sky130A.tcl}
            capacitor {sky130A libs.tech magic sky130A.tcl}
        }
        sg13g2 {
            nmos {ihp-sg13g2 libs.tech magic ihp-sg13g2-fet.tcl}
            pmos {ihp-sg13g2 libs.tech magic ihp-sg13g2-fet.tcl}
            capacitor {ihp-sg13g2 libs.tech magic ihp-sg13g2-cap.tcl}
        }
    }
    check_equal "kits" [lsort [maktee::kits::names]] [lsort [dict keys $files]]
    foreach kit [maktee::kits::names] {
        dict for {model entry} [maktee::kits::devices $kit] {
            set file [dict get $files $kit [dict get $entry kind]]
            check_numbers "$kit $model width and length" \
                [list [dict get $entry width] [dict get $entry length]] \
                [generator_minima $file $kit $model] 1e-9
        }
    }
    dict for {model minima} $::device_minima {
        set entry [dict get [maktee::kits::devices sky130] $model]
        check_numbers "$model width and length" \
            [list [dict get $entry width] [dict get $entry length]] $minima 1e-9
    }
    check_error {maktee::kits::devices nokit} "*no kit nokit*"
    check_error {generator_minima {sky130A libs.tech magic sky130A.tcl} sky130 nokit_device} "*no defaults*"
    check_error {generator_minima {nokit magic.tcl} sky130 sky130_fd_pr__nfet_01v8} "no Magic device file*"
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

# devices under the kit minimum or of a model outside the table
proc narrow_devices {path} {
    set found {}
    set count 0
    foreach line [netlist_lines $path] {
        set model [string tolower [instance_model $line]]
        if {![regexp {^[xXmM]} $line] || ![string match sky130_fd_pr__* $model]} {
            continue
        }
        incr count
        if {![dict exists $::device_minima $model]} {
            lappend found $line
            continue
        }
        foreach parameter {w l} minimum [dict get $::device_minima $model] {
            if {![regexp -nocase "\\s$parameter=(\\S+)" $line -> value]
                    || ![string is double -strict $value]
                    || !($value >= $minimum - 1e-9)} {
                lappend found $line
                break
            }
        }
    }
    if {$count == 0} {
        error "no sky130 device in $path"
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
        error "under the kit minimum: [join $found {; }]"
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

    set path [file join $folder short.spice]
    write_text $path [regsub {(sky130_fd_pr__pfet_01v8_lvt\s+w=\S+\s+l=)\S+} $text {\10.349}]
    check_equal "short devices" [llength [narrow_devices $path]] 1

    set path [file join $folder garbled.spice]
    write_text $path [regsub {(sky130_fd_pr__cap_mim_m3_1\s+w=)\S+} $text {\1abc}]
    check_equal "garbled devices" [llength [narrow_devices $path]] 1

    set path [file join $folder outside.spice]
    write_text $path [regsub {sky130_fd_pr__nfet_01v8_lvt} $text {sky130_fd_pr__nfet_g5v0d10v5}]
    check_equal "devices outside the table" [llength [narrow_devices $path]] 1

    set path [file join $folder none.spice]
    write_text $path ".subckt none a\n.ends none\n"
    check_error [list narrow_devices $path] "no sky130 device*"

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
