package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach module {design bench measure} {
    source [file join $root tool $module.tcl]
}

namespace eval bench_test {
    variable root $::root
    variable scratch [file join [temporaryDirectory] bench_test]
    variable design [kuslope::design::load [file join $root design tile.tcl]]
    variable runs {}
}

proc bench_test::folder {name} {
    variable scratch
    set path [file join $scratch $name]
    file delete -force $path
    file mkdir $path
    return $path
}

proc bench_test::read {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

proc bench_test::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc bench_test::near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# The deck and events that every stand-in run uses
proc bench_test::deck {} {
    variable design
    variable scratch
    set path [file join $scratch deck regs.sp]
    if {![file exists $path]} {
        kuslope::bench::emit $design regs [file join $scratch deck]
    }
    return [file join $scratch deck]
}

# Run the deck on the stand-in with planted values, as signoff would:
# its own folder, one thread, the cells ahead of the deck's body.
proc bench_test::standin {name planted {folder ""}} {
    variable root
    variable design
    set values [dict create standin_master 0 standin_ratio 0 standin_trim 0.25 \
        standin_trim_offset [dict get $design regs trim_offset] \
        standin_center [dict get $design regs ctrl_tt] standin_vt 0.5 \
        standin_pause 0 standin_step_m 0 standin_step_s 0 standin_ctrl 0 standin_ctrl_s 0 \
        standin_dump 0 standin_set 0]
    set values [dict merge $values $planted]
    if {$folder eq ""} {
        set folder [folder $name]
    }
    set lines [list "* regs on the behavioural stand-in of tr_regs"]
    dict for {key value} $values {
        lappend lines ".param $key=$value"
    }
    lappend lines ".include [file join $root tests cases regs_standin.spice]"
    set body [split [read [file join [deck] regs.sp]] \n]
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

# CTRL at which the deck's search locked, or "none"
proc bench_test::lock {folder} {
    if {[regexp -line {^ctrl_lock_v = (\S+)$} [read [file join $folder run.log]] -> value]} {
        return $value
    }
    return none
}

# Run the post; returns the exit code and the figures that it printed
proc bench_test::post {folder {events ""}} {
    variable root
    if {$events eq ""} {
        set events [file join [deck] regs.events]
    }
    set output [file join [folder post_output] stdout]
    set command [list tclsh [file join $root benches regs_post.tcl] $events]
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
    return [list $code $figures]
}

# Figures of one planted run, made once, with the locked CTRL of its log
proc bench_test::figures {name planted} {
    variable runs
    if {![dict exists $runs $name]} {
        set folder [standin $name $planted]
        lassign [post $folder] code figures
        set lock [lock $folder]
        if {$lock ne "none"} {
            dict set figures ctrl_lock_v $lock
        }
        dict set runs $name [list $code $figures]
    }
    return [dict get $runs $name]
}

proc bench_test::run_a {} {
    figures a {standin_master 0.015 standin_ratio 0.01 standin_pause 0.19e-9
               standin_step_m 1.55e-3 standin_ctrl 0.48e-3}
}

proc bench_test::run_b {} {
    figures b {standin_master -0.015 standin_ratio -0.01 standin_pause 0.21e-9
               standin_step_m 1.65e-3 standin_ctrl_s 0.52e-3}
}

# The master 40 % slow at the fixed CTRL never reaches 0.55 VDD in its window.
# On the square law from 0.5 V it locks at 0.5 + (ctrl_tt - 0.5) / sqrt(0.6).
proc bench_test::run_c {} {
    figures c {standin_master -0.4 standin_step_s 1.3e-3}
}

# Exactly on target at 0.9400 V, 10.3 % fast at ctrl_tt
proc bench_test::run_d {} {
    figures d {standin_center 0.94}
}

# 30 % fast on a nearly flat law: no CTRL in the search range reaches the target
proc bench_test::run_e {} {
    figures e {standin_master 0.3 standin_vt -10}
}

# Targets 5 mV inside and 5 mV outside the top of the search range, ctrl_tt + 0.3 V
proc bench_test::run_f {} {
    variable design
    figures f [list standin_center [expr {[dict get $design regs ctrl_tt] + 0.295}]]
}

proc bench_test::run_g {} {
    variable design
    figures g [list standin_center [expr {[dict get $design regs ctrl_tt] + 0.305}]]
}

# Dump current 2 % above the discharge current, and a SET that draws 5 uA from VDD
proc bench_test::run_h {} {
    figures h {standin_dump 0.02 standin_set 5e-6}
}

proc bench_test::figure {run name} {
    lassign [$run] code figures
    if {![dict exists $figures $name]} {
        return "no $name; exit $code, printed [dict keys $figures]"
    }
    return [dict get $figures $name]
}

# Expected trim ratios of the stand-in at CTRL_S = ctrl
proc bench_test::trim_ratio {ratio trim_s ctrl} {
    variable design
    set nominal [expr {$ctrl + [dict get $design regs trim_offset]}]
    expr {100 * ((1 + $ratio) * (1 + 0.25 * ($trim_s - $nominal) / $ctrl) - 1)}
}

# DECK GENERATOR
test bench-1.0 {the deck has its title, one tr_regs, no .lib and no placeholder} -body {
    set text [bench_test::read [file join [bench_test::deck] regs.sp]]
    list [string match "regs: *tool/kuslope.tcl bench regs" [lindex [split $text \n] 0]] \
        [regexp -all -line -nocase {^x\S* .* tr_regs$} $text] \
        [regexp -line -nocase {^\.lib} $text] [regexp {@[A-Z_]+@} $text]
} -result {1 1 0 0}

test bench-1.1 {the events cover the planned operations inside the run} -body {
    set events [kuslope::bench::schedule 100e-9]
    set end [dict get $events end]
    set operations [lmap operation [dict get $events pause] {
        list [dict get $operation tin] [dict get $operation hold]
    }]
    set inside [expr {[lindex [dict get $events switches] end] < $end}]
    set windows [lmap key {master probe slave trim_low trim_high} {
        format %.4g [expr {[dict get $events measures $key stop] - [dict get $events measures $key start]}]
    }]
    list $operations $inside $windows
} -result {{{1e-08 2e-08} {5e-08 2e-08} {9e-08 2e-08} {1e-08 5e-07} {5e-08 5e-07} {9e-08 5e-07}} 1 {1e-07 1.3e-07 1.3e-07 1.3e-07 1.3e-07}}

# The PWL of one source of the deck: {time level ...}, times in ns, with the
# search probes' master_stretch at the locked run's 0
proc bench_test::pwl_of {text source} {
    set joined [string map [list "\n+ " " "] $text]
    if {![regexp -line "^$source \\S+ \\S+ PWL\\((\[^)\]*)\\)" $joined -> points]} {
        error "no PWL source $source"
    }
    return [string map {+master_stretch "" n "" "{" "" "}" ""} $points]
}

# Each change of a PWL: {midpoint duration ...} in ns
proc bench_test::edges {points} {
    set edges {}
    foreach {t0 v0 t1 v1} [lrange $points 2 end] {
        if {$v0 ne $v1} {
            lappend edges [format %.4f [expr {($t0 + $t1) / 2.0}]] [format %.4f [expr {$t1 - $t0}]]
        }
    }
    return $edges
}

test bench-1.1.1 {DIS_S and DIS_SB change in 0.4 ns and DIS_M in 0.2 ns, each midpoint on an event time} -body {
    set text [bench_test::read [file join [bench_test::deck] regs.sp]]
    set events [kuslope::bench::schedule 100e-9]
    set moments [lmap time [dict get $events switches] {format %.4f [expr {$time * 1e9}]}]
    set found {}
    foreach source {VDISS VDISSB VDISM} {
        set durations {}
        set off 0
        foreach {middle duration} [bench_test::edges [bench_test::pwl_of $text $source]] {
            lappend durations $duration
            if {$middle ni $moments} {
                incr off
            }
        }
        lappend found $source [lsort -unique $durations] $off
    }
    set found
} -result {VDISS 0.4000 0 VDISSB 0.4000 0 VDISM 0.2000 0}

test bench-1.1.2 {the edge reader takes rises and falls, and a source that is not there fails} -body {
    list [bench_test::edges {0 0 1.0 0 1.4 1.8 5.0 1.8 5.2 0}] \
        [catch {bench_test::pwl_of "VX a b PWL(0 0)" VDISS}]
} -result {{1.2000 0.4000 5.1000 0.2000} 1}

test bench-1.2 {a missing design entry fails and writes nothing} -body {
    set design $bench_test::design
    dict unset design regs ctrl_tt
    set folder [bench_test::folder missing]
    list [catch {kuslope::bench::emit $design regs $folder} message] $message [glob -nocomplain -tails -directory $folder *]
} -result {1 {bench: the design has no entry regs ctrl_tt} {}}

test bench-1.3 {a garbled design entry fails and writes nothing} -body {
    set design $bench_test::design
    dict set design regs trim_offset -0.1x
    set folder [bench_test::folder garbled]
    list [catch {kuslope::bench::emit $design regs $folder} message] $message [glob -nocomplain -tails -directory $folder *]
} -result {1 {bench: the design entry regs trim_offset is '-0.1x', not a number} {}}

test bench-1.4 {the command with a garbled design file exits 1 and writes nothing} -body {
    set design [kuslope::design::read_text [file join $bench_test::root design tile.tcl]]
    dict set design regs ctrl_tt 0.9.6
    set path [bench_test::write [file join [bench_test::folder command] design.tcl] $design]
    set out [file join [bench_test::folder command_out] build]
    set code [catch {exec tclsh [file join $bench_test::root tool kuslope.tcl] bench regs -design $path -out $out 2>@1} message]
    list $code [string match "*regs ctrl_tt is '0.9.6', not a number*" $message] [file exists $out]
} -result {1 1 0}

test bench-1.5 {a nominal trim below 0 V fails} -body {
    set design $bench_test::design
    dict set design regs trim_offset -1.0
    set folder [bench_test::folder negative_trim]
    list [catch {kuslope::bench::emit $design regs $folder} message] [string match "*lies outside 0 to CTRL_S*" $message] \
        [glob -nocomplain -tails -directory $folder *]
} -result {1 1 {}}

test bench-1.6 {an unknown bench fails} -body {
    kuslope::bench::emit $bench_test::design nokit [bench_test::folder unknown]
} -returnCodes error -result "bench: no bench nokit; there are regs, trip, zeroing, settle and lock"

test bench-1.7 {the probes stretch the first master fall and its precharge start, and the locked run does not} -body {
    set text [bench_test::read [file join [bench_test::deck] regs.sp]]
    list [regexp -all {\{120\.0000n\+master_stretch\} } $text] [regexp -all {\{123\.0000n\+master_stretch\} } $text] \
        [regexp -all {master_stretch\}} $text] [regexp -line -all {^\.param master_stretch=30\.0000n$} $text] \
        [regexp -line -all {^  alterparam master_stretch = 0$} $text]
} -result {2 1 6 1 1}

test bench-1.8 {every dump window ends a master precharge, 80 ns after any slave SET start and outside slave discharges} -body {
    set events [kuslope::bench::schedule 100e-9]
    set ends [lmap {time level} [dict get $events waves pre_m] {
        if {$level eq "0"} continue
        kuslope::bench::moments $time
    }]
    set busy {{0 80e-9}}
    foreach {time level} [dict get $events waves pre_s] {
        if {$level eq "0"} {
            lappend busy [list $time [expr {$time + 80e-9}]]
        }
    }
    foreach {on level off next} [dict get $events waves dis_s] {
        lappend busy [list $on $off]
    }
    set clear 1
    set lengths {}
    set at_end 1
    foreach dump [dict get $events dumps] {
        dict with dump {}
        lappend lengths [format %.4g [expr {$stop - $start}]]
        if {$stop ni $ends} {
            set at_end 0
        }
        foreach span $busy {
            if {[lindex $span 0] < $stop && $start < [lindex $span 1]} {
                set clear 0
            }
        }
    }
    list [llength [dict get $events dumps]] [lsort -unique $lengths] $at_end $clear
} -result {7 2e-08 1 1}

# PLANTED VALUES ON THE STAND-IN
test bench-2.0 {run a: every figure printed, exit 0} -body {
    lassign [bench_test::run_a] code figures
    list $code [lsort [dict keys $figures]]
} -result {0 {ctrl_lock_v ctrl_step_mv i_master_ua pause_ns ratio_pct ratio_trim_high_pct ratio_trim_low_pct slope_master_pct slope_slave_pct step_mv}}

test bench-2.1 {a planted ratio of +1.0 % reads back within 0.05 %} -body {
    bench_test::near [bench_test::figure bench_test::run_a ratio_pct] 1.0 0.05
} -result 1

test bench-2.2 {a planted ratio of -1.0 % reads back within 0.05 %} -body {
    bench_test::near [bench_test::figure bench_test::run_b ratio_pct] -1.0 0.05
} -result 1

test bench-2.3 {planted master slopes of +1.5 % and -1.5 % read back} -body {
    list [bench_test::near [bench_test::figure bench_test::run_a slope_master_pct] 1.5 0.05] \
        [bench_test::near [bench_test::figure bench_test::run_b slope_master_pct] -1.5 0.05]
} -result {1 1}

test bench-2.4 {the slave slope carries both planted errors} -body {
    bench_test::near [bench_test::figure bench_test::run_a slope_slave_pct] [expr {100 * (1.015 * 1.01 - 1)}] 0.05
} -result 1

test bench-2.5 {trim low and high read back on the stand-in's trim line at the locked CTRL} -body {
    set lock [bench_test::figure bench_test::run_a ctrl_lock_v]
    list [bench_test::near [bench_test::figure bench_test::run_a ratio_trim_low_pct] [bench_test::trim_ratio 0.01 0 $lock] 0.05] \
        [bench_test::near [bench_test::figure bench_test::run_a ratio_trim_high_pct] [bench_test::trim_ratio 0.01 $lock $lock] 0.05]
} -result {1 1}

test bench-2.6 {a planted pause error of 0.19 ns reads back inside 0.2 ns} -body {
    set value [bench_test::figure bench_test::run_a pause_ns]
    list [bench_test::near $value 0.19 0.004] [expr {$value < 0.2}]
} -result {1 1}

test bench-2.7 {a planted pause error of 0.21 ns reads back outside 0.2 ns} -body {
    set value [bench_test::figure bench_test::run_b pause_ns]
    list [bench_test::near $value 0.21 0.004] [expr {$value > 0.2}]
} -result {1 1}

test bench-2.8 {a master step of 1.55 mV reads back inside 1.6 mV} -body {
    set value [bench_test::figure bench_test::run_a step_mv]
    list [bench_test::near $value 1.55 0.02] [expr {$value < 1.6}]
} -result {1 1}

test bench-2.9 {a master step of 1.65 mV reads back outside 1.6 mV} -body {
    set value [bench_test::figure bench_test::run_b step_mv]
    list [bench_test::near $value 1.65 0.02] [expr {$value > 1.6}]
} -result {1 1}

test bench-2.10 {a CTRL step of 0.48 mV reads back inside 0.5 mV} -body {
    set value [bench_test::figure bench_test::run_a ctrl_step_mv]
    list [bench_test::near $value 0.48 0.01] [expr {$value < 0.5}]
} -result {1 1}

test bench-2.11 {a CTRL_S step of 0.52 mV reads back outside 0.5 mV} -body {
    set value [bench_test::figure bench_test::run_b ctrl_step_mv]
    list [bench_test::near $value 0.52 0.01] [expr {$value > 0.5}]
} -result {1 1}

test bench-2.12 {a slave step at write and read starts reads back, and costs its time in the pause} -body {
    # One extra 1.3 mV kick at the read start on the locked ramp of 9 mV/ns
    list [bench_test::near [bench_test::figure bench_test::run_c step_mv] 1.3 0.02] \
        [bench_test::near [bench_test::figure bench_test::run_c pause_ns] [expr {1.3 / 9.0}] 0.004]
} -result {1 1}

test bench-2.12.1 {KUSLOPE_STEP_STARTS lists every start's step with its sign: the stand-in's kick of -1.3 mV on writes and reads, none on the master} -body {
    set folder [lindex [bench_test::standin c_starts {standin_master -0.4 standin_step_s 1.3e-3}] 0]
    set list [file join $folder starts.txt]
    exec env SIGNOFF_DIR=$folder KUSLOPE_STEP_STARTS=$list tclsh \
        [file join $bench_test::root benches regs_post.tcl] [file join [bench_test::deck] regs.events]
    set reads {}
    set writes {}
    set masters {}
    foreach line [split [string trim [bench_test::read $list]] \n] {
        lassign $line kind on - value
        switch -- $kind {
            read    { lappend reads [bench_test::near $value -1.3 0.02] }
            write   { lappend writes [bench_test::near $value -1.3 0.02] }
            master  { lappend masters [bench_test::near $value 0.0 0.02] }
        }
    }
    list [lsort -unique $reads] [lsort -unique $writes] [lsort -unique $masters] \
        [expr {[llength $reads] + [llength $writes] > 2}]
} -result {1 1 1 1}

test bench-2.12.2 {KUSLOPE_STEP_STARTS on a run without the locked waveforms fails} -body {
    set folder [bench_test::folder starts_missing]
    set code [catch {exec env SIGNOFF_DIR=$folder KUSLOPE_STEP_STARTS=[file join $folder starts.txt] tclsh \
        [file join $bench_test::root benches regs_post.tcl] [file join [bench_test::deck] regs.events] 2>@1} message]
    list $code [file exists [file join $folder starts.txt]]
} -result {1 0}

test bench-2.13 {a window that stops short of 0.55 VDD at the fixed CTRL leaves out the fixed slopes and exits 0} -body {
    lassign [bench_test::run_c] code figures
    list $code [lsort [dict keys [dict remove $figures unparsed]]] [string match "*left out: measure: no fall through *" [dict get $figures unparsed]]
} -result {0 {ctrl_lock_v ctrl_step_mv i_master_ua pause_ns ratio_pct ratio_trim_high_pct ratio_trim_low_pct step_mv} 1}

test bench-2.14 {at lock the stand-in dumps its discharge current, cm (VDD/2)/Tref = 9.0 uA} -body {
    bench_test::near [bench_test::figure bench_test::run_a i_master_ua] 9.0 0.01
} -result 1

test bench-2.15 {a dump current 2 % above the discharge reads back, and the SET current is left out} -body {
    bench_test::near [bench_test::figure bench_test::run_h i_master_ua] 9.18 0.01
} -result 1

# POST FAILURES
test bench-3.0 {a missing waveform file exits non-zero with no figure} -body {
    bench_test::post [bench_test::folder empty]
} -result {1 {}}

test bench-3.1 {a garbled line exits non-zero with no figure} -body {
    bench_test::run_a
    set folder [bench_test::folder garbled_line]
    set lines [split [bench_test::read [file join $bench_test::scratch a regs.data]] \n]
    lset lines 500 [string map {e- x-} [lindex $lines 500]]
    bench_test::write [file join $folder regs.data] [join $lines \n]
    bench_test::post $folder
} -result {1 {}}

test bench-3.2 {a missing column exits non-zero with no figure} -body {
    bench_test::run_a
    set folder [bench_test::folder missing_column]
    set lines [lmap line [split [bench_test::read [file join $bench_test::scratch a regs.data]] \n] {
        lreplace $line end-1 end-1
    }]
    bench_test::write [file join $folder regs.data] [join $lines \n]
    bench_test::post $folder
} -result {1 {}}

test bench-3.3 {no SIGNOFF_DIR exits non-zero with no figure} -body {
    bench_test::post ""
} -result {1 {}}

test bench-3.4 {a missing events file exits non-zero with no figure} -body {
    bench_test::run_a
    bench_test::post [file join $bench_test::scratch a] [file join $bench_test::scratch no_such.events]
} -result {1 {}}

test bench-3.5 {an events file without its pause entry exits non-zero with no figure} -body {
    bench_test::run_a
    set text [bench_test::read [file join [bench_test::deck] regs.events]]
    set text [join [lsearch -all -inline -not -glob [split $text \n] "pause *"] \n]
    set events [bench_test::write [file join [bench_test::folder no_pause] regs.events] $text]
    bench_test::post [file join $bench_test::scratch a] $events
} -result {1 {}}

test bench-3.6 {an events file without its fixed_data entry exits non-zero with no figure} -body {
    bench_test::run_a
    set text [bench_test::read [file join [bench_test::deck] regs.events]]
    set text [join [lsearch -all -inline -not -glob [split $text \n] "fixed_data *"] \n]
    set events [bench_test::write [file join [bench_test::folder no_fixed] regs.events] $text]
    bench_test::post [file join $bench_test::scratch a] $events
} -result {1 {}}

test bench-3.7 {a missing fixed-CTRL waveform fails the fixed slopes alone and exits non-zero} -body {
    bench_test::run_a
    set folder [bench_test::folder no_fixed_data]
    file copy [file join $bench_test::scratch a regs.data] [file join $folder regs.data]
    lassign [bench_test::post $folder] code figures
    list $code [lsort [dict keys $figures]]
} -result {1 {ctrl_step_mv i_master_ua pause_ns ratio_pct ratio_trim_high_pct ratio_trim_low_pct step_mv}}

test bench-3.8 {a garbled fixed-CTRL waveform fails the fixed slopes alone and exits non-zero} -body {
    bench_test::run_a
    set folder [bench_test::folder garbled_fixed_data]
    file copy [file join $bench_test::scratch a regs.data] [file join $folder regs.data]
    set lines [split [bench_test::read [file join $bench_test::scratch a regs_fixed.data]] \n]
    lset lines 200 [string map {e- x-} [lindex $lines 200]]
    bench_test::write [file join $folder regs_fixed.data] [join $lines \n]
    lassign [bench_test::post $folder] code figures
    list $code [lsort [dict keys $figures]]
} -result {1 {ctrl_step_mv i_master_ua pause_ns ratio_pct ratio_trim_high_pct ratio_trim_low_pct step_mv}}

test bench-3.9 {a garbled locked-CTRL waveform leaves the fixed slopes alone and exits non-zero} -body {
    bench_test::run_a
    set folder [bench_test::folder garbled_lock_data]
    file copy [file join $bench_test::scratch a regs_fixed.data] [file join $folder regs_fixed.data]
    set lines [split [bench_test::read [file join $bench_test::scratch a regs.data]] \n]
    lset lines 500 [string map {e- x-} [lindex $lines 500]]
    bench_test::write [file join $folder regs.data] [join $lines \n]
    lassign [bench_test::post $folder] code figures
    list $code [lsort [dict keys $figures]]
} -result {1 {slope_master_pct slope_slave_pct}}

test bench-3.10 {locked data without the supply current fails i_master_ua alone and exits non-zero} -body {
    bench_test::run_a
    set folder [bench_test::folder no_current]
    file copy [file join $bench_test::scratch a regs_fixed.data] [file join $folder regs_fixed.data]
    set lines [lmap line [split [bench_test::read [file join $bench_test::scratch a regs.data]] \n] {
        lrange $line 0 end-1
    }]
    bench_test::write [file join $folder regs.data] [join $lines \n]
    lassign [bench_test::post $folder] code figures
    list $code [lsort [dict keys $figures]]
} -result {1 {ctrl_step_mv pause_ns ratio_pct ratio_trim_high_pct ratio_trim_low_pct slope_master_pct slope_slave_pct step_mv}}

test bench-3.11 {a garbled supply current fails every figure on the locked data} -body {
    bench_test::run_a
    set folder [bench_test::folder garbled_current]
    file copy [file join $bench_test::scratch a regs_fixed.data] [file join $folder regs_fixed.data]
    set lines [split [bench_test::read [file join $bench_test::scratch a regs.data]] \n]
    lset lines 500 [lreplace [lindex $lines 500] end end -9.0e-0x6]
    bench_test::write [file join $folder regs.data] [join $lines \n]
    lassign [bench_test::post $folder] code figures
    list $code [lsort [dict keys $figures]]
} -result {1 {slope_master_pct slope_slave_pct}}

test bench-3.12 {an events file with no dump window fails i_master_ua alone} -body {
    bench_test::run_a
    set text [bench_test::read [file join [bench_test::deck] regs.events]]
    set text [join [lmap line [split $text \n] {
        expr {[string match "dumps *" $line] ? "dumps {}" : $line}
    }] \n]
    set events [bench_test::write [file join [bench_test::folder no_dumps] regs.events] $text]
    lassign [bench_test::post [file join $bench_test::scratch a] $events] code figures
    list $code [dict exists $figures i_master_ua] [dict size $figures]
} -result {1 0 8}

# LOCK SEARCH
test bench-4.0 {a stand-in on target at 0.9400 V locks there within 1 mV} -body {
    bench_test::near [bench_test::figure bench_test::run_d ctrl_lock_v] 0.94 1e-3
} -result 1

test bench-4.1 {the master slope is taken at ctrl_tt, ahead of the search} -body {
    set ctrl [dict get $bench_test::design regs ctrl_tt]
    set expected [expr {100 * (pow(($ctrl - 0.5) / 0.44, 2) - 1)}]
    bench_test::near [bench_test::figure bench_test::run_d slope_master_pct] $expected 0.05
} -result 1

test bench-4.2 {a master with no slope at ctrl_tt moves CTRL up and locks on the far side} -body {
    set ctrl [dict get $bench_test::design regs ctrl_tt]
    bench_test::near [bench_test::figure bench_test::run_c ctrl_lock_v] [expr {0.5 + ($ctrl - 0.5) / sqrt(0.6)}] 1e-3
} -result 1

test bench-4.3 {the ratio is taken at the locked CTRL, where the master is on target} -body {
    list [bench_test::near [bench_test::figure bench_test::run_d ratio_pct] 0 0.05] \
        [bench_test::near [bench_test::figure bench_test::run_d ctrl_step_mv] 0 0.01]
} -result {1 1}

test bench-4.4 {a target out of the search range gives no lock and no lock figure, and exits 1} -body {
    lassign [bench_test::run_e] code figures
    list $code [lsort [dict keys $figures]] \
        [regexp -line {^lock search: no lock} [bench_test::read [file join $bench_test::scratch e run.log]]]
} -result {1 {slope_master_pct slope_slave_pct} 1}

test bench-4.5 {a run that does not lock leaves no earlier run's data for the post} -body {
    bench_test::run_a
    set folder [bench_test::folder stale]
    file copy [file join $bench_test::scratch a regs.data] [file join $folder regs.data]
    bench_test::standin stale {standin_master 0.3 standin_vt -10} $folder
    lassign [bench_test::post $folder] code figures
    list $code [lsort [dict keys $figures]] [file exists [file join $folder regs.data]]
} -result {1 {slope_master_pct slope_slave_pct} 0}

test bench-4.6 {the search's own slope at ctrl_tt agrees with the post's figure} -body {
    bench_test::run_d
    set log [bench_test::read [file join $bench_test::scratch d run.log]]
    regexp -line {^lock search: probe 0, CTRL \S+ V, master slope (\S+) %$} $log -> searched
    bench_test::near $searched [bench_test::figure bench_test::run_d slope_master_pct] 1e-3
} -result 1

test bench-4.7 {a lock search that would take CTRL to 0 V fails and writes nothing} -body {
    set design $bench_test::design
    dict set design regs ctrl_tt 0.25
    set folder [bench_test::folder low_ctrl]
    list [catch {kuslope::bench::emit $design regs $folder} message] [string match "*would reach*" $message] \
        [glob -nocomplain -tails -directory $folder *]
} -result {1 1 {}}

test bench-4.8 {a search locks at the first probe within 0.02 % and at no probe before} -body {
    lmap run {a b c d} {
        bench_test::run_$run
        set log [bench_test::read [file join $bench_test::scratch $run run.log]]
        set errors [regexp -all -inline -line {^lock search: probe \d+, CTRL \S+ V, master slope (\S+) %$} $log]
        set errors [lmap {line error} $errors {set error}]
        set last [lindex $errors end]
        set before [lmap error [lrange $errors 0 end-1] {expr {abs($error) > 0.02}}]
        list [expr {abs($last) <= 0.02}] [expr {0 ni $before}] [expr {[bench_test::lock [file join $bench_test::scratch $run]] ne "none"}]
    }
} -result {{1 1 1} {1 1 1} {1 1 1} {1 1 1}}

test bench-4.9 {a target 5 mV inside the search range locks, one 5 mV outside does not} -body {
    set ctrl [dict get $bench_test::design regs ctrl_tt]
    lassign [bench_test::run_g] code figures
    list [bench_test::near [bench_test::figure bench_test::run_f ctrl_lock_v] [expr {$ctrl + 0.295}] 1e-3] \
        $code [dict exists $figures ctrl_lock_v] [dict exists $figures ratio_pct]
} -result {1 1 0 0}

file delete -force $bench_test::scratch
test bench-3.13 {registers too slow at the fixed CTRL leave out the fixed slopes alone and exit zero} -body {
    set center [expr {[dict get $bench_test::design regs ctrl_tt] + 0.2}]
    set folder [bench_test::standin slow_fixed [dict create standin_center $center]]
    lassign [bench_test::post $folder] code figures
    list $code [bench_test::lock $folder] [lsort [dict keys [dict remove $figures unparsed]]] \
        [string match "slope_slave_pct left out: measure: no fall through *" [dict get $figures unparsed]]
} -match glob -result {0 1.* {ctrl_step_mv i_master_ua pause_ns ratio_pct ratio_trim_high_pct ratio_trim_low_pct step_mv} 1}

cleanupTests
