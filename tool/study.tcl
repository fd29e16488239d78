source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval kuslope::study {
    namespace export ramp_trip line_trip mean_current loop_margin capacitance spread worst_of \
        converge converge_after_gaps settle user_mode worst_trip

    variable pi [expr {acos(-1)}]
}

# CHECKS

proc kuslope::study::number {name value} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        return -code error "study: $name is not a number: '$value'"
    }
    return $value
}

# Lists given as name and list pairs, all as long as the first and at least two long
proc kuslope::study::columns {args} {
    set count ""
    foreach {name values} $args {
        if {[catch {llength $values} length]} {
            return -code error "study: $name is not a list"
        }
        if {$count eq ""} {
            set count $length
            set first $name
        } elseif {$length != $count} {
            return -code error "study: $name has $length points where $first has $count"
        }
        foreach value $values {
            number "a value of $name" $value
        }
    }
    if {$count < 2} {
        return -code error "study: $first needs at least 2 points, not $count"
    }
}

proc kuslope::study::waveform {times args} {
    columns time $times {*}$args
    set previous -Inf
    foreach time $times {
        if {$time < $previous} {
            return -code error "study: time goes back at $time s"
        }
        set previous $time
    }
}

proc kuslope::study::window {times from to} {
    number "the window start" $from
    number "the window end" $to
    if {!($to > $from)} {
        return -code error "study: the window from $from to $to s is empty or reversed"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$from < $first || $to > $last} {
        return -code error "study: the window from $from to $to s lies outside the waveform, $first to $last s"
    }
}

# TRANSIENT FIGURES

# First time in from..to at which a waveform that may start on the far side of
# level passes it in the given direction. Time spent on the far side is skipped,
# so that a crossing the other way is never taken.
proc kuslope::study::edge {times values level direction from to} {
    set sign [expr {$direction eq "fall" ? 1.0 : -1.0}]
    set start ""
    if {$sign * ([kuslope::measure::value_at $times $values $from] - $level) > 0} {
        set start $from
    } else {
        set last [expr {[llength $times] - 1}]
        for {set i [expr {[kuslope::measure::locate $times $from] + 1}]} {$i <= $last} {incr i} {
            if {[lindex $times $i] > $to} {
                break
            }
            if {$sign * ([lindex $values $i] - $level) > 0} {
                set start [lindex $times $i]
                break
            }
        }
    }
    if {$start eq "" || [catch {kuslope::measure::cross $times $values $level $direction $start $to} time]} {
        return ""
    }
    return $time
}

# Input fall through level, searched from search, and output rise through VDD/2 inside
# from..to, with the checks that both trip figures share
proc kuslope::study::trip_edges {times input output vdd level from search to} {
    waveform $times input $input output $output
    number vdd $vdd
    number level $level
    if {!($vdd > 0)} {
        return -code error "study: vdd must be above 0 V, not $vdd"
    }
    window $times $from $to
    set half [expr {$vdd / 2.0}]

    # Input fall
    set t_in [edge $times $input $level fall $search $to]
    if {$t_in eq ""} {
        return -code error "study: the input does not fall through $level V between $search and $to s"
    }

    # Output rise
    set start [kuslope::measure::value_at $times $output $from]
    if {$start >= $half} {
        return -code error "study: the output is already at $start V, above vdd/2, at $from s: it tripped before the window"
    }
    if {[catch {kuslope::measure::cross $times $output $half rise $from $to} t_out]} {
        return -code error "study: no trip: the output does not rise through $half V between $from and $to s"
    }
    return [list $t_in $t_out]
}

proc kuslope::study::trip_figures {trip vdd t_in t_out} {
    set half [expr {$vdd / 2.0}]
    dict create \
        delay_ns [expr {($t_out - $t_in) * 1e9}] \
        trip_mv [expr {$trip * 1000.0}] \
        trip_pct [expr {-$trip / $half * 100.0}] \
        t_in $t_in t_out $t_out
}

proc kuslope::study::ramp_trip {times input output vdd level from to} {
    lassign [trip_edges $times $input $output $vdd $level $from $from $to] t_in t_out
    set trip [expr {[kuslope::measure::value_at $times $input $t_out] - $vdd / 2.0}]
    trip_figures $trip $vdd $t_in $t_out
}

