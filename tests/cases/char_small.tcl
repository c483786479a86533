# hand table for the reader tests, not generated
set char [dict create]
dict set char kit small
dict set char corners tt {process tt vdd 1.0 temp 85}
dict set char devices nfet {model nfet polarity n widths {1.0 2.0} lengths {0.1 0.3}}
dict set char tables on_resistance {axes {vin} unit ohm*um}
dict set char tables off_current {axes {vgs vds} unit A/um}

dict set char data on_resistance nfet tt 1.0 0.1 {
    axes {{0 0.5 1.0}}
    values {100 300 200}
}
dict set char data on_resistance nfet tt 1.0 0.3 {
    axes {{0 0.5 1.0}}
    values {500 100 400}
}
dict set char data on_resistance nfet tt 2.0 0.1 {
    axes {{0 0.5 1.0}}
    values {300 100 200}
}
dict set char data on_resistance nfet tt 2.0 0.3 {
    axes {{0 0.5 1.0}}
    values {700 300 600}
}

dict set char data off_current nfet tt 1.0 0.1 {
    axes {{-0.5 0} {0 0.5 1.0}}
    values {
        1e-9 2e-9 4e-9
        10e-9 30e-9 20e-9
    }
}
dict set char data off_current nfet tt 1.0 0.3 {
    axes {{-0.5 0} {0 0.5 1.0}}
    values {
        1e-9 2e-9 4e-9
        10e-9 30e-9 20e-9
    }
}
dict set char data off_current nfet tt 2.0 0.1 {
    axes {{-0.5 0} {0 0.5 1.0}}
    values {
        1e-9 2e-9 4e-9
        10e-9 30e-9 20e-9
    }
}
dict set char data off_current nfet tt 2.0 0.3 {
    axes {{-0.5 0} {0 0.5 1.0}}
    values {
        1e-9 2e-9 4e-9
        10e-9 30e-9 20e-9
    }
}
