set rows_met [join {
    {droop tt: droop_mv=0.0053}
    {row droop, met: 0.04388 mV (at most 1) at fs; 5 values from 0.0011 to 0.0439}
    {row droop_plain, measured: 103.6 mV (no limit) at tt; 5 values from 2.393 to 1176.3}
    {row input_valid, met: 0.06383 mV (at most 0.25) at fs; 5 values from 0.031 to 0.064}
    {Not a sign-off. Extracted netlists; runs in build/junction/run/spec}
} \n]

case rows.all_met {
    set verdicts [maktee::rows::require $::rows_met {droop input_valid}]
    check_equal "verdicts" $verdicts {droop met droop_plain measured input_valid met}
    check_error [list maktee::rows::require $::rows_met {droop_plain}] "row droop_plain is measured"
}

case rows.missed_or_unmeasured_fails {
    set text [string map {"row droop, met:" "row droop, missed:"} $::rows_met]
    check_error [list maktee::rows::require $text {droop input_valid}] "row droop is missed"
    set text [string map {"row input_valid, met:" "row input_valid, not measured:"} $::rows_met]
    check_error [list maktee::rows::require $text {droop input_valid}] "row input_valid is not measured"
}

case rows.absent_fails {
    check_error [list maktee::rows::require $::rows_met {droop input_valid leakage_ratio}] "row leakage_ratio is not reported"
    check_error [list maktee::rows::require "" {droop}] "row droop is not reported"
}

case rows.garbled_fails {
    check_error [list maktee::rows::require "row droop met 0.04" {droop}] "*cannot read the row line*"
    check_error [list maktee::rows::require "row droop, passed: 0.04" {droop}] "*cannot read the row line*"
    check_error [list maktee::rows::require "$::rows_met\nrow droop, met: 0.01" {droop}] "*droop is reported twice*"
}

# a row that junction_check does not judge missed, so signoff sim exits with 1 for it alone
case rows.missed_elsewhere {
    set text "$::rows_met\nrow leakage_ratio_cold, missed: 7.65 (at least 20) at ff temp=-40"
    check_equal "others" [maktee::rows::missed_elsewhere $text {droop input_valid}] leakage_ratio_cold
    check_equal "none" [maktee::rows::missed_elsewhere $::rows_met {droop input_valid}] {}
    check_equal "a named row" [maktee::rows::missed_elsewhere [string map {"row droop, met:" "row droop, missed:"} $::rows_met] {droop}] {}
    set text [string map {"row droop_plain, measured:" "row droop_plain, not measured:"} $::rows_met]
    check_equal "not measured is no miss" [maktee::rows::missed_elsewhere $text {droop input_valid}] {}
}
