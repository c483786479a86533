set hand_path [file join $root tests cases hand_sky130.tcl]

proc case_template {name} {
    return [file join $::root tests cases $name.spice]
}

proc phases_template {} {
    return [file join $::root cells th_phases.spice]
}

# a copy of a template after a regsub, which must change it
proc doctored_template {folder cell pattern replacement} {
    set text [read_text [file join $::root cells $cell.spice]]
    if {![regsub -line $pattern $text $replacement doctored]} {
        error "the edit '$pattern' finds nothing in $cell"
    }
    set path [file join $folder doctored $cell.spice]
    file mkdir [file dirname $path]
    write_text $path $doctored
    return $path
}

# writing

case netlist.writes_every_cell {
    set folder [test_folder]
    foreach cell {th_tswitch th_plain th_stack} {
        set output [file join $folder output $cell.spice]
        set run [run_netlist $folder $::hand_path $output [cell_templates $cell]]
        check_equal "$cell status" [dict get $run status] 0
        check_equal "$cell messages" [string trim [dict get $run stderr]] ""
        set lines [lmap line [split [read_text $output] \n] {
            expr {[string trim $line] eq "" ? [continue] : $line}
        }]
        check_equal "$cell first subcircuit" [lrange [lsearch -inline $lines .subckt*] 0 1] \
            ".subckt $cell"
        check_equal "$cell last line" [lindex $lines end] ".ends th_phases"
    }
    check_equal "files written" [lsort [glob -tails -directory [file join $folder output] *]] \
        {th_plain.spice th_stack.spice th_tswitch.spice}
}

case netlist.dollar_comment_kept {
    set sizes [maktee::sizes::read $::hand_path]
    set path [case_template netlist_comment]
    set text [maktee::netlist::render [read_text $path] $sizes $path]
    if {![string match "*l=0.15 \$ one finger*" $text]} {
        error "the comment is lost: $text"
    }
}

case netlist.usage_fails {
    set folder [test_folder]
    set output [file join $folder output netlist.spice]
    set run [run_netlist $folder $::hand_path $output {}]
    check_equal "status" [dict get $run status] 2
    check_equal "output written" [file exists $output] 0
}

case netlist.failed_run_removes_stale_output {
    set folder [test_folder]
    set output [file join $folder output netlist.spice]
    set nokit [hand_sizes $folder nokit "dict set sizes kit nokit"]
    foreach {sizes templates} [list $nokit [cell_templates th_tswitch] \
            $::hand_path [list [case_template netlist_empty] [phases_template]]] {
        file mkdir [file dirname $output]
        write_text $output "* stale\n"
        set run [run_netlist $folder $sizes $output $templates]
        check_equal "status" [dict get $run status] 1
        check_equal "files left" [glob -nocomplain -directory [file join $folder output] *] {}
    }

    # a folder in place of the output is left as it is
    file mkdir $output
    write_text [file join $output keep] ""
    set run [run_netlist $folder $::hand_path $output [cell_templates th_tswitch]]
    check_equal "status" [dict get $run status] 1
    check_equal "folder contents" [glob -tails -directory $output *] keep
}

# bad templates

case netlist.empty_template_fails {
    set folder [test_folder]
    set path [case_template netlist_empty]
    check_refused $folder $::hand_path [list $path [phases_template]] "*template $path is empty"
    set path [file join $folder blank.spice]
    write_text $path "\n  \n\t\n"
    check_refused $folder $::hand_path [list $path [phases_template]] "*template $path is empty"
}

case netlist.template_cut_before_ends_fails {
    set folder [test_folder]
    set path [doctored_template $folder th_tswitch {^\.ends th_tswitch\n?} ""]
    check_refused $folder $::hand_path [list $path [phases_template]] \
        "*template $path stops inside subcircuit th_tswitch, with no .ends"
    set path [doctored_template $folder th_phases {^\.ends th_phases\n?} ""]
    check_refused $folder $::hand_path [list [file join $::root cells th_tswitch.spice] $path] \
        "*template $path stops inside subcircuit th_phases*"
}

