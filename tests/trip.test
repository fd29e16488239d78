package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach module {design bench study} {
    source [file join $root tool $module.tcl]
}

namespace eval trip_test {
    variable root $::root
    variable scratch [file join [temporaryDirectory] trip_test]
    variable design [kuslope::design::load [file join $root design tile.tcl]]
    variable kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
        sky130A libs.tech combined sky130.lib.spice]
    variable cycles 8                      ;# REF cycles of the stand-in trip runs
    variable settle_cycles 20              ;# and of its settle runs
    variable lock_cycles 10                ;# and of its lock runs
    variable runs {}
}

proc trip_test::folder {name} {
    variable scratch
    set path [file join $scratch $name]
    file delete -force $path
    file mkdir $path
    return $path
}

proc trip_test::read {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

proc trip_test::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc trip_test::near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc trip_test::vdd {} {
    variable design
    dict get $design vdd
}

# Register slope of the benches, (VDD/2)/Tref, in V/s
proc trip_test::slope {} {
    variable design
    expr {[vdd] / 2.0 / ([dict get $design tref_ns] * 1e-9)}
}

# Stand-in threshold that gives a trip of trip volts on the ramp with the delay
proc trip_test::offset {trip delay} {
    expr {$trip + [slope] * $delay}
}

proc trip_test::share {} {
    variable design
    lassign [kuslope::comparator::level_halves [dict get $design stabiliser level_divider] \
        [dict get $design stabiliser level_offset_pct]] top bottom
    expr {$bottom / ($top + $bottom)}
}

# Decks of the stand-in runs: the product zeroing bench and a shorter trip bench
proc trip_test::deck {name} {
    variable design
    variable scratch
    variable cycles
    variable settle_cycles
    variable lock_cycles
    set folder [file join $scratch deck]
    if {![file exists [file join $folder $name.sp]]} {
        set options [dict get [list trip [list cycles $cycles] zeroing {} settle [list cycles $settle_cycles] \
            lock [list cycles $lock_cycles]] $name]
        kuslope::bench::emit $design $name $folder $options
    }
    return $folder
}

# Run a deck on the stand-in with planted values, as signoff would: its own folder,
# one thread, the kit's models, the [spice] options and the cell ahead of the deck's body
proc trip_test::standin {name bench planted {decks ""}} {
    variable root
    variable kit
    set delay 2.5e-9
    set values [dict create \
        standin_offset_m [offset 0.0 $delay] standin_offset_s [offset 0.0 $delay] \
        standin_delay_m $delay standin_delay_s $delay standin_tau_m 35e-9 standin_tau_s 10e-9 \
        standin_gain 0.05 standin_leak 0 standin_share [share] standin_current 21.6e-6]
    set values [dict merge $values $planted]
    set folder [folder $name]
    set lines [list "* $bench on the behavioural stand-in of tr_comp" ".lib $kit tt" ".option reltol=1e-4"]
    dict for {key value} $values {
        lappend lines ".param $key=$value"
    }
    lappend lines ".include [file join $root tests cases trip_standin.spice]"
    if {$decks eq ""} {
        set decks [deck $bench]
    }
    set body [split [read [file join $decks $bench.sp]] \n]
    write [file join $folder run.sp] [join [concat $lines [lrange $body 1 end]] \n]
    write [file join $folder .spiceinit] "set num_threads=1\n"
    set saved [pwd]
    cd $folder
    try {
        exec env OMP_NUM_THREADS=1 SPICE_USERINIT_DIR=$folder ngspice -b run.sp > run.log 2>@1
    } finally {
        cd $saved
    }
    return $folder
}

# Run the post; returns the exit code, the figures that it printed and its messages
proc trip_test::post {folder bench {events ""}} {
    variable root
    if {$events eq ""} {
        set events [file join [deck $bench] $bench.events]
    }
    set output [file join [folder post_output] stdout]
    set command [list tclsh [file join $root benches trip_post.tcl] $events]
    if {$folder ne ""} {
        set command [linsert $command 0 env SIGNOFF_DIR=$folder]
    } else {
        set command [linsert $command 0 env -u SIGNOFF_DIR]
    }
    set code 0
    if {[catch {exec {*}$command > $output 2> $output.err} message options]} {
        set code [lindex [dict get $options -errorcode] end]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            set code "did not run: $message"
        }
    }
    set figures {}
    foreach line [split [read $output] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {$line ne ""} {
            dict set figures unparsed $line
        }
    }
    return [list $code $figures [string trim [read $output.err]]]
}

# Figures of one planted run, made once
proc trip_test::figures {name bench planted} {
    variable runs
    if {![dict exists $runs $name]} {
        dict set runs $name [post [standin $name $bench $planted] $bench]
    }
    return [dict get $runs $name]
}

proc trip_test::figure {run name} {
    lassign [$run] code figures
    if {![dict exists $figures $name]} {
        return "no $name; exit $code, printed [dict keys $figures]"
    }
    return [dict get $figures $name]
}

# Master +44 mV and slave -46 mV, the slave worse
proc trip_test::run_a {} {
    figures a trip [list standin_offset_m [offset 0.044 2.5e-9] standin_offset_s [offset -0.046 2.5e-9]]
}

# Master +46 mV and slave -44 mV, the master worse
proc trip_test::run_b {} {
    figures b trip [list standin_offset_m [offset 0.046 2.5e-9] standin_offset_s [offset -0.044 2.5e-9]]
}

# The master's output rises only 25 ns after the register's ramp crosses VDD/2, after the
# zeroing has started 15 ns past REF's fall; the slave's threshold lies below the ramp's floor
proc trip_test::run_c {} {
    figures c trip {standin_offset_m 0 standin_delay_m 25e-9 standin_offset_s -0.5}
}

# The master's output is high before every ramp; the slave trips at +20 mV
proc trip_test::run_d {} {
    figures d trip [list standin_offset_m 1.0 standin_offset_s [offset 0.020 2.5e-9]]
}

# Zeroing bench without droop, master +10 mV and slave -30 mV
proc trip_test::run_e {} {
    figures e zeroing [list standin_offset_m [offset 0.010 2.5e-9] standin_offset_s [offset -0.030 2.5e-9]]
}

