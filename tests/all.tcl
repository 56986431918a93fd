set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# Run each test file in its own tclsh and add up its tcltest summary. A test
# file without a summary or with an error exit counts as one failure, and a
# skipped test counts as a failure, because it did not run.
set files [lsort [glob -nocomplain -directory $here *.test]]
if {![llength $files]} {
    puts "no test files in $here"
}
foreach file $files {
    set name [file tail $file]
    set summary {}
    set channel [open |[list [info nameofexecutable] $file {*}$argv 2>@1] r]
    while {[gets $channel line] >= 0} {
        puts $line
        if {[regexp {^[^:]+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)} $line -> total pass skip fail]} {
            set summary [list $pass $skip $fail]
        }
    }
    if {[catch {close $channel} message]} {
        puts "$name: exited with an error: $message"
        incr failed
    }
    if {![llength $summary]} {
        puts "$name: no tcltest summary"
        incr failed
        continue
    }
    lassign $summary pass skip fail
    if {$skip > 0} {
        puts "$name: $skip tests skipped"
    }
    incr passed $pass
    incr failed [expr {$skip + $fail}]
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
