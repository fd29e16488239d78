namespace eval kuslope::bench {
    namespace export emit schedule

    variable root [file dirname [file dirname [file normalize [info script]]]]

    # TIMING OF THE regs BENCH, in seconds
    variable edge 0.2e-9
    variable slave_edge 0.4e-9             ;# DIS_S and DIS_SB: sets the slave's break gap (doc/tr_regs.md, "Turn-on step")
    variable period 200e-9                 ;# REF-like master cycle
    variable window 100e-9                 ;# master discharge of an ordinary cycle
    variable measure_window 130e-9         ;# one uninterrupted discharge for a slope, and a search probe
    variable master_first 20e-9
    variable precharge_delay 3e-9
    variable precharge_lead 2e-9           ;# master precharge ends this far before the discharge
    variable set_time 40e-9                ;# slave SET, PRE_SB low
    variable set_to_write 5e-9
    variable trim_change 20e-9             ;# TRIM_S moves this far into a SET
    variable read_margin 15e-9
    variable gap 5e-9
    variable tins {10e-9 50e-9 90e-9}
    variable holds {20e-9 500e-9}
    variable step_time 0.1e-9
    variable max_step 0.1e-9
    variable probe_tail 1e-9               ;# a search probe runs this far past its window
    variable dump_window 20e-9             ;# supply current averaged at the end of a master precharge
    variable set_recovery 80e-9            ;# no dump window this soon after a slave SET starts

    # LOCK SEARCH ON THE MASTER'S FIRST WINDOW
    variable search_span 0.3               ;# CTRL range each side of ctrl_tt, in V
    variable search_gain 4.5               ;# first guess of dI/I per V of CTRL
    variable search_tolerance 2e-4         ;# slope within 0.02 % of (VDD/2)/Tref
    variable search_probes 8               ;# the probe at ctrl_tt included
    variable search_reach 0.1              ;# CTRL step after a probe that shows no slope, in V

    # FIGURES THAT THE POST PRINTS
    variable figures {slope_master_pct slope_slave_pct ratio_pct ratio_trim_low_pct ratio_trim_high_pct
                      pause_ns step_mv ctrl_step_mv i_master_ua}

    # COMPARATOR BENCHES, on the same REF period and phase edges
    # Each register is its MIM units and wiring. It falls on an ideal source through an ideal
    # switch from REF's rise until the tile's precharge starts, precharge_after past REF's fall,
    # and the tile's precharge pfet, its gate driven with the phase edges, holds it until
    # precharge_lead before the next discharge. The falling source ends 40 mV below VDD/2 at 1.62 V.
    variable precharge_after 5e-9
    variable source_hold 1e-9              ;# the source holds its floor while the switch opens
    variable source_return 5e-9            ;# and, cut off by then, is back at VDD this long after its floor
    variable register_wiring {master 0.060 slave 0.080} ;# node capacitance beyond the MIM, as design/spec.tcl's parasitic
    variable switch_ohm 10
    variable fit_from 50e-9                ;# the trip's line is fitted from this far into a ramp to the input's level crossing
    variable level_lead 1e-9               ;# fine level read this far before a ramp
    variable idle 2e-6                     ;# slave without zeroing in the zeroing bench
    variable kick_mv 30                    ;# slave's stored gate pulled up in that idle
    variable kick_after 200e-9             ;# after the slave's last fine phase
    variable kick_length 100e-9
    variable kick_wiring_ff 30             ;# stored gate's wiring beside its MIM
    variable comparator_step 100e-12
    variable comparator_max_step 200e-12       ;# against 50 ps, 0.14 mV on the extracted cell's trips at tt
    variable converge_pct 0.1                ;# consecutive trips differ by up to 0.07 % from the time steps alone
    variable comparator_cycles {trip 12 zeroing 12 settle 60 lock 12}
    variable drift_cycles 10               ;# the settle bench's drift is taken over this many last REF cycles
    variable comparator_figures {
        trip {trip_master_mv trip_slave_mv trip_mv delay_master_ns delay_slave_ns slave_pct
              cycles_master cycles_slave current_ua bias_ua}
        zeroing {slave_pct isolated_pct trip_mv kick_mv}
        settle {trip_master_mv trip_slave_mv trip_mv drift_master_pct drift_slave_pct drift_pct}
        lock {trip_master_mv trip_slave_mv trip_mv delay_master_ns delay_slave_ns slope_master_pct slope_slave_pct
              edge_master_ns edge_slave_ns}
    }

    # STAND-IN SLOPE LOOPS OF THE lock BENCH
    variable loop_pf 10                    ;# capacitor of each slope factor, as the tile's C_CAL stand-in
    variable loop_gain 0.5                 ;# share of a cycle's edge error that the next cycle cancels
    variable lock_tolerance 0.1e-9         ;# the last edge lies this close to REF's fall, 0.1 % of slope

    variable benches {regs trip zeroing settle lock}
}

