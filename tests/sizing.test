package require tcltest 2
namespace import ::tcltest::*

namespace eval sizing_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable excerpt [file join $root tests cases tables]
    variable cases [file join $root tests cases]
}
foreach module {design tables comparator sizing bias} {
    source [file join $sizing_test::root tool $module.tcl]
}

# HELPERS

proc sizing_test::spec {args} {
    variable cases
    variable excerpt
    kuslope::tables::use $excerpt
    set spec [kuslope::sizing::load_spec [file join $cases sizing_spec.tcl]]
    foreach {path value} $args {
        dict set spec {*}$path $value
    }
    return $spec
}

proc sizing_test::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc sizing_test::spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc sizing_test::cli {args} {
    variable root
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $root tool kuslope.tcl] size {*}$args 2>@1} output]} {
        set status 1
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status [string trim $output]]
}

# The least of a figure over the register's points, and where
proc sizing_test::least {register key} {
    set best {}
    foreach entry [dict get $register points] {
        lassign $entry point figures
        if {$best eq "" || [dict get $figures $key] < [lindex $best 1]} {
            set best [list $point [dict get $figures $key]]
        }
    }
    return $best
}

# INPUT

test sizing-1.0 {the test input loads} -body {
    dict get [sizing_test::spec] corners
} -result {tt ss}

test sizing-1.1 {a missing input file fails} -body {
    kuslope::sizing::load_spec [file join [temporaryDirectory] no_such_spec.tcl]
} -returnCodes error -match glob -result "design: cannot read *no_such_spec.tcl"

