namespace eval maktee::kits {
    # Minimum width and length in um of each device that a netlist may use. The
    # SKY130 transistor figures are the smallest bins of the PDK's ngspice models,
    # and Magic's device generators give the same wmin and lmin. The SG13G2
    # transistor figures are the generators' wmin and lmin, which match layout
    # rules Act.a and Gat.a. Both MIM capacitors take the generators' 2 um, above
    # layout rules capm.1 and Mim.a, because the generator widens a smaller plate.
    variable kits {
        sky130 {
            sky130_fd_pr__nfet_01v8_lvt {kind nmos width 0.42 length 0.15}
            sky130_fd_pr__pfet_01v8_lvt {kind pmos width 0.42 length 0.35}
            sky130_fd_pr__nfet_01v8 {kind nmos width 0.42 length 0.15}
            sky130_fd_pr__pfet_01v8 {kind pmos width 0.42 length 0.15}
            sky130_fd_pr__cap_mim_m3_1 {kind capacitor width 2.0 length 2.0}
        }
        sg13g2 {
            sg13_lv_nmos {kind nmos width 0.15 length 0.13}
            sg13_lv_pmos {kind pmos width 0.15 length 0.13}
            cap_cmim {kind capacitor width 2.0 length 2.0}
        }
    }

    # bodies of the hold-side pmos and the pmos dummy, which the netlist writer
    # puts into the templates. On SG13G2 the hold-side pmos sits in an n-well of
    # its own on mid, so that its junctions on out carry no bias while mid is
    # shunted, and the dummy in one on out, whose junctions then never carry
    # bias. SKY130 keeps both on the rail, because VDD/4 of forward bias at
    # 1.98 V would put nanoamperes on out.
    variable bodies {
        sky130 {hold_side_p_body vdd dummy_p_body vdd}
        sg13g2 {hold_side_p_body mid dummy_p_body out}
    }

    # suffix of a width or length in a netlist: the SKY130 models are scaled to um,
    # the SG13G2 models take metres
    variable units {sky130 {} sg13g2 u}

    # MIM capacitance per um2 and per um of edge at each capacitor corner, in F, from
    # the kits' model files (sky130 r+c corner files, sg13g2 cornerCAP.lib and the
    # cmim_core model)
    variable capacitors {
        sky130 {
            typical {2.000e-15 0.19e-15}
            high {2.231e-15 0.35e-15}
            low {1.778e-15 0.03e-15}
        }
        sg13g2 {
            typical {1.50e-15 0.04e-15}
            wcs {1.65e-15 0.04e-15}
            bcs {1.35e-15 0.04e-15}
        }
    }
}

proc maktee::kits::names {} {
    variable kits
    return [dict keys $kits]
}

proc maktee::kits::devices {kit} {
    variable kits
    if {![dict exists $kits $kit]} {
        error "maktee knows no kit $kit (known: [join [names] {, }])"
    }
    return [dict get $kits $kit]
}

proc maktee::kits::capacitor {kit corner} {
    variable capacitors
    devices $kit
    if {![dict exists $capacitors $kit $corner]} {
        error "maktee knows no capacitor corner $corner of kit $kit\
            (known: [join [dict keys [dict get $capacitors $kit]] {, }])"
    }
    return [dict get $capacitors $kit $corner]
}

proc maktee::kits::unit {kit} {
    variable units
    devices $kit
    return [dict get $units $kit]
}

proc maktee::kits::bodies {kit} {
    variable bodies
    devices $kit
    return [dict get $bodies $kit]
}
