namespace eval maktee::sizer {
    # specification fields, their unit and their kind of value
    variable fields {
        kit {unit {} kind word}
        supply {unit V kind positive}
        capacitor {unit pF kind positive}
        tracking_time {unit ns kind positive}
        tracking_accuracy {unit {} kind fraction}
        signal_low {unit VDD kind fraction}
        signal_high {unit VDD kind fraction}
        sndr {unit dB kind positive}
        sndr_margin {unit dB kind positive}
        sndr_crossing_margin {unit dB kind positive}
        sine_samples {unit {} kind count}
        sine_bin {unit {} kind count}
        track_time {unit us kind positive}
        hold_time {unit us kind positive}
        droop {unit mV kind positive}
        input_move {unit mV kind positive}
        leakage_ratio {unit {} kind positive}
        conductance_tolerance {unit {} kind fraction}
        margin {unit {} kind fraction}
        corners {unit {} kind corners}
    }

    # Fingers of the unit device in each part of th_tswitch. The dummy is half the
    # hold-side gate, and the plain gate of th_plain is half a series gate.
    variable fingers {series 4 plain 2 dummy 2 shunt 1}

    # Diffusion strips of one finger's width on out per type, from the SKY130 extraction
    # of th_tswitch (merged area 0.9744 um2 on out for 0.42 um nmos fingers at 0.29 um
    # per strip). The hold_current table carries the series fingers' own strips; the
    # same floorplan is assumed on SG13G2.
    variable out_strips 8

    # Per-kit rules that are not equations. The phase generator is sized by these
    # values. dummy_residual is, per process corner, the held_error bench's bow over
    # the bow of half the hold-side gate's released-charge difference, measured on the
    # schematic of the hand-sized SKY130 block; SG13G2 has no block yet and takes 1,
    # the largest SKY130 share. driver_length is the channel of the two inverters that
    # drive the hold-side gate, 0.5 um on SKY130 after the SNDR attempts; SG13G2 takes
    # the same ratio to its logic length. move_floor_mv and move_exposure_ns give the
    # input move, fitted on the SKY130 extractions (see input_move); SG13G2 takes them
    # unmeasured. least_nmos_width keeps the nmos finger at the kit's minimum width:
    # the held-error relation does not follow the nmos width, and the wider nmos
    # fingers lowered the SNDR at ff on the schematic and more on the extraction.
    # input_side_scale is the input-side gate's finger width over the unit finger's.
    # Its junctions lie on in and mid, so widening it costs no droop; on SG13G2 three
    # times the width lifted the slow and cold SNDR from 56.75 to 61.25 dB (extracted).
    variable rules {
        sky130 {
            switch_nmos sky130_fd_pr__nfet_01v8_lvt switch_pmos sky130_fd_pr__pfet_01v8_lvt
            logic_nmos sky130_fd_pr__nfet_01v8 logic_pmos sky130_fd_pr__pfet_01v8
            capacitor sky130_fd_pr__cap_mim_m3_1
            logic_n_width 0.42 logic_p_width 0.84 nor_p_width 1.68 logic_length 0.15
            delay_n_width 0.42 delay_p_width 0.42 delay_length 2 driver_length 0.5
            width_step 0.01 capacitor_step 0.1
            dummy_residual {tt 0.556 ss 0.147 ff 0.995 sf 0.238 fs 0.988}
            move_floor_mv 0.035 move_exposure_ns 0.125 least_nmos_width 1
            input_side_scale 1
        }
        sg13g2 {
            switch_nmos sg13_lv_nmos switch_pmos sg13_lv_pmos
            logic_nmos sg13_lv_nmos logic_pmos sg13_lv_pmos
            capacitor cap_cmim
            logic_n_width 0.3 logic_p_width 0.6 nor_p_width 1.2 logic_length 0.13
            delay_n_width 0.15 delay_p_width 0.15 delay_length 2 driver_length 0.43
            width_step 0.01 capacitor_step 0.1
            dummy_residual {tt 1 ss 1 ff 1 sf 1 fs 1}
            move_floor_mv 0.035 move_exposure_ns 0.125 least_nmos_width 1
            input_side_scale 3
        }
    }

    variable cache [dict create]
}

# specification

proc maktee::sizer::read_specification {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "specification $path is missing"
    }
    if {[catch {apply {{path} {
        set specification [dict create]
        source $path
        return $specification
    }} $path} specification]} {
        error "specification $path does not load: $specification"
    }
    if {[catch {dict size $specification}]} {
        error "specification $path leaves specification as no dict"
    }
    check_specification $specification $path
    return $specification
}

proc maktee::sizer::check_specification {specification path} {
    variable fields
    variable rules
    dict for {field about} $fields {
        if {![dict exists $specification $field]} {
            error "specification $path has no $field"
        }
        set value [dict get $specification $field]
        switch -- [dict get $about kind] {
            word {
                if {![regexp {^[A-Za-z0-9_]+$} $value]} {
                    error "specification $path gives $field as '$value', which is no name"
                }
            }
            positive - fraction {
                if {![maktee::decimal $value] || $value <= 0} {
                    error "specification $path gives $field as '$value', which is no number above zero"
                }
                if {[dict get $about kind] eq "fraction" && $value >= 1} {
                    error "specification $path gives $field as $value, which is no fraction below 1"
                }
            }
            count {
                if {![regexp {^[1-9][0-9]*$} $value]} {
                    error "specification $path gives $field as '$value', which is no whole number above zero"
                }
            }
            corners {
                if {[llength $value] == 0} {
                    error "specification $path gives no corners"
                }
            }
        }
    }
    foreach field [dict keys $specification] {
        if {![dict exists $fields $field]} {
            error "specification $path gives $field, which is no specification field\
                (fields: [join [dict keys $fields] {, }])"
        }
    }

    set kit [dict get $specification kit]
    if {$kit ni [maktee::kits::names] || ![dict exists $rules $kit]} {
        error "specification $path gives kit as '$kit', which maktee does not know\
            (known: [join [maktee::kits::names] {, }])"
    }
    if {[dict get $specification signal_low] >= [dict get $specification signal_high]} {
        error "specification $path gives signal_low [dict get $specification signal_low]\
            at or above signal_high [dict get $specification signal_high]"
    }
    if {[dict get $specification sine_bin] * 2 >= [dict get $specification sine_samples]} {
        error "specification $path gives sine_bin [dict get $specification sine_bin],\
            which is not below half of sine_samples"
    }

    # the sndr row samples the sine coherently, which needs gcd(bin, samples) = 1
    set bin [dict get $specification sine_bin]
    set samples [dict get $specification sine_samples]
    set common $bin
    set rest $samples
    while {$rest != 0} {
        lassign [list $rest [expr {$common % $rest}]] common rest
    }
    if {$common != 1} {
        error "specification $path gives sine_bin $bin, which shares the factor $common with\
            sine_samples $samples, so the sndr row's sine would repeat within its samples"
    }

    set known [maktee::char::corners $kit]
    foreach corner [dict get $specification corners] {
        if {![dict exists $known $corner]} {
            error "specification $path lists corner '$corner', which the device tables of $kit\
                do not hold (held: [join [dict keys $known] {, }])"
        }
        set vdd [dict get $known $corner vdd]
        set supply [dict get $specification supply]
        if {abs($vdd - $supply) > 0.11 * $supply} {
            error "specification $path gives supply $supply V, but corner $corner runs at $vdd V"
        }
    }
}

# corners with their supply and hold capacitance

