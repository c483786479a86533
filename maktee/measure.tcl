namespace eval maktee::measure {
    namespace export read_table crossings value_at settling droop worst nonoverlap leakage leakage_floor \
        integral edge_current period_current line_fit on_resistance run_directory corner_vdd check_supply print post
}

# waveform files

proc maktee::measure::read_table {path columns} {
    if {![file readable $path]} {
        error "waveform file $path is missing"
    }
    set channel [open $path]
    set lines [split [string trim [::read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        error "waveform file $path holds [llength $lines] lines, too few to measure"
    }

    set header [lindex $lines 0]
    foreach name $columns {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "waveform file $path has no column $name"
        }
        dict set position $name $index
        dict set table $name {}
    }

    set width [llength $header]
    set number 1
    set previous -Inf
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != $width} {
            error "waveform file $path, line $number: [llength $line] fields where the header has $width"
        }
        foreach field $line name $header {
            if {![maktee::decimal $field]} {
                error "waveform file $path, line $number, column $name: '$field' is not a finite decimal number"
            }
        }
        set scale [lindex $line [dict get $position [lindex $columns 0]]]
        if {$scale < $previous} {
            error "waveform file $path, line $number: [lindex $columns 0] runs backwards"
        }
        set previous $scale
        foreach name $columns {
            dict lappend table $name [lindex $line [dict get $position $name]]
        }
    }
    return $table
}

# crossings and values

proc maktee::measure::crossings {times values level sense {from -Inf} {to Inf}} {
    set found {}
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        if {$t1 < $from || $t0 > $to} {
            continue
        }
        set v0 [expr {[lindex $values [expr {$i - 1}]] - $level}]
        set v1 [expr {[lindex $values $i] - $level}]
        set rising [expr {$v0 < 0 && $v1 >= 0}]
        set falling [expr {$v0 > 0 && $v1 <= 0}]
        if {($sense eq "rise" && $rising) || ($sense eq "fall" && $falling)} {
            set time [expr {$t0 + ($t1 - $t0) * double($v0) / ($v0 - $v1)}]
            if {$time >= $from && $time <= $to} {
                lappend found $time
            }
        }
    }
    return $found
}

proc maktee::measure::value_at {times values time} {
    set count [llength $times]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time [format %.4g $time] s lies outside the waveform"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * double($time - $t0) / ($t1 - $t0)}]
}

proc maktee::measure::clock_edges {table sense} {
    set clock [dict get $table v(clk)]
    set times [dict get $table time]
    set low [tcl::mathfunc::min {*}$clock]
    set high [tcl::mathfunc::max {*}$clock]
    if {$high - $low < 0.1} {
        error "the clock never switches"
    }
    return [crossings $times $clock [expr {($low + $high) / 2.0}] $sense]
}

# settling of a full-range step

proc maktee::measure::settling {table {fraction 0.001}} {
    set times [dict get $table time]
    set input [dict get $table v(in)]
    set output [dict get $table v(out)]
    set rises [clock_edges $table rise]
    set falls [clock_edges $table fall]
    if {[llength $rises] < 2} {
        error "found [llength $rises] tracking edges where a step each way needs two"
    }

    set results {}
    foreach edge $rises {
        set before [lmap fall $falls {expr {$fall < $edge ? $fall : [continue]}}]
        set after [lmap fall $falls {expr {$fall > $edge ? $fall : [continue]}}]
        if {[llength $before] == 0} {
            continue
        }
        set start [lindex $before end]
        set end [expr {[llength $after] ? [lindex $after 0] : [lindex $times end]}]

        set previous [value_at $times $input $start]
        set target [value_at $times $input $end]
        set step [expr {$target - $previous}]
        if {abs($step) < 1e-3} {
            error "no input step before the tracking edge at [format %.4g $edge] s"
        }
        set band [expr {abs($step) * $fraction}]

        set window {}
        set count [llength $times]
        for {set i 0} {$i < $count} {incr i} {
            set time [lindex $times $i]
            if {$time >= $edge && $time <= $end} {
                lappend window $i
            }
        }
        set outside -1
        foreach i $window {
            if {abs([lindex $output $i] - $target) > $band} {
                set outside $i
            }
        }
        if {$outside < 0} {
            error "out is inside the band already at the tracking edge at [format %.4g $edge] s"
        }
        set settled [expr {$outside != [lindex $window end]}]
        if {$settled} {
            set t0 [lindex $times $outside]
            set t1 [lindex $times [expr {$outside + 1}]]
            set e0 [expr {abs([lindex $output $outside] - $target)}]
            set e1 [expr {abs([lindex $output [expr {$outside + 1}]] - $target)}]
            set exit [expr {$t0 + ($t1 - $t0) * ($e0 - $band) / ($e0 - $e1)}]
        } else {
            set exit $end
        }
        set direction [expr {$step > 0 ? "up" : "down"}]
        dict set results $direction [dict create \
            settle_ns [expr {($exit - $edge) * 1e9}] settled $settled \
            step_v $step window_ns [expr {($end - $edge) * 1e9}]]
    }
    foreach direction {up down} {
        if {![dict exists $results $direction]} {
            error "no $direction step was found"
        }
    }
    return $results
}

