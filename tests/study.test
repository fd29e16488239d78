package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tool study.tcl]

namespace eval study_test {
    variable root $::root
    variable runs {}
    variable pi [expr {acos(-1)}]
}

proc study_test::near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc study_test::read {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

proc study_test::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Run the comparator stand-in once per planted delay, in a folder of its own
# on one thread; returns the path of its wrdata file
proc study_test::standin {delay} {
    variable root
    variable runs
    if {[dict exists $runs $delay]} {
        return [dict get $runs $delay]
    }
    set folder [makeDirectory study_standin_$delay]
    set text [read [file join $root tests cases comparator_standin.spice]]
    if {[regsub -line {^(\.param .*planted_delay=)\S+} $text "\\1$delay" text] != 1} {
        error "the stand-in has no planted_delay parameter"
    }
    write [file join $folder run.sp] $text
    write [file join $folder .spiceinit] "set num_threads=1\n"
    set saved [pwd]
    cd $folder
    try {
        exec env OMP_NUM_THREADS=1 SPICE_USERINIT_DIR=$folder ngspice -b run.sp > run.log 2>@1
    } finally {
        cd $saved
    }
    set path [file join $folder comparator.data]
    dict set runs $delay $path
    return $path
}

proc study_test::trip {delay} {
    set waves [kuslope::measure::read_wrdata [standin $delay] {time v(in) v(out)}]
    set times [dict get $waves time]
    set trip [kuslope::study::ramp_trip $times [dict get $waves v(in)] [dict get $waves v(out)] 1.8 0.9 0 130e-9]
    dict set trip input_mv [expr {1000 * ([kuslope::measure::value_at $times [dict get $waves v(in)] [dict get $trip t_out]] - 0.9)}]
    return $trip
}

# Sampled at 1 ns: input 1.8 V, output 0 V, with the edges given as time value pairs
proc study_test::steps {input output} {
    set times {}
    for {set i 0} {$i <= 20} {incr i} {
        lappend times [expr {$i * 1e-9}]
    }
    set waves {}
    foreach name {input output} start {1.8 0.0} {
        set values [lrepeat 21 $start]
        foreach {at value} [set $name] {
            for {set i $at} {$i <= 20} {incr i} {
                lset values $i $value
            }
        }
        lappend waves $values
    }
    return [list $times {*}$waves]
}

# A return ratio A / ((1 + jf/p1)(1 + jf/p2)...) on 20 points a decade from 1 Hz to 10^top Hz
proc study_test::return_ratio {gain poles {top 9}} {
    set freqs {}
    set real {}
    set imag {}
    for {set i 0} {$i <= 20 * $top} {incr i} {
        set f [expr {pow(10, $i / 20.0)}]
        set re $gain
        set im 0.0
        foreach pole $poles {
            # Divide by 1 + j f/pole
            set x [expr {$f / $pole}]
            set denominator [expr {1 + $x * $x}]
            lassign [list [expr {($re + $im * $x) / $denominator}] [expr {($im - $re * $x) / $denominator}]] re im
        }
        lappend freqs $f
        lappend real $re
        lappend imag $im
    }
    return [list $freqs $real $imag]
}

# RAMP TRIP ON THE STAND-IN
test study-1.0 {a planted 0.50 ns delay reads back within 0.02 ns} -body {
    study_test::near [dict get [study_test::trip 0.50n] delay_ns] 0.50 0.02
} -result 1

test study-1.1 {a planted 2.00 ns delay reads back within 0.02 ns} -body {
    study_test::near [dict get [study_test::trip 2.00n] delay_ns] 2.00 0.02
} -result 1

test study-1.2 {a late trip is the input at the output edge less VDD/2: negative mV, positive %} -body {
    lmap delay {0.50 2.00} {
        set trip [study_test::trip ${delay}n]
        list [study_test::near [dict get $trip trip_mv] [dict get $trip input_mv] 1e-6] \
            [study_test::near [dict get $trip trip_mv] [expr {-9 * $delay}] 0.2] \
            [study_test::near [dict get $trip trip_pct] [expr {9 * $delay / 900 * 100}] 0.02]
    }
} -result {{1 1 1} {1 1 1}}

test study-1.3 {a missing wrdata file fails} -body {
    kuslope::measure::read_wrdata [file join [temporaryDirectory] no_such.data] {time v(in) v(out)}
} -returnCodes error -match glob -result "wrdata: cannot read*"

test study-1.4 {a garbled entry fails the reader and, read as text, the trip} -body {
    set lines [split [string trim [study_test::read [study_test::standin 0.50n]]] \n]
    lset lines 3000 [string map {e- x-} [lindex $lines 3000]]
    set path [makeFile [join $lines \n] study_garbled.data]
    set rows [lrange $lines 1 end]
    list [catch {kuslope::measure::read_wrdata $path {time v(in) v(out)}} message] \
        [string match "*line 3001 has a field that is not a number*" $message] \
        [catch {kuslope::study::ramp_trip [lmap row $rows {lindex $row 0}] [lmap row $rows {lindex $row 1}] \
            [lmap row $rows {lindex $row 2}] 1.8 0.9 0 130e-9} message] \
        [string match "study: a value of * is not a number: '*x-*'" $message]
} -result {1 1 1 1}

# RAMP TRIP EDGES
test study-2.0 {a rising input crossing ahead of the falling one is not taken} -body {
    lassign [study_test::steps {0 0.5 4 1.3 10 0.5} {12 1.8}] times input output
    study_test::near [dict get [kuslope::study::ramp_trip $times $input $output 1.8 0.9 0 20e-9] t_in] 9.5e-9 1e-18
} -result 1

test study-2.1 {an output falling through VDD/2 ahead of the window is not taken, its rise is} -body {
    # High at 4 ns, low at 5 ns: the fall lies inside that sample interval but ahead of 4.8 ns
    lassign [study_test::steps {10 0.5} {0 1.8 5 0.0 12 1.8}] times input output
    study_test::near [dict get [kuslope::study::ramp_trip $times $input $output 1.8 0.9 4.8e-9 20e-9] t_out] 11.5e-9 1e-18
} -result 1

test study-2.2 {an output that stays low is no trip} -body {
    lassign [study_test::steps {10 0.5} {}] times input output
    kuslope::study::ramp_trip $times $input $output 1.8 0.9 0 20e-9
} -returnCodes error -match glob -result "study: no trip:*"

test study-2.3 {an output already high at the window start fails} -body {
    lassign [study_test::steps {10 0.5} {0 1.8 5 0.0 12 1.8}] times input output
    kuslope::study::ramp_trip $times $input $output 1.8 0.9 2e-9 20e-9
} -returnCodes error -match glob -result "*above vdd/2, at 2e-9 s: it tripped before the window"

test study-2.4 {an input that never falls through the level fails} -body {
    lassign [study_test::steps {10 1.0} {12 1.8}] times input output
    kuslope::study::ramp_trip $times $input $output 1.8 0.9 0 20e-9
} -returnCodes error -match glob -result "study: the input does not fall through 0.9 V*"

test study-2.5 {lists of unequal length fail} -body {
    lassign [study_test::steps {10 0.5} {12 1.8}] times input output
    kuslope::study::ramp_trip $times $input [lrange $output 1 end] 1.8 0.9 0 20e-9
} -returnCodes error -result "study: output has 20 points where time has 21"

test study-2.6 {a reversed window fails} -body {
    lassign [study_test::steps {10 0.5} {12 1.8}] times input output
    kuslope::study::ramp_trip $times $input $output 1.8 0.9 20e-9 0
} -returnCodes error -match glob -result "*is empty or reversed"

test study-2.7 {a single point fails} -body {
    kuslope::study::ramp_trip {0} {1.8} {0} 1.8 0.9 0 1e-9
} -returnCodes error -result "study: time needs at least 2 points, not 1"

# TRIP ON THE REGISTER'S LINE
# Sampled every 0.1 ns: the input falls from 1.8 V at 0.09 V/ns until 12 ns, crossing 0.9 V at
# 10 ns, then rises at 0.2 V/ns as a precharge would; the output steps up between 14.9 and 15 ns
proc study_test::late_trip {{fall 0.09}} {
    set times {}
    set input {}
    set output {}
    for {set i 0} {$i <= 200} {incr i} {
        set t [expr {$i * 0.1}]
        lappend times [expr {$t * 1e-9}]
        set bottom [expr {1.8 - $fall * 12.0}]
        lappend input [expr {$t <= 12.0 ? 1.8 - $fall * $t : min(1.8, $bottom + 0.2 * ($t - 12.0))}]
        lappend output [expr {$i >= 150 ? 1.8 : 0.0}]
    }
    return [list $times $input $output]
}

test study-2.8 {a trip past the ramp's end reads on the line: 1.8 - 0.09 V/ns x 14.95 ns - 0.9 V by hand, not the rising input} -body {
    lassign [study_test::late_trip] times input output
    set line [kuslope::study::line_trip $times $input $output 1.8 0.9 0 5e-9 20e-9]
    set actual [kuslope::study::ramp_trip $times $input $output 1.8 0.9 0 20e-9]
    list [study_test::near [dict get $line trip_mv] [expr {1000 * (1.8 - 0.09 * 14.95 - 0.9)}] 1e-6] \
        [study_test::near [dict get $line delay_ns] 4.95 1e-6] \
        [study_test::near [dict get $line trip_pct] [expr {0.4455 / 0.9 * 100}] 1e-4] \
        [expr {[dict get $actual trip_mv] > [dict get $line trip_mv] + 100}]
} -result {1 1 1 1}

test study-2.9 {a kick on the input after its level crossing does not move the line} -body {
    lassign [study_test::late_trip] times input output
    set kicked [lmap time $times value $input {expr {$time > 10.05e-9 && $time < 11e-9 ? $value - 0.05 : $value}}]
    study_test::near [dict get [kuslope::study::line_trip $times $kicked $output 1.8 0.9 0 5e-9 20e-9] trip_mv] \
        [expr {1000 * (1.8 - 0.09 * 14.95 - 0.9)}] 1e-6
} -result 1

test study-2.10 {a fit that starts past the level crossing, or outside the window, fails} -body {
    lassign [study_test::late_trip] times input output
    list [catch {kuslope::study::line_trip $times $input $output 1.8 0.9 0 9.95e-9 20e-9} message] \
        [string match "study: * samples of the input from 9.95e-9 s*too few for a line" $message] \
        [catch {kuslope::study::line_trip $times $input $output 1.8 0.9 2e-9 1e-9 20e-9} message] \
        [string match "study: the fit starts at 1e-9 s, outside the window*" $message]
} -result {1 1 1 1}

test study-2.11 {an input whose fitted stretch rises fails rather than giving a trip} -body {
    lassign [study_test::late_trip] times input output
    set rising [lmap time $times value $input {expr {$time < 9.95e-9 ? 1.0 + 2e7 * $time : $value}}]
    kuslope::study::line_trip $times $rising $output 1.8 0.9 0 5e-9 20e-9
} -returnCodes error -match glob -result "study: the input's line from 5e-9 s does not fall*"

test study-2.12 {an output that stays low, and one high at the window start, fail on the line as well} -body {
    lassign [study_test::late_trip] times input output
    set low [lrepeat [llength $times] 0.0]
    set high [lreplace $output 0 0 1.8]
    list [catch {kuslope::study::line_trip $times $input $low 1.8 0.9 0 5e-9 20e-9} message] [string match "study: no trip:*" $message] \
        [catch {kuslope::study::line_trip $times $input $high 1.8 0.9 0 5e-9 20e-9} message] [string match "*it tripped before the window" $message]
} -result {1 1 1 1}

# MEAN CURRENT
test study-3.0 {10 uA for 20 ns of every 200 ns on 1 uA, drawn from VDD, is 2 uA within 1 %} -body {
    set times {}
    set current {}
    for {set i 0} {$i <= 20000} {incr i} {
        set t [expr {$i * 0.1e-9}]
        set phase [expr {fmod($t + 1e-15, 200e-9)}]
        lappend times $t
        lappend current [expr {$phase >= 50e-9 && $phase < 70e-9 ? -11e-6 : -1e-6}]
    }
    study_test::near [kuslope::study::mean_current $times $current 0 2000e-9] 2.0 0.02
} -result 1

test study-3.1 {a window past the data fails} -body {
    kuslope::study::mean_current {0 1e-9 2e-9} {-1e-6 -1e-6 -1e-6} 1e-9 3e-9
} -returnCodes error -match glob -result "*lies outside the waveform*"

test study-3.2 {an empty window fails} -body {
    kuslope::study::mean_current {0 1e-9 2e-9} {-1e-6 -1e-6 -1e-6} 1e-9 1e-9
} -returnCodes error -match glob -result "*is empty or reversed"

test study-3.3 {a current that is not a number fails} -body {
    kuslope::study::mean_current {0 1e-9 2e-9} {-1e-6 nan -1e-6} 0 2e-9
} -returnCodes error -result "study: a value of current is not a number: 'nan'"

# LOOP MARGIN
test study-4.0 {two poles at 10 kHz and 20 MHz under a gain of 1000 against the hand calculation} -body {
    set gain 1000.0
    set p1 10e3
    set p2 20e6
    # |T| = 1: (1 + u/p1^2)(1 + u/p2^2) = A^2 with u = f^2
    set a [expr {1 / ($p1 * $p1 * $p2 * $p2)}]
    set b [expr {1 / ($p1 * $p1) + 1 / ($p2 * $p2)}]
    set c [expr {1 - $gain * $gain}]
    set ugf [expr {sqrt((-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a))}]
    set pm [expr {180 - (atan($ugf / $p1) + atan($ugf / $p2)) * 180 / $study_test::pi}]
    set margin [kuslope::study::loop_margin {*}[study_test::return_ratio $gain [list $p1 $p2]]]
    list [study_test::near [dict get $margin dc_gain_db] 60 0.01] \
        [study_test::near [dict get $margin ugf_hz] $ugf [expr {0.02 * $ugf}]] \
        [study_test::near [dict get $margin pm_deg] $pm 1.0] [format %.1f [expr {$ugf / 1e6}]] [format %.0f $pm]
} -result {1 1 1 9.1 66}

test study-4.1 {a return ratio of the wrong sign fails on its sign} -body {
    lassign [study_test::return_ratio 1000.0 {10e3 20e6}] freqs real imag
    kuslope::study::loop_margin $freqs [lmap x $real {expr {-$x}}] [lmap y $imag {expr {-$y}}]
} -returnCodes error -match glob -result "study: the loop's sign is wrong:*"

test study-4.2 {a return ratio that never falls through 1 fails} -body {
    kuslope::study::loop_margin {*}[study_test::return_ratio 1000.0 {10e3 20e6} 5]
} -returnCodes error -match glob -result "study: the return ratio never falls through 1*"

test study-4.3 {a return ratio below 1 at the lowest frequency fails} -body {
    kuslope::study::loop_margin {*}[study_test::return_ratio 0.5 {10e3 20e6}]
} -returnCodes error -match glob -result "study: the return ratio is not above 1 at the lowest frequency*"

test study-4.4 {lists of unequal length fail} -body {
    lassign [study_test::return_ratio 1000.0 {10e3 20e6}] freqs real imag
    kuslope::study::loop_margin $freqs $real [lrange $imag 1 end]
} -returnCodes error -result "study: imag has 180 points where frequency has 181"

test study-4.5 {three poles at 10 kHz take the phase past -180 degrees, and the margin goes negative} -body {
    # |T| = 1 where (1 + x^2)^1.5 = 1000, x = f/10 kHz
    set x [expr {sqrt(100.0 - 1)}]
    set pm [expr {180 - 3 * atan($x) * 180 / $study_test::pi}]
    set margin [kuslope::study::loop_margin {*}[study_test::return_ratio 1000.0 {10e3 10e3 10e3}]]
    list [study_test::near [dict get $margin ugf_hz] [expr {$x * 10e3}] [expr {0.02 * $x * 10e3}]] \
        [study_test::near [dict get $margin pm_deg] $pm 1.0] [format %.0f $pm]
} -result {1 1 -73}

# CAPACITANCE
test study-5.0 {a planted 50 fF reads back within 0.1 %} -body {
    set current [expr {2 * $study_test::pi * 1e6 * 50e-15 * 0.01}]
    study_test::near [kuslope::study::capacitance 1e6 $current 0.01] 50 0.05
} -result 1

test study-5.1 {a zero frequency and a negative amplitude fail} -body {
    list [catch {kuslope::study::capacitance 0 1e-9 1} message] $message \
        [catch {kuslope::study::capacitance 1e6 1e-9 -1} message] $message
} -result {1 {study: the frequency must be above 0 Hz, not 0} 1 {study: the amplitude must be above 0 V, not -1}}

# SPREAD AND WORST CORNER
test study-6.0 {a sample sigma over n - 1, and the worst the same in either order} -body {
    set forward [kuslope::study::spread {0.1 0.4 -0.2 0.3}]
    set backward [kuslope::study::spread {0.3 -0.2 0.4 0.1}]
    list [study_test::near [dict get [kuslope::study::spread {1 3}] sigma] [expr {sqrt(2)}] 1e-12] \
        [dict get $forward count] [study_test::near [dict get $forward worst] [dict get $backward worst] 1e-12] \
        [expr {[dict get $forward worst] > 0}]
} -result {1 4 1 1}

test study-6.1 {a mean just below 0 makes the low side the worst, just above 0 the high side} -body {
    list [expr {[dict get [kuslope::study::spread {-1 1 -0.01}] worst] < 0}] \
        [expr {[dict get [kuslope::study::spread {-1 1 0.01}] worst] > 0}]
} -result {1 1}

test study-6.2 {a single value has no spread} -body {
    kuslope::study::spread {0.3}
} -returnCodes error -match glob -result "study: a spread needs at least 2 values*"

test study-6.3 {the corner of largest magnitude, in either order, and the first of a tie} -body {
    set corners {{corner tt trip_pct 0.2} {corner ss trip_pct -0.5} {corner ff trip_pct 0.4} {corner sf trip_pct 0.5}}
    list [dict get [kuslope::study::worst_of $corners trip_pct] corner] \
        [dict get [kuslope::study::worst_of [lreverse $corners] trip_pct] corner]
} -result {ss sf}

test study-6.4 {unequal magnitudes give the same worst corner in either order} -body {
    set corners {{corner tt trip_pct 0.2} {corner ss trip_pct -0.51} {corner ff trip_pct 0.5}}
    list [dict get [kuslope::study::worst_of $corners trip_pct] corner] \
        [dict get [kuslope::study::worst_of [lreverse $corners] trip_pct] corner]
} -result {ss ss}

test study-6.5 {no corners, a missing key and a value that is not a number fail} -body {
    list [catch {kuslope::study::worst_of {} trip_pct} message] $message \
        [catch {kuslope::study::worst_of {{trip_pct 0.1} {delay_ns 2}} trip_pct} message] $message \
        [catch {kuslope::study::worst_of {{trip_pct 0.1} {trip_pct -}} trip_pct} message] $message
} -result {1 {study: no corners to take the worst trip_pct of} 1 {study: corner 1 has no trip_pct} 1 {study: trip_pct of corner 1 is not a number: '-'}}

# CONVERGENCE AND USER MODE

# A trip that halves its distance to 0.25 % every cycle from 2.25 %: steps of 1, 0.5,
# 0.25 ... %, of which the step into cycle 8 (0.0156 %) is the first below 0.02 %
proc study_test::halving {count} {
    set trips {}
    set distance 2.0
    for {set i 0} {$i < $count} {incr i} {
        lappend trips [expr {0.25 + $distance}]
        set distance [expr {$distance / 2.0}]
    }
    return $trips
}

test study-7.0 {a trip that converges on a planted cycle reads back that cycle and its trip} -body {
    set result [kuslope::study::converge [study_test::halving 12] 0.02]
    list [dict get $result cycles] [format %.5f [dict get $result trip]]
} -result {8 0.26562}

test study-7.1 {a trip that still moves by the step on the last cycle has not converged} -body {
    kuslope::study::converge [study_test::halving 6] 0.02
} -returnCodes error -match glob -result {study: not converged: the trip still moves 0.0625 on cycle 6 of 6}

test study-7.2 {a pause in the movement before the last cycles is not taken for convergence} -body {
    dict get [kuslope::study::converge {1.0 0.5 0.49 0.2 0.1 0.1 0.1} 0.02] cycles
} -result {6}

test study-7.2.1 {a drift in steps below 0.02 % is not converged until it stays within 0.02 % of its end} -body {
    dict get [kuslope::study::converge {0.0665 0.0671 0.0822 0.0998 0.1123 0.1165 0.1183 0.1191 0.1196 0.1198 0.1199 0.1199} 0.02] cycles
} -result {5}

test study-7.3 {one cycle, a garbled trip and a zero step fail} -body {
    list [catch {kuslope::study::converge {0.3} 0.02} a] $a \
        [catch {kuslope::study::converge {0.3 x 0.2} 0.02} b] $b \
        [catch {kuslope::study::converge {0.3 0.2} 0} c] $c
} -result {1 {study: converge needs the trips of at least 2 cycles, not '0.3'} 1 {study: a trip of converge is not a number: 'x'} 1 {study: the convergence step must be above 0, not 0}}

test study-7.4 {power-up counts the cycles until the trip stays within the band, from below and from above} -body {
    list [kuslope::study::settle {-3.0 -1.0 0.19 0.27 0.24 0.25} 0.25 0.05] \
        [kuslope::study::settle {3.0 1.0 0.29 0.2 0.26 0.25} 0.25 0.05]
} -result {4 3}

test study-7.5 {a trip outside the band on the last cycle has not settled} -body {
    kuslope::study::settle {3.0 1.0 0.27 0.24 0.31} 0.25 0.05
} -returnCodes error -match glob -result {study: not settled: the trip on cycle 5 lies 0.06 from the reference*}

test study-7.6 {a register 0.4 mV below VDD at the write start meets 0.5 mV, 0.6 mV below does not} -body {
    list [dict get [kuslope::study::user_mode 1.8 1.7996 0.1 0.1 0.5 0.1] start_met] \
        [dict get [kuslope::study::user_mode 1.8 1.7994 0.1 0.1 0.5 0.1] start_met] \
        [format %.2f [dict get [kuslope::study::user_mode 1.8 1.7994 0.1 0.1 0.5 0.1] start_mv]]
} -result {1 0 0.60}

test study-7.7 {the isolated trip less the steady trip keeps its sign in either order, and 0.11 % misses 0.1 %} -body {
    set high [kuslope::study::user_mode 1.8 1.8 0.36 0.25 0.5 0.1]
    set low [kuslope::study::user_mode 1.8 1.8 0.25 0.36 0.5 0.1]
    set inside [kuslope::study::user_mode 1.8 1.8 0.34 0.25 0.5 0.1]
    list [format %.2f [dict get $high difference_pct]] [dict get $high difference_met] \
        [format %.2f [dict get $low difference_pct]] [dict get $low difference_met] [dict get $inside difference_met]
} -result {0.11 0 -0.11 0 1}

test study-7.8 {a register start that is not a number fails} -body {
    kuslope::study::user_mode 1.8 - 0.1 0.1 0.5 0.1
} -returnCodes error -result {study: the register at the write start is not a number: '-'}

test study-7.9 {the worst trip is the master's when it is larger, the slave's when it is, in either order of the samples} -body {
    set master_worse {{master_mv -12.5 slave_mv 3.0} {master_mv 2.0 slave_mv -4.0}}
    set slave_worse {{master_mv 2.0 slave_mv -4.0} {master_mv 1.0 slave_mv 9.5}}
    set a [kuslope::study::worst_trip $master_worse]
    set b [kuslope::study::worst_trip [lreverse $master_worse]]
    set c [kuslope::study::worst_trip $slave_worse]
    set d [kuslope::study::worst_trip [lreverse $slave_worse]]
    list [dict get $a side] [dict get $a trip_mv] [dict get $a sample] [dict get $b side] [dict get $b sample] \
        [dict get $c side] [dict get $c trip_mv] [dict get $c sample] [dict get $d side] [dict get $d sample]
} -result {master -12.5 0 master 1 slave 9.5 1 slave 0}

test study-7.10 {no samples, a missing trip and a garbled trip fail} -body {
    list [catch {kuslope::study::worst_trip {}} a] $a \
        [catch {kuslope::study::worst_trip {{master_mv 1}}} b] $b \
        [catch {kuslope::study::worst_trip {{master_mv 1 slave_mv nan}}} c] $c
} -result {1 {study: no samples to take the worst trip of} 1 {study: sample 0 has no slave_mv} 1 {study: slave_mv of sample 0 is not a number: 'nan'}}

cleanupTests
