namespace eval kit {
    # drawn layers by role, one metal above the SKY130 roles, since the
    # device contacts land on Metal1
    variable layers {
        li metal1 m1 metal2 m2 metal3 m3 metal4 m4 metal5 plate_top metal6
        mcon via1 via1 via2 via2 via3 via3 via4 via4 via5
        ptap psubdiff ptap_contact psubdiffcont
        ntap nsubdiff ntap_contact nsubdiffcont
        nwell nwell
    }

    # rules in nm. Magic draws a via 5 nm larger than its cut on every side,
    # so via1 is 200 for a 190 nm cut, and a 240 nm tap contact leaves
    # Metal1 25 nm around the Via1 cuts that share it. The Metal2 strips of
    # the narrow devices reach up to 0.38 um past the diffusion, hence the
    # wide tap_to_diff. Column ends of the two bands meet at one x, so the
    # track pitch is two via pads and a space. plate_space keeps the
    # TopMetal1 strap 0.74 um from the dielectric (MIM.e asks 0.6). well_gap
    # is the p-well between n-wells of different nets (NW.b1). quiet_tracks and
    # quiet_column_space keep mid and out further from the phase nets, whose
    # edges couple onto mid while the hold-side gate still conducts.
    variable rules {
        grid 5
        m1_space 210 m2_space 210 wire 210
        via1 200 via1_extra 45
        plate_via_pad 380 plate_via_space 110 plate_space 1200
        plate_via_margin 0 plate_via_inset 600 plate_via_pitch 2000
        stack_side 620 stack_margin 50 strap_width 1640 strap_inset 500 strap_overlap 1000
        tap_height 320 tap_contact 240 tap_contact_end 70 li_end 50 rail_height 480
        tap_to_diff 680 tap_reach 200 well_enclosure 310 well_gap 1800
        quiet_tracks 1 quiet_column_space 600
        column_space 440 track_pitch 500 pad_space 300 diff_space 300
        pad 500 pad_clearance 1000 rail_label_inset 400
    }

    # via stacks on the device terminals, in nm. Metal2 pads hold the
    # 0.144 um2 minimum area on their own, because each leaves on Metal3.
    variable terminal {
        via_half 100 m1_side 145 m1_enclosure 105 m1_reach 215
        m2_side 145 m2_reach 410 gate_side 150 gate_reach 390 gate_via 290
        gate_clearance 420 contact_clearance 25
    }
    variable cells {}
}

proc kit::classify {model} {
    switch -glob -- [string tolower $model] {
        sg13_*nmos { return nmos }
        sg13_*pmos { return pmos }
        cap_cmim { return capacitor }
    }
    return ""
}

proc kit::paint_box {type x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [layout::um $x1] [layout::um $y1] [layout::um $x2] [layout::um $y2]
    paint $type
    return [list $x1 $y1 $x2 $y2]
}

proc kit::union {a b} {
    lassign $a a1 a2 a3 a4
    lassign $b b1 b2 b3 b4
    return [list [expr {min($a1, $b1)}] [expr {min($a2, $b2)}] [expr {max($a3, $b3)}] [expr {max($a4, $b4)}]]
}