# Zeroing bench with g2 drooping 11 mV/us, a slow slave zeroing, master +40 mV and slave -20 mV
proc trip_test::run_f {} {
    figures f zeroing [list standin_offset_m [offset 0.040 2.5e-9] standin_offset_s [offset -0.020 2.5e-9] \
        standin_leak 11e3 standin_tau_s 40e-9]
}

# Settle bench: the slave's zeroing slow enough to drift 0.11 % over the last 10 of 20
# cycles, the master's settled
proc trip_test::run_s {} {
    figures s settle {standin_tau_s 103.5e-9 standin_tau_m 10e-9}
}

# The master's zeroing slow enough to drift 0.09 %, the slave's settled
proc trip_test::run_t {} {
    figures t settle {standin_tau_m 98e-9 standin_tau_s 10e-9}
}

# Change of the stand-in's slope-equivalent trip over the last span of cycles of a settle
# run, from its stored gate at the two ramps' starts through the stand-in's gain
proc trip_test::g2_drift {run side span} {
    variable scratch
    set s [string index $side 0]
    set events [kuslope::measure::read_events [file join [deck settle] settle.events] {ramps}]
    set starts [dict get $events ramps $side]
    set waves [kuslope::measure::read_wrdata [file join $scratch $run settle.data] [list time v(xdut.g2_$s)]]
    set times [dict get $waves time]
    set late [kuslope::measure::value_at $times [dict get $waves v(xdut.g2_$s)] [lindex $starts end]]
    set early [kuslope::measure::value_at $times [dict get $waves v(xdut.g2_$s)] [lindex $starts end-$span]]
    expr {-0.05 * ($late - $early) / ([vdd] / 2.0) * 100.0}
}

# Slope-equivalent trips of the stand-in over the cycles from g2 at 0 V: one
# zeroing before each ramp takes g2 exp(-fine/tau) of the way that remains
proc trip_test::expected_cycles {trip tau count} {
    variable design
    set fine [expr {[dict get $design stabiliser fine_ns] * 1e-9}]
    set half [expr {[vdd] / 2.0}]
    set left [expr {[share] * [vdd]}]
    set values {}
    for {set cycle 1} {$cycle <= $count} {incr cycle} {
        set left [expr {$left * exp(-$fine / $tau)}]
        lappend values [expr {-($trip - 0.05 * $left) / $half * 100.0}]
    }
    dict get [kuslope::study::converge $values $kuslope::bench::converge_pct] cycles
}

# PWL points of a source of a deck, {time level ...}, times in ns
proc trip_test::pwl_of {text source} {
    set joined [string map [list "\n+ " " "] $text]
    if {![regexp -line "^$source \\S+ \\S+ PWL\\((\[^)\]*)\\)" $joined -> points]} {
        error "no PWL source $source"
    }
    return [string map {n "" "{" "" "}" ""} $points]
}

# Spans in which a phase source is high, {start length ...} in ns
proc trip_test::high_spans {points} {
    set spans {}
    for {set i 0} {$i < [llength $points] - 2} {incr i 2} {
        lassign [lrange $points $i [expr {$i + 3}]] t0 v0 t1 v1
        if {$v0 eq "0" && $v1 ne "0"} {
            set start $t0
        } elseif {$v0 ne "0" && $v1 eq "0"} {
            lappend spans [format %.4f $start] [format %.4f [expr {$t0 - $start}]]
        }
    }
    return $spans
}

# Falling ramps of a register source, {start length floor ...} in ns
proc trip_test::falls {points} {
    set falls {}
    for {set i 0} {$i < [llength $points] - 2} {incr i 2} {
        lassign [lrange $points $i [expr {$i + 3}]] t0 v0 t1 v1
        if {$v0 eq "vdd" && $v1 ne "vdd"} {
            lappend falls [format %.4f $t0] [format %.4f [expr {$t1 - $t0}]] $v1
        }
    }
    return $falls
}

# DECK GENERATOR
test trip-1.0 {each deck has its title, one tr_comp on its ports in order, no .lib and no placeholder} -body {
    set order [string tolower [join $kuslope::comparator::ports " "]]
    lmap name {trip zeroing} {
        set folder [trip_test::folder product_$name]
        kuslope::bench::emit $trip_test::design $name $folder
        set text [trip_test::read [file join $folder $name.sp]]
        list [string match "$name: *tool/kuslope.tcl bench $name" [lindex [split $text \n] 0]] \
            [regexp -all -line -nocase {^x\S* .* tr_comp$} $text] \
            [regexp -line "^xdut $order tr_comp\$" $text] \
            [regexp -line -nocase {^\.lib} $text] [regexp {@[A-Z_0-9]+@} $text]
    }
} -result {{1 1 1 0 0} {1 1 1 0 0}}

test trip-1.1 {the decks carry the device wrappers as written in the study's file, and the bias cell of the design} -body {
    set wrappers [string trim [trip_test::read [file join $trip_test::root doc studies comparator devices.spice]]]
    set bias [kuslope::bias::netlist [dict get $trip_test::design bias]]
    kuslope::bench::emit $trip_test::design trip [file join $trip_test::scratch wrappers]
    set text [trip_test::read [file join $trip_test::scratch wrappers trip.sp]]
    list [expr {[string first $wrappers $text] >= 0}] [expr {[string first $bias $text] >= 0}] \
        [regexp -line {^XBIAS vdd_bias vss nb_bias bias$} $text] [regexp -line {^VNB nb_bias nb 0$} $text]
} -result {1 1 1 1}

test trip-1.2 {the cell, the bias cell and the loads each have a VDD source of their own} -body {
    kuslope::bench::emit $trip_test::design trip [file join $trip_test::scratch supplies]
    set text [trip_test::read [file join $trip_test::scratch supplies trip.sp]]
    set loads [regexp -all -line {^XL\S+ out_[ms]b out_[ms] (vdd_load vdd_load pfet w=0\.84|vss vss nfet w=0\.42) l=0\.15$} $text]
    list [regexp -all -line {^V\S+ vdd 0 \{vdd\}$} $text] [regexp -all -line {^V\S+ vdd_bias 0 \{vdd\}$} $text] \
        [regexp -all -line {^V\S+ vdd_load 0 \{vdd\}$} $text] $loads
} -result {1 1 1 4}

