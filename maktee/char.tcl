namespace eval maktee::char {
    variable loaded [dict create]

    variable kits {
        sky130 {
            limits signoff/th_sky130.limits.toml
            library sky130A/libs.tech/combined/sky130.lib.spice
            section {$process}
            spiceinit {}
            options {{set ngbehavior=hsa} {set ng_nomodcheck}}
            environment {}
            unit ""
            diffusion 0.29
            devices {
                nfet_01v8_lvt {model sky130_fd_pr__nfet_01v8_lvt polarity n widths {0.42 0.84 1.68} lengths {0.15 0.3 0.5}}
                pfet_01v8_lvt {model sky130_fd_pr__pfet_01v8_lvt polarity p widths {0.42 0.84 1.68} lengths {0.35 0.5 1.0}}
            }
            decks {off_current on_resistance large_signal channel_charge}
        }
        sg13g2 {
            limits signoff/th_sg13g2.limits.toml
            library ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib
            section {mos_$process}
            spiceinit ihp-sg13g2/libs.tech/ngspice/.spiceinit
            options {}
            environment {PDK ihp-sg13g2}
            unit u
            diffusion {}
            devices {
                sg13_lv_nmos {model sg13_lv_nmos polarity n widths {0.15 0.3 1.0} lengths {0.13 0.2 0.5}}
                sg13_lv_pmos {model sg13_lv_pmos polarity p widths {0.15 0.3 1.0} lengths {0.13 0.2 0.5}}
            }
            decks {off_current on_resistance large_signal channel_charge gate_current on_resistance_tied}
        }
    }

    # tables each deck writes, with their axes and units
    variable decks {
        off_current {off_current junction hold_current hold_current_tied}
        on_resistance {on_resistance}
        large_signal {large_signal}
        channel_charge {channel_charge overlap released_charge}
        gate_current {gate_current}
        on_resistance_tied {on_resistance_tied}
    }
    variable tables {
        off_current {
            axes {vgs vds} unit A/um
            about {drain current with the source and body at the off rail, pmos mirrored (source-gate, source-drain, source to drain)}
        }
        junction {
            axes {v} unit A/um
            about {current of one junction, source and drain together v from the body and the gate at the source}
        }
        hold_current {
            axes {v} unit A/um
            about {current into the source (the hold node) at v from the off rail, gate and body at the off rail and drain at vdd/2, pmos mirrored}
        }
        on_resistance {
            axes {vin} unit ohm*um
            about {resistance times width at 1 mV drain-source, source at vin, gate and body at the rails}
        }
        large_signal {
            axes {vs vds} unit A/um
            about {drain current with gate and body at the rails, source at vs, the pmos source being the upper terminal}
        }
        channel_charge {
            axes {vin} unit C/um2
            about {gate charge between the off and on rails with source and drain at vin, less the overlap charge}
        }
        overlap {
            axes {vin} unit F/um
            about {gate to source and drain capacitance with the channel deep off}
        }
        released_charge {
            axes {vin} unit C/um2
            about {charge leaving source and drain together as the gate turns off, less the overlap charge}
        }
        gate_current {
            axes {vg vs vd} unit A/um
            about {current into the gate at absolute gate, source and drain voltages, body at its rail}
        }
        hold_current_tied {
            axes {v} unit A/um
            about {current into the source (the hold node) at v from the off rail, gate at the off rail, drain and body at vdd/2, pmos mirrored}
        }
        on_resistance_tied {
            axes {vin} unit ohm*um
            about {resistance times width at 1 mV drain-source, source and body at vin, gate at the rail}
        }
    }

    # values that no device can give: a current above 10 mA per um, or a resistance,
    # channel charge or overlap capacitance of zero or below
    variable bounds {
        off_current {within 0.01}
        junction {within 0.01}
        hold_current {within 0.01}
        on_resistance {above 0}
        large_signal {within 0.01}
        channel_charge {above 0}
        overlap {above 0}
        released_charge {}
        gate_current {within 0.01}
        hold_current_tied {within 0.01}
        on_resistance_tied {above 0}
    }
}

# kits and corners

proc maktee::char::kit {name} {
    variable kits
    if {![dict exists $kits $name]} {
        error "no characterisation kit $name, the kits are [join [dict keys $kits] {, }]"
    }
    return [dict get $kits $name]
}

