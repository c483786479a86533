namespace eval maktee::rows {}

# verdicts of the 'row NAME, VERDICT: ...' lines that signoff sim prints
proc maktee::rows::verdicts {text} {
    set verdicts [dict create]
    foreach line [split $text \n] {
        if {![string match "row *" $line]} {
            continue
        }
        if {![regexp {^row (\w+), (met|missed|measured|not measured)(:|$)} $line -> name verdict]} {
            error "cannot read the row line '$line'"
        }
        if {[dict exists $verdicts $name]} {
            error "row $name is reported twice"
        }
        dict set verdicts $name $verdict
    }
    return $verdicts
}

# every named row must be reported and met
proc maktee::rows::require {text names} {
    set verdicts [verdicts $text]
    set problems {}
    foreach name $names {
        if {![dict exists $verdicts $name]} {
            lappend problems "row $name is not reported"
        } elseif {[dict get $verdicts $name] ne "met"} {
            lappend problems "row $name is [dict get $verdicts $name]"
        }
    }
    if {[llength $problems]} {
        error [join $problems "; "]
    }
    return $verdicts
}

# rows outside the named ones that missed, which also make signoff sim exit with 1
proc maktee::rows::missed_elsewhere {text names} {
    set others {}
    dict for {name verdict} [verdicts $text] {
        if {$name ni $names && $verdict eq "missed"} {
            lappend others $name
        }
    }
    return $others
}
