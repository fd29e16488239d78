package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc studies comparator.tcl]

namespace eval study_script_test {}

proc study_script_test::folder {name files} {
    set folder [file join [temporaryDirectory] study_script_$name]
    file delete -force $folder
    file mkdir $folder
    dict for {file text} $files {
        set channel [open [file join $folder $file] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

# AC TABLES

test study_script-1.0 {an AC table reads back by column} -body {
    set folder [study_script_test::folder table {ac.data " frequency  ratio_re  ratio_im\n 1e2 10 -1\n 1e3 9 -2\n"}]
    set table [study::read_columns [file join $folder ac.data]]
    list [dict get $table frequency] [dict get $table ratio_im]
} -result {{1e2 1e3} {-1 -2}}

test study_script-1.1 {a missing table fails} -body {
    study::read_columns [file join [temporaryDirectory] no_such_ac.data]
} -returnCodes error -match glob -result {study: cannot read *no_such_ac.data}

test study_script-1.2 {a short row and a garbled value fail} -body {
    set short [study_script_test::folder short {ac.data "frequency ratio_re ratio_im\n1e2 10 -1\n1e3 9\n"}]
    set garbled [study_script_test::folder garbled {ac.data "frequency ratio_re ratio_im\n1e2 10 -1\n1e3 9 x2\n"}]
    list [catch {study::read_columns [file join $short ac.data]} a] $a [catch {study::read_columns [file join $garbled ac.data]} b] $b
} -match glob -result {1 {*has a row of 2 values under 3 names} 1 {*holds x2}}

test study_script-1.3 {a table of one row fails} -body {
    set folder [study_script_test::folder one {ac.data "frequency ratio_re ratio_im\n1e2 10 -1\n"}]
    study::read_columns [file join $folder ac.data]
} -returnCodes error -match glob -result {*fewer than two rows}

# INPUT CAPACITANCE

# 1 V of AC at 1 MHz: a current of 2 pi f C
proc study_script_test::cin_log {femto} {
    set lines {}
    foreach value $femto {
        lappend lines [format "imag(i(vset)) = %.10e" [expr {-2 * acos(-1) * 1e6 * $value * 1e-15}]]
    }
    return "[join $lines \n]\n"
}

test study_script-2.0 {three printed currents give the capacitance at 0.95, 0.75 and 0.55 VDD} -body {
    set folder [study_script_test::folder cin [dict create run.log [study_script_test::cin_log {15 10 12}]]]
    set figures [study::cin_figures $folder]
    lmap key {cin_95_ff cin_75_ff cin_55_ff} {format %.3f [dict get $figures $key]}
} -result {15.000 10.000 12.000}

test study_script-2.1 {a log with two of the three currents fails} -body {
    set folder [study_script_test::folder cin_short [dict create run.log [study_script_test::cin_log {15 10}]]]
    study::cin_figures $folder
} -returnCodes error -match glob -result {*printed 2 of 3 input currents}

test study_script-2.2 {a capacitance that changes linearly with the node voltage gives no slope error} -body {
    format %.6f [study::cin_share {cin_95_ff 14 cin_75_ff 12 cin_55_ff 10}]
} -result 0.000000

# The trim sets the mean over 0.5 to 1.0 VDD, the slope is taken over 0.55 to 0.95 VDD.
# With C(v) = C75 + c (v - 0.75)^2 the means are C75 + c 0.25^2 / 3 and C75 + c 0.2^2 / 3.
test study_script-2.3 {a bowed capacitance gives the hand calculation's slope error, with its sign} -body {
    set slave $study::slave_ff
    set c [expr {(16.0 + 12.0 - 2 * 10.0) / (2 * 0.2 * 0.2)}]
    set hand [expr {100.0 * (($slave + 10.0 + $c * 0.0625 / 3) / ($slave + 10.0 + $c * 0.04 / 3) - 1)}]
    set bowed [study::cin_share {cin_95_ff 16 cin_75_ff 10 cin_55_ff 12}]
    set dished [study::cin_share {cin_95_ff 4 cin_75_ff 10 cin_55_ff 8}]
    list [expr {abs($bowed - $hand) < 1e-9}] [expr {$bowed > 0}] [expr {$dished < 0}] [format %.3f $hand]
} -result {1 1 1 0.267}

# OPTIONS

test study_script-3.0 {an unknown option and an offset that is no number fail before any run} -body {
    list [catch {study::main {-nokit 1}} a] $a [catch {study::main {-attempts {} -offset x -out /nonexistent/never}} b] $b
} -match glob -result {1 {study: unknown option -nokit*} 1 {study: -offset is 'x', not a number of ns}}

test study_script-3.1 {an attempt that the study does not have fails} -body {
    study::main [list -attempts 99 -samples 0 -out [file join [temporaryDirectory] study_script_none]]
} -returnCodes error -result {study: no attempt 99}

foreach name {table short garbled one cin cin_short none} {
    file delete -force [file join [temporaryDirectory] study_script_$name]
}
cleanupTests
