# symbol reader

# xschem orders @pinlist as the pin boxes stand in the file, but sim_pinnumber
# reorders it, so a pin that sets it is refused rather than followed
proc symbol_pins {path} {
    if {![file exists $path]} {
        error "symbol $path does not exist"
    }
    set pins {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {![regexp {^B\s+5\s} $line]} {
            continue
        }
        set where "symbol $path line $number"
        if {![regexp {^B\s+5(?:\s+\S+){4}\s+\{(.*)\}\s*$} $line -> attributes]} {
            error "$where: cannot read the pin box '$line'"
        }
        if {![regexp {(?:^|\s)name=("[^"]*"|\S+)} $attributes -> name]} {
            error "$where: pin box without name="
        }
        set name [string trim $name \"]
        if {![regexp {(?:^|\s)dir=(\S+)} $attributes -> direction]
                || $direction ni {in out inout}} {
            error "$where: pin $name has no dir of in, out or inout"
        }
        if {[regexp {(?:^|\s)sim_pinnumber=} $attributes]} {
            error "$where: pin $name sets sim_pinnumber, which this reader does not follow"
        }
        if {[dict exists $pins $name]} {
            error "$where: pin $name is drawn twice"
        }
        dict set pins $name $direction
    }
    if {[dict size $pins] == 0} {
        error "symbol $path has no pin box"
    }
    return $pins
}

proc subckt_ports {path cell} {
    set lines [split [read_text $path] \n]
    set start [lsearch -regexp -nocase $lines "^\\s*\\.subckt\\s+$cell\\M"]
    if {$start < 0} {
        error "template $path has no .subckt $cell"
    }
    set words [lrange [regexp -all -inline {\S+} [lindex $lines $start]] 2 end]
    foreach line [lrange $lines $start+1 end] {
        if {![regexp {^\s*\+(.*)$} $line -> rest]} {
            break
        }
        lappend words {*}[regexp -all -inline {\S+} $rest]
    }
    set ports {}
    foreach word $words {
        if {[string first = $word] >= 0} {
            break
        }
        lappend ports $word
    }
    return $ports
}

proc check_symbol {symbol template cell} {
    set pins [dict keys [symbol_pins $symbol]]
    set ports [subckt_ports $template $cell]
    foreach port $ports {
        if {$port ni $pins} {
            error "symbol $symbol has no pin for port $port of $cell"
        }
    }
    foreach pin $pins {
        if {$pin ni $ports} {
            error "symbol $symbol has pin $pin, which $cell does not have"
        }
    }
    set place 0
    foreach pin $pins port $ports {
        incr place
        if {$pin ne $port} {
            error "symbol $symbol has pin $pin in place $place, where port $port of $cell is"
        }
    }
}

proc cell_symbol {cell} {
    return [file join $::root cells $cell.sym]
}

proc cell_spice {cell} {
    return [file join $::root cells $cell.spice]
}

proc case_symbol {name} {
    return [file join $::root tests cases $name.sym]
}

# cells

case symbols.pins_follow_ports {
    foreach cell {th_tswitch th_plain th_stack} {
        check_symbol [cell_symbol $cell] [cell_spice $cell] $cell
    }
}

case symbols.pin_directions {
    foreach cell {th_tswitch th_plain th_stack} {
        check_equal "$cell pins" [symbol_pins [cell_symbol $cell]] \
            {in in out out clk in agnd inout vdd inout vss inout}
    }
}

# bad symbols

case symbols.swapped_pins_refused {
    check_error {check_symbol [case_symbol symbol_swapped] [cell_spice th_tswitch] th_tswitch} \
        "*symbol_swapped.sym has pin clk in place 2, where port out of th_tswitch is"
}

case symbols.missing_pin_refused {
    check_error {check_symbol [case_symbol symbol_missing] [cell_spice th_tswitch] th_tswitch} \
        "*symbol_missing.sym has no pin for port vss of th_tswitch"
}

case symbols.garbled_pin_refused {
    check_error {symbol_pins [case_symbol symbol_garbled]} \
        "*symbol_garbled.sym line 17: pin box without name="
}

case symbols.missing_file_refused {
    check_error {symbol_pins [case_symbol symbol_absent]} "symbol *symbol_absent.sym does not exist"
    check_error {subckt_ports [cell_spice th_phases] th_tswitch} "*th_phases.spice has no .subckt th_tswitch"
}

case symbols.pin_number_refused {
    set path [file join [test_folder] numbered.sym]
    write_text $path [string map {{name=vss dir=inout} {name=vss dir=inout sim_pinnumber=1}} \
        [read_text [cell_symbol th_tswitch]]]
    check_error {symbol_pins $path} "*numbered.sym line *: pin vss sets sim_pinnumber*"
}
