namespace eval kit {
    # drawn layers by role
    variable layers {
        li locali m1 metal1 m2 metal2 m3 metal3 m4 metal4 plate_top metal4
        mcon mcon via1 via1 via2 via2 via3 via3
        ptap psubdiff ptap_contact psubdiffcont
        ntap nsubdiff ntap_contact nsubdiffcont
        nwell nwell
    }

    # rules in nm, as Magic's contact types draw them. The deck measures the
    # metal3 clearance of the bottom plate from the dielectric grown by 0.14 um,
    # hence 1.34 um for plate_space. well_gap is the space between n-wells of
    # different nets (nwell.2a). The signed-off floorplan keeps no blank track
    # or wider column between the phase nets and mid or out.
    variable rules {
        grid 5
        m1_space 140 m2_space 140 wire 260
        via1 260 via1_extra 30
        via2 280 via2_extra 45 via2_m3 25 via3 320
        plate_via_pad 370 plate_via_space 100 plate_space 1340
        plate_via_margin 300 plate_via_inset 600 plate_via_pitch 2000
        stack_side 600 stack_margin 50 strap_width 800 strap_inset 500 strap_overlap 1000
        tap_height 410 tap_contact 170 tap_contact_end 120 li_end 80 rail_height 480
        tap_to_diff 300 tap_reach 200 well_enclosure 180 well_gap 1270
        quiet_tracks 0 quiet_column_space 400
        column_space 400 track_pitch 460 pad_space 140 diff_space 280
        pad 500 pad_clearance 1000 rail_label_inset 400
    }

    variable enclosure {diff 60 strip_x 30 strip_y 60}
    variable cells {}
}

proc kit::classify {model} {
    switch -glob -- [string tolower $model] {
        sky130_fd_pr__nfet_* { return nmos }
        sky130_fd_pr__pfet_* { return pmos }
        sky130_fd_pr__cap_mim_m3_* { return capacitor }
    }
    return ""
}

# a transistor with its gate contact on one side only ("top" or "bottom"),
# with the contact geometry that routing needs, in nm from the cell origin.
proc kit::transistor {model w l side} {
    variable cells
    variable enclosure
    set key [list $model $w $l $side]
    if {[dict exists $cells $key]} {
        return [dict get $cells $key]
    }
    set top [expr {$side eq "top"}]
    set name [layout::generate sky130 $model w $w l $l nf 1 m 1 guard 0 topc $top botc [expr {!$top}]]

    set all [layout::selected_box $name * -100 -100 100 100]
    set gate [layout::selected_box $name polycont -100 -100 100 100]
    if {$gate eq ""} {
        error "the generator drew no gate contact for $model w=$w l=$l"
    }
    set gate_x [expr {([lindex $gate 0] + [lindex $gate 2]) / 2}]
    set contact [expr {[classify $model] eq "nmos" ? "ndiffc" : "pdiffc"}]
    set split [expr {$gate_x / 1000.0}]
    set left [layout::selected_box $name $contact -100 -100 $split 100]
    set right [layout::selected_box $name $contact $split -100 100 100]
    if {$left eq "" || $right eq ""} {
        error "the generator drew no diffusion contacts for $model w=$w l=$l"
    }

    set diff_y1 [expr {[lindex $left 1] - [dict get $enclosure diff]}]
    set diff_y2 [expr {[lindex $left 3] + [dict get $enclosure diff]}]
    set diff_x1 [expr {[lindex $left 0] - [dict get $enclosure diff]}]
    set diff_x2 [expr {[lindex $right 2] + [dict get $enclosure diff]}]
    set strips {}
    foreach box [list $left $right] {
        lassign $box x1 y1 x2 y2
        lappend strips [list [expr {$x1 - [dict get $enclosure strip_x]}] \
            [expr {$y1 - [dict get $enclosure strip_y]}] \
            [expr {$x2 + [dict get $enclosure strip_x]}] \
            [expr {$y2 + [dict get $enclosure strip_y]}]]
    }
    set geometry [dict create cell $name bbox $all gate_x $gate_x \
        gate_y [expr {([lindex $gate 1] + [lindex $gate 3]) / 2}] \
        gate $gate diff [list $diff_x1 $diff_y1 $diff_x2 $diff_y2] strips $strips]
    dict set cells $key $geometry
    return $geometry
}

proc kit::capacitor {model w l} {
    return [layout::capacitor sky130 $model $w $l metal3 nx 1 ny 1]
}

# bottom plate from metal2
proc kit::plate_via {x y} {
    set size [rule via2]
    layout::centred m2 $x $y $size [expr {$size + 2 * [rule via2_extra]}]
    layout::centred m3 $x $y [expr {$size + 2 * [rule via2_m3]}] [expr {$size + 2 * [rule via2_m3]}]
    layout::centred via2 $x $y $size $size
}

# metal2 up to the top plate's metal
proc kit::plate_stack {x y} {
    plate_via $x $y
    layout::centred m3 $x $y [rule stack_side] [rule stack_side]
    layout::centred via3 $x $y [rule via3] [rule via3]
}