case netlist.template_structure_fails {
    set folder [test_folder]
    set cell [file join $::root cells th_tswitch.spice]
    set path [doctored_template $folder th_phases {^\.ends th_inverter$} ""]
    check_refused $folder $::hand_path [list $cell $path] "*template $path line * opens a subcircuit inside th_inverter"
    set path [doctored_template $folder th_phases {^(\.ends th_delay)$} "\\1\n.ends"]
    check_refused $folder $::hand_path [list $cell $path] "*template $path line * has .ends outside any subcircuit"
    set path [doctored_template $folder th_phases {^\.ends th_nor$} ".ends th_inverter"]
    check_refused $folder $::hand_path [list $cell $path] "*template $path line * ends th_inverter inside th_nor"
    set path [doctored_template $folder th_phases {^\.subckt th_inverter .*$} ".subckt"]
    check_refused $folder $::hand_path [list $cell $path] "*template $path line 1 has .subckt with no name"
    set path [file join $folder comments.spice]
    write_text $path "* nothing but a comment\n"
    check_refused $folder $::hand_path [list $cell $path] "*template $path holds no subcircuit"
}

case netlist.template_variable_fails {
    set folder [test_folder]
    set path [case_template netlist_variable]
    check_refused $folder $::hand_path [list $path [phases_template]] "*template $path line 3 has '\$foo'*"
}

case netlist.template_open_brace_fails {
    set folder [test_folder]
    set path [case_template netlist_open_brace]
    check_refused $folder $::hand_path [list $path [phases_template]] \
        "*template $path line 3 has '\$\{switch_n_width'*"
    set path [file join $folder end.spice]
    write_text $path ".subckt end a b\nxn a b \$\{\n.ends end\n"
    check_refused $folder $::hand_path [list $path [phases_template]] "*template $path line 2 has '\$\{'*"
}

case netlist.template_unknown_size_fails {
    set folder [test_folder]
    set path [case_template netlist_unknown_size]
    check_refused $folder $::hand_path [list $path [phases_template]] \
        "*template $path line 3 asks for switch_q_width, which the sizes do not give"
}

case netlist.template_folder_fails {
    set folder [test_folder]
    set path [file join $folder cells]
    file mkdir $path
    check_refused $folder $::hand_path [list $path [phases_template]] "*template $path is not a file"
}

case netlist.template_missing_fails {
    set folder [test_folder]
    set path [file join $folder none.spice]
    check_refused $folder $::hand_path [list [phases_template] $path] "*template $path is missing"
}

# gates and phases

# the net on the gate of every finger group, by cell
set phase_groups {
    th_tswitch {
        input_side_n input_side_n input_side_p input_side_p
        hold_side_n hold_side_n hold_side_p hold_side_p
        shunt_n shunt_n shunt_p shunt_p
        dummy_n dummy_n dummy_p dummy_p
    }
    th_stack {
        input_side_n input_side_n input_side_p input_side_p
        hold_side_n hold_side_n hold_side_p hold_side_p
        dummy_n dummy_n dummy_p dummy_p
    }
    th_plain {
        gate_n hold_side_n gate_p hold_side_p
        dummy_n dummy_n dummy_p dummy_p
    }
}

proc netlist_circuits {path} {
    set circuits [dict create]
    set current ""
    foreach line [netlist_lines $path] {
        set line [string trim [regsub {\s\$.*$} [string tolower $line] ""]]
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            "" - "[*]*" {
                continue
            }
            .subckt {
                set current [lindex $words 1]
                set ports [lmap word [lrange $words 2 end] {
                    expr {[string match *=* $word] ? [continue] : $word}
                }]
                dict set circuits $current [dict create ports $ports lines {}]
            }
            .ends {
                set current ""
            }
            .* {
                continue
            }
            default {
                if {$current ne ""} {
                    dict with circuits $current {
                        lappend lines $line
                    }
                }
            }
        }
    }
    return $circuits
}

