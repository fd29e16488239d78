set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tool measure.tcl]
namespace import kuslope::measure::*

# MEASUREMENT SETTINGS, in seconds
set step_lead 1e-9
set step_fit {3e-9 13e-9}
set ctrl_lead 1e-9
set ctrl_settle 10e-9

proc fail {message} {
    puts stderr "regs_post: $message"
    exit 1
}

# EVENTS AND WAVEFORMS

if {[llength $argv] != 1} {
    fail "usage: tclsh benches/regs_post.tcl EVENTS"
}
if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set keys {bench data fixed_data tref figures probe master slave trim_low trim_high pause starts dumps switches}
if {[catch {kuslope::measure::read_events [lindex $argv 0] $keys} events]} {
    fail $events
}
set tref [dict get $events tref]

# The first probe of the lock search, at the fixed CTRL, and the run at the locked CTRL.
# The deck writes the second only when the search locks, so its absence fails every figure on it.
# The supply current is read apart, so that a file without it fails i_master_ua alone.
set columns {time v(vdd) v(vcap_m) v(vcap_s) v(ctrl) v(ctrl_s)}
set sources {}
foreach {source key wanted} [list fixed fixed_data $columns lock data $columns supply data {time i(vdd)}] {
    set path [file join $env(SIGNOFF_DIR) [dict get $events $key]]
    if {$source ne "fixed" && ![file exists $path]} {
        dict set sources $source [list error "no [dict get $events $key], so the lock search did not lock"]
    } elseif {$source eq "supply" && [dict exists $sources lock error]} {
        dict set sources $source [dict get $sources lock]
    } elseif {[catch {read_wrdata $path $wanted} waves]} {
        dict set sources $source [list error $waves]
    } else {
        dict set sources $source [list waves $waves]
    }
}

proc use {source} {
    global sources times waves
    set entry [dict get $sources $source]
    if {[dict exists $entry error]} {
        error [dict get $entry error]
    }
    set waves [dict get $entry waves]
    set times [dict get $waves time]
}

# FIGURES

proc wave {name} {
    global waves
    return [dict get $waves v($name)]
}

proc supply {} {
    global times
    return [value_at $times [wave vdd] [lindex $times 0]]
}

proc slope_of {window node} {
    global events times
    set vdd [supply]
    set start [dict get $events $window start]
    set stop [dict get $events $window stop]
    return [slope $times [wave $node] [expr {0.95 * $vdd}] [expr {0.55 * $vdd}] $start $stop]
}

proc slope_pct {window node} {
    global tref
    set nominal [expr {[supply] / 2 / $tref}]
    return [expr {100 * ([slope_of $window $node] / $nominal - 1)}]
}

proc ratio_pct {window} {
    return [expr {100 * ([slope_of $window vcap_s] / [slope_of master vcap_m] - 1)}]
}

# Write, hold and read against the continuous discharge, compared where
# each crosses the level that the continuous one has Tref after its start
proc pause_ns {} {
    global events times tref
    set node [wave vcap_s]
    set start [dict get $events slave start]
    set stop [dict get $events slave stop]
    set level [value_at $times $node [expr {$start + $tref}]]
    set continuous [expr {[cross $times $node $level fall $start $stop] - $start}]
    set errors {}
    foreach operation [dict get $events pause] {
        set read [dict get $operation read]
        set late [expr {[cross $times $node $level fall $read [dict get $operation stop]] - $read}]
        lappend errors [pause_error [dict get $operation tin] $late $continuous]
    }
    if {[llength $errors] == 0} {
        error "the events list no write, hold and read"
    }
    return [expr {1e9 * [worst_magnitude $errors]}]
}

# Step of every discharge start long enough for the fit: {kind start value ...}
proc start_steps {} {
    global events times step_lead step_fit
    lassign $step_fit fit_from fit_to
    set steps {}
    set kinds {}
    foreach start [dict get $events starts] {
        set on [dict get $start start]
        if {[dict get $start stop] - $on < $fit_to + 2e-9} {
            continue
        }
        lappend kinds [dict get $start kind]
        lappend steps [dict get $start kind] $on \
            [step $times [wave [dict get $start node]] $on $step_lead $fit_from $fit_to]
    }
    foreach kind {master write read} {
        if {$kind ni $kinds} {
            error "no $kind start is long enough for a step"
        }
    }
    return $steps
}

