set keys {corner p1db_dbm p1db_between rated_input_dbm rated_between limiting_device left_out
    vds_off_peak_v vds_off_peak_fine_v fine_points}

proc read_row {folder corner} {
    global keys
    set path [file join $folder $corner spec power_characterisation $corner power_characterisation]
    if {![file isfile $path]} {
        error "$path: no such file, so the run at $corner failed"
    }
    set channel [open $path r]
    set row [string trim [read $channel]]
    close $channel
    if {[catch {dict size $row}]} {
        error "$path: not a row"
    }
    foreach key $keys {
        if {![dict exists $row $key]} {
            error "$path: no $key"
        }
    }
    if {[dict get $row corner] ne $corner} {
        error "$path: a row of [dict get $row corner], not $corner"
    }
    return $row
}

# A figure above the top level, where every level tried above it stops,
# has no upper level
proc between {levels} {
    lassign $levels below above
    if {$above eq ""} {
        return "above $below dBm, every higher level stops"
    }
    return "$below and $above dBm"
}

proc figure {value levels} {
    if {[lindex $levels 1] eq ""} {
        return "at least [lindex $levels 0] dBm"
    }
    return "$value dBm"
}

proc main {arguments} {
    if {[llength $arguments] < 2} {
        error "need a folder and at least one corner"
    }
    set folder [lindex $arguments 0]
    set lines {
        ".. list-table::"
        "   :header-rows: 1"
        ""
        "   * - Corner"
        "     - P1dB"
        "     - Found between"
        "     - Rated input"
        "     - Found between"
        "     - Levels left out"
    }
    foreach corner [lrange $arguments 1 end] {
        set row [read_row $folder $corner]
        set left_out [dict get $row left_out]
        lappend lines \
            "   * - $corner" \
            "     - [figure [dict get $row p1db_dbm] [dict get $row p1db_between]]" \
            "     - [between [dict get $row p1db_between]]" \
            "     - [dict get $row rated_input_dbm] dBm" \
            "     - [between [dict get $row rated_between]]" \
            "     - [expr {[llength $left_out] ? "[join $left_out {, }] dBm" : "none"}]"
    }
    lappend lines "" ".. list-table::" "   :header-rows: 1" "" \
        "   * - Corner" \
        "     - Device that sets the rated input" \
        "     - Swing at 12 dBm, bench step" \
        "     - Swing at 12 dBm, fine step"
    foreach corner [lrange $arguments 1 end] {
        set row [read_row $folder $corner]
        lappend lines \
            "   * - $corner" \
            "     - [dict get $row limiting_device]" \
            "     - [dict get $row vds_off_peak_v] V" \
            "     - [dict get $row vds_off_peak_fine_v] V at [dict get $row fine_points] points a cycle"
    }
    puts [join $lines \n]
}

if {[catch {main $argv} message]} {
    puts stderr "power_table: $message"
    exit 1
}
