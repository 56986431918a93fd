package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches sparams.tcl]

namespace eval ::records {
    variable root $::root
    variable config signoff/urbswt.toml
    variable corners_file [file join $root signoff urbswt.limits.toml]
    variable osdi [file join $root build model urbswt.osdi]
    variable signoff [expr {[info exists ::env(SIGNOFF)] && $::env(SIGNOFF) ne {} ? $::env(SIGNOFF) : "signoff"}]
    variable bench model
    variable card_name ladder.sp
    variable names {s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3}

    # 0.1 to 10 GHz in 25 MHz steps, which puts a point on 5 GHz
    variable sweep "sp lin 397 0.1g 10g"
    variable bands {{0.1e9 5e9} {5e9 10e9}}
}

proc ::records::Fail {message} {
    throw {RECORDS} $message
}

proc ::records::Near {a b} {
    expr {abs($a - $b) <= 1e-6 * abs($b)}
}

proc ::records::ReadFile {path} {
    if {[catch {open $path r} channel]} {
        Fail "$path: cannot open: $channel"
    }
    try {
        read $channel
    } finally {
        close $channel
    }
}

proc ::records::LastLine {path} {
    set lines [lsearch -all -inline -not [split [ReadFile $path] \n] {}]
    if {![llength $lines]} {
        return "no output, see $path"
    }
    return "[string trim [lindex $lines end]] (see $path)"
}

proc ::records::WriteFile {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# CORNERS

# Name and supply of each [[corner]] table of a limits file, in file order
proc ::records::corners {path} {
    set corners {}
    set current {}
    set line_number 0
    foreach line [split [ReadFile $path] \n] {
        incr line_number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq {}} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$current ne {}} {
                lappend corners $current
            }
            set current [expr {$line eq {[[corner]]} ? [dict create line $line_number] : {}}]
            continue
        }
        if {$current eq {}} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            Fail "$path:$line_number: cannot read \"$line\""
        }
        dict set current $key [string trim $value {"}]
    }
    if {$current ne {}} {
        lappend corners $current
    }
    if {![llength $corners]} {
        Fail "$path: no \[\[corner\]\] tables"
    }
    set result {}
    foreach corner $corners {
        foreach key {name vdd} {
            if {![dict exists $corner $key]} {
                Fail "$path:[dict get $corner line]: corner without $key"
            }
        }
        set vdd [dict get $corner vdd]
        if {![string is double -strict $vdd] || $vdd <= 0} {
            Fail "$path:[dict get $corner line]: vdd \"$vdd\" is not a positive number"
        }
        lappend result [dict get $corner name] $vdd
    }
    return $result
}

# MODEL CARD

# The one ladder.sp that the model bench left under folder
proc ::records::find_card {folder} {
    variable card_name
    if {![file isdirectory $folder]} {
        Fail "the model bench left no $card_name, there is no folder $folder"
    }
    set found {}
    set pending [list $folder]
    while {[llength $pending]} {
        set pending [lassign $pending current]
        lappend found {*}[glob -nocomplain -types f -directory $current $card_name]
        lappend pending {*}[glob -nocomplain -types d -directory $current *]
    }
    if {![llength $found]} {
        Fail "the model bench left no $card_name under $folder"
    }
    if {[llength $found] > 1} {
        Fail "several $card_name under $folder: [join $found {, }]"
    }
    lindex $found 0
}

# A card file holds one .model card of urbswt_ladder named ladder, with
# continuation lines and comments, and nothing else.
proc ::records::check_card {path} {
    set cards 0
    set line_number 0
    foreach line [split [ReadFile $path] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.model\s+(\S+)\s+(\S+)} $line -> name type]} {
            if {$name ne "ladder" || $type ne "urbswt_ladder"} {
                Fail "$path:$line_number: card $name of $type, need ladder of urbswt_ladder"
            }
            incr cards
            continue
        }
        if {[string index $line 0] eq "+" && $cards} {
            continue
        }
        Fail "$path:$line_number: \"$line\" is not part of the model card"
    }
    if {$cards != 1} {
        Fail "$path: $cards model cards, need one"
    }
    return $path
}

# SWEEPS

proc ::records::deck {card vdd} {
    variable osdi
    variable sweep
    variable names
    set control [list "pre_osdi $osdi" "set wr_singlescale" "set wr_vecnames"]
    for {set code 0} {$code < 8} {incr code} {
        foreach bit {0 1 2} {
            lappend control "alter vtrim$bit dc=[expr {($code >> $bit) & 1 ? $vdd : 0}]"
        }
        foreach {state level} [list tx $vdd rx 0] {
            lappend control "alter vtxrx dc=$level" $sweep "wrdata ${state}_code$code.txt $names"
        }
    }
    join [list \
        "* ladder sweeps" \
        ".include \"$card\"" \
        "nswitch ant tx rx txrx trim0 trim1 trim2 vdd 0 ladder" \
        "vdd vdd 0 dc $vdd" \
        "vtxrx txrx 0 dc 0" \
        "vtrim0 trim0 0 dc 0" \
        "vtrim1 trim1 0 dc 0" \
        "vtrim2 trim2 0 dc 0" \
        "vant ant 0 dc 0 ac 1 portnum 1 z0 50" \
        "vtx tx 0 dc 0 portnum 2 z0 50" \
        "vrx rx 0 dc 0 portnum 3 z0 50" \
        ".control" {*}$control ".endc" ".end"] \n
}

