namespace eval maktee::netlist {}

proc maktee::netlist::render {template sizes} {
    set names [regexp -all -inline {\$\{([a-z_]+)\}} $template]
    foreach {whole name} $names {
        if {![dict exists $sizes $name]} {
            error "template asks for $name, which the sizes do not give"
        }
    }
    dict with sizes {}
    return [subst -nocommands -nobackslashes $template]
}

proc maktee::netlist::write {template_paths sizes output_path} {
    set parts {}
    foreach path $template_paths {
        if {![file readable $path]} {
            error "template $path is missing"
        }
        set channel [open $path]
        lappend parts [render [::read $channel] $sizes]
        close $channel
    }
    set text [join $parts \n]
    file mkdir [file dirname $output_path]
    set channel [open $output_path w]
    puts -nonewline $channel $text
    close $channel
}