# held value over the hold time

proc maktee::measure::hold_edge {table} {
    set falls [clock_edges $table fall]
    if {[llength $falls] != 1} {
        error "found [llength $falls] hold edges where the bench makes one"
    }
    return [lindex $falls 0]
}

proc maktee::measure::droop {table names {start 0.1e-6} {stop 10e-6}} {
    set times [dict get $table time]
    set edge [hold_edge $table]
    set results {}
    foreach name $names {
        set output [dict get $table v($name)]
        set first [value_at $times $output [expr {$edge + $start}]]
        set last [value_at $times $output [expr {$edge + $stop}]]
        dict set results $name first $first
        dict set results $name droop_mv [expr {($last - $first) * 1e3}]
    }
    return $results
}

proc maktee::measure::worst {values} {
    if {[llength $values] == 0} {
        error "nothing to pick the worst of"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# non-overlap of the switch phases

proc maktee::measure::phase_times {table from to threshold_low threshold_high} {
    set times [dict get $table time]
    set result {}
    foreach name {hold_side_n input_side_n shunt_n} {
        set values [dict get $table v($name)]
        dict set result $name,rise [crossings $times $values $threshold_low rise $from $to]
        dict set result $name,fall [crossings $times $values $threshold_low fall $from $to]
    }
    foreach name {hold_side_p input_side_p shunt_p} {
        set values [dict get $table v($name)]
        dict set result $name,rise [crossings $times $values $threshold_high rise $from $to]
        dict set result $name,fall [crossings $times $values $threshold_high fall $from $to]
    }
    return $result
}

proc maktee::measure::first_of {times what} {
    if {[llength $times] == 0} {
        error "$what never happens after the clock edge"
    }
    return [lindex $times 0]
}

# a gate that crosses its threshold again before the next clock edge is a glitch, and no gap can be read
proc maktee::measure::single_changes {at expected half} {
    dict for {key times} $at {
        set count [llength $times]
        set wanted [expr {$key in $expected ? 1 : 0}]
        if {$count > $wanted} {
            lassign [split $key ,] name sense
            error "$name crosses its threshold ($sense) $count times in the $half half, a glitch"
        }
    }
}

proc maktee::measure::nonoverlap {table vdd {fraction 0.1}} {
    set low [expr {$vdd * $fraction}]
    set high [expr {$vdd * (1 - $fraction)}]
    set falls [clock_edges $table fall]
    set rises [clock_edges $table rise]
    if {[llength $falls] != 1 || [llength $rises] != 1} {
        error "the bench makes one hold edge and one track edge, found [llength $falls] and [llength $rises]"
    }
    set hold_edge [lindex $falls 0]
    set track_edge [lindex $rises 0]
    if {$track_edge < $hold_edge} {
        error "the track edge comes before the hold edge"
    }

    # series off, then shunt on
    set at [phase_times $table $hold_edge $track_edge $low $high]
    single_changes $at {hold_side_n,fall hold_side_p,rise input_side_n,fall input_side_p,rise shunt_n,rise shunt_p,fall} hold
    set series_off [tcl::mathfunc::max \
        [first_of [dict get $at hold_side_n,fall] "hold-side nmos gate falling"] \
        [first_of [dict get $at hold_side_p,rise] "hold-side pmos gate rising"] \
        [first_of [dict get $at input_side_n,fall] "input-side nmos gate falling"] \
        [first_of [dict get $at input_side_p,rise] "input-side pmos gate rising"]]
    set shunt_on [tcl::mathfunc::min \
        [first_of [dict get $at shunt_n,rise] "shunt nmos gate rising"] \
        [first_of [dict get $at shunt_p,fall] "shunt pmos gate falling"]]
    set hold_side_off [tcl::mathfunc::max \
        [first_of [dict get $at hold_side_n,fall] "hold-side nmos gate falling"] \
        [first_of [dict get $at hold_side_p,rise] "hold-side pmos gate rising"]]

    # shunt off, then series on
    set at [phase_times $table $track_edge Inf $low $high]
    single_changes $at {hold_side_n,rise hold_side_p,fall input_side_n,rise input_side_p,fall shunt_n,fall shunt_p,rise} track
    set shunt_off [tcl::mathfunc::max \
        [first_of [dict get $at shunt_n,fall] "shunt nmos gate falling"] \
        [first_of [dict get $at shunt_p,rise] "shunt pmos gate rising"]]
    set series_on [tcl::mathfunc::min \
        [first_of [dict get $at hold_side_n,rise] "hold-side nmos gate rising"] \
        [first_of [dict get $at hold_side_p,fall] "hold-side pmos gate falling"] \
        [first_of [dict get $at input_side_n,rise] "input-side nmos gate rising"] \
        [first_of [dict get $at input_side_p,fall] "input-side pmos gate falling"]]

    return [dict create \
        hold_gap_ns [expr {($shunt_on - $series_off) * 1e9}] \
        track_gap_ns [expr {($series_on - $shunt_off) * 1e9}] \
        hold_delay_ns [expr {($hold_side_off - $hold_edge) * 1e9}]]
}

# bench post-processing

proc maktee::measure::run_directory {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    return $::env(SIGNOFF_DIR)
}

proc maktee::measure::corner_vdd {} {
    if {![info exists ::env(SIGNOFF_VDD)] || $::env(SIGNOFF_VDD) eq ""} {
        error "SIGNOFF_VDD is not set, so the corner's VDD is unknown"
    }
    set vdd $::env(SIGNOFF_VDD)
    if {![maktee::decimal $vdd] || !($vdd > 0)} {
        error "SIGNOFF_VDD is '$vdd', not a supply voltage"
    }
    return $vdd
}

# the deck's supply is an ideal source, so anything off by a millivolt ran at another VDD
proc maktee::measure::check_supply {table column vdd path {tolerance 1e-3}} {
    foreach time [dict get $table time] value [dict get $table $column] {
        if {abs($value - $vdd) > $tolerance} {
            error "waveform file $path, column $column: [format %.6g $value] V at [format %.6g $time] s\
                where the corner's VDD (SIGNOFF_VDD) is $vdd V"
        }
    }
}

proc maktee::measure::print {name value} {
    puts [format "%s = %.9g" $name $value]
}

proc maktee::measure::post {body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "measure: $message"
        exit 1
    }
}

# hold-node leakage over an input sweep

proc maktee::measure::largest_magnitude {values} {
    return [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]]
}