proc maktee::sizer::passive_corners {kit} {
    set limits [file join $::maktee::root [dict get [maktee::char::kit $kit] limits]]
    set result [dict create]
    foreach corner [dict get [maktee::config::read $limits] corner] {
        set passive typical
        if {[dict exists $corner cap]} {
            set passive [dict get $corner cap]
        }
        dict set result [dict get $corner name] $passive
    }
    return $result
}

proc maktee::sizer::capacitance {kit passive side} {
    set density [maktee::kits::capacitor $kit $passive]
    lassign $density area perimeter
    return [expr {$area * $side * $side + 4 * $perimeter * $side}]
}

# square plate side for the specification's capacitance at the typical corner
proc maktee::sizer::capacitor_side {kit farads step} {
    lassign [maktee::kits::capacitor $kit typical] area perimeter
    set side [expr {(-4 * $perimeter + sqrt(16 * $perimeter * $perimeter + 4 * $area * $farads)) / (2 * $area)}]
    return [format %.2f [expr {ceil($side / $step - 1e-9) * $step}]]
}

proc maktee::sizer::context {specification} {
    variable rules
    set kit [dict get $specification kit]
    set rule [dict get $rules $kit]
    set devices [maktee::kits::devices $kit]
    set known [maktee::char::corners $kit]
    set passives [passive_corners $kit]
    set side [capacitor_side $kit [expr {[dict get $specification capacitor] * 1e-12}] \
        [dict get $rule capacitor_step]]

    set corners [dict create]
    foreach corner [dict get $specification corners] {
        # A corner made for the tables only (ss_cold) is a crossing of the operating
        # range. It takes the passives of its process corner, and only the sndr and
        # timing limits apply there, because its leakage lies below the gmin floor.
        set passive typical
        set process [dict get $known $corner process]
        if {[dict exists $passives $corner]} {
            set passive [dict get $passives $corner]
        } elseif {[dict exists $passives $process]} {
            set passive [dict get $passives $process]
        }
        dict set corners $corner [dict create vdd [dict get $known $corner vdd] passive $passive \
            crossing [expr {![dict exists $passives $corner]}] \
            process $process \
            capacitance [capacitance $kit $passive $side]]
    }

    # device names in the tables, and the widths and lengths they hold
    set table_devices [dict get [maktee::char::table $kit] devices]
    foreach type {n p} key {switch_nmos switch_pmos} {
        set model [dict get $rule $key]
        set found ""
        dict for {name device} $table_devices {
            if {[dict get $device model] eq $model} {
                set found $name
            }
        }
        if {$found eq ""} {
            error "the device tables of $kit hold no $model"
        }
        dict set names $type $found
        dict set widths $type [lsort -real [dict get $table_devices $found widths]]
        dict set lengths $type [lsort -real [dict get $table_devices $found lengths]]
        dict set minimum $type [dict get $devices $model width]
        dict set shortest $type [dict get $devices $model length]
    }

    return [dict create kit $kit specification $specification rule $rule corners $corners \
        side $side devices $names widths $widths lengths $lengths minimum $minimum shortest $shortest \
        bodies [maktee::kits::bodies $kit]]
}

# per-um values at the table widths, cached, and read at any width between them

proc maktee::sizer::widthwise {context table type corner length args} {
    variable cache
    set kit [dict get $context kit]
    set key [list $kit $table $type $corner $length {*}$args]
    if {![dict exists $cache $key]} {
        set device [dict get $context devices $type]
        set pairs {}
        foreach width [dict get $context widths $type] {
            lappend pairs $width [maktee::char::value $kit $table $device $corner $width $length {*}$args]
        }
        dict set cache $key $pairs
    }
    return [dict get $cache $key]
}

proc maktee::sizer::at_width {pairs width} {
    set previous_width ""
    foreach {table_width value} $pairs {
        if {$previous_width ne "" && $width <= $table_width + 1e-9} {
            set fraction [expr {($width - $previous_width) / ($table_width - $previous_width)}]
            return [expr {$previous_value + max(0.0, $fraction) * ($value - $previous_value)}]
        }
        set previous_width $table_width
        set previous_value $value
    }
    if {abs($width - $previous_width) < 1e-9} {
        return $previous_value
    }
    error "width $width um lies outside the device tables, [lindex $pairs 0] to $previous_width um"
}

proc maktee::sizer::value {context table type corner width length args} {
    return [at_width [widthwise $context $table $type $corner $length {*}$args] $width]
}

# figures of one design at one corner, settling aside

proc maktee::sizer::levels {context corner count} {
    set specification [dict get $context specification]
    set vdd [dict get $context corners $corner vdd]
    set low [expr {[dict get $specification signal_low] * $vdd}]
    set high [expr {[dict get $specification signal_high] * $vdd}]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [expr {$low + ($high - $low) * $i / ($count - 1)}]
    }
    return $result
}

# Finger width of a part. The hold-side gate, the shunt and the dummy use the unit
# finger. A design read from a sizes file carries its own input-side and plain widths.
proc maktee::sizer::part_width {context design part type} {
    switch -- $part {
        input {
            if {[dict exists $design input_${type}_width]} {
                return [dict get $design input_${type}_width]
            }
            set step [dict get $context rule width_step]
            set scaled [expr {[dict get $context rule input_side_scale] * [dict get $design ${type}_width]}]
            return [format %.2f [expr {round($scaled / $step) * $step}]]
        }
        plain {
            if {[dict exists $design plain_${type}_width]} {
                return [dict get $design plain_${type}_width]
            }
            return [plain_width $context $design $type]
        }
        hold - shunt - dummy {
            return [dict get $design ${type}_width]
        }
    }
    error "the sizer has no part $part"
}

# Conductance of one part's fingers of a type at source level v. A hold-side pmos
# whose body sits on mid is read from on_resistance_tied, whose body follows the source.
proc maktee::sizer::part_conductance {context design corner part type v} {
    variable fingers
    set width [part_width $context $design $part $type]
    set length [dict get $design ${type}_length]
    set table on_resistance
    if {$part eq "hold" && $type eq "p"} {
        set body [dict get $context bodies hold_side_p_body]
        switch -- $body {
            vdd {}
            mid {set table on_resistance_tied}
            default {error "the sizer has no hold-side pmos relation for a body on $body"}
        }
    }
    set per_um [value $context $table $type $corner $width $length [format %.6f $v]]
    set count [dict get $fingers [expr {$part in {input hold} ? "series" : $part}]]
    return [expr {$count * $width / $per_um}]
}

# the two series gates of th_tswitch, each its nmos and pmos in parallel
proc maktee::sizer::series_resistance {context design corner v} {
    set resistance 0.0
    foreach part {input hold} {
        set conductance 0.0
        foreach type {n p} {
            set conductance [expr {$conductance + [part_conductance $context $design $corner $part $type $v]}]
        }
        set resistance [expr {$resistance + 1.0 / $conductance}]
    }
    return $resistance
}

# the plain gate of th_plain, two fingers per type
proc maktee::sizer::plain_resistance {context design corner v {types {n p}}} {
    set conductance 0.0
    foreach type $types {
        set conductance [expr {$conductance + [part_conductance $context $design $corner plain $type $v]}]
    }
    return [expr {1.0 / $conductance}]
}

