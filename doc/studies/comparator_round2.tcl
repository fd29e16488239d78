# Comparator sizing study, second round: every attempt from 13 on over consecutive REF
# cycles, from power-up and in the slave's user mode, with the tile's bias circuit, at the
# study's points and the two crossings, with 40 mismatch samples at three points.
# Usage: tclsh doc/studies/comparator_round2.tcl ?-jobs N? ?-attempts {13 14}? ?-samples N? ?-out DIR? ?-bias circuit|ideal?
#        ?-points {tt ...}? ?-mc {tt ...}? ?-extra {NAME ENTRY ...}? ?-run 0?

set here [file dirname [file normalize [info script]]]
source [file join $here comparator.tcl]

namespace eval study {
    # The crossings: the passives set against the transistors
    dict set points ss_cold_low_rc_low {process ss vdd 1.62 temp -40 res low cap low}
    dict set points ff_hot_low_rc_high {process ff vdd 1.62 temp 125 res high cap high}

    variable mc_points {tt ss_cold_low ff_cold_high}
    variable current_point ff_hot_high
    variable items {current_ua 19.0 area_um2 4500}
    variable script [file normalize [info script]]
}

# ONE RUN'S FIGURES
# Each run's figures are taken in a process of its own beside the others and kept in
# figures.txt; a mismatch sample's waveform is deleted once its figures are kept.

proc study::figures_main {folder attempt entry vdd keep} {
    variable attempts
    dict set attempts $attempt $entry
    if {[catch {cycles_figures $folder $vdd $attempt} figures]} {
        set figures [dict create error $figures]
        set keep 1
    }
    set channel [open [file join $folder figures.txt] w]
    puts $channel $figures
    close $channel
    if {!$keep} {
        file delete [file join $folder cycles.data]
    }
}

proc study::figures_of {folder} {
    set path [file join $folder figures.txt]
    if {![file readable $path]} {
        return [dict create error "no figures in $folder (see its run.log and figures.log)"]
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {dict size $text}]} {
        return [dict create error "$path holds no dict"]
    }
    if {[dict exists $text slave_pct]} {
        # runs kept from before the figures carried their supply take it from the point
        if {![dict exists $text vdd]} {
            set point [file tail $folder]
            if {![dict exists $study::points $point]} {
                set point [file tail [file dirname $folder]]
            }
            dict set text vdd [dict get $study::points $point vdd]
        }
        return [steady_figures $text]
    }
    return $text
}

proc study::take_figures {entries jobs} {
    variable script
    variable attempts
    set folders {}
    set commands {}
    foreach {folder attempt vdd keep} $entries {
        lappend folders $folder
        dict set commands $folder [list tclsh $script -figures [file normalize $folder] $attempt \
            [dict get $attempts $attempt] $vdd $keep]
    }
    run_all $folders $jobs figures.log $commands
}

# FORMATTING

proc study::cell {figures name {format %9.3f}} {
    if {[dict exists $figures $name] && [string is double -strict [dict get $figures $name]] && [dict get $figures $name] ne ""} {
        return [format $format [dict get $figures $name]]
    }
    return [format %9s -]
}

proc study::csv_row {csv attempt point name value} {
    if {[string is double -strict $value]} {
        puts $csv "$attempt,$point,$name,[format %.6g $value]"
    } else {
        puts $csv "$attempt,$point,$name,\"[string map {\" '} $value]\""
    }
}

# MAIN

