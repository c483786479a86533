set layout_build build/tests/layout/sky130
set layout_sizes {
    sky130 {
        th_tswitch {27.82 22.60}
        th_plain {27.45 22.60}
        th_stack {29.22 22.60}
    }
    sg13g2 {
        th_tswitch {36.05 27.00}
        th_plain {30.47 27.00}
        th_stack {36.73 27.00}
    }
}

proc make_in_layout_build {folder target {kit sky130}} {
    set make [run_command $::root [file join $folder make] \
        [list make $target KIT=$kit BUILD=[file join [file dirname $::layout_build] $kit]]]
    if {[dict get $make status] != 0} {
        error "make $target failed: [string trim [dict get $make stderr]]"
    }
    return [dict get $make stdout]
}

# the build folder is removed first, because make prints no size for a block that is up to date
case layout.printed_sizes {
    dict for {kit sizes} $::layout_sizes {
        set folder [file join [test_folder] $kit]
        file mkdir $folder
        file delete -force [file join $::root [file dirname $::layout_build] $kit]
        set printed [dict create]
        foreach {whole cell width height} [regexp -all -inline -line \
                {^layout: (\S+) is (\S+) um x (\S+) um} [make_in_layout_build $folder layout $kit]] {
            dict set printed $cell [list $width $height]
        }
        dict for {cell size} $sizes {
            if {![dict exists $printed $cell]} {
                error "no size printed for $kit $cell"
            }
            lassign [dict get $printed $cell] width height
            check_within "$kit $cell width" $width [lindex $size 0] 0.01
            check_within "$kit $cell height" $height [lindex $size 1] 0.01
        }
    }
}

case layout.garbled_sizes_path_fails {
    set folder [test_folder]
    make_in_layout_build $folder netlist
    set gds [file join $folder th_tswitch.gds]
    set command [list env CELL=th_tswitch SIZES=[file join $folder no_such_folder sizes.tcl] \
        NETLIST=[file join $::root $::layout_build spice th_tswitch.spice] GDS=$gds \
        magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
        [file join $::root layout block.tcl] < /dev/null]
    set run [run_command $folder [file join $folder magic] $command]
    if {[dict get $run status] == 0} {
        error "the layout script exited with status 0"
    }
    if {![string match *no_such_folder* [dict get $run stderr]]} {
        error "the layout script failed for another reason: [string trim [dict get $run stderr]]"
    }
    if {[file exists $gds]} {
        error "$gds was written"
    }
}

# a build that cannot be drawn stops before its first step and writes nothing
case layout.refused_before_first_step {
    set folder [test_folder]
    set build [file join $::root [test_build]]
    set sky130 [read_text [file join $::root tests cases hand_sky130.tcl]]
    set sg13g2 [read_text [file join $::root tests cases hand_sg13g2.tcl]]
    foreach {name environment sizes pattern} [list \
            unset_pdk_root {env -u PDK_ROOT} $sky130 "*make: PDK_ROOT is not set*" \
            empty_pdk_root {env PDK_ROOT=} $sky130 "*make: PDK_ROOT is not set*" \
            pdk_root_without_kit [list env PDK_ROOT=$folder] $sky130 "*make: PDK_ROOT=$folder holds no sky130 PDK*" \
            other_kit {} $sg13g2 "kit_check: */sizes.tcl gives kit sg13g2 where KIT is sky130*" \
            nokit {} "dict set sizes kit nokit\n" "kit_check: */sizes.tcl gives kit nokit where KIT is sky130*"] {
        file delete -force $build
        file mkdir [file join $build sizer]
        write_text [file join $build sizer sizes.tcl] $sizes
        write_text [file join $build sizes.tcl] $sizes
        set make [run_command $::root [file join $folder $name] \
            [concat $environment [list make layout KIT=sky130 BUILD=[test_build]]]]
        check_refused_run $make $pattern
        check_equal "build after $name" [listing $build] {sizer sizer/sizes.tcl sizes.tcl}
    }

    # the netlists draw nothing, so they need no PDK
    write_text [file join $build sizer sizes.tcl] $sky130
    write_text [file join $build sizes.tcl] $sky130
    set make [run_command $::root [file join $folder netlist] \
        [list env -u PDK_ROOT make netlist KIT=sky130 BUILD=[test_build]]]
    check_equal "make netlist status" [dict get $make status] 0
    check_equal "spice" [listing [file join $build spice]] {th_plain.spice th_stack.spice th_tswitch.spice}
}

# netlist reader and flattening, which are plain Tcl and load without Magic
set layout_procs [interp create]
foreach part {common sky130} {
    $layout_procs eval [list source [file join $root layout $part.tcl]]
}

proc layout_call {args} {
    return [$::layout_procs eval $args]
}

proc layout_case {name} {
    return [file join $::root tests cases $name.spice]
}

