package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root trim trim.tcl]
set cases [file join $here cases trim]
source $script

# Keep scratch files out of the work tree.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] trim-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# HELPERS

proc case {args} {
    file join $::cases {*}$args
}

# Files of one case set, optionally only some codes, in name order
proc case_files {set {codes {}}} {
    set files {}
    foreach path [lsort [glob -directory [case $set] *_code?.s3p]] {
        regexp {_code([0-7])\.s3p$} $path -> code
        if {![llength $codes] || $code in $codes} {
            lappend files $path
        }
    }
    return $files
}

proc shuffle {items seed} {
    expr {srand($seed)}
    set result {}
    while {[llength $items]} {
        set index [expr {int(rand() * [llength $items])}]
        lappend result [lindex $items $index]
        set items [lreplace $items $index $index]
    }
    return $result
}

# Element by element, numbers within the tolerance and anything else equal
proc within {tolerance expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected have $actual {
        if {[llength $want] > 1 || [llength $have] > 1} {
            if {![within $tolerance $want $have]} {
                return 0
            }
        } elseif {[string is double -strict $want] && [string is double -strict $have]} {
            if {abs($want - $have) > $tolerance} {
                return 0
            }
        } elseif {$want ne $have} {
            return 0
        }
    }
    return 1
}
customMatch db [list within 0.01]
customMatch close [list within 1e-6]

proc s11_table {path frequencies} {
    set data [trim::read_touchstone $path]
    lmap frequency $frequencies {trim::s11_db $data $frequency}
}

# Worst S11 per code over the given states and frequencies, then the best code
proc best_code {set states frequencies} {
    set worst {}
    foreach path [case_files $set] {
        regexp {(tx|rx)_code([0-7])\.s3p$} $path -> state code
        if {$state ni $states} {
            continue
        }
        foreach value [s11_table $path $frequencies] {
            if {![dict exists $worst $code] || $value > [dict get $worst $code]} {
                dict set worst $code $value
            }
        }
    }
    set best {}
    foreach code [lsort -integer [dict keys $worst]] {
        if {$best eq {} || [dict get $worst $code] < [dict get $worst $best]} {
            set best $code
        }
    }
    return $best
}

