package require Tcl 8.6

namespace eval ::trim {
    namespace export read_touchstone s11_db choose

    variable frequencies {1e9 3e9 5e9}
    variable default_code 4
    variable states {tx rx}
    variable unit_scale {hz 1.0 khz 1e3 mhz 1e6 ghz 1e9}

    # Codes whose worst S11 lies this close count as a tie, so that rounding in
    # the file formats cannot decide the code.
    variable tie_db 1e-9

    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# HELPERS

proc ::trim::IsNumber {text} {
    variable number_pattern
    regexp $number_pattern $text
}

# Convert with scan, because expr reads a leading zero as an octal integer.
proc ::trim::ToDouble {text} {
    scan $text %g
}

proc ::trim::FormatFrequency {hz} {
    format "%.9g GHz" [expr {$hz / 1e9}]
}

proc ::trim::Fail {kind message} {
    throw [list TRIM $kind] $message
}

# TOUCHSTONE

proc ::trim::ParseOption {path line_number line} {
    set where "$path:$line_number"
    set tokens [regexp -all -inline {\S+} [string range $line 1 end]]
    set option [dict create]
    for {set index 0} {$index < [llength $tokens]} {incr index} {
        set token [lindex $tokens $index]
        set value [string tolower $token]
        switch -- $value {
            hz - khz - mhz - ghz {
                set key unit
            }
            s {
                set key parameter
            }
            y - z - h - g {
                Fail OPTION "$where: option line gives $token parameters, need S"
            }
            ri - ma - db {
                set key format
            }
            r {
                set key resistance
                incr index
                set value [lindex $tokens $index]
                if {![IsNumber $value]} {
                    Fail OPTION "$where: option line has R without a number"
                }
                set value [ToDouble $value]
            }
            default {
                Fail OPTION "$where: option line has unknown field \"$token\""
            }
        }
        if {[dict exists $option $key]} {
            Fail OPTION "$where: option line gives the $key twice"
        }
        dict set option $key $value
    }
    foreach {key label} {
        unit "frequency unit (Hz, kHz, MHz or GHz)"
        parameter "parameter type S"
        format "format (RI, MA or DB)"
        resistance "reference impedance (R 50)"
    } {
        if {![dict exists $option $key]} {
            Fail OPTION "$where: option line has no $label"
        }
    }
    if {[dict get $option resistance] != 50} {
        Fail OPTION "$where: reference impedance is [format %g [dict get $option resistance]] ohm, need 50"
    }
    return $option
}

proc ::trim::ToComplex {format first second} {
    switch -- $format {
        ri {
            return [list $first $second]
        }
        ma {
            set magnitude $first
        }
        db {
            set magnitude [expr {10.0 ** ($first / 20.0)}]
        }
    }
    set angle [expr {$second * acos(-1.0) / 180.0}]
    list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]
}