proc maktee::measure::leakage {table cells} {
    set results {}
    foreach cell $cells {
        dict set results $cell [expr {[largest_magnitude [dict get $table i(v$cell)]] * 1e12}]
    }
    return $results
}

# shift of the ammeter when the second sweep adds a known conductance across the forced node
# sg13g2 schematics read these currents in steps of 2^-49 A (1.78 fA), a third of G times V at 1.08 V, and 40 % still refuses half or double
proc maktee::measure::leakage_floor {table known_table cell conductance voltage {tolerance 0.4}} {
    if {[dict get $table v-sweep] ne [dict get $known_table v-sweep]} {
        error "the two sweeps do not run over the same points"
    }
    set expected [expr {double($conductance) * $voltage}]
    if {!($expected > 0)} {
        error "a conductance of $conductance S at $voltage V carries no current to read a floor from"
    }

    set shifts {}
    foreach point [dict get $table v-sweep] low [dict get $table i(v$cell)] high [dict get $known_table i(v$cell)] {
        set shift [expr {$high - $low}]
        set off [expr {($shift - $expected) / $expected}]
        if {abs($off) > $tolerance} {
            error [format "the known %.3g S moved i(v%s) by %.4g fA at v-sweep = %.6g, where G times V is %.4g fA,\
                %+.3g %% off against the %.3g %% allowed" $conductance $cell [expr {$shift * 1e15}] $point \
                [expr {$expected * 1e15}] [expr {$off * 100}] [expr {$tolerance * 100}]]
        }
        lappend shifts $shift
    }
    return [expr {[largest_magnitude $shifts] * 1e12}]
}

