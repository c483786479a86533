namespace eval maktee::config {}

# the part of TOML that the sign-off and limits files use: one-line keys with a
# string, decimal number, boolean, one-line array or one-line inline table of those,
# [tables] and [[arrays of tables]]
proc maktee::config::read {path} {
    return [lindex [parse $path] 0]
}

# the values, and the names that are arrays of tables
proc maktee::config::parse {path} {
    if {![file readable $path] || [file isdirectory $path]} {
        error "configuration $path is missing"
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel

    set result [dict create]
    set section {}
    set kind top
    set current [dict create]
    set number 0
    foreach line $lines {
        incr number
        set where "configuration $path, line $number"
        set line [string trim [strip_comment $line $where]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z0-9_]+)\s*\]\]$} $line -> name]} {
            set result [close_section $result $kind $section $current $path]
            lassign [list array $name [dict create]] kind section current
            if {[dict exists $result $name] && ![dict exists $result $name,array]} {
                error "$where: \[\[$name\]\] follows a key or table of the same name"
            }
            dict set result $name,array 1
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_]+)\s*\]$} $line -> name]} {
            set result [close_section $result $kind $section $current $path]
            if {[dict exists $result $name]} {
                error "$where: \[$name\] is given twice"
            }
            lassign [list table $name [dict create]] kind section current
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.+)$} $line -> key text]} {
            error "$where: cannot read '$line'"
        }
        if {[dict exists $current $key]} {
            error "$where: $key is given twice"
        }
        dict set current $key [value $text $where]
    }
    set result [close_section $result $kind $section $current $path]
    set arrays {}
    foreach key [dict keys $result *,array] {
        dict unset result $key
        lappend arrays [string range $key 0 end-6]
    }
    return [list $result $arrays]
}

proc maktee::config::close_section {result kind section current path} {
    switch $kind {
        top {
            dict for {key value} $current {
                dict set result $key $value
            }
        }
        table {
            dict set result $section $current
        }
        array {
            dict lappend result $section $current
        }
    }
    return $result
}

# a # outside a string starts a comment
proc maktee::config::strip_comment {line where} {
    set inside 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set character [string index $line $i]
        if {$inside && $character eq "\\"} {
            incr i
        } elseif {$character eq "\""} {
            set inside [expr {!$inside}]
        } elseif {!$inside && $character eq "#"} {
            return [string range $line 0 [expr {$i - 1}]]
        }
    }
    if {$inside} {
        error "$where: a string is not closed"
    }
    return $line
}

proc maktee::config::value {text where} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> inner]} {
        if {[regexp {\\[^"\\]} $inner]} {
            error "$where: only \\\" and \\\\ are read as escapes in '$text'"
        }
        return [string map {\\\" \" \\\\ \\} $inner]
    }
    if {$text in {true false}} {
        return $text
    }
    if {[decimal $text]} {
        return $text
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items {}
        set inner [string trim $inner]
        while {$inner ne ""} {
            if {![regexp {^("(?:[^"\\]|\\.)*"|[^,"]+)\s*(,\s*|$)(.*)$} $inner -> item separator rest]} {
                error "$where: cannot read the array $text"
            }
            lappend items [value $item $where]
            set inner [string trim $rest]
            if {$separator eq "" && $inner ne ""} {
                error "$where: cannot read the array $text"
            }
        }
        return $items
    }
    if {[regexp {^\{(.*)\}$} $text -> inner]} {
        set table [dict create]
        set inner [string trim $inner]
        while {$inner ne ""} {
            if {![regexp {^([A-Za-z0-9_]+)\s*=\s*("(?:[^"\\]|\\.)*"|\[[^\]]*\]|[^,"\[\]\{\}]+)\s*(,\s*|$)(.*)$} \
                    $inner -> key item separator rest]} {
                error "$where: cannot read the inline table $text"
            }
            if {[dict exists $table $key]} {
                error "$where: $key is given twice in $text"
            }
            dict set table $key [value $item $where]
            set inner [string trim $rest]
            if {$separator eq "" && $inner ne ""} {
                error "$where: cannot read the inline table $text"
            }
        }
        return $table
    }
    error "$where: '$text' is neither a string, a decimal number, a boolean, an array nor an inline table"
}

proc maktee::config::decimal {text} {
    return [regexp {^[-+]?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $text]
}

# the configuration with its include read first, a key given in both being an error
proc maktee::config::read_with_include {path root} {
    lassign [parse $path] config arrays
    if {![dict exists $config include]} {
        return $config
    }
    set include [dict get $config include]
    lassign [parse [file join $root $include]] included included_arrays
    dict unset config include
    dict for {key value} $config {
        if {![dict exists $included $key]} {
            dict set included $key $value
        } elseif {$key in $arrays && $key in $included_arrays} {
            dict set included $key [concat [dict get $included $key] $value]
        } else {
            error "configuration $path gives $key, which $include gives already"
        }
    }
    return $included
}