# fingers of a switch model whose gate is off their group's net, fingers in
# no group, groups with no finger, and th_phases instances off its port order
proc gate_problems {path cell sizes} {
    set circuits [netlist_circuits $path]
    foreach name [list $cell th_phases] {
        if {![dict exists $circuits $name]} {
            error "$path has no subcircuit $name"
        }
    }
    if {![dict exists $::phase_groups $cell]} {
        error "no finger groups are known for $cell"
    }
    set groups [dict get $::phase_groups $cell]
    set ports [dict get $circuits th_phases ports]
    set types [dict create [dict get $sizes switch_nmos] n [dict get $sizes switch_pmos] p]
    set fingers [dict map {group net} $groups {expr 0}]
    set problems {}
    set phases 0

    foreach line [dict get $circuits $cell lines] {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        set nodes [lmap word [lrange $words 1 end] {
            expr {[string match *=* $word] ? [continue] : $word}
        }]
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]

        if {$model eq "th_phases"} {
            incr phases
            if {$nodes ne $ports} {
                lappend problems "$cell: $name connects ($nodes) to the ports ($ports) of th_phases"
            }
        } elseif {[dict exists $types $model]} {
            set group [regsub {[0-9]+$} [string range $name 1 end] ""]
            if {![string match x* $name] || ![dict exists $groups $group]} {
                lappend problems "$cell: $name is in no finger group"
                continue
            }
            dict incr fingers $group
            if {[string index $group end] ne [dict get $types $model]} {
                lappend problems "$cell: $name of group $group is a $model"
            }
            set gate [lindex $nodes 1]
            if {$gate ne [dict get $groups $group]} {
                lappend problems "$cell: $name has its gate on $gate, not on [dict get $groups $group]"
            }
        } elseif {$model ne [dict get $sizes capacitor]} {
            lappend problems "$cell: $name is a $model, which no finger group takes"
        }
    }

    if {$phases != 1} {
        lappend problems "$cell holds $phases th_phases instances"
    }
    dict for {group count} $fingers {
        if {$count == 0} {
            lappend problems "$cell has no finger in group $group"
        }
    }
    return $problems
}

proc gate_check {folder cell {template ""} {phases ""}} {
    if {$template eq ""} {
        set template [file join $::root cells $cell.spice]
    }
    if {$phases eq ""} {
        set phases [phases_template]
    }
    set sizes [maktee::sizes::read $::hand_path]
    set output [file join $folder output [file tail [file dirname $template]] $cell.spice]
    maktee::netlist::write [list $template $phases] $sizes $output
    return [gate_problems $output $cell $sizes]
}

case netlist.gates_on_phase_nets {
    set folder [test_folder]
    foreach cell {th_tswitch th_plain th_stack} {
        check_equal "$cell problems" [gate_check $folder $cell] {}
    }
}

set swapped_phases {{^(xphases clk) hold_side_n (hold_side_p input_side_n input_side_p) shunt_n } \
    {\1 shunt_n \2 hold_side_n }}

case netlist.gate_check_catches_swapped_phases {
    set folder [test_folder]
    foreach cell {th_tswitch th_plain th_stack} {
        set template [doctored_template $folder $cell {*}$::swapped_phases]
        set problems [gate_check $folder $cell $template]
        check_equal "$cell problem count" [llength $problems] 1
        check_error [list error [lindex $problems 0]] "$cell: xphases connects (clk shunt_n *) to the ports*"
    }
}

case netlist.gate_check_catches_finger_on_shunt {
    set folder [test_folder]
    foreach {cell finger net} {th_tswitch xinput_side_p3 input_side_p th_stack xinput_side_p3 input_side_p
            th_plain xgate_p2 hold_side_p} {
        set template [doctored_template $folder $cell "^($finger \\S+) $net " {\1 shunt_p }]
        set problems [gate_check $folder $cell $template]
        check_equal "$cell problems" $problems [list "$cell: $finger has its gate on shunt_p, not on $net"]
    }

    # both edits of the issue at once
    set folder [file join $folder both]
    set template [doctored_template $folder th_stack {*}$::swapped_phases]
    write_text $template [regsub -line {^(xinput_side_p3 \S+) input_side_p } [read_text $template] {\1 shunt_p }]
    check_equal "th_stack problem count" [llength [gate_check $folder th_stack $template]] 2
}

