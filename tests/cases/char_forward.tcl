# hand table for the reader tests with forward bias, not generated
set char [dict create]
dict set char kit small
dict set char corners tt {process tt vdd 1.0 temp 85}
dict set char devices nfet {model nfet polarity n widths {1.0 2.0} lengths {0.1 0.3}}

dict set char data junction nfet tt 1.0 0.1 {
    axes {{-0.3 -0.15 0 1.0}}
    values {-8e-9 -2e-11 0 1e-12}
}
dict set char data hold_current_tied nfet tt 1.0 0.1 {
    axes {{0.2 0.5 0.8}}
    values {4e-11 1e-13 -2e-12}
}