case layout.flatten_nested {
    set circuits [layout_call layout::read_netlist [layout_case layout_nested]]
    check_equal "pair ports" [dict get $circuits layout_pair ports] {in out clk clk_bar vdd vss}
    set devices [layout_call layout::flatten $circuits layout_nested]
    check_equal "device count" [llength $devices] 7
    check_equal "names" [lmap device $devices {dict get $device name}] [list \
        xpair/xfirst/xn xpair/xfirst/xp xpair/xfirst/xp \
        xpair/xsecond/xn xpair/xsecond/xp xpair/xsecond/xp xhold]
    set nets [lmap device [lrange $devices 0 end-1] {
        lmap terminal {drain gate source body} {dict get $device $terminal}
    }]
    check_equal "transistor nets" $nets [list \
        {in clk xpair/mid vss} {in clk_bar xpair/mid vdd} {in clk_bar xpair/mid vdd} \
        {xpair/mid clk out vss} {xpair/mid clk_bar out vdd} {xpair/mid clk_bar out vdd}]
    set pmos [lindex $devices 1]
    check_equal "pmos" [lmap key {kind group w l} {dict get $pmos $key}] {pmos xpair/xfirst 1.000 0.150}
    set hold [lindex $devices end]
    check_equal "capacitor" [lmap key {kind top bottom w} {dict get $hold $key}] {capacitor out vss 10.000}
}

case layout.flatten_refuses_bad_lines {
    set circuits [layout_call layout::read_netlist [layout_case layout_garbled]]
    check_error {layout_call layout::flatten $circuits layout_missing} "*no layout for model layout_gone"
    check_error {layout_call layout::flatten $circuits layout_garbled} {*"0,42"*}
}

# wells of their own, with a stand-in for the kit's generator, which needs Magic
$layout_procs eval {
    proc kit::transistor {model w l side} {
        return [dict create cell stand_in bbox {-300 -300 300 300} gate_x 0 gate_y 0 \
            gate {-100 -100 100 100} diff {-200 -200 200 200} strips {{-250 -200 -150 200} {150 -200 250 200}}]
    }
}

proc layout_wells {} {
    set circuits [layout_call layout::read_netlist [layout_case layout_wells]]
    set devices [layout_call layout::flatten $circuits layout_wells]
    lassign [layout_call layout::supplies $devices] rails
    return [list $devices $rails]
}

case layout.rail_is_the_common_body {
    lassign [layout_wells] devices rails
    check_equal "rails" $rails {nmos vss pmos vdd}
}

case layout.one_substrate {
    set circuits [layout_call layout::read_netlist [layout_case layout_wells]]
    set devices [layout_call layout::flatten $circuits layout_two_substrates]
    check_error {layout_call layout::supplies $devices} "*nmos bodies on vss and out*"
}

case layout.each_well_in_one_run {
    lassign [layout_wells] devices rails
    set slots [layout_call layout::make_slots $devices $rails]
    set order [lmap slot $slots {
        list [dict get $slot pmos device name] [dict get $slot well]
    }]
    check_equal "slots" $order {{xp1 vdd} {xp3 vdd} {xp2 mid} {xp5 mid} {xp4 out}}
    set nmos [lmap slot $slots {
        expr {[dict exists $slot nmos] ? [dict get $slot nmos device name] : ""}
    }]
    check_equal "nmos partners" $nmos {xn1 xn3 xn2 {} xn4}
}

case layout.wells_kept_apart {
    lassign [layout_wells] devices rails
    set slots [layout_call layout::make_slots $devices $rails]
    set same [layout_call layout::pitch [lindex $slots 2] [lindex $slots 3]]
    set apart [layout_call layout::pitch [lindex $slots 1] [lindex $slots 2]]
    set reach [expr {[layout_call layout::well_reach [lindex $slots 1]] \
        + [layout_call layout::well_reach [lindex $slots 2]]}]
    check_equal "pitch between wells" $apart [expr {$reach + [layout_call kit::rule well_gap]}]
    check_below "pitch within a well" $same $apart
}

case layout.split_well_refused {
    lassign [layout_wells] devices rails
    set slots [layout_call layout::make_slots $devices $rails]
    set split [list [lindex $slots 2] [lindex $slots 0] [lindex $slots 3]]
    check_error {layout_call layout::well_runs [dict create slots $split] vdd} "*well of mid, vdd is split*"
    set runs [layout_call layout::well_runs [dict create slots $slots] vdd]
    check_equal "runs" [lmap run $runs {list [lindex $run 0] [llength [lindex $run 1]]}] {{vdd 2} {mid 2} {out 1}}
}

case layout.well_tap_needs_its_net {
    lassign [layout_wells] devices rails
    set slots [layout_call layout::make_slots $devices $rails]
    set slot [lindex $slots 4]
    dict set slot x 1000
    check_equal "terminals" [lmap part {left right} {dict get $slot pmos $part}] {out out}
    dict set slot pmos left in
    dict set slot pmos right mid
    check_error {layout_call layout::draw_well_tap out [list $slot] {} 0} "*no device in the well of out*"
}

