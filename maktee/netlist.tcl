namespace eval maktee::netlist {}

proc maktee::netlist::render {template sizes path} {
    if {[string trim $template] eq ""} {
        error "template $path is empty"
    }
    set lines {}
    set number 0
    set open ""
    set count 0
    foreach line [split $template \n] {
        incr number
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -- [lindex $words 0] {
            .subckt {
                if {$open ne ""} {
                    error "template $path line $number opens a subcircuit inside $open"
                }
                if {[llength $words] < 2} {
                    error "template $path line $number has .subckt with no name"
                }
                set open [lindex $words 1]
                incr count
            }
            .ends {
                if {$open eq ""} {
                    error "template $path line $number has .ends outside any subcircuit"
                }
                if {[llength $words] > 1 && [lindex $words 1] ne $open} {
                    error "template $path line $number ends [lindex $words 1] inside $open"
                }
                set open ""
            }
        }
        lappend lines [substitute $line $sizes "template $path line $number"]
    }
    if {$open ne ""} {
        error "template $path stops inside subcircuit $open, with no .ends"
    }
    if {$count == 0} {
        error "template $path holds no subcircuit"
    }
    return [join $lines \n]
}

# A dollar sign before a space starts an ngspice comment and is kept. Any other
# dollar sign outside a ${size} is refused, since it is most likely a size that lost its braces.
proc maktee::netlist::substitute {line sizes where} {
    set rest [regsub -all {\$\{[A-Za-z0-9_]+\}} $line ""]
    if {[regexp {\$\S+} $rest bad]} {
        error "$where has '$bad' where a size must be written \${name}"
    }
    set map {}
    foreach {whole key} [regexp -all -inline {\$\{([A-Za-z0-9_]+)\}} $line] {
        if {![dict exists $sizes $key]} {
            error "$where asks for $key, which the sizes do not give"
        }
        lappend map $whole [dict get $sizes $key]
    }
    return [string map $map $line]
}

proc maktee::netlist::write {template_paths sizes output_path} {
    if {[file isdirectory $output_path]} {
        error "output $output_path is a folder"
    }
    set unit [maktee::kits::unit [dict get $sizes kit]]
    foreach key [dict keys $maktee::sizes::dimensions] {
        if {[dict exists $sizes $key]} {
            dict append sizes $key $unit
        }
    }
    set sizes [dict merge $sizes [maktee::kits::bodies [dict get $sizes kit]]]
    set parts {}
    foreach path $template_paths {
        if {![file exists $path]} {
            error "template $path is missing"
        }
        if {![file isfile $path]} {
            error "template $path is not a file"
        }
        if {[catch {
            set channel [open $path]
            try {
                set text [::read $channel]
            } finally {
                close $channel
            }
        } message]} {
            error "template $path does not read: $message"
        }
        lappend parts [render $text $sizes $path]
    }

    # write beside the output and rename, so that a failed write leaves no netlist
    file mkdir [file dirname $output_path]
    set partial $output_path.[pid].part
    if {[catch {
        set channel [open $partial w]
        try {
            puts -nonewline $channel [join $parts \n]
        } finally {
            close $channel
        }
        file rename -force -- $partial $output_path
    } message]} {
        file delete -- $partial
        error "netlist $output_path is not written: $message"
    }
}
