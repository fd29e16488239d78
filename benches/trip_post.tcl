set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tool study.tcl]

proc fail {message} {
    puts stderr "trip_post: $message"
    exit 1
}

# EVENTS AND WAVEFORMS

if {[llength $argv] != 1} {
    fail "usage: tclsh benches/trip_post.tcl EVENTS"
}
if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set keys {bench data figures cycles window fit_from level_lead converge_pct ramps}
if {[catch {kuslope::measure::read_events [lindex $argv 0] $keys} events]} {
    fail $events
}
set bench [dict get $events bench]
switch -- $bench {
    trip    { set more current }
    zeroing { set more {isolated kick} }
    settle  { set more drift_cycles }
    lock    { set more {tref lock_tolerance} }
    default { fail "the events are for the bench $bench, not trip, zeroing, settle or lock" }
}
foreach key $more {
    if {![dict exists $events $key]} {
        fail "[lindex $argv 0] has no entry $key"
    }
}
foreach side {master slave} {
    if {![dict exists $events ramps $side]} {
        fail "[lindex $argv 0] lists no $side ramps"
    }
}

set columns {time v(vdd) v(vcap_m) v(vcap_s) v(out_m) v(out_s) v(xdut.level_m) v(xdut.level_s) v(xdut.g2_s) i(vdd) i(vnb)}
if {[catch {kuslope::measure::read_wrdata [file join $env(SIGNOFF_DIR) [dict get $events data]] $columns} waves]} {
    fail $waves
}
set times [dict get $waves time]
set vdd [lindex [dict get $waves v(vdd)] 0]
if {!($vdd > 0)} {
    fail "the supply starts at $vdd V"
}

# TRIPS OF EVERY RAMP
# A ramp without a trip keeps its message in place of the trip

proc ramp {side start} {
    global events times waves vdd
    set s [string index $side 0]
    set level [kuslope::measure::value_at $times [dict get $waves v(xdut.level_$s)] \
        [expr {$start - [dict get $events level_lead]}]]
    kuslope::study::line_trip $times [dict get $waves v(vcap_$s)] [dict get $waves v(out_$s)] \
        $vdd $level $start [expr {$start + [dict get $events fit_from]}] [expr {$start + [dict get $events window]}]
}

foreach side {master slave} {
    set trips($side) {}
    set cycle 0
    foreach start [dict get $events ramps $side] {
        incr cycle
        if {[catch {ramp $side $start} trip]} {
            set trip [dict create error "$side ramp $cycle: $trip"]
        }
        lappend trips($side) $trip
    }
}

# One cycle's trip, counted from 1
proc trip {side cycle} {
    global trips
    set trip [lindex $trips($side) [expr {$cycle - 1}]]
    if {$trip eq ""} {
        error "no $side ramp $cycle"
    }
    if {[dict exists $trip error]} {
        error [dict get $trip error]
    }
    return $trip
}

# Converged slope-equivalent trips, over the calibration cycles
proc steady {side} {
    global events trips
    set values [lmap trip [lrange $trips($side) 0 [dict get $events cycles]-1] {
        expr {[dict exists $trip error] ? "" : [dict get $trip trip_pct]}
    }]
    if {[catch {kuslope::study::converge_after_gaps $values [dict get $events converge_pct]} steady]} {
        error "$side: $steady"
    }
    return $steady
}

# Change of the slope-equivalent trip over the last drift_cycles REF cycles
proc drift {side} {
    global events
    set last [dict get $events cycles]
    set span [dict get $events drift_cycles]
    if {![string is integer -strict $span] || $span < 1 || $span >= $last} {
        error "a drift over $span of $last REF cycles"
    }
    expr {[dict get [trip $side $last] trip_pct] - [dict get [trip $side [expr {$last - $span}]] trip_pct]}
}

proc worst_drift {} {
    set master [drift master]
    set slave [drift slave]
    expr {abs($slave) > abs($master) ? $slave : $master}
}

proc worst {cycle} {
    set sample [dict create master_mv [dict get [trip master $cycle] trip_mv] \
        slave_mv [dict get [trip slave $cycle] trip_mv]]
    dict get [kuslope::study::worst_trip [list $sample]] trip_mv
}

