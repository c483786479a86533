namespace eval layout {
    variable transform {0 0 0}
    variable floor {}
    variable capacitors {}
}

# the kit file sets the layers and rules of namespace kit
namespace eval kit {}

proc kit::layer {role} {
    variable layers
    return [dict get $layers $role]
}

proc kit::rule {name} {
    variable rules
    return [dict get $rules $name]
}

proc kit::start {} {
    drc off
    snap internal
    units microns
}

# netlist

proc layout::read_netlist {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split [string tolower $text] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {\s\$.*$} $line "" line
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set circuits [dict create]
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            .subckt {
                set current [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] < 0} {
                        lappend ports $word
                    }
                }
                dict set circuits $current [dict create ports $ports items {}]
            }
            .ends {
                set current ""
            }
            default {
                if {$current eq "" || [string index $line 0] eq "."} {
                    continue
                }
                set nodes {}
                set parameters [dict create]
                foreach word [lrange $words 1 end] {
                    if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                        dict set parameters $key $value
                    } else {
                        lappend nodes $word
                    }
                }
                set item [dict create name [lindex $words 0] model [lindex $nodes end] \
                    nodes [lrange $nodes 0 end-1] parameters $parameters]
                dict with circuits $current {
                    lappend items $item
                }
            }
        }
    }
    return $circuits
}

proc layout::number {value} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {[regexp {^([-+0-9.e]+)(meg|[tgkmunpf])?} $value -> mantissa suffix] && $suffix ne ""} {
        return [expr {$mantissa * [dict get $scale $suffix] * 1e6}]
    }
    return [expr {double($value)}]
}

proc layout::flatten {circuits cell {path ""} {map {}}} {
    set devices {}
    foreach item [dict get $circuits $cell items] {
        set name [dict get $item name]
        set model [dict get $item model]
        set nodes {}
        foreach node [dict get $item nodes] {
            if {[dict exists $map $node]} {
                lappend nodes [dict get $map $node]
            } elseif {$path eq ""} {
                lappend nodes $node
            } else {
                lappend nodes $path/$node
            }
        }
        if {[dict exists $circuits $model]} {
            set inner [dict create]
            foreach port [dict get $circuits $model ports] node $nodes {
                dict set inner $port $node
            }
            set prefix [expr {$path eq "" ? $name : "$path/$name"}]
            lappend devices {*}[flatten $circuits $model $prefix $inner]
            continue
        }
        set kind [kit::classify $model]
        set parameters [dict get $item parameters]
        set copies 1
        if {[dict exists $parameters m]} {
            set copies [expr {int([number [dict get $parameters m]])}]
        }
        if {[dict exists $parameters nf] && [number [dict get $parameters nf]] != 1} {
            error "$path/$name: nf is not supported, draw fingers as separate devices"
        }
        set device [dict create name [expr {$path eq "" ? $name : "$path/$name"}] \
            group $path kind $kind model $model]
        switch -- $kind {
            nmos - pmos {
                lassign $nodes drain gate source body
                dict set device w [format %.3f [number [dict get $parameters w]]]
                dict set device l [format %.3f [number [dict get $parameters l]]]
                dict set device drain $drain
                dict set device gate $gate
                dict set device source $source
                dict set device body $body
            }
            capacitor {
                lassign $nodes top bottom
                dict set device w [format %.3f [number [dict get $parameters w]]]
                dict set device l [format %.3f [number [dict get $parameters l]]]
                dict set device top $top
                dict set device bottom $bottom
            }
            default {
                error "$path/$name: no layout for model $model"
            }
        }
        for {set copy 0} {$copy < $copies} {incr copy} {
            lappend devices $device
        }
    }
    return $devices
}

# drawing

proc layout::remember {key net value} {
    variable floor
    dict set floor $key $net [linsert [lookup $floor $key $net] end $value]
}

proc layout::grid {value} {
    set step [kit::rule grid]
    return [expr {int(round(double($value) / $step)) * $step}]
}

proc layout::um {value} {
    return [format %.3fum [expr {$value / 1000.0}]]
}

proc layout::to_global {x1 y1 x2 y2} {
    variable transform
    lassign $transform flipped base height
    if {$flipped} {
        return [list $x1 [expr {$base + $height - $y2}] $x2 [expr {$base + $height - $y1}]]
    }
    return [list $x1 [expr {$base + $y1}] $x2 [expr {$base + $y2}]]
}

proc layout::to_point {x y} {
    lassign [to_global $x $y $x $y] x y
    return [list $x $y]
}

proc layout::draw_global {role x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    magic::paint [kit::layer $role]
}

proc layout::draw {role x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    draw_global $role {*}[to_global $x1 $y1 $x2 $y2]
}

proc layout::centred {role x y width height} {
    set half_width [expr {$width / 2}]
    set half_height [expr {$height / 2}]
    draw $role [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x + $half_width}] [expr {$y + $half_height}]
}

# a straight wire of one net, kept in global coordinates for the pins
proc layout::wire {net role x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    draw $role $x1 $y1 $x2 $y2
    remember wires $net [list $role {*}[to_global $x1 $y1 $x2 $y2]]
}

# via1 with its metal1 stretched along x and its metal2 along y, which is how
# every via here meets its wires.
proc layout::via1 {x y} {
    set size [kit::rule via1]
    set long [expr {$size + 2 * [kit::rule via1_extra]}]
    centred m1 $x $y $long $size
    centred m2 $x $y $size $long
    centred via1 $x $y $size $size
}

proc layout::place {cell x y} {
    variable transform
    lassign $transform flipped base height
    set orientation [expr {$flipped ? "v" : "0"}]
    set global_y [expr {$flipped ? $base + $height - $y : $base + $y}]
    getcell $cell $orientation child 0 0 parent [um $x] [um $global_y]
}

# generated cells

# the generators assume internal units, and the rest of the build works in microns.
proc layout::generate {library device args} {
    units internal
    set name [magic::gencell_makecell ${library}::$device {*}$args]
    units microns
    return $name
}

# a generated MIM capacitor with its bottom plate, dielectric and top contact boxes
proc layout::capacitor {library model w l plate args} {
    variable capacitors
    set key [list $library $model $w $l $plate {*}$args]
    if {[dict exists $capacitors $key]} {
        return [dict get $capacitors $key]
    }
    set name [generate $library $model w $w l $l {*}$args]
    set geometry [dict create cell $name \
        plate [selected_box $name $plate -100 -100 100 100] \
        dielectric [selected_box $name mimcap -100 -100 100 100] \
        contact [selected_box $name mimcapcontact -100 -100 100 100]]
    dict set capacitors $key $geometry
    return $geometry
}