test trip-1.3 {g2 starts at 0 V in the trip bench and at the fine level's divider value in the zeroing bench} -body {
    set found {}
    foreach name {trip zeroing} {
        kuslope::bench::emit $trip_test::design $name [file join $trip_test::scratch start]
        set text [trip_test::read [file join $trip_test::scratch start $name.sp]]
        regexp -line {^\.ic (.*)$} $text -> line
        lappend found $line
    }
    # The lower half's share of the divider by hand, from the design's offset
    set share [format %.6f [expr {(1.0 + [dict get $trip_test::design stabiliser level_offset_pct] / 100.0) / 2.0}]]
    set starts [regexp -all -inline {\{([0-9.]+)\*vdd\}} [lindex $found 1]]
    list [lindex $found 0] [llength $starts] [expr {abs([lindex $starts 1] - $share) < 1e-4 && [lindex $starts 1] == [lindex $starts 3]}] \
        [expr {abs([trip_test::share] - $share) < 1e-4}]
} -result {{v(xdut.g2_m)=0 v(xdut.g2_s)=0} 4 1 1}

test trip-1.4 {the product trip bench runs 12 REF cycles, both ramps at the operating slope, and its last cycle whole} -body {
    set folder [file join $trip_test::scratch product]
    kuslope::bench::emit $trip_test::design trip $folder
    set text [trip_test::read [file join $folder trip.sp]]
    set events [kuslope::measure::read_events [file join $folder trip.events] {cycles ramps current}]
    set shapes {}
    foreach source {VRAMPM VRAMPS} {
        lappend shapes [lsort -unique [lmap {start length floor} [trip_test::falls [trip_test::pwl_of $text $source]] {
            list $length $floor
        }]]
    }
    regexp -line {^tran \S+ (\S+)n } $text -> stop
    list [dict get $events cycles] [llength [dict get $events ramps master]] [llength [dict get $events ramps slave]] \
        {*}$shapes [format %.4g [lindex [dict get $events current] 0]] [format %.4g [lindex [dict get $events current] 1]] \
        [format %.1f $stop]
} -result {12 12 12 {{105.0000 0.475*vdd}} {{105.0000 0.475*vdd}} 2.3e-06 2.5e-06 2500.0}

test trip-1.5 {every zeroing is 20 ns coarse, then 40 ns fine} -body {
    kuslope::bench::emit $trip_test::design trip [file join $trip_test::scratch phases]
    set text [trip_test::read [file join $trip_test::scratch phases trip.sp]]
    set found {}
    foreach {coarse fine} {VZCM VZFM VZCS VZFS} {
        set zc [trip_test::high_spans [trip_test::pwl_of $text $coarse]]
        set zf [trip_test::high_spans [trip_test::pwl_of $text $fine]]
        lappend found [llength $zc] [lsort -unique [lmap {start length} $zc {set length}]] \
            [lsort -unique [lmap {start length} $zf {set length}]] \
            [lsort -unique [lmap {start length} $zc {next width} $zf {format %.4f [expr {$next - $start}]}]]
    }
    set found
} -result {26 20.0000 40.0000 20.0000 26 20.0000 40.0000 20.0000}

test trip-1.6 {zeroings start 15 ns after each REF fall, and each ramp follows one} -body {
    kuslope::bench::emit $trip_test::design trip [file join $trip_test::scratch after]
    set text [trip_test::read [file join $trip_test::scratch after trip.sp]]
    set ramps [lmap {start length floor} [trip_test::falls [trip_test::pwl_of $text VRAMPM]] {set start}]
    set zc [lmap {start length} [trip_test::high_spans [trip_test::pwl_of $text VZCM]] {set start}]
    # REF falls 100 ns after each ramp starts, and the run starts at a fall
    set falls [concat 0 [lmap start $ramps {expr {$start + 100.0}}]]
    set offsets [lsort -unique [lmap start $zc fall $falls {format %.4f [expr {$start - $fall}]}]]
    set before [lsort -unique [lmap start $ramps zero [lrange $zc 0 end-1] {expr {$start - $zero > 75.0}}]]
    list $offsets $before
} -result {15.0000 1}

test trip-1.7 {the product zeroing bench: 12 cycles, the slave idle for at least 2 us, one isolated zeroing and ramp, the master on} -body {
    set folder [file join $trip_test::scratch product]
    kuslope::bench::emit $trip_test::design zeroing $folder
    set text [trip_test::read [file join $folder zeroing.sp]]
    set events [kuslope::measure::read_events [file join $folder zeroing.events] {cycles ramps isolated}]
    set slave [lmap {start length floor} [trip_test::falls [trip_test::pwl_of $text VRAMPS]] {set start}]
    set master [lmap {start length floor} [trip_test::falls [trip_test::pwl_of $text VRAMPM]] {set start}]
    set zf [trip_test::high_spans [trip_test::pwl_of $text VZFS]]
    set zc [lmap {start length} [trip_test::high_spans [trip_test::pwl_of $text VZCS]] {set start}]
    set rest [expr {[lindex $zc end] - [lindex $zf end-3] - [lindex $zf end-2]}]
    list [dict get $events cycles] [llength $slave] [llength $zc] [expr {$rest >= 2000.0}] \
        [format %.1f [expr {[lindex $slave end] - [lindex $zc end]}]] \
        [format %.4g [dict get $events isolated]] [expr {[lindex $master end] == [lindex $slave end]}] \
        [llength $master]
} -result {12 13 13 1 85.0 4.5e-06 1 23}

test trip-1.8 {a design without an entry that the benches need fails and writes nothing} -body {
    set found {}
    foreach path {{stabiliser fine_ns} {stabiliser level_divider} bias tref_ns} {
        set design $trip_test::design
        dict unset design {*}$path
        foreach name {trip zeroing} {
            set folder [trip_test::folder missing_[join $path _]_$name]
            lappend found [catch {kuslope::bench::emit $design $name $folder} message] $message \
                [glob -nocomplain -tails -directory $folder *]
        }
    }
    set found
} -result {1 {bench: the design has no entry stabiliser fine_ns} {} 1 {bench: the design has no entry stabiliser fine_ns} {} 1 {bench: the design has no entry stabiliser level_divider} {} 1 {bench: the design has no entry stabiliser level_divider} {} 1 {bench: the design has no entry bias} {} 1 {bench: the design has no entry bias} {} 1 {bench: the design has no entry tref_ns} {} 1 {bench: the design has no entry tref_ns} {}}