# Status, stdout and stderr of the command
proc run_trim {args} {
    set errors [makeFile {} trim.stderr]
    set status 0
    if {[catch {exec [info nameofexecutable] {*}$args 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set channel [open $errors r]
    set stderr [string trimright [read $channel] \n]
    close $channel
    list $status $output $stderr
}

# TOUCHSTONE READER

test read-1.1 {frequencies in Hz, in file order} -body {
    dict keys [trim::read_touchstone [case known tx_code5.s3p]]
} -match close -result {1e9 2e9 3e9 5e9}

test read-1.2 {nine complex values per frequency} -body {
    set data [trim::read_touchstone [case known tx_code5.s3p]]
    lmap matrix [dict values $data] {
        list [llength $matrix] [lsort -unique [lmap value $matrix {llength $value}]]
    }
} -result {{9 2} {9 2} {9 2} {9 2}}

test read-1.3 {matrix is row-major} -body {
    set matrix [dict get [trim::read_touchstone [case known tx_code5.s3p]] 1000000000.0]
    list [lindex $matrix 0] [lindex $matrix 1] [lindex $matrix 2] \
        [lindex $matrix 3] [lindex $matrix 6] [lindex $matrix 8]
} -match close -result {{-0.15 0.2} {0.85 -0.3} {0.02 -0.025} {0.86 -0.31} {0.021 -0.024} {0.6 0.55}}

test read-1.4 {MA converts to the same real and imaginary parts} -body {
    set ma [trim::read_touchstone [case known_ma tx_code5.s3p]]
    list [dict keys $ma] [dict values $ma]
} -match close -result [list {1e9 2e9 3e9 5e9} [dict values [trim::read_touchstone [case known tx_code5.s3p]]]]

test read-1.5 {DB converts to the same real and imaginary parts} -body {
    set db [trim::read_touchstone [case known_db rx_code4.s3p]]
    list [dict keys $db] [dict values $db]
} -match close -result [list {1e9 2e9 3e9 5e9} [dict values [trim::read_touchstone [case known rx_code4.s3p]]]]

test read-1.6 {Hz file gives the same data as the GHz file} -body {
    expr {[trim::read_touchstone [case known_hz tx_code6.s3p]] eq [trim::read_touchstone [case known tx_code6.s3p]]}
} -result 1

test read-1.7 {MHz with a lower-case option line} -body {
    expr {[trim::read_touchstone [case units tx_code4_mhz.s3p]] eq [trim::read_touchstone [case known tx_code4.s3p]]}
} -result 1

test read-1.8 {kHz with an upper-case option line} -body {
    expr {[trim::read_touchstone [case units tx_code4_khz.s3p]] eq [trim::read_touchstone [case known tx_code4.s3p]]}
} -result 1

test read-1.9 {values wrapped over lines in other ways, with comments} -body {
    expr {[trim::read_touchstone [case wrapped tx_code5.s3p]] eq [trim::read_touchstone [case known tx_code5.s3p]]}
} -result 1

# TOUCHSTONE ERRORS

test read-2.1 {missing file} -body {
    trim::read_touchstone [case absent tx_code4.s3p]
} -returnCodes error -match glob -result {*absent/tx_code4.s3p: no such file}

test read-2.2 {no option line} -body {
    trim::read_touchstone [case bad no_option.s3p]
} -returnCodes error -match glob -result {*no_option.s3p:2: data before the option line}

test read-2.3 {unknown format in the option line} -body {
    trim::read_touchstone [case bad bad_format.s3p]
} -returnCodes error -match glob -result {*bad_format.s3p:2: option line has unknown field "RX"}

test read-2.4 {option line without the reference impedance} -body {
    trim::read_touchstone [case bad no_resistance.s3p]
} -returnCodes error -match glob -result {*no_resistance.s3p:2: option line has no reference impedance*}

test read-2.5 {Z parameters} -body {
    trim::read_touchstone [case bad z_parameters.s3p]
} -returnCodes error -match glob -result {*z_parameters.s3p:2: option line gives Z parameters, need S}

test read-2.6 {reference impedance other than 50 ohm} -body {
    trim::read_touchstone [case bad r75.s3p]
} -returnCodes error -match glob -result {*r75.s3p:2: reference impedance is 75 ohm, need 50}

test read-2.7 {last frequency block truncated} -body {
    trim::read_touchstone [case bad truncated_end.s3p]
} -returnCodes error -match glob -result {*truncated_end.s3p:9: truncated frequency block, 8 of 9 complex values}

test read-2.8 {middle frequency block truncated} -body {
    trim::read_touchstone [case bad truncated_middle.s3p]
} -returnCodes error -match glob -result {*truncated_middle.s3p:6: truncated frequency block, 6 of 9 complex values}

test read-2.9 {file cut inside a complex pair} -body {
    trim::read_touchstone [case bad truncated_cut.s3p]
} -returnCodes error -match glob -result {*truncated_cut.s3p:9: truncated frequency block*}

test read-2.10 {garbled number} -body {
    trim::read_touchstone [case bad garbled.s3p]
} -returnCodes error -match glob -result {*garbled.s3p:7: bad number "0.6O"}

test read-2.11 {frequency that does not increase} -body {
    trim::read_touchstone [case bad nonincreasing.s3p]
} -returnCodes error -match glob -result {*nonincreasing.s3p:9: frequency 3 does not increase (previous 5)}

test read-2.12 {two-port suffix} -body {
    trim::read_touchstone [case bad twoport.s2p]
} -returnCodes error -match glob -result {*twoport.s2p: suffix .s2p gives 2 ports, the switch has 3}

test read-2.13 {two-port data under a three-port suffix} -body {
    trim::read_touchstone [case bad twoport_data.s3p]
} -returnCodes error -match glob -result {*twoport_data.s3p: every frequency has 4 complex values, as in a 2-port file*}

test read-2.14 {option line and no data} -body {
    trim::read_touchstone [case bad no_data.s3p]
} -returnCodes error -match glob -result {*no_data.s3p: no frequency points}

test read-2.15 {Touchstone 2 keywords} -body {
    trim::read_touchstone [case bad version2.s3p]
} -returnCodes error -match glob -result {*version2.s3p:1: Touchstone 2 keyword*not supported}

# S11 KNOWN ANSWERS
# Magnitudes 0.1, 0.15, 0.2, 0.25, 0.3, 0.32, 0.4 and 0.5 at 1, 3 and 5 GHz

foreach {name expected} {
    tx_code3 {-20.0000 -20.0000  -7.9588}
    rx_code3 {-13.9794 -16.4782 -20.0000}
    tx_code4 {-13.9794 -10.4576 -12.0412}
    rx_code4 {-13.9794  -6.0206 -10.4576}
    tx_code5 {-12.0412 -20.0000 -20.0000}
    rx_code5 {-20.0000 -13.9794 -16.4782}
    tx_code6 {-20.0000 -20.0000 -20.0000}
    rx_code6 {-16.4782 -13.9794  -9.8970}
} {
    test s11-1.$name "S11 of $name at 1, 3 and 5 GHz" -body {
        s11_table [case known $name.s3p] {1e9 3e9 5e9}
    } -match db -result $expected
}

test s11-2.1 {S11 at the point outside the trim frequencies} -body {
    trim::s11_db [trim::read_touchstone [case known tx_code5.s3p]] 2e9
} -match db -result -0.9151

test s11-2.2 {frequency within 1 ppm matches} -body {
    trim::s11_db [trim::read_touchstone [case known rx_code4.s3p]] 3.0000029e9
} -match db -result -6.0206

test s11-2.3 {frequency 10 ppm away is missing} -body {
    trim::s11_db [trim::read_touchstone [case known rx_code4.s3p]] 3.00003e9
} -returnCodes error -result {no point at 3.00003 GHz}

test s11-2.4 {frequency not in the file} -body {
    trim::s11_db [trim::read_touchstone [case missing_3ghz rx_code4.s3p]] 3e9
} -returnCodes error -result {no point at 3 GHz}

test s11-2.5 {frequency that is not a number} -body {
    trim::s11_db [trim::read_touchstone [case known rx_code4.s3p]] 3GHz
} -returnCodes error -result {bad frequency "3GHz"}

# CASE STRENGTH
# A procedure that looks at one state only, or at every frequency in the file,
# must pick another code than the right one, 5.

test strength-1.1 {transmit state alone picks code 6} -body {
    best_code known tx {1e9 3e9 5e9}
} -result 6

test strength-1.2 {receive state alone picks code 3} -body {
    best_code known rx {1e9 3e9 5e9}
} -result 3

test strength-1.3 {adding 2 GHz picks code 6} -body {
    best_code known {tx rx} {1e9 2e9 3e9 5e9}
} -result 6

test strength-1.4 {both states at 1, 3 and 5 GHz pick code 5} -body {
    best_code known {tx rx} {1e9 3e9 5e9}
} -result 5

# CHOICE

test choose-1.1 {known set} -body {
    set result [trim::choose [case_files known]]
    list [dict get $result code] [dict get $result s11_code4_db] [dict get $result s11_trim_db]
} -match db -result {5 -6.0206 -12.0412}

test choose-1.2 {worst S11 per code} -body {
    dict get [trim::choose [case_files known]] worst
} -match db -result {3 -7.9588 4 -6.0206 5 -12.0412 6 -9.8970}

test choose-1.3 {files in reverse order} -body {
    expr {[trim::choose [lreverse [case_files known]]] eq [trim::choose [case_files known]]}
} -result 1

test choose-1.4 {files shuffled} -body {
    set reference [trim::choose [case_files known]]
    lsort -unique [lmap seed {1 2 3 4 5 6 7 8 9 10} {
        expr {[trim::choose [shuffle [case_files known] $seed]] eq $reference}
    }]
} -result 1

test choose-1.5 {MA set gives the same answer} -body {
    set ma [trim::choose [case_files known_ma]]
    list [dict get $ma code] [dict get $ma s11_code4_db] [dict get $ma s11_trim_db] [dict get $ma worst]
} -match close -result [list 5 -6.020599913279624 -12.041199826559248 {3 -7.958800173440752 4 -6.020599913279624 5 -12.041199826559248 6 -9.89700043360188}]

test choose-1.6 {DB set gives the same answer} -body {
    set db [trim::choose [case_files known_db]]
    list [dict get $db code] [dict get $db s11_code4_db] [dict get $db s11_trim_db] [dict get $db worst]
} -match close -result [list 5 -6.020599913279624 -12.041199826559248 {3 -7.958800173440752 4 -6.020599913279624 5 -12.041199826559248 6 -9.89700043360188}]

test choose-1.7 {Hz set gives the same answer} -body {
    expr {[trim::choose [case_files known_hz]] eq [trim::choose [case_files known]]}
} -result 1

test choose-1.8 {wrapped file gives the same answer} -body {
    set files [lsearch -all -inline -not [case_files known] *tx_code5.s3p]
    lappend files [case wrapped tx_code5.s3p]
    expr {[trim::choose $files] eq [trim::choose [case_files known]]}
} -result 1

test choose-2.1 {codes 3 and 4 pick 3} -body {
    dict get [trim::choose [case_files known {3 4}]] code
} -result 3

test choose-2.2 {codes 4 and 6 pick 6} -body {
    dict get [trim::choose [case_files known {4 6}]] code
} -result 6

test choose-2.3 {code 4 alone stays at 4} -body {
    set result [trim::choose [case_files known 4]]
    list [dict get $result code] [dict get $result s11_code4_db] [dict get $result s11_trim_db]
} -match db -result {4 -6.0206 -6.0206}

test choose-3.1 {tie between codes 2 and 6 picks 2} -body {
    set result [trim::choose [case_files tie]]
    list [dict get $result code] [dict get $result s11_code4_db] [dict get $result s11_trim_db]
} -match db -result {2 -7.9588 -13.9794}

test choose-3.2 {tied codes have the same worst S11} -body {
    set worst [dict get [trim::choose [case_files tie]] worst]
    expr {abs([dict get $worst 2] - [dict get $worst 6]) < 1e-9}
} -result 1

test choose-3.3 {tie picks 2 in any file order} -body {
    lsort -unique [lmap seed {1 2 3 4 5 6 7 8 9 10} {
        dict get [trim::choose [shuffle [case_files tie] $seed]] code
    }]
} -result 2

test choose-3.4 {tie picks 2 with code 6 first} -body {
    dict get [trim::choose [lreverse [case_files tie]]] code
} -result 2

# CHOICE ERRORS

test choose-4.1 {code with the transmit file only} -body {
    trim::choose [concat [case_files known 4] [case known tx_code3.s3p]]
} -returnCodes error -result {code 3 has no rx file}

test choose-4.2 {code with the receive file only} -body {
    trim::choose [concat [case known rx_code6.s3p] [case_files known 4]]
} -returnCodes error -result {code 6 has no tx file}

test choose-4.3 {no code 4} -body {
    trim::choose [case_files known {3 5 6}]
} -returnCodes error -result {no files for code 4, the untrimmed default}

test choose-4.4 {same file twice} -body {
    trim::choose [concat [case_files known 4] [case known tx_code4.s3p]]
} -returnCodes error -match glob -result {two tx files for code 4: *known/tx_code4.s3p and *known/tx_code4.s3p}

test choose-4.5 {file name without state and code} -body {
    trim::choose [concat [case_files known 4] [case bad garbled.s3p]]
} -returnCodes error -match glob -result {*garbled.s3p: name is not tx_code<N>.s3p or rx_code<N>.s3p*}

test choose-4.6 {code outside 0 to 7} -body {
    trim::choose [list [case known tx_code4.s3p] [case known rx_code4.s3p] /data/tx_code8.s3p]
} -returnCodes error -match glob -result {/data/tx_code8.s3p: name is not*}

test choose-4.7 {trim frequency missing in one file} -body {
    trim::choose [case_files missing_3ghz]
} -returnCodes error -match glob -result {*missing_3ghz/rx_code4.s3p: no point at 3 GHz}

test choose-4.8 {bad file in the set} -body {
    set directory [makeDirectory truncated]
    file copy -force [case bad truncated_end.s3p] [file join $directory rx_code4.s3p]
    trim::choose [list [case known tx_code4.s3p] [file join $directory rx_code4.s3p]]
} -cleanup {
    removeDirectory truncated
} -returnCodes error -match glob -result {*truncated/rx_code4.s3p:9: truncated frequency block, 8 of 9 complex values}

test choose-4.9 {missing file in the set} -body {
    trim::choose [list [case known tx_code4.s3p] [case absent rx_code4.s3p]]
} -returnCodes error -match glob -result {*absent/rx_code4.s3p: no such file}

test choose-4.10 {no files} -body {
    trim::choose {}
} -returnCodes error -result {no files given}

# COMMAND

test command-1.1 {known set from the repository root} -setup {
    set saved [pwd]
    cd $root
} -body {
    run_trim trim/trim.tcl {*}[lmap path [case_files known] {
        string range $path [string length $root/] end
    }]
} -cleanup {
    cd $saved
} -result [list 0 "trim_code = 5\ns11_code4_db = -6.0206\ns11_trim_db = -12.0412" {}]

test command-1.2 {tie set, shuffled, with an absolute script path} -body {
    run_trim $script {*}[shuffle [case_files tie] 3]
} -result [list 0 "trim_code = 2\ns11_code4_db = -7.9588\ns11_trim_db = -13.9794" {}]

test command-2.1 {bad file} -body {
    set directory [makeDirectory garbled]
    file copy -force [case bad garbled.s3p] [file join $directory rx_code4.s3p]
    run_trim $script [case known tx_code4.s3p] [file join $directory rx_code4.s3p]
} -cleanup {
    removeDirectory garbled
} -match glob -result {1 {} {trim: *garbled/rx_code4.s3p:7: bad number "0.6O"}}

test command-2.2 {code with one state only} -body {
    run_trim $script {*}[case_files known 4] [case known rx_code5.s3p]
} -result {1 {} {trim: code 5 has no tx file}}

test command-2.3 {no code 4} -body {
    run_trim $script {*}[case_files known {5 6}]
} -result {1 {} {trim: no files for code 4, the untrimmed default}}

test command-2.4 {trim frequency missing} -body {
    run_trim $script {*}[case_files missing_3ghz]
} -match glob -result {1 {} {trim: *missing_3ghz/rx_code4.s3p: no point at 3 GHz}}

test command-2.5 {no arguments} -body {
    run_trim $script
} -result {1 {} {trim: usage: tclsh trim/trim.tcl FILE...}}

test command-3.1 {sourcing defines the procedures and prints nothing} -body {
    set probe [makeFile [join [list \
        [list source $script] \
        {puts [lmap name {read_touchstone s11_db choose} {llength [info commands ::trim::$name]}]} \
    ] \n] probe.tcl]
    run_trim $probe
} -cleanup {
    removeFile probe.tcl
} -result {0 {1 1 1} {}}

cleanupTests
file delete -force $scratch