proc layout::selected_box {cell layers x1 y1 x2 y2} {
    load $cell
    select clear
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    select area $layers
    set found [select bbox]
    select clear
    set result {}
    foreach value $found {
        lappend result [expr {round($value * 1000.0)}]
    }
    lassign $result a b c d
    if {$c - $a <= 5 && $d - $b <= 5} {
        return {}
    }
    return $result
}

# placement

proc layout::column_offset {geometry} {
    set offset [kit::rule column_space]
    foreach strip [dict get $geometry strips] {
        set centre [expr {abs(([lindex $strip 0] + [lindex $strip 2]) / 2 - [dict get $geometry gate_x])}]
        if {$centre > $offset} {
            set offset $centre
        }
    }
    return $offset
}

proc layout::half_width {geometry} {
    lassign [dict get $geometry diff] x1 y1 x2 y2
    set gate_x [dict get $geometry gate_x]
    return [expr {max($gate_x - $x1, $x2 - $gate_x)}]
}

proc layout::terminal_orders {device} {
    set drain [dict get $device drain]
    set source [dict get $device source]
    return [list [list $drain $source] [list $source $drain]]
}

# pair the nmos and pmos of each instance in netlist order, and turn each
# pair so that equal nets share a column.
proc layout::make_slots {devices rails} {
    set groups {}
    foreach device $devices {
        set kind [dict get $device kind]
        if {$kind ni {nmos pmos}} {
            continue
        }
        set group [dict get $device group]
        if {![dict exists $groups $group]} {
            dict set groups $group [dict create nmos {} pmos {}]
        }
        dict with groups $group {
            lappend $kind $device
        }
    }
    set slots {}
    dict for {group members} $groups {
        set nmos [dict get $members nmos]
        set pmos [dict get $members pmos]
        set count [expr {max([llength $nmos], [llength $pmos])}]
        set members {}
        for {set index 0} {$index < $count} {incr index} {
            set slot [dict create group $group well [dict get $rails pmos]]
            set n [lindex $nmos $index]
            set p [lindex $pmos $index]
            set best -1
            set n_options [expr {$n eq "" ? {{"" ""}} : [terminal_orders $n]}]
            set p_options [expr {$p eq "" ? {{"" ""}} : [terminal_orders $p]}]
            foreach n_order $n_options {
                foreach p_order $p_options {
                    set score 0
                    foreach a $n_order b $p_order {
                        if {$a ne "" && $a eq $b} {
                            incr score
                        }
                    }
                    if {$score > $best} {
                        set best $score
                        set chosen [list $n_order $p_order]
                    }
                }
            }
            foreach row {nmos pmos} device [list $n $p] order $chosen {
                if {$device eq ""} {
                    continue
                }
                set side [expr {$row eq "nmos" ? "top" : "bottom"}]
                set geometry [kit::transistor [dict get $device model] \
                    [dict get $device w] [dict get $device l] $side]
                dict set slot $row [dict create device $device geometry $geometry \
                    left [lindex $order 0] right [lindex $order 1] gate [dict get $device gate]]
                if {$row eq "pmos"} {
                    dict set slot well [dict get $device body]
                }
            }
            set offset 0
            set half 0
            foreach row {nmos pmos} {
                if {[dict exists $slot $row]} {
                    set geometry [dict get $slot $row geometry]
                    set offset [expr {max($offset, [column_offset $geometry])}]
                    set half [expr {max($half, [half_width $geometry])}]
                }
            }
            if {[quiet_slot $slot]} {
                set offset [expr {max($offset, [kit::rule quiet_column_space])}]
            }
            dict set slot offset $offset
            dict set slot half $half
            lappend members $slot
        }

        # slots on the rail's well first, then each well of its own in one run
        set wells [unique [lmap slot $members {dict get $slot well}]]
        set rail [list [dict get $rails pmos]]
        foreach well [concat [intersect $wells $rail] [difference $wells $rail]] {
            foreach slot $members {
                if {[dict get $slot well] eq $well} {
                    lappend slots $slot
                }
            }
        }
    }
    return $slots
}

# a slot whose gate is a phase net and one of whose terminals is a quiet net
proc layout::quiet_slot {slot} {
    variable floor
    set quiet [lookup $floor quiet]
    set loud [lookup $floor phases]
    set gated 0
    set terminal 0
    foreach row {nmos pmos} {
        if {![dict exists $slot $row]} {
            continue
        }
        if {[dict get $slot $row gate] in $loud} {
            set gated 1
        }
        foreach part {left right} {
            if {[dict get $slot $row $part] in $quiet} {
                set terminal 1
            }
        }
    }
    return [expr {$gated && $terminal}]
}

proc layout::pitch {a b} {
    set pads [expr {[kit::rule via1] + 2 * [kit::rule via1_extra] + [kit::rule pad_space]}]
    set by_columns [expr {[dict get $a offset] + [dict get $b offset] + $pads}]
    set by_diffusion [expr {[dict get $a half] + [dict get $b half] + [kit::rule diff_space]}]
    set by_wells 0
    if {[dict get $a well] ne [dict get $b well]} {
        set by_wells [expr {[well_reach $a] + [well_reach $b] + [kit::rule well_gap]}]
    }
    return [grid [expr {max($by_columns, $by_diffusion, $by_wells)}]]
}

# half the width of a slot's n-well, which holds its diffusion and the columns
# that a well tap may reach
proc layout::well_reach {slot} {
    set pad [expr {[kit::rule via1] / 2 + [kit::rule via1_extra]}]
    return [expr {max([dict get $slot half], [dict get $slot offset] + $pad) + [kit::rule well_enclosure]}]
}

proc layout::extent {slot} {
    set pad [expr {[kit::rule via1] / 2 + [kit::rule via1_extra]}]
    return [expr {max([dict get $slot offset] + $pad, [dict get $slot half])}]
}