# a transistor with its gate contact on one side only ("top" or "bottom"),
# in a cell of its own that adds the Via1 stacks, with the geometry that
# routing needs in nm from the cell origin.
proc kit::transistor {model w l side} {
    variable cells
    variable terminal
    set key [list $model $w $l $side]
    if {[dict exists $cells $key]} {
        return [dict get $cells $key]
    }
    dict with terminal {}

    # the generator's own vias break the metal spacing on narrow fingers, so
    # the device is drawn without them
    set top [expr {$side eq "top"}]
    set device [layout::generate sg13g2 $model w $w l $l nf 1 m 1 guard 0 topc $top botc [expr {!$top}] \
        viasrc 0 viadrn 0 viagate 0 doports 0]

    set all [layout::selected_box $device * -100 -100 100 100]
    set gate [layout::selected_box $device polycont -100 -100 100 100]
    if {$gate eq ""} {
        error "the generator drew no gate contact for $model w=$w l=$l"
    }
    set kind [classify $model]
    set diff_types [expr {$kind eq "nmos" ? "ndiff,nfet,ndiffc" : "pdiff,pfet,pdiffc"}]
    set contact [expr {$kind eq "nmos" ? "ndiffc" : "pdiffc"}]
    set diff [layout::selected_box $device $diff_types -100 -100 100 100]
    set gate_x [expr {([lindex $gate 0] + [lindex $gate 2]) / 2}]
    set gate_y [expr {([lindex $gate 1] + [lindex $gate 3]) / 2}]
    set split [expr {$gate_x / 1000.0}]
    set left [layout::selected_box $device $contact -100 -100 $split 100]
    set right [layout::selected_box $device $contact $split -100 100 100]
    if {$left eq "" || $right eq ""} {
        error "the generator drew no diffusion contacts for $model w=$w l=$l"
    }

    # away is the direction from the gate contact across the device
    set away [expr {$top ? -1 : 1}]
    set name ${device}_vias
    cellname create $name
    load $name
    box values 0 0 0 0
    getcell $device child 0 0 parent 0 0

    # gate: Via1 on the poly contact, Metal2 running on towards the channel,
    # where the column's via lands
    set drawn $all
    paint_box via1 [expr {$gate_x - $via_half}] [expr {$gate_y - $via_half}] \
        [expr {$gate_x + $via_half}] [expr {$gate_y + $via_half}]
    set drawn [union $drawn [paint_box metal1 [expr {$gate_x - $m1_side}] [expr {$gate_y + $away * $m1_enclosure}] \
        [expr {$gate_x + $m1_side}] [expr {$gate_y - $away * $m1_reach}]]]
    set drawn [union $drawn [paint_box metal2 [expr {$gate_x - $gate_side}] [expr {$gate_y + $away * $via_half}] \
        [expr {$gate_x + $gate_side}] [expr {$gate_y - $away * $gate_reach}]]]
    set column_y [expr {$gate_y - $away * $gate_via}]

    # source and drain: Via1 pulled away from the gate, Metal1 and Metal2
    # strips running on across the device
    set strips {}
    foreach box [list $left $right] {
        lassign $box x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2}]
        set y [expr {($y1 + $y2) / 2}]
        if {$top} {
            set y [expr {min($y - $contact_clearance, $gate_y - $gate_clearance)}]
            set y [expr {int(floor($y / 5.0)) * 5}]
        } else {
            set y [expr {max($y + $contact_clearance, $gate_y + $gate_clearance)}]
            set y [expr {int(ceil($y / 5.0)) * 5}]
        }
        if {$y - $m1_enclosure > $y2 || $y + $m1_enclosure < $y1} {
            error "the source or drain via of $model w=$w l=$l misses its contact"
        }
        paint_box via1 [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}]
        set drawn [union $drawn [paint_box metal1 [expr {$x - $m1_side}] [expr {$y - $away * $m1_enclosure}] \
            [expr {$x + $m1_side}] [expr {$y + $away * $m1_reach}]]]
        set strip [paint_box metal2 [expr {$x - $m2_side}] [expr {$y - $away * $via_half}] \
            [expr {$x + $m2_side}] [expr {$y + $away * $m2_reach}]]
        set drawn [union $drawn $strip]
        lappend strips $strip
    }

    set geometry [dict create cell $name bbox $drawn gate_x $gate_x gate_y $column_y \
        gate $gate diff $diff strips $strips]
    dict set cells $key $geometry
    return $geometry
}

proc kit::capacitor {model w l} {
    return [layout::capacitor sg13g2 $model $w $l metal5 nx 1 ny 1 doports 0]
}

# bottom plate on Metal5 from a Metal3 line, through a Metal4 pad
proc kit::plate_via {x y} {
    set size [rule via1]
    set long [expr {$size + 2 * [rule via1_extra]}]
    set pad [rule plate_via_pad]
    layout::centred m2 $x $y $size $long
    layout::centred via2 $x $y $size $size
    layout::centred m3 $x $y $pad $pad
    layout::centred via3 $x $y $size $size
    layout::centred m4 $x $y $long $size
}

# Metal3 up to TopMetal1
proc kit::plate_stack {x y} {
    plate_via $x $y
    layout::centred m2 $x $y [rule plate_via_pad] [rule plate_via_pad]
    layout::centred via4 $x $y [rule stack_side] [rule stack_side]
}