test trip-1.9 {a garbled entry, a zeroing past the next REF rise and a bad bias size fail and write nothing} -body {
    set found {}
    foreach {path value pattern} {
        {stabiliser coarse_ns} 2x0  "*coarse_ns is '2x0', not a number"
        {stabiliser fine_ns}   70   "*zeroing ends 105.0000ns after REF falls*"
        {bias mirror}          {w 1} "bias: mirror has no positive l"
    } {
        set design $trip_test::design
        dict set design {*}$path $value
        set folder [trip_test::folder bad_[join $path _]]
        lappend found [catch {kuslope::bench::emit $design trip $folder} message] [string match $pattern $message] \
            [glob -nocomplain -tails -directory $folder *]
    }
    set found
} -result {1 1 {} 1 1 {} 1 1 {}}

test trip-1.10 {an unknown bench names the five there are, and a bad cycle count fails} -body {
    list [catch {kuslope::bench::emit $trip_test::design nokit [trip_test::folder unknown]} message] $message \
        [catch {kuslope::bench::emit $trip_test::design trip [trip_test::folder few] {cycles 1}} message] $message \
        [catch {kuslope::bench::emit $trip_test::design trip [trip_test::folder other] {samples 4}} message] $message \
        [glob -nocomplain -tails -directory [file join $trip_test::scratch few] *]
} -result {1 {bench: no bench nokit; there are regs, trip, zeroing, settle and lock} 1 {bench: cycles is '1', not a whole number from 2} 1 {bench: trip has no option samples; there is cycles} {}}

test trip-1.10.1 {the settle bench runs 60 REF cycles of the trip deck from g2 at 0 V and takes its drift over the last 10} -body {
    set folder [file join $trip_test::scratch product]
    kuslope::bench::emit $trip_test::design settle $folder
    set text [trip_test::read [file join $folder settle.sp]]
    set events [kuslope::measure::read_events [file join $folder settle.events] {cycles ramps drift_cycles figures}]
    regexp -line {^\.ic (.*)$} $text -> start
    list [lindex [split $text \n] 0] [dict get $events cycles] [llength [dict get $events ramps slave]] \
        [dict get $events drift_cycles] $start [lsort [dict get $events figures]]
} -result {{settle: trip bench of tr_comp from g2 at 0 V, written from benches/trip.sp.in by tool/kuslope.tcl bench settle} 60 60 10 {v(xdut.g2_m)=0 v(xdut.g2_s)=0} {drift_master_pct drift_pct drift_slave_pct trip_master_mv trip_mv trip_slave_mv}}

test trip-1.10.2 {a settle bench of no more cycles than its drift span fails and writes nothing} -body {
    set folder [trip_test::folder short_settle]
    list [catch {kuslope::bench::emit $trip_test::design settle $folder {cycles 10}} message] $message \
        [catch {kuslope::bench::emit $trip_test::design settle $folder {cycles 11}}] [lsort [glob -tails -directory $folder *]]
} -result {1 {bench: settle takes its drift over 10 REF cycles and needs more than that, not 10} 0 {settle.events settle.sp}}

test trip-1.10.3 {each register follows its source from REF's rise until 5 ns past REF's fall, when its switch opens and its precharge pfet's gate falls; the gate rises 2 ns before the next ramp} -body {
    kuslope::bench::emit $trip_test::design trip [file join $trip_test::scratch shape]
    set text [trip_test::read [file join $trip_test::scratch shape trip.sp]]
    set found {}
    foreach side {M S} {
        set falls [trip_test::falls [trip_test::pwl_of $text VRAMP$side]]
        set closed [trip_test::high_spans [trip_test::pwl_of $text VDIS$side]]
        set gate [trip_test::pwl_of $text VPRE$side]
        set rows {}
        foreach {start length floor} $falls {at span} $closed {
            set fall [expr {$start + 100.0}]
            set off [lsearch -exact $gate [format %.4f [expr {$start - 2.0}]]]
            set on [lsearch -exact $gate [format %.4f [expr {$start + $length}]]]
            lappend rows [list [format %.1f [expr {$start + $length - $fall}]] [expr {$at == $start && $span == $length}] \
                [lrange $gate $off [expr {$off + 3}]] [lrange $gate $on [expr {$on + 3}]]]
        }
        lappend found [lsort -unique [lmap row $rows {list [lindex $row 0] [lindex $row 1] [lindex $row 2 1] [lindex $row 2 3] [lindex $row 3 1] [lindex $row 3 3]}]]
    }
    # The floor by hand: (VDD/2)/Tref over 105 ns from VDD
    list {*}$found [expr {abs([string map {*vdd ""} [lindex $falls 2]] - (1.0 - 105.0 / 200.0)) < 1e-9}]
} -result {{{5.0 1 0 vdd vdd 0}} {{5.0 1 0 vdd vdd 0}} 1}

test trip-1.10.4 {each register is the design's MIM units with its wiring share beside them, and the design's precharge pfet on a supply of its own} -body {
    kuslope::bench::emit $trip_test::design trip [file join $trip_test::scratch register]
    set text [trip_test::read [file join $trip_test::scratch register trip.sp]]
    set unit [dict get $trip_test::design regs cap_unit]
    set mim [kuslope::design::mim_fF [dict get $unit w] [dict get $unit l]]
    set found {}
    foreach s {m s} count [list [dict get $trip_test::design n] 1] share {0.060 0.080} pre {pre_master pre_slave} {
        set S [string toupper $s]
        regexp -line "^CW$S vcap_$s vss (\\S+)f\$" $text -> wiring
        lappend found [regexp -all -line "^XC$S\\d+ vcap_$s vss sky130_fd_pr__cap_mim_m3_1 w=[dict get $unit w] l=[dict get $unit l]\$" $text] $count \
            [trip_test::near $wiring [expr {$share * $count * $mim}] 0.01] \
            [regexp -line "^XPRE$S vcap_$s pre_${s}b vdd_reg vdd_reg pfet w=[dict get $trip_test::design regs $pre w] l=[dict get $trip_test::design regs $pre l]\$" $text] \
            [regexp -line "^SDIS$S ramp_$s vcap_$s dis_$s vss discharge\$" $text]
    }
    list {*}$found [regexp -all -line {^V\S+ vdd_reg 0 \{vdd\}$} $text] [regexp -line {^\.model discharge sw } $text]
} -result {4 4 1 1 1 1 1 1 1 1 1 1}