proc layout::split_rows {slots count} {
    set groups {}
    set widths {}
    set previous ""
    foreach slot $slots {
        set width [expr {2 * [extent $slot] + [kit::rule pad_space]}]
        if {[llength $groups] == 0 || [dict get $slot group] ne $previous} {
            lappend groups [list $slot]
            lappend widths $width
        } else {
            lset groups end [concat [lindex $groups end] [list $slot]]
            lset widths end [expr {[lindex $widths end] + $width}]
        }
        set previous [dict get $slot group]
    }
    set total [llength $groups]
    set count [expr {min($count, $total)}]
    set prefix [list 0]
    foreach width $widths {
        lappend prefix [expr {[lindex $prefix end] + $width}]
    }
    set infinity 1e18
    set cost [dict create 0,0 0]
    set cut [dict create]
    for {set rows 1} {$rows <= $count} {incr rows} {
        for {set end $rows} {$end <= $total} {incr end} {
            set best $infinity
            for {set start [expr {$rows - 1}]} {$start < $end} {incr start} {
                if {![dict exists $cost [expr {$rows - 1}],$start]} {
                    continue
                }
                set here [expr {max([dict get $cost [expr {$rows - 1}],$start], \
                    [lindex $prefix $end] - [lindex $prefix $start])}]
                if {$here < $best} {
                    set best $here
                    dict set cut $rows,$end $start
                }
            }
            if {$best < $infinity} {
                dict set cost $rows,$end $best
            }
        }
    }
    set rows {}
    set end $total
    for {set row $count} {$row > 0} {incr row -1} {
        set start [dict get $cut $row,$end]
        set members {}
        foreach group [lrange $groups $start [expr {$end - 1}]] {
            lappend members {*}$group
        }
        set rows [linsert $rows 0 $members]
        set end $start
    }
    return $rows
}

# routing

proc layout::unique {items} {
    set result {}
    foreach item $items {
        if {$item ni $result} {
            lappend result $item
        }
    }
    return $result
}

proc layout::intersect {a b} {
    set result {}
    foreach item $a {
        if {$item in $b} {
            lappend result $item
        }
    }
    return $result
}

proc layout::difference {a b} {
    set result {}
    foreach item $a {
        if {$item ni $b} {
            lappend result $item
        }
    }
    return $result
}

proc layout::lookup {dictionary args} {
    if {[dict exists $dictionary {*}$args]} {
        return [dict get $dictionary {*}$args]
    }
    return {}
}

# rails alternate between the nmos and the pmos supply, since every other
# slice is drawn upside down.
proc layout::rail_net {rail rails} {
    return [dict get $rails [expr {$rail % 2 ? "pmos" : "nmos"}]]
}

# columns that each net reaches from the nmos row (band 0) and the pmos row
# (band 1). Terminals on the row's own supply go to the rail instead.
proc layout::slice_terminals {slice rails} {
    set terminals {}
    set points [dict create 0 {} 1 {}]
    foreach slot [dict get $slice slots] {
        set x [dict get $slot x]
        set offset [dict get $slot offset]
        foreach row {nmos pmos} band {0 1} {
            if {![dict exists $slot $row]} {
                continue
            }
            set rail [dict get $rails $row]
            foreach part {left gate right} column [list [expr {$x - $offset}] $x [expr {$x + $offset}]] {
                set net [dict get $slot $row $part]
                if {$part ne "gate" && $net eq $rail} {
                    continue
                }
                lappend terminals [dict create band $band x $column net $net row $row]
                set reached [lookup $points $band $net]
                if {$column ni $reached} {
                    dict set points $band $net [linsert $reached end $column]
                }
            }
        }
    }
    return [list $terminals $points]
}

# the band that each net needs a track in: 0, 1, both, either or none.
# a column that a net holds in both rows is a bridge, one wire through both bands.
proc layout::track_needs {points} {
    set needs [dict create]
    set nets [unique [concat [dict keys [dict get $points 0]] [dict keys [dict get $points 1]]]]
    foreach net $nets {
        set lower [lookup $points 0 $net]
        set upper [lookup $points 1 $net]
        set bridges [intersect $lower $upper]
        set lower_only [difference $lower $bridges]
        set upper_only [difference $upper $bridges]
        set apart 0
        if {[llength $upper] == 0} {
            set need [expr {[llength $lower] > 1 ? "0" : "none"}]
        } elseif {[llength $lower] == 0} {
            set need [expr {[llength $upper] > 1 ? "1" : "none"}]
        } elseif {[llength $bridges] == 0} {
            set need both
            set apart 1
        } elseif {[llength $lower_only] == 0 && [llength $upper_only] == 0} {
            set need [expr {[llength $bridges] > 1 ? "either" : "none"}]
        } elseif {[llength $upper_only] == 0} {
            set need 0
        } elseif {[llength $lower_only] == 0} {
            set need 1
        } else {
            set need both
        }
        dict set needs $net [dict create need $need bridges $bridges apart $apart]
    }
    return $needs
}

proc layout::span {xs} {
    set pad [expr {[kit::rule via1] / 2 + [kit::rule via1_extra]}]
    set sorted [lsort -integer $xs]
    return [list [expr {[lindex $sorted 0] - $pad}] [expr {[lindex $sorted end] + $pad}]]
}

# left-edge packing
proc layout::pack {intervals} {
    set ends {}
    set tracks [dict create]
    foreach interval [lsort -integer -index 1 $intervals] {
        lassign $interval net left right
        set placed -1
        for {set track 0} {$track < [llength $ends]} {incr track} {
            if {[lindex $ends $track] + [kit::rule m1_space] <= $left} {
                set placed $track
                break
            }
        }
        if {$placed < 0} {
            set placed [llength $ends]
            lappend ends $right
        } else {
            lset ends $placed $right
        }
        dict set tracks $net $placed
    }
    return [list $tracks [llength $ends]]
}

proc layout::crowding {intervals left right} {
    set count 0
    foreach interval $intervals {
        lassign $interval net a b
        if {$a <= $right && $b >= $left} {
            incr count
        }
    }
    return $count
}

