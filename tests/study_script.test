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

# CYCLES BENCH FIGURES
# A stand-in for the cycles bench's waveforms at 1.8 V: each REF cycle's ramps at
# (VDD/2)/Tref, each output rising where its ramp passes VDD/2 plus a planted trip, and
# the user operation of attempt 13 with a planted register start and read trip

proc study_script_test::pwl {points t} {
    set previous ""
    foreach {time value} $points {
        if {$t <= $time} {
            if {$previous eq ""} {
                return $value
            }
            lassign $previous t0 v0
            return [expr {$v0 + ($value - $v0) * ($t - $t0) / ($time - $t0)}]
        }
        set previous [list $time $value]
    }
    return [lindex $points end]
}

proc study_script_test::cycles_data {name master slave start_mv user_mv {rising 1}} {
    set vdd 1.8
    set rate 9e6
    set user [study::user_times 13]
    set times {0}
    foreach side {m s} {
        set vcap($side) [list 0 $vdd]
        set out($side) {0 0}
    }
    set low [expr {$rising ? 0.0 : $vdd}]
    set high [expr {$rising ? $vdd : 0.0}]
    foreach side {m s} trips [list $master $slave] {
        set out($side) [list 0 $low]
    }
    for {set k 0} {$k < 12} {incr k} {
        set start [expr {(100 + 200 * $k) * 1e-9}]
        foreach side {m s} trips [list $master $slave] {
            set trip [expr {[lindex $trips $k] / 1000.0}]
            set cross [expr {$start + ($vdd / 2.0 - $trip) / $rate}]
            if {$side eq "s" && $k == 11} {
                # the last calibration discharge starts 0.7 mV below VDD
                lappend vcap(s) [expr {$start - 2e-9}] [expr {$vdd - 0.0007}] [expr {$start - 1e-10}] [expr {$vdd - 0.0007}]
                lappend times [expr {$start - 2e-9}] [expr {$start - 1e-10}]
            }
            lappend vcap($side) $start $vdd [expr {$start + 120e-9}] [expr {$vdd - 120e-9 * $rate}] \
                [expr {$start + 123e-9}] [expr {$vdd - 120e-9 * $rate}] [expr {$start + 128e-9}] $vdd
            lappend out($side) [expr {$cross - 5e-11}] $low [expr {$cross + 5e-11}] $high \
                [expr {$start + 130e-9}] $high [expr {$start + 131e-9}] $low
            lappend times $start [expr {$cross - 5e-11}] $cross [expr {$cross + 5e-11}] [expr {$start + 120e-9}] \
                [expr {$start + 123e-9}] [expr {$start + 128e-9}] [expr {$start + 130e-9}] [expr {$start + 131e-9}]
        }
    }
    set write [expr {[dict get $user write] * 1e-9}]
    set read [expr {[dict get $user read] * 1e-9}]
    set end [expr {[dict get $user end] * 1e-9}]
    set top [expr {$vdd - $start_mv / 1000.0}]
    set held [expr {$top - 50e-9 * $rate}]
    set cross [expr {$read + ($held - $vdd / 2.0 - $user_mv / 1000.0) / $rate}]
    lappend vcap(s) [expr {$write - 10e-9}] $top $write $top [expr {$write + 50e-9}] $held $read $held \
        $end [expr {$held - ($end - $read) * $rate}]
    lappend out(s) [expr {$cross - 5e-11}] $low [expr {$cross + 5e-11}] $high $end $high
    lappend vcap(m) $end $vdd
    lappend out(m) $end $low
    lappend times [expr {$write - 10e-9}] $write [expr {$write + 50e-9}] $read [expr {$cross - 5e-11}] $cross [expr {$cross + 5e-11}] $end
    set times [lsort -real -unique $times]
    set text "time v(vcap_m) v(vcap_s) v(out_m) v(out_s) i(vdd) v(level) v(loop_in) v(xdut.g2m)\n"
    foreach t $times {
        append text [format "%.6e %.8f %.8f %.6f %.6f -1.4e-05 0.9225 0.93 0.94\n" $t \
            [pwl $vcap(m) $t] [pwl $vcap(s) $t] [pwl $out(m) $t] [pwl $out(s) $t]]
    }
    return [folder $name [list cycles.data $text]]
}

# Slave trips that halve their distance to -2 mV from +14 mV, so that the step into cycle 8
# (0.125 mV, 0.0139 % at 1.8 V) is the first below 0.02 %; the master sits at +3 mV
proc study_script_test::planted {} {
    set trips {}
    set distance 16.0
    for {set k 0} {$k < 12} {incr k} {
        lappend trips [expr {-2.0 + $distance}]
        set distance [expr {$distance / 2.0}]
    }
    return $trips
}

test study_script-4.0 {planted trips read back by cycle, with the converged cycle, its trip, the user operation and the last calibration start} -body {
    set folder [study_script_test::cycles_data planted [lrepeat 12 3.0] [study_script_test::planted] 0.4 -1.0]
    set figures [study::cycles_figures $folder 1.8 13]
    list [format %.3f [lindex [dict get $figures slave_mv] 0]] [format %.3f [dict get $figures master_last_mv]] \
        [dict get $figures cycles] [format %.4f [dict get $figures trip_mv]] [format %.5f [dict get $figures trip_pct]] \
        [format %.3f [dict get $figures start_mv]] [format %.3f [dict get $figures user_trip_mv]] \
        [format %.4f [dict get $figures user_difference_pct]] [format %.2f [dict get $figures current_ua]] \
        [format %.3f [dict get $figures cal_start_mv]]
} -result {14.000 3.000 8 -1.8750 0.20833 0.400 -1.000 -0.0972 14.00 0.700}

test study_script-4.1 {outputs that fall instead of rising give no trip on any cycle and no convergence} -body {
    set folder [study_script_test::cycles_data falling [lrepeat 12 3.0] [study_script_test::planted] 0.4 -1.0 0]
    set figures [study::cycles_figures $folder 1.8 13]
    list [llength [dict get $figures gaps]] [dict exists $figures trip_pct] [dict exists $figures steady_error] \
        [dict exists $figures user_trip_pct]
} -result {24 0 1 0}

test study_script-4.2 {a missing waveform file and a garbled row fail} -body {
    set missing [study_script_test::folder cycles_none {}]
    set folder [study_script_test::cycles_data garbled [lrepeat 12 3.0] [study_script_test::planted] 0.4 -1.0]
    set path [file join $folder cycles.data]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    lset lines 40 [string map {e-0 x-0} [lindex $lines 40]]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    list [catch {study::cycles_figures $missing 1.8 13} a] [string match *cycles.data* $a] \
        [catch {study::cycles_figures $folder 1.8 13} b] [string match {*line 41 has a field that is not a number*} $b]
} -result {1 1 1 1}

test study_script-4.3 {a trip that still moves on the last cycle gives no converged figure} -body {
    set slave {}
    for {set k 0} {$k < 12} {incr k} {
        lappend slave [expr {$k % 2 ? 1.0 : -1.0}]
    }
    set figures [study::cycles_figures [study_script_test::cycles_data moving [lrepeat 12 3.0] $slave 0.4 -1.0] 1.8 13]
    list [dict exists $figures trip_pct] [string match {study: not converged*} [dict get $figures steady_error]]
} -result {0 1}

foreach name {table short garbled one cin cin_short none planted falling cycles_none moving} {
    file delete -force [file join [temporaryDirectory] study_script_$name]
}
cleanupTests
