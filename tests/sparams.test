package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root trim trim.tcl]
source [file join $root benches sparams.tcl]
set cases [file join $here cases sparams]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sparams-test-[pid]]
file mkdir $scratch

# HELPERS

# A sweep from magnitudes, one row of {S11 S21 S31} a frequency, all real
proc sweep {rows} {
    set data [dict create]
    foreach {frequency s11 s21 s31} $rows {
        set matrix {}
        foreach value [list $s11 $s21 $s31 $s21 0.1 0.01 $s31 0.01 0.1] {
            lappend matrix [list $value 0.0]
        }
        dict set data $frequency $matrix
    }
    return $data
}

proc rounded {figures} {
    dict map {name value} $figures {format %.3f $value}
}

proc db {magnitude} {
    format %.3f [expr {20 * log10($magnitude)}]
}

proc loss {magnitude} {
    format %.3f [expr {-20 * log10($magnitude)}]
}

# FIGURES
# Transmit reads S21 as loss and S31 as isolation, receive the other way round.

set transmit [sweep {0.1e9 0.1 0.9 0.01  2e9 0.2 0.8 0.02  5e9 0.3 0.85 0.05}]
set receive [sweep {0.1e9 0.05 0.01 0.95  2e9 0.1 0.03 0.7  5e9 0.25 0.04 0.9}]

test figures-known-1 {worst loss in receive, worst isolation and match in transmit} -body {
    rounded [sparams::figures $transmit $receive]
} -result [list il_max_db [loss 0.7] iso_min_db [loss 0.05] s11_max_db [db 0.3] il_5ghz_db [loss 0.85]]

test figures-known-2 {states given the other way round} -body {
    rounded [sparams::figures $receive $transmit]
} -result [list il_max_db [loss 0.01] iso_min_db [loss 0.95] s11_max_db [db 0.3] il_5ghz_db [loss 0.04]]

test figures-worst-transmit {worst loss in transmit} -body {
    set worse [sweep {0.1e9 0.1 0.5 0.01  2e9 0.2 0.8 0.02  5e9 0.3 0.85 0.05}]
    dict get [rounded [sparams::figures $worse $receive]] il_max_db
} -result [loss 0.5]

test figures-5ghz-receive {5 GHz loss worst in receive} -body {
    set worse [sweep {0.1e9 0.05 0.01 0.95  2e9 0.1 0.03 0.7  5e9 0.25 0.04 0.6}]
    dict get [rounded [sparams::figures $transmit $worse]] il_5ghz_db
} -result [loss 0.6]

test figures-match-receive {match worst in receive} -body {
    set worse [sweep {0.1e9 0.4 0.01 0.95  2e9 0.1 0.03 0.7  5e9 0.25 0.04 0.9}]
    dict get [rounded [sparams::figures $transmit $worse]] s11_max_db
} -result [db 0.4]

test figures-complex {magnitude, not the real part} -body {
    set data $transmit
    dict set data 2e9 [lreplace [dict get $data 2e9] 3 3 {0.0 -0.5}]
    dict get [rounded [sparams::figures $data $receive]] il_max_db
} -result [loss 0.5]

test figures-short-band {a sweep that stops short of 5 GHz fails} -body {
    sparams::figures [sweep {0.1e9 0.1 0.9 0.01  4.9e9 0.2 0.8 0.02}] $receive
} -returnCodes error -match glob -result {*does not run from 0.1 to 5 GHz*}

test figures-late-start {a sweep that starts above 0.1 GHz fails} -body {
    sparams::figures $transmit [sweep {0.2e9 0.1 0.9 0.01  5e9 0.2 0.8 0.02}]
} -returnCodes error -match glob -result {*does not run from 0.1 to 5 GHz*}

# WRDATA

test wrdata-known {columns land in their matrix places} -body {
    set data [sparams::from_wrdata [file join $cases sweep.txt]]
    list [dict keys $data] [lindex [dict get $data 5000000000.0] 0] [lindex [dict get $data 5000000000.0] 3] [lindex [dict get $data 5000000000.0] 6]
} -result {{100000000.0 5000000000.0} {0.0 -0.2} {0.0 0.8} {-0.03 0.0}}

test wrdata-figures {figures from the file} -body {
    set data [sparams::from_wrdata [file join $cases sweep.txt]]
    rounded [sparams::figures $data $data]
} -result [list il_max_db [loss 0.01] iso_min_db [loss 0.9] s11_max_db [db 0.2] il_5ghz_db [loss 0.03]]

test wrdata-garbled {a garbled number fails} -body {
    sparams::from_wrdata [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt:3: bad number*}

test wrdata-short {a short row fails} -body {
    sparams::from_wrdata [file join $cases short.txt]
} -returnCodes error -match glob -result {*short.txt:3: 18 values, need 19*}

test wrdata-header {columns in the wrong order fail} -body {
    sparams::from_wrdata [file join $cases header.txt]
} -returnCodes error -match glob -result {*header is not frequency and the nine S parameters*}

test wrdata-missing {a missing file fails} -body {
    sparams::from_wrdata [file join $cases absent.txt]
} -returnCodes error -match glob -result {*absent.txt: cannot open*}

# TOUCHSTONE

test touchstone-round-trip {the trim reads back what the bench writes} -body {
    set path [file join $scratch tx_code4.s3p]
    sparams::write_touchstone [sparams::from_wrdata [file join $cases sweep.txt]] $path
    set data [trim::read_touchstone $path]
    list [format %.3f [trim::s11_db $data 5e9]] [lindex [dict get $data 5000000000.0] 3]
} -result [list [db 0.2] {0.0 0.8}]

file delete -force $scratch
cleanupTests
