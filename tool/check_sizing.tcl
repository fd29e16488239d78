namespace eval kuslope::check_sizing {
    namespace export check compare read_values parse_values read_pending corners points command simulate

    variable root [file dirname [file dirname [file normalize [info script]]]]

    # LIMITS OF A MISS
    variable ctrl_limit 0.030              ;# V
    variable current_limit 0.15            ;# of the simulated current

    # THE 45-POINT GRID
    # Each process runs at one locked corner, whose MIM and resistor corner it keeps
    variable grid_corners {tt ss_cold_low ff_hot_low sf_cold_high fs_hot_low}
    variable grid_temps {-40 27 125}
    variable grid_vdds {1.62 1.80 1.98}

    variable figures {ctrl_lock_v i_master_ua}
    variable bench regs
}

proc kuslope::check_sizing::number {value} {
    expr {[string is double -strict $value] && ![string match -nocase *n* $value]}
}

proc kuslope::check_sizing::slurp {path what} {
    if {![file readable $path]} {
        return -code error "check-sizing: cannot read $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# CORNERS AND POINTS

# The [[corner]] tables of the limits file: name to process, temp, vdd and mim
proc kuslope::check_sizing::corners {path} {
    set corners {}
    set inside 0
    set number 0
    foreach line [split [slurp $path "the limits file"] \n] {
        incr number
        set line [string trim [regsub {\s*#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[string match {\[*} $line]} {
            set inside [expr {$line eq {[[corner]]}}]
            if {$inside} {
                lappend corners {}
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            return -code error "check-sizing: $path line $number is not a key and a value: '$line'"
        }
        lset corners end [dict replace [lindex $corners end] $key $value]
    }

    set result {}
    set mims {low low high high}
    foreach corner $corners {
        foreach key {name process temp vdd} {
            if {![dict exists $corner $key]} {
                return -code error "check-sizing: a corner in $path has no $key"
            }
        }
        set name [dict get $corner name]
        set mim nom
        if {[dict exists $corner cap]} {
            set cap [dict get $corner cap]
            if {![dict exists $mims $cap]} {
                return -code error "check-sizing: corner $name has cap '$cap', not low or high"
            }
            set mim [dict get $mims $cap]
        }
        foreach key {temp vdd} {
            if {![number [dict get $corner $key]]} {
                return -code error "check-sizing: corner $name has $key '[dict get $corner $key]', not a number"
            }
        }
        dict set result $name [dict create process [dict get $corner process] \
            temp [dict get $corner temp] vdd [dict get $corner vdd] mim $mim]
    }
    if {[dict size $result] == 0} {
        return -code error "check-sizing: $path has no corner"
    }
    return $result
}

# Run labels as signoff prints them, with numbers in one form, so that
# "ss_cold_low temp=-40.0 vdd=1.8" and "ss_cold_low temp=-40 vdd=1.80" are one point
proc kuslope::check_sizing::label {corner {changes {}}} {
    set words [list $corner]
    foreach {name value} $changes {
        if {[number $value]} {
            set value [format %g $value]
        }
        lappend words $name=$value
    }
    return [join $words " "]
}

# Points of a run: name, signoff's label and the prediction's point
proc kuslope::check_sizing::points {corners grid} {
    variable grid_corners
    variable grid_temps
    variable grid_vdds
    set points {}
    if {!$grid} {
        dict for {name corner} $corners {
            lappend points [dict create name $name label [label $name] point $corner]
        }
        return $points
    }
    foreach name $grid_corners {
        if {![dict exists $corners $name]} {
            return -code error "check-sizing: the grid runs at corner $name, which the limits file does not hold"
        }
        set corner [dict get $corners $name]
        foreach temp $grid_temps {
            foreach vdd $grid_vdds {
                set process [dict get $corner process]
                lappend points [dict create name ${process}_${temp}_$vdd \
                    label [label $name [list temp $temp vdd $vdd]] \
                    point [dict create process $process temp $temp vdd $vdd mim [dict get $corner mim]]]
            }
        }
    }
    return $points
}

# VALUES FILE

# The output of signoff sim. Each run gives one line "BENCH LABEL: name=value, ..."
# or "BENCH LABEL: why it failed", and the last line starts "Not a sign-off."
proc kuslope::check_sizing::read_values {path} {
    variable bench
    parse_values [slurp $path "the values file"] $path $bench
}

# Runs of one bench in what `signoff sim` printed: run label to its values, or to the
# reason that it gave none. where names the text in messages. The mismatch summaries of
# runs with samples are passed over.
proc kuslope::check_sizing::parse_values {text where bench} {
    set runs {}
    set finished 0
    set number 0
    set path $where
    foreach line [split $text \n] {
        incr number
        if {[string match "SIGNOFF ERROR*" $line]} {
            return -code error "check-sizing: signoff stopped: $line"
        }
        if {[string match "Not a sign-off.*" $line]} {
            set finished 1
            continue
        }
        if {![string match "$bench *" $line] || [regexp "^$bench \\S+ mismatch: " $line]} {
            continue
        }
        if {![regexp "^$bench (\\S+(?: \\w+=\\S+)*): (.*)\$" $line -> run body]} {
            return -code error "check-sizing: $path line $number is garbled: '$line'"
        }
        set key [label {*}[lindex $run 0] [join [lmap word [lrange $run 1 end] {split $word =}]]]
        if {[dict exists $runs $key]} {
            return -code error "check-sizing: $path line $number repeats the run $run"
        }

        # Figures, or the reason that the run gave none
        if {![regexp {^\w+=} $body]} {
            dict set runs $key [dict create fault $body]
            continue
        }
        set values {}
        foreach word [split [string map {", " \x1f} $body] \x1f] {
            if {![regexp {^(\w+)=(\S+)$} $word -> name value]} {
                return -code error "check-sizing: $path line $number is garbled at '$word'"
            }
            dict set values $name $value
        }
        dict set runs $key [dict create values $values]
    }
    if {!$finished} {
        return -code error "check-sizing: $path ends before signoff's last line, so the simulation did not finish"
    }
    return $runs
}

# PENDING ROWS

proc kuslope::check_sizing::read_pending {path} {
    set keys {}
    foreach line [split [slurp $path "the pending list"] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> key reason
        dict set keys $key $reason
    }
    return $keys
}

# COMPARISON

# Returns the printed lines and the failures. predict is a command prefix
# that takes a point and returns a dict with ctrl_v and i_dump_ua.
proc kuslope::check_sizing::compare {points runs predict pending {known {}}} {
    variable ctrl_limit
    variable current_limit
    variable figures
    set lines [list [format "%-16s %11s %10s %8s   %10s %9s %8s" point "pred CTRL V" "sim CTRL V" "diff mV" "pred I uA" "sim I uA" "diff %"]]
    set failures {}
    set misses {}
    set compared {}

    foreach entry $points {
        set name [dict get $entry name]
        set label [dict get $entry label]

        # Simulated
        if {![dict exists $runs $label]} {
            lappend failures "$name: the values file holds no run at $label"
            continue
        }
        set run [dict get $runs $label]
        if {[dict exists $run fault]} {
            lappend failures "$name: the run gave no figure: [dict get $run fault]"
            continue
        }
        set simulated {}
        foreach figure $figures {
            if {![dict exists $run values $figure]} {
                set words [expr {$figure eq "ctrl_lock_v" ? ", so the lock search did not converge" : ""}]
                lappend failures "$name: no $figure was printed$words"
            } elseif {![number [dict get $run values $figure]]} {
                lappend failures "$name: $figure is '[dict get $run values $figure]', not a number"
            } else {
                dict set simulated $figure [dict get $run values $figure]
            }
        }

        # Predicted
        if {[catch {{*}$predict [dict get $entry point]} predicted]} {
            lappend failures "$name: the prediction failed: $predicted"
            continue
        }
        set complete 1
        foreach key {ctrl_v i_dump_ua} {
            if {[catch {dict exists $predicted $key} present] || !$present} {
                lappend failures "$name: the prediction has no $key"
                set complete 0
            } elseif {![number [dict get $predicted $key]]} {
                lappend failures "$name: the predicted $key is '[dict get $predicted $key]', not a number"
                set complete 0
            }
        }
        if {!$complete || [dict size $simulated] != [llength $figures]} {
            continue
        }

        set ctrl_predicted [dict get $predicted ctrl_v]
        set ctrl_simulated [dict get $simulated ctrl_lock_v]
        set current_predicted [dict get $predicted i_dump_ua]
        set current_simulated [dict get $simulated i_master_ua]
        if {!($current_simulated > 0)} {
            lappend failures "$name: the simulated current is $current_simulated uA"
            continue
        }
        set ctrl_difference [expr {$ctrl_predicted - $ctrl_simulated}]
        set current_difference [expr {($current_predicted - $current_simulated) / $current_simulated}]
        lappend lines [format "%-16s %11.4f %10.4f %+8.1f   %10.3f %9.3f %+8.1f" $name \
            $ctrl_predicted $ctrl_simulated [expr {1e3 * $ctrl_difference}] \
            $current_predicted $current_simulated [expr {100 * $current_difference}]]
        dict set compared $name 1

        if {abs($ctrl_difference) > $ctrl_limit} {
            dict set misses sizing:$name:ctrl_lock_v \
                [format "predicted %.4f V, simulated %.4f V" $ctrl_predicted $ctrl_simulated]
        }
        if {abs($current_difference) > $current_limit} {
            dict set misses sizing:$name:i_master_ua \
                [format "predicted %.3f uA, simulated %.3f uA" $current_predicted $current_simulated]
        }
    }

    # Misses against the pending list
    if {[dict size $misses]} {
        lappend lines "" "misses:"
    }
    dict for {key words} $misses {
        lappend lines "$key  $words"
        if {![dict exists $pending $key]} {
            lappend failures "$key is a miss that signoff/pending does not list"
        }
    }
    set names [lmap entry $points {dict get $entry name}]
    # The comparator's rows and the tables' build time are judged elsewhere
    foreach key [dict keys $pending sizing:*] {
        if {[string match sizing:comparator:* $key] || [string match sizing:tables:* $key]} {
            continue
        }
        if {![regexp {^sizing:([^:]+):(\w+)$} $key -> name figure] || $figure ni $figures
                || ($name ni $names && $name ni $known)} {
            lappend failures "$key in signoff/pending names no point and figure of check-sizing"
        } elseif {[dict exists $compared $name] && ![dict exists $misses $key]} {
            lappend failures "$key is listed but met: drop it"
        }
    }
    return [dict create lines $lines failures $failures misses [dict size $misses] points [llength $points]]
}

# Whole check on a values file: the text to print and the exit code
proc kuslope::check_sizing::check {grid values predict {pending ""} {limits ""}} {
    variable root
    if {$pending eq ""} {
        set pending [file join $root signoff pending]
    }
    if {$limits eq ""} {
        set limits [file join $root signoff kuslope.limits.toml]
    }
    if {[catch {
        set corners [corners $limits]
        set points [points $corners $grid]
        set known [lmap entry [points $corners [expr {!$grid}]] {dict get $entry name}]
        set runs [read_values $values]
        set listed [read_pending $pending]
    } message]} {
        return [list 1 "$message\ncheck-sizing: failed"]
    }
    set result [compare $points $runs $predict $listed $known]
    set lines [dict get $result lines]
    set failures [dict get $result failures]
    if {[llength $failures]} {
        lappend lines ""
        foreach failure $failures {
            lappend lines "check-sizing: $failure"
        }
        set count [llength $failures]
        lappend lines "check-sizing: failed, $count [expr {$count == 1 ? "problem" : "problems"}]"
        return [list 1 [join $lines \n]]
    }
    lappend lines "" "check-sizing: [dict get $result points] points, [dict get $result misses] misses, all listed"
    return [list 0 [join $lines \n]]
}

# SIMULATION AND PREDICTION

# The signoff sim command and the file that takes its output
proc kuslope::check_sizing::command {grid out signoff} {
    variable bench
    variable grid_corners
    variable grid_temps
    variable grid_vdds
    set values [file join $out [expr {$grid ? "grid.log" : "locked.log"}]]
    set command [list {*}$signoff sim signoff/kuslope.toml $bench --samples 0 --out [file join $out signoff]]
    if {$grid} {
        lappend command --corner [join $grid_corners ,] --at temp=[join $grid_temps ,] --at vdd=[join $grid_vdds ,]
    }
    return [list $command $values]
}

# signoff sim exits 1 when a row misses, which own_slope_master does on the grid
# away from tt, so its output decides and only a higher code fails here
proc kuslope::check_sizing::simulate {command values} {
    variable root
    set values [file normalize $values]
    file mkdir [file dirname $values]
    set saved [pwd]
    cd $root
    try {
        set code 0
        if {[catch {exec {*}$command > $values 2>@1} message options]} {
            set code [lindex [dict get $options -errorcode] end]
            if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
                return -code error "check-sizing: [lindex $command 0] did not run: $message"
            }
        }
    } finally {
        cd $saved
    }
    if {$code ni {0 1}} {
        return -code error "check-sizing: [lindex $command 0] exited with $code; see $values"
    }
    return $values
}

proc kuslope::check_sizing::predictor {tables} {
    variable root
    set path [file join $root tool sizing.tcl]
    if {![file readable $path]} {
        return -code error "check-sizing: there is no $path, so nothing predicts the lock"
    }

    # At the global level, where the files' relative namespace names belong
    foreach module {design tables} {
        if {[namespace which ::kuslope::${module}::load] eq ""} {
            uplevel #0 [list source [file join $root tool $module.tcl]]
        }
    }
    uplevel #0 [list source $path]
    kuslope::tables::use $tables
    set design [kuslope::design::load [file join $root design tile.tcl]]
    return [list kuslope::sizing::predict_lock $design]
}

proc kuslope::check_sizing::main {grid tables out signoff} {
    if {$grid ni {0 1}} {
        return -code error "check-sizing: -grid is 0 or 1, not '$grid'"
    }
    set predict [predictor $tables]
    lassign [command $grid $out $signoff] command values
    puts "check-sizing: [join $command] > $values"
    simulate $command $values
    lassign [check $grid $values $predict] code text
    puts $text
    return $code
}