# Trip of a ramp on the register's own line. The delay runs from the input's fall through
# level to the output's rise through VDD/2, as in ramp_trip. The trip is a straight line,
# fitted by least squares to the input's samples from fit_from to its fall through level,
# taken at the output's rise, less VDD/2; the input's later course (the comparator's kick,
# the end of the ramp, the precharge) does not enter it.
proc kuslope::study::line_trip {times input output vdd level from fit_from to} {
    number "the fit's start" $fit_from
    if {!($fit_from >= $from && $fit_from < $to)} {
        return -code error "study: the fit starts at $fit_from s, outside the window from $from to $to s"
    }
    lassign [trip_edges $times $input $output $vdd $level $from $fit_from $to] t_in t_out

    # Least squares on the samples, times taken from the fit's start
    set n 0
    set st 0.0
    set sv 0.0
    set stt 0.0
    set stv 0.0
    foreach time $times value $input {
        if {$time < $fit_from} {
            continue
        }
        if {$time > $t_in} {
            break
        }
        set t [expr {$time - $fit_from}]
        incr n
        set st [expr {$st + $t}]
        set sv [expr {$sv + $value}]
        set stt [expr {$stt + $t * $t}]
        set stv [expr {$stv + $t * $value}]
    }
    set spread [expr {$n * $stt - $st * $st}]
    if {$n < 3 || !($spread > 0)} {
        return -code error "study: $n samples of the input from $fit_from s to its fall at $t_in s, too few for a line"
    }
    set rate [expr {($n * $stv - $st * $sv) / $spread}]
    set offset [expr {($sv - $rate * $st) / $n}]
    if {!($rate < 0)} {
        return -code error "study: the input's line from $fit_from s does not fall ($rate V/s)"
    }
    set trip [expr {$offset + $rate * ($t_out - $fit_from) - $vdd / 2.0}]
    return [dict merge [trip_figures $trip $vdd $t_in $t_out] [dict create rate $rate]]
}

# The current of a source whose + terminal is the supply is negative while the
# circuit draws, so the average is negated to give the current drawn.
proc kuslope::study::mean_current {times current from to} {
    waveform $times current $current
    window $times $from $to
    return [expr {-1e6 * [kuslope::measure::average $times $current $from $to]}]
}

# SMALL-SIGNAL FIGURES

proc kuslope::study::loop_margin {freqs real imag} {
    variable pi
    columns frequency $freqs real $real imag $imag
    set previous 0.0
    foreach freq $freqs {
        if {!($freq > $previous)} {
            return -code error "study: frequencies must be above 0 Hz and rise, not $freq Hz after $previous Hz"
        }
        set previous $freq
    }

    # Magnitude and unwrapped phase
    set decibels {}
    set phases {}
    set previous ""
    foreach freq $freqs x $real y $imag {
        set magnitude [expr {hypot($x, $y)}]
        if {$magnitude == 0} {
            return -code error "study: the return ratio is 0 at $freq Hz"
        }
        lappend decibels [expr {20.0 * log10($magnitude)}]
        set phase [expr {atan2($y, $x) * 180.0 / $pi}]
        if {$previous ne ""} {
            set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
        }
        lappend phases $phase
        set previous $phase
    }

    # Lowest frequency
    set lowest [lindex $freqs 0]
    set phase [lindex $phases 0]
    if {abs($phase) > 45} {
        return -code error "study: the loop's sign is wrong: the return ratio has a phase of [format %.1f $phase] degrees at $lowest Hz, not within 45 degrees of 0"
    }
    set gain [lindex $decibels 0]
    if {!($gain > 0)} {
        return -code error "study: the return ratio is not above 1 at the lowest frequency, $lowest Hz ([format %.2f $gain] dB)"
    }

    # Unity-gain crossing, linear in log f and dB
    for {set i 0} {$i < [llength $freqs] - 1} {incr i} {
        set d0 [lindex $decibels $i]
        set d1 [lindex $decibels [expr {$i + 1}]]
        if {$d1 <= 0} {
            set fraction [expr {$d0 / ($d0 - $d1)}]
            set x0 [expr {log10([lindex $freqs $i])}]
            set x1 [expr {log10([lindex $freqs [expr {$i + 1}]])}]
            set p0 [lindex $phases $i]
            set p1 [lindex $phases [expr {$i + 1}]]
            return [dict create dc_gain_db $gain \
                ugf_hz [expr {pow(10, $x0 + $fraction * ($x1 - $x0))}] \
                pm_deg [expr {180.0 + $p0 + $fraction * ($p1 - $p0)}]]
        }
    }
    return -code error "study: the return ratio never falls through 1 up to [lindex $freqs end] Hz"
}

proc kuslope::study::capacitance {freq current_imag volts} {
    variable pi
    number frequency $freq
    number "imaginary current" $current_imag
    number amplitude $volts
    if {!($freq > 0)} {
        return -code error "study: the frequency must be above 0 Hz, not $freq"
    }
    if {!($volts > 0)} {
        return -code error "study: the amplitude must be above 0 V, not $volts"
    }
    return [expr {abs($current_imag) / (2.0 * $pi * $freq * $volts) * 1e15}]
}

# SPREAD OVER SAMPLES AND CORNERS

proc kuslope::study::spread {values} {
    if {[catch {llength $values} count] || $count < 2} {
        return -code error "study: a spread needs at least 2 values, not '$values'"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + [number "a value of the spread" $value]}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    set low [expr {$mean - 3.0 * $sigma}]
    set high [expr {$mean + 3.0 * $sigma}]
    return [dict create mean $mean sigma $sigma low $low high $high \
        worst [expr {abs($low) > abs($high) ? $low : $high}] count $count]
}

