proc tone {count bin amplitude {offset 0} {phase 0}} {
    set pi [expr {acos(-1)}]
    set samples {}
    for {set k 0} {$k < $count} {incr k} {
        lappend samples [expr {$offset + $amplitude * sin(2 * $pi * $bin * $k / $count + $phase)}]
    }
    return $samples
}

proc add_samples {a b} {
    return [lmap x $a y $b {expr {$x + $y}}]
}

proc both_sndr {samples bin} {
    return [list [maktee::spectrum::sndr $samples $bin] [maktee::spectrum::sndr_fit $samples $bin]]
}

# spectrum arithmetic

case spectrum.pure_tone {
    foreach value [both_sndr [tone 64 3 0.45 0.9 0.3] 3] {
        check_above "pure tone" $value 200
    }
}

case spectrum.harmonic_at_60_dbc {
    set samples [add_samples [tone 64 3 0.45 0.9] [tone 64 9 0.45e-3 0 1.1]]
    foreach value [both_sndr $samples 3] {
        check_within "third harmonic at -60 dBc" $value 60.0 1e-6
    }
    set samples [add_samples [tone 64 3 0.45 0.9] [tone 64 32 0.45e-3 0 [expr {acos(-1) / 2}]]]
    check_within "tone at nyquist" [maktee::spectrum::sndr $samples 3] [expr {60 + 10 * log10(0.5)}] 1e-6
}

case spectrum.unequal_bins_both_orders {
    set samples [add_samples [tone 64 3 0.5] [tone 64 5 1.0]]
    foreach value [both_sndr $samples 3] {
        check_within "noise bin larger" $value -6.0206 1e-4
    }
    set samples [add_samples [tone 64 3 1.0] [tone 64 5 0.5]]
    foreach value [both_sndr $samples 3] {
        check_within "signal bin larger" $value 6.0206 1e-4
    }
}

# a second computation with no transform
case spectrum.fit_against_dft {
    expr {srand(4471)}
    set samples [add_samples [tone 64 3 0.45 0.9] [tone 64 6 2e-4 0 0.7]]
    set samples [lmap sample $samples {expr {$sample + 1e-4 * (rand() - 0.5)}}]
    lassign [both_sndr $samples 3] dft fit
    check_within "dft against fit" $dft $fit 0.1
    check_within "dft against fit, tight" $dft $fit 1e-6
}

case spectrum.refused_samples {
    set good [tone 64 3 0.45 0.9]
    foreach samples [list {} [lrange $good 0 62] [concat $good 0.9] [lrange $good 0 5]] {
        check_error [list maktee::spectrum::sndr $samples 3] "*samples, where*"
        check_error [list maktee::spectrum::sndr_fit $samples 3] "*samples, where*"
    }
    foreach bad {abc Inf NaN 0x10 010 1e999 {}} {
        check_error [list maktee::spectrum::sndr [lreplace $good 7 7 $bad] 3] "*sample '$bad' is not*"
    }
    foreach bin {0 32 -1 3.5 x} {
        check_error [list maktee::spectrum::sndr $good $bin] "*signal bin '$bin'*"
    }
    check_error [list maktee::spectrum::sndr [lrepeat 64 0.9] 3] "*signal bin holds no power*"
}

case spectrum.line_fit_picks_largest_either_sign {
    set fit [maktee::spectrum::line_fit {0 1 2 3 4} {0 1 2 3 4}]
    check_within "slope" [dict get $fit slope] 1 1e-12
    check_within "bow of a line" [dict get $fit bow] 0 1e-12
    # deviations of +2 and -1 about the line, then the same mirrored
    set fit [maktee::spectrum::line_fit {0 1 2 3 4} {0.2 0.2 -1.8 0.2 1.2}]
    set other [maktee::spectrum::line_fit {0 1 2 3 4} {-0.2 -0.2 1.8 -0.2 -1.2}]
    check_within "negative largest" [dict get $fit bow] [expr {-2.0 + [dict get $fit bow] + 2.0}] 1e-12
    check_within "mirrored" [dict get $other bow] [expr {-[dict get $fit bow]}] 1e-12
    check_above "largest magnitude" [expr {abs([dict get $fit bow])}] 1.5
    check_error {maktee::spectrum::line_fit {0 1} {0 1}} "*three or more*"
    check_error {maktee::spectrum::line_fit {1 1 1} {0 1 2}} "*share one abscissa*"
}

# k x^2 about the centre gives a second harmonic of k A^2 / 2, so 20 log10(2 / (k A))
case spectrum.predicted_sndr_by_hand {
    set centre 0.9
    set amplitude 0.45
    set k 0.01
    set levels {}
    set errors {}
    for {set i 0} {$i <= 400} {incr i} {
        set level [expr {$centre - $amplitude + $i * 2 * $amplitude / 400.0}]
        lappend levels $level
        lappend errors [expr {$k * ($level - $centre) ** 2 + 1e-3 * $level}]
    }
    set expected [expr {20 * log10(2 / ($k * $amplitude))}]
    check_within "quadratic" [maktee::spectrum::predicted_sndr $levels $errors $centre $amplitude 64 3] $expected 0.01
    check_error [list maktee::spectrum::predicted_sndr $levels $errors $centre 0.5 64 3] "*outside the levels*"
}