proc layout::assign_tracks {slice extras} {
    set points [dict get $slice points]
    set needs [dict get $slice needs]
    set columns [dict create]
    set intervals [dict create 0 {} 1 {}]
    set flexible {}
    dict for {net need} $needs {
        set kind [dict get $need need]
        set lower [lookup $points 0 $net]
        set upper [lookup $points 1 $net]
        set extra [lookup $extras $net]
        if {$kind eq "none" && [llength $extra] > 0} {
            if {[llength $upper] == 0} {
                set kind 0
            } elseif {[llength $lower] == 0} {
                set kind 1
            } else {
                set kind either
            }
        }
        switch -- $kind {
            0 - 1 {
                set xs [unique [concat [lookup $points $kind $net] $extra]]
                dict set columns $kind,$net $xs
                dict lappend intervals $kind [list $net {*}[span $xs]]
            }
            both {
                # joined at a bridge, or through the spine when there is none
                set lower_xs [unique [concat $lower $extra]]
                set upper_xs $upper
                if {[dict get $need apart]} {
                    set upper_xs [unique [concat $upper $extra]]
                }
                dict set columns 0,$net $lower_xs
                dict set columns 1,$net $upper_xs
                dict lappend intervals 0 [list $net {*}[span $lower_xs]]
                dict lappend intervals 1 [list $net {*}[span $upper_xs]]
            }
            either {
                lappend flexible [list $net [unique [concat $lower $upper $extra]]]
            }
        }
    }
    foreach item [lsort -decreasing -command compare_spans $flexible] {
        lassign $item net xs
        lassign [span $xs] left right
        set lower [crowding [dict get $intervals 0] $left $right]
        set upper [crowding [dict get $intervals 1] $left $right]
        set band [expr {$upper < $lower ? 1 : 0}]
        dict set columns $band,$net $xs
        dict lappend intervals $band [list $net $left $right]
    }
    lassign [separate {*}[pack [dict get $intervals 0]] [dict get $intervals 0]] lower_tracks lower_count
    lassign [separate {*}[pack [dict get $intervals 1]] [dict get $intervals 1]] upper_tracks upper_count

    # the last lower track and the first upper one are neighbours too
    set spans [spans [concat [dict get $intervals 0] [dict get $intervals 1]]]
    set last [lmap {net track} $lower_tracks {expr {$track == $lower_count - 1 ? $net : [continue]}}]
    set first [lmap {net track} $upper_tracks {expr {$track == 0 ? $net : [continue]}}]
    if {[clash $last $first $spans]} {
        incr lower_count [kit::rule quiet_tracks]
    }
    return [list $columns $lower_tracks $lower_count $upper_tracks $upper_count]
}

# A quiet net's track and a phase net's track that run beside each other are
# moved apart by blank tracks, as many as the kit's rules ask for, because the
# edges of the hold-side phases couple onto mid while the switch still conducts.
proc layout::separate {tracks count intervals} {
    set blank [kit::rule quiet_tracks]
    set spans [spans $intervals]
    set shift 0
    set moved [dict create]
    for {set track 0} {$track < $count} {incr track} {
        set here [lmap {net index} $tracks {expr {$index == $track ? $net : [continue]}}]
        if {$track > 0 && [clash $previous $here $spans]} {
            incr shift $blank
        }
        dict set moved $track [expr {$track + $shift}]
        set previous $here
    }
    set result [dict create]
    dict for {net track} $tracks {
        dict set result $net [dict get $moved $track]
    }
    return [list $result [expr {$count + $shift}]]
}

proc layout::spans {intervals} {
    set spans [dict create]
    foreach interval $intervals {
        lassign $interval net left right
        dict set spans $net [list $left $right]
    }
    return $spans
}

# two groups of nets on neighbouring tracks hold a quiet and a phase net whose spans overlap
proc layout::clash {first second spans} {
    variable floor
    if {[kit::rule quiet_tracks] == 0} {
        return 0
    }
    set quiet [lookup $floor quiet]
    set loud [lookup $floor phases]
    foreach a $first {
        foreach b $second {
            if {!(($a in $quiet && $b in $loud) || ($a in $loud && $b in $quiet))} {
                continue
            }
            lassign [dict get $spans $a] a1 a2
            lassign [dict get $spans $b] b1 b2
            if {$a1 < $b2 && $b1 < $a2} {
                return 1
            }
        }
    }
    return 0
}

proc layout::compare_spans {a b} {
    lassign [span [lindex $a 1]] a1 a2
    lassign [span [lindex $b 1]] b1 b2
    return [expr {($a2 - $a1) - ($b2 - $b1)}]
}

# floorplan

proc layout::supplies {devices} {
    set counts [dict create nmos {} pmos {}]
    set capacitors {}
    foreach device $devices {
        set kind [dict get $device kind]
        if {$kind eq "capacitor"} {
            lappend capacitors $device
            continue
        }
        dict with counts {
            dict incr $kind [dict get $device body]
        }
    }

    # the body most devices of a kind share is its rail. Other pmos bodies get
    # n-wells of their own, while every nmos sits in the one substrate.
    set rails [dict create]
    foreach kind {nmos pmos} {
        set bodies [dict get $counts $kind]
        if {[dict size $bodies] == 0} {
            error "no $kind in the netlist, and every slice holds both"
        }
        if {$kind eq "nmos" && [dict size $bodies] > 1} {
            error "nmos bodies on [join [dict keys $bodies] { and }], but the substrate is one net"
        }
        set most 0
        dict for {body count} $bodies {
            if {$count > $most} {
                set most $count
                dict set rails $kind $body
            }
        }
    }
    if {[llength $capacitors] != 1} {
        error "[llength $capacitors] capacitors in the netlist, and the floorplan has room for one"
    }
    return [list $rails [lindex $capacitors 0]]
}

proc layout::make_slices {slots length} {
    set total 0
    foreach slot $slots {
        incr total [expr {2 * [extent $slot] + [kit::rule pad_space]}]
    }
    set count [expr {max(1, int(ceil(double($total) / $length)))}]
    set slices {}
    foreach members [split_rows $slots $count] {
        set x 0
        set placed {}
        set previous ""
        foreach slot $members {
            if {$previous eq ""} {
                set x [grid [extent $slot]]
            } else {
                incr x [pitch $previous $slot]
            }
            dict set slot x $x
            lappend placed $slot
            set previous $slot
        }
        lappend slices [dict create slots $placed width [expr {$x + [extent $previous]}]]
    }
    return $slices
}

# nets that join slices, rows with no common column, or rails of one supply
# climb the spine. The bottom plate's line comes last, under the plate's edge.
proc layout::plan_spine {} {
    variable floor
    set slices [dict get $floor slices]
    set rails [dict get $floor rails]
    set spine {}
    set seen [dict create]
    for {set index 0} {$index < [llength $slices]} {incr index} {
        set slice [lindex $slices $index]
        lassign [slice_terminals $slice $rails] terminals points
        set needs [track_needs $points]
        dict set slice terminals $terminals
        dict set slice points $points
        dict set slice needs $needs
        lset slices $index $slice
        dict for {net need} $needs {
            dict lappend seen $net $index
            if {[dict get $need apart] || $net in [dict values $rails]} {
                lappend spine $net
            }
        }
    }
    dict for {net indices} $seen {
        if {[llength [unique $indices]] > 1} {
            lappend spine $net
        }
    }
    for {set rail 2} {$rail <= [llength $slices]} {incr rail} {
        lappend spine [rail_net $rail $rails]
    }
    set bottom [dict get $floor cap_bottom]
    set spine [concat [difference [unique $spine] [list $bottom]] [list $bottom]]

    set spine_x [dict create]
    set pitch [kit::rule track_pitch]
    set x [expr {-[kit::rule pad_space] - [kit::rule plate_via_pad]}]
    foreach net $spine {
        dict set spine_x $net $x
        incr x -$pitch
    }
    dict set floor slices $slices
    dict set floor seen $seen
    dict set floor spine $spine
    dict set floor spine_x $spine_x
    dict set floor left [expr {$x + $pitch - [kit::rule plate_via_pad] / 2 - [kit::rule pad_space]}]
}