proc study::main2 {argv} {
    variable root
    variable points
    variable attempts
    variable shares
    variable mc_points
    variable regs
    variable items
    variable current_point
    variable powerup_pct
    set options [dict create -jobs 7 -attempts {13 14 15 16 17 18} -samples 40 -bias circuit -points [dict keys $points] \
        -mc $mc_points -extra {} -run 1 -out [file join $root build studies round2] -design [file join $root design tile.tcl]]
    foreach {name value} $argv {
        if {![dict exists $options $name]} {
            return -code error "study: unknown option $name (known: [dict keys $options])"
        }
        dict set options $name $value
    }

    # Trial circuits beside the recorded attempts, each a name and its attempt entry
    foreach {name entry} [dict get $options -extra] {
        dict set attempts $name $entry
    }

    # A subset of the points, for a quick look at one attempt
    set chosen {}
    foreach point [dict get $options -points] {
        if {![dict exists $points $point]} {
            return -code error "study: no point $point (known: [dict keys $points])"
        }
        dict set chosen $point [dict get $points $point]
    }
    variable run_points $chosen
    foreach point [dict get $options -mc] {
        if {![dict exists $points $point]} {
            return -code error "study: no point $point for the mismatch samples"
        }
    }
    set mc_points [dict get $options -mc]
    set out [dict get $options -out]
    set samples [dict get $options -samples]
    set jobs [dict get $options -jobs]
    file mkdir $out
    set design [kuslope::design::load [dict get $options -design]]
    set regs [dict get $design regs]
    bias_source [dict get $options -bias] $design $out

    if {![dict get $options -run]} {
        report [dict get $options -attempts] $out $samples {}
        return
    }

    # Runs from g2 at 0 V, loop and input capacitance, and the mismatch samples
    set folders {}
    set entries {}
    foreach attempt [dict get $options -attempts] {
        if {![dict exists $attempts $attempt]} {
            return -code error "study: no attempt $attempt"
        }
        attempt_bias $attempt
        dict for {point values} $run_points {
            set vdd [dict get $values vdd]
            set folder [prepare [file join $out $attempt cycles $point] [cycles_deck $attempt $point {0 0}]]
            lappend folders $folder
            lappend entries $folder $attempt $vdd 1
            lappend folders [prepare [file join $out $attempt cin $point] [cin_deck $attempt $point]]
            lappend folders [prepare [file join $out $attempt ac $point] [ac_deck $attempt $point]]
        }
        foreach point $mc_points {
            set vdd [dict get $points $point vdd]
            for {set seed 1} {$seed <= $samples} {incr seed} {
                set folder [prepare [file join $out $attempt mc $point seed_$seed] [cycles_deck $attempt $point {0 0} $seed]]
                lappend folders $folder
                lappend entries $folder $attempt $vdd 0
            }
        }
    }
    set failures [run_all $folders $jobs]
    take_figures $entries $jobs

    # Power-up from 50 mV below and above each comparator's converged stored gate
    set folders {}
    set entries {}
    foreach attempt [dict get $options -attempts] {
        attempt_bias $attempt
        dict for {point values} $run_points {
            set figures [figures_of [file join $out $attempt cycles $point]]
            if {[dict exists $figures error]} {
                continue
            }
            set master [dict get $figures master_g2_v]
            set slave [dict get $figures held_last_v]
            foreach {name shift} {below -0.05 above 0.05} {
                set g2 [list [format %.4f [expr {$master + $shift}]] [format %.4f [expr {$slave + $shift}]]]
                set folder [prepare [file join $out $attempt powerup_$name $point] [cycles_deck $attempt $point $g2]]
                lappend folders $folder
                lappend entries $folder $attempt [dict get $values vdd] 0
            }
        }
    }
    lappend failures {*}[run_all $folders $jobs]
    take_figures $entries $jobs

    report [dict get $options -attempts] $out $samples $failures
}

# The bias: the cell's own diode fed by an ideal 0.5 uA, or the tile's bias circuit
proc study::bias_source {kind design out} {
    variable bias_netlist
    variable bias_sizes
    switch -- $kind {
        ideal {
            set bias_netlist ""
            set bias_sizes ""
        }
        circuit {
            foreach module {tables sizing bias} {
                source [file join $study::root tool $module.tcl]
            }
            set bias_sizes [dict get $design bias]
            set bias_netlist [kuslope::bias::netlist $bias_sizes]
        }
        default {
            return -code error "study: -bias is circuit or ideal, not '$kind'"
        }
    }
}

# REPORT

