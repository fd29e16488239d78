package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tool measure.tcl]
namespace import kuslope::measure::*

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc write_data {name text} {
    set path [makeFile {} measure_$name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A ramp from 1.8 V falling 9 mV/ns from 10 ns, sampled every 1 ns
proc ramp {} {
    set times {}
    set values {}
    for {set i 0} {$i <= 150} {incr i} {
        lappend times [expr {$i * 1e-9}]
        lappend values [expr {$i <= 10 ? 1.8 : 1.8 - 9e6 * ($i - 10) * 1e-9}]
    }
    return [list $times $values]
}

set good " time              v(vdd)            v(vcap_m)        \n"
append good " 0.0000000000e+00  1.8000000000e+00  1.8000000000e+00 \n"
append good " 1.0000000000e-09  1.8000000000e+00  1.7910000000e+00 \n"
append good " 2.0000000000e-09  1.8000000000e+00  1.7820000000e+00 \n"

# WAVEFORM FILES
test measure-1.0 {a wrdata file reads back by column name} -body {
    set waves [read_wrdata [write_data good.data $good] {time v(vcap_m)}]
    list [dict get $waves time] [dict get $waves v(vcap_m)]
} -result {{0.0000000000e+00 1.0000000000e-09 2.0000000000e-09} {1.8000000000e+00 1.7910000000e+00 1.7820000000e+00}}

test measure-1.1 {a missing file fails} -body {
    read_wrdata [file join [temporaryDirectory] no_such.data] {time}
} -returnCodes error -match glob -result "wrdata: cannot read*"

test measure-1.2 {a missing column fails} -body {
    read_wrdata [write_data good.data $good] {time v(vcap_s)}
} -returnCodes error -match glob -result "*has no column v(vcap_s)"

test measure-1.3 {a line with a field too few fails} -body {
    set text [string map {"1.7910000000e+00 \n" "\n"} $good]
    read_wrdata [write_data short.data $text] {time v(vcap_m)}
} -returnCodes error -match glob -result "*line 3 has not 3 fields*"

test measure-1.4 {a garbled number fails} -body {
    set text [string map {1.7910000000e+00 1.79100x0000e+00} $good]
    read_wrdata [write_data garbled.data $text] {time v(vcap_m)}
} -returnCodes error -match glob -result "*line 3 has a field that is not a number*"

test measure-1.5 {nan in a column that is not wanted still fails} -body {
    set text [string map {"1.8000000000e+00  1.7820000000e+00" "nan  1.7820000000e+00"} $good]
    read_wrdata [write_data nan.data $text] {time v(vcap_m)}
} -returnCodes error -match glob -result "*line 4 has a field that is not a number: 'nan'"

test measure-1.6 {a file without its header fails} -body {
    read_wrdata [write_data bare.data [join [lrange [split $good \n] 1 end] \n]] {time}
} -returnCodes error -match glob -result "*does not start with a header naming time"

test measure-1.7 {time that goes back fails} -body {
    set text [string map {" 2.0000000000e-09" " 0.5000000000e-09"} $good]
    read_wrdata [write_data back.data $text] {time}
} -returnCodes error -match glob -result "*line 4 goes back in time"

test measure-1.8 {a header alone fails} -body {
    read_wrdata [write_data header.data [lindex [split $good \n] 0]] {time}
} -returnCodes error -match glob -result "*fewer than two rows"

test measure-1.9 {an empty line inside the data fails} -body {
    set text [string map {"1.7910000000e+00 \n" "1.7910000000e+00 \n\n"} $good]
    read_wrdata [write_data gap.data $text] {time}
} -returnCodes error -match glob -result "*line 4 has not 3 fields*"

# INTERPOLATION
test measure-2.0 {value between two samples is interpolated} -body {
    lassign [ramp] times values
    value_at $times $values 20.5e-9
} -result [expr {1.8 - 9e6 * 10.5e-9}]

test measure-2.1 {a time outside the waveform fails} -body {
    lassign [ramp] times values
    value_at $times $values 151e-9
} -returnCodes error -match glob -result "*lies outside the waveform"

test measure-2.2 {a falling crossing is interpolated between samples} -body {
    lassign [ramp] times values
    near [cross $times $values 0.9 fall 0 150e-9] 110e-9 1e-15
} -result 1

test measure-2.3 {the first of two crossings is taken, whichever comes first} -body {
    set times {0 1 2 3 4}
    list [cross $times {1 0 1 0 1} 0.5 fall 0 4] [cross $times {1 1 1 0 1} 0.5 fall 0 4]
} -result {0.5 2.5}

test measure-2.4 {no crossing inside the window fails} -body {
    lassign [ramp] times values
    cross $times $values 0.9 fall 0 100e-9
} -returnCodes error -match glob -result "measure: no fall through 0.9*"

test measure-2.5 {a window that starts past the level fails} -body {
    lassign [ramp] times values
    cross $times $values 0.9 fall 120e-9 150e-9
} -returnCodes error -match glob -result "*already past 0.9*"

test measure-2.6 {a rising crossing} -body {
    cross {0 1 2} {0 0.4 1.2} 0.8 rise 0 2
} -result 1.5

# SLOPE
test measure-3.0 {slope between 0.95 and 0.55 of 1.8 V} -body {
    lassign [ramp] times values
    near [slope $times $values 1.71 0.99 0 150e-9] 9e6 1
} -result 1

test measure-3.1 {a ramp that stops short of the low level gives no slope} -body {
    lassign [ramp] times values
    slope $times $values 1.71 0.99 0 80e-9
} -returnCodes error -match glob -result "measure: no fall through 0.99*"

test measure-3.2 {a held ramp gives no slope inside one discharge} -body {
    # Falls to 1.4 V, holds, then falls again: the window ends in the hold
    set times {0 10e-9 50e-9 60e-9 100e-9}
    slope $times {1.8 1.8 1.44 1.44 1.0} 1.71 0.99 0 60e-9
} -returnCodes error -match glob -result "measure: no fall through 0.99*"

test measure-3.3 {levels in the wrong order fail} -body {
    lassign [ramp] times values
    slope $times $values 0.99 1.71 0 150e-9
} -returnCodes error -match glob -result "*must fall*"

# STEP
test measure-4.0 {a step of -2 mV at turn-on reads back} -body {
    lassign [ramp] times values
    set values [lmap t $times v $values {expr {$t > 10.5e-9 ? $v - 2e-3 : $v}}]
    near [step $times $values 10e-9 1e-9 3e-9 13e-9] -2e-3 1e-12
} -result 1

test measure-4.1 {a clean ramp has no step} -body {
    lassign [ramp] times values
    near [step $times $values 10e-9 1e-9 3e-9 13e-9] 0 1e-12
} -result 1

test measure-4.2 {a step window that ends past the waveform fails} -body {
    lassign [ramp] times values
    step $times $values 140e-9 1e-9 3e-9 13e-9
} -returnCodes error -match glob -result "*lies outside the waveform"

# PAUSE ERROR
test measure-5.0 {pause error is Tin plus the read crossing less the continuous crossing} -body {
    near [pause_error 50e-9 50.19e-9 100e-9] 0.19e-9 1e-18
} -result 1

test measure-5.1 {a garbled time fails} -body {
    pause_error 50e-9 {} 100e-9
} -returnCodes error -match glob -result "*needs numbers*"

# WORST
test measure-6.0 {worst magnitude, larger negative value last} -body {
    worst_magnitude {0.1 -0.3}
} -result 0.3

test measure-6.1 {worst magnitude, larger negative value first} -body {
    worst_magnitude {-0.3 0.1}
} -result 0.3

test measure-6.2 {worst magnitude, larger positive value first and last} -body {
    list [worst_magnitude {0.21 -0.19}] [worst_magnitude {-0.19 0.21}]
} -result {0.21 0.21}

test measure-6.3 {no values fails} -body {
    worst_magnitude {}
} -returnCodes error -result "measure: no values to take the worst of"

test measure-6.4 {a value that is not a number fails} -body {
    worst_magnitude {0.1 nan}
} -returnCodes error -result "measure: 'nan' is not a number"

# AVERAGE
test measure-7.0 {a constant averages to itself over a window between samples} -body {
    lassign [ramp] times values
    near [average $times [lmap v $values {expr {-9e-6}}] 20.3e-9 40.7e-9] -9e-6 1e-18
} -result 1

test measure-7.1 {a ramp averages to its value at the window's middle} -body {
    lassign [ramp] times values
    near [average $times $values 30.5e-9 50.5e-9] [value_at $times $values 40.5e-9] 1e-12
} -result 1

test measure-7.2 {uneven samples are weighted by their time} -body {
    # 1 for 1 s, then 3 for 3 s: 2.5, where the mean of the samples is 2
    average {0 1 1 4} {1 1 3 3} 0 4
} -result 2.5

test measure-7.3 {a window inside one sample interval} -body {
    average {0 10} {0 10} 2 4
} -result 3.0

test measure-7.4 {a window past the waveform fails} -body {
    lassign [ramp] times values
    average $times $values 140e-9 160e-9
} -returnCodes error -match glob -result "*lies outside the waveform"

test measure-7.5 {an empty window fails} -body {
    lassign [ramp] times values
    average $times $values 40e-9 40e-9
} -returnCodes error -match glob -result "*needs from < to*"

cleanupTests