# the plate's spare strip goes over the bottom plate's spine line.
proc layout::plan_capacitor {} {
    variable floor
    set cap [dict get $floor cap]
    lassign [dict get $cap plate] px1 py1 px2 py2
    lassign [dict get $cap dielectric] dx1 dy1 dx2 dy2
    lassign [dict get $cap contact] cx1 cy1 cx2 cy2
    set orientation 0
    if {$px2 - $dx2 > $dx1 - $px1} {
        set orientation h
        lassign [list [expr {-$px2}] [expr {-$px1}] [expr {-$dx2}] [expr {-$dx1}] \
            [expr {-$cx2}] [expr {-$cx1}]] px1 px2 dx1 dx2 cx1 cx2
    }
    set via_offset [expr {($dx1 - $px1) - [kit::rule plate_via_space] - [kit::rule plate_via_pad] / 2 \
        - [kit::rule plate_via_margin]}]
    if {$via_offset < [kit::rule plate_via_pad] / 2} {
        error "the capacitor's bottom plate leaves no room for a via beside the dielectric"
    }
    set x [grid [expr {[dict get $floor spine_x [dict get $floor cap_bottom]] - $via_offset - $px1}]]
    set rows_right 0
    foreach slice [dict get $floor slices] {
        set rows_right [expr {max($rows_right, [dict get $slice width])}]
    }
    set out_x [grid [expr {max($rows_right + [kit::rule track_pitch], \
        $x + $dx2 + [kit::rule plate_space] + [kit::rule stack_side] / 2 \
        + [kit::rule stack_margin])}]]
    dict set floor rows_right $rows_right
    dict set floor out_x $out_x
    dict set floor cap_x $x
    dict set floor cap_orientation $orientation
    dict set floor cap_boxes [list $px1 $py1 $px2 $py2 $cx1 $cy1 $cx2 $cy2]
    dict set floor left [expr {min([dict get $floor left], $x + $px1)}]
    dict set floor right [expr {max($out_x + [kit::rule strap_width] / 2, $x + $px2)}]
}

# drawing