proc maktee::char::pdk_root {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        return $::env(PDK_ROOT)
    }
    return /opt/pdk
}

# the [[corner]] entries of the limits file, with the checks the TOML reader cannot make
proc maktee::char::limits_corners {path} {
    lassign [maktee::config::parse $path] config arrays
    if {"corner" ni $arrays} {
        error "limits file $path has no \[\[corner\]\] entries"
    }

    set result [dict create]
    set index 0
    foreach corner [dict get $config corner] {
        incr index
        set where "limits file $path, corner $index"
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$where has no $key"
            }
        }
        set name [dict get $corner name]
        if {![regexp {^[A-Za-z0-9_.+-]+$} $name]} {
            error "$where: name '$name' is not a single word of letters, digits and _ . + -"
        }
        set where "limits file $path, corner $name"
        if {[dict exists $result $name]} {
            error "$where is given twice"
        }
        # tt_27 and ss_cold are added by corners, so a limits entry of either name would be replaced
        if {$name in {tt_27 ss_cold}} {
            error "$where: the name $name is kept for [expr {$name eq "tt_27" ? "tt at 27 C" : "ss at -40 C"}]"
        }
        set process [dict get $corner process]
        if {![regexp {^[A-Za-z0-9_.+-]+$} $process]} {
            error "$where: process '$process' is not a single word of letters, digits and _ . + -"
        }
        set vdd [dict get $corner vdd]
        if {![maktee::decimal $vdd] || $vdd <= 0} {
            error "$where: vdd '$vdd' is not a number above zero"
        }
        set temp [dict get $corner temp]
        if {![maktee::decimal $temp] || $temp <= -273.15} {
            error "$where: temp '$temp' is not a number above -273.15"
        }
        dict set result $name [dict create process $process vdd $vdd temp $temp]
    }
    if {![dict exists $result tt]} {
        error "limits file $path has no tt corner"
    }
    return $result
}

# every corner of the limits file, then tt at its own supply and 27 C
proc maktee::char::corners {name} {
    variable ::maktee::root
    set limits [file join $root [dict get [kit $name] limits]]
    set corners [limits_corners $limits]
    dict set corners tt_27 [dict create process tt vdd [dict get $corners tt vdd] temp 27]

    # the slow and cold crossing of the operating range, at the ss supply
    if {[dict exists $corners ss]} {
        dict set corners ss_cold [dict create process ss vdd [dict get $corners ss vdd] temp -40]
    }
    return $corners
}

# run folder set-up

proc maktee::char::spiceinit {name} {
    set kit [kit $name]
    set text ""
    if {[dict get $kit spiceinit] ne ""} {
        set path [file join [pdk_root] [dict get $kit spiceinit]]
        if {![file readable $path]} {
            error "kit $name: $path is missing"
        }
        set channel [open $path]
        set text [string trimright [::read $channel]]\n
        close $channel
    }
    foreach option [dict get $kit options] {
        append text "$option\n"
    }
    append text "set num_threads=1\n"
    return $text
}