proc kuslope::study::worst_of {dicts key} {
    if {[catch {llength $dicts} count] || $count == 0} {
        return -code error "study: no corners to take the worst $key of"
    }
    set worst ""
    set largest -1.0
    set index 0
    foreach entry $dicts {
        if {[catch {dict size $entry}]} {
            return -code error "study: corner $index is not a dict"
        }
        if {![dict exists $entry $key]} {
            return -code error "study: corner $index has no $key"
        }
        set value [number "$key of corner $index" [dict get $entry $key]]
        if {abs($value) > $largest} {
            set largest [expr {abs($value)}]
            set worst $entry
        }
        incr index
    }
    return $worst
}

# CONVERGENCE OVER REF CYCLES

proc kuslope::study::trips {name values} {
    if {[catch {llength $values} count] || $count < 2} {
        return -code error "study: $name needs the trips of at least 2 cycles, not '$values'"
    }
    foreach value $values {
        number "a trip of $name" $value
    }
    return $count
}

# First cycle (counted from 1) whose trip lies within step of the cycle before it and of
# every later cycle, and the trip there, so that a slow drift in small steps is not taken
# for convergence. A trip that still moves by step or more on the last cycle has not
# converged within the count, and gives no figure.
proc kuslope::study::converge {values step} {
    set count [trips converge $values]
    number "the convergence step" $step
    if {!($step > 0)} {
        return -code error "study: the convergence step must be above 0, not $step"
    }
    for {set k 1} {$k < $count} {incr k} {
        set trip [lindex $values $k]
        set within 1
        foreach value [lrange $values [expr {$k - 1}] end] {
            if {abs($value - $trip) >= $step} {
                set within 0
                break
            }
        }
        if {$within} {
            return [dict create cycles [expr {$k + 1}] trip $trip]
        }
    }
    return -code error "study: not converged: the trip still moves [format %.4g [expr {abs([lindex $values end] - [lindex $values end-1])}]] on cycle $count of $count"
}

# Convergence as above over the cycles after the last one without a trip, which
# holds "" in values; the count still runs from the first cycle
proc kuslope::study::converge_after_gaps {values step} {
    if {[catch {llength $values} count] || $count == 0} {
        return -code error "study: no trips to converge"
    }
    if {[lindex $values end] eq ""} {
        return -code error "study: not converged: cycle $count of $count has no trip"
    }
    set gaps [lsearch -exact -all $values ""]
    set after [expr {[llength $gaps] ? [lindex $gaps end] + 1 : 0}]
    set steady [converge [lrange $values $after end] $step]
    dict set steady cycles [expr {[dict get $steady cycles] + $after}]
    return $steady
}

# Cycles (counted from 1) until the trip stays within band of a reference through the
# last cycle; a trip outside it on the last cycle gives no figure
proc kuslope::study::settle {values reference band} {
    set count [trips settle $values]
    number "the reference trip" $reference
    number "the band" $band
    if {!($band > 0)} {
        return -code error "study: the band must be above 0, not $band"
    }
    set cycle ""
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $values $i] - $reference) >= $band} {
            break
        }
        set cycle [expr {$i + 1}]
    }
    if {$cycle eq ""} {
        return -code error "study: not settled: the trip on cycle $count lies [format %.4g [expr {[lindex $values end] - $reference}]] from the reference, beyond $band"
    }
    return $cycle
}

# USER MODE

# The slave's user operation against its steady state: how far below VDD the register
# starts the write, in mV, and the trip after the isolated zeroing less the converged
# trip, both in % of slope, each held to its limit
proc kuslope::study::user_mode {vdd start isolated_pct steady_pct start_limit_mv difference_limit_pct} {
    foreach {name value} [list vdd $vdd "the register at the write start" $start \
                              "the isolated trip" $isolated_pct "the steady trip" $steady_pct \
                              "the start limit" $start_limit_mv "the difference limit" $difference_limit_pct] {
        number $name $value
    }
    if {!($vdd > 0)} {
        return -code error "study: vdd must be above 0 V, not $vdd"
    }
    set below [expr {($vdd - $start) * 1000.0}]
    set difference [expr {$isolated_pct - $steady_pct}]
    return [dict create start_mv $below difference_pct $difference \
        start_met [expr {abs($below) <= $start_limit_mv}] \
        difference_met [expr {abs($difference) <= $difference_limit_pct}]]
}

# Worst trip in mV of a list of samples, each a dict with master_mv and slave_mv; gives
# the signed trip, which comparator it is and the sample's index
proc kuslope::study::worst_trip {samples} {
    if {[catch {llength $samples} count] || $count == 0} {
        return -code error "study: no samples to take the worst trip of"
    }
    set worst ""
    set index 0
    foreach sample $samples {
        foreach side {master slave} {
            if {[catch {dict get $sample ${side}_mv} value]} {
                return -code error "study: sample $index has no ${side}_mv"
            }
            number "${side}_mv of sample $index" $value
            if {$worst eq "" || abs($value) > abs([dict get $worst trip_mv])} {
                set worst [dict create trip_mv $value side $side sample $index]
            }
        }
        incr index
    }
    return $worst
}