# every port of a built block has a pin on the edge of its LEF macro
case layout.pins_on_edges {
    dict for {kit sizes} $::layout_sizes {
        set folder [file join [test_folder_path] $kit]
        file mkdir $folder
        make_in_layout_build $folder layout $kit
        set build [file join $::root [file dirname $::layout_build] $kit]
        foreach cell [dict keys $sizes] {
            set text [read_text [file join $build lef $cell.lef]]
            regexp {ORIGIN (\S+) (\S+) ;} $text -> origin_x origin_y
            regexp {SIZE (\S+) BY (\S+) ;} $text -> width height
            set edges [list [expr {-$origin_x}] [expr {-$origin_y}] \
                [expr {$width - $origin_x}] [expr {$height - $origin_y}]]
            set circuits [layout_call layout::read_netlist [file join $build spice $cell.spice]]
            foreach port [dict get $circuits $cell ports] {
                if {![regexp "PIN $port\n(.*?)END $port\n" $text -> pin]} {
                    error "$kit $cell has no pin $port"
                }
                set touching 0
                foreach {whole x1 y1 x2 y2} [regexp -all -inline {RECT (\S+) (\S+) (\S+) (\S+) ;} $pin] {
                    foreach value [list $x1 $y1 $x2 $y2] edge $edges {
                        if {abs($value - $edge) < 0.0005} {
                            set touching 1
                        }
                    }
                }
                if {!$touching} {
                    error "$kit $cell pin $port lies inside the macro"
                }
            }
        }
    }
}

case layout.pin_escapes {
    set wires {{m1 0 100 5000 360} {m2 3000 -500 3260 4000}}
    set ways [layout_call layout::escapes $wires {-1000 -2000 10000 8000}]
    check_equal "lengths" [lmap way $ways {lindex $way 0}] {1000 1500 4000 5000}
    check_equal "sides" [lmap way $ways {lindex $way 2}] {left bottom top right}
    check_equal "shortest" [lrange [lindex $ways 0] 1 end] \
        {m1 left {-1000 100 0 360} {-1000 100 -740 360} {0 100 5000 360}}
    check_equal "down" [lrange [lindex $ways 1] 3 4] {{3000 -2000 3260 -500} {3000 -2000 3260 -1740}}
    set ways [layout_call layout::escapes {{m2 -1000 0 -500 500}} {-1000 0 10000 8000}]
    check_equal "pad on two edges" [lmap way [lrange $ways 0 1] {lrange $way 0 2}] {{0 m2 left} {0 m2 bottom}}
}

# tracks of quiet nets kept from tracks of phase nets
proc with_quiet_rules {script} {
    layout_call set layout::floor [dict create phases {hold_side_n hold_side_p} quiet {mid out}]
    layout_call dict set kit::rules quiet_tracks 1
    try {
        return [uplevel 1 $script]
    } finally {
        layout_call dict set kit::rules quiet_tracks 0
        layout_call set layout::floor {}
    }
}

case layout.quiet_tracks_apart {
    with_quiet_rules {
        set intervals {{mid 0 5000} {hold_side_n 1000 6000} {in 0 3000}}
        lassign [layout_call layout::separate {mid 0 hold_side_n 1 in 2} 3 $intervals] tracks count
        check_equal "quiet first" $tracks {mid 0 hold_side_n 2 in 3}
        check_equal "quiet first, count" $count 4
        lassign [layout_call layout::separate {hold_side_n 0 mid 1 in 2} 3 $intervals] tracks count
        check_equal "phase first" $tracks {hold_side_n 0 mid 2 in 3}
        lassign [layout_call layout::separate {mid 0 in 1 hold_side_n 2} 3 $intervals] tracks count
        check_equal "with a track between" [list $tracks $count] {{mid 0 in 1 hold_side_n 2} 3}
    }
}

case layout.quiet_tracks_side_by_side_only {
    with_quiet_rules {
        set intervals {{mid 0 5000} {hold_side_n 5000 9000}}
        lassign [layout_call layout::separate {mid 0 hold_side_n 1} 2 $intervals] tracks count
        check_equal "spans that only touch" [list $tracks $count] {{mid 0 hold_side_n 1} 2}
    }
    set intervals {{mid 0 5000} {hold_side_n 1000 6000}}
    lassign [layout_call layout::separate {mid 0 hold_side_n 1} 2 $intervals] tracks count
    check_equal "kit without the rule" [list $tracks $count] {{mid 0 hold_side_n 1} 2}
}

case layout.quiet_slot {
    with_quiet_rules {
        set slot [dict create nmos [dict create gate hold_side_n left mid right out]]
        check_equal "phase gate on mid" [layout_call layout::quiet_slot $slot] 1
        dict set slot nmos gate dummy_n
        check_equal "other gate" [layout_call layout::quiet_slot $slot] 0
        set slot [dict create pmos [dict create gate hold_side_p left in right vdd]]
        check_equal "phase gate off quiet nets" [layout_call layout::quiet_slot $slot] 0
    }
}