proc layout::draw_slice {index base} {
    variable floor
    variable transform
    set slice [lindex [dict get $floor slices] $index]
    set rails [dict get $floor rails]
    set spine [dict get $floor spine]
    set cap_top [dict get $floor cap_top]
    set out_x [dict get $floor out_x]
    set needs [dict get $slice needs]

    set pitch [kit::rule track_pitch]
    set half_pad [expr {[kit::rule via1] / 2}]
    set long_pad [expr {$half_pad + [kit::rule via1_extra]}]
    set wire_half [expr {[kit::rule wire] / 2}]
    set tap_half [expr {[kit::rule tap_height] / 2}]
    set row_gap [expr {$tap_half + [kit::rule tap_to_diff]}]
    set runs [well_runs $slice [dict get $rails pmos]]

    # a well of its own keeps the well gap from the rail's well and holds its
    # tap between the pmos row and the rail
    set pmos_gap $row_gap
    if {[lsearch -exact -not [lmap run $runs {lindex $run 0}] [dict get $rails pmos]] >= 0} {
        set enclosure [kit::rule well_enclosure]
        set pmos_gap [expr {$tap_half + 2 * $enclosure + [kit::rule well_gap] \
            + [kit::rule tap_height] + [kit::rule tap_to_diff]}]
    }

    # tracks
    set extras [dict create]
    foreach net [dict keys $needs] {
        if {$net in $spine} {
            dict lappend extras $net [dict get $floor spine_x $net]
        }
    }
    if {$index == [lindex [dict get $floor seen $cap_top] end]} {
        dict lappend extras $cap_top $out_x
    }
    lassign [assign_tracks $slice $extras] columns lower_tracks lower_count upper_tracks upper_count

    # heights of the nmos row, the tracks and the pmos row
    set nmos_top $row_gap
    set pmos_bottom 0
    set pmos_lowest 0
    foreach slot [dict get $slice slots] {
        if {[dict exists $slot nmos]} {
            set geometry [dict get $slot nmos geometry]
            set shift [expr {$row_gap - [lindex [dict get $geometry diff] 1]}]
            set nmos_top [expr {max($nmos_top, $shift + [dict get $geometry gate_y] + $half_pad)}]
        }
        if {[dict exists $slot pmos]} {
            set geometry [dict get $slot pmos geometry]
            set shift [expr {-[lindex [dict get $geometry diff] 3]}]
            set pmos_bottom [expr {min($pmos_bottom, $shift + [dict get $geometry gate_y] - $half_pad)}]
            set pmos_lowest [expr {min($pmos_lowest, $shift + [lindex [dict get $geometry bbox] 1])}]
        }
    }
    set first_track [grid [expr {$nmos_top + [kit::rule pad_space] + $half_pad}]]
    set track_count [expr {$lower_count + $upper_count}]
    set below_pmos $nmos_top
    if {$track_count > 0} {
        set below_pmos [expr {$first_track + ($track_count - 1) * $pitch + $half_pad}]
    }
    set pmos_top [grid [expr {$below_pmos + [kit::rule pad_space] - $pmos_bottom}]]
    set height [grid [expr {$pmos_top + $pmos_gap}]]
    set transform [list [expr {$index % 2}] $base $height]
    set track_y [dict create]
    dict for {net track} $lower_tracks {
        dict set track_y 0,$net [expr {$first_track + $track * $pitch}]
    }
    dict for {net track} $upper_tracks {
        dict set track_y 1,$net [expr {$first_track + ($lower_count + $track) * $pitch}]
    }

    # devices, rail straps and terminal vias
    set via_y [dict create]
    foreach slot [dict get $slice slots] {
        set x [dict get $slot x]
        set offset [dict get $slot offset]
        foreach row {nmos pmos} {
            if {![dict exists $slot $row]} {
                continue
            }
            set geometry [dict get $slot $row geometry]
            set origin_x [expr {$x - [dict get $geometry gate_x]}]
            if {$row eq "nmos"} {
                set origin_y [expr {$row_gap - [lindex [dict get $geometry diff] 1]}]
                set rail_y 0
            } else {
                set origin_y [expr {$pmos_top - [lindex [dict get $geometry diff] 3]}]
                set rail_y $height
            }
            place [dict get $geometry cell] $origin_x $origin_y
            set gate_y [expr {$origin_y + [dict get $geometry gate_y]}]
            via1 $x $gate_y
            dict set via_y $row,$x $gate_y
            foreach part {left right} strip [dict get $geometry strips] sign {-1 1} {
                lassign $strip sx1 sy1 sx2 sy2
                set sx1 [expr {$sx1 + $origin_x}]
                set sx2 [expr {$sx2 + $origin_x}]
                set sy1 [expr {$sy1 + $origin_y}]
                set sy2 [expr {$sy2 + $origin_y}]
                if {[dict get $slot $row $part] eq [dict get $rails $row]} {
                    if {$row eq "pmos" && [dict get $slot well] ne [dict get $rails pmos]} {
                        error "[dict get $slot pmos device name] has a terminal on the rail\
                            but sits in a well of its own, whose tap blocks the way"
                    }
                    draw m1 $sx1 $rail_y $sx2 [expr {$row eq "nmos" ? $sy2 : $sy1}]
                    continue
                }
                set column [expr {$x + $sign * $offset}]
                set y [expr {$row eq "nmos" ? $sy2 - $half_pad : $sy1 + $half_pad}]
                draw m1 [expr {min($sx1, $column - $long_pad)}] [expr {$y - $half_pad}] \
                    [expr {max($sx2, $column + $long_pad)}] [expr {$y + $half_pad}]
                via1 $column $y
                dict set via_y $row,$column $y
            }
        }
    }

    # stubs down or up to the tracks, bridges across both bands
    set bridged {}
    foreach terminal [dict get $slice terminals] {
        set net [dict get $terminal net]
        set band [dict get $terminal band]
        set x [dict get $terminal x]
        set row [dict get $terminal row]
        set y [dict get $via_y $row,$x]
        if {$x in [dict get $needs $net bridges]} {
            if {"$net,$x" in $bridged} {
                continue
            }
            lappend bridged "$net,$x"
            set target [dict get $via_y [expr {$row eq "nmos" ? "pmos" : "nmos"}],$x]
        } elseif {[dict exists $track_y $band,$net]} {
            set target [dict get $track_y $band,$net]
        } else {
            continue
        }
        wire $net m2 [expr {$x - $wire_half}] $y [expr {$x + $wire_half}] $target
        if {![dict exists $floor spots $net]} {
            dict set floor spots $net [list m2 {*}[to_point $x [grid [expr {($y + $target) / 2}]]]]
        }
    }

    dict for {key y} $track_y {
        lassign [split $key ,] band net
        set xs [lsort -integer [dict get $columns $key]]
        lassign [span $xs] left right
        wire $net m1 $left [expr {$y - $wire_half}] $right [expr {$y + $wire_half}]
        foreach x $xs {
            via1 $x $y
        }
        set global_y [lindex [to_point 0 $y] 1]
        if {$net in $spine && [dict get $floor spine_x $net] in $xs} {
            remember spine_points $net $global_y
        }
        if {$net eq $cap_top && $out_x in $xs} {
            dict set floor out_y $global_y
        }
        # between the first two vias, clear of both
        set spot [list m1 [grid [expr {([lindex $xs 0] + [lindex $xs 1]) / 2}]] $global_y]
        if {![dict exists $floor spots $net] || [lindex [dict get $floor spots $net] 0] ne "m1"} {
            dict set floor spots $net $spot
        }
    }

    # nwell from the pmos row up to the rail, or short of it for a well of its own
    set reach [expr {[kit::rule tap_reach] + [kit::rule well_enclosure]}]
    set well_bottom [expr {$pmos_top + $pmos_lowest}]
    set island_top [expr {$height - $tap_half - [kit::rule well_enclosure] - [kit::rule well_gap]}]
    set last [expr {[llength $runs] - 1}]
    for {set run 0} {$run <= $last} {incr run} {
        lassign [lindex $runs $run] well members
        set first_slot [lindex $members 0]
        set last_slot [lindex $members end]
        set left [expr {[dict get $first_slot x] - [well_reach $first_slot]}]
        set right [expr {[dict get $last_slot x] + [well_reach $last_slot]}]
        if {$well eq [dict get $rails pmos]} {
            if {$run == 0} {
                set left -$reach
            }
            if {$run == $last} {
                set right [expr {[dict get $floor rows_right] + $reach}]
            }
            draw nwell $left $well_bottom $right $height
        } else {
            draw nwell $left $well_bottom $right $island_top
            draw_well_tap $well $members $via_y \
                [expr {$island_top - [kit::rule well_enclosure] - $tap_half}]
        }
    }

    set transform {0 0 0}
    return $height
}

# runs of neighbouring slots that share a well, as {well slots} pairs
proc layout::well_runs {slice rail} {
    set runs {}
    set previous ""
    foreach slot [dict get $slice slots] {
        set well [dict get $slot well]
        if {[llength $runs] == 0 || $well ne $previous} {
            lappend runs [list $well [list $slot]]
        } else {
            lset runs end 1 [concat [lindex $runs end 1] [list $slot]]
        }
        set previous $well
    }
    set wells [lmap run $runs {lindex $run 0}]
    if {[llength [unique $wells]] != [llength $wells]} {
        error "the well of [join [unique $wells] {, }] is split across its slice"
    }
    return $runs
}

