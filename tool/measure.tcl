namespace eval kuslope::measure {
    namespace export read_wrdata read_events locate value_at cross slope step pause_error worst_magnitude average
}

# WAVEFORM FILES

# Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.
# Returns a dict from each wanted column name to its list of values.
proc kuslope::measure::read_wrdata {path wanted} {
    if {![file readable $path]} {
        return -code error "wrdata: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trimright $text \n] \n]
    if {[llength $lines] < 3} {
        return -code error "wrdata: $path holds fewer than two rows"
    }
    set names [string tolower [lindex $lines 0]]
    if {[catch {llength $names}] || [lindex $names 0] ne "time"} {
        return -code error "wrdata: $path does not start with a header naming time"
    }
    set positions {}
    foreach name $wanted {
        set position [lsearch -exact $names [string tolower $name]]
        if {$position < 0} {
            return -code error "wrdata: $path has no column $name"
        }
        lappend positions $position
    }

    set width [llength $names]
    foreach position $positions {
        set column($position) {}
    }
    set previous -Inf
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} count] || $count != $width} {
            return -code error "wrdata: $path line $number has not $width fields: '$line'"
        }
        foreach field $line {
            if {![string is double -strict $field] || [string match -nocase *n* $field]} {
                return -code error "wrdata: $path line $number has a field that is not a number: '$field'"
            }
        }
        set time [lindex $line 0]
        if {$time < $previous} {
            return -code error "wrdata: $path line $number goes back in time"
        }
        set previous $time
        foreach position $positions {
            lappend column($position) [lindex $line $position]
        }
    }

    set result {}
    foreach name $wanted position $positions {
        dict set result $name $column($position)
    }
    return $result
}

# Read the events file that tool/kuslope.tcl bench writes beside a deck: a Tcl dict
# under comment lines, which must hold every key named
proc kuslope::measure::read_events {path keys} {
    if {![file readable $path]} {
        return -code error "cannot read the events file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set text [join [lsearch -all -inline -not -regexp $lines {^\s*#}] \n]
    if {[catch {dict size $text}]} {
        return -code error "$path is not a Tcl dict"
    }
    foreach key $keys {
        if {![dict exists $text $key]} {
            return -code error "$path has no entry $key"
        }
    }
    return $text
}

# INTERPOLATION

# Index i with times(i) <= t < times(i+1), by bisection
proc kuslope::measure::locate {times t} {
    set last [expr {[llength $times] - 1}]
    if {$last < 1 || $t < [lindex $times 0] || $t > [lindex $times $last]} {
        return -code error "measure: time $t lies outside the waveform"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc kuslope::measure::value_at {times values t} {
    set i [locate $times $t]
    set t0 [lindex $times $i]
    set t1 [lindex $times [expr {$i + 1}]]
    set v0 [lindex $values $i]
    set v1 [lindex $values [expr {$i + 1}]]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# First time in from..to at which the waveform passes level in the given
# direction (fall or rise), interpolated between the two samples around it
proc kuslope::measure::cross {times values level direction from to} {
    if {$direction ni {fall rise}} {
        return -code error "measure: direction is fall or rise, not '$direction'"
    }
    set sign [expr {$direction eq "fall" ? 1.0 : -1.0}]
    set i [locate $times $from]
    set before [expr {$sign * ([value_at $times $values $from] - $level)}]
    if {$before <= 0} {
        return -code error "measure: the waveform is already past $level at $from"
    }
    set t0 $from
    set last [expr {[llength $times] - 1}]
    for {incr i} {$i <= $last} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 > $to} {
            break
        }
        set after [expr {$sign * ([lindex $values $i] - $level)}]
        if {$after <= 0} {
            return [expr {$t0 + ($t1 - $t0) * $before / ($before - $after)}]
        }
        set t0 $t1
        set before $after
    }
    return -code error "measure: no $direction through $level between $from and $to"
}

# MEASUREMENTS

# Slope of a falling ramp between two levels, high first, in V/s.
# Both crossings must lie inside from..to.
proc kuslope::measure::slope {times values high low from to} {
    if {!($high > $low)} {
        return -code error "measure: slope levels must fall, $high to $low"
    }
    set first [cross $times $values $high fall $from $to]
    set second [cross $times $values $low fall $first $to]
    if {!($second > $first)} {
        return -code error "measure: the crossings of $high and $low coincide"
    }
    return [expr {($high - $low) / ($second - $first)}]
}

# Register step at a turn-on: the straight line through the ramp at
# on + fit_from and on + fit_to, taken back to on, less the node at on - lead
proc kuslope::measure::step {times values on lead fit_from fit_to} {
    if {!($fit_to > $fit_from) || $fit_from < 0 || $lead <= 0} {
        return -code error "measure: step needs 0 <= fit_from < fit_to and lead > 0"
    }
    set before [value_at $times $values [expr {$on - $lead}]]
    set first [value_at $times $values [expr {$on + $fit_from}]]
    set second [value_at $times $values [expr {$on + $fit_to}]]
    set line [expr {$first - ($second - $first) * $fit_from / ($fit_to - $fit_from)}]
    return [expr {$line - $before}]
}

# Stored-time change of write, hold and read against one continuous
# discharge. Times of the crossings are taken from each discharge's start.
proc kuslope::measure::pause_error {tin read_to_cross continuous_to_cross} {
    foreach value [list $tin $read_to_cross $continuous_to_cross] {
        if {![string is double -strict $value]} {
            return -code error "measure: pause error needs numbers, not '$value'"
        }
    }
    return [expr {$tin + $read_to_cross - $continuous_to_cross}]
}

# Time average over from..to, trapezoids between the samples
proc kuslope::measure::average {times values from to} {
    if {!($to > $from)} {
        return -code error "measure: an average needs from < to, not $from to $to"
    }
    set first [locate $times $from]
    set last [locate $times $to]
    set t0 $from
    set v0 [value_at $times $values $from]
    set area 0.0
    for {set i [expr {$first + 1}]} {$i <= $last} {incr i} {
        set t1 [lindex $times $i]
        set v1 [lindex $values $i]
        set area [expr {$area + ($t1 - $t0) * ($v0 + $v1) / 2}]
        set t0 $t1
        set v0 $v1
    }
    set v1 [value_at $times $values $to]
    set area [expr {$area + ($to - $t0) * ($v0 + $v1) / 2}]
    return [expr {$area / ($to - $from)}]
}

# Largest magnitude of a list
proc kuslope::measure::worst_magnitude {values} {
    if {[llength $values] == 0} {
        return -code error "measure: no values to take the worst of"
    }
    set worst 0.0
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            return -code error "measure: '$value' is not a number"
        }
        if {abs($value) > $worst} {
            set worst [expr {abs($value)}]
        }
    }
    return $worst
}