proc ::trim::read_touchstone {path} {
    variable unit_scale

    set suffix [file extension $path]
    if {[regexp -nocase {^\.s([0-9]+)p$} $suffix -> ports]} {
        if {$ports != 3} {
            Fail PORTS "$path: suffix $suffix gives $ports ports, the switch has 3"
        }
    } else {
        Fail NAME "$path: not a Touchstone .s3p file"
    }
    if {![file isfile $path]} {
        Fail MISSING "$path: no such file"
    }
    if {[catch {open $path r} channel]} {
        Fail MISSING "$path: cannot open: $channel"
    }
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    # LINES TO BLOCKS
    # A frequency line holds the frequency and whole complex pairs, so a line
    # with an odd count of values starts a block and an even line continues it.
    set option {}
    set blocks {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set where "$path:$line_number"
        set line [string trim [lindex [split $line !] 0]]
        if {$line eq ""} {
            continue
        }
        switch -glob -- $line {
            {#*} {
                if {[llength $blocks]} {
                    Fail OPTION "$where: option line after the data"
                }
                if {[llength $option]} {
                    Fail OPTION "$where: second option line"
                }
                set option [ParseOption $path $line_number $line]
                continue
            }
            {\[*} {
                Fail FORMAT "$where: Touchstone 2 keyword $line is not supported"
            }
        }
        if {![llength $option]} {
            Fail OPTION "$where: data before the option line"
        }
        set values {}
        foreach token [regexp -all -inline {\S+} $line] {
            if {![IsNumber $token]} {
                Fail NUMBER "$where: bad number \"$token\""
            }
            lappend values [ToDouble $token]
        }
        if {[llength $values] % 2 == 1} {
            lappend blocks [list $line_number $values]
        } elseif {![llength $blocks]} {
            Fail DATA "$where: data line without a frequency"
        } else {
            lset blocks end 1 [concat [lindex $blocks end 1] $values]
        }
    }
    if {![llength $option]} {
        Fail OPTION "$path: no option line"
    }
    if {![llength $blocks]} {
        Fail DATA "$path: no frequency points"
    }

    # PORT COUNT
    set counts [lsort -unique [lmap block $blocks {llength [lindex $block 1]}]]
    if {[llength $blocks] > 1 && [llength $counts] == 1 && $counts != 19} {
        set pairs [expr {($counts - 1) / 2}]
        set ports [expr {int(round(sqrt($pairs)))}]
        if {$ports * $ports == $pairs} {
            Fail PORTS "$path: every frequency has $pairs complex values, as in a $ports-port file, the switch has 3 ports"
        }
    }

    # BLOCKS TO MATRICES
    set format [dict get $option format]
    set scale [dict get $unit_scale [dict get $option unit]]
    set data [dict create]
    set previous {}
    foreach block $blocks {
        lassign $block line_number values
        set where "$path:$line_number"
        set pairs [expr {([llength $values] - 1) / 2}]
        if {$pairs < 9} {
            Fail DATA "$where: truncated frequency block, $pairs of 9 complex values"
        }
        if {$pairs > 9} {
            Fail DATA "$where: frequency block has $pairs complex values, a 3-port block has 9"
        }
        set frequency [lindex $values 0]
        if {$frequency < 0} {
            Fail DATA "$where: negative frequency [format %.10g $frequency]"
        }
        if {$previous ne {} && $frequency <= $previous} {
            Fail DATA "$where: frequency [format %.10g $frequency] does not increase (previous [format %.10g $previous])"
        }
        set previous $frequency
        set matrix {}
        foreach {first second} [lrange $values 1 end] {
            lappend matrix [ToComplex $format $first $second]
        }
        dict set data [expr {double($frequency * $scale)}] $matrix
    }
    return $data
}

# S11

proc ::trim::s11_db {data frequency} {
    if {![IsNumber $frequency]} {
        Fail FREQUENCY "bad frequency \"$frequency\""
    }
    set target [ToDouble $frequency]
    foreach hz [dict keys $data] {
        if {abs($hz - $target) <= 1e-6 * abs($target)} {
            lassign [lindex [dict get $data $hz] 0] real imaginary
            return [expr {20.0 * log10(hypot($real, $imaginary))}]
        }
    }
    Fail FREQUENCY "no point at [FormatFrequency $target]"
}

# TRIM CODE

proc ::trim::choose {files} {
    variable frequencies
    variable default_code
    variable states
    variable tie_db

    if {![llength $files]} {
        Fail INPUT "no files given"
    }

    # FILE NAMES
    set paths [dict create]
    foreach path $files {
        if {![regexp {^(tx|rx)_code([0-7])\.s3p$} [file tail $path] -> state code]} {
            Fail NAME "$path: name is not tx_code<N>.s3p or rx_code<N>.s3p with N from 0 to 7"
        }
        if {[dict exists $paths $code $state]} {
            Fail INPUT "two $state files for code $code: [dict get $paths $code $state] and $path"
        }
        dict set paths $code $state $path
    }
    set codes [lsort -integer [dict keys $paths]]
    foreach code $codes {
        foreach state $states {
            if {![dict exists $paths $code $state]} {
                Fail INPUT "code $code has no $state file"
            }
        }
    }
    if {![dict exists $paths $default_code]} {
        Fail INPUT "no files for code $default_code, the untrimmed default"
    }

    # WORST S11 PER CODE
    set worst [dict create]
    foreach code $codes {
        set values {}
        foreach state $states {
            set path [dict get $paths $code $state]
            set data [read_touchstone $path]
            foreach frequency $frequencies {
                try {
                    lappend values [s11_db $data $frequency]
                } trap {TRIM FREQUENCY} message {
                    Fail FREQUENCY "$path: $message"
                }
            }
        }
        dict set worst $code [tcl::mathfunc::max {*}$values]
    }

    # LOWEST CODE AT THE BEST VALUE
    set best [tcl::mathfunc::min {*}[dict values $worst]]
    foreach code $codes {
        if {[dict get $worst $code] <= $best + $tie_db} {
            break
        }
    }
    dict create \
        code $code \
        s11_code4_db [dict get $worst $default_code] \
        s11_trim_db [dict get $worst $code] \
        worst $worst
}

# COMMAND

proc ::trim::main {arguments} {
    if {![llength $arguments]} {
        Fail USAGE "usage: tclsh trim/trim.tcl FILE..."
    }
    set result [choose $arguments]
    puts "trim_code = [dict get $result code]"
    puts [format "s11_code4_db = %.4f" [dict get $result s11_code4_db]]
    puts [format "s11_trim_db = %.4f" [dict get $result s11_trim_db]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::trim::main $argv} message]} {
        puts stderr "trim: $message"
        exit 1
    }
    exit 0
}
