#!/usr/bin/env tclsh
# Stand-in for ngspice in the driver tests, not a simulator. It runs the stand-in of the other
# decks (decks.tcl beside it), which writes every on-resistance deck to on_resistance.data, and
# moves that file to the name the deck writes. MAKTEE_FAKE_DROP set to resistance leaves the
# file out, set to garbled puts a word in place of its last current.

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

if {[catch {exec tclsh [file join [file dirname [info script]] decks.tcl] >@stdout 2>@stderr}]} {
    exit 1
}

set deck [read_text run.sp]
if {![string match on-resistance* [lindex [split $deck \n] 0]]} {
    exit 0
}
if {![regexp {wrdata (\S+)} $deck -> path]} {
    puts "error: the on-resistance deck writes no data"
    exit 1
}
if {$path ne "on_resistance.data"} {
    file rename -force on_resistance.data $path
}

switch -- [expr {[info exists env(MAKTEE_FAKE_DROP)] ? $env(MAKTEE_FAKE_DROP) : ""}] {
    resistance {
        file delete $path
    }
    garbled {
        set lines [split [string trimright [read_text $path] \n] \n]
        lset lines end [lreplace [lindex $lines end] end end open]
        set channel [open $path w]
        puts $channel [join $lines \n]
        close $channel
    }
}
