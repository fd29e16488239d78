package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
# Each run keeps its report and scratch files in a folder of its own, so runs can overlap
# The test files run at the global level, so the runner keeps its own names apart
namespace eval ::runner {
    variable scratch [file join [file dirname $::here] build tests run[pid]]
    variable report [file join $scratch tcltest.out]
}
file delete -force $runner::scratch
file mkdir $runner::scratch
configure -testdir $here -tmpdir $runner::scratch -singleproc 1 -outfile $runner::report {*}$argv

# In one process the counts run on over every file, so the last call holds the totals
set totals {Total 0 Passed 0 Failed 0 Skipped 0}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    foreach key {Total Passed Failed Skipped} {
        dict set ::totals $key $numTests($key)
    }
}

runAllTests
close [outputChannel]

set channel [open $runner::report r]
set text [read $channel]
close $channel
puts -nonewline $text

# KNOWN MISSES
# A listed test that fails is printed as a miss and does not fail the run
set listed {}
set path [file join $here misses]
if {[file exists $path]} {
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*([\w.-]+)\s+(\S.*)$} $line -> name reason] && ![string match #* $name]} {
            dict set listed $name $reason
        }
    }
    close $channel
}
# A failed test opens and closes its report with a ==== line; the closing one
# holds the name alone
set failed [regexp -all -inline -line {^==== (\S+) FAILED$} $text]
set misses 0
foreach {line name} $failed {
    if {[dict exists $listed $name]} {
        incr misses
        puts "miss: $name ([dict get $listed $name])"
    }
}

# A file that fails while it is read counts no test of its own
set broken [regexp -all -line {^Test file error} $text]
set failures [expr {[dict get $totals Failed] - $misses + $broken}]
if {[dict get $totals Total] == 0} {
    puts "no test ran"
    exit 1
}
if {$failures < 0} {
    puts "the runner counted more misses than failures"
    exit 1
}
if {$failures == 0} {
    file delete -force $runner::scratch
} else {
    puts "scratch files kept in $runner::scratch"
}
puts "$misses listed misses"
puts "[dict get $totals Passed] passed, $failures failed, [dict get $totals Skipped] skipped"
exit [expr {$failures > 0 || [dict get $totals Skipped] > 0}]