# a tap strip along a well of its own, joined to the well's net through a
# column of one of its devices, which is stretched from its terminal to the strip
proc layout::draw_well_tap {well members via_y y} {
    set pad [expr {[kit::rule via1] / 2 + [kit::rule via1_extra]}]
    set wire_half [expr {[kit::rule wire] / 2}]
    set tap_half [expr {[kit::rule tap_height] / 2}]
    set contact_half [expr {[kit::rule tap_contact] / 2}]
    set rail_half [expr {[kit::rule rail_height] / 2}]
    set inset [kit::rule tap_contact_end]

    set column ""
    set left Inf
    set right -Inf
    foreach slot $members {
        set x [dict get $slot x]
        set offset [dict get $slot offset]
        set side [expr {max([dict get $slot half], $offset + $pad)}]
        set left [expr {min($left, $x - $side)}]
        set right [expr {max($right, $x + $side)}]
        foreach part {left right} sign {-1 1} {
            if {$column eq "" && [dict get $slot pmos $part] eq $well} {
                set column [expr {$x + $sign * $offset}]
            }
        }
    }
    if {$column eq ""} {
        error "no device in the well of $well has a terminal on $well to tap it from"
    }

    draw ntap $left [expr {$y - $tap_half}] $right [expr {$y + $tap_half}]
    draw ntap_contact [expr {$left + $inset}] [expr {$y - $contact_half}] \
        [expr {$right - $inset}] [expr {$y + $contact_half}]
    draw mcon [expr {$left + $inset}] [expr {$y - $contact_half}] \
        [expr {$right - $inset}] [expr {$y + $contact_half}]
    draw li [expr {$left + $inset - [kit::rule li_end]}] [expr {$y - $contact_half}] \
        [expr {$right - $inset + [kit::rule li_end]}] [expr {$y + $contact_half}]
    draw m1 $left [expr {$y - $rail_half}] $right [expr {$y + $rail_half}]
    draw m2 [expr {$column - $wire_half}] [dict get $via_y pmos,$column] [expr {$column + $wire_half}] $y
    via1 $column $y
}

proc layout::draw_rails {ys} {
    variable floor
    set rails [dict get $floor rails]
    set tap_half [expr {[kit::rule tap_height] / 2}]
    set rail_half [expr {[kit::rule rail_height] / 2}]
    set contact_half [expr {[kit::rule tap_contact] / 2}]
    set inset [kit::rule tap_contact_end]
    set tap_x1 -[kit::rule tap_reach]
    set tap_x2 [expr {[dict get $floor rows_right] + [kit::rule tap_reach]}]
    set well [kit::rule well_enclosure]
    set reach [expr {$tap_half + [kit::rule well_enclosure]}]
    for {set rail 0} {$rail < [llength $ys]} {incr rail} {
        set y [lindex $ys $rail]
        set net [rail_net $rail $rails]
        set type [expr {$rail % 2 ? "ntap" : "ptap"}]
        if {$type eq "ntap"} {
            draw_global nwell [expr {$tap_x1 - $well}] [expr {$y - $reach}] [expr {$tap_x2 + $well}] [expr {$y + $reach}]
        }
        draw_global $type $tap_x1 [expr {$y - $tap_half}] $tap_x2 [expr {$y + $tap_half}]
        draw_global ${type}_contact [expr {$tap_x1 + $inset}] [expr {$y - $contact_half}] \
            [expr {$tap_x2 - $inset}] [expr {$y + $contact_half}]
        draw_global mcon [expr {$tap_x1 + $inset}] [expr {$y - $contact_half}] \
            [expr {$tap_x2 - $inset}] [expr {$y + $contact_half}]
        draw_global li [expr {$tap_x1 + $inset - [kit::rule li_end]}] [expr {$y - $contact_half}] \
            [expr {$tap_x2 - $inset + [kit::rule li_end]}] [expr {$y + $contact_half}]
        wire $net m1 [dict get $floor left] [expr {$y - $rail_half}] [dict get $floor right] [expr {$y + $rail_half}]
        if {$net in [dict get $floor spine]} {
            via1 [dict get $floor spine_x $net] $y
            remember spine_points $net $y
        }
        if {![dict exists $floor spots $net]} {
            dict set floor spots $net [list m1 [expr {[dict get $floor left] + [kit::rule rail_label_inset]}] $y]
        }
    }
}

proc layout::draw_spine {} {
    variable floor
    set wire_half [expr {[kit::rule wire] / 2}]
    foreach net [dict get $floor spine] {
        set ys [lsort -integer [lookup $floor spine_points $net]]
        if {[llength $ys] < 2} {
            error "spine net $net reaches fewer than two places"
        }
        set x [dict get $floor spine_x $net]
        wire $net m2 [expr {$x - $wire_half}] [lindex $ys 0] [expr {$x + $wire_half}] [lindex $ys end]
    }
}

proc layout::draw_capacitor {bottom_edge top_edge} {
    variable floor
    lassign [dict get $floor cap_boxes] px1 py1 px2 py2 cx1 cy1 cx2 cy2
    set cap_x [dict get $floor cap_x]
    set cap_y [grid [expr {($bottom_edge + $top_edge) / 2 - ($py1 + $py2) / 2}]]
    getcell [dict get $floor cap cell] [dict get $floor cap_orientation] child 0 0 parent [um $cap_x] [um $cap_y]

    # bottom plate down its spine column, clear of the dielectric
    set x [dict get $floor spine_x [dict get $floor cap_bottom]]
    set ys [lsort -integer [dict get $floor spine_points [dict get $floor cap_bottom]]]
    set low [expr {max([lindex $ys 0], $cap_y + $py1 + [kit::rule plate_via_inset])}]
    set high [expr {min([lindex $ys end], $cap_y + $py2 - [kit::rule plate_via_inset])}]
    if {$low > $high} {
        error "the bottom plate's spine column lies outside the plate"
    }
    for {set y $low} {$y <= $high} {incr y [kit::rule plate_via_pitch]} {
        kit::plate_via $x $y
    }

    # top plate through a via stack beyond the bottom plate to its track
    if {![dict exists $floor out_y]} {
        error "no track reaches the top plate's via stack"
    }
    set out_x [dict get $floor out_x]
    set out_y [dict get $floor out_y]
    kit::plate_stack $out_x $out_y
    set strap [expr {[kit::rule strap_width] / 2}]
    set low [expr {$cap_y + $cy1 + $strap + [kit::rule strap_inset]}]
    set high [expr {$cap_y + $cy2 - $strap - [kit::rule strap_inset]}]
    set strap_y [expr {min(max($out_y, $low), $high)}]
    draw_global plate_top [expr {$out_x - $strap}] [expr {min($out_y, $strap_y) - $strap}] \
        [expr {$out_x + $strap}] [expr {max($out_y, $strap_y) + $strap}]
    draw_global plate_top [expr {$cap_x + $cx2 - [kit::rule strap_overlap]}] [expr {$strap_y - $strap}] \
        [expr {$out_x + $strap}] [expr {$strap_y + $strap}]
}

