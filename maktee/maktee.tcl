package provide maktee 0.1

namespace eval maktee {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Tcl reads 1e999 as Inf, 0x10 as hexadecimal and 010 as octal, so a number must be a plain finite decimal
proc maktee::decimal {text} {
    if {![regexp {^[-+]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs(double($text)) < Inf}]
}

proc maktee::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc maktee::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

foreach part {config kits sizes netlist measure char spectrum rows sizer junction crossings datasheet} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}