case netlist.gate_check_refuses_garbled {
    set folder [test_folder]

    foreach {cell pattern replacement expected} [list \
        th_tswitch {^(xinput_side_n1 .*)$} "\\1\nxspare_n1 in input_side_n mid vss \${switch_nmos} w=1 l=1" \
            {{th_tswitch: xspare_n1 is in no finger group}} \
        th_stack {^(xinput_side_n1 \S+ \S+ \S+ \S+) \$\{switch_nmos\}} {\1 ${switch_pmos}} \
            {{th_stack: xinput_side_n1 of group input_side_n is a sky130_fd_pr__pfet_01v8_lvt}} \
        th_tswitch {^xshunt_n .*\n} "" {{th_tswitch has no finger in group shunt_n}} \
        th_plain {^xphases .*\n} "" {{th_plain holds 0 th_phases instances}} \
        th_plain {^(xphases .*)$} "\\1\n\\1" {{th_plain holds 2 th_phases instances}} \
        th_plain {^(xhold .*)$} "\\1\nxextra out vss th_inverter" \
            {{th_plain: xextra is a th_inverter, which no finger group takes}}] {
        set template [doctored_template [file join $folder [incr index]] $cell $pattern $replacement]
        check_equal "$cell after '$pattern'" [gate_check $folder $cell $template] $expected
    }

    # ports of th_phases in another order put every xphases off
    set phases [doctored_template $folder th_phases {^(\.subckt th_phases clk) hold_side_n hold_side_p } \
        {\1 hold_side_p hold_side_n }]
    foreach cell {th_tswitch th_plain th_stack} {
        set problems [gate_check $folder $cell "" $phases]
        check_equal "$cell problem count" [llength $problems] 1
        check_error [list error [lindex $problems 0]] "$cell: xphases connects*"
    }

    # a netlist without the cell or th_phases cannot be checked
    set sizes [maktee::sizes::read $::hand_path]
    set output [file join $folder alone.spice]
    maktee::netlist::write [list [file join $::root cells th_plain.spice]] $sizes $output
    check_error [list gate_problems $output th_plain $sizes] "*has no subcircuit th_phases"
    check_error [list gate_problems $output th_tswitch $sizes] "*has no subcircuit th_tswitch"
}

# the SG13G2 models take metres, so every width and length carries its suffix there
case netlist.kit_units {
    set folder [test_folder]
    foreach {kit sizes_path suffix} [list \
        sky130 $::hand_path "" \
        sg13g2 [file join $::root tests cases hand_sg13g2.tcl] u] {
        set sizes [maktee::sizes::read $sizes_path]
        set output [file join $folder $kit th_tswitch.spice]
        maktee::netlist::write [list [file join $::root cells th_tswitch.spice] [phases_template]] $sizes $output
        set text [read_text $output]
        set found [regexp -all -inline {\m[wl]=\S+} $text]
        check_above "$kit dimensions" [llength $found] 40
        foreach pair $found {
            if {![regexp "^\[wl\]=\[0-9.\]+$suffix\$" $pair]} {
                error "$kit: '$pair' does not end in '$suffix'"
            }
        }
        check_equal "$kit first switch width" [lindex [regexp -inline {xinput_side_n1 \S+ \S+ \S+ \S+ \S+ (w=\S+)} $text] 1] \
            "w=[dict get $sizes input_side_n_width]$suffix"
    }
}

proc lookup_list {dictionary key} {
    return [expr {[dict exists $dictionary $key] ? [dict get $dictionary $key] : {}}]
}

# the hold-side pmos and the pmos dummy take their bodies from the kit description
case netlist.kit_bodies {
    set folder [test_folder]
    foreach {kit sizes_path hold dummy} [list \
        sky130 $::hand_path vdd vdd \
        sg13g2 [file join $::root tests cases hand_sg13g2.tcl] mid out] {
        set sizes [maktee::sizes::read $sizes_path]
        foreach cell {th_tswitch th_stack} {
            set output [file join $folder $kit $cell.spice]
            maktee::netlist::write [list [file join $::root cells $cell.spice] [phases_template]] $sizes $output
            set text [read_text $output]
            set bodies [dict create]
            set pmos [dict get $sizes switch_pmos]
            foreach {whole name body} [regexp -all -inline -line "^x(\\w+?)\\d \\S+ \\S+ \\S+ (\\S+) $pmos " $text] {
                dict set bodies $name [lsort -unique [concat [lookup_list $bodies $name] $body]]
            }
            check_equal "$kit $cell hold-side pmos bodies" [dict get $bodies hold_side_p] $hold
            check_equal "$kit $cell dummy pmos bodies" [dict get $bodies dummy_p] $dummy
            check_equal "$kit $cell input-side pmos bodies" [dict get $bodies input_side_p] vdd
        }
    }
    check_error {maktee::kits::bodies nokit} "*no kit nokit*"
}
