namespace eval kuslope::bench {
    namespace export emit schedule

    variable root [file dirname [file dirname [file normalize [info script]]]]

    # TIMING OF THE regs BENCH, in seconds
    variable edge 0.2e-9
    variable period 200e-9                 ;# REF-like master cycle
    variable window 100e-9                 ;# master discharge of an ordinary cycle
    variable measure_window 130e-9         ;# one uninterrupted discharge for a slope
    variable master_first 20e-9
    variable precharge_delay 3e-9
    variable set_time 40e-9                ;# slave SET, PRE_SB low
    variable set_to_write 5e-9
    variable trim_change 20e-9             ;# TRIM_S moves this far into a SET
    variable read_margin 15e-9
    variable gap 5e-9
    variable tins {10e-9 50e-9 90e-9}
    variable holds {20e-9 500e-9}
    variable step_time 0.1e-9
    variable max_step 0.1e-9

    # FIGURES THAT THE POST PRINTS
    variable figures {slope_master_pct slope_slave_pct ratio_pct ratio_trim_low_pct ratio_trim_high_pct
                      pause_ns step_mv ctrl_step_mv}
}

proc kuslope::bench::ns {seconds} {
    return [format %.4fn [expr {$seconds * 1e9}]]
}

# Event times to 0.01 ps, so that equal moments compare equal
proc kuslope::bench::moments {times} {
    set rounded {}
    foreach time $times {
        lappend rounded [format %.12g [expr {round($time * 1e14) * 1e-14}]]
    }
    return $rounded
}

# Edge list {time level ...} to PWL points; each change takes one edge
proc kuslope::bench::pwl {start changes} {
    variable edge
    set points [list 0 $start]
    set level $start
    foreach {time next} $changes {
        lappend points [ns $time] $level [ns [expr {$time + $edge}]] $next
        set level $next
    }

    # Eight points a line, so the deck stays readable
    set lines {}
    for {set i 0} {$i < [llength $points]} {incr i 16} {
        lappend lines [join [lrange $points $i [expr {$i + 15}]] " "]
    }
    return [join $lines "\n+ "]
}

proc kuslope::bench::invert {changes} {
    set inverted {}
    foreach {time level} $changes {
        lappend inverted $time [expr {$level eq "0" ? "{vdd}" : "0"}]
    }
    return $inverted
}

# EVENT SCHEDULE

# Slave operations first, then the master cycles that run beside them.
# Event times are edge midpoints, the times that the measurements use.
proc kuslope::bench::schedule {tref} {
    variable edge
    variable period
    variable window
    variable measure_window
    variable master_first
    variable precharge_delay
    variable set_time
    variable set_to_write
    variable trim_change
    variable read_margin
    variable gap
    variable tins
    variable holds
    set half [expr {$edge / 2}]

    # SLAVE
    set pre_s {}
    set dis_s {}
    set trim {}
    set switches {}
    set starts {}
    set pause_ops {}
    set measures {}
    set time 0.0
    set trim_level nominal
    set operations {
        {measure slave nominal}
        {measure trim_low low}
        {measure trim_high high}
    }
    foreach hold $holds {
        foreach tin $tins {
            lappend operations [list pause $tin $hold]
        }
    }
    foreach operation $operations {
        lassign $operation kind first second

        # SET, with TRIM_S moved inside it
        if {$time > 0} {
            lappend pre_s $time 0
            lappend switches [expr {$time + $half}]
        }
        set wanted [expr {$kind eq "measure" ? $second : "nominal"}]
        if {$wanted ne $trim_level} {
            lappend trim [expr {$time + $trim_change}] $wanted
            set trim_level $wanted
        }
        lappend pre_s [expr {$time + $set_time}] "{vdd}"
        lappend switches [expr {$time + $set_time + $half}]
        set write [expr {$time + $set_time + $set_to_write}]

        if {$kind eq "measure"} {
            set stop [expr {$write + $measure_window}]
            lappend dis_s $write "{vdd}" $stop 0
            lappend switches [expr {$write + $half}] [expr {$stop + $half}]
            dict set measures $first [list start [expr {$write + $half}] stop [expr {$stop + $half}]]
            lappend starts [list node vcap_s kind write start [expr {$write + $half}] stop [expr {$stop + $half}]]
        } else {
            set tin $first
            set hold $second
            set read [expr {$write + $tin + $hold}]
            set stop [expr {$read + $tref - $tin + $read_margin}]
            lappend dis_s $write "{vdd}" [expr {$write + $tin}] 0 $read "{vdd}" $stop 0
            foreach moment [list $write [expr {$write + $tin}] $read $stop] {
                lappend switches [expr {$moment + $half}]
            }
            lappend pause_ops [list tin $tin hold $hold write [expr {$write + $half}] \
                read [expr {$read + $half}] stop [expr {$stop + $half}]]
            lappend starts [list node vcap_s kind write start [expr {$write + $half}] stop [expr {$write + $tin + $half}]]
            lappend starts [list node vcap_s kind read start [expr {$read + $half}] stop [expr {$stop + $half}]]
        }
        set time [expr {$stop + $gap}]
    }
    set end $time

    # MASTER, precharged until the first rise and from 3 ns after each fall
    set pre_m {}
    set dis_m {}
    set rise $master_first
    set first 1
    while {1} {
        set length [expr {$first ? $measure_window : $window}]
        set fall [expr {$rise + $length}]
        if {$fall + $precharge_delay + $edge > $end} {
            break
        }
        lappend dis_m $rise "{vdd}" $fall 0
        lappend pre_m $rise "{vdd}" [expr {$fall + $precharge_delay}] 0
        lappend switches [expr {$rise + $half}] [expr {$fall + $half}] [expr {$fall + $precharge_delay + $half}]
        lappend starts [list node vcap_m kind master start [expr {$rise + $half}] stop [expr {$fall + $half}]]
        if {$first} {
            dict set measures master [list start [expr {$rise + $half}] stop [expr {$fall + $half}]]
        }
        set first 0
        set rise [expr {$rise + $period}]
    }

    set rounded {}
    dict for {key span} $measures {
        dict set rounded $key [dict map {word time} $span {moments $time}]
    }
    set pause_ops [lmap operation $pause_ops {dict map {word time} $operation {moments $time}}]
    set starts [lmap start $starts {
        dict map {word value} $start {expr {$word in {start stop} ? [moments $value] : $value}}
    }]
    return [dict create end $end measures $rounded pause $pause_ops starts $starts \
        switches [lsort -real -unique [moments $switches]] \
        waves [dict create pre_s $pre_s dis_s $dis_s trim $trim pre_m $pre_m dis_m $dis_m]]
}