test trip-1.10.5 {a precharge that starts no earlier than the zeroing fails and writes nothing; one just earlier writes both files} -body {
    set design $trip_test::design
    dict set design stabiliser zero_after_ns 5.0
    set folder [trip_test::folder late_precharge]
    set early $trip_test::design
    dict set early stabiliser zero_after_ns 5.1
    set other [trip_test::folder early_precharge]
    list [catch {kuslope::bench::emit $design trip $folder} message] $message [glob -nocomplain -tails -directory $folder *] \
        [catch {kuslope::bench::emit $early trip $other}] [lsort [glob -nocomplain -tails -directory $other *]]
} -result {1 {bench: the precharge starts 5.0000ns after REF falls, not before the zeroing's start at 5.0000ns} {} 0 {trip.events trip.sp}}

test trip-1.10.6 {a design without precharge pfets or MIM units fails and writes nothing} -body {
    set found {}
    foreach path {{regs pre_slave} {regs cap_unit} n} {
        set design $trip_test::design
        dict unset design {*}$path
        set folder [trip_test::folder missing_[join $path _]]
        lappend found [catch {kuslope::bench::emit $design trip $folder} message] $message [glob -nocomplain -tails -directory $folder *]
    }
    set found
} -result {1 {bench: the design has no entry regs pre_slave} {} 1 {bench: the design has no entry regs cap_unit} {} 1 {bench: the design has no entry n} {}}

test trip-1.11 {the command line writes both benches} -body {
    set out [file join [trip_test::folder command] build]
    foreach name {trip zeroing} {
        exec tclsh [file join $trip_test::root tool kuslope.tcl] bench $name -out $out
    }
    lsort [glob -tails -directory [file join $out benches] *]
} -result {trip.events trip.sp zeroing.events zeroing.sp}

# PLANTED TRIPS ON THE STAND-IN
test trip-2.0 {run a: every figure printed, exit 0} -body {
    lassign [trip_test::run_a] code figures
    list $code [lsort [dict keys $figures]]
} -result {0 {bias_ua current_ua cycles_master cycles_slave delay_master_ns delay_slave_ns slave_pct trip_master_mv trip_mv trip_slave_mv}}

test trip-2.1 {planted trips of +44 and -44 mV read back within 0.5 mV} -body {
    list [trip_test::near [trip_test::figure trip_test::run_a trip_master_mv] 44.0 0.5] \
        [trip_test::near [trip_test::figure trip_test::run_b trip_slave_mv] -44.0 0.5]
} -result {1 1}

test trip-2.2 {planted trips of +46 and -46 mV read back within 0.5 mV, outside the 45 mV row} -body {
    set plus [trip_test::figure trip_test::run_b trip_master_mv]
    set minus [trip_test::figure trip_test::run_a trip_slave_mv]
    list [trip_test::near $plus 46.0 0.5] [trip_test::near $minus -46.0 0.5] [expr {$plus > 45}] [expr {$minus < -45}]
} -result {1 1 1 1}

test trip-2.3 {a planted +44 mV never reads back as -44 mV} -body {
    set value [trip_test::figure trip_test::run_a trip_master_mv]
    list [expr {$value > 0}] [trip_test::near $value -44.0 0.5]
} -result {1 0}

test trip-2.4 {trip_mv is the worse comparator with its sign: the slave in run a, the master in run b} -body {
    list [trip_test::near [trip_test::figure trip_test::run_a trip_mv] -46.0 0.5] \
        [expr {[trip_test::figure trip_test::run_a trip_mv] == [trip_test::figure trip_test::run_a trip_slave_mv]}] \
        [trip_test::near [trip_test::figure trip_test::run_b trip_mv] 46.0 0.5] \
        [expr {[trip_test::figure trip_test::run_b trip_mv] == [trip_test::figure trip_test::run_b trip_master_mv]}]
} -result {1 1 1 1}

test trip-2.5 {slave_pct is -trip_slave / (VDD/2), with its sign} -body {
    set found {}
    foreach run {run_a run_d} {
        set trip [trip_test::figure trip_test::$run trip_slave_mv]
        set pct [trip_test::figure trip_test::$run slave_pct]
        lappend found [expr {$pct * $trip < 0}] [trip_test::near $pct [expr {-$trip / (1000 * [trip_test::vdd] / 2) * 100}] 1e-4]
    }
    set found
} -result {1 1 1 1}

test trip-2.6 {the delay runs from the fine level's crossing to the output's} -body {
    set level [expr {[trip_test::share] * [trip_test::vdd] - [trip_test::vdd] / 2}]
    list [trip_test::near [trip_test::figure trip_test::run_a delay_master_ns] [expr {($level - 0.044) / [trip_test::slope] * 1e9}] 0.05] \
        [trip_test::near [trip_test::figure trip_test::run_a delay_slave_ns] [expr {($level + 0.046) / [trip_test::slope] * 1e9}] 0.05]
} -result {1 1}

test trip-2.7 {the REF cycles to convergence from g2 at 0 V follow the stand-in's zeroing, slow and fast} -body {
    list [trip_test::figure trip_test::run_a cycles_master] [trip_test::expected_cycles 0.044 35e-9 $trip_test::cycles] \
        [trip_test::figure trip_test::run_a cycles_slave] [trip_test::expected_cycles -0.046 10e-9 $trip_test::cycles]
} -result {5 5 2 2}

test trip-2.8 {the cell's own supply current and the bias current are read apart} -body {
    # The stand-in's two level dividers of 1 Gohm draw VDD/1 Gohm each besides its planted 21.6 uA
    set expected [expr {21.6 + 2 * [trip_test::vdd] / 1e9 * 1e6}]
    set bias [trip_test::figure trip_test::run_a bias_ua]
    list [trip_test::near [trip_test::figure trip_test::run_a current_ua] $expected 0.01] [expr {$bias > 0.2 && $bias < 1.0}]
} -result {1 1}

# NO TRIP
test trip-3.0 {an output that rises only after the zeroing has started, and one that never rises, give no trip figure} -body {
    lassign [trip_test::run_c] code figures messages
    # The master's output does rise mid-rail on the return of its last ramp
    set waves [kuslope::measure::read_wrdata [file join $trip_test::scratch c trip.data] {time v(out_m)}]
    set start [lindex [dict get [kuslope::measure::read_events [file join [trip_test::deck trip] trip.events] ramps] ramps master] end]
    set rise [kuslope::measure::cross [dict get $waves time] [dict get $waves v(out_m)] [expr {[trip_test::vdd] / 2}] rise \
        [expr {$start + 120e-9}] [expr {$start + 130e-9}]]
    list $code [lsort [dict keys $figures]] [expr {$rise > $start + 123e-9 && $rise < $start + 128e-9}] \
        [string match "*trip_master_mv: master ramp $trip_test::cycles: study: no trip*" $messages] \
        [string match "*trip_slave_mv: slave ramp $trip_test::cycles: study: no trip*" $messages]
} -result {1 {bias_ua current_ua} 1 1 1}

test trip-3.1 {an output already high at the ramp's start is no trip, and the other comparator's figures still print} -body {
    lassign [trip_test::run_d] code figures messages
    list $code [lsort [dict keys $figures]] [string match "*trip_master_mv: master ramp *: study: the output is already at *" $messages] \
        [trip_test::near [dict get $figures trip_slave_mv] 20.0 0.5]
} -result {1 {bias_ua current_ua cycles_slave delay_slave_ns slave_pct trip_slave_mv} 1 1}

# POST FAILURES
test trip-4.0 {a missing waveform file exits non-zero with a message and no figure} -body {
    lassign [trip_test::post [trip_test::folder empty] trip] code figures messages
    list $code $figures [string match "trip_post: wrdata: cannot read *trip.data" $messages]
} -result {1 {} 1}

test trip-4.1 {a garbled line exits non-zero with a message and no figure} -body {
    trip_test::run_a
    set folder [trip_test::folder garbled_line]
    set lines [split [trip_test::read [file join $trip_test::scratch a trip.data]] \n]
    lset lines 500 [string map {e- x-} [lindex $lines 500]]
    trip_test::write [file join $folder trip.data] [join $lines \n]
    lassign [trip_test::post $folder trip] code figures messages
    list $code $figures [string match "trip_post: wrdata: * line 501 has a field that is not a number*" $messages]
} -result {1 {} 1}

test trip-4.2 {a file cut short inside a row exits non-zero with no figure} -body {
    trip_test::run_a
    set folder [trip_test::folder cut]
    set text [trip_test::read [file join $trip_test::scratch a trip.data]]
    trip_test::write [file join $folder trip.data] [string range $text 0 [expr {[string length $text] / 2}]]
    lassign [trip_test::post $folder trip] code figures
    list $code $figures
} -result {1 {}}

test trip-4.3 {a file without the bias current exits non-zero with no figure} -body {
    trip_test::run_a
    set folder [trip_test::folder no_bias]
    set lines [lmap line [split [trip_test::read [file join $trip_test::scratch a trip.data]] \n] {
        lrange $line 0 end-1
    }]
    trip_test::write [file join $folder trip.data] [join $lines \n]
    lassign [trip_test::post $folder trip] code figures messages
    list $code $figures [string match "*has no column i(vnb)" $messages]
} -result {1 {} 1}

test trip-4.4 {no SIGNOFF_DIR, a missing events file and the regs bench's events exit non-zero with no figure} -body {
    trip_test::run_a
    set folder [file join $trip_test::scratch a]
    set regs [trip_test::folder regs_events]
    kuslope::bench::emit $trip_test::design regs $regs
    list [lrange [trip_test::post "" trip] 0 1] \
        [lrange [trip_test::post $folder trip [file join $trip_test::scratch no_such.events]] 0 1] \
        [lrange [trip_test::post $folder trip [file join $regs regs.events]] 0 1]
} -result {{1 {}} {1 {}} {1 {}}}

# LOCK BENCH
# Slope factor and trip of the stand-in in lock, by hand: the register falls from VDD at
# k (VDD/2)/Tref, meets the threshold VDD/2 + offset at Tref - delay, so that the output's
# edge lies on REF's fall, and the trip is the register there less VDD/2
proc trip_test::lock_k {offset delay} {
    variable design
    set tref [expr {[dict get $design tref_ns] * 1e-9}]
    expr {(1.0 - $offset / ([vdd] / 2.0)) * $tref / ($tref - $delay)}
}

# Master threshold 20 mV below VDD/2, slave 20 mV above, 2.5 ns delay each
proc trip_test::run_l {} {
    figures l lock {standin_offset_m -0.020 standin_offset_s 0.020}
}

# The same swapped
proc trip_test::run_m {} {
    figures m lock {standin_offset_m 0.020 standin_offset_s -0.020}
}

test trip-8.0 {the lock deck: REF high over each ramp's Tref and the late window to the precharge, edges centred on their times; the loop current by hand; k from 1 V} -body {
    set folder [trip_test::folder product_lock]
    kuslope::bench::emit $trip_test::design lock $folder
    set text [trip_test::read [file join $folder lock.sp]]
    set events [kuslope::measure::read_events [file join $folder lock.events] {cycles ramps lock_tolerance tref}]
    set starts [dict get $events ramps master]
    # 0.5 of the step that cancels a cycle's error: 0.5 x 10 pF / 100 ns
    regexp -line {^BKM vss k_m I=\{([0-9.e+-]+)\*\(v\(late\)\*\(1 - v\(out_m\)/vdd\) - v\(ref\)\*v\(out_m\)/vdd\)\}$} $text -> amps
    set ref [trip_test::high_spans [trip_test::pwl_of $text VREF]]
    set late [trip_test::high_spans [trip_test::pwl_of $text VLATE]]
    list [dict get $events cycles] [expr {$starts eq [dict get $events ramps slave]}] \
        [lindex $ref 0] [lindex $ref 1] [format %.4f [expr {[lindex $starts 1] * 1e9 - 0.1}]] [lindex $ref 2] \
        [lindex $late 0] [lindex $late 1] [expr {[llength $ref] / 2}] [expr {[llength $late] / 2}] \
        [expr {abs($amps - 0.5 * 10e-12 / 100e-9) < 1e-12}] \
        [regexp -line {^BRAMPM ramp_m vss V=\{vdd - v\(k_m\)\*\(vdd - v\(nominal_m\)\)\}$} $text] \
        [regexp -line {^\.ic .*v\(k_m\)=1 v\(k_s\)=1$} $text] [dict get $events lock_tolerance]
} -result {12 1 99.9000 100.0000 299.9000 299.9000 199.9000 5.0000 12 12 1 1 1 1e-10}

test trip-8.1 {run l: slave slope and trips in lock match the hand calculation within 0.02 % and 0.3 mV} -body {
    lassign [trip_test::run_l] code figures messages
    set found [list $code [lsort [dict keys $figures]]]
    foreach side {master slave} offset {-0.020 0.020} {
        set k [trip_test::lock_k $offset 2.5e-9]
        lappend found [trip_test::near [dict get $figures slope_${side}_pct] [expr {($k - 1) * 100}] 0.02] \
            [trip_test::near [dict get $figures trip_${side}_mv] [expr {[trip_test::vdd] / 2 * (1 - $k) * 1000}] 0.3] \
            [expr {abs([dict get $figures edge_${side}_ns]) < 0.05}]
    }
    set found
} -result {0 {delay_master_ns delay_slave_ns edge_master_ns edge_slave_ns slope_master_pct slope_slave_pct trip_master_mv trip_mv trip_slave_mv} 1 1 1 1 1 1}

test trip-8.2 {a lower threshold locks to a steeper slope and a lower trip: trip_mv is the master in run l and the slave in run m} -body {
    list [expr {[trip_test::figure trip_test::run_l slope_master_pct] > [trip_test::figure trip_test::run_l slope_slave_pct]}] \
        [expr {[trip_test::figure trip_test::run_l trip_mv] == [trip_test::figure trip_test::run_l trip_master_mv]}] \
        [expr {[trip_test::figure trip_test::run_m trip_mv] == [trip_test::figure trip_test::run_m trip_slave_mv]}] \
        [trip_test::near [trip_test::figure trip_test::run_l trip_mv] [trip_test::figure trip_test::run_m trip_mv] 0.3] \
        [expr {[trip_test::figure trip_test::run_l trip_mv] < -40}]
} -result {1 1 1 1 1}

test trip-8.3 {with the loop cut, the edge lies 0.28 ns past REF's fall and the bench gives no figure} -body {
    set folder [trip_test::folder open_loop_deck]
    file copy -force {*}[glob [file join [trip_test::deck lock] lock.*]] $folder
    set text [trip_test::read [file join $folder lock.sp]]
    regsub -all -line {^(BK[MS] vss k_[ms] I=\{)[0-9.e+-]+\*} $text {\10*} text
    trip_test::write [file join $folder lock.sp] $text
    set run [trip_test::standin open_loop lock {standin_offset_m 0.020 standin_offset_s 0.020} $folder]
    lassign [trip_test::post $run lock [file join $folder lock.events]] code figures messages
    list $code $figures [regexp {the master loop has not locked: the last edge lies 0\.2[0-9]+ ns from REF's fall, beyond 0\.100 ns} $messages] \
        [regexp {the slave loop has not locked} $messages]
} -result {1 {} 1 1}

test trip-8.4 {lock events without the tolerance fail before any figure} -body {
    trip_test::run_l
    set folder [trip_test::folder no_tolerance]
    set lines [lsearch -all -inline -not -glob [split [trip_test::read [file join [trip_test::deck lock] lock.events]] \n] {lock_tolerance *}]
    set events [trip_test::write [file join $folder lock.events] [join $lines \n]]
    lassign [trip_test::post [file join $trip_test::scratch l] lock $events] code figures messages
    list $code $figures [string match "*has no entry lock_tolerance" $messages]
} -result {1 {} 1}

# ZEROING BENCH
# The zeroing bench's pull on the idle slave's stored gate, in volts on the stand-in's 1 pF:
# the bench sizes its current for 30 mV on the design's store and 30 fF of wiring
proc trip_test::kick {} {
    variable design
    set store [dict get $design stabiliser store]
    expr {0.030 * ([kuslope::design::mim_fF [dict get $store w] [dict get $store l]] + 30.0) / 1000.0}
}

test trip-5.0 {run e: the converged slave trip, an isolated zeroing that takes back the stored gate's pull, and the worse trip} -body {
    lassign [trip_test::run_e] code figures
    list $code [lsort [dict keys $figures]] \
        [trip_test::near [dict get $figures slave_pct] [expr {0.030 / ([trip_test::vdd] / 2) * 100}] 0.05] \
        [trip_test::near [dict get $figures isolated_pct] 0 0.002] \
        [trip_test::near [dict get $figures trip_mv] -30.0 0.5] \
        [trip_test::near [dict get $figures kick_mv] [expr {1e3 * [trip_test::kick]}] 0.3]
} -result {0 {isolated_pct kick_mv slave_pct trip_mv} 1 1 1 1}

test trip-5.1 {with g2 drooping and pulled up in the idle, the isolated zeroing leaves the slave trip where one zeroing takes g2 from there} -body {
    lassign [trip_test::run_f] code figures
    set events [kuslope::measure::read_events [file join [trip_test::deck zeroing] zeroing.events] {zeroings phases period cycles}]
    lassign [dict get $events phases] coarse fine
    set zeros [dict get $events zeroings slave]
    set kept [expr {exp(-$fine / 40e-9)}]

    # g2 below its level after each calibration zeroing, with droop only while ZF is low
    set below 0.0
    set previous 0.0
    foreach zero [lrange $zeros 0 end-1] {
        set below [expr {$kept * ($below + 11e3 * ($zero + $coarse - $previous))}]
        set previous [expr {$zero + $coarse + $fine}]
    }
    set isolated [expr {$kept * ($below + 11e3 * ([lindex $zeros end] + $coarse - $previous) - [trip_test::kick])}]
    set expected [expr {0.05 * ($isolated - $below) / ([trip_test::vdd] / 2) * 100}]
    list $code [trip_test::near [dict get $figures isolated_pct] $expected [expr {0.1 * abs($expected)}]] \
        [expr {abs($expected) > 0.02}] [trip_test::near [dict get $figures trip_mv] 40.0 0.5]
} -result {0 1 1 1}

test trip-5.2 {a slave that never trips in the zeroing bench gives no figure on it} -body {
    set folder [trip_test::standin g zeroing {standin_offset_s -0.5}]
    lassign [trip_test::post $folder zeroing] code figures messages
    list $code [lsort [dict keys $figures]] [string match "*slave_pct: slave: study: not converged*" $messages]
} -result {1 kick_mv 1}

# SETTLING
test trip-7.0 {the settle bench's drift follows the stand-in's slow slave, 0.11 % over the last 10 of 20 cycles, past the 0.1 % row} -body {
    lassign [trip_test::run_s] code figures
    set expected [trip_test::g2_drift s slave 10]
    list $code [lsort [dict keys $figures]] [trip_test::near [dict get $figures drift_slave_pct] $expected 0.002] \
        [expr {abs([dict get $figures drift_master_pct]) < 0.001}] [expr {[dict get $figures drift_pct] == [dict get $figures drift_slave_pct]}] \
        [expr {[dict get $figures drift_pct] < -0.1}]
} -result {0 {drift_master_pct drift_pct drift_slave_pct trip_master_mv trip_mv trip_slave_mv} 1 1 1 1}

test trip-7.1 {with the master slow, 0.09 % inside the row, the drift is the master's} -body {
    lassign [trip_test::run_t] code figures
    set expected [trip_test::g2_drift t master 10]
    list $code [trip_test::near [dict get $figures drift_master_pct] $expected 0.002] \
        [expr {abs([dict get $figures drift_slave_pct]) < 0.001}] [expr {[dict get $figures drift_pct] == [dict get $figures drift_master_pct]}] \
        [expr {[dict get $figures drift_pct] > -0.1 && [dict get $figures drift_pct] < -0.08}]
} -result {0 1 1 1 1}

test trip-7.2 {the settle trips on the last cycle are the planted ones, worse comparator with its sign} -body {
    lassign [trip_test::run_s] code figures
    # Both stand-ins trip at 0 mV planted, less what is left of g2's start through the gain
    list [trip_test::near [dict get $figures trip_master_mv] 0.0 0.5] \
        [expr {abs([dict get $figures trip_mv]) >= abs([dict get $figures trip_master_mv])}] \
        [expr {[dict get $figures trip_mv] == [dict get $figures trip_slave_mv] || [dict get $figures trip_mv] == [dict get $figures trip_master_mv]}]
} -result {1 1 1}

test trip-7.3 {a drift span as long as the run and a cycle without a trip in the span give no drift figure} -body {
    set folder [trip_test::folder long_span]
    set events [trip_test::read [file join [trip_test::deck settle] settle.events]]
    set long [trip_test::write [file join $folder settle.events] [regsub -line {^drift_cycles .*$} $events "drift_cycles $trip_test::settle_cycles"]]
    lassign [trip_test::post [file join $trip_test::scratch s] settle $long] code figures messages
    set no [trip_test::standin u settle {standin_offset_s -0.5}]
    lassign [trip_test::post $no settle] code2 figures2 messages2
    list $code [lsort [dict keys $figures]] [string match "*drift_pct: a drift over 20 of 20 REF cycles*" $messages] \
        $code2 [lsort [dict keys $figures2]] [string match "*drift_slave_pct: slave ramp *: study: no trip*" $messages2]
} -result {1 {trip_master_mv trip_mv trip_slave_mv} 1 1 {drift_master_pct trip_master_mv} 1}

test trip-7.4 {the settle events without a drift span fail before any figure} -body {
    set folder [trip_test::folder no_span]
    set events [trip_test::read [file join [trip_test::deck settle] settle.events]]
    set path [trip_test::write [file join $folder settle.events] [regsub -line {^drift_cycles .*$} $events ""]]
    lassign [trip_test::post [file join $trip_test::scratch s] settle $path] code figures messages
    list $code $figures [string match "*has no entry drift_cycles" $messages]
} -result {1 {} 1}

# MEASUREMENT PROCS
test trip-6.0 {convergence after gaps counts from the first cycle, over the cycles after the last gap} -body {
    list [dict get [kuslope::study::converge_after_gaps {"" 1.0 0.5 0.5 0.5} 0.02] cycles] \
        [dict get [kuslope::study::converge_after_gaps {1.0 "" 0.7 0.5 0.5} 0.02] cycles] \
        [dict get [kuslope::study::converge_after_gaps {1.0 0.5 0.5} 0.02] cycles] \
        [dict get [kuslope::study::converge_after_gaps {1.0 0.5 0.5} 0.02] trip]
} -result {4 5 3 0.5}

test trip-6.1 {a last cycle without a trip, a single trip after the last gap and no trips give no convergence} -body {
    list [catch {kuslope::study::converge_after_gaps {0.5 0.5 ""} 0.02} message] $message \
        [catch {kuslope::study::converge_after_gaps {0.5 "" 0.5} 0.02}] \
        [catch {kuslope::study::converge_after_gaps {} 0.02} message] $message
} -result {1 {study: not converged: cycle 3 of 3 has no trip} 1 1 {study: no trips to converge}}

test trip-6.2 {an events file must be a dict under its comments and hold every key asked for} -body {
    set folder [trip_test::folder events]
    set good [trip_test::write [file join $folder good.events] "# comment\nbench trip\ncycles 12\n"]
    set odd [trip_test::write [file join $folder odd.events] "bench trip cycles\n"]
    list [dict get [kuslope::measure::read_events $good {bench cycles}] cycles] \
        [catch {kuslope::measure::read_events $good {bench window}} message] $message \
        [catch {kuslope::measure::read_events $odd {bench}} message] [string match "*is not a Tcl dict" $message] \
        [catch {kuslope::measure::read_events [file join $folder none.events] {bench}} message] \
        [string match "cannot read the events file *none.events" $message]
} -match glob -result {12 1 {*good.events has no entry window} 1 1 1 1}

file delete -force $trip_test::scratch
cleanupTests