proc maktee::char::setup {name corner_name} {
    set kit [kit $name]
    set corners [corners $name]
    if {![dict exists $corners $corner_name]} {
        error "kit $name has no corner $corner_name"
    }
    set corner [dict get $corners $corner_name]
    set library [file join [pdk_root] [dict get $kit library]]
    if {![file readable $library]} {
        error "kit $name: model library $library is missing"
    }
    set process [dict get $corner process]
    set section [subst -nocommands [dict get $kit section]]
    return [join [list \
        ".lib $library $section" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]" \
        ".option gmin=1e-15" \
        ""] \n]
}

# sky130 instances carry no junction area unless given one, so the diffusion length
# customary in its schematics is put on every instance to keep junction leakage in the tables
proc maktee::char::instance {name device width length terminals} {
    set kit [kit $name]
    set unit [dict get $kit unit]
    set model [dict get $kit devices $device model]
    set line "$terminals $model w=$width$unit l=$length$unit"
    set diffusion [dict get $kit diffusion]
    if {$diffusion ne ""} {
        set area [format %.6g [expr {$width * $diffusion}]]
        set perimeter [format %.6g [expr {2 * ($width + $diffusion)}]]
        append line " ad=$area$unit as=$area$unit pd=$perimeter$unit ps=$perimeter$unit"
    }
    return $line
}

proc maktee::char::prepare {folder name corner_name} {
    file mkdir $folder
    foreach {file text} [list .spiceinit [spiceinit $name] setup.spice [setup $name $corner_name]] {
        set channel [open [file join $folder $file] w]
        puts -nonewline $channel $text
        close $channel
    }
}

proc maktee::char::environment {name} {
    dict for {key value} [dict get [kit $name] environment] {
        set ::env($key) $value
    }
    set ::env(PDK_ROOT) [pdk_root]
}

# ngspice wrdata files, one header line before each block
proc maktee::char::read_data {path} {
    if {![file readable $path]} {
        error "data file $path is missing"
    }
    set channel [open $path]
    set lines [split [string trim [::read $channel]] \n]
    close $channel

    set header {}
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![string is double -strict [lindex $line 0]]} {
            if {$header ne "" && [lrange $line 0 end] ne $header} {
                error "data file $path, line $number: the columns change"
            }
            set header [lrange $line 0 end]
            continue
        }
        if {$header eq ""} {
            error "data file $path has no header line"
        }
        if {[llength $line] != [llength $header]} {
            error "data file $path, line $number: [llength $line] fields where the header has [llength $header]"
        }
        foreach field $line {
            if {![string is double -strict $field] || [string match -nocase *n* $field]} {
                error "data file $path, line $number: '$field' is not a number"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] == 0} {
        error "data file $path holds no rows"
    }
    return [dict create columns $header rows $rows]
}

proc maktee::char::column {data name} {
    set index [lsearch -exact [dict get $data columns] $name]
    if {$index < 0} {
        error "data has no column $name"
    }
    return [lmap row [dict get $data rows] {lindex $row $index}]
}

# table files