proc study::report {chosen out samples failures} {
    variable points
    variable attempts
    variable shares
    variable mc_points
    variable items
    variable current_point
    variable powerup_pct
    variable converge_pct
    variable start_limit_mv
    variable difference_limit_pct
    set csv [open [file join $out figures.csv] w]
    puts $csv "attempt,point,figure,value"
    set report {}
    foreach attempt $chosen {
        lappend report "" "# Attempt $attempt: [dict get $attempts $attempt name]" ""
        lappend report "Converged slave trip (cycle to cycle within $converge_pct %), first ramp after power-up from g2 at 0 V, user mode and power-up"
        lappend report [format "%-19s %9s %9s %6s %9s %9s %9s %9s %9s %9s %9s %9s %9s %9s %9s %9s %12s %9s %9s" point \
            trip_pct trip_mv cycles first_pct master_mv first_mv delay_ns current bias_ua cal_mv start_mv st-cal_mv user_pct diff_pct held_v powerup pm_deg cin_pct]
        set corner_trips {}
        set lines {}
        dict for {point values} $study::run_points {
            set vdd [dict get $values vdd]
            set figures [figures_of [file join $out $attempt cycles $point]]
            if {[file join $out $attempt cycles $point] in $failures} {
                set figures [dict create error "ngspice failed, see [file join $out $attempt cycles $point run.log]"]
            }
            foreach bench {ac cin} script {{ac_figures $folder} {cin_figures $folder}} {
                set folder [file join $out $attempt $bench $point]
                if {$folder in $failures} {
                    dict set figures ${bench}_error "ngspice failed, see $folder/run.log"
                } elseif {[catch {set figures [dict merge $figures [eval $script]]} message]} {
                    dict set figures ${bench}_error $message
                }
            }
            if {[dict exists $figures cin_95_ff]} {
                dict set figures cin_pct [cin_share $figures]
            }
            if {[dict exists $figures slave_pct]} {
                dict set figures first_pct [lindex [dict get $figures slave_pct] 0]
                dict set figures first_mv [lindex [dict get $figures master_mv] 0]
            }

            # Power-up: cycles until the trip stays within powerup_pct of the converged trip
            set counts {}
            if {[dict exists $figures trip_pct]} {
                set reference [dict get $figures trip_pct]
                set runs [list zero $figures]
                foreach name {below above} {
                    lappend runs $name [figures_of [file join $out $attempt powerup_$name $point]]
                }
                foreach {name run} $runs {
                    if {[dict exists $run slave_pct] && "" ni [dict get $run slave_pct] &&
                        ![catch {kuslope::study::settle [dict get $run slave_pct] $reference $powerup_pct} count]} {
                        lappend counts $count
                        dict set figures powerup_$name $count
                    } else {
                        lappend counts x
                        dict set figures powerup_$name "not settled"
                    }
                }
                lappend corner_trips [dict create point $point trip_pct $reference]
            }
            set row [format %-19s $point]
            foreach {name format} {trip_pct %9.3f trip_mv %9.2f cycles %6d first_pct %9.3f master_last_mv %9.2f first_mv %9.2f
                                   delay_last_ns %9.2f current_ua %9.2f bias_ua %9.3f cal_start_mv %9.2f start_mv %9.2f start_vs_cal_mv %9.2f user_trip_pct %9.3f
                                   user_difference_pct %9.3f held_last_v %9.4f} {
                append row " " [cell $figures $name $format]
            }
            append row " " [format %12s [expr {[llength $counts] ? [join $counts /] : "-"}]]
            append row " " [cell $figures pm_deg %9.1f] " " [cell $figures cin_pct %9.3f]
            lappend lines $row
            dict for {name value} $figures {
                if {$name in {master_mv slave_mv slave_pct delay_ns held_v}} {
                    csv_row $csv $attempt $point $name [join [lmap v $value {expr {$v eq "" ? "-" : [format %.5g $v]}}] " "]
                } elseif {$name eq "gaps"} {
                    foreach gap $value {
                        lappend lines "  gap: $gap"
                    }
                } else {
                    csv_row $csv $attempt $point $name $value
                    if {[string match *error $name]} {
                        lappend lines "  $name: $value"
                    }
                }
            }
        }
        lappend report {*}$lines
        if {[llength $corner_trips] > 0} {
            set worst [kuslope::study::worst_of $corner_trips trip_pct]
            lappend report [format "worst converged slave trip over the points: %.3f %% at %s (share %.2f %%)" \
                [dict get $worst trip_pct] [dict get $worst point] [dict get $shares corner_pct]]
        }
        set current [figures_of [file join $out $attempt cycles $current_point]]
        if {[dict exists $current current_ua]} {
            lappend report [format "block current at %s: %.2f uA (item %.1f uA)%s" $current_point \
                [dict get $current current_ua] [dict get $items current_ua] \
                [expr {[dict exists $current bias_ua] ? [format ", bias %.3f uA into the cell, bias circuit %.2f uA" [dict get $current bias_ua] [dict get $current bias_supply_ua]] : ""}]]
        }
        set file [dict get $attempts $attempt file]
        if {[catch {
            source [file join $study::root tool area.tcl]
            kuslope::area::estimate [kuslope::area::read_netlist [file join $study::folder $file] cmpblock]
        } area]} {
            lappend report "estimated area: none: $area"
        } else {
            lappend report "estimated area of the cell (item [dict get $items area_um2] um2):"
            foreach line [kuslope::area::report $area [dict get $items area_um2]] {
                lappend report "  $line"
            }
            csv_row $csv $attempt cell area_um2 [dict get $area total]
        }

        # Mismatch at three points, in steady state and in user mode
        foreach point $mc_points {
            set steady {}
            set user {}
            set worst {}
            set firsts {}
            set untripped {}
            set missing {}
            for {set seed 1} {$seed <= $samples} {incr seed} {
                set folder [file join $out $attempt mc $point seed_$seed]
                set figures [figures_of $folder]
                if {$folder in $failures || ![dict exists $figures trip_pct] || ![dict exists $figures user_trip_pct]} {
                    lappend missing $seed
                    continue
                }
                lappend steady [dict get $figures trip_pct]
                lappend user [dict get $figures user_trip_pct]
                lappend worst [dict create master_mv [dict get $figures master_last_mv] slave_mv [dict get $figures trip_mv]]
                set first [dict create master_mv [lindex [dict get $figures master_mv] 0] slave_mv [lindex [dict get $figures slave_mv] 0]]
                if {"" in [dict values $first]} {
                    lappend untripped $seed
                } else {
                    lappend firsts $first
                }
                foreach name {trip_pct user_trip_pct trip_mv master_last_mv cycles start_mv} {
                    csv_row $csv $attempt "$point seed_$seed" $name [dict get $figures $name]
                }
            }
            if {$samples == 0} {
                continue
            }
            if {[llength $missing] > 0 || [llength $steady] < 2} {
                set first [figures_of [file join $out $attempt mc $point seed_[lindex $missing 0]]]
                set reason [expr {[dict exists $first error] ? [dict get $first error] :
                    [dict exists $first steady_error] ? [dict get $first steady_error] :
                    [dict exists $first user_error] ? [dict get $first user_error] : "see its run.log"}]
                lappend report "mismatch at $point: samples [join $missing {, }] gave no converged or user-mode trip; no figure"
                lappend report "  seed [lindex $missing 0]: $reason"
                csv_row $csv $attempt "$point mc" mc_error "samples [join $missing { }] gave no figure"
                continue
            }
            foreach {mode values} [list steady $steady user $user] {
                set spread [kuslope::study::spread $values]
                lappend report [format "mismatch at %s, %s, %d samples: slave trip mean %.3f %%, sigma %.3f %%, mean - 3 sigma %.3f %%, mean + 3 sigma %.3f %% (share %.2f %% at 3 sigma)" \
                    $point $mode [llength $values] [dict get $spread mean] [dict get $spread sigma] \
                    [dict get $spread low] [dict get $spread high] [dict get $shares mismatch_pct]]
                foreach name {mean sigma low high} {
                    csv_row $csv $attempt "$point mc $mode" $name [dict get $spread $name]
                }
            }
            if {[llength $untripped] > 0} {
                lappend report "  no trip on the first ramp after power-up in seeds [join $untripped {, }]"
            }
            foreach {name list} [list converged $worst "first ramp" $firsts] {
                if {[llength $list] == 0} {
                    continue
                }
                set pick [kuslope::study::worst_trip $list]
                lappend report [format "  worst %s trip over the samples: %+.2f mV, the %s of seed %d" $name \
                    [dict get $pick trip_mv] [dict get $pick side] [expr {[dict get $pick sample] + 1}]]
            }
        }
    }
    close $csv
    set channel [open [file join $out report.txt] w]
    puts $channel [join $report \n]
    close $channel
    puts [join $report \n]
}

# An attempt may size the bias cell its own way; its entries replace the design's
proc study::attempt_bias {attempt} {
    variable attempts
    variable bias_sizes
    variable bias_netlist
    if {$bias_sizes eq ""} {
        return
    }
    set sizes $bias_sizes
    if {[dict exists $attempts $attempt bias]} {
        dict for {name entry} [dict get $attempts $attempt bias] {
            dict set sizes $name [dict merge [dict get $sizes $name] $entry]
        }
    }
    set bias_netlist [kuslope::bias::netlist $sizes]
}

if {[info script] eq $::argv0} {
    if {[lindex $::argv 0] eq "-figures"} {
        study::figures_main {*}[lrange $::argv 1 end]
    } else {
        study::main2 $::argv
    }
}