# The slave's stored gate after the disturbance less before it
proc kick {} {
    global events times waves
    lassign [dict get $events kick] start length
    set wave [dict get $waves v(xdut.g2_s)]
    expr {1e3 * ([kuslope::measure::value_at $times $wave [expr {$start + $length + 5e-9}]] \
        - [kuslope::measure::value_at $times $wave [expr {$start - 5e-9}]])}
}

# The last edge's time from REF's fall, in ns; the lock bench's loop must have brought it
# within lock_tolerance, or no figure of that comparator stands
proc edge {side} {
    global events
    set last [dict get $events cycles]
    set fall [expr {[lindex [dict get $events ramps $side] $last-1] + [dict get $events tref]}]
    set edge [expr {[dict get [trip $side $last] t_out] - $fall}]
    set tolerance [dict get $events lock_tolerance]
    if {!(abs($edge) <= $tolerance)} {
        error [format "the %s loop has not locked: the last edge lies %.3f ns from REF's fall, beyond %.3f ns" \
            $side [expr {$edge * 1e9}] [expr {$tolerance * 1e9}]]
    }
    expr {$edge * 1e9}
}

# The register's fitted slope on the last REF cycle against (VDD/2)/Tref, in %
proc slope {side} {
    global events vdd
    edge $side
    set rate [dict get [trip $side [dict get $events cycles]] rate]
    expr {(-$rate * [dict get $events tref] / ($vdd / 2.0) - 1.0) * 100.0}
}

proc current {column} {
    global events times waves
    lassign [dict get $events current] from to
    kuslope::study::mean_current $times [dict get $waves $column] $from $to
}

# FIGURES

set last [dict get $events cycles]
if {$bench eq "trip"} {
    set recipes {
        trip_master_mv  {dict get [trip master $last] trip_mv}
        trip_slave_mv   {dict get [trip slave $last] trip_mv}
        trip_mv         {worst $last}
        delay_master_ns {dict get [trip master $last] delay_ns}
        delay_slave_ns  {dict get [trip slave $last] delay_ns}
        slave_pct       {dict get [trip slave $last] trip_pct}
        cycles_master   {dict get [steady master] cycles}
        cycles_slave    {dict get [steady slave] cycles}
        current_ua      {current i(vdd)}
        bias_ua         {expr {-[current i(vnb)]}}
    }
} elseif {$bench eq "lock"} {
    set recipes {
        trip_master_mv   {edge master; dict get [trip master $last] trip_mv}
        trip_slave_mv    {edge slave; dict get [trip slave $last] trip_mv}
        trip_mv          {edge master; edge slave; worst $last}
        delay_master_ns  {edge master; dict get [trip master $last] delay_ns}
        delay_slave_ns   {edge slave; dict get [trip slave $last] delay_ns}
        slope_master_pct {slope master}
        slope_slave_pct  {slope slave}
        edge_master_ns   {edge master}
        edge_slave_ns    {edge slave}
    }
} elseif {$bench eq "settle"} {
    set recipes {
        trip_master_mv   {dict get [trip master $last] trip_mv}
        trip_slave_mv    {dict get [trip slave $last] trip_mv}
        trip_mv          {worst $last}
        drift_master_pct {drift master}
        drift_slave_pct  {drift slave}
        drift_pct        {worst_drift}
    }
} else {
    set isolated [expr {[lsearch -exact -real [dict get $events ramps slave] [dict get $events isolated]] + 1}]
    if {$isolated == 0} {
        fail "the isolated ramp at [dict get $events isolated] s is not among the slave's ramps"
    }
    set recipes {
        slave_pct    {steady slave; dict get [trip slave $last] trip_pct}
        isolated_pct {steady slave; expr {[dict get [trip slave $isolated] trip_pct] - [dict get [trip slave $last] trip_pct]}}
        trip_mv      {worst $last}
        kick_mv      {kick}
    }
}

set failures {}
foreach figure [dict get $events figures] {
    if {![dict exists $recipes $figure]} {
        lappend failures "$figure: no such figure of the $bench bench"
        continue
    }
    if {[catch [dict get $recipes $figure] value]} {
        lappend failures "$figure: $value"
        continue
    }
    if {[string match cycles_* $figure]} {
        puts "$figure = $value"
    } else {
        puts [format "%s = %.6g" $figure $value]
    }
}
if {[llength $failures]} {
    fail [join $failures "\ntrip_post: "]
}