proc step_mv {} {
    set values {}
    foreach {kind on value} [start_steps] {
        lappend values $value
    }
    return [expr {1e3 * [worst_magnitude $values]}]
}

# Change of CTRL and CTRL_S across each switch event, up to the next event
proc ctrl_step_mv {} {
    global events times ctrl_lead ctrl_settle
    set switches [dict get $events switches]
    lappend switches [lindex $times end]
    set changes {}
    foreach moment [lrange $switches 0 end-1] next [lrange $switches 1 end] {
        set after [expr {min($moment + $ctrl_settle, $next - $ctrl_lead)}]
        if {$after <= $moment} {
            error "switch events at $moment and $next are too close to measure"
        }
        foreach node {ctrl ctrl_s} {
            set values [wave $node]
            lappend changes [expr {[value_at $times $values $after] - [value_at $times $values [expr {$moment - $ctrl_lead}]]}]
        }
    }
    return [expr {1e3 * [worst_magnitude $changes]}]
}

# Master sink current in uA, the mean supply current of the dump windows.
# The source's branch current flows into its positive node, so it is negative.
proc i_master_ua {} {
    global events times waves
    set windows [dict get $events dumps]
    if {[llength $windows] == 0} {
        error "the events list no dump window clear of a slave SET"
    }
    set currents [dict get $waves i(vdd)]
    set total 0.0
    foreach window $windows {
        set total [expr {$total + [average $times $currents [dict get $window start] [dict get $window stop]]}]
    }
    return [expr {-1e6 * $total / [llength $windows]}]
}

# Slopes at the fixed CTRL, all else at the locked CTRL
set recipes {
    slope_master_pct    {fixed {slope_pct probe vcap_m}}
    slope_slave_pct     {fixed {slope_pct slave vcap_s}}
    ratio_pct           {lock {ratio_pct slave}}
    ratio_trim_low_pct  {lock {ratio_pct trim_low}}
    ratio_trim_high_pct {lock {ratio_pct trim_high}}
    pause_ns            {lock pause_ns}
    step_mv             {lock step_mv}
    ctrl_step_mv        {lock ctrl_step_mv}
    i_master_ua         {supply i_master_ua}
}

# Far from tt a register at the fixed CTRL can miss 0.55 VDD inside its window,
# so the two slopes there may be left out. own_slope_master, at tt only, still
# fails in signoff when its figure is missing.
set optional {slope_master_pct slope_slave_pct}

# PRINT WHAT WAS MEASURED
set failures {}
foreach figure [dict get $events figures] {
    if {![dict exists $recipes $figure]} {
        lappend failures "$figure: no such figure"
        continue
    }
    lassign [dict get $recipes $figure] source recipe
    if {[catch {use $source; {*}$recipe} value]} {
        if {$figure in $optional && [string match "measure: no fall through *" $value]} {
            puts "$figure left out: $value"
        } else {
            lappend failures "$figure: $value"
        }
        continue
    }
    puts [format "%s = %.6g" $figure $value]
}

# The step of every start, one line each, into the file that KUSLOPE_STEP_STARTS names:
# for studies of the step, never read by sign-off
if {[info exists env(KUSLOPE_STEP_STARTS)]} {
    if {[catch {use lock; start_steps} steps]} {
        lappend failures "step starts: $steps"
    } else {
        set channel [open $env(KUSLOPE_STEP_STARTS) w]
        foreach {kind on value} $steps {
            puts $channel [format "%s %.4f ns %.4f mV" $kind [expr {1e9 * $on}] [expr {1e3 * $value}]]
        }
        close $channel
    }
}
if {[llength $failures]} {
    fail [join $failures "\nregs_post: "]
}
