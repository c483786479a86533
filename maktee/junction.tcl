namespace eval maktee::junction {
    variable keys {ad pd as ps}
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# a SPICE number with an optional scale suffix, or an error
proc maktee::junction::number {text where} {
    variable scales
    if {![regexp -nocase {^(.*?)(meg|[tgkmunpf])?$} $text -> mantissa suffix] || ![maktee::decimal $mantissa]} {
        error "$where: '$text' is not a number"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# nets joined by the wiring resistors of one subcircuit, each named by its shortest node
proc maktee::junction::net {nets node} {
    while {[dict exists $nets $node] && [dict get $nets $node] ne $node} {
        set node [dict get $nets $node]
    }
    return $node
}

proc maktee::junction::join_nets {nets first second} {
    set first [net $nets $first]
    set second [net $nets $second]
    if {$first eq $second} {
        return $nets
    }
    set pair [lsort [list $first $second]]
    set pair [lsort -command {apply {{a b} {expr {[string length $a] - [string length $b]}}}} $pair]
    lassign $pair root other
    dict set nets $root $root
    dict set nets $other $root
    return $nets
}

# transistors with their junction keys, the other parameters, and the nets of the wiring
proc maktee::junction::parse {text} {
    variable keys
    set devices {}
    set nets [dict create]
    set scope 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "line $number"
        set trimmed [string trim $line]
        if {[string index $trimmed 0] eq "+"} {
            error "$where: continuation lines are not read"
        }
        if {[regexp -nocase {^\.subckt\s} $trimmed]} {
            incr scope
            continue
        }
        set tokens [regexp -all -inline {\S+} $trimmed]
        switch -regexp -- [string index $trimmed 0] {
            {[Rr]} {
                if {[llength $tokens] < 4} {
                    error "$where: cannot read the resistor line '$trimmed'"
                }
                set nets [join_nets $nets $scope/[lindex $tokens 1] $scope/[lindex $tokens 2]]
            }
            {[XxMm]} {
                set positional {}
                set parameters [dict create]
                foreach token [lrange $tokens 1 end] {
                    if {[regexp {^([^=]+)=(.+)$} $token -> key value]} {
                        set key [string tolower $key]
                        if {[dict exists $parameters $key]} {
                            error "$where: $key is given twice in '$trimmed'"
                        }
                        dict set parameters $key $value
                    } elseif {[dict size $parameters] || [string match *=* $token]} {
                        error "$where: cannot read the instance line '$trimmed'"
                    } else {
                        lappend positional $token
                    }
                }
                set given [lmap key $keys {expr {[dict exists $parameters $key] ? $key : [continue]}}]
                if {![llength $given]} {
                    continue
                }
                if {[llength $given] != 4 || [llength $positional] != 5} {
                    error "$where: cannot read the instance line '$trimmed'"
                }
                set values [dict create]
                foreach key $keys {
                    dict set values $key [number [dict get $parameters $key] "$where, $key"]
                }
                set sizes [dict create]
                foreach key [lsort [dict keys $parameters]] {
                    if {$key ni $keys} {
                        set value [dict get $parameters $key]
                        dict set sizes $key [expr {[catch {number $value ""} scaled] ? $value : $scaled}]
                    }
                }
                lappend devices [dict create line [expr {$number - 1}] where $where \
                    name [lindex $tokens 0] drain $scope/[lindex $positional 0] \
                    source $scope/[lindex $positional 2] model [lindex $positional 4] \
                    sizes $sizes text $parameters values $values]
            }
        }
    }
    if {![llength $devices]} {
        error "no transistor in the netlist gives junction areas"
    }
    return [list $devices $nets]
}

# Magic's resistance extraction writes as = ps = 0 on one terminal of each device whose
# source and drain share a net (the dummy fingers), and no other terminal of the net takes
# that diffusion up. The generators draw every finger with equal source and drain
# diffusions, so a zeroed terminal takes the area and perimeter that a device of the same
# model and sizes carries on the same net, its own other terminal among them. Where those
# differ the greatest is taken, so that the junction leakage is not read low.
proc maktee::junction::fill {text} {
    lassign [parse $text] devices nets
    set terminals {}
    foreach device $devices {
        foreach {side area perimeter} {drain ad pd source as ps} {
            set values [dict get $device values]
            set zero_area [expr {[dict get $values $area] == 0}]
            set zero_perimeter [expr {[dict get $values $perimeter] == 0}]
            if {$zero_area != $zero_perimeter} {
                error "[dict get $device where]: [dict get $device name] gives\
                    $area=[dict get $device text $area] with $perimeter=[dict get $device text $perimeter]"
            }
            lappend terminals [dict create device $device side $side area $area perimeter $perimeter \
                net [net $nets [dict get $device $side]] zero $zero_area]
        }
    }

    set lines [split $text \n]
    set filled {}
    foreach terminal $terminals {
        if {![dict get $terminal zero]} {
            continue
        }
        set device [dict get $terminal device]
        set own [lmap candidate $terminals {
            expr {[dict get $candidate device line] == [dict get $device line] ? $candidate : [continue]}
        }]
        set best {}
        foreach candidate [concat $own $terminals] {
            set other [dict get $candidate device]
            if {[dict get $candidate zero] || [dict get $candidate net] ne [dict get $terminal net]
                    || [dict get $other model] ne [dict get $device model]
                    || [dict get $other sizes] ne [dict get $device sizes]} {
                continue
            }
            set area [dict get $other values [dict get $candidate area]]
            set perimeter [dict get $other values [dict get $candidate perimeter]]
            if {$best eq "" || $area > [dict get $best area_value]
                    || ($area == [dict get $best area_value] && $perimeter > [dict get $best perimeter_value])} {
                set best [dict create area_value $area perimeter_value $perimeter \
                    area [dict get $other text [dict get $candidate area]] \
                    perimeter [dict get $other text [dict get $candidate perimeter]] \
                    from "[dict get $other name] [dict get $candidate area]"]
            }
        }
        set name [dict get $device name]
        set key [dict get $terminal area]
        regsub {^[0-9]+/} [dict get $terminal net] {} net
        if {$best eq ""} {
            error "[dict get $device where]: $name gives $key=0 on net $net, and no other\
                [dict get $device model] of its sizes carries junction area there"
        }

        set index [dict get $device line]
        set line [lindex $lines $index]
        foreach {old new} [list $key [dict get $best area] [dict get $terminal perimeter] [dict get $best perimeter]] {
            regsub -nocase "(^|\\s)$old=\\S+" $line "\\1$old=$new" line
        }
        lset lines $index $line
        lappend filled [dict create device $name net $net from [dict get $best from] values [list \
            $key [dict get $best area] [dict get $terminal perimeter] [dict get $best perimeter]]]
    }
    return [dict create text [join $lines \n] filled $filled]
}

proc maktee::junction::fill_file {source target} {
    if {![file isfile $source]} {
        error "no netlist $source"
    }
    set channel [open $source]
    set text [read $channel]
    close $channel
    set result [fill $text]
    file mkdir [file dirname $target]
    set channel [open $target w]
    puts -nonewline $channel [dict get $result text]
    close $channel
    return [dict get $result filled]
}
