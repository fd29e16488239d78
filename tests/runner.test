package require tcltest 2
namespace import ::tcltest::*

namespace eval runner_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# A copy of the runner beside planted test files and a misses list
proc runner_test::run {name files misses} {
    variable root
    set folder [file join [temporaryDirectory] runner_$name tests]
    file delete -force [file dirname $folder]
    file mkdir $folder
    file copy [file join $root tests all.tcl] $folder
    dict for {file text} $files {
        set channel [open [file join $folder $file] w]
        puts $channel "package require tcltest 2\nnamespace import ::tcltest::*\n$text\ncleanupTests"
        close $channel
    }
    set channel [open [file join $folder misses] w]
    puts $channel $misses
    close $channel
    set status [catch {exec [info nameofexecutable] [file join $folder all.tcl] 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    file delete -force [file dirname $folder]
    return [list $status [lindex $lines end-1] [lindex $lines end]]
}

set runner_test::planted {
    test pass-1 {passes} -body {expr 1} -result 1
    test listed-1 {fails, and is listed} -body {expr 1} -result 2
}

test runner-1.0 {a listed failure counts once as a miss and does not fail the run} -body {
    runner_test::run listed [dict create a.test $runner_test::planted] "listed-1  planted"
} -result {0 {1 listed misses} {1 passed, 0 failed, 0 skipped}}

test runner-1.1 {an unlisted failure beside a listed one fails the run} -body {
    runner_test::run unlisted [dict create a.test $runner_test::planted \
        b.test {test other-1 {fails, not listed} -body {expr 1} -result 3}] "listed-1  planted"
} -result {1 {1 listed misses} {1 passed, 1 failed, 0 skipped}}

test runner-1.2 {two listed failures count two misses, not four} -body {
    runner_test::run two [dict create a.test $runner_test::planted \
        b.test {test other-1 {fails, and is listed} -body {expr 1} -result 3}] "listed-1  planted\nother-1  planted"
} -result {0 {2 listed misses} {1 passed, 0 failed, 0 skipped}}

# Two runners over one tests folder at once, each given its own file; the sleeps
# make the runs overlap
proc runner_test::overlap {} {
    variable root
    set folder [file join [temporaryDirectory] runner_overlap tests]
    file delete -force [file dirname $folder]
    file mkdir $folder
    file copy [file join $root tests all.tcl] $folder
    set files {
        a.test {
            test pass-a {passes} -body {after 600; expr 1} -result 1
            test listed-a {fails, and is listed} -body {after 600; expr 1} -result 2
        }
        b.test {
            test pass-b1 {passes} -body {after 300; expr 1} -result 1
            test pass-b2 {passes} -body {after 300; expr 1} -result 1
            test listed-b {fails, and is listed} -body {after 300; expr 1} -result 2
        }
    }
    dict for {file text} $files {
        set channel [open [file join $folder $file] w]
        puts $channel "package require tcltest 2\nnamespace import ::tcltest::*\n$text\ncleanupTests"
        close $channel
    }
    set channel [open [file join $folder misses] w]
    puts $channel "listed-a  planted\nlisted-b  planted"
    close $channel

    set pipes {}
    foreach file {a.test b.test} {
        lappend pipes [open |[list [info nameofexecutable] [file join $folder all.tcl] -file $file 2>@1] r]
    }
    set results {}
    foreach pipe $pipes {
        set output [read $pipe]
        set status [catch {close $pipe}]
        set lines [split [string trim $output] \n]
        set names [lsort -unique [regexp -all -inline {(?:pass|listed)-[ab]\d*} $output]]
        lappend results [list $status $names [lindex $lines end-1] [lindex $lines end]]
    }
    file delete -force [file dirname $folder]
    return $results
}

test runner-1.3 {two runners at once each report only their own tests} -body {
    runner_test::overlap
} -result {{0 listed-a {1 listed misses} {1 passed, 0 failed, 0 skipped}} {0 listed-b {1 listed misses} {2 passed, 0 failed, 0 skipped}}}

cleanupTests

