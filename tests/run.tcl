set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require maktee
cd $root
unset -nocomplain env(SIGNOFF_DIR)

set tests {}
proc test {name body} {
    lappend ::tests $name $body
}

source [file join $root tests helpers.tcl]
foreach part {measure garbled sizes runner track droop phases leakage ron char} {
    source [file join $root tests $part.test]
}

# known misses
set misses [dict create]
set list_path [file join $root tests known_misses.txt]
if {[file exists $list_path]} {
    foreach line [split [read_text $list_path] \n] {
        if {[regexp {^\s*([^\s#]\S*)\s+(.*)$} $line -> name reason]} {
            dict set misses $name $reason
        }
    }
}

set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*"}]
file delete -force [file join $root build tests]
set started [clock milliseconds]
set passed 0
set failed 0
set missed 0

foreach {name body} $tests {
    if {![string match $pattern $name]} {
        continue
    }
    set current_test $name
    set known [dict exists $misses $name]
    if {[catch {apply [list {} $body]} message]} {
        if {$known} {
            puts "miss  $name: $message"
            incr missed
        } else {
            puts "FAIL  $name: $message"
            incr failed
        }
    } else {
        if {$known} {
            puts "pass  $name (listed in tests/known_misses.txt, which can now drop it)"
        } else {
            puts "pass  $name"
        }
        incr passed
    }
}

puts ""
if {$missed} {
    puts "$missed known misses, see tests/known_misses.txt"
}
puts "time [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
