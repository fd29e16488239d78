package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tool check_sizing.tcl]

namespace eval check_sizing_test {
    variable root $::root
    variable cases [file join $root tests cases check_sizing]
    variable scratch [file join [temporaryDirectory] check_sizing_test]

    # Locked corners as the prediction sees them, typed here apart from the limits file
    variable locked {
        tt           {tt 27 1.80 nom}
        ss_cold_low  {ss -40 1.62 high}
        ss_hot_low   {ss 125 1.62 high}
        ff_hot_low   {ff 125 1.62 low}
        ff_cold_high {ff -40 1.98 low}
        sf_cold_high {sf -40 1.98 high}
        fs_hot_low   {fs 125 1.62 low}
    }
    variable truth {}
    variable shifts {}
    variable failing {}
}

proc check_sizing_test::key {process temp vdd mim} {
    format "%s %g %g %s" $process $temp $vdd $mim
}

proc check_sizing_test::at {corner} {
    variable locked
    key {*}[dict get $locked $corner]
}

proc check_sizing_test::read {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

proc check_sizing_test::write {name text} {
    variable scratch
    file mkdir $scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Simulated figures of the case logs, by conditions, read with a pattern of their own
proc check_sizing_test::learn {log} {
    variable cases
    variable locked
    variable truth
    foreach line [split [read [file join $cases $log]] \n] {
        if {![regexp {^regs (\S+)(?: temp=(\S+) vdd=(\S+))?: ctrl_lock_v=(\S+), .*i_master_ua=(\S+)$} $line \
                -> corner temp vdd ctrl current]} {
            continue
        }
        lassign [dict get $locked $corner] process corner_temp corner_vdd mim
        if {$temp eq ""} {
            set temp $corner_temp
            set vdd $corner_vdd
        }
        dict set truth [key $process $temp $vdd $mim] [list $ctrl $current]
    }
}
check_sizing_test::learn locked.txt
check_sizing_test::learn grid.txt

# Stand-in for kuslope::sizing::predict_lock: the simulated figures, moved by
# the planted shift of CTRL in volts and of the current as a fraction
proc check_sizing_test::predict {point} {
    variable truth
    variable shifts
    variable failing
    set key [key {*}[lmap word {process temp vdd mim} {dict get $point $word}]]
    if {$key in $failing} {
        error "sizing: no table at $key"
    }
    if {![dict exists $truth $key]} {
        return {ctrl_v 1.0 i_dump_ua 9.0 s 4.5}
    }
    lassign [dict get $truth $key] ctrl current
    lassign {0 0} move fraction
    if {[dict exists $shifts $key]} {
        lassign [dict get $shifts $key] move fraction
    }
    dict create ctrl_v [expr {$ctrl + $move}] i_dump_ua [expr {$current * (1 + $fraction)}] s 4.5
}

# A case log with one line changed
proc check_sizing_test::edited {log from to} {
    variable cases
    set text [read [file join $cases $log]]
    if {[string first $from $text] < 0} {
        error "$log holds no '$from'"
    }
    write edited_$log [string map [list $from $to] $text]
}

proc check_sizing_test::pending {args} {
    variable cases
    set text [read [file join $cases pending]]
    foreach row $args {
        append text "$row\n"
    }
    write pending $text
}

# The check's exit code, its last line and its text
proc check_sizing_test::run {grid log args} {
    variable cases
    variable shifts
    set options [dict merge [dict create -shifts {} -pending [file join $cases pending] -predict check_sizing_test::predict] $args]
    set shifts [dict get $options -shifts]
    if {[file pathtype $log] eq "relative"} {
        set log [file join $cases $log]
    }
    lassign [kuslope::check_sizing::check $grid $log [dict get $options -predict] [dict get $options -pending]] code text
    return [list $code [lindex [split $text \n] end] $text]
}

proc check_sizing_test::outcome {grid log args} {
    lrange [run $grid $log {*}$args] 0 1
}

proc check_sizing_test::printed {text pattern} {
    regexp -line -- $pattern $text
}

# CORNERS AND POINTS
test check_sizing-1.0 {the locked corners come from the limits file with their MIM corner} -body {
    set corners [kuslope::check_sizing::corners [file join $check_sizing_test::root signoff kuslope.limits.toml]]
    list [dict keys $corners] [dict get $corners tt] [dict get $corners ss_cold_low] [dict get $corners fs_hot_low]
} -result {{tt ss_cold_low ss_hot_low ff_hot_low ff_cold_high sf_cold_high fs_hot_low} {process tt temp 27 vdd 1.80 mim nom} {process ss temp -40 vdd 1.62 mim high} {process fs temp 125 vdd 1.62 mim low}}

test check_sizing-1.1 {the grid has 45 points, each process at its locked corner's MIM} -body {
    set corners [kuslope::check_sizing::corners [file join $check_sizing_test::root signoff kuslope.limits.toml]]
    set points [kuslope::check_sizing::points $corners 1]
    set names [lmap point $points {dict get $point name}]
    set mims [lsort -unique [lmap point $points {
        list [dict get $point point process] [dict get $point point mim]
    }]]
    list [llength $points] [llength [lsort -unique $names]] [lindex $names 0] [dict get [lindex $points 9] label] $mims
} -result {45 45 tt_-40_1.62 {ss_cold_low temp=-40 vdd=1.62} {{ff low} {fs low} {sf high} {ss high} {tt nom}}}

test check_sizing-1.2 {signoff's labels with -40.0 and 1.8 are the points at -40 C and 1.80 V} -body {
    set runs [kuslope::check_sizing::read_values [file join $check_sizing_test::cases grid.txt]]
    list [dict size $runs] [dict exists $runs {tt temp=-40 vdd=1.8}] [dict exists $runs {ss_cold_low temp=125 vdd=1.98 }] \
        [dict get $runs {ss_cold_low temp=-40 vdd=1.62} values ctrl_lock_v]
} -result {45 1 0 0.99259}

test check_sizing-1.3 {the grid command runs each process at its locked corner over temp and vdd} -body {
    kuslope::check_sizing::command 1 /tmp/out signoff
} -result {{signoff sim signoff/kuslope.toml regs --samples 0 --out /tmp/out/signoff --corner tt,ss_cold_low,ff_hot_low,sf_cold_high,fs_hot_low --at temp=-40,27,125 --at vdd=1.62,1.80,1.98} /tmp/out/grid.log}

test check_sizing-1.4 {the locked command leaves the corners to signoff} -body {
    kuslope::check_sizing::command 0 /tmp/out signoff
} -result {{signoff sim signoff/kuslope.toml regs --samples 0 --out /tmp/out/signoff} /tmp/out/locked.log}

# AGREEMENT AND THE LIMITS
test check_sizing-2.0 {a prediction equal to the simulation passes with 7 points} -body {
    check_sizing_test::outcome 0 locked.txt
} -result {0 {check-sizing: 7 points, 0 misses, all listed}}

test check_sizing-2.1 {CTRL 29.9 mV high passes} -body {
    check_sizing_test::outcome 0 locked.txt -shifts [list [check_sizing_test::at ss_hot_low] {0.0299 0}]
} -result {0 {check-sizing: 7 points, 0 misses, all listed}}

test check_sizing-2.2 {CTRL 30.1 mV high is a miss, printed as a pending row, and fails unlisted} -body {
    set simulated [lindex [dict get $check_sizing_test::truth [check_sizing_test::at ss_hot_low]] 0]
    lassign [check_sizing_test::run 0 locked.txt -shifts [list [check_sizing_test::at ss_hot_low] {0.0301 0}]] code last text
    list $code $last [check_sizing_test::printed $text [format {^sizing:ss_hot_low:ctrl_lock_v  predicted %.4f V, simulated %.4f V$} \
        [expr {$simulated + 0.0301}] $simulated]] \
        [check_sizing_test::printed $text {^check-sizing: sizing:ss_hot_low:ctrl_lock_v is a miss that signoff/pending does not list$}]
} -result {1 {check-sizing: failed, 1 problem} 1 1}

test check_sizing-2.3 {CTRL 29.9 mV low passes} -body {
    check_sizing_test::outcome 0 locked.txt -shifts [list [check_sizing_test::at ff_hot_low] {-0.0299 0}]
} -result {0 {check-sizing: 7 points, 0 misses, all listed}}

test check_sizing-2.4 {CTRL 30.1 mV low is a miss} -body {
    set simulated [lindex [dict get $check_sizing_test::truth [check_sizing_test::at ff_hot_low]] 0]
    lassign [check_sizing_test::run 0 locked.txt -shifts [list [check_sizing_test::at ff_hot_low] {-0.0301 0}]] code last text
    list $code [check_sizing_test::printed $text [format {^sizing:ff_hot_low:ctrl_lock_v  predicted %.4f V, simulated %.4f V$} \
        [expr {$simulated - 0.0301}] $simulated]]
} -result {1 1}

test check_sizing-2.5 {a current 14.9 % high passes} -body {
    check_sizing_test::outcome 0 locked.txt -shifts [list [check_sizing_test::at sf_cold_high] {0 0.149}]
} -result {0 {check-sizing: 7 points, 0 misses, all listed}}

test check_sizing-2.6 {a current 15.1 % high is a miss} -body {
    lassign [check_sizing_test::run 0 locked.txt -shifts [list [check_sizing_test::at sf_cold_high] {0 0.151}]] code last text
    list $code [check_sizing_test::printed $text {^sizing:sf_cold_high:i_master_ua  predicted 13.565 uA, simulated 11.785 uA$}] \
        [check_sizing_test::printed $text {^sizing:sf_cold_high:ctrl_lock_v}]
} -result {1 1 0}

test check_sizing-2.7 {a current 14.9 % low passes} -body {
    check_sizing_test::outcome 0 locked.txt -shifts [list [check_sizing_test::at tt] {0 -0.149}]
} -result {0 {check-sizing: 7 points, 0 misses, all listed}}

test check_sizing-2.8 {a current 15.1 % low is a miss} -body {
    lassign [check_sizing_test::run 0 locked.txt -shifts [list [check_sizing_test::at tt] {0 -0.151}]] code last text
    list $code [check_sizing_test::printed $text {^sizing:tt:i_master_ua  predicted 8.073 uA, simulated 9.509 uA$}]
} -result {1 1}

test check_sizing-2.9 {the table holds both values and their differences at every corner} -body {
    lassign [check_sizing_test::run 0 locked.txt -shifts [list [check_sizing_test::at tt] {0.0123 0.05}]] code last text
    list [regexp -all -line {^(tt|ss_|ff_|sf_|fs_)\S* +\S+ +\S+ +\S+ +\S+ +\S+ +\S+$} $text] \
        [check_sizing_test::printed $text {^tt +0\.9873 +0\.9750 +\+12\.3 +9\.985 +9\.509 +\+5\.0$}]
} -result {7 1}

# PENDING ROWS
test check_sizing-3.0 {a listed miss passes} -body {
    set pending [check_sizing_test::pending "sizing:ss_hot_low:ctrl_lock_v  predicted 1.0691 V, simulated 1.0390 V"]
    check_sizing_test::outcome 0 locked.txt -pending $pending -shifts [list [check_sizing_test::at ss_hot_low] {0.0301 0}]
} -result {0 {check-sizing: 7 points, 1 misses, all listed}}

test check_sizing-3.1 {a listed miss beside one that is not listed fails on the second alone} -body {
    set pending [check_sizing_test::pending "sizing:ss_hot_low:ctrl_lock_v  predicted 1.0691 V, simulated 1.0390 V"]
    lassign [check_sizing_test::run 0 locked.txt -pending $pending \
        -shifts [list [check_sizing_test::at ss_hot_low] {0.0301 0} [check_sizing_test::at fs_hot_low] {0 0.2}]] code last text
    list $code $last [check_sizing_test::printed $text {^check-sizing: sizing:fs_hot_low:i_master_ua is a miss that signoff/pending does not list$}]
} -result {1 {check-sizing: failed, 1 problem} 1}

test check_sizing-3.2 {a listed row that is met fails} -body {
    set pending [check_sizing_test::pending "sizing:tt:i_master_ua  predicted 11.0 uA, simulated 9.5 uA"]
    lassign [check_sizing_test::run 0 locked.txt -pending $pending] code last text
    list $code [check_sizing_test::printed $text {^check-sizing: sizing:tt:i_master_ua is listed but met: drop it$}]
} -result {1 1}

test check_sizing-3.3 {a listed row of a grid point is left to the grid run} -body {
    set pending [check_sizing_test::pending "sizing:ss_-40_1.98:ctrl_lock_v  predicted 1.0700 V, simulated 1.0326 V"]
    check_sizing_test::outcome 0 locked.txt -pending $pending
} -result {0 {check-sizing: 7 points, 0 misses, all listed}}

test check_sizing-3.4 {a listed row that names no point or no figure fails} -body {
    set pending [check_sizing_test::pending "sizing:tt_cold:ctrl_lock_v  typo in the corner" "sizing:tt:slope_pct  no such figure"]
    lassign [check_sizing_test::run 0 locked.txt -pending $pending] code last text
    list $code [check_sizing_test::printed $text {^check-sizing: sizing:tt_cold:ctrl_lock_v in signoff/pending names no point}] \
        [check_sizing_test::printed $text {^check-sizing: sizing:tt:slope_pct in signoff/pending names no point}]
} -result {1 1 1}

test check_sizing-3.4.1 {a row of the tables' build time is left to the table notes} -body {
    set pending [check_sizing_test::pending "sizing:tables:build_s  192.9 s against 120 s"]
    check_sizing_test::outcome 0 locked.txt -pending $pending
} -result {0 {check-sizing: 7 points, 0 misses, all listed}}

test check_sizing-3.5 {a missing pending list fails} -body {
    lassign [check_sizing_test::run 0 locked.txt -pending [file join $check_sizing_test::scratch no_pending]] code last text
    list $code [check_sizing_test::printed $text {^check-sizing: cannot read the pending list }]
} -result {1 1}

# MISSING AND GARBLED VALUES
test check_sizing-4.0 {a corner without ctrl_lock_v fails and is named} -body {
    set log [check_sizing_test::edited locked.txt "regs ss_hot_low: ctrl_lock_v=1.039, " "regs ss_hot_low: "]
    lassign [check_sizing_test::run 0 $log] code last text
    list $code $last [check_sizing_test::printed $text {^check-sizing: ss_hot_low: no ctrl_lock_v was printed, so the lock search did not converge$}]
} -result {1 {check-sizing: failed, 1 problem} 1}

test check_sizing-4.1 {a corner without i_master_ua fails and is named} -body {
    set log [check_sizing_test::edited locked.txt ", i_master_ua=7.55\n" "\n"]
    lassign [check_sizing_test::run 0 $log] code last text
    list $code [check_sizing_test::printed $text {^check-sizing: fs_hot_low: no i_master_ua was printed$}]
} -result {1 1}

test check_sizing-4.2 {a run that failed gives no figure and is named with its reason} -body {
    lassign [check_sizing_test::run 1 grid.txt] code last text
    list $code $last [llength [regexp -all -line -inline {^check-sizing: \S+: the run gave no figure: the post of bench regs exited with 1} $text]] \
        [check_sizing_test::printed $text {^check-sizing: ss_27_1.98: the run gave no figure}] \
        [check_sizing_test::printed $text {^check-sizing: ss_125_1.98: the run gave no figure}]
} -result {1 {check-sizing: failed, 2 problems} 2 1 1}

test check_sizing-4.3 {a corner that has no run in the file fails} -body {
    set text [check_sizing_test::read [file join $check_sizing_test::cases locked.txt]]
    set log [check_sizing_test::write no_corner.log [join [lsearch -all -inline -not -glob [split $text \n] "regs ff_cold_high:*"] \n]]
    lassign [check_sizing_test::run 0 $log] code last text
    list $code [check_sizing_test::printed $text {^check-sizing: ff_cold_high: the values file holds no run at ff_cold_high$}]
} -result {1 1}

test check_sizing-4.4 {a missing values file fails} -body {
    check_sizing_test::outcome 0 [file join $check_sizing_test::scratch no_such.log]
} -match glob -result {1 {check-sizing: failed}}

test check_sizing-4.5 {a missing values file says which} -body {
    lindex [check_sizing_test::run 0 [file join $check_sizing_test::scratch no_such.log]] 2
} -match glob -result {check-sizing: cannot read the values file */no_such.log*}

test check_sizing-4.6 {a line cut short is garbled and fails} -body {
    set lines [split [check_sizing_test::read [file join $check_sizing_test::cases locked.txt]] \n]
    set line [lindex $lines 5]
    lset lines 5 [string range $line 0 [string first slope_slave $line]+8]
    lindex [check_sizing_test::run 0 [check_sizing_test::write cut.log [join $lines \n]]] 2
} -match glob -result {check-sizing: * line 6 is garbled at 'slope_sla'*check-sizing: failed}

test check_sizing-4.7 {a figure that is not a number fails and is named} -body {
    set log [check_sizing_test::edited locked.txt "ctrl_lock_v=0.96748" "ctrl_lock_v=0.96x48"]
    lassign [check_sizing_test::run 0 $log] code last text
    list $code [check_sizing_test::printed $text {^check-sizing: sf_cold_high: ctrl_lock_v is '0.96x48', not a number$}]
} -result {1 1}

test check_sizing-4.8 {a figure printed as none fails} -body {
    set log [check_sizing_test::edited locked.txt "i_master_ua=9.643" "i_master_ua=none"]
    lassign [check_sizing_test::run 0 $log] code last text
    list $code [check_sizing_test::printed $text {^check-sizing: ss_cold_low: i_master_ua is 'none', not a number$}]
} -result {1 1}

test check_sizing-4.9 {a file without signoff's last line fails} -body {
    set log [check_sizing_test::edited locked.txt "Not a sign-off." "Not a sign"]
    lindex [check_sizing_test::run 0 $log] 2
} -match glob -result {*ends before signoff's last line, so the simulation did not finish*}

test check_sizing-4.10 {a signoff error fails with its words} -body {
    set log [check_sizing_test::write error.log "SIGNOFF ERROR: there is no bench regs; there are: \n"]
    lindex [check_sizing_test::run 0 $log] 2
} -match glob -result {check-sizing: signoff stopped: SIGNOFF ERROR: there is no bench regs*}

test check_sizing-4.11 {a run printed twice fails} -body {
    set text [check_sizing_test::read [file join $check_sizing_test::cases locked.txt]]
    set lines [split $text \n]
    set log [check_sizing_test::write twice.log [join [linsert $lines 1 [lindex $lines 0]] \n]]
    lindex [check_sizing_test::run 0 $log] 2
} -match glob -result {*line 2 repeats the run tt*}

# PREDICTION
test check_sizing-5.0 {a prediction that fails is named} -body {
    set check_sizing_test::failing [list [check_sizing_test::at ff_cold_high]]
    lassign [check_sizing_test::run 0 locked.txt] code last text
    list $code [check_sizing_test::printed $text {^check-sizing: ff_cold_high: the prediction failed: sizing: no table at ff -40 1.98 low$}]
} -cleanup {
    set check_sizing_test::failing {}
} -result {1 1}

test check_sizing-5.1 {a prediction without i_dump_ua fails} -body {
    proc check_sizing_test::partial {point} {
        dict remove [check_sizing_test::predict $point] i_dump_ua
    }
    lassign [check_sizing_test::run 0 locked.txt -predict check_sizing_test::partial] code last text
    list $code [llength [regexp -all -line -inline {^check-sizing: \S+: the prediction has no i_dump_ua$} $text]]
} -result {1 7}

# SIGNOFF SIM
test check_sizing-6.0 {signoff exiting 1 after a full run leaves its output for the check} -body {
    set fake [list tclsh [file join $check_sizing_test::cases fake_signoff.tcl] [file join $check_sizing_test::cases grid.txt] 1]
    set values [kuslope::check_sizing::simulate [concat $fake sim] [file join $check_sizing_test::scratch fake grid.log]]
    list [file tail $values] [dict size [kuslope::check_sizing::read_values $values]]
} -result {grid.log 45}

test check_sizing-6.1 {signoff exiting 2 fails} -body {
    set fake [list tclsh [file join $check_sizing_test::cases fake_signoff.tcl] [file join $check_sizing_test::cases locked.txt] 2]
    kuslope::check_sizing::simulate [concat $fake sim] [file join $check_sizing_test::scratch fake locked.log]
} -returnCodes error -match glob -result {check-sizing: tclsh exited with 2; see *locked.log}

test check_sizing-6.2 {a signoff that is not there fails} -body {
    kuslope::check_sizing::simulate {no_such_signoff sim} [file join $check_sizing_test::scratch fake none.log]
} -returnCodes error -match glob -result {check-sizing: no_such_signoff did not run: *}

file delete -force $check_sizing_test::scratch
cleanupTests