proc maktee::char::load {name {path {}}} {
    variable loaded
    variable ::maktee::root
    kit $name
    if {$path eq ""} {
        set path [file join $root char $name.tcl]
    }
    if {![file readable $path] || [file isdirectory $path]} {
        error "no characterisation table for kit $name ($path is missing)"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    set interpreter [interp create -safe]
    try {
        if {[catch {$interpreter eval $text} message]} {
            error "characterisation table $path does not load: $message"
        }
        if {[catch {$interpreter eval {set char}} char]} {
            error "characterisation table $path sets no char"
        }
    } finally {
        interp delete $interpreter
    }
    check $char $name $path
    dict set loaded $name $char
    return $char
}

proc maktee::char::check {char name path} {
    variable tables
    set where "characterisation table $path"
    members $char char $where
    foreach key {kit corners devices data} {
        if {![dict exists $char $key]} {
            error "$where has no $key"
        }
    }
    if {[dict get $char kit] ne $name} {
        error "$where is made for kit '[dict get $char kit]', not for $name"
    }

    dict for {corner properties} [members [dict get $char corners] corners $where] {
        members $properties "corner $corner" $where
        foreach key {process vdd temp} {
            if {![dict exists $properties $key]} {
                error "$where: corner $corner has no $key"
            }
        }
        set vdd [dict get $properties vdd]
        if {![maktee::decimal $vdd] || $vdd <= 0} {
            error "$where: corner $corner has vdd '$vdd', not a number above zero"
        }
        set temp [dict get $properties temp]
        if {![maktee::decimal $temp] || $temp <= -273.15} {
            error "$where: corner $corner has temp '$temp', not a number above -273.15"
        }
    }

    set known [dict get [kit $name] devices]
    dict for {device properties} [members [dict get $char devices] devices $where] {
        if {![dict exists $known $device]} {
            error "$where: device $device is not a device of kit $name, whose devices are [join [dict keys $known] {, }]"
        }
        members $properties "device $device" $where
        foreach key {model polarity} {
            if {![dict exists $properties $key] || [dict get $properties $key] ne [dict get $known $device $key]} {
                error "$where: device $device has no $key [dict get $known $device $key] as kit $name has"
            }
        }
        foreach key {widths lengths} {
            if {![dict exists $properties $key] || [llength [dict get $properties $key]] == 0} {
                error "$where: device $device has no $key"
            }
            foreach size [dict get $properties $key] {
                if {![maktee::decimal $size] || $size <= 0} {
                    error "$where: $key of $device hold '$size', not a positive number"
                }
            }
        }
    }

    dict for {table devices} [members [dict get $char data] data $where] {
        if {![dict exists $tables $table]} {
            error "$where: unknown table $table"
        }
        set count [llength [dict get $tables $table axes]]
        dict for {device corners} [members $devices "data of $table" $where] {
            if {![dict exists $char devices $device]} {
                error "$where: $table holds device $device, which is not among its devices"
            }
            set sizes [dict get $char devices $device]
            dict for {corner widths} [members $corners "data of $table $device" $where] {
                if {![dict exists $char corners $corner]} {
                    error "$where: $table $device holds corner $corner, which is not among its corners"
                }
                dict for {width lengths} [members $widths "data of $table $device $corner" $where] {
                    set label "$table $device $corner"
                    if {![listed $width [dict get $sizes widths]]} {
                        error "$where: $label has width '$width', which is not among the widths of $device"
                    }
                    dict for {length entry} [members $lengths "data of $label $width" $where] {
                        if {![listed $length [dict get $sizes lengths]]} {
                            error "$where: $label $width has length '$length', which is not among the lengths of $device"
                        }
                        check_entry $entry $table $count "$label $width $length" $path
                    }
                }
            }
        }
    }
}

# a non-empty dictionary
proc maktee::char::members {value what where} {
    if {[catch {dict size $value} size]} {
        error "$where: $what is not a dictionary"
    }
    if {$size == 0} {
        error "$where: $what is empty"
    }
    return $value
}

proc maktee::char::listed {size sizes} {
    if {![maktee::decimal $size]} {
        return 0
    }
    foreach other $sizes {
        if {abs($size - $other) < 1e-9} {
            return 1
        }
    }
    return 0
}

proc maktee::char::check_entry {entry table count where path} {
    variable bounds
    if {[catch {dict get $entry axes} axes] || [catch {dict get $entry values} values]} {
        error "characterisation table $path: $where is garbled"
    }
    if {[llength $axes] != $count} {
        error "characterisation table $path: $where has [llength $axes] axes where $count are expected"
    }
    set size 1
    foreach axis $axes {
        set previous -Inf
        foreach point $axis {
            if {![maktee::decimal $point] || $point <= $previous} {
                error "characterisation table $path: $where has an axis that is not rising numbers"
            }
            set previous $point
        }
        if {[llength $axis] < 2} {
            error "characterisation table $path: $where has an axis of one point"
        }
        set size [expr {$size * [llength $axis]}]
    }
    if {[llength $values] != $size} {
        error "characterisation table $path: $where has [llength $values] values where $size are expected"
    }
    set rule [dict get $bounds $table]
    foreach value $values {
        if {![maktee::decimal $value]} {
            error "characterisation table $path: $where holds '$value', not a number"
        }
        if {[dict exists $rule above] && $value <= [dict get $rule above]} {
            error "characterisation table $path: $where holds $value, which is not above [dict get $rule above]"
        }
        if {[dict exists $rule within] && abs($value) > [dict get $rule within]} {
            error "characterisation table $path: $where holds $value, larger than [dict get $rule within] in magnitude"
        }
    }
}

proc maktee::char::table {name} {
    variable loaded
    if {![dict exists $loaded $name]} {
        load $name
    }
    return [dict get $loaded $name]
}

# interpolation

proc maktee::char::bracket {axis point label} {
    set count [llength $axis]
    set low [lindex $axis 0]
    set high [lindex $axis end]
    set slack [expr {1e-9 * max(1.0, abs($low), abs($high))}]
    if {$point < $low - $slack || $point > $high + $slack} {
        error "$label = $point lies outside the table, which runs from $low to $high"
    }
    for {set i 0} {$i < $count - 2} {incr i} {
        if {$point < [lindex $axis [expr {$i + 1}]]} {
            break
        }
    }
    set x0 [lindex $axis $i]
    set x1 [lindex $axis [expr {$i + 1}]]
    set fraction [expr {double($point - $x0) / ($x1 - $x0)}]
    return [list $i [expr {min(1.0, max(0.0, $fraction))}]]
}

proc maktee::char::grid {entry point names} {
    set axes [dict get $entry axes]
    set values [dict get $entry values]
    set brackets {}
    set strides {}
    set stride 1
    foreach axis [lreverse $axes] {
        set strides [linsert $strides 0 $stride]
        set stride [expr {$stride * [llength $axis]}]
    }
    foreach axis $axes coordinate $point label $names {
        lappend brackets [bracket $axis $coordinate $label]
    }

    set total 0.0
    set dimensions [llength $axes]
    for {set corner 0} {$corner < (1 << $dimensions)} {incr corner} {
        set weight 1.0
        set index 0
        for {set d 0} {$d < $dimensions} {incr d} {
            lassign [lindex $brackets $d] i fraction
            if {($corner >> $d) & 1} {
                set weight [expr {$weight * $fraction}]
                incr i
            } else {
                set weight [expr {$weight * (1.0 - $fraction)}]
            }
            incr index [expr {$i * [lindex $strides $d]}]
        }
        if {$weight != 0.0} {
            set total [expr {$total + $weight * [lindex $values $index]}]
        }
    }
    return $total
}

# table keys around a width or a length, with their weights
proc maktee::char::neighbours {entries point label} {
    if {![maktee::decimal $point]} {
        error "$label '$point' is not a decimal number"
    }
    set keys [dict create]
    foreach key [dict keys $entries] {
        dict set keys [expr {double($key)}] $key
    }
    set sizes [lsort -real [dict keys $keys]]
    if {[llength $sizes] == 1} {
        if {abs($point - [lindex $sizes 0]) > 1e-9} {
            error "$label = $point is not in the table, which holds only [lindex $sizes 0]"
        }
        return [list [dict get $keys [lindex $sizes 0]] 1.0]
    }
    lassign [bracket $sizes $point $label] i fraction
    set result {}
    if {$fraction != 1.0} {
        lappend result [dict get $keys [lindex $sizes $i]] [expr {1.0 - $fraction}]
    }
    if {$fraction != 0.0} {
        lappend result [dict get $keys [lindex $sizes [expr {$i + 1}]]] $fraction
    }
    return $result
}

proc maktee::char::entries {name table device corner} {
    set data [dict get [table $name] data]
    if {![dict exists $data $table]} {
        error "characterisation table for $name has no table $table"
    }
    if {![dict exists $data $table $device]} {
        error "characterisation table for $name has no device $device in $table"
    }
    if {![dict exists $data $table $device $corner]} {
        error "characterisation table for $name has no corner $corner for $device in $table"
    }
    set entries [dict get $data $table $device $corner]
    if {[dict size $entries] == 0} {
        error "characterisation table for $name has no widths for $device at $corner in $table"
    }
    return $entries
}

proc maktee::char::value {name table device corner width length args} {
    variable tables
    set entries [entries $name $table $device $corner]
    set names [dict get $tables $table axes]
    if {[llength $args] != [llength $names]} {
        error "$table takes [llength $names] coordinates ([join $names {, }]), not [llength $args]"
    }
    foreach argument $args axis $names {
        if {![maktee::decimal $argument]} {
            error "$table coordinate $axis '$argument' is not a decimal number"
        }
    }

    set total 0.0
    foreach {width_key width_weight} [neighbours $entries $width "width of $device"] {
        set lengths [dict get $entries $width_key]
        if {[dict size $lengths] == 0} {
            error "characterisation table for $name has no lengths for $device at $corner, w = $width_key in $table"
        }
        foreach {length_key length_weight} [neighbours $lengths $length "length of $device"] {
            set point [grid [dict get $lengths $length_key] $args $names]
            set total [expr {$total + $width_weight * $length_weight * $point}]
        }
    }
    return $total
}

# the entry of one table width and length, with its axes and values
proc maktee::char::entry {name table device corner width length} {
    set entries [entries $name $table $device $corner]
    foreach label {width length} point [list $width $length] {
        if {![maktee::decimal $point]} {
            error "$label of $device '$point' is not a decimal number"
        }
    }
    dict for {width_key lengths} $entries {
        if {abs($width_key - $width) < 1e-9} {
            dict for {length_key entry} $lengths {
                if {abs($length_key - $length) < 1e-9} {
                    return $entry
                }
            }
            error "characterisation table for $name has no length $length for $device at $corner, w = $width_key in $table"
        }
    }
    error "characterisation table for $name has no width $width for $device at $corner in $table"
}

proc maktee::char::axes {name table device corner width length} {
    return [dict get [entry $name $table $device $corner $width $length] axes]
}
