namespace eval maktee::spectrum {}

proc maktee::spectrum::check_samples {samples bin} {
    set count [llength $samples]
    if {$count < 8 || ($count & ($count - 1)) != 0} {
        error "$count samples, where the spectrum needs a power of two of at least 8"
    }
    if {![string is integer -strict $bin] || $bin < 1 || $bin >= $count / 2} {
        error "signal bin '$bin' does not lie between 1 and [expr {$count / 2 - 1}]"
    }
    foreach sample $samples {
        if {![maktee::decimal $sample]} {
            error "sample '$sample' is not a finite decimal number"
        }
    }
}

# one-sided power per bin from the dft, dc at index 0 and nyquist last
proc maktee::spectrum::power {samples} {
    package require math::fourier
    set transform [math::fourier::dft $samples]
    set count [llength $samples]
    set half [expr {$count / 2}]
    set result {}
    for {set k 0} {$k <= $half} {incr k} {
        lassign [lindex $transform $k] real imaginary
        set value [expr {$real * $real + $imaginary * $imaginary}]
        if {$k != 0 && $k != $half} {
            lassign [lindex $transform [expr {$count - $k}]] real imaginary
            set value [expr {$value + $real * $real + $imaginary * $imaginary}]
        }
        lappend result $value
    }
    return $result
}

# signal bin over every other bin but dc, coherent and without a window
proc maktee::spectrum::sndr {samples bin} {
    check_samples $samples $bin
    set bins [power $samples]
    set signal [lindex $bins $bin]
    set noise 0.0
    for {set k 1} {$k < [llength $bins]} {incr k} {
        if {$k != $bin} {
            set noise [expr {$noise + [lindex $bins $k]}]
        }
    }
    return [ratio_db $signal $noise]
}

# the same from a least-squares sine at the signal bin and the residual, with no transform
proc maktee::spectrum::sndr_fit {samples bin} {
    check_samples $samples $bin
    set count [llength $samples]
    set pi [expr {acos(-1)}]
    set rows {}
    for {set k 0} {$k < $count} {incr k} {
        set angle [expr {2 * $pi * $bin * $k / $count}]
        lappend rows [list 1.0 [expr {cos($angle)}] [expr {sin($angle)}]]
    }
    set normal {{0 0 0} {0 0 0} {0 0 0}}
    set right {0 0 0}
    foreach row $rows sample $samples {
        for {set i 0} {$i < 3} {incr i} {
            lset right $i [expr {[lindex $right $i] + [lindex $row $i] * $sample}]
            for {set j 0} {$j < 3} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    lassign [solve $normal $right] offset cosine sine
    set residual 0.0
    foreach row $rows sample $samples {
        set error [expr {$sample - $offset - $cosine * [lindex $row 1] - $sine * [lindex $row 2]}]
        set residual [expr {$residual + $error * $error}]
    }
    set signal [expr {$count * ($cosine * $cosine + $sine * $sine) / 2.0}]
    return [ratio_db $signal $residual]
}

proc maktee::spectrum::ratio_db {signal noise} {
    if {!($signal > 0)} {
        error "the signal bin holds no power"
    }
    if {!($noise > 0)} {
        error "no power outside the signal bin, so the ratio is unbounded"
    }
    return [expr {10 * log10(double($signal) / $noise)}]
}

# gaussian elimination with partial pivoting
proc maktee::spectrum::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-12} {
            error "the fit is singular"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / double([lindex $matrix $column $column])}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / double([lindex $matrix $row $row])}]
    }
    return $result
}

# best straight line through points, and the largest distance of a point from it
proc maktee::spectrum::line_fit {xs ys} {
    set count [llength $xs]
    if {$count < 3 || [llength $ys] != $count} {
        error "a line fit needs three or more points, with as many values as levels"
    }
    set fit [maktee::measure::line_fit $xs $ys]
    set deviations [dict get $fit residuals]
    set bow [lindex $deviations 0]
    foreach deviation $deviations {
        if {abs($deviation) > abs($bow)} {
            set bow $deviation
        }
    }
    return [dict create slope [dict get $fit slope] deviations $deviations bow $bow]
}

# sndr that a held error e(v) alone allows, for a sine sampled coherently at the bin,
# with e read between the levels by linear interpolation
proc maktee::spectrum::predicted_sndr {levels errors centre amplitude count bin} {
    set pi [expr {acos(-1)}]
    set samples {}
    for {set k 0} {$k < $count} {incr k} {
        set level [expr {$centre + $amplitude * sin(2 * $pi * $bin * $k / $count)}]
        lappend samples [expr {$level + [interpolate $levels $errors $level]}]
    }
    return [sndr $samples $bin]
}

proc maktee::spectrum::interpolate {xs ys x} {
    set last [expr {[llength $xs] - 1}]
    set slack [expr {1e-9 * max(1.0, abs([lindex $xs 0]), abs([lindex $xs end]))}]
    if {$x < [lindex $xs 0] - $slack || $x > [lindex $xs end] + $slack} {
        error "level $x lies outside the levels [lindex $xs 0] to [lindex $xs end]"
    }
    for {set i 0} {$i < $last - 1 && $x > [lindex $xs [expr {$i + 1}]]} {incr i} {}
    set x0 [lindex $xs $i]
    set x1 [lindex $xs [expr {$i + 1}]]
    set y0 [lindex $ys $i]
    set y1 [lindex $ys [expr {$i + 1}]]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
}
