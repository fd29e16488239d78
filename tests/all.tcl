package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here -tmpdir [file join [file dirname $here] build tests] -singleproc 1 {*}$argv
file mkdir [configuration -tmpdir]

# Totals over every file, since each .test file reports its own
set totals {Passed 0 Failed 0 Skipped 0}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    foreach key {Passed Failed Skipped} {
        dict incr ::totals $key $numTests($key)
    }
}

runAllTests
puts "[dict get $totals Passed] passed, [dict get $totals Failed] failed, [dict get $totals Skipped] skipped"
exit [expr {[dict get $totals Failed] > 0}]