# a port that no device uses, kept so that every block has the same pins
proc layout::draw_pad {net y} {
    variable floor
    set size [kit::rule pad]
    set x [expr {[dict get $floor left] - [kit::rule pad_clearance] - $size / 2}]
    wire $net m2 [expr {$x - $size / 2}] [expr {$y - $size / 2}] [expr {$x + $size / 2}] [expr {$y + $size / 2}]
    dict set floor spots $net [list m2 $x $y]
}

proc layout::draw_pads {ports} {
    variable floor
    set pad_y 0
    foreach net $ports {
        if {![dict exists $floor spots $net]} {
            draw_pad $net $pad_y
            incr pad_y [expr {2 * [kit::rule pad_clearance]}]
        }
    }
}

# ways from a net's straight wires to the cell's edges, shortest first, as
# {length role side box pin wire}. The box continues the wire at its own width up
# to the edge, and the pin is the square of that width at the edge.
proc layout::escapes {wires edges} {
    lassign $edges left bottom right top
    set found {}
    foreach wire $wires {
        lassign $wire role x1 y1 x2 y2
        set width [expr {$x2 - $x1}]
        set height [expr {$y2 - $y1}]
        set ways {}
        if {$width >= $height} {
            lappend ways [expr {$x1 - $left}] left [list $left $y1 $x1 $y2] \
                [list $left $y1 [expr {$left + $height}] $y2]
            lappend ways [expr {$right - $x2}] right [list $x2 $y1 $right $y2] \
                [list [expr {$right - $height}] $y1 $right $y2]
        }
        if {$height >= $width} {
            lappend ways [expr {$y1 - $bottom}] bottom [list $x1 $bottom $x2 $y1] \
                [list $x1 $bottom $x2 [expr {$bottom + $width}]]
            lappend ways [expr {$top - $y2}] top [list $x1 $y2 $x2 $top] \
                [list $x1 [expr {$top - $width}] $x2 $top]
        }
        foreach {length side box pin} $ways {
            lappend found [list $length $role $side $box $pin [list $x1 $y1 $x2 $y2]]
        }
    }
    return [lsort -integer -index 0 $found]
}

# no metal of the role, nor a via on it, of another net within its spacing
# of the box. The wire that the box continues names its own net.
proc layout::clear {role wire box} {
    set types [join [lmap type [dict get {m1 {m1 mcon via1} m2 {m2 via1 via2}} $role] {kit::layer $type}] ,]
    set space [kit::rule ${role}_space]
    lassign $box x1 y1 x2 y2
    box values [um [expr {$x1 - $space}]] [um [expr {$y1 - $space}]] [um [expr {$x2 + $space}]] [um [expr {$y2 + $space}]]
    select clear
    select area $types
    lassign $wire x1 y1 x2 y2
    set x [grid [expr {($x1 + $x2) / 2}]]
    set y [grid [expr {($y1 + $y2) / 2}]]
    box values [um $x] [um $y] [um $x] [um $y]
    select less net $types
    set found [lindex [what -list] 0]
    select clear
    return [expr {[llength $found] == 0}]
}

# every port leaves on the shortest clear continuation of one of its wires to
# the edge of the cell as drawn so far
proc layout::draw_pins {ports} {
    variable floor
    select top cell
    set edges [lmap value [select bbox] {expr {round($value * 1000.0)}}]
    select clear
    foreach net $ports {
        set chosen ""
        foreach way [escapes [lookup $floor wires $net] $edges] {
            lassign $way length role side box pin wire
            if {$length == 0 || [clear $role $wire $box]} {
                set chosen $way
                break
            }
        }
        if {$chosen eq ""} {
            error "no wire of port $net has a clear way to the edge of the cell"
        }
        lassign $chosen length role side box pin
        if {$length > 0} {
            draw_global $role {*}$box
        }
        dict set floor pins $net [list $role {*}$pin]
    }
}

# ports at their pins in netlist order, then the probes
proc layout::draw_labels {ports probes} {
    variable floor
    set index 0
    foreach net $ports {
        lassign [dict get $floor pins $net] role x1 y1 x2 y2
        box values [um $x1] [um $y1] [um $x2] [um $y2]
        magic::label $net c [kit::layer $role]
        port make [incr index]
        if {$net eq [dict get $floor rails nmos]} {
            port use ground
        } elseif {$net eq [dict get $floor rails pmos]} {
            port use power
        }
    }
    foreach net $probes {
        if {![dict exists $floor spots $net]} {
            error "no metal of net $net to label"
        }
        lassign [dict get $floor spots $net] role x y
        box values [um $x] [um $y] [um $x] [um $y]
        magic::label $net c [kit::layer $role]
    }
}

proc layout::build {cell netlist_path gds_path probes {phases {}} {quiet {}}} {
    variable floor
    kit::start

    set circuits [read_netlist $netlist_path]
    if {![dict exists $circuits $cell]} {
        error "$netlist_path has no subcircuit $cell"
    }
    set devices [flatten $circuits $cell]
    lassign [supplies $devices] rails capacitor
    set cap [kit::capacitor [dict get $capacitor model] [dict get $capacitor w] [dict get $capacitor l]]
    set floor [dict create rails $rails cap $cap spots {} spine_points {} \
        cap_top [dict get $capacitor top] cap_bottom [dict get $capacitor bottom] \
        phases $phases quiet $quiet]

    set slots [make_slots $devices $rails]
    lassign [dict get $cap dielectric] x1 y1 x2 y2
    dict set floor slices [make_slices $slots [expr {$x2 - $x1}]]
    plan_spine
    if {![dict exists $floor seen [dict get $floor cap_top]]} {
        error "the capacitor's top plate net [dict get $floor cap_top] reaches no transistor"
    }
    plan_capacitor

    load $cell
    set base 0
    set rail_ys [list 0]
    for {set index 0} {$index < [llength [dict get $floor slices]]} {incr index} {
        incr base [draw_slice $index $base]
        lappend rail_ys $base
    }
    draw_rails $rail_ys
    draw_spine
    set reach [expr {[kit::rule tap_height] / 2 + [kit::rule well_enclosure]}]
    draw_capacitor -$reach [expr {$base + $reach}]
    set ports [dict get $circuits $cell ports]
    draw_pads $ports
    draw_pins $ports
    draw_labels $ports $probes
    gds write $gds_path

    # size from magic's bounding box, so that the agnd pad and the device cells count
    select top cell
    lassign [select bbox] left bottom right top
    select clear
    puts [format "layout: %s is %.2f um x %.2f um in %d slices, %d nets on the spine" $cell \
        [expr {$right - $left}] [expr {$top - $bottom}] \
        [llength [dict get $floor slices]] [llength [dict get $floor spine]]]
}
