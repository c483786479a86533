namespace eval maktee::sizes {
    # device keys and the kind of device each must name
    variable models {
        switch_nmos nmos switch_pmos pmos logic_nmos nmos logic_pmos pmos
        capacitor capacitor
    }

    # size keys, the dimension each gives and the device keys it sizes
    variable dimensions {
        switch_n_width {width switch_nmos}
        switch_n_length {length switch_nmos}
        switch_p_width {width switch_pmos}
        switch_p_length {length switch_pmos}
        input_side_n_width {width switch_nmos}
        input_side_p_width {width switch_pmos}
        plain_n_width {width switch_nmos}
        plain_p_width {width switch_pmos}
        logic_n_width {width logic_nmos}
        logic_p_width {width logic_pmos}
        nor_p_width {width logic_pmos}
        logic_length {length {logic_nmos logic_pmos}}
        delay_n_width {width logic_nmos}
        delay_p_width {width logic_pmos}
        delay_length {length {logic_nmos logic_pmos}}
        driver_length {length {logic_nmos logic_pmos}}
        capacitor_width {width capacitor}
        capacitor_length {length capacitor}
    }

    variable required [concat kit [dict keys $models] [dict keys $dimensions]]
}

proc maktee::sizes::read {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "sizes file $path is missing"
    }
    if {[catch {apply {{path} {
        set sizes [dict create]
        source $path
        return $sizes
    }} $path} sizes]} {
        error "sizes file $path does not load: $sizes"
    }
    if {[catch {dict size $sizes}]} {
        error "sizes file $path leaves sizes as no dict"
    }
    check $sizes $path
    return $sizes
}

proc maktee::sizes::check {sizes path} {
    variable required
    foreach key $required {
        if {![dict exists $sizes $key]} {
            error "sizes file $path has no $key"
        }
    }
    set kit [dict get $sizes kit]
    if {$kit ni [maktee::kits::names]} {
        error "sizes file $path gives kit as '$kit', which maktee does not know\
            (known: [join [maktee::kits::names] {, }])"
    }
    check_against $sizes $path [maktee::kits::devices $kit]
}

# devices is one kit's table from maktee::kits
proc maktee::sizes::check_against {sizes path devices} {
    variable models
    variable dimensions
    variable required
    set kit [dict get $sizes kit]

    dict for {key kind} $models {
        set model [dict get $sizes $key]
        if {![dict exists $devices $model]} {
            error "sizes file $path gives $key as '$model', which is no device of kit $kit\
                (allowed: [join [dict keys $devices] {, }])"
        }
        set found [dict get $devices $model kind]
        if {$found ne $kind} {
            error "sizes file $path gives $key as '$model', of kind $found where $key needs $kind"
        }
    }

    dict for {key use} $dimensions {
        lassign $use dimension keys
        set value [dict get $sizes $key]
        if {![regexp {^(0|[1-9][0-9]*)(\.[0-9]+)?$} $value]} {
            error "sizes file $path gives $key as '$value', which is no plain decimal number of um"
        }
        scan $value %f number

        # a length shared by two devices must suit the longer minimum
        set minimum -1.0
        foreach model_key $keys {
            set model [dict get $sizes $model_key]
            set least [dict get $devices $model $dimension]
            if {$least > $minimum} {
                set minimum $least
                set limiting $model
            }
        }
        if {$number < $minimum - 1e-9} {
            error "sizes file $path gives $key = $value um, under the minimum $dimension\
                of $minimum um of $limiting in kit $kit"
        }
    }

    foreach key [dict keys $sizes] {
        if {$key ni $required} {
            error "sizes file $path gives $key, which is no size key\
                (minimum sizes come from the kit description in maktee)"
        }
    }
}
