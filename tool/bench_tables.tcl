#!/usr/bin/env tclsh
# Wall time and peak memory of the table build, of sizing from built tables
# and of the lookups, each run a number of times. The project measured may be
# an older checkout (-root); the lookups are timed there with this checkout's
# timing step, which uses only the tables' public procs.

namespace eval kuslope::bench_tables {
    variable here [file dirname [file dirname [file normalize [info script]]]]
    variable time /usr/bin/time
}

proc kuslope::bench_tables::usage {} {
    return "usage: tclsh tool/bench_tables.tcl \[-root DIR\] \[-out DIR\] \[-cores LIST\] \[-runs N\] \[-count N\] \[-only LIST\]"
}

proc kuslope::bench_tables::median {values} {
    if {[llength $values] == 0} {
        return -code error "bench_tables: no values to take the median of"
    }
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Least, median and greatest of a list
proc kuslope::bench_tables::spread {values} {
    set median [median $values]
    set sorted [lsort -real $values]
    return [list [lindex $sorted 0] $median [lindex $sorted end]]
}

# One run under GNU time on the given cores: wall seconds, peak resident MiB
# of the largest process, and what the command printed
proc kuslope::bench_tables::measure {cores command log} {
    variable time
    set timing $log.time
    file delete $timing
    if {[catch {exec taskset -c $cores $time -f "%e %M" -o $timing {*}$command >& $log} message]} {
        return -code error "bench_tables: [file tail [lindex $command 1]] failed ($message); see $log"
    }
    if {![file readable $timing]} {
        return -code error "bench_tables: $time wrote no $timing"
    }
    set channel [open $timing r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {![regexp {^([0-9.]+) ([0-9]+)$} [lindex $lines end] -> wall kilobytes]} {
        return -code error "bench_tables: no time and memory in $timing"
    }
    set channel [open $log r]
    set printed [read $channel]
    close $channel
    return [list $wall [expr {$kilobytes / 1024.0}] $printed]
}

# Microseconds per lookup and per vgs_for_id from what time_lookups printed
proc kuslope::bench_tables::per_call {printed} {
    if {![regexp {lookups of ID in [0-9.]+ s, ([0-9.]+) us each} $printed -> lookup]
        || ![regexp {vgs_for_id in [0-9.]+ s, ([0-9.]+) us each} $printed -> inverse]} {
        return -code error "bench_tables: the lookup timing printed no figures"
    }
    return [list $lookup $inverse]
}

proc kuslope::bench_tables::row {name walls memories {extra ""}} {
    format "| %-30s | %7.2f | %7.2f | %7.2f | %6.0f | %6.0f | %6.0f |%s" $name \
        {*}[spread $walls] {*}[spread $memories] $extra
}

proc kuslope::bench_tables::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc kuslope::bench_tables::main {argv} {
    variable here
    variable time
    set options [dict create -root $here -out [file join $here build bench] -cores 0,1 -runs 3 -count 10000 \
        -only {tables size lookups}]
    if {[llength $argv] % 2} {
        return -code error [usage]
    }
    foreach {option value} $argv {
        if {![dict exists $options $option]} {
            return -code error [usage]
        }
        dict set options $option $value
    }
    set root [file normalize [dict get $options -root]]
    set out [file normalize [dict get $options -out]]
    set cores [dict get $options -cores]
    set one [lindex [split $cores ,] 0]
    set runs [dict get $options -runs]
    set count [dict get $options -count]
    set only [dict get $options -only]
    foreach {name value} [list -runs $runs -count $count] {
        if {![string is integer -strict $value] || $value < 1} {
            return -code error "bench_tables: $name is '$value', not a count"
        }
    }
    foreach program [list taskset $time] {
        if {[auto_execok $program] eq ""} {
            return -code error "bench_tables: $program is not on this machine"
        }
    }
    set tclsh [info nameofexecutable]
    set tool [file join $root tool kuslope.tcl]
    set tables [file join $out tables]
    if {"tables" ni $only && ![file isdirectory [file join $tables tt]]} {
        return -code error "bench_tables: no tables in $tables to size from or look up in; run with -only tables first"
    }
    file mkdir $out

    puts "project $root at [exec git -C $root rev-parse --short HEAD], $runs runs, cores $cores"
    puts ""
    puts "| step | wall s, least | median | greatest | peak MiB, least | median | greatest |"
    puts "|---|---|---|---|---|---|---|"

    # TABLE BUILD
    # Every run builds all five corners from an empty folder
    if {"tables" in $only} {
        set walls {}
        set memories {}
        for {set run 1} {$run <= $runs} {incr run} {
            file delete -force $tables
            lassign [measure $cores [list $tclsh $tool tables -out $tables] [file join $out tables$run.log]] wall memory
            lappend walls $wall
            lappend memories $memory
        }
        puts [row "table build, cores $cores" $walls $memories]
    }

    # SIZING
    if {"size" in $only} {
        set walls {}
        set memories {}
        set same {}
        for {set run 1} {$run <= $runs} {incr run} {
            set design [file join $out design$run tile.tcl]
            lassign [measure $one [list $tclsh $tool size -tables $tables -out $design \
                -report [file join $out design$run sizing.txt]] [file join $out size$run.log]] wall memory
            lappend walls $wall
            lappend memories $memory
            lappend same [expr {[slurp $design] eq [slurp [file join $root design tile.tcl]] ? "same" : "differs"}]
        }
        puts [row "size, core $one" $walls $memories " design/tile.tcl: [join $same {, }]"]
    }

    # LOOKUPS
    # One process opens the table, draws the points and times each kind of
    # call over them from fresh caches
    if {"lookups" in $only} {
        set driver [file join $out lookups.tcl]
        set channel [open $driver w]
        puts $channel [join [list \
            [list source [file join $root tool tables.tcl]] \
            [list source [file join $here tool tables_check.tcl]] \
            [list kuslope::tables::use $tables] \
            "puts \[kuslope::tables_check::time_lookups $count\]"] \n]
        close $channel
        set walls {}
        set memories {}
        set lookups {}
        set inverses {}
        for {set run 1} {$run <= $runs} {incr run} {
            set log [file join $out lookups$run.log]
            lassign [measure $one [list $tclsh $driver] $log] wall memory printed
            lappend walls $wall
            lappend memories $memory
            if {[catch {per_call $printed} figures]} {
                return -code error "$figures; see $log"
            }
            lappend lookups [lindex $figures 0]
            lappend inverses [lindex $figures 1]
        }
        puts [row "$count lookups and inverses, core $one" $walls $memories]
        puts ""
        foreach {kind values} [list lookup $lookups vgs_for_id $inverses] {
            puts [format "%s over %d points, us per call: least %.1f, median %.1f, greatest %.1f" \
                $kind $count {*}[spread $values]]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {kuslope::bench_tables::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