# Run deck in folder on one thread. A non-zero exit or an error line in the
# log fails, since ngspice goes on after many errors and exits 0, and it
# ignores a misspelt parameter of a model card with only a warning.
proc ::records::ngspice {folder name text} {
    variable osdi
    if {![file isfile $osdi]} {
        Fail "no compiled model $osdi (make model)"
    }
    if {[auto_execok ngspice] eq {}} {
        Fail "ngspice is not installed"
    }
    file mkdir $folder
    WriteFile [file join $folder .spiceinit] "set num_threads=1\n"
    WriteFile [file join $folder $name.sp] $text\n
    set log [file join $folder $name.log]
    if {[catch {exec -ignorestderr sh -c "cd '$folder' && ngspice -b '$name.sp' > '$name.log' 2>&1"} message]} {
        Fail "ngspice failed ($message), see $log"
    }
    set faults {}
    foreach line [split [ReadFile $log] \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|error:|aborted|interrupted|timestep too small|no such vector|unknown (model|parameter)|no simulations run|can't find|cannot open|model issue|unrecognized parameter} $line]} {
            lappend faults [string trim $line]
        }
    }
    if {[llength $faults]} {
        Fail "ngspice: [join $faults {; }], see $log"
    }
    return $log
}

# FIGURES

# Worst loss, S11 and isolation over low to high, from both states. Port 1 is
# ANT, 2 TX and 3 RX, so the on port is 2 in transmit and 3 in receive.
proc ::records::figures {transmit receive low high} {
    set loss {}
    set match {}
    set isolation {}
    foreach {data on off} [list $transmit 3 6 $receive 6 3] {
        set frequencies [lsort -real [dict keys $data]]
        if {![llength $frequencies] || [lindex $frequencies 0] > $low && ![Near [lindex $frequencies 0] $low]
                || [lindex $frequencies end] < $high && ![Near [lindex $frequencies end] $high]} {
            Fail [format "the sweep does not cover %g to %g GHz" [expr {$low / 1e9}] [expr {$high / 1e9}]]
        }
        set count 0
        foreach frequency $frequencies {
            if {($frequency < $low && ![Near $frequency $low]) || ($frequency > $high && ![Near $frequency $high])} {
                continue
            }
            set matrix [dict get $data $frequency]
            lappend loss [expr {-[sparams::Db [lindex $matrix $on]]}]
            lappend isolation [expr {-[sparams::Db [lindex $matrix $off]]}]
            lappend match [sparams::Db [lindex $matrix 0]]
            incr count
        }
        if {$count < 2} {
            Fail [format "fewer than two points from %g to %g GHz" [expr {$low / 1e9}] [expr {$high / 1e9}]]
        }
    }
    dict create \
        loss [tcl::mathfunc::max {*}$loss] \
        s11 [tcl::mathfunc::max {*}$match] \
        isolation [tcl::mathfunc::min {*}$isolation]
}

# Figures of every code and band from the sweeps in folder
proc ::records::code_figures {folder} {
    variable bands
    set result {}
    for {set code 0} {$code < 8} {incr code} {
        set transmit [sparams::from_wrdata [file join $folder tx_code$code.txt]]
        set receive [sparams::from_wrdata [file join $folder rx_code$code.txt]]
        foreach band $bands {
            dict set result $code $band [figures $transmit $receive {*}$band]
        }
    }
    return $result
}

# One corner: the card, the sweeps and their figures
proc ::records::corner {card vdd folder} {
    file delete -force $folder
    check_card $card
    ngspice $folder ladder [deck [file normalize $card] $vdd]
    code_figures $folder
}

# DOCUMENT

proc ::records::Row {cells widths} {
    set line {}
    foreach cell $cells width $widths {
        append line [format "%-*s  " $width $cell]
    }
    string trimright $line
}

proc ::records::Rule {widths {character =}} {
    Row [lmap width $widths {string repeat $character $width}] $widths
}

