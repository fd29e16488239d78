package require tcltest 2
namespace import ::tcltest::*

namespace eval sizing_sim_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
foreach module {design tables comparator sizing bias} {
    source [file join $sizing_sim_test::root tool $module.tcl]
}

# The built tables; a missing build fails here
kuslope::tables::use [file join $sizing_sim_test::root build tables]

# One ngspice run of a deck body in a folder of its own; returns the log
proc sizing_sim_test::ngspice {name title text} {
    set folder [makeDirectory sizing_sim_$name]
    set lines [lmap line [split [string trim $text] \n] {string trim $line}]
    set deck [join [concat [list $title ".lib [kuslope::tables::library] [lindex $lines 0]"] [lrange $lines 1 end] \
        [list ".end"]] \n]
    foreach {file text} [list deck.sp $deck .spiceinit "set num_threads=1\n"] {
        set channel [open [file join $folder $file] w]
        puts -nonewline $channel $text
        close $channel
    }
    exec sh -c "cd '$folder' && OMP_NUM_THREADS=1 ngspice -b deck.sp" 2>@1
}

# SECOND SIMULATIONS OF THE SWITCH FIGURES

test sizing_sim-1.0 {recharge time of the slave precharge against an ngspice transient at ss, -40 C, 1.62 V} -body {
    set log [sizing_sim_test::ngspice recharge "recharge of the slave precharge pfet" {
        ss
        .temp -40
        vdd vdd 0 1.62
        x1 cap 0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=0.6
        c1 cap 0 297f
        .ic v(cap)=0.81
        .control
        tran 0.02n 80n uic
        meas tran settle when v(cap)=1.619 rise=1
        quit
        .endc
    }]
    if {![regexp -line {^settle\s*=\s*(\S+)} $log -> simulated]} {
        error "no settle time in the ngspice log:\n$log"
    }
    set predicted [kuslope::sizing::recharge_time {w 0.6 l 0.25} ss -40 1.62 297e-15 0.81 1e-3]
    list [expr {abs($predicted / $simulated - 1) < 0.03}] [format %.1f [expr {1e9 * $simulated}]]
} -match glob -result {1 3*}

test sizing_sim-1.1 {hold leakage of the off slave precharge against an ngspice operating point at ff, 125 C} -body {
    set log [sizing_sim_test::ngspice leakage "leakage of the off slave precharge pfet" {
        ff
        .temp 125
        vdd vdd 0 1.62
        vd d 0 0.891
        x1 d vdd vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=0.6
        .control
        op
        print vd#branch
        quit
        .endc
    }]
    if {![regexp -line {^vd#branch\s*=\s*(\S+)} $log -> simulated]} {
        error "no drain current in the ngspice log:\n$log"
    }
    set predicted [kuslope::sizing::leakage {w 0.6 l 0.25} ff 125 [expr {1.62 - 0.891}]]
    list [expr {abs($predicted / abs($simulated) - 1) < 0.10}] [expr {$simulated > 0}]
} -result {1 1}

test sizing_sim-1.0.1 {the master precharge's return from 0.4 VDD before the zeroing against an ngspice transient at sf, -40 C, 1.62 V} -body {
    set log [sizing_sim_test::ngspice zeroing "return of the master precharge pfet" {
        sf
        .temp -40
        vdd vdd 0 1.62
        x1 cap 0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=5.0
        c1 cap 0 1196f
        .ic v(cap)=0.648
        .control
        tran 0.01n 30n uic
        meas tran settle when v(cap)=1.61 rise=1
        quit
        .endc
    }]
    if {![regexp -line {^settle\s*=\s*(\S+)} $log -> simulated]} {
        error "no settle time in the ngspice log:\n$log"
    }
    set predicted [kuslope::sizing::recharge_time {w 5.0 l 0.18} sf -40 1.62 1196e-15 0.648 10e-3]
    list [expr {abs($predicted / $simulated - 1) < 0.05}] [format %.0f [expr {1e9 * $simulated}]]
} -result {1 7}

test sizing_sim-1.1.1 {leakage of the off master precharge against an ngspice operating point at ff, 125 C, 1.98 V} -body {
    set log [sizing_sim_test::ngspice master_leakage "leakage of the off master precharge pfet" {
        ff
        .temp 125
        vdd vdd 0 1.98
        vd d 0 0.99
        x1 d vdd vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=5.0
        .control
        op
        print vd#branch
        quit
        .endc
    }]
    if {![regexp -line {^vd#branch\s*=\s*(\S+)} $log -> simulated]} {
        error "no drain current in the ngspice log:\n$log"
    }
    set predicted [kuslope::sizing::leakage {w 5.0 l 0.18} ff 125 0.99]
    list [expr {abs($predicted / abs($simulated) - 1) < 0.20}] [expr {$simulated > 0}]
} -result {1 1}

test sizing_sim-1.2 {master sink voltages and current at the predicted CTRL against an ngspice operating point at tt} -body {
    set spec [kuslope::sizing::load_spec [file join $sizing_sim_test::root design spec.tcl]]
    set design [kuslope::design::load [file join $sizing_sim_test::root design tile.tcl]]
    set figures [kuslope::sizing::register_point $design $spec {process tt temp 27 vdd 1.80 mim nom}]
    set m2 [dict get $design regs m2_master]
    set m3 [dict get $design regs m3_unit]
    set lines [list tt ".temp 27" "vdd vdd 0 1.8" "vctrl ctrl 0 [dict get $figures ctrl]" "vcap cap 0 1.8" "vlow low 0 0.9"]
    foreach {drain sink} {cap start low end} {
        lappend lines "x2$sink $drain vdd $sink 0 sky130_fd_pr__nfet_01v8 l=[dict get $m2 l] w=[dict get $m2 w]"
        for {set unit 0} {$unit < [dict get $design n]} {incr unit} {
            lappend lines "x3$sink$unit $sink ctrl 0 0 sky130_fd_pr__nfet_01v8 l=[dict get $m3 l] w=[dict get $m3 w]"
        }
    }
    lappend lines .control op "print v(start)" "print v(end)" "print vcap#branch" quit .endc
    set log [sizing_sim_test::ngspice sink "sink of the master register" [join $lines \n]]
    foreach {name pattern} {start {^v\(start\)\s*=\s*(\S+)} end {^v\(end\)\s*=\s*(\S+)} current {^vcap#branch\s*=\s*(\S+)}} {
        if {![regexp -line $pattern $log -> operating($name)]} {
            error "no $name in the ngspice log:\n$log"
        }
    }
    # The sink is predicted with M2 at the tables' highest body bias, so about 0.1 V high
    list [expr {abs(-$operating(current) / [dict get $figures dump] - 1) < 0.01}] \
        [expr {abs($operating(start) - [dict get $figures sink]) < 0.1}] \
        [expr {abs($operating(end) - [dict get $figures vds_end]) < 0.05}]
} -result {1 1 1}

cleanupTests
