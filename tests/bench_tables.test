package require tcltest 2
namespace import ::tcltest::*

namespace eval bench_tables_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $bench_tables_test::root tool bench_tables.tcl]
source [file join $bench_tables_test::root tool tables.tcl]
source [file join $bench_tables_test::root tool tables_check.tcl]

proc bench_tables_test::folder {name} {
    set folder [file join [temporaryDirectory] bench_tables $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# A stand-in for GNU time that runs nothing and writes the given text
proc bench_tables_test::time_standin {name text} {
    set path [file join [folder $name] time]
    set channel [open $path w]
    puts $channel "#!/bin/sh\nwhile \[ \"\$1\" != -o \]; do shift; done\nprintf '%s\\n' '$text' > \"\$2\""
    close $channel
    file attributes $path -permissions 0755
    return $path
}

# SUMMARY FIGURES
test bench_tables-1.0 {least, median and greatest of an odd and an even count, in both orders} -body {
    list [kuslope::bench_tables::spread {3.5 1.25 2}] [kuslope::bench_tables::spread {1.25 2 3.5}] \
        [kuslope::bench_tables::spread {4 1 3 2}] [kuslope::bench_tables::spread {1 2 3 4}]
} -result {{1.25 2 3.5} {1.25 2 3.5} {1 2.5 4} {1 2.5 4}}

test bench_tables-1.1 {the median of nothing fails} -body {
    kuslope::bench_tables::median {}
} -returnCodes error -result "bench_tables: no values to take the median of"

test bench_tables-1.2 {a row prints least, median and greatest of wall time and memory} -body {
    kuslope::bench_tables::row size {9.1 8.7 8.9} {310 320 300}
} -result "| size                           |    8.70 |    8.90 |    9.10 |    300 |    310 |    320 |"

# MEASUREMENT AGAINST A SECOND CLOCK AND A KNOWN ALLOCATION
test bench_tables-2.0 {a 0.4 s sleep measures 0.4 to 0.7 s, and a string of 10^8 bytes (95.4 MiB) 95.4 to 130 MiB} -body {
    set out [bench_tables_test::folder measure]
    set script [file join $out allocate.tcl]
    set channel [open $script w]
    puts $channel {set text [string repeat x 100000000]; puts [string length $text]}
    close $channel
    lassign [kuslope::bench_tables::measure 0 [list sleep 0.4] [file join $out sleep.log]] wall
    lassign [kuslope::bench_tables::measure 0 [list [info nameofexecutable] $script] [file join $out allocate.log]] \
        - memory printed
    list [expr {$wall >= 0.4 && $wall < 0.7}] [expr {$memory > 1e8 / 1048576.0 && $memory < 130}] [string trim $printed]
} -result {1 1 100000000}

test bench_tables-2.1 {a command that fails fails the measurement, naming it} -body {
    set out [bench_tables_test::folder failing]
    kuslope::bench_tables::measure 0 [list [info nameofexecutable] [file join $out missing.tcl]] [file join $out run.log]
} -returnCodes error -match glob -result "bench_tables: missing.tcl failed (*); see *run.log"

test bench_tables-2.2 {a time report without the two figures fails} -body {
    set saved $kuslope::bench_tables::time
    set kuslope::bench_tables::time [bench_tables_test::time_standin garbled "12.5 seconds"]
    set out [bench_tables_test::folder garbled_run]
    set failed [catch {kuslope::bench_tables::measure 0 [list true x] [file join $out run.log]} message]
    set kuslope::bench_tables::time $saved
    list $failed [string match "bench_tables: no time and memory in *run.log.time" $message]
} -result {1 1}

# LOOKUP TIMING
test bench_tables-3.0 {the lookup timing of the excerpt reads back as two figures per call} -body {
    kuslope::tables::use [file join $bench_tables_test::root tests cases tables]
    set printed [kuslope::tables_check::time_lookups 20]
    set figures [kuslope::bench_tables::per_call $printed]
    list [regexp -all {^20 } [lindex [split $printed \n] 0]] [regexp {^20 vgs_for_id} [lindex [split $printed \n] 1]] \
        [llength $figures] [expr {[lindex $figures 0] > 0 && [lindex $figures 1] > 0}]
} -result {1 1 2 1}

test bench_tables-3.1 {a lookup timing without the vgs_for_id line fails} -body {
    kuslope::bench_tables::per_call "20 lookups of ID in 0.01 s, 40.0 us each\n"
} -returnCodes error -result "bench_tables: the lookup timing printed no figures"

test bench_tables-3.2 {a count that is not a count fails the lookup timing} -body {
    kuslope::tables_check::time_lookups 0
} -returnCodes error -result "tables_check: -count is '0', not a count"

# THE SCRIPT
test bench_tables-4.0 {the script times the lookups of the excerpt and prints both figures} -body {
    set out [bench_tables_test::folder script]
    file link -symbolic [file join $out tables] [file join $bench_tables_test::root tests cases tables]
    set printed [exec [info nameofexecutable] [file join $bench_tables_test::root tool bench_tables.tcl] \
        -only lookups -runs 1 -count 20 -cores 0 -out $out]
    list [regexp -line {^\| 20 lookups and inverses, core 0 +\|} $printed] \
        [regexp -line {^lookup over 20 points, us per call: least [0-9.]+, median [0-9.]+, greatest [0-9.]+$} $printed] \
        [regexp -line {^vgs_for_id over 20 points, us per call: } $printed]
} -result {1 1 1}

test bench_tables-4.1 {the script without built tables to look up in fails} -body {
    set out [bench_tables_test::folder empty]
    exec [info nameofexecutable] [file join $bench_tables_test::root tool bench_tables.tcl] \
        -only lookups -runs 1 -count 20 -cores 0 -out $out
} -returnCodes error -match glob -result "bench_tables: no tables in */tables to size from or look up in; run with -only tables first"

file delete -force [file join [temporaryDirectory] bench_tables]
kuslope::tables::use [file join $bench_tables_test::root build tables]
cleanupTests
