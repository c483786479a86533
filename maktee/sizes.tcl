namespace eval maktee::sizes {
    variable required {
        kit switch_nmos switch_pmos logic_nmos logic_pmos capacitor minimum_width
        switch_n_width switch_n_length switch_p_width switch_p_length
        logic_n_width logic_p_width nor_p_width logic_length
        delay_n_width delay_p_width delay_length
        capacitor_width capacitor_length
    }
    variable widths {
        switch_n_width switch_p_width logic_n_width logic_p_width
        nor_p_width delay_n_width delay_p_width
    }
}

proc maktee::sizes::read {path} {
    if {![file readable $path]} {
        error "sizes file $path is missing"
    }
    set sizes [dict create]
    if {[catch {source $path} message]} {
        error "sizes file $path does not load: $message"
    }
    check $sizes $path
    return $sizes
}

proc maktee::sizes::check {sizes path} {
    variable required
    variable widths
    foreach key $required {
        if {![dict exists $sizes $key]} {
            error "sizes file $path has no $key"
        }
    }
    set minimum [dict get $sizes minimum_width]
    foreach key $widths {
        set value [dict get $sizes $key]
        if {![string is double -strict $value]} {
            error "sizes file $path gives $key as '$value', not a number"
        }
        if {$value < $minimum - 1e-9} {
            error "sizes file $path gives $key = $value um, under the kit's minimum width of $minimum um"
        }
    }
}