source [file join $kuslope::bench::root tool comparator.tcl]
source [file join $kuslope::bench::root tool bias.tcl]

proc kuslope::bench::ns {seconds} {
    return [format %.4fn [expr {$seconds * 1e9}]]
}

# Seconds for the control block, which reads no scale suffix
proc kuslope::bench::plain {seconds} {
    return [format %.6e $seconds]
}

# Event times to 0.01 ps, so that equal moments compare equal
proc kuslope::bench::moments {times} {
    set rounded {}
    foreach time $times {
        lappend rounded [format %.12g [expr {round($time * 1e14) * 1e-14}]]
    }
    return $rounded
}

# Edge list {time level ...} to PWL points; each change takes one edge.
# A change at one of the stretched times moves by the deck's master_stretch.
proc kuslope::bench::pwl {start changes {stretched {}} {rate ""}} {
    variable edge
    if {$rate eq ""} {
        set rate $edge
    }
    set points [list 0 $start]
    set level $start
    foreach {time next} $changes {
        set pair [list [ns $time] [ns [expr {$time + $rate}]]]
        if {[moments $time] in $stretched} {
            set pair [lmap point $pair {string cat "{" $point "+master_stretch}"}]
        }
        lappend points [lindex $pair 0] $level [lindex $pair 1] $next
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
    variable precharge_lead
    variable set_time
    variable set_to_write
    variable trim_change
    variable read_margin
    variable gap
    variable tins
    variable holds
    variable dump_window
    variable set_recovery
    variable slave_edge
    set half [expr {$edge / 2}]
    # The slave's longer edges start this much earlier and end this much later
    set reach [expr {max(0.0, ($slave_edge - $edge) / 2)}]

    # SLAVE
    set pre_s {}
    set dis_s {}
    set trim {}
    set switches {}
    set starts {}
    set pause_ops {}
    set measures {}
    set busy [list [list 0 $set_recovery]]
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
            lappend busy [list $time [expr {$time + $set_recovery}]]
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
            lappend busy [list [expr {$write - $reach}] [expr {$stop + $edge + $reach}]]
            lappend switches [expr {$write + $half}] [expr {$stop + $half}]
            dict set measures $first [list start [expr {$write + $half}] stop [expr {$stop + $half}]]
            lappend starts [list node vcap_s kind write start [expr {$write + $half}] stop [expr {$stop + $half}]]
        } else {
            set tin $first
            set hold $second
            set read [expr {$write + $tin + $hold}]
            set stop [expr {$read + $tref - $tin + $read_margin}]
            lappend dis_s $write "{vdd}" [expr {$write + $tin}] 0 $read "{vdd}" $stop 0
            lappend busy [list [expr {$write - $reach}] [expr {$write + $tin + $edge + $reach}]] \
                [list [expr {$read - $reach}] [expr {$stop + $edge + $reach}]]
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

    # MASTER, precharged from 3 ns after each fall until 2 ns before the next rise.
    # The gap keeps the release of the precharge PMOS, a fixed offset that the loop
    # absorbs, out of the turn-on step.
    # A search probe stretches the first window to the measuring length, because
    # a slow master must still reach 0.55 VDD in it. The locked run keeps every
    # window as the tile has it, so the register never falls much below VDD/2.
    set pre_m {}
    set dis_m {}
    set dumps {}
    set rise $master_first
    set first 1
    while {1} {
        set fall [expr {$rise + $window}]
        if {$fall + $precharge_delay + $edge > $end} {
            break
        }
        # In the precharge M2B dumps the master sink current into VDD. The end of a
        # precharge gives that current alone while the slave is idle: a SET recharges
        # VCAP_S from VDD, and a falling VCAP_S draws tens of nA through its
        # capacitance to VDD.
        if {!$first} {
            set stop [expr {$rise - $precharge_lead}]
            set start [expr {$stop - $dump_window}]
            set clear 1
            foreach span $busy {
                if {[lindex $span 0] < $stop && $start < [lindex $span 1]} {
                    set clear 0
                }
            }
            if {$clear} {
                lappend dumps [list start $start stop $stop]
            }
        }
        lappend dis_m $rise "{vdd}" $fall 0
        lappend pre_m [expr {$rise - $precharge_lead}] "{vdd}" [expr {$fall + $precharge_delay}] 0
        lappend switches [expr {$rise - $precharge_lead + $half}] [expr {$rise + $half}] [expr {$fall + $half}] \
            [expr {$fall + $precharge_delay + $half}]
        lappend starts [list node vcap_m kind master start [expr {$rise + $half}] stop [expr {$fall + $half}]]
        if {$first} {
            dict set measures master [list start [expr {$rise + $half}] stop [expr {$fall + $half}]]
            dict set measures probe [list start [expr {$rise + $half}] stop [expr {$rise + $measure_window + $half}]]
            set stretched [moments [list $fall [expr {$fall + $precharge_delay}]]]
        }
        set first 0
        set rise [expr {$rise + $period}]
    }
    if {$first} {
        return -code error "bench: the run ends before the first master window"
    }

    set rounded {}
    dict for {key span} $measures {
        dict set rounded $key [dict map {word time} $span {moments $time}]
    }
    set pause_ops [lmap operation $pause_ops {dict map {word time} $operation {moments $time}}]
    set dumps [lmap dump $dumps {dict map {word time} $dump {moments $time}}]
    set starts [lmap start $starts {
        dict map {word value} $start {expr {$word in {start stop} ? [moments $value] : $value}}
    }]
    return [dict create end $end measures $rounded pause $pause_ops starts $starts dumps $dumps \
        stretch [expr {$measure_window - $window}] stretched $stretched \
        switches [lsort -real -unique [moments $switches]] \
        waves [dict create pre_s $pre_s dis_s $dis_s trim $trim pre_m $pre_m dis_m $dis_m]]
}

# DESIGN ENTRIES AND TEMPLATES

proc kuslope::bench::numbers {design paths} {
    foreach path $paths {
        if {![dict exists $design {*}$path]} {
            return -code error "bench: the design has no entry $path"
        }
        set value [dict get $design {*}$path]
        if {![string is double -strict $value]} {
            return -code error "bench: the design entry $path is '$value', not a number"
        }
    }
}

proc kuslope::bench::template {name} {
    variable root
    set path [file join $root benches $name.sp.in]
    if {![file readable $path]} {
        return -code error "bench: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [list $path $text]
}

proc kuslope::bench::fill {name values} {
    lassign [template $name] path text
    set deck [string map $values $text]
    if {[regexp {@[A-Z_0-9]+@} $deck placeholder]} {
        return -code error "bench: $path has a placeholder $placeholder that no value fills"
    }
    return $deck
}

# REGS DECK

proc kuslope::bench::regs_deck {design name} {
    variable edge
    variable slave_edge
    variable figures
    variable step_time
    variable max_step
    variable probe_tail
    variable search_span
    variable search_gain
    variable search_tolerance
    variable search_probes
    variable search_reach

    numbers $design {vdd tref_ns {regs ctrl_tt} {regs trim_offset}}
    set tref [expr {[dict get $design tref_ns] * 1e-9}]
    set vdd [dict get $design vdd]
    set ctrl [dict get $design regs ctrl_tt]
    set offset [dict get $design regs trim_offset]

    # TRIM_S follows CTRL_S through the search, so the low end of the range binds
    set ctrl_low [expr {$ctrl - $search_span}]
    set ctrl_high [expr {$ctrl + $search_span}]
    if {$ctrl_low <= 0} {
        return -code error "bench: the lock search from CTRL = $ctrl V would reach $ctrl_low V"
    }
    set trim [expr {$ctrl_low + $offset}]
    if {$trim < 0 || $offset > 0} {
        return -code error "bench: the nominal TRIM_S of $trim V lies outside 0 to CTRL_S ($ctrl_low V) at the low end of the lock search"
    }

    set plan [schedule $tref]
    set waves [dict get $plan waves]
    set probe [dict get $plan measures probe]
    set slave [dict get $plan measures slave]
    set fixed_stop [expr {max([dict get $probe stop], [dict get $slave stop]) + $probe_tail}]
    set probe_stop [expr {[dict get $probe stop] + $probe_tail}]
    set stretched [dict get $plan stretched]
    set levels [dict create nominal "{trim_nominal}" low 0 high "{ctrl}"]
    set trim_changes {}
    foreach {time level} [dict get $waves trim] {
        lappend trim_changes $time [dict get $levels $level]
    }
    set data $name.data
    set fixed_data ${name}_fixed.data
    # The slave's DIS edges keep their midpoints, the event times, at any edge time
    set dis_s {}
    foreach {time level} [dict get $waves dis_s] {
        lappend dis_s [expr {$time + ($edge - $slave_edge) / 2.0}] $level
    }
    set deck [fill regs [list \
        @NAME@ $name \
        @VDD@ $vdd \
        @CTRL@ $ctrl \
        @TRIM_OFFSET@ $offset \
        @CTRL_LOW@ [format %.4f $ctrl_low] \
        @CTRL_HIGH@ [format %.4f $ctrl_high] \
        @GAIN@ $search_gain \
        @TOLERANCE@ $search_tolerance \
        @REACH@ $search_reach \
        @PROBES@ $search_probes \
        @START@ [plain [dict get $probe start]] \
        @STOP@ [plain [dict get $probe stop]] \
        @TREF@ [plain $tref] \
        @TFIXED@ [ns $fixed_stop] \
        @TPROBE@ [ns $probe_stop] \
        @FIXED_DATA@ $fixed_data \
        @TRIM_S@ [pwl "{trim_nominal}" $trim_changes] \
        @STRETCH@ [ns [dict get $plan stretch]] \
        @DIS_M@ [pwl 0 [dict get $waves dis_m] $stretched] \
        @DIS_MB@ [pwl "{vdd}" [invert [dict get $waves dis_m]] $stretched] \
        @PRE_MB@ [pwl 0 [dict get $waves pre_m] $stretched] \
        @DIS_S@ [pwl 0 $dis_s {} $slave_edge] \
        @DIS_SB@ [pwl "{vdd}" [invert $dis_s] {} $slave_edge] \
        @PRE_SB@ [pwl 0 [dict get $waves pre_s]] \
        @TSTEP@ [ns $step_time] \
        @TSTOP@ [ns [dict get $plan end]] \
        @TMAX@ [ns $max_step] \
        @DATA@ $data \
    ]]

    set events [list \
        bench $name \
        data $data \
        fixed_data $fixed_data \
        tref [moments $tref] \
        figures [list {*}$figures] \
        {*}[dict get $plan measures] \
        pause [dict get $plan pause] \
        starts [dict get $plan starts] \
        dumps [dict get $plan dumps] \
        switches [dict get $plan switches]]
    return [list $deck $events]
}

# COMPARATOR SCHEDULE
# The run starts at a REF fall, so that both comparators are zeroed once before the
# first ramp, as in the comparator study. Cycle k has its zeroing from zero_after after
# the REF fall that opens it and its ramp at the REF rise that follows.

proc kuslope::bench::comparator_schedule {name tref zeroing cycles} {
    variable period
    variable idle
    lassign $zeroing zero_after coarse fine
    set rise [expr {$period - $tref}]

    set ramps_m {}
    set zeros_m {}
    for {set k 0} {$k < $cycles} {incr k} {
        lappend ramps_m [expr {$rise + $k * $period}]
        lappend zeros_m [expr {$k * $period + $zero_after}]
    }
    set ramps_s $ramps_m
    set zeros_s $zeros_m
    set isolated ""

    if {$name eq "zeroing"} {
        # The slave rests without zeroing for at least the idle time, while the
        # master runs on, then has one zeroing of its own and one ramp
        set rested [expr {[lindex $zeros_s end] + $coarse + $fine + $idle}]
        set k [expr {max($cycles, int(ceil(($rested - $zero_after) / $period - 1e-9)))}]
        set isolated [expr {$rise + $k * $period}]
        lappend zeros_s [expr {$k * $period + $zero_after}]
        lappend ramps_s $isolated
        for {set j $cycles} {$j <= $k} {incr j} {
            lappend ramps_m [expr {$rise + $j * $period}]
            lappend zeros_m [expr {$j * $period + $zero_after}]
        }
        set count [expr {$k + 1}]
    } else {
        set count $cycles
    }

    # The last REF cycle runs whole, with its zeroing, which the idle slave leaves out
    lappend zeros_m [expr {$count * $period + $zero_after}]
    if {$name ne "zeroing"} {
        lappend zeros_s [lindex $zeros_m end]
    }
    set end [expr {$rise + $count * $period}]
    return [dict create end $end isolated $isolated \
        ramps [dict create master $ramps_m slave $ramps_s] \
        zeros [dict create master $zeros_m slave $zeros_s]]
}

# Source of a register's ramps: from VDD at (VDD/2)/Tref for the given length, held while the
# switch opens, then back at VDD
proc kuslope::bench::ramps {starts ramp tref} {
    variable source_hold
    variable source_return
    set floor [format "{%g*vdd}" [expr {1.0 - $ramp / (2.0 * $tref)}]]
    set points [list 0 "{vdd}"]
    foreach start $starts {
        set bottom [expr {$start + $ramp}]
        lappend points [ns $start] "{vdd}" [ns $bottom] $floor [ns [expr {$bottom + $source_hold}]] $floor \
            [ns [expr {$bottom + $source_return}]] "{vdd}"
    }
    set lines {}
    for {set i 0} {$i < [llength $points]} {incr i 16} {
        lappend lines [join [lrange $points $i [expr {$i + 15}]] " "]
    }
    return [join $lines "\n+ "]
}

proc kuslope::bench::phase {starts from length} {
    set changes {}
    foreach start $starts {
        lappend changes [expr {$start + $from}] "{vdd}" [expr {$start + $from + $length}] 0
    }
    return [pwl 0 $changes]
}

# Control of a register's switch onto its source, 0 to 1 V, closed through each ramp
proc kuslope::bench::discharge {starts ramp} {
    set changes {}
    foreach start $starts {
        lappend changes $start 1 [expr {$start + $ramp}] 0
    }
    return [pwl 0 $changes]
}

# Gate of a register's precharge pfet: low, so precharging, except from precharge_lead
# before each ramp to the ramp's end
proc kuslope::bench::precharge {starts ramp} {
    variable precharge_lead
    set changes {}
    foreach start $starts {
        lappend changes [expr {$start - $precharge_lead}] "{vdd}" [expr {$start + $ramp}] 0
    }
    return [pwl 0 $changes]
}

# A register's MIM units, one instance each, and its wiring beside them
proc kuslope::bench::register {design side} {
    variable register_wiring
    set unit [dict get $design regs cap_unit]
    set count [expr {$side eq "master" ? [dict get $design n] : 1}]
    set s [string index $side 0]
    set lines {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend lines "XC[string toupper $s]$i vcap_$s vss sky130_fd_pr__cap_mim_m3_1 w=[dict get $unit w] l=[dict get $unit l]"
    }
    set mim [expr {$count * [kuslope::design::mim_fF [dict get $unit w] [dict get $unit l]]}]
    lappend lines [format "CW[string toupper $s] vcap_$s vss %.2ff" [expr {[dict get $register_wiring $side] * $mim}]]
    return [join $lines \n]
}

# COMPARATOR DECKS

proc kuslope::bench::comparator_deck {design name options} {
    variable root
    variable period
    variable precharge_after
    variable switch_ohm
    variable fit_from
    variable level_lead
    variable comparator_step
    variable comparator_max_step
    variable comparator_cycles
    variable comparator_figures
    variable converge_pct
    variable drift_cycles

    set cycles [dict get $comparator_cycles $name]
    dict for {option value} $options {
        if {$option ne "cycles"} {
            return -code error "bench: $name has no option $option; there is cycles"
        }
        if {![string is integer -strict $value] || $value < 2} {
            return -code error "bench: cycles is '$value', not a whole number from 2"
        }
        set cycles $value
    }
    if {$name eq "settle" && $cycles <= $drift_cycles} {
        return -code error "bench: settle takes its drift over $drift_cycles REF cycles and needs more than that, not $cycles"
    }

    # Every value that the deck needs, before anything is written
    set zeroing {{stabiliser zero_after_ns} {stabiliser coarse_ns} {stabiliser fine_ns}}
    numbers $design [list vdd tref_ns n {*}$zeroing {stabiliser level_offset_pct}]
    foreach path {{stabiliser level_divider} bias {regs cap_unit} {regs pre_master} {regs pre_slave}} {
        if {![dict exists $design {*}$path]} {
            return -code error "bench: the design has no entry $path"
        }
    }
    set vdd [dict get $design vdd]
    set tref [expr {[dict get $design tref_ns] * 1e-9}]
    set times [lmap path $zeroing {expr {[dict get $design {*}$path] * 1e-9}}]
    lassign $times zero_after coarse fine
    if {!($tref > 0 && $tref < $period) || $zero_after < 0 || !($coarse > 0) || !($fine > 0)} {
        return -code error "bench: Tref of [dict get $design tref_ns] ns and zeroing phases of\
            [join [lmap path $zeroing {dict get $design {*}$path}] /] ns do not fit a REF period of [ns $period]s"
    }
    if {$zero_after + $coarse + $fine > $period - $tref} {
        return -code error "bench: the zeroing ends [ns [expr {$zero_after + $coarse + $fine}]]s after REF falls,\
            past the next REF rise at [ns [expr {$period - $tref}]]s"
    }

    # The register falls from REF's rise until the tile's precharge starts, which must come
    # before the zeroing. A trip is read when the output rises before the zeroing holds it low.
    set ramp [expr {$tref + $precharge_after}]
    if {!($fit_from > 0 && $fit_from < $tref)} {
        return -code error "bench: the trip's line is fitted from [ns $fit_from]s into a ramp, not inside Tref"
    }
    if {$precharge_after >= $zero_after} {
        return -code error "bench: the precharge starts [ns $precharge_after]s after REF falls,\
            not before the zeroing's start at [ns $zero_after]s"
    }

    # The fine level's divider value, where the zeroing bench starts both stored gates
    kuslope::comparator::size $design stabiliser level_divider
    lassign [kuslope::comparator::level_halves [dict get $design stabiliser level_divider] \
        [dict get $design stabiliser level_offset_pct]] top bottom
    set share [expr {$bottom / ($top + $bottom)}]
    set g2 [expr {$name eq "zeroing" ? [format "{%.6f*vdd}" $share] : "0"}]

    set bias [kuslope::bias::netlist [dict get $design bias]]
    set path [file join $root doc studies comparator devices.spice]
    if {[catch {open $path r} channel]} {
        return -code error "bench: cannot read the device wrappers: $channel"
    }
    set devices [string trimright [read $channel]]
    close $channel

    set plan [comparator_schedule $name $tref $times $cycles]
    set ramps [dict get $plan ramps]
    set zeros [dict get $plan zeros]

    # The zeroing bench pulls the idle slave's stored gate up by kick_mv, as leakage over a
    # long idle would, so that its isolated zeroing must bring the gate back
    set kick ""
    set kick_wave "0 0"
    if {$name eq "zeroing"} {
        variable kick_mv
        variable kick_after
        variable kick_length
        variable kick_wiring_ff
        set store [kuslope::comparator::size $design stabiliser store]
        set farads [expr {([kuslope::design::mim_fF [dict get $store w] [dict get $store l]] + $kick_wiring_ff) * 1e-15}]
        set amps [expr {$kick_mv * 1e-3 * $farads / $kick_length}]
        set start [expr {[lindex [dict get $zeros slave] $cycles-1] + $coarse + $fine + $kick_after}]
        set kick [list $start $kick_length]
        set kick_wave [pwl 0 [list $start [format %.6g $amps] [expr {$start + $kick_length}] 0]]
    }
    # The lock bench's REF and the late window from REF's fall to the precharge's start, which
    # rises as REF falls so that no moment of the edge counts twice or not at all. Each edge's
    # midpoint lies on its event time, so the loop settles with the output's edge on REF's fall.
    set loop {}
    if {$name eq "lock"} {
        variable loop_pf
        variable loop_gain
        variable edge
        set ref {}
        set late {}
        foreach start [dict get $ramps master] {
            set fall [expr {$start + $tref - $edge / 2.0}]
            lappend ref [expr {$start - $edge / 2.0}] 1 $fall 0
            lappend late $fall 1 [expr {$fall + $precharge_after}] 0
        }
        # A change dk of the slope factor moves the edge by about -Tref dk
        set amps [expr {$loop_gain * $loop_pf * 1e-12 / $tref}]
        set loop [list @REF@ [pwl 0 $ref] @LATE@ [pwl 0 $late] @LOOP_PF@ $loop_pf @LOOP_GAIN@ $loop_gain \
            @LOOP_AMPS@ [format %.6g $amps]]
    }
    set data $name.data
    set deck [fill [expr {$name eq "settle" ? "trip" : $name}] [list {*}$loop \
        @NAME@ $name \
        @VDD@ $vdd \
        @DEVICES@ $devices \
        @BIAS@ $bias \
        @SWITCH_OHM@ $switch_ohm \
        @RAMP_M@ [ramps [dict get $ramps master] $ramp $tref] \
        @RAMP_S@ [ramps [dict get $ramps slave] $ramp $tref] \
        @DIS_M@ [discharge [dict get $ramps master] $ramp] \
        @DIS_S@ [discharge [dict get $ramps slave] $ramp] \
        @CAP_M@ [register $design master] \
        @CAP_S@ [register $design slave] \
        @PRE_MB@ [precharge [dict get $ramps master] $ramp] \
        @PRE_SB@ [precharge [dict get $ramps slave] $ramp] \
        @PRE_M_W@ [dict get $design regs pre_master w] \
        @PRE_M_L@ [dict get $design regs pre_master l] \
        @PRE_S_W@ [dict get $design regs pre_slave w] \
        @PRE_S_L@ [dict get $design regs pre_slave l] \
        @ZC_M@ [phase [dict get $zeros master] 0 $coarse] \
        @ZF_M@ [phase [dict get $zeros master] $coarse $fine] \
        @ZC_S@ [phase [dict get $zeros slave] 0 $coarse] \
        @ZF_S@ [phase [dict get $zeros slave] $coarse $fine] \
        @G2@ $g2 \
        @KICK@ $kick_wave \
        @TSTEP@ [ns $comparator_step] \
        @TSTOP@ [ns [dict get $plan end]] \
        @TMAX@ [ns $comparator_max_step] \
        @DATA@ $data \
    ]]

    set end [dict get $plan end]
    set events [list \
        bench $name \
        data $data \
        tref [moments $tref] \
        period [moments $period] \
        figures [list {*}[dict get $comparator_figures $name]] \
        cycles $cycles \
        window [moments [expr {$tref + $zero_after}]] \
        fit_from [moments $fit_from] \
        level_lead [moments $level_lead] \
        converge_pct $converge_pct \
        ramps [dict map {side starts} $ramps {moments $starts}] \
        zeroings [dict map {side starts} $zeros {moments $starts}] \
        phases [moments [list $coarse $fine]] \
        share [format %.6f $share]]
    switch -- $name {
        trip    { lappend events current [moments [list [expr {$end - $period}] $end]] }
        zeroing { lappend events isolated [moments [dict get $plan isolated]] kick [moments $kick] }
        settle  { lappend events drift_cycles $drift_cycles }
        lock    {
            variable lock_tolerance
            lappend events lock_tolerance [moments $lock_tolerance]
        }
    }
    return [list $deck $events]
}

# WRITE ONE DECK AND ITS EVENTS

proc kuslope::bench::emit {design name outdir {options {}}} {
    variable benches
    if {$name ni $benches} {
        return -code error "bench: no bench $name; there are [join [lrange $benches 0 end-1] {, }] and [lindex $benches end]"
    }
    if {[catch {dict size $options}]} {
        return -code error "bench: the options '$options' are not a dict"
    }
    if {$name eq "regs"} {
        if {[dict size $options]} {
            return -code error "bench: regs takes no options"
        }
        lassign [regs_deck $design $name] deck events
    } else {
        lassign [comparator_deck $design $name $options] deck events
    }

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