# analog ground current at the hold edge and over one clock period

# trapezoids through the samples, the ends read between samples
proc maktee::measure::integral {times values from to} {
    if {!($to > $from)} {
        error "nothing to integrate from [format %.4g $from] s to [format %.4g $to] s"
    }
    set previous_time $from
    set previous_value [value_at $times $values $from]
    set last [value_at $times $values $to]
    set total 0.0
    foreach time $times value $values {
        if {$time <= $from} {
            continue
        }
        if {$time >= $to} {
            break
        }
        set total [expr {$total + ($time - $previous_time) * ($value + $previous_value) / 2.0}]
        set previous_time $time
        set previous_value $value
    }
    return [expr {$total + ($to - $previous_time) * ($last + $previous_value) / 2.0}]
}

# The hold current, read over the window's last span, is taken off the charge from the largest current on,
# where the shunt closes, because leakage into mid reaches agnd only once the shunt conducts.
# Spans and not single points are read, because ngspice's trapezoidal integration makes the ammeter
# currents alternate from one time point to the next. Their integral is exact all the same.
proc maktee::measure::edge_current {table names {window 50e-9} {span 10e-9}} {
    set times [dict get $table time]
    set edge [hold_edge $table]
    set stop [expr {$edge + $window}]
    set results {}
    foreach name $names {
        set values [dict get $table i(vsink_$name)]
        set hold [expr {[integral $times $values [expr {$stop - $span}] $stop] / $span}]
        set peak $edge
        set largest [value_at $times $values $edge]
        set inside [list $largest [value_at $times $values $stop]]
        foreach time $times value $values {
            if {$time > $edge && $time < $stop} {
                lappend inside $value
                if {abs($value) > abs($largest)} {
                    set largest $value
                    set peak $time
                }
            }
        }
        dict set results $name [dict create \
            sink [expr {max(0.0, [tcl::mathfunc::max {*}$inside])}] \
            source [expr {max(0.0, -[tcl::mathfunc::min {*}$inside])}] \
            charge [expr {[integral $times $values $edge $stop] - $hold * ($stop - $peak)}]]
    }
    return $results
}

# average from a point in track before the first hold edge to the same point before the second,
# and the hold current over the last span of hold
proc maktee::measure::period_current {table names {lead 20e-9} {span 1e-6}} {
    set falls [clock_edges $table fall]
    set rises [clock_edges $table rise]
    if {[llength $falls] != 2 || [llength $rises] != 1} {
        error "one period holds two hold edges and a track edge, found [llength $falls] and [llength $rises]"
    }
    lassign $falls first second
    set rise [lindex $rises 0]
    if {!($first < $rise && $rise < $second)} {
        error "the track edge does not lie between the two hold edges"
    }
    set times [dict get $table time]
    set from [expr {$first - $lead}]
    set to [expr {$second - $lead}]
    set end [expr {$rise - $lead}]
    set results {}
    foreach name $names {
        set values [dict get $table i(vsink_$name)]
        dict set results $name [dict create \
            average [expr {[integral $times $values $from $to] / ($to - $from)}] \
            hold [expr {[integral $times $values [expr {$end - $span}] $end] / $span}]]
    }
    return $results
}

