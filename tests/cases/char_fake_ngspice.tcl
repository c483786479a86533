#!/usr/bin/env tclsh
# stand-in for ngspice in the driver tests, not a simulator: it writes the data files of the
# on_resistance, large_signal and off_current decks with every device passing
# MAKTEE_FAKE_CURRENT amperes, and notes each call in MAKTEE_FAKE_CALLS. MAKTEE_FAKE_DROP
# set to forward leaves out the last forward junction point, set to tied the tied hold file.

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set calls [open $env(MAKTEE_FAKE_CALLS) a]
puts $calls [pwd]
close $calls

if {![regexp {\.param vdd=(\S+)} [read_text setup.spice] -> vdd]} {
    puts "error: setup.spice sets no vdd"
    exit 1
}
set current $env(MAKTEE_FAKE_CURRENT)
set devices [regexp -all -inline -line {^vd_(\d+) d([np]) } [read_text devices.spice]]
set title [lindex [split [read_text run.sp] \n] 0]

switch -glob -- $title {
    on-resistance* {
        set header in
        foreach {- index polarity} $devices {
            lappend header vd_$index#branch vs_$index#branch
        }
        set steps [expr {int(floor($vdd / 0.05 + 1e-6))}]
        set levels {}
        for {set step 0} {$step <= $steps} {incr step} {
            lappend levels [format %.9g [expr {$step * 0.05}]]
        }
        if {$steps * 0.05 < $vdd - 1e-6} {
            lappend levels $vdd
        }
        set lines [list [join $header]]
        foreach level $levels {
            set row $level
            foreach {- index polarity} $devices {
                lappend row $current [expr {-$current}]
            }
            lappend lines [join $row]
        }
        set path on_resistance.data
    }
    large-signal* {
        set header {source ds}
        foreach {- index polarity} $devices {
            lappend header vd_$index#branch
        }
        set lines [list [join $header]]
        for {set source 0} {$source <= 20} {incr source} {
            for {set ds 0} {$ds <= 10} {incr ds} {
                set row [list [format %.9g [expr {$source * $vdd / 20}]] [format %.9g [expr {$ds * $vdd / 20}]]]
                foreach {- index polarity} $devices {
                    lappend row [expr {$polarity eq "n" ? $current : -$current}]
                }
                lappend lines [join $row]
            }
        }
        set path large_signal.data
    }
    off-current* {
        set drop [expr {[info exists env(MAKTEE_FAKE_DROP)] ? $env(MAKTEE_FAKE_DROP) : ""}]
        set files [dict create]
        set header {gs ds}
        foreach {- index polarity} $devices {
            lappend header vd_$index#branch
        }
        set lines [list [join $header]]
        for {set gs -10} {$gs <= 0} {incr gs} {
            for {set ds 0} {$ds <= 20} {incr ds} {
                set row [list [format %.9g [expr {$gs * $vdd / 20}]] [format %.9g [expr {$ds * $vdd / 20}]]]
                foreach {- index polarity} $devices {
                    lappend row $current
                }
                lappend lines [join $row]
            }
        }
        dict set files off_current.data $lines

        # junction from -0.3 vdd in vdd/80 steps and on in vdd/20 steps, hold levels in both
        set levels {}
        for {set k [expr {$drop eq "forward" ? -23 : -24}]} {$k < 0} {incr k} {
            lappend levels [expr {$k * $vdd / 80}]
        }
        for {set k 0} {$k <= 20} {incr k} {
            lappend levels [expr {$k * $vdd / 20}]
        }
        set tied {}
        for {set k 16} {$k <= 64} {incr k} {
            lappend tied [expr {$k * $vdd / 80}]
        }
        foreach {name terminal points} [list junction.data b $levels hold_current.data s [lrange $levels end-20 end] \
                hold_current_tied.data s $tied] {
            if {$drop eq "tied" && $name eq "hold_current_tied.data"} {
                continue
            }
            set header shift
            foreach {- index polarity} $devices {
                lappend header v${terminal}_$index#branch
            }
            set lines [list [join $header]]
            foreach level $points {
                set row [list [format %.9g $level]]
                foreach {- index polarity} $devices {
                    lappend row $current
                }
                lappend lines [join $row]
            }
            dict set files $name $lines
        }
    }
    default {
        puts "error: the stand-in has no deck '$title'"
        exit 1
    }
}

if {![info exists files]} {
    set files [dict create $path $lines]
}
dict for {path lines} $files {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
