proc junction_case {name} {
    return [read_text [file join $::root tests cases $name.spice]]
}

proc instance_values {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            set values [dict create]
            foreach token [lrange $line 1 end] {
                if {[regexp {^(\w+)=(\S+)$} $token -> key value]} {
                    dict set values $key $value
                }
            }
            return $values
        }
    }
    error "no instance $name"
}

proc junction_values {text name} {
    set values [instance_values $text $name]
    return [lmap key {ad pd as ps} {dict get $values $key}]
}

# swap two whole lines of a netlist
proc swap_lines {text first second} {
    set lines [split $text \n]
    set at [lsearch -all -regexp $lines "^($first|$second)\\s"]
    if {[llength $at] != 2} {
        error "$first and $second are not both in the netlist"
    }
    lassign $at one two
    set line [lindex $lines $one]
    lset lines $one [lindex $lines $two]
    lset lines $two $line
    return [join $lines \n]
}

case junction.twin_area {
    set result [maktee::junction::fill [junction_case junction_dummy]]
    check_equal "X39" [junction_values [dict get $result text] X39] {0.1218 1.42 0.1218 1.42}
    check_equal "filled" [dict get $result filled] {{device X39 net out from {X39 ad} values {as 0.1218 ps 1.42}}}
}

# the drawn SKY130 dummy finger is 0.42 um wide with 0.29 um of diffusion beside its gate
case junction.hand_area {
    set text [dict get [maktee::junction::fill [junction_case junction_dummy]] text]
    lassign [junction_values $text X39] drain_area drain_perimeter area perimeter
    check_near "as of X39" $area [expr {0.42 * 0.29}] 1e-9
    check_near "ps of X39" $perimeter [expr {2 * (0.42 + 0.29)}] 1e-9
}

case junction.carried_area_kept {
    set text [junction_case junction_dummy]
    set filled [dict get [maktee::junction::fill $text] text]
    set before [split $text \n]
    set after [split $filled \n]
    check_equal "line count" [llength $after] [llength $before]
    foreach old $before new $after {
        if {![string match X39* $old]} {
            check_equal "line" $new $old
        }
    }
}

case junction.nothing_to_fill {
    set text [string map {"as=0 ps=0" "as=0.1218 ps=1.42"} [junction_case junction_dummy]]
    set result [maktee::junction::fill $text]
    check_equal "filled" [dict get $result filled] {}
    check_equal "text" [dict get $result text] $text
}

case junction.no_twin_fails {
    check_error {maktee::junction::fill [junction_case junction_alone]} \
        "line 9: X39 gives ad=0 on net out, and no other sky130_fd_pr__nfet_01v8_lvt of its sizes carries junction area there"
}

# 0.1005p is the greater area although 90f sorts after it as text
case junction.greatest_area_either_order {
    set text [junction_case junction_unequal]
    foreach order [list $text [swap_lines $text X8 X50]] {
        set filled [dict get [maktee::junction::fill $order] text]
        check_equal "X55" [junction_values $filled X55] {0.1005p 1.34u 0.1005p 1.34u}
    }
}

case junction.greatest_perimeter_either_order {
    set text [string map {ad=90f ad=0.1005p as=90f as=0.1005p pd=1.2u pd=1.5u ps=1.2u ps=1.5u} [junction_case junction_unequal]]
    foreach order [list $text [swap_lines $text X8 X50]] {
        set filled [dict get [maktee::junction::fill $order] text]
        check_equal "X55" [junction_values $filled X55] {0.1005p 1.5u 0.1005p 1.5u}
    }
}

case junction.other_net_not_taken {
    set text [string map {"Rw3 out__label8xt4 out__label8xt3 2.6" ""} [junction_case junction_unequal]]
    check_error [list maktee::junction::fill $text] "*X55 gives as=0 on net out__label8xt3, and no other sg13_lv_nmos*"
}

case junction.garbled_line_fails {
    check_error {maktee::junction::fill [junction_case junction_garbled]} \
        "line 7: cannot read the instance line 'X39 *'"
    set text [junction_case junction_dummy]
    foreach {from to pattern} {
        "ps=0 " "ps=zero " "line 9, ps: 'zero' is not a number"
        "ps=0 " "ps=1.42 " "line 9: X39 gives as=0 with ps=1.42"
        "l=0.3\nX55" "l=0.3 wide\nX55" "line 9: cannot read the instance line *"
        "sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0 " "ad=0.1218 pd=1.42 as=0 " "line 9: cannot read the instance line *"
        "as=0 ps=0" "as=0 ps=0 as=0" "line 9: as is given twice *"
        "Rw4 out out__label8xt16 1.0" "Rw4 out" "line 7: cannot read the resistor line 'Rw4 out'"
        "C0 out vss 1.2f" "+ m=1" "line 11: continuation lines are not read"
    } {
        set garbled [string map [list $from $to] $text]
        if {$garbled eq $text} {
            error "'$from' is not in the case"
        }
        check_error [list maktee::junction::fill $garbled] $pattern
    }
}

case junction.no_transistor_fails {
    check_error {maktee::junction::fill "* th_tswitch\n.subckt th_tswitch out vss\nC0 out vss 1p\n.ends\n"} \
        "no transistor in the netlist gives junction areas"
}

case junction.missing_netlist_fails {
    set folder [test_folder]
    check_error [list maktee::junction::fill_file [file join $folder none.spice] [file join $folder fixed.spice]] \
        "no netlist */none.spice"
    if {[file exists [file join $folder fixed.spice]]} {
        error "a netlist was written"
    }
}

case junction.file_written {
    set folder [test_folder]
    set target [file join $folder fixed th_tswitch.spice]
    set filled [maktee::junction::fill_file [file join $::root tests cases junction_dummy.spice] $target]
    check_equal "filled" [llength $filled] 1
    check_equal "X39" [junction_values [read_text $target] X39] {0.1218 1.42 0.1218 1.42}
}

case junction.command_usage_fails {
    foreach arguments {{-j} {th_sky130 -k 3} {th_sky130 -j x}} {
        set run [run_command $::root [file join [test_folder] run] [list tclsh bin/junction_check {*}$arguments]]
        check_equal "status of junction_check $arguments" [dict get $run status] 2
    }
    set run [run_command $::root [file join [test_folder] run] {tclsh bin/junction_check nokit -j 3}]
    check_equal "status" [dict get $run status] 1
    check_equal "message" [string trim [dict get $run stderr]] "junction_check: no configuration signoff/nokit.toml"
}