# least-squares line through the points
proc maktee::measure::line_fit {xs ys} {
    set count [llength $xs]
    set mean_x [expr {[tcl::mathop::+ 0.0 {*}$xs] / $count}]
    set mean_y [expr {[tcl::mathop::+ 0.0 {*}$ys] / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {!($sxx > 0)} {
        error "the points share one abscissa, so no line can be fitted"
    }
    set slope [expr {$sxy / $sxx}]
    set residuals [lmap x $xs y $ys {expr {$y - $mean_y - $slope * ($x - $mean_x)}}]
    return [dict create slope $slope residuals $residuals]
}

# on-resistance from a line fitted to a small sweep about one point
# Over +-2 mV the kit's switches leave residuals of up to 0.3 % of the current span (schematic netlists,
# worst at ss and -40 C of the corners tried), so a point more than 1 % off the line is taken as a bad DC point.
proc maktee::measure::on_resistance {table cell {limit 0.01}} {
    set sweep [dict get $table v-sweep]
    set current [dict get $table i(v$cell)]
    set count [llength $sweep]
    if {$count < 5} {
        error "the sweep of $cell holds $count points, too few to judge a line fitted to them"
    }
    set span [expr {[lindex $sweep end] - [lindex $sweep 0]}]
    if {!($span > 0)} {
        error "the sweep does not rise"
    }

    set fit [line_fit $sweep $current]
    set slope [dict get $fit slope]
    if {!(abs($slope) > 0)} {
        error "the current through $cell does not change with the input, so it is not conducting"
    }

    set residuals [dict get $fit residuals]
    set worst 0
    for {set i 1} {$i < $count} {incr i} {
        if {abs([lindex $residuals $i]) > abs([lindex $residuals $worst])} {
            set worst $i
        }
    }
    set off [expr {abs([lindex $residuals $worst]) / (abs($slope) * $span)}]
    if {$off > $limit} {
        error [format "i(v%s) at v-sweep = %.6g lies %.3g %% of the current span off the line fitted to %s,\
            more than the %.3g %% allowed" $cell [lindex $sweep $worst] [expr {$off * 100}] $cell [expr {$limit * 100}]]
    }
    return [expr {1.0 / abs($slope)}]
}

# the ron_sweep bench's two tables in a folder, as levels and resistances per cell
proc maktee::measure::resistance_sweeps {folder cells {offset 1e-3}} {
    set columns [concat v-sweep [lmap cell $cells {string cat "i(v$cell)"}]]
    set above [read_table [file join $folder ron_sweep_above.data] $columns]
    set below [read_table [file join $folder ron_sweep_below.data] $columns]
    set result [dict create]
    foreach cell $cells {
        dict set result $cell [resistance_sweep $above $below $cell $offset]
    }
    return $result
}

# on-resistance across the input range, from two sweeps of the level with the input
# the offset above and below it; returns the levels and the resistance at each
proc maktee::measure::resistance_sweep {above below cell offset} {
    set levels [dict get $above v-sweep]
    if {[llength $levels] < 2} {
        error "the sweep holds [llength $levels] levels"
    }
    if {$levels ne [dict get $below v-sweep]} {
        error "the two sweeps of $cell do not run over the same points"
    }
    if {!($offset > 0)} {
        error "the offset must be positive, not $offset"
    }
    set resistances {}
    foreach level $levels high [dict get $above i(v$cell)] low [dict get $below i(v$cell)] {
        set difference [expr {abs($high - $low)}]
        if {!($difference > 0)} {
            error "$cell carries the same current at [format %.6g $level] V with the input above and below, so it is not conducting"
        }
        lappend resistances [expr {2 * $offset / $difference}]
    }
    return [dict create levels $levels resistances $resistances]
}