proc ::records::table {figures} {
    variable bands
    set widths {4 9 9 9 9 9 9}
    set span [expr {3 * 9 + 2 * 2}]
    set lines [list [Rule $widths]]
    lappend lines [Row [list Band "0.1 to 5 GHz" "5 to 10 GHz"] [list 4 $span $span]]
    lappend lines [Row [list [string repeat - 4] [string repeat - $span] [string repeat - $span]] [list 4 $span $span]]
    lappend lines [Row {Code Loss S11 Isolation Loss S11 Isolation} $widths]
    lappend lines [Rule $widths]
    dict for {code by_band} $figures {
        set cells [list $code]
        foreach band $bands {
            set values [dict get $by_band $band]
            lappend cells [format %.2f [dict get $values loss]] [format %.1f [dict get $values s11]] \
                [format %.1f [dict get $values isolation]]
        }
        lappend lines [Row $cells $widths]
    }
    lappend lines [Rule $widths]
    join $lines \n
}

proc ::records::document {command results} {
    set lines [list ".. Generated by $command, do not edit." {}]
    lappend lines "Model records" "=============" {}
    lappend lines {*}[split [string trim {
We swept the Verilog-A ladder (model/urbswt.va) from 0.1 to 10 GHz in
25 MHz steps at every trim code in both states, with the model card named
under each corner. ``make records`` takes the cards that the model bench
writes at each corner. Each row gives the worst figure of the two states at
one code: the highest insertion loss to the on port, the highest S11 at the
antenna and the lowest isolation to the off port, all in dB. The band from 5
to 10 GHz lies beyond the one the line was designed for and reaches its
cutoff.

The ladder holds each cell's conductance and capacitance at their 2.4 GHz
values, where the model bench holds it to the transistors. The loss in the off
cells' gate and body resistors grows with frequency, so the ladder's loss
reads low above 2.4 GHz. At the code that the trim picks (3 at tt, 1 at both
ss corners and 6 at ff_hot) the worst loss from 0.1 to 5 GHz is 1.78, 2.01,
1.78 and 1.92 dB at tt, ss_hot, ss_cold and ff_hot for the transistors on
the whole extracted core with its wiring resistance (trim bench, ``signoff
run signoff/urbswt.toml``). That is 0.06 to 0.16 dB above the ladder's
figures below, and the transistors' isolation is within 0.2 dB of the
ladder's. The trim bits are measured one at a time, and at tt they add 22.0,
53.3 and 105.3 fF at J (model bench). The jnode bench at tt (``signoff sim
signoff/urbswt.toml jnode --corner tt --samples 0``) gives the core 481.9 fF
at J at code 0 and 649.8 fF at code 7, a rise of 167.9 fF against 180.6 fF
for the three bits added up. Codes with more than one bit set therefore carry
up to about 13 fF too many at J in the ladder.
    }] \n] {}
    foreach {name result} $results {
        lappend lines $name [string repeat - [string length $name]] {}
        if {[dict get $result status] eq "failed"} {
            lappend lines "Failed: [dict get $result reason]" {}
            continue
        }
        lappend lines "Card: ``[dict get $result card]``, supply [dict get $result vdd] V." {}
        lappend lines [table [dict get $result figures]] {}
    }
    string map [list $::records::root/ {}] [join $lines \n]
}

# MAIN

proc ::records::usage {} {
    Fail "usage: tclsh model/records.tcl ?-cards FOLDER? ?-work FOLDER? ?-out FILE?"
}

# Without -cards, each corner runs the model bench with signoff sim into
# work/CORNER. With -cards, each corner's card is taken from under
# FOLDER/CORNER, as that bench left it, and nothing is run but ngspice.
proc ::records::main {arguments} {
    variable root
    variable config
    variable corners_file
    variable signoff
    variable bench
    set options [dict create -cards {} -work [file join $root build records] -out [file join $root doc records.rst]]
    if {[llength $arguments] % 2} {
        usage
    }
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            usage
        }
        dict set options $option $value
    }
    set work [file normalize [dict get $options -work]]
    set cards [dict get $options -cards]
    set command [string trim "tclsh model/records.tcl $arguments"]

    set results {}
    set failed 0
    foreach {name vdd} [corners $corners_file] {
        puts "records: $name"
        try {
            if {$cards eq {}} {
                set out [file join $work $name]
                set log [file join $work $name.log]
                file delete -force $out
                file mkdir $work
                set run [list $signoff sim $config $bench --corner $name --samples 0 --out $out]
                if {[catch {exec -ignorestderr sh -c "cd '$root' && [join $run] > '$log' 2>&1"} message]} {
                    Fail "[join $run] failed: [LastLine $log]"
                }
                set card [find_card $out]
            } else {
                set card [find_card [file join $cards $name]]
            }
            set figures [corner $card $vdd [file join $work sweeps $name]]
            lappend results $name [dict create status done card $card vdd $vdd figures $figures]
        } on error message {
            puts stderr "records: $name failed: $message"
            lappend results $name [dict create status failed reason $message]
            incr failed
        }
    }
    WriteFile [dict get $options -out] [document $command $results]\n
    puts "records: wrote [dict get $options -out], $failed of [expr {[llength $results] / 2}] corners failed"
    expr {$failed > 0}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::records::main $argv} status]} {
        puts stderr "records: $status"
        exit 1
    }
    exit $status
}
