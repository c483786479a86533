proc write_config {text} {
    set path [file join [test_folder] config.toml]
    write_text $path $text
    return $path
}

case config.values {
    set path [write_config [join {
        {# comment}
        {kind = "analog"   # after a value}
        {count = -3}
        {ratio = 1.25e-3}
        {flag = true}
        {words = ["a # b", "c \"d\""]}
        {numbers = [1, 2.5]}
        {at = {temp = -40, vdd = [1.08, 1.32], name = "a, b"}}
        {empty = {}}
        {}
        {[spice]}
        {options = "gmin=1e-15"}
        {[[corner]]}
        {name = "tt"}
        {vdd = 1.8}
        {[[corner]]}
        {name = "ss"}
        {vdd = 1.62}
    } \n]]
    set config [maktee::config::read $path]
    check_equal "kind" [dict get $config kind] analog
    check_equal "count" [dict get $config count] -3
    check_equal "ratio" [dict get $config ratio] 1.25e-3
    check_equal "flag" [dict get $config flag] true
    check_equal "words" [dict get $config words] [list "a # b" {c "d"}]
    check_equal "numbers" [dict get $config numbers] {1 2.5}
    check_equal "inline table" [dict get $config at] {temp -40 vdd {1.08 1.32} name {a, b}}
    check_equal "empty inline table" [dict get $config empty] {}
    check_equal "table" [dict get $config spice] {options gmin=1e-15}
    check_equal "array" [dict get $config corner] {{name tt vdd 1.8} {name ss vdd 1.62}}
}

case config.refused {
    foreach {text reason} {
        {temp = hot} {*line 1*'hot' is neither*}
        {vdd = 0x10} {*line 1*'0x10' is neither*}
        {vdd = inf} {*line 1*'inf' is neither*}
        {vdd = nan} {*line 1*'nan' is neither*}
        {vdd = 010} {*line 1*'010' is neither*}
        {vdd = 1.} {*line 1*'1.' is neither*}
        {vdd = 1.8 1.9} {*line 1*neither*}
        {name = "tt} {*line 1*not closed*}
        {vdd = 1.8
vdd = 1.9} {*line 2*vdd is given twice*}
        {[spice]
[spice]} {*line 2*given twice*}
        {corner = 1
[[corner]]} {*line 2*same name*}
        {this is not toml} {*line 1*cannot read*}
        {options = [1, 2} {*line 1*neither*}
        {options = [1 2]} {*line 1*neither*}
        {options = [1,, 2]} {*line 1*cannot read the array*}
        {at = {temp = -40 vdd = 1}} {*line 1*-40 vdd = 1*neither*}
        {at = {temp = -40,, vdd = 1}} {*line 1*cannot read the inline table*}
        {at = {temp = -40, temp = 85}} {*line 1*temp is given twice*}
        {at = {temp = hot}} {*line 1*'hot' is neither*}
        {[[corner]}  {*line 1*cannot read*}
    } {
        check_error [list maktee::config::read [write_config $text]] $reason
    }
    check_error [list maktee::config::read [write_config "at = [string index "\{" 0]temp = -40"]] {*line 1*neither*}
}

case config.missing {
    check_error {maktee::config::read [file join [test_folder] absent.toml]} "*absent.toml is missing*"
    check_error {maktee::config::read [test_folder]} "*is missing*"
}

case config.include {
    set folder [test_folder]
    write_text [file join $folder limits.toml] "kit = \"sky130\"\n\[\[spec\]\]\nname = \"a\"\n"
    write_text [file join $folder design.toml] "include = \"limits.toml\"\n\[\[spec\]\]\nname = \"b\"\n"
    set config [maktee::config::read_with_include [file join $folder design.toml] $folder]
    check_equal "rows" [lmap row [dict get $config spec] {dict get $row name}] {a b}
    check_equal "kit" [dict get $config kit] sky130

    write_text [file join $folder design.toml] "include = \"limits.toml\"\nkit = \"nokit\"\n"
    check_error [list maktee::config::read_with_include [file join $folder design.toml] $folder] "*gives kit*"
    write_text [file join $folder design.toml] "include = \"absent.toml\"\n"
    check_error [list maktee::config::read_with_include [file join $folder design.toml] $folder] "*absent.toml is missing*"
}

case config.signoff_files {
    foreach path [glob [file join $::root signoff *.toml]] {
        maktee::config::read $path
    }
    check_equal "tt supply" [dict get [signoff_entry corner tt] vdd] 1.8
    check_equal "track post" [post_command track] "tclsh benches/track.tcl"
}
