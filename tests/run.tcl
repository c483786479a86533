set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require maktee
package require tcltest
cd $root
unset -nocomplain env(SIGNOFF_DIR) env(SIGNOFF_CORNER) env(SIGNOFF_VDD)

# a case listed in tests/known_misses.txt carries the known_miss constraint, so it is
# skipped in the counted run; -misses runs those cases alone to show whether they still fail
set misses [dict create]
set list_path [file join $root tests known_misses.txt]
if {[file exists $list_path]} {
    set channel [open $list_path]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*([^\s#]\S*)\s+(.*)$} $line -> name reason]} {
            dict set misses $name $reason
        }
    }
    close $channel
}

set run_misses 0
set pattern *
foreach argument $argv {
    if {$argument eq "-misses"} {
        set run_misses 1
    } else {
        set pattern $argument
    }
}
tcltest::configure -verbose {pass skip error} -match $pattern
tcltest::testConstraint known_miss $run_misses
if {$run_misses} {
    tcltest::configure -match [dict keys $misses]
}

set cases {}
proc case {name body} {
    lappend ::cases $name
    set constraints [expr {[dict exists $::misses $name] ? "known_miss" : ""}]
    tcltest::test $name [expr {$constraints eq "" ? "" : [dict get $::misses $name]}] \
        -constraints $constraints -setup [list set ::current_test $name] \
        -body [list apply [list {} $body]] -match glob -result *
}

set started [clock milliseconds]
source [file join $root tests helpers.tcl]
foreach part {config rows measure garbled sizes netlist sizer runner track droop phases leakage ron sndr char layout junction crossings symbols datasheet agnd} {
    source [file join $root tests $part.test]
}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
set skipped [expr {$run_misses ? 0 : [llength [lmap name [dict keys $misses] {
    expr {[string match $pattern $name] ? $name : [continue]}
}]]}]
tcltest::cleanupTests

# a pattern that names no case is a mistake, not a run with nothing to fail
if {!$run_misses && [lsearch -glob $cases $pattern] < 0} {
    puts stderr "no case matches '$pattern'"
    exit 1
}

puts ""
if {$skipped} {
    puts "$skipped known misses, not run (tests/known_misses.txt, run them with -misses):"
    dict for {name reason} $misses {
        if {[string match $pattern $name]} {
            puts "  $name: $reason"
        }
    }
}
puts "time [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
if {$run_misses} {
    puts "known misses: $passed passed, $failed failed"
    exit 0
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