test sizing-1.2 {a garbled input file fails} -setup {
    set path [file join [temporaryDirectory] garbled_spec.tcl]
    sizing_test::spill $path "vdd 1.80\ntref_ns\n"
} -body {
    kuslope::sizing::load_spec $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result "sizing: *garbled_spec.tcl is not a Tcl dict"

test sizing-1.3 {a missing entry is named} -body {
    kuslope::sizing::check_spec [dict remove [sizing_test::spec] headroom]
} -returnCodes error -result "sizing: the sizing input has no entry headroom"

test sizing-1.4 {an unknown process corner fails} -body {
    kuslope::sizing::size_register [sizing_test::spec corners {tt nokit}]
} -returnCodes error -result "sizing: unknown process corner 'nokit' (known: tt ff ss sf fs)"

test sizing-1.5 {a garbled number is named} -body {
    kuslope::sizing::check_spec [sizing_test::spec tref_ns 1o0]
} -returnCodes error -result "sizing: tref_ns is '1o0', not a number"

test sizing-1.6 {a missing candidate list is named} -body {
    kuslope::sizing::check_spec [dict remove [sizing_test::spec] search]
} -returnCodes error -result "sizing: the sizing input has no entry search m3 w"

test sizing-1.6.1 {a start size that is no number is named} -body {
    kuslope::sizing::check_spec [sizing_test::spec {start m2_master l} x]
} -returnCodes error -result "sizing: start m2_master l is 'x', not a number"

test sizing-1.7 {size_slave wants the register result} -body {
    kuslope::sizing::size_slave [sizing_test::spec] {cap_unit {w 11 l 11}}
} -returnCodes error -result "sizing: size_slave wants the register result, which has no m3_unit"

# REGISTER

test sizing-2.0 {size_register picks the unit capacitor and an M3 unit} -body {
    set register [kuslope::sizing::size_register [sizing_test::spec]]
    list [dict get $register cap_unit] [dict get $register m3_unit] [llength [dict get $register points]]
} -result {{w 11.0 l 11.0} {w 1.0 l 8} 16}

test sizing-2.1 {a headroom just under the least one passes} -body {
    set register [kuslope::sizing::size_register [sizing_test::spec]]
    lassign [sizing_test::least $register headroom_high] point value
    set register [kuslope::sizing::size_register [sizing_test::spec headroom [expr {$value - 0.001}] {search m3 w} 1.0 {search m3 l} 8]]
    dict get $register m3_unit
} -result {w 1.0 l 8}

test sizing-2.2 {a headroom just over the least one fails and names the point} -body {
    set register [kuslope::sizing::size_register [sizing_test::spec]]
    lassign [sizing_test::least $register headroom_high] point value
    set message {}
    catch {kuslope::sizing::size_register [sizing_test::spec headroom [expr {$value + 0.001}] {search m3 w} 1.0 {search m3 l} 8]} message
    list [string match "*fails headroom_high at [kuslope::sizing::describe $point]:*" $message] $point
} -result {1 {process ss temp 27 vdd 1.62 mim high}}

test sizing-2.3 {the worst point is named whichever order the corners come in} -body {
    set messages {}
    foreach corners {{tt ss} {ss tt}} {
        catch {kuslope::sizing::size_register [sizing_test::spec corners $corners headroom 0.45 \
            {search m3 w} 1.0 {search m3 l} 8]} message
        lappend messages $message
    }
    list [expr {[lindex $messages 0] eq [lindex $messages 1]}] [string match "*at ss, 27 C, 1.62 V, MIM high:*" [lindex $messages 0]]
} -result {1 1}

test sizing-2.4 {the sensitivity limit just under the worst S fails} -body {
    set register [kuslope::sizing::size_register [sizing_test::spec {search m3 w} 1.0 {search m3 l} 8]]
    set worst [dict get $register worst_s]
    list [catch {kuslope::sizing::size_register [sizing_test::spec s_max [expr {$worst - 0.01}] {search m3 w} 1.0 {search m3 l} 8]} message] \
        [string match "*fails sensitivity at tt, -40 C, 1.80 V, MIM nom*" $message] \
        [dict get [kuslope::sizing::size_register [sizing_test::spec s_max [expr {$worst + 0.01}] {search m3 w} 1.0 {search m3 l} 8]] m3_unit]
} -result {1 1 {w 1.0 l 8}}

test sizing-2.5 {the least worst S wins, whichever order the candidates come in} -body {
    lmap widths {{0.42 1.0} {1.0 0.42}} {
        dict get [kuslope::sizing::size_register [sizing_test::spec {search m3 w} $widths {search m3 l} {8 16}]] m3_unit
    }
} -result {{w 1.0 l 8} {w 1.0 l 8}}

# HAND CALCULATIONS
# Square law with the table's VT and its mobility, taken from ID at VT + 0.5 V

test sizing-3.0 {predicted CTRL at tt against the square law, close enough to see W/L halved} -body {
    set spec [sizing_test::spec]
    set point {process tt temp 27 vdd 1.80 mim nom}
    set design [kuslope::sizing::draft $spec {w 11.0 l 11.0} {w 1.0 l 8}]
    set figures [kuslope::sizing::register_point $design $spec $point]
    set ctrl [dict get $figures ctrl]
    set unit [expr {[dict get $figures current] / 4}]
    set device [dict create device nfet_01v8 corner tt temp 27 l 8 w 1.0 vds [dict get $figures sink] vsb 0 vgs $ctrl]
    set vt [kuslope::tables::lookup $device vth]
    dict set device vgs [expr {$vt + 0.5}]
    set beta [expr {2 * [kuslope::tables::lookup $device id] / 0.25}]
    set hand [expr {$vt + sqrt(2 * $unit / $beta)}]
    set halved [expr {$vt + sqrt(2 * $unit / ($beta / 2))}]
    list [expr {abs($ctrl - $hand) < 0.35 * ($hand - $vt)}] [expr {abs($ctrl - $halved) > 0.35 * ($hand - $vt)}] \
        [expr {abs($hand - $vt) > 0.05}]
} -result {1 1 1}

test sizing-3.1 {S against a finite difference of the table's ID} -body {
    set spec [sizing_test::spec]
    set design [kuslope::sizing::draft $spec {w 11.0 l 11.0} {w 1.0 l 8}]
    set figures [kuslope::sizing::register_point $design $spec {process ss temp -40 vdd 1.62 mim high}]
    set device [dict create device nfet_01v8 corner ss temp -40 l 8 w 1.0 vds [dict get $figures sink] vsb 0]
    set ctrl [dict get $figures ctrl]
    set up [kuslope::tables::lookup [dict replace $device vgs [expr {$ctrl + 0.002}]] id]
    set down [kuslope::tables::lookup [dict replace $device vgs [expr {$ctrl - 0.002}]] id]
    set difference [expr {log($up / $down) / 0.004}]
    expr {abs($difference / [dict get $figures s] - 1) < 0.1}
} -result 1

test sizing-3.2 {the master current is C times (VDD/2)/Tref with the parasitic share} -body {
    set spec [sizing_test::spec]
    set design [kuslope::sizing::draft $spec {w 11.0 l 11.0} {w 1.0 l 8}]
    set figures [kuslope::sizing::register_point $design $spec {process tt temp 27 vdd 1.80 mim nom}]
    set hand [expr {4 * 2.0 * (11.15 ** 2) * 1.06e-15 * 0.9 / 100e-9}]
    expr {abs([dict get $figures current] / $hand - 1) < 0.01}
} -result 1

test sizing-3.3 {the slave/master ratio sigma from the kit's mismatch against a hand value} -body {
    # 3.356 mV um over sqrt(8 um2), with the kit's length and width factors for 1/8
    set hand [expr {3.356e-3 / sqrt(8.0) * (0.008 + 0.992) * (0.035 * 7 + 0.965) * (0.001 * 7 + 0.999)}]
    expr {abs([kuslope::sizing::sigma_vt 1.0 8] / $hand - 1) < 1e-6}
} -result 1

# SLAVE

test sizing-4.0 {size_slave keeps the trim range at every point} -body {
    set spec [sizing_test::spec]
    set register [kuslope::sizing::size_register $spec]
    set slave [kuslope::sizing::size_slave $spec $register]
    set lows [lmap entry [dict get $slave points] {dict get [lindex $entry 1] low}]
    set highs [lmap entry [dict get $slave points] {dict get [lindex $entry 1] high}]
    list [expr {[tcl::mathfunc::max {*}$lows] <= -0.10}] [expr {[tcl::mathfunc::min {*}$highs] >= 0.10}] \
        [dict get $slave m3_slave l] [expr {[dict get $slave m3_slave w] < 1.0}]
} -result {1 1 8 1}

test sizing-4.1 {a trim device too weak for the range fails and names the point} -body {
    set spec [sizing_test::spec trim 0.3 {search m3_trim w} 0.42 {search m3_trim l} 16]
    set register [kuslope::sizing::size_register $spec]
    kuslope::sizing::size_slave $spec $register
} -returnCodes error -match glob -result "sizing: size_slave finds no M3T that lifts the slave 30 % above the target at *; the nearest, W/L = 0.42/16, reaches *"

test sizing-4.2 {a ratio limit just above the predicted sigma passes, just below fails} -body {
    set spec [sizing_test::spec]
    set slave [kuslope::sizing::size_slave $spec [kuslope::sizing::size_register $spec]]
    set sigma [dict get $slave ratio_3sigma]
    set inside [dict get [kuslope::sizing::size [sizing_test::spec ratio_3sigma [expr {$sigma + 0.0005}]]] design regs m3_unit]
    list $inside [catch {kuslope::sizing::size [sizing_test::spec ratio_3sigma [expr {$sigma - 0.0005}] \
        {search m3 w} 1.0 {search m3 l} 8]} message] $message
} -match glob -result {{w 1.0 l 8} 1 {sizing: size_register has no M3 candidate of at least 8.* um2}}

# SWITCHES

test sizing-5.0 {a slave window just over the recharge time keeps the narrow device, just under takes the wide one} -body {
    set spec [sizing_test::spec {search pre w} {0.42 1.0} {search pre l} 0.15]
    set register [kuslope::sizing::size_register $spec]
    set slave [kuslope::sizing::size_slave $spec $register]
    set switches [kuslope::sizing::size_switches $spec $register $slave]
    set time [dict get $switches figures pre_slave recharge_ns]
    set chosen [list [dict get $switches pre_slave]]
    foreach shift {0.1 -0.1} {
        dict set spec precharge set_ns [expr {$time + $shift}]
        lappend chosen [dict get [kuslope::sizing::size_switches $spec $register $slave] pre_slave]
    }
    set chosen
} -result {{w 0.42 l 0.15} {w 0.42 l 0.15} {w 1.0 l 0.15}}

test sizing-5.0.1 {a slave window under every device's recharge time fails and names the point} -body {
    set spec [sizing_test::spec {search pre w} {0.42 1.0} {search pre l} 0.15 {precharge set_ns} 5]
    set register [kuslope::sizing::size_register $spec]
    set slave [kuslope::sizing::size_slave $spec $register]
    kuslope::sizing::size_switches $spec $register $slave
} -returnCodes error -match glob -result "sizing: size_switches finds no slave precharge PMOS; the nearest, W/L = 1.0/0.15, fails recharge at ss, -40 C, 1.62 V, MIM high: *"

test sizing-5.1 {the hold leakage at 125 C fails the shortest device} -body {
    set spec [sizing_test::spec corners tt temps {27 125} {search pre w} 1.0 {search pre l} 0.15 hold_share_ns 0.001]
    set register [kuslope::sizing::size_register $spec]
    set slave [kuslope::sizing::size_slave $spec $register]
    kuslope::sizing::size_switches $spec $register $slave
} -returnCodes error -match glob -result "sizing: size_switches finds no slave precharge PMOS; the nearest, W/L = 1.0/0.15, fails leakage at tt, 125 C, 1.62 V, MIM nom: *"

# The test input's zeroing starts 35 ns after REF falls, 30 ns into the master's precharge,
# and 30 ns after SET_S rises; these tests give the master 45 ns of precharge before it
test sizing-5.1.1 {the slave's user zeroing must start as far into its precharge as the calibration's, not 0.1 ns earlier or later} -body {
    set register [kuslope::sizing::size_register [sizing_test::spec]]
    set slave [kuslope::sizing::size_slave [sizing_test::spec] $register]
    set found {}
    foreach start {30 29.9 30.1} {
        set spec [sizing_test::spec {comparator start_ns} $start]
        lappend found [catch {kuslope::sizing::size_switches $spec $register $slave} message] \
            [expr {[string match "sizing: size_switches: the slave's zeroing starts $start ns into its precharge in user mode and 30 ns in calibration" $message] || $message eq [dict get [kuslope::sizing::size_switches [sizing_test::spec] $register $slave]]}]
    }
    set found
} -result {0 1 1 1 1 1}

test sizing-5.1.2 {the zeroing's start just after and just before the master's return picks or fails the device, naming the point} -body {
    set spec [sizing_test::spec {search pre w} 1.0 {search pre l} 0.15 {precharge zeroing_mv} 10 {comparator zero_after_ns} 50 {comparator start_ns} 45]
    set register [kuslope::sizing::size_register $spec]
    set slave [kuslope::sizing::size_slave $spec $register]
    set time [dict get [kuslope::sizing::size_switches $spec $register $slave] figures pre_master zeroing_ns]
    dict set spec comparator zero_after_ns [expr {5 + $time + 0.1}]
    dict set spec comparator start_ns [expr {$time + 0.1}]
    set kept [dict get [kuslope::sizing::size_switches $spec $register $slave] pre_master]
    dict set spec comparator zero_after_ns [expr {5 + $time - 0.1}]
    dict set spec comparator start_ns [expr {$time - 0.1}]
    list $kept [catch {kuslope::sizing::size_switches $spec $register $slave} message] \
        [string match "sizing: size_switches finds no master precharge PMOS; the nearest, W/L = 1.0/0.15, fails zeroing at *: recharge from 0.4 VDD to within 10 mV of VDD takes * ns, the zeroing starts after * ns" $message]
} -result {{w 1.0 l 0.15} 1 1}

test sizing-5.1.3 {the master's leakage at 125 C just under its share keeps the device, just over fails it} -body {
    set spec [sizing_test::spec corners tt temps {27 125} {search pre w} 1.0 {search pre l} 0.15 hold_share_ns 100]
    set register [kuslope::sizing::size_register $spec]
    set slave [kuslope::sizing::size_slave $spec $register]
    set share [dict get [kuslope::sizing::size_switches $spec $register $slave] figures pre_master leakage_share]
    # The share is leakage over 100 % of the current, so the leakage is share x 100 % of it
    set pct [expr {$share * 100.0}]
    dict set spec precharge master_leak_pct [expr {$pct * 1.01}]
    set kept [dict get [kuslope::sizing::size_switches $spec $register $slave] pre_master]
    dict set spec precharge master_leak_pct [expr {$pct * 0.99}]
    list [expr {$share > 0}] $kept [catch {kuslope::sizing::size_switches $spec $register $slave} message] \
        [string match "sizing: size_switches finds no master precharge PMOS; the nearest, W/L = 1.0/0.15, fails leakage at tt, 125 C, *: the off device leaks * nA during the discharge, * nA allowed" $message]
} -result {1 {w 1.0 l 0.15} 1 1}

test sizing-5.1.4 {a missing or garbled return entry, and a zeroing that starts before the precharge, fail} -body {
    set missing [sizing_test::spec]
    dict unset missing precharge zeroing_mv
    set garbled [sizing_test::spec {precharge zeroing_from} 0.4x]
    set early [sizing_test::spec {comparator zero_after_ns} 4 {comparator start_ns} 1]
    set register [kuslope::sizing::size_register [sizing_test::spec]]
    set slave [kuslope::sizing::size_slave [sizing_test::spec] $register]
    set found {}
    foreach spec [list $missing $garbled $early] {
        lappend found [catch {kuslope::sizing::size_switches $spec $register $slave} message] $message
    }
    set found
} -result {1 {sizing: the sizing input has no entry precharge zeroing_mv} 1 {sizing: precharge zeroing_from is '0.4x', not a number} 1 {sizing: size_switches: the zeroing starts before the precharge}}

test sizing-5.2 {recharge time against the closed form of a linear switch} -body {
    # At VDS below the lowest table node the device is a conductance, so a start
    # 50 mV from VDD must give C/G ln(50 mV / 1 mV)
    kuslope::tables::use $sizing_test::excerpt
    set pre {w 1.0 l 0.15}
    set time [kuslope::sizing::recharge_time $pre tt 27 1.8 1e-12 1.75 1e-3]
    set conductance [expr {[kuslope::tables::lookup {device pfet_01v8 corner tt temp 27 w 1.0 l 0.15 vgs 1.8 vds 0.1 vsb 0} id] / 0.1}]
    expr {abs($time / (1e-12 / $conductance * log(50.0)) - 1) < 1e-6}
} -result 1

test sizing-5.3 {the turn-on step model against its hand value for the hand slave pair} -body {
    # 0.245 fF/um x 0.6 um x 1.8 V and 8.33 fF/um2 x 0.15 um2 x 0.045 V on 268.5 fF,
    # and 3 sqrt(2) sigma_VT on 5 fF plus 4/3 of the gate
    set step [kuslope::sizing::step {w 0.6 l 0.25} 268.5 5 1.8 0.045]
    set nominal [expr {1000 * (0.245 * 0.6 * 1.8 + 8.33 * 0.15 * 0.045) / 268.5}]
    list [format %.3f [dict get $step nominal]] [format %.3f $nominal]
} -result {1.195 1.195}

# CURRENT

test sizing-6.0 {the highest current, and the same point among equal ones, whichever order the corners come in} -body {
    lmap corners {{tt ss} {ss tt}} {
        set spec [sizing_test::spec corners $corners]
        set register [kuslope::sizing::size_register $spec]
        set slave [kuslope::sizing::size_slave $spec $register]
        set current [kuslope::sizing::predict_current $spec $register $slave]
        list [dict get $current worst_point] [format %.3f [dict get $current worst_ua]]
    }
} -result {{{process tt temp -40 vdd 1.80 mim high} 13.501} {{process tt temp -40 vdd 1.80 mim high} 13.501}}

test sizing-6.1 {the registers draw the master sink and the slave target} -body {
    set spec [sizing_test::spec]
    set register [kuslope::sizing::size_register $spec]
    set slave [kuslope::sizing::size_slave $spec $register]
    set current [kuslope::sizing::predict_current $spec $register $slave]
    lassign [lindex [dict get $register points] 0] point master
    set hand [expr {1e6 * ([dict get $master dump] + [dict get $master current] / 4 * 1.08 / 1.06)}]
    expr {abs([dict get [lindex [dict get $current points] 0 1] idd_ua] / $hand - 1) < 1e-3}
} -result 1

# COMMAND LINE

test sizing-7.0 {the command line writes a design that the loader reads} -body {
    set out [file join [temporaryDirectory] cli_design.tcl]
    set report [file join [temporaryDirectory] cli_sizing.txt]
    file delete $out $report
    lassign [sizing_test::cli -spec [file join $sizing_test::cases sizing_spec.tcl] -tables $sizing_test::excerpt \
        -out $out -report $report] status output
    set design [kuslope::design::load $out]
    list $status [dict get $design regs m3_unit] [string match "# Generated by tclsh tool/kuslope.tcl size from tests/cases/sizing_spec.tcl*" [sizing_test::slurp $out]] \
        [llength [split [string trim [sizing_test::slurp $report]] \n]]
} -cleanup {
    file delete $out $report
} -result {0 {w 1.0 l 8} 1 32}

test sizing-7.1 {an unknown corner stops the command line and writes nothing} -body {
    set spec [file join [temporaryDirectory] nokit_spec.tcl]
    sizing_test::spill $spec [string map {"corners {tt ss}" "corners {tt nokit}"} [sizing_test::slurp [file join $sizing_test::cases sizing_spec.tcl]]]
    set out [file join [temporaryDirectory] nokit_design.tcl]
    file delete $out
    lassign [sizing_test::cli -spec $spec -tables $sizing_test::excerpt -out $out -report $out.txt] status output
    list $status $output [file exists $out] [file exists $out.txt]
} -cleanup {
    file delete $spec
} -result {1 {kuslope: sizing: unknown process corner 'nokit' (known: tt ff ss sf fs)} 0 0}

test sizing-7.2 {Tref of 10 ns with the same C at 1.62 V has no solution, is named, and writes nothing} -body {
    set spec [file join [temporaryDirectory] fast_spec.tcl]
    sizing_test::spill $spec [string map {"tref_ns 100" "tref_ns 10" "supplies {1.62 1.80}" "supplies {1.62}"} \
        [sizing_test::slurp [file join $sizing_test::cases sizing_spec.tcl]]]
    set out [file join [temporaryDirectory] fast_design.tcl]
    file delete $out
    lassign [sizing_test::cli -spec $spec -tables $sizing_test::excerpt -out $out -report $out.txt] status output
    list $status [regexp {^kuslope: sizing: size_\w+ finds no .* fails \w+ at \w+, -?\d+ C, 1.62 V, MIM \w+: } $output] \
        [file exists $out] [file exists $out.txt]
} -cleanup {
    file delete $spec
} -result {1 1 0 0}

cleanupTests
