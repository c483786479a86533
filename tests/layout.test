set layout_build build/tests/layout/sky130
set layout_sizes {
    sky130 {
        th_tswitch {27.82 22.60}
        th_plain {27.45 22.60}
        th_stack {29.22 22.60}
    }
    sg13g2 {
        th_tswitch {29.90 27.00}
        th_plain {30.47 27.00}
        th_stack {31.40 27.00}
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