# WRITE ONE DECK AND ITS EVENTS

proc kuslope::bench::emit {design name outdir} {
    variable root
    variable figures
    variable step_time
    variable max_step
    if {$name ne "regs"} {
        return -code error "bench: no bench $name; there is regs"
    }

    # Every value that the deck needs, before anything is written
    foreach path {vdd tref_ns {regs ctrl_tt} {regs trim_offset}} {
        if {![dict exists $design {*}$path]} {
            return -code error "bench: the design has no entry $path"
        }
        set value [dict get $design {*}$path]
        if {![string is double -strict $value]} {
            return -code error "bench: the design entry $path is '$value', not a number"
        }
    }
    set tref [expr {[dict get $design tref_ns] * 1e-9}]
    set vdd [dict get $design vdd]
    set ctrl [dict get $design regs ctrl_tt]
    set trim [expr {$ctrl + [dict get $design regs trim_offset]}]
    if {$trim < 0 || $trim > $ctrl} {
        return -code error "bench: the nominal TRIM_S of $trim V lies outside 0 to CTRL_S ($ctrl V)"
    }

    set template [file join $root benches regs.sp.in]
    if {![file readable $template]} {
        return -code error "bench: cannot read $template"
    }
    set channel [open $template r]
    set text [read $channel]
    close $channel

    set plan [schedule $tref]
    set waves [dict get $plan waves]
    set levels [dict create nominal "{trim_nominal}" low 0 high "{ctrl}"]
    set trim_changes {}
    foreach {time level} [dict get $waves trim] {
        lappend trim_changes $time [dict get $levels $level]
    }
    set data $name.data
    set deck [string map [list \
        @NAME@ $name \
        @VDD@ $vdd \
        @CTRL@ $ctrl \
        @TRIM@ [format %.4f $trim] \
        @TRIM_S@ [pwl "{trim_nominal}" $trim_changes] \
        @DIS_M@ [pwl 0 [dict get $waves dis_m]] \
        @DIS_MB@ [pwl "{vdd}" [invert [dict get $waves dis_m]]] \
        @PRE_MB@ [pwl 0 [dict get $waves pre_m]] \
        @DIS_S@ [pwl 0 [dict get $waves dis_s]] \
        @DIS_SB@ [pwl "{vdd}" [invert [dict get $waves dis_s]]] \
        @PRE_SB@ [pwl 0 [dict get $waves pre_s]] \
        @TSTEP@ [ns $step_time] \
        @TSTOP@ [ns [dict get $plan end]] \
        @TMAX@ [ns $max_step] \
        @DATA@ $data \
    ] $text]
    if {[regexp {@[A-Z_]+@} $deck placeholder]} {
        return -code error "bench: $template has a placeholder $placeholder that no value fills"
    }

    set events [list \
        bench $name \
        data $data \
        tref [moments $tref] \
        figures [list {*}$figures] \
        {*}[dict get $plan measures] \
        pause [dict get $plan pause] \
        starts [dict get $plan starts] \
        switches [dict get $plan switches]]

    # Both files or neither
    file mkdir $outdir
    set deck_path [file join $outdir $name.sp]
    set events_path [file join $outdir $name.events]
    set lines [list "# event times of $name.sp, written with it by tool/kuslope.tcl bench $name"]
    dict for {key value} $events {
        lappend lines [list $key $value]
    }
    if {[catch {
        set channel [open $deck_path.new w]
        puts -nonewline $channel $deck
        close $channel
        set channel [open $events_path.new w]
        puts $channel [join $lines \n]
        close $channel
    } message]} {
        file delete $deck_path.new $events_path.new
        return -code error "bench: cannot write $outdir: $message"
    }
    file rename -force $deck_path.new $deck_path
    file rename -force $events_path.new $events_path
    return [list $deck_path $events_path]
}