# Plain finger width of a type whose two fingers carry the conductance of that
# type's two series gates in series, at agnd and the typical corner, to the width
# step. With equal series gates it is the unit finger.
proc maktee::sizer::plain_width {context design type} {
    variable cache
    set key [list plain [dict get $context kit] $type [dict get $design ${type}_width] \
        [dict get $design ${type}_length] [part_width $context $design input $type]]
    if {[dict exists $cache $key]} {
        return [dict get $cache $key]
    }
    set corner [expr {[dict exists $context corners tt] ? "tt" : [lindex [dict keys [dict get $context corners]] 0]}]
    set agnd [expr {[dict get $context corners $corner vdd] / 2}]
    set input [part_conductance $context $design $corner input $type $agnd]
    set hold [part_conductance $context $design $corner hold $type $agnd]
    set target [expr {1.0 / (1.0 / $input + 1.0 / $hold)}]

    set low [expr {max([dict get $context minimum $type], [lindex [dict get $context widths $type] 0])}]
    set high [lindex [dict get $context widths $type] end]
    set trial $design
    dict set trial plain_${type}_width $high
    if {[part_conductance $context $trial $corner plain $type $agnd] < $target} {
        error "no plain $type finger up to $high um carries the series gates' conductance"
    }
    for {set i 0} {$i < 40} {incr i} {
        set middle [expr {($low + $high) / 2}]
        dict set trial plain_${type}_width $middle
        if {[part_conductance $context $trial $corner plain $type $agnd] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set step [dict get $context rule width_step]
    set width [format %.2f [expr {round(($low + $high) / 2 / $step) * $step}]]
    dict set cache $key $width
    return $width
}

# the equal_conductance row, series path over the plain gate at agnd
proc maktee::sizer::conductance_ratio {context design corner} {
    set agnd [expr {[dict get $context corners $corner vdd] / 2}]
    return [expr {[series_resistance $context $design $corner $agnd] / [plain_resistance $context $design $corner $agnd]}]
}

# released charge of the hold-side gate, p less n, in coulombs
proc maktee::sizer::charge_difference {context design corner v} {
    variable fingers
    set charge 0.0
    foreach type {n p} sign {-1 1} {
        set width [dict get $design ${type}_width]
        set length [dict get $design ${type}_length]
        set per_um2 [value $context released_charge $type $corner $width $length [format %.6f $v]]
        set charge [expr {$charge + $sign * [dict get $fingers series] * $width * $length * $per_um2}]
    }
    return $charge
}

proc maktee::sizer::held_error {context design corner v} {
    set capacitance [dict get $context corners $corner capacitance]
    set residual [dict get $context rule dummy_residual [dict get $context corners $corner process]]
    return [expr {$residual * [charge_difference $context $design $corner $v] / (2 * $capacitance)}]
}

# a body net's voltage in hold, with out held at v and mid shunted to agnd
proc maktee::sizer::body_voltage {context corner net v} {
    set vdd [dict get $context corners $corner vdd]
    switch -- $net {
        vdd {return $vdd}
        vss {return 0.0}
        mid - agnd {return [expr {$vdd / 2.0}]}
        out {return $v}
    }
    error "the sizer has no relation for a body on $net"
}

# Per-um current of one hold-side finger with out at v, its out-side junction
# included, into out for the nmos and out of it for the pmos. A pmos body on mid
# is read from hold_current_tied, whose body sits at the drain.
proc maktee::sizer::hold_side_current {context design corner type v} {
    set vdd [dict get $context corners $corner vdd]
    set width [dict get $design ${type}_width]
    set length [dict get $design ${type}_length]
    set table hold_current
    set bias [expr {$type eq "n" ? $v : $vdd - $v}]
    if {$type eq "p"} {
        set body [dict get $context bodies hold_side_p_body]
        switch -- $body {
            vdd {}
            mid {set table hold_current_tied}
            default {error "the sizer has no hold-side pmos relation for a body on $body"}
        }
    }
    return [value $context $table $type $corner $width $length [format %.6f $bias]]
}

# current into out in hold, held at v with mid at agnd; positive charges out
proc maktee::sizer::hold_current {context design corner v} {
    variable fingers
    variable out_strips
    set current 0.0

    # hold-side gate, its out-side junction included
    foreach type {n p} sense {1 -1} {
        set width [dict get $design ${type}_width]
        set per_um [hold_side_current $context $design $corner $type $v]
        set current [expr {$current + $sense * [dict get $fingers series] * $width * $per_um}]
    }

    # the other junctions on out, the dummy's
    set strips [expr {$out_strips - [dict get $fingers series]}]
    return [expr {$current + [junction_current $context $design $corner $v $strips \
        [dict get $context bodies dummy_p_body]]}]
}

# Junctions of so many strips per type on out, nmos body on vss and pmos body on
# p_body. The table is positive in reverse bias, where nmos drains discharge out
# and pmos drains charge it, and changes sign in forward bias.
proc maktee::sizer::junction_current {context design corner v strips {p_body vdd}} {
    set current 0.0
    foreach type {n p} sense {-1 1} {
        set width [dict get $design ${type}_width]
        set length [dict get $design ${type}_length]
        set bias [expr {$type eq "n" ? $v : [body_voltage $context $corner $p_body $v] - $v}]
        set per_um [value $context junction $type $corner $width $length [format %.6f $bias]]
        set current [expr {$current + $sense * $strips * $width * $per_um}]
    }
    return $current
}

# Forward current into out of the pmos junctions on out whose body lies below out:
# the hold-side pmos on mid with out above agnd. Every nmos body is on vss.
proc maktee::sizer::forward_current {context design corner v} {
    variable fingers
    variable out_strips
    set width [dict get $design p_width]
    set length [dict get $design p_length]
    set series [dict get $fingers series]
    set current 0.0
    foreach {body strips} [list [dict get $context bodies hold_side_p_body] $series \
            [dict get $context bodies dummy_p_body] [expr {$out_strips - $series}]] {
        set bias [expr {[body_voltage $context $corner $body $v] - $v}]
        if {$bias < 0} {
            set per_um [value $context junction p $corner $width $length [format %.6f $bias]]
            set current [expr {$current + $strips * $width * $per_um}]
        }
    }
    return $current
}

# The leakage row's ratio: th_plain's hold-node current at agnd, worst over the
# input from VSS to VDD, over th_tswitch's, whose hold-side gate then has no
# drain-source voltage and leaves only junctions. Plain's out strips are taken as
# half of th_tswitch's.
proc maktee::sizer::leakage_ratio {context design corner} {
    variable fingers
    variable out_strips
    set vdd [dict get $context corners $corner vdd]
    set agnd [expr {$vdd / 2}]
    # The nmos and pmos junctions on out oppose each other, but the sum of their
    # magnitudes is taken, because the layout's junctions came out larger than the
    # tables' (3.31 pA extracted against 1.79 pA signed and 2.93 pA summed).
    # With the bodies of maktee::kits::bodies, out and mid both at agnd leave a
    # hold-side pmos on mid and a dummy pmos on out without junction bias.
    set tswitch 0.0
    foreach type {n p} {
        set width [dict get $design ${type}_width]
        set length [dict get $design ${type}_length]
        set hold [hold_side_current $context $design $corner $type $agnd]
        set bias $agnd
        if {$type eq "p"} {
            set bias [expr {[body_voltage $context $corner [dict get $context bodies dummy_p_body] $agnd] - $agnd}]
        }
        set junction [value $context junction $type $corner $width $length [format %.6f $bias]]
        set tswitch [expr {$tswitch + [dict get $fingers series] * $width * abs($hold) \
            + ($out_strips - [dict get $fingers series]) * $width * abs($junction)}]
    }
    set plain_design $design
    foreach type {n p} {
        dict set plain_design ${type}_width [part_width $context $design plain $type]
    }
    set fixed [junction_current $context $plain_design $corner $agnd [expr {$out_strips / 2}]]
    set worst 0.0
    for {set i 0} {$i <= 20} {incr i} {
        set v [expr {$vdd * $i / 20.0}]
        set current $fixed
        foreach type {n p} sense {-1 1} {
            set width [dict get $plain_design ${type}_width]
            set length [dict get $design ${type}_length]
            set bias [format %.6f [expr {$type eq "n" ? $v : $vdd - $v}]]
            # the table's current less its own junction on the input side is the channel's
            set hold [value $context hold_current $type $corner $width $length $bias]
            set junction [value $context junction $type $corner $width $length $bias]
            set current [expr {$current + $sense * [dict get $fingers plain] * $width * ($hold + abs($junction))}]
        }
        set worst [expr {max($worst, abs($current))}]
    }
    return [list [expr {$worst / abs($tswitch)}] $worst $tswitch]
}

# Current that the gates on out put into it in hold, signed (SG13G2 tables only).
# What flows into a gate leaves through the channel and the overlaps.
proc maktee::sizer::gate_current {context design corner v} {
    variable fingers
    set kit [dict get $context kit]
    set vdd [dict get $context corners $corner vdd]
    if {"gate_current" ni [dict keys [dict get [maktee::char::table $kit] data]]} {
        return 0.0
    }
    set agnd [expr {$vdd / 2}]
    set total 0.0
    foreach type {n p} off_gate [list 0 $vdd] on_gate [list $vdd 0] {
        set width [dict get $design ${type}_width]
        set length [dict get $design ${type}_length]
        # the hold-side device's whole gate current is counted against out
        set hold [value $context gate_current $type $corner $width $length \
            [format %.6f $off_gate] [format %.6f $v] [format %.6f $agnd]]
        set dummy [value $context gate_current $type $corner $width $length \
            [format %.6f $on_gate] [format %.6f $v] [format %.6f $v]]
        set total [expr {$total + [dict get $fingers series] * $width * $hold \
            + [dict get $fingers dummy] * $width * $dummy}]
    }
    return $total
}

# The sndr row's 64 held samples with the held error, the tracking lag C R(v) dv/dt
# and the change over the hold from the forward junction and gate currents on out.
# The forward current flows only above agnd and the gate currents change sign across
# the range, so both bend the sine. The reverse currents stay out, as before the body tie.
proc maktee::sizer::predicted_sndr {context design corner} {
    set specification [dict get $context specification]
    set vdd [dict get $context corners $corner vdd]
    set capacitance [dict get $context corners $corner capacitance]
    set count [dict get $specification sine_samples]
    set bin [dict get $specification sine_bin]
    set low [expr {[dict get $specification signal_low] * $vdd}]
    set high [expr {[dict get $specification signal_high] * $vdd}]
    set centre [expr {($low + $high) / 2}]
    set amplitude [expr {($high - $low) / 2}]
    set hold [expr {[dict get $specification hold_time] * 1e-6}]
    set period [expr {([dict get $specification track_time] + [dict get $specification hold_time]) * 1e-6}]
    set pi [expr {acos(-1)}]
    set omega [expr {2 * $pi * $bin / ($count * $period)}]

    set samples {}
    for {set k 0} {$k < $count} {incr k} {
        set phase [expr {2 * $pi * $bin * $k / $count}]
        set v [format %.5f [expr {$centre + $amplitude * sin($phase)}]]
        set slope [expr {$amplitude * $omega * cos($phase)}]
        set error [held_error $context $design $corner $v]
        set resistance [series_resistance $context $design $corner $v]
        set current [expr {[forward_current $context $design $corner $v] + [gate_current $context $design $corner $v]}]
        set droop [expr {$current * $hold / $capacitance}]
        lappend samples [expr {$v + $error - $capacitance * $resistance * $slope + $droop}]
    }
    return [sndr $samples $bin]
}

# signal bin against every other bin but DC, from sums over the samples (Parseval)
proc maktee::sizer::sndr {samples bin} {
    set count [llength $samples]
    set pi [expr {acos(-1)}]
    set mean 0.0
    foreach sample $samples {
        set mean [expr {$mean + $sample}]
    }
    set mean [expr {$mean / $count}]
    set in_phase 0.0
    set quadrature 0.0
    set total 0.0
    set k 0
    foreach sample $samples {
        set x [expr {$sample - $mean}]
        set phase [expr {2 * $pi * $bin * $k / $count}]
        set in_phase [expr {$in_phase + $x * cos($phase)}]
        set quadrature [expr {$quadrature + $x * sin($phase)}]
        set total [expr {$total + $x * $x}]
        incr k
    }
    set signal [expr {2.0 * ($in_phase * $in_phase + $quadrature * $quadrature) / $count}]
    set rest [expr {$total - $signal}]
    if {$rest <= $signal * 1e-15} {
        return 150.0
    }
    return [expr {10 * log10($signal / $rest)}]
}

proc maktee::sizer::droop {context design corner} {
    set specification [dict get $context specification]
    set capacitance [dict get $context corners $corner capacitance]
    set window [expr {([dict get $specification hold_time] - 0.1) * 1e-6}]
    set nine [levels $context $corner 9]
    set worst 0.0
    set leakage 0.0
    set gate 0.0
    foreach v [list [lindex $nine 0] [lindex $nine end]] {
        set current [hold_current $context $design $corner $v]
        set into [gate_current $context $design $corner $v]
        if {abs($current + $into) > abs($worst)} {
            set worst [expr {$current + $into}]
            set leakage $current
            set gate $into
        }
    }
    return [list [expr {abs($worst) * $window / $capacitance * 1e3}] $leakage $gate]
}

# limit rows other than the settling, cheapest first
variable maktee::sizer::rows {conductance_error droop_mv input_move_mv leakage_ratio shunt_ns sndr_db sndr_crossing_db}

proc maktee::sizer::row {context design corner name} {
    switch -- $name {
        droop_mv {return [lindex [droop $context $design $corner] 0]}
        input_move_mv {return [input_move $context $design $corner]}
        leakage_ratio {return [lindex [leakage_ratio $context $design $corner] 0]}
        shunt_ns {return [shunt_time $context $design $corner]}
        sndr_db - sndr_crossing_db {return [predicted_sndr $context $design $corner]}
        conductance_error {return [expr {abs([conductance_ratio $context $design $corner] - 1)}]}
    }
    error "the sizer has no row $name"
}

# the search's check of one corner
proc maktee::sizer::corner_passes {context design corner} {
    variable rows
    set limits [limits $context]
    foreach name $rows {
        if {![applies $context $corner $name]} {
            continue
        }
        lassign [dict get $limits $name] sense bound
        set value [row $context $design $corner $name]
        if {$sense eq "max" ? $value > $bound : $value < $bound} {
            return 0
        }
    }
    return 1
}

proc maktee::sizer::corner_figures {context design corner} {
    set vdd [dict get $context corners $corner vdd]
    set capacitance [dict get $context corners $corner capacitance]
    set agnd [expr {$vdd / 2}]

    set resistances {}
    foreach v [levels $context $corner 21] {
        lappend resistances [series_resistance $context $design $corner $v]
    }
    set ron [series_resistance $context $design $corner $agnd]
    set ratio [expr {$ron / [plain_resistance $context $design $corner $agnd]}]

    set nine [levels $context $corner 9]
    set errors [lmap v $nine {expr {[held_error $context $design $corner $v] * 1e3}}]
    set fit [maktee::spectrum::line_fit $nine $errors]

    lassign [droop $context $design $corner] droop leakage gate

    return [dict create \
        ron_kohm [expr {$ron / 1e3}] \
        conductance_ratio $ratio \
        conductance_error [expr {abs($ratio - 1)}] \
        flatness [expr {[tcl::mathfunc::max {*}$resistances] / [tcl::mathfunc::min {*}$resistances]}] \
        held_error_bow_mv [dict get $fit bow] \
        sndr_db [set sndr [predicted_sndr $context $design $corner]] \
        sndr_crossing_db $sndr \
        leakage_pa [expr {$leakage * 1e12}] \
        gate_pa [expr {$gate * 1e12}] \
        droop_mv $droop \
        input_move_mv [input_move $context $design $corner] \
        leakage_ratio [lindex [leakage_ratio $context $design $corner] 0] \
        shunt_ns [shunt_time $context $design $corner] \
        shunt_drop_mv [shunt_drop $context $design $corner] \
        capacitance_pf [expr {$capacitance * 1e12}]]
}

# mid to agnd through the shunt after the input-side gate opens
proc maktee::sizer::shunt_resistance {context design corner} {
    variable fingers
    set agnd [expr {[dict get $context corners $corner vdd] / 2}]
    set conductance 0.0
    foreach type {n p} {
        set width [dict get $design ${type}_width]
        set length [dict get $design ${type}_length]
        set per_um [value $context on_resistance $type $corner $width $length [format %.6f $agnd]]
        set conductance [expr {$conductance + [dict get $fingers shunt] * $width / $per_um}]
    }
    return [expr {1.0 / $conductance}]
}

# Mid carries one overlap side of both series gates and the shunt. No junction
# capacitance is in the tables, so the overlap is doubled to stand for it.
proc maktee::sizer::shunt_time {context design corner} {
    variable fingers
    set specification [dict get $context specification]
    set vdd [dict get $context corners $corner vdd]
    set capacitance 0.0
    foreach type {n p} {
        set length [dict get $design ${type}_length]
        foreach part {input hold shunt} {
            set width [part_width $context $design $part $type]
            set overlap [value $context overlap $type $corner $width $length [format %.6f [expr {$vdd / 2}]]]
            set count [dict get $fingers [expr {$part eq "shunt" ? "shunt" : "series"}]]
            set capacitance [expr {$capacitance + 2 * $count * $width * $overlap / 2}]
        }
    }
    set step [expr {([dict get $specification signal_high] - 0.5) * $vdd}]
    set band [expr {[dict get $specification tracking_accuracy] * $step}]
    return [expr {[shunt_resistance $context $design $corner] * $capacitance * log($step / $band) * 1e9}]
}

# input at a rail, so the input-side device of that rail has no gate-source voltage
proc maktee::sizer::shunt_drop {context design corner} {
    set vds [expr {[dict get $context corners $corner vdd] / 2}]
    set worst 0.0
    foreach type {n p} {
        set worst [expr {max($worst, [series_off_current $context $design $corner $type $vds input])}]
    }
    return [expr {$worst * [shunt_resistance $context $design $corner] * 1e3}]
}

# off current of one series gate's fingers of a type, with no gate-source voltage
proc maktee::sizer::series_off_current {context design corner type vds {part hold}} {
    variable fingers
    set width [part_width $context $design $part $type]
    set length [dict get $design ${type}_length]
    set per_um [value $context off_current $type $corner $width $length 0 [format %.6f $vds]]
    return [expr {[dict get $fingers series] * $width * abs($per_um)}]
}

# Held value's move when the input goes to a rail in hold. Mid follows the input
# until the shunt takes it back, and meanwhile the hold-side device whose source
# is at that rail conducts with no gate-source voltage. The charge is its off
# current over an exposure time, on top of a floor of edge coupling. Both were
# fitted on the extracted blocks: the floor on the slow corners, where the
# channel carries nothing, and the exposure on the 0.35 um pmos fingers at fs.
proc maktee::sizer::input_move {context design corner} {
    set specification [dict get $context specification]
    set rule [dict get $context rule]
    set vdd [dict get $context corners $corner vdd]
    set capacitance [dict get $context corners $corner capacitance]
    set worst 0.0
    foreach type {n p} drain [list [dict get $specification signal_high] \
            [expr {1 - [dict get $specification signal_low]}]] {
        set worst [expr {max($worst, [series_off_current $context $design $corner $type [expr {$drain * $vdd}]])}]
    }
    return [expr {[dict get $rule move_floor_mv] \
        + $worst * [dict get $rule move_exposure_ns] * 1e-9 / $capacitance * 1e3}]
}

# settling of the T-switch, t = C * integral of dv / I over the step

# the large-signal grid of one finger width, per um, on the table's own axes
proc maktee::sizer::current_grid {context type corner width length} {
    variable cache
    set key [list grid [dict get $context kit] $type $corner $width $length]
    if {[dict exists $cache $key]} {
        return [dict get $cache $key]
    }
    set grids {}
    foreach table_width [dict get $context widths $type] {
        set entry [maktee::char::entry [dict get $context kit] large_signal \
            [dict get $context devices $type] $corner $table_width $length]
        lappend grids $table_width [dict get $entry values]
        set axes [dict get $entry axes]
    }
    set values {}
    set count [llength [lindex $grids 1]]
    for {set i 0} {$i < $count} {incr i} {
        lappend values [at_width [concat {*}[lmap {table_width grid} $grids {list $table_width [lindex $grid $i]}]] $width]
    }
    lassign $axes sources drains
    set result [dict create sources $sources drains $drains values $values]
    dict set cache $key $result
    return $result
}

proc maktee::sizer::grid_current {grid source drain} {
    set sources [dict get $grid sources]
    set drains [dict get $grid drains]
    set columns [llength $drains]
    set source_step [expr {([lindex $sources end] - [lindex $sources 0]) / ([llength $sources] - 1)}]
    set drain_step [expr {([lindex $drains end] - [lindex $drains 0]) / ($columns - 1)}]
    set x [expr {($source - [lindex $sources 0]) / $source_step}]
    set y [expr {($drain - [lindex $drains 0]) / $drain_step}]
    if {$x < -1e-6 || $x > [llength $sources] - 1 + 1e-6 || $y < -1e-6 || $y > $columns - 1 + 1e-6} {
        error "large-signal point vs = $source, vds = $drain lies outside the device table"
    }
    set i [expr {min(int($x), [llength $sources] - 2)}]
    set j [expr {min(int($y), $columns - 2)}]
    set fx [expr {$x - $i}]
    set fy [expr {$y - $j}]
    set values [dict get $grid values]
    set a [lindex $values [expr {$i * $columns + $j}]]
    set b [lindex $values [expr {$i * $columns + $j + 1}]]
    set c [lindex $values [expr {($i + 1) * $columns + $j}]]
    set d [lindex $values [expr {($i + 1) * $columns + $j + 1}]]
    return [expr {(1 - $fx) * ((1 - $fy) * $a + $fy * $b) + $fx * ((1 - $fy) * $c + $fy * $d)}]
}

# current of one series gate from the upper node a to the lower node b. Below the
# first drain step the small-signal conductance of the on_resistance table sets the slope.
proc maktee::sizer::gate_current_between {context design corner upper lower {part hold}} {
    variable fingers
    set drain [expr {$upper - $lower}]
    set current 0.0
    foreach type {n p} {
        set width [part_width $context $design $part $type]
        set length [dict get $design ${type}_length]
        set grid [current_grid $context $type $corner $width $length]
        set source [expr {$type eq "n" ? $lower : $upper}]
        set first [lindex [dict get $grid drains] 1]
        if {$drain >= $first} {
            set per_um [grid_current $grid $source $drain]
        } else {
            set at_first [grid_current $grid $source $first]
            set resistance [value $context on_resistance $type $corner $width $length \
                [format %.4f $source]]
            set slope [expr {1.0 / $resistance}]
            set ratio [expr {$drain / $first}]
            set per_um [expr {$slope * $drain + ($at_first - $slope * $first) * $ratio * $ratio}]
        }
        set current [expr {$current + [dict get $fingers series] * $width * $per_um}]
    }
    return $current
}

proc maktee::sizer::series_current {context design corner upper lower {parts {input hold}}} {
    lassign $parts upper_part lower_part
    set low $lower
    set high $upper
    for {set i 0} {$i < 24} {incr i} {
        set middle [expr {($low + $high) / 2}]
        set first [gate_current_between $context $design $corner $upper $middle $upper_part]
        set second [gate_current_between $context $design $corner $middle $lower $lower_part]
        if {$first > $second} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [gate_current_between $context $design $corner $upper [expr {($low + $high) / 2}] $upper_part]
}

proc maktee::sizer::settling {context design corner} {
    set specification [dict get $context specification]
    set vdd [dict get $context corners $corner vdd]
    set capacitance [dict get $context corners $corner capacitance]
    set low [expr {[dict get $specification signal_low] * $vdd}]
    set high [expr {[dict get $specification signal_high] * $vdd}]
    set step [expr {$high - $low}]
    set band [expr {[dict get $specification tracking_accuracy] * $step}]
    set points 60
    set worst 0.0
    foreach direction {up down} {
        set time 0.0
        set previous ""
        for {set k 0} {$k <= $points} {incr k} {
            # u is the distance from the final value, on a logarithmic scale
            set u [expr {$step * pow($band / $step, double($k) / $points)}]
            if {$direction eq "up"} {
                set current [series_current $context $design $corner $high [expr {$high - $u}]]
            } else {
                set current [series_current $context $design $corner [expr {$low + $u}] $low {hold input}]
            }
            set integrand [expr {$u / $current}]
            if {$previous ne ""} {
                set time [expr {$time + 0.5 * ($integrand + $previous) * log($step / $band) / $points}]
            }
            set previous $integrand
        }
        set time [expr {$time * $capacitance * 1e9}]
        dict set result ${direction}_ns $time
        set worst [expr {max($worst, $time)}]
    }
    dict set result settle_ns $worst
    return $result
}

# limits that a design must meet at every corner, each with the field it comes from
proc maktee::sizer::limits {context} {
    set specification [dict get $context specification]
    set margin [dict get $specification margin]
    set hold [expr {[dict get $specification hold_time] * 1e3}]
    set result [dict create \
        settle_ns [list max [expr {[dict get $specification tracking_time] / (1 + $margin)}] tracking_time] \
        sndr_db [list min [expr {[dict get $specification sndr] + [dict get $specification sndr_margin]}] sndr] \
        droop_mv [list max [expr {[dict get $specification droop] / (1 + $margin)}] droop] \
        input_move_mv [list max [expr {[dict get $specification input_move] / (1 + $margin)}] input_move] \
        shunt_ns [list max [expr {0.01 * $hold}] hold_time] \
        leakage_ratio [list min [expr {[dict get $specification leakage_ratio] * (1 + $margin)}] leakage_ratio] \
        conductance_error [list max [dict get $specification conductance_tolerance] conductance_tolerance]]

    # the sndr row at a crossing of the operating range has a margin of its own
    dict for {corner about} [dict get $context corners] {
        if {[dict get $about crossing]} {
            dict set result sndr_crossing_db [list min [expr {[dict get $specification sndr] \
                + [dict get $specification sndr_crossing_margin]}] sndr]
            break
        }
    }
    return $result
}

variable maktee::sizer::crossing_figures {sndr_crossing_db settle_ns shunt_ns}

proc maktee::sizer::applies {context corner name} {
    variable crossing_figures
    if {[dict get $context corners $corner crossing]} {
        return [expr {$name in $crossing_figures}]
    }
    return [expr {$name ne "sndr_crossing_db"}]
}

proc maktee::sizer::worst {context figures name} {
    set sense [lindex [dict get [limits $context] $name] 0]
    set worst ""
    dict for {corner values} $figures {
        if {![applies $context $corner $name]} {
            continue
        }
        set value [dict get $values $name]
        if {$worst eq "" || ($sense eq "max" ? $value > $worst : $value < $worst)} {
            set worst $value
            set at $corner
        }
    }
    return [list $worst $at]
}

# 1 when figure a is better than figure b for a row of the given sense
proc maktee::sizer::better {sense a b} {
    switch -- $sense {
        max {return [expr {$a < $b}]}
        min {return [expr {$a > $b}]}
    }
    error "the sizer has no limit sense '$sense'"
}

# the row nearest its limit, as a fraction of the limit, at the row's worst corner
proc maktee::sizer::binding {context figures} {
    set result {}
    dict for {name limit} [limits $context] {
        if {![dict exists [lindex [dict values $figures] 0] $name]} {
            continue
        }
        lassign $limit sense bound
        lassign [worst $context $figures $name] value at
        set room [expr {($sense eq "max" ? $bound - $value : $value - $bound) / double($bound)}]
        if {$result eq "" || $room < [lindex $result 3]} {
            set result [list $name $value $at $room]
        }
    }
    return $result
}

proc maktee::sizer::meets {context figures names} {
    dict for {name limit} [limits $context] {
        if {$name ni $names} {
            continue
        }
        lassign $limit sense bound
        lassign [worst $context $figures $name] value
        if {$sense eq "max" ? $value > $bound : $value < $bound} {
            return 0
        }
    }
    return 1
}

proc maktee::sizer::evaluate {context design {with_settling 0}} {
    set figures [dict create]
    dict for {corner about} [dict get $context corners] {
        set values [corner_figures $context $design $corner]
        if {$with_settling} {
            set values [dict merge $values [settling $context $design $corner]]
        }
        dict set figures $corner $values
    }
    return $figures
}

# The checks stop at the first corner that fails, and the corner that failed last
# is tried first, because neighbouring designs mostly fail at the same corner.
proc maktee::sizer::passes {context design} {
    variable failing
    set corners [dict keys [dict get $context corners]]
    if {[info exists failing] && $failing in $corners} {
        set corners [linsert [lsearch -all -inline -not -exact $corners $failing] 0 $failing]
    }
    foreach corner $corners {
        if {![corner_passes $context $design $corner]} {
            set failing $corner
            return 0
        }
    }
    return 1
}

proc maktee::sizer::widths {context type} {
    set step [dict get $context rule width_step]
    set least [expr {max([dict get $context minimum $type], [lindex [dict get $context widths $type] 0])}]
    # the input-side finger must lie within the tables as well
    set most [expr {[lindex [dict get $context widths $type] end] / [dict get $context rule input_side_scale]}]
    if {$type eq "n" && [dict get $context rule least_nmos_width]} {
        set most $least
    }
    set result {}
    for {set k [expr {int(ceil($least / $step - 1e-9))}]} {$k * $step <= $most + 1e-9} {incr k} {
        lappend result [format %.2f [expr {$k * $step}]]
    }
    return $result
}

proc maktee::sizer::lengths {context type} {
    set shortest [dict get $context shortest $type]
    return [lmap length [dict get $context lengths $type] {
        expr {$length >= $shortest - 1e-9 ? $length : [continue]}
    }]
}

# Designs in order of hold-side gate area, because channel charge and leakage grow
# with it; the first that meets every limit is taken.
proc maktee::sizer::candidates {context n_widths p_widths {below Inf}} {
    set designs {}
    foreach n_length [lengths $context n] {
        foreach p_length [lengths $context p] {
            foreach n_width $n_widths {
                foreach p_width $p_widths {
                    set area [expr {$n_width * $n_length + $p_width * $p_length}]
                    if {$area < $below - 1e-12} {
                        lappend designs [list $area $n_width $n_length $p_width $p_length]
                    }
                }
            }
        }
    }
    return [lsort -real -index 0 $designs]
}

# every step-th width of the grid and the widest
proc maktee::sizer::coarse {widths {step 6}} {
    set result {}
    for {set i 0} {$i < [llength $widths]} {incr i $step} {
        lappend result [lindex $widths $i]
    }
    if {[lindex $result end] ne [lindex $widths end]} {
        lappend result [lindex $widths end]
    }
    return $result
}

proc maktee::sizer::design {n_width n_length p_width p_length} {
    return [dict create n_width $n_width n_length $n_length p_width $p_width p_length $p_length]
}

proc maktee::sizer::finger {design} {
    return "n [dict get $design n_width]/[dict get $design n_length],\
        p [dict get $design p_width]/[dict get $design p_length] um"
}

# Settling falls with width and rises with the pmos length, so a design no wider,
# with no shorter pmos and the same nmos length as one that settled too slowly is
# passed over without a run. The nmos length is left out, because a longer nmos
# settled up to 2.4 % faster on SKY130 and up to 15 % faster on SG13G2. With 0.13 um
# pmos fingers on SG13G2 the settling rises by up to 0.3 % from 0.25 to 0.3 um, which
# is accepted. A caller can hand in the slow designs of an earlier pass by name.
proc maktee::sizer::first {context designs tried_name {slow_name ""}} {
    upvar 1 $tried_name tried
    if {$slow_name ne ""} {
        upvar 1 $slow_name slow
    } else {
        set slow {}
    }
    foreach candidate $designs {
        lassign $candidate area n_width n_length p_width p_length
        set design [design $n_width $n_length $p_width $p_length]
        incr tried
        set dominated 0
        foreach other $slow {
            lassign $other other_n_width other_n_length other_p_width other_p_length
            if {$n_length == $other_n_length && $p_length >= $other_p_length
                    && $n_width <= $other_n_width && $p_width <= $other_p_width} {
                set dominated 1
                break
            }
        }
        if {$dominated || ![passes $context $design]} {
            continue
        }
        set figures [evaluate $context $design 1]
        if {[meets $context $figures settle_ns]} {
            return [dict create design $design figures $figures area $area]
        }
        lappend slow [list $n_width $n_length $p_width $p_length]
    }
    return {}
}

# the fine grid of the search, in words
proc maktee::sizer::grid {context} {
    set parts {}
    set count 1
    foreach type {n p} {
        set all [widths $context $type]
        set lengths [lengths $context $type]
        set count [expr {$count * [llength $all] * [llength $lengths]}]
        if {[llength $all] == 1} {
            set span "1 width ([lindex $all 0] um)"
        } else {
            set span "[llength $all] widths ([lindex $all 0] to [lindex $all end] um)"
        }
        lappend parts "$type $span, lengths [join $lengths { }] um"
    }
    return "$count designs, width step [dict get $context rule width_step] um; [join $parts {; }]"
}

# A coarse grid first, then every design of the fine grid with less area. When
# the coarse grid holds no design that meets every limit, the rest of the fine
# grid is searched before the specification is refused.
proc maktee::sizer::size {specification {path specification}} {
    set started [clock milliseconds]
    set context [context $specification]
    set n_widths [widths $context n]
    set p_widths [widths $context p]
    set tried 0
    set slow {}
    set coarse_designs [candidates $context [coarse $n_widths] [coarse $p_widths]]
    set found [first $context $coarse_designs tried slow]
    if {$found ne ""} {
        set pass coarse
        set finer [first $context [candidates $context $n_widths $p_widths [dict get $found area]] tried]
        if {$finer ne ""} {
            set found $finer
            set pass fine
        }
    } else {
        # every coarse design failed, so they are left out and their slow ones kept
        set seen [dict create]
        foreach candidate $coarse_designs {
            dict set seen [lrange $candidate 1 end] 1
        }
        set rest [lmap candidate [candidates $context $n_widths $p_widths] {
            expr {[dict exists $seen [lrange $candidate 1 end]] ? [continue] : $candidate}
        }]
        set found [first $context $rest tried slow]
        set pass whole
    }
    set search [dict create tried $tried pass $pass grid [grid $context] \
        seconds [expr {([clock milliseconds] - $started) / 1000.0}]]
    if {$found eq ""} {
        error [unreachable $context $path $search $started]
    }
    return [dict create context $context design [dict get $found design] \
        figures [dict get $found figures] tried $tried search $search]
}

# the figures of the unit finger of a sizes file, for a report
proc maktee::sizer::check {specification sizes path} {
    set context [context $specification]
    if {[dict get $sizes kit] ne [dict get $context kit]} {
        error "sizes file $path is for kit [dict get $sizes kit], the specification for [dict get $context kit]"
    }
    set design [design [dict get $sizes switch_n_width] [dict get $sizes switch_n_length] \
        [dict get $sizes switch_p_width] [dict get $sizes switch_p_length]]
    foreach type {n p} {
        dict set design input_${type}_width [dict get $sizes input_side_${type}_width]
        dict set design plain_${type}_width [dict get $sizes plain_${type}_width]
    }

    # the settling reads large_signal at a table length only
    set result [dict create context $context design $design source $path]
    foreach type {n p} {
        set length [dict get $design ${type}_length]
        if {![maktee::char::listed $length [dict get $context lengths $type]]} {
            dict set result note "settling not computed, because the $type length $length um is no table length"
        }
    }
    dict set result figures [evaluate $context $design [expr {![dict exists $result note]}]]
    return $result
}

# Every limit that no design of the fine grid meets, with the best figure found.
# The settling is taken at the widest design of each pair of lengths only, because
# it falls with width and a run costs as much as every other figure of a design.
proc maktee::sizer::unreachable {context path search started} {
    variable rows
    set limits [limits $context]
    set best [dict create]
    set count 0
    foreach candidate [candidates $context [widths $context n] [widths $context p]] {
        lassign $candidate area n_width n_length p_width p_length
        set design [design $n_width $n_length $p_width $p_length]
        incr count
        set figures [dict create]
        dict for {corner about} [dict get $context corners] {
            foreach name $rows {
                if {[applies $context $corner $name]} {
                    dict set figures $corner $name [row $context $design $corner $name]
                }
            }
        }
        foreach name $rows {
            if {![dict exists $limits $name]} {
                continue
            }
            lassign [worst $context $figures $name] value at
            if {![dict exists $best $name] || \
                    [better [lindex [dict get $limits $name] 0] $value [lindex [dict get $best $name] 0]]} {
                dict set best $name [list $value $at $design]
            }
        }
    }

    set n_width [lindex [widths $context n] end]
    set p_width [lindex [widths $context p] end]
    foreach n_length [lengths $context n] {
        foreach p_length [lengths $context p] {
            set design [design $n_width $n_length $p_width $p_length]
            set figures [dict create]
            dict for {corner about} [dict get $context corners] {
                dict set figures $corner [settling $context $design $corner]
            }
            lassign [worst $context $figures settle_ns] value at
            if {![dict exists $best settle_ns] || \
                    [better [lindex [dict get $limits settle_ns] 0] $value [lindex [dict get $best settle_ns] 0]]} {
                dict set best settle_ns [list $value $at $design]
            }
        }
    }

    set missed {}
    dict for {name limit} $limits {
        lassign $limit sense bound field
        lassign [dict get $best $name] value at design
        if {[better $sense $bound $value]} {
            lappend missed "no size reaches $field; $name must be\
                [expr {$sense eq "max" ? "at most" : "at least"}] [format %.4g $bound] with the margin,\
                and the best reachable is [format %.4g $value] at $at ([finger $design])"
        }
    }
    if {[llength $missed] == 0} {
        set missed [list "no single size meets every limit together, although each is reached alone;\
            best figures: [join [lmap name [dict keys $limits] {
                lassign [dict get $best $name] value at design
                format "%s %.4g at %s (%s)" $name $value $at [finger $design]
            }] {, }]"]
    }
    set total [expr {([clock milliseconds] - $started) / 1000.0}]
    lappend missed [format "search: %d designs tried in %.1f s, on the coarse grid of every sixth width\
        and then on the rest of the fine grid, none meeting every limit; the best figures took %.1f s more" \
        [dict get $search tried] [dict get $search seconds] [expr {$total - [dict get $search seconds]}]]
    lappend missed "grid: [dict get $search grid]"
    lappend missed "best figures over all $count designs of the fine grid, settle_ns over its widest\
        design of each pair of lengths"
    return "specification $path: [join $missed \n]"
}

# sizes file and report

proc maktee::sizer::sizes {result} {
    set context [dict get $result context]
    set rule [dict get $context rule]
    set design [dict get $result design]
    set sizes [dict create kit [dict get $context kit]]
    foreach key {switch_nmos switch_pmos logic_nmos logic_pmos capacitor} {
        dict set sizes $key [dict get $rule $key]
    }
    dict set sizes switch_n_width [dict get $design n_width]
    dict set sizes switch_n_length [dict get $design n_length]
    dict set sizes switch_p_width [dict get $design p_width]
    dict set sizes switch_p_length [dict get $design p_length]
    foreach type {n p} {
        dict set sizes input_side_${type}_width [part_width $context $design input $type]
    }
    foreach type {n p} {
        dict set sizes plain_${type}_width [part_width $context $design plain $type]
    }
    foreach key {logic_n_width logic_p_width nor_p_width logic_length delay_n_width delay_p_width
        delay_length driver_length} {
        dict set sizes $key [dict get $rule $key]
    }
    dict set sizes capacitor_width [dict get $context side]
    dict set sizes capacitor_length [dict get $context side]
    return $sizes
}

proc maktee::sizer::sizes_text {result generator} {
    set lines [list "# generated by $generator from the specification and char/, rebuilt by make size; do not edit"]
    dict for {key value} [sizes $result] {
        lappend lines "dict set sizes $key $value"
    }
    return [join $lines \n]\n
}

proc maktee::sizer::report {result} {
    set context [dict get $result context]
    set design [dict get $result design]
    set figures [dict get $result figures]
    variable fingers
    set lines {}
    if {[dict exists $result source]} {
        lappend lines "kit [dict get $context kit], unit finger of [dict get $result source]"
    } else {
        lappend lines "kit [dict get $context kit], [dict get $result tried] designs tried"
    }
    lappend lines [format "unit finger n %s/%s um, p %s/%s um; %d per series gate, %d in the plain gate, %d per dummy, %d per shunt" \
        [dict get $design n_width] [dict get $design n_length] [dict get $design p_width] \
        [dict get $design p_length] [dict get $fingers series] [dict get $fingers plain] \
        [dict get $fingers dummy] [dict get $fingers shunt]]
    lappend lines [format "input-side finger n %s um, p %s um; plain gate finger n %s um, p %s um" \
        [part_width $context $design input n] [part_width $context $design input p] \
        [part_width $context $design plain n] [part_width $context $design plain p]]
    lappend lines [format "series gate width n %.2f um, p %.2f um on the input side, n %.2f um, p %.2f um on the hold side; plain gate n %.2f um, p %.2f um" \
        [expr {[dict get $fingers series] * [part_width $context $design input n]}] \
        [expr {[dict get $fingers series] * [part_width $context $design input p]}] \
        [expr {[dict get $fingers series] * [dict get $design n_width]}] \
        [expr {[dict get $fingers series] * [dict get $design p_width]}] \
        [expr {[dict get $fingers plain] * [part_width $context $design plain n]}] \
        [expr {[dict get $fingers plain] * [part_width $context $design plain p]}]]
    lappend lines "capacitor [dict get $context side] x [dict get $context side] um"
    if {[dict exists $result note]} {
        lappend lines [dict get $result note]
    }
    lappend lines ""
    set names {settle_ns sndr_db held_error_bow_mv ron_kohm conductance_ratio conductance_error flatness leakage_pa gate_pa droop_mv input_move_mv leakage_ratio shunt_ns shunt_drop_mv capacitance_pf}
    set names [lmap name $names {expr {[dict exists [lindex [dict values $figures] 0] $name] ? $name : [continue]}}]
    lappend lines [format "%-8s %s" corner [join [lmap name $names {format %-18s $name}] ""]]
    dict for {corner values} $figures {
        lappend lines [format "%-8s %s" $corner [join [lmap name $names {
            format %-18s [format %.4g [dict get $values $name]]
        }] ""]]
    }
    lappend lines ""
    dict for {name limit} [limits $context] {
        if {![dict exists [lindex [dict values $figures] 0] $name]} {
            continue
        }
        lassign $limit sense bound field
        lassign [worst $context $figures $name] value at
        lappend lines [format "%-14s worst %-10s at %-4s %s %-10s (from %s)" $name [format %.4g $value] $at \
            [expr {$sense eq "max" ? "at most" : "at least"}] [format %.4g $bound] $field]
    }

    lappend lines ""
    lassign [binding $context $figures] name value at room
    lassign [dict get [limits $context] $name] sense bound
    lappend lines [format "binding: %s %.4g at %s, %s %.4g, %.1f %% of the limit %s" $name $value $at \
        [expr {$sense eq "max" ? "at most" : "at least"}] $bound [expr {100 * abs($room)}] \
        [expr {$room < 0 ? "past it" : "to spare"}]]
    if {[dict exists $result search]} {
        set search [dict get $result search]
        set how [dict get {
            coarse "found on the coarse grid of every sixth width, none with less area on the fine grid"
            fine "found on the fine grid with less area than the coarse grid's choice"
            whole "found on the fine grid after the coarse grid of every sixth width held none"
        } [dict get $search pass]]
        lappend lines [format "search: %d designs tried in %.1f s, %s" [dict get $search tried] \
            [dict get $search seconds] $how]
        lappend lines "grid: [dict get $search grid]"
    }
    return [join $lines \n]\n
}
