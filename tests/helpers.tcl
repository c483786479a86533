# files

interp alias {} read_text {} maktee::read_text
interp alias {} write_text {} maktee::write_text

proc test_folder_path {} {
    return [file join $::root build tests $::current_test]
}

proc test_folder {} {
    set folder [test_folder_path]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# a build folder below the test's own, as make takes it
proc test_build {} {
    return [file join build tests $::current_test build]
}

# every file and folder below a folder, as paths relative to it
proc listing {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        lappend found [file tail $path]
        if {[file isdirectory $path]} {
            foreach below [listing $path] {
                lappend found [file join [file tail $path] $below]
            }
        }
    }
    return [lsort $found]
}

# commands

proc run_command {where log command} {
    set here [pwd]
    cd $where
    set failed [catch {exec {*}$command >$log.out 2>$log.err} message options]
    cd $here
    if {!$failed} {
        set status 0
    } elseif {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set status [lindex [dict get $options -errorcode] 2]
    } else {
        error "cannot run [lindex $command 0]: $message"
    }
    return [dict create status $status stdout [read_text $log.out] stderr [read_text $log.err]]
}

# a shell script in place of a tool, in a folder that the test puts on PATH
proc stand_in {folder name body} {
    set path [file join $folder $name]
    write_text $path "#!/bin/sh\n$body\n"
    file attributes $path -permissions 0755
    return $path
}

proc check_refused_run {run pattern} {
    if {[dict get $run status] == 0} {
        error "the command exited with status 0: [string trim [dict get $run stdout]]"
    }
    set message [string trim [dict get $run stderr]]
    if {![string match $pattern $message]} {
        error "the command stopped with '$message', which does not match '$pattern'"
    }
}

# simulator settings, corner and post commands of the sign-off configuration
set signoff_config [maktee::config::read_with_include [file join $root signoff th_sky130.toml] $root]

proc signoff_entry {section name} {
    foreach entry [dict get $::signoff_config $section] {
        if {[dict get $entry name] eq $name} {
            return $entry
        }
    }
    error "the sign-off configuration has no $section $name"
}

proc post_command {bench} {
    return [dict get [signoff_entry bench $bench] post]
}

proc run_post {bench folder} {
    set folder [file normalize $folder]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_CORNER) tt
    set ::env(SIGNOFF_VDD) [dict get [signoff_entry corner tt] vdd]
    try {
        set post [run_command $::root [file join $folder post] [post_command $bench]]
    } finally {
        unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_CORNER) ::env(SIGNOFF_VDD)
    }
    dict set post figures [figure_lines [dict get $post stdout]]
    return $post
}

proc figure_lines {text} {
    set figures [dict create]
    foreach {whole name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        if {[string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# bench runs on a stand-in

# the stand-in runs at tt with the options and init of the sign-off configuration
proc run_deck {bench folder title cells {init {}}} {
    if {$init eq ""} {
        set init [dict get $::signoff_config spice init]
    }
    set corner [signoff_entry corner tt]
    write_text [file join $folder cells.spice] $cells
    set deck [split [read_text [file join $::root [dict get [signoff_entry bench $bench] deck]]] \n]
    set header [list "* $bench bench on $title" \
        ".param vdd=[dict get $corner vdd]" ".temp [dict get $corner temp]" \
        ".option [dict get $::signoff_config spice options]"]
    if {[dict exists $::signoff_config spice include]} {
        foreach path [dict get $::signoff_config spice include] {
            lappend header ".include [file join $::root $path]"
        }
    }
    lappend header ".include cells.spice"
    write_text [file join $folder run.sp] [join [concat $header [lrange $deck 1 end]] \n]
    write_text [file join $folder .spiceinit] [join $init \n]\n

    set result [dict create folder $folder stage done figures {} stdout ""]
    set run [run_command $folder [file join $folder run] {ngspice -b run.sp}]

    # ngspice exits with status 0 after some errors, a missing vector in wrdata among them
    set log [dict get $run stdout]\n[dict get $run stderr]
    if {[dict get $run status] != 0} {
        return [dict merge $result [dict create stage ngspice \
            message "ngspice exited with status [dict get $run status]"]]
    }
    if {[regexp -line -nocase {^\s*error\M.*$} $log line]} {
        return [dict merge $result [dict create stage ngspice message "ngspice: [string trim $line]"]]
    }

    set post [run_post $bench $folder]
    dict set result stdout [dict get $post stdout]
    if {[dict get $post status] != 0} {
        set reason [lindex [split [string trim [dict get $post stderr]] \n] 0]
        return [dict merge $result [dict create stage post \
            message "post exited with status [dict get $post status]: $reason"]]
    }
    dict set result figures [dict get $post figures]
    return $result
}

# the test's parameters go after the stand-in because the last .param wins over its defaults
proc simulate {bench case {parameters {}}} {
    set cells [string trimright [read_text [file join $::root tests cases $case.spice]]]\n
    dict for {key value} $parameters {
        append cells ".param $key=$value\n"
    }
    return [run_deck $bench [test_folder] "the $case stand-in" $cells]
}

proc bench_figures {bench case {parameters {}}} {
    set result [simulate $bench $case $parameters]
    if {[dict get $result stage] ne "done"} {
        error "run failed, [dict get $result message]"
    }
    return [dict get $result figures]
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name was printed"
    }
    return [dict get $figures $name]
}

# checks

proc check_near {label value expected {tolerance 0.01}} {
    if {abs($value - $expected) > $tolerance * abs($expected)} {
        error "$label = $value where $expected is expected within [expr {$tolerance * 100}] %"
    }
}

proc check_within {label value expected margin} {
    if {abs($value - $expected) > $margin} {
        error "$label = $value where $expected is expected within $margin"
    }
}

proc check_below {label value limit} {
    if {!($value < $limit)} {
        error "$label = $value is not below $limit"
    }
}

proc check_above {label value limit} {
    if {!($value > $limit)} {
        error "$label = $value is not above $limit"
    }
}

proc check_numbers {label values expected {margin 1e-12}} {
    if {[llength $values] != [llength $expected]} {
        error "$label is '$values' where '$expected' is expected"
    }
    foreach value $values target $expected {
        if {abs($value - $target) > $margin} {
            error "$label is '$values' where '$expected' is expected"
        }
    }
}

proc check_equal {label value expected} {
    if {$value ne $expected} {
        error "$label is '$value' where '$expected' is expected"
    }
}

proc check_post_failed {result {reason *}} {
    if {[dict get $result stage] ne "post"} {
        error "the run ended at stage [dict get $result stage], not with a failed post script"
    }
    if {![string match $reason [dict get $result message]]} {
        error "post failed for another reason: [dict get $result message]"
    }
}

proc check_unprinted {result names} {
    set printed [figure_lines [dict get $result stdout]]
    foreach name $names {
        if {[dict exists $printed $name]} {
            error "$name = [dict get $printed $name] was printed"
        }
    }
}

proc check_error {script {pattern *}} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error from: [string trim $script]"
    }
    if {![string match $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}

# a post that refuses exits non-zero, prints no figure and says why
proc check_post_refused {post {reason *}} {
    if {[dict get $post status] == 0} {
        error "post exited with status 0"
    }
    if {[regexp -line {^\s*\w+\s*=.*$} [dict get $post stdout] line]} {
        error "post printed a figure line: $line"
    }
    set message [string trim [dict get $post stderr]]
    if {$message eq ""} {
        error "post gave no reason on stderr"
    }
    if {![string match $reason $message]} {
        error "post refused for another reason: $message"
    }
}