# posts on waveforms written here

# the held value stays on out for 2 ns after clk rises, as the phase delay keeps it
proc write_held_waveform {path count {error_of {}}} {
    set period 11e-6
    set lines [list "time v(clk) v(in) v(out)"]
    set samples {}
    set held 0.9
    for {set k 0} {$k <= $count} {incr k} {
        set start [expr {$k * $period}]
        set level [expr {0.9 + 0.45 * sin(2 * acos(-1) * 3 * $k / 64.0)}]
        lappend lines "$start 1.8 $level [expr {$k ? $held : $level}]"
        if {$k == $count} {
            break
        }
        set held [expr {$error_of eq "" ? $level : [apply $error_of $level]}]
        lappend samples $held
        lappend lines "[expr {$start + 2e-9}] 1.8 $level $level"
        lappend lines "[expr {$start + 1e-6}] 1.8 $level $level"
        lappend lines "[expr {$start + 1.0001e-6}] 0 $level $held"
        lappend lines "[expr {$start + $period - 1e-9}] 0 $level $held"
    }
    write_text $path [join $lines \n]\n
    return $samples
}

case sndr.post_on_written_waveform {
    set folder [test_folder]
    set samples [write_held_waveform [file join $folder sndr.data] 64 {{v} {expr {$v + 0.02 * ($v - 0.9) ** 2}}}]
    set post [run_post sndr $folder]
    check_equal "status" [dict get $post status] 0
    check_within "sndr_db" [figure [dict get $post figures] sndr_db] [expr {20 * log10(2 / (0.02 * 0.45))}] 0.01
    check_within "against the samples" [figure [dict get $post figures] sndr_db] [maktee::spectrum::sndr $samples 3] 1e-6
}

case sndr.post_refuses {
    set folder [test_folder]
    write_held_waveform [file join $folder sndr.data] 63
    check_post_refused [run_post sndr $folder] "*found 63 ends of hold*"
    write_held_waveform [file join $folder sndr.data] 65
    check_post_refused [run_post sndr $folder] "*found 65 ends of hold*"
    write_text [file join $folder sndr.data] ""
    check_post_refused [run_post sndr $folder] "*too few*"
    set text [read_text [file join $folder sndr.data]]
    write_held_waveform [file join $folder sndr.data] 64
    set text [read_text [file join $folder sndr.data]]
    write_text [file join $folder sndr.data] [string map {" 0.9 " " 0x1 "} $text]
    check_post_refused [run_post sndr $folder] "*not a finite decimal*"
    write_text [file join $folder sndr.data] [join [lrange [split $text \n] 0 100] \n]
    check_post_refused [run_post sndr $folder] "*ends of hold*"
    file delete [file join $folder sndr.data]
    check_post_refused [run_post sndr $folder] "*is missing*"
}

# benches on an ideal sampler whose held value carries k (v - vdd/2)^2

case sndr.bench_on_square_law_sampler {
    set figures [bench_figures sndr sampler_square {k 0.01}]
    check_within "sndr_db" [figure $figures sndr_db] [expr {20 * log10(2 / (0.01 * 0.45))}] 0.05
}

# nine levels of k x^2 from -A to A lie 0.58333 k A^2 off their best line at the ends
case held_error.bench_on_square_law_sampler {
    set figures [bench_figures held_error sampler_square {k 0.01}]
    check_within "error at vdd/4" [figure $figures held_error_0_mv] 2.025 0.005
    check_within "error at vdd/2" [figure $figures held_error_4_mv] 0 0.005
    check_within "error at 3vdd/4" [figure $figures held_error_8_mv] 2.025 0.005
    check_within "bow" [figure $figures held_error_bow_mv] [expr {0.58333 * 0.01 * 0.45 ** 2 * 1e3}] 0.005
    check_within "predicted" [figure $figures predicted_sndr_db] [expr {20 * log10(2 / (0.01 * 0.45))}] 0.3
}

case held_error.post_refuses {
    set folder [test_folder]
    set result [simulate held_error switch_rc {resistance 1k}]
    check_equal "stage" [dict get $result stage] done
    set text [read_text [file join $folder held_error.data]]
    set lines [split [string trim $text] \n]
    set cut [lmap line $lines {expr {[string is double -strict [lindex $line 0]] && [lindex $line 0] > 1.05e-6 ? [continue] : $line}}]
    write_text [file join $folder held_error.data] [join $cut \n]\n
    check_post_refused [run_post held_error $folder] "*outside the waveform*"
    write_text [file join $folder held_error.data] [join [concat [lrange $lines 0 5] [list [regsub {\S+\s*$} [lindex $lines 6] 1e999]] [lrange $lines 7 end]] \n]\n
    check_post_refused [run_post held_error $folder] "*not a finite decimal*"
    write_text [file join $folder held_error.data] [string map {v(held4) v(other)} $text]
    check_post_refused [run_post held_error $folder] "*no column v(held4)*"
    file delete [file join $folder held_error.data]
    check_post_refused [run_post held_error $folder] "*is missing*"
}
