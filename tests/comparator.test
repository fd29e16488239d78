package require tcltest 2
namespace import ::tcltest::*

namespace eval comparator_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable excerpt [file join $root tests cases tables]
    variable cases [file join $root tests cases]
    variable points {tt ss_cold_low}
}
foreach module {design tables comparator sizing bias} {
    source [file join $comparator_test::root tool $module.tcl]
}

# HELPERS

proc comparator_test::spec {args} {
    variable cases
    variable excerpt
    kuslope::tables::use $excerpt
    set spec [kuslope::sizing::load_spec [file join $cases sizing_spec.tcl]]
    foreach {path value} $args {
        dict set spec {*}$path $value
    }
    return $spec
}

proc comparator_test::design {} {
    variable root
    kuslope::design::load [file join $root design tile.tcl]
}

# The same points in the other order
proc comparator_test::reversed {spec} {
    set points {}
    foreach name [lreverse [dict keys [dict get $spec comparator points]]] {
        dict set points $name [dict get $spec comparator points $name]
    }
    dict set spec comparator points $points
    return $spec
}

# The least or largest of a loop figure over the points, and where
proc comparator_test::extreme {stabiliser key pick} {
    set best {}
    dict for {name figures} [dict get $stabiliser figures] {
        set value [dict get $figures $key]
        if {$best eq "" || ($pick eq "least" ? $value < [lindex $best 1] : $value > [lindex $best 1])} {
            set best [list $name $value]
        }
    }
    return $best
}

# A share at a small step from a figure, written plainly for the input's number check
proc comparator_test::near {value step} {
    format %.6f [expr {$value * (1.0 + $step)}]
}

# One share set near its worst figure, with and without an out_of_reach entry
proc comparator_test::share_cases {share} {
    variable worst
    set value [dict get $worst $share]
    set results {}
    foreach reach {0 1} {
        foreach step {0.001 -0.001} {
            set spec [spec [list comparator shares $share] [near $value $step]]
            if {$reach} {
                dict set spec comparator out_of_reach $share "test case"
            } else {
                dict unset spec comparator out_of_reach $share
            }
            if {[catch {kuslope::sizing::size_comparator $spec} result]} {
                lappend results [list error [lindex [regexp -inline {meets the \w+ share \([0-9.]+\) at \w+} $result] 0]]
            } elseif {[dict exists $result misses $share]} {
                lappend results [list miss [dict get $result misses $share]]
            } else {
                lappend results met
            }
        }
    }
    return $results
}

proc comparator_test::stabiliser_message {args} {
    variable sized
    catch {kuslope::sizing::size_stabiliser [spec {*}$args] $sized} message
    return $message
}

proc comparator_test::figures {delay current margin} {
    dict create delay_ns $delay current_ua $current pm_deg $margin
}

proc comparator_test::study {args} {
    set study [dict create figures [dict create \
        tt [dict create delay_slave_ns 2.0 current_ua 10.0 pm_deg 80.0] \
        ss_cold_low [dict create delay_slave_ns 3.0 current_ua 12.0 pm_deg 70.0]] errors {}]
    foreach {path value} $args {
        dict set study {*}$path $value
    }
    return $study
}

proc comparator_test::predicted {args} {
    set predicted [dict create tt [figures 2.0 10.0 80.0] ss_cold_low [figures 3.0 12.0 70.0]]
    foreach {path value} $args {
        dict set predicted {*}$path $value
    }
    return $predicted
}

proc comparator_test::compared {predicted study {pending {}}} {
    variable points
    dict set pending kuslope:spec:trip "the comparator and its trip stabiliser are not built yet"
    kuslope::comparator::compare $points $predicted $study $pending
}

# For each shift of the prediction off the study: the check's code and its miss count
proc comparator_test::judged {point figure shifts kind} {
    set simulated [dict get [study] figures $point [expr {$figure eq "delay_ns" ? "delay_slave_ns" : $figure}]]
    lmap shift $shifts {
        set value [expr {$kind eq "relative" ? $simulated * (1.0 + $shift) : $simulated + $shift}]
        set result [compared [predicted [list $point $figure] $value] [study]]
        list [lindex [kuslope::comparator::check_text $result] 0] [dict get $result misses]
    }
}

# ONE SIZING OF THE EXCERPT
# Each test below compares against this run, so the step is sized once

namespace eval comparator_test {
    variable sized [kuslope::sizing::size_comparator [spec]]
    variable worst [dict get $sized worst]
    variable loop [kuslope::sizing::size_stabiliser [spec] $sized]
}

# COMPARATOR SHARES

test comparator-1.0 {the excerpt sizes 8 tail units at ratio 2 and records the out-of-reach corner and current misses at tt} -body {
    list [dict get $comparator_test::sized sizes] [dict get $comparator_test::sized misses]
} -result {{tail_units 8 ratio 2} {corner_pct tt current_ua tt}}

test comparator-1.1 {corner_pct just above the worst trip is met, just below stops the step or records the miss at tt} -body {
    comparator_test::share_cases corner_pct
} -match glob -result {met {error {meets the corner_pct share (*) at tt}} met {miss tt}}

test comparator-1.2 {current_ua just above the worst current is met, just below stops the step or records the miss at tt} -body {
    comparator_test::share_cases current_ua
} -match glob -result {met {error {meets the current_ua share (*) at tt}} met {miss tt}}

test comparator-1.3 {cin_pct just above the worst bow is met, just below stops the step or records the miss at ss_cold_low} -body {
    comparator_test::share_cases cin_pct
} -match glob -result {met {error {meets the cin_pct share (*) at ss_cold_low}} met {miss ss_cold_low}}

test comparator-1.4 {mismatch_pct just above the zeroed offset is met, just below stops the step or records the miss at tt} -body {
    comparator_test::share_cases mismatch_pct
} -match glob -result {met {error {meets the mismatch_pct share (*) at tt}} met {miss tt}}

# WORST POINT

test comparator-2.0 {the worst points and figures are the same with the points in the other order} -body {
    set again [dict get [kuslope::sizing::size_comparator [comparator_test::reversed [comparator_test::spec]]] worst]
    set keys {corner_pct current_ua cin_pct mismatch_pct corner_pct_at current_ua_at cin_pct_at}
    list [lmap key $keys {dict get $again $key}] [lmap key $keys {dict get $comparator_test::worst $key}]
} -match glob -result {{* * * * tt tt ss_cold_low} {* * * * tt tt ss_cold_low}}

test comparator-2.1 {a planted ss_cold_low at 27 C, 1.62 V and low res draws the most, in either order, while tt still trips latest} -body {
    set spec [comparator_test::spec {comparator points ss_cold_low} {process ss temp 27 vdd 1.62 res low}]
    lmap variant [list $spec [comparator_test::reversed $spec]] {
        set worst [dict get [kuslope::sizing::size_comparator $variant] worst]
        list [dict get $worst corner_pct_at] [dict get $worst current_ua_at] [dict get $worst cin_pct_at] \
            [expr {[dict get $worst current_ua] > [dict get $comparator_test::worst current_ua]}]
    }
} -result {{tt ss_cold_low ss_cold_low 1} {tt ss_cold_low ss_cold_low 1}}

test comparator-2.2 {a planted tt at 125 C trips latest and draws the most, in either order} -body {
    set spec [comparator_test::spec {comparator points tt temp} 125]
    lmap variant [list $spec [comparator_test::reversed $spec]] {
        set worst [dict get [kuslope::sizing::size_comparator $variant] worst]
        list [dict get $worst corner_pct_at] [dict get $worst current_ua_at] [dict get $worst cin_pct_at]
    }
} -result {{tt tt ss_cold_low} {tt tt ss_cold_low}}

test comparator-2.3 {a share that both points miss is recorded at the worst point, in either order} -body {
    # A corner_pct of 0.001 lies below the trip at both points; tt trips later
    set spec [comparator_test::spec {comparator shares corner_pct} 0.001 {comparator out_of_reach corner_pct} "test case"]
    lmap variant [list $spec [comparator_test::reversed $spec]] {
        dict get [kuslope::sizing::size_comparator $variant] misses corner_pct
    }
} -result {tt tt}

# ZEROING LOOP

test comparator-3.0 {the excerpt's loop keeps the 10 um store} -body {
    dict get $comparator_test::loop store
} -result {w 10 l 10}

test comparator-3.1 {margin_deg just below the least phase margin passes, just above fails at that point} -body {
    lassign [comparator_test::extreme $comparator_test::loop pm_deg least] point value
    set below [format %.4f [expr {$value - 0.01}]]
    set above [format %.4f [expr {$value + 0.01}]]
    list $point [dict get [kuslope::sizing::size_stabiliser [comparator_test::spec {comparator shares margin_deg} $below] \
        $comparator_test::sized] store] [comparator_test::stabiliser_message {comparator shares margin_deg} $above]
} -match glob -result {ss_cold_low {w 10 l 10} {sizing: size_stabiliser finds no store from 10 to 10 um that meets margin_deg at ss_cold_low; *}}

test comparator-3.2 {settle_tau just below the zeroing window over the slowest loop passes, just above fails at that point} -body {
    lassign [comparator_test::extreme $comparator_test::loop settle_ns largest] point value
    set limit [expr {(10.0 + 20.0) / $value}]
    list $point [dict get [kuslope::sizing::size_stabiliser [comparator_test::spec {comparator shares settle_tau} \
        [comparator_test::near $limit -0.001]] $comparator_test::sized] store] \
        [comparator_test::stabiliser_message {comparator shares settle_tau} [comparator_test::near $limit 0.001]]
} -match glob -result {tt {w 10 l 10} {*meets settle_tau at tt; the largest gives a loop time constant of * ns, * of which exceed the 30 ns of zeroing}}

test comparator-3.3 {injection_mv just above the largest switch charge step passes, just below fails at that point} -body {
    lassign [comparator_test::extreme $comparator_test::loop injection_mv largest] point value
    list $point [dict get [kuslope::sizing::size_stabiliser [comparator_test::spec {comparator shares injection_mv} \
        [comparator_test::near $value 0.001]] $comparator_test::sized] store] \
        [comparator_test::stabiliser_message {comparator shares injection_mv} [comparator_test::near $value -0.001]]
} -match glob -result {tt {w 10 l 10} {*meets injection_mv at tt; the largest gives * mV of switch charge on the store against * mV}}

test comparator-3.4 {a margin that both points miss is named at the least margin, in either order} -body {
    set spec [comparator_test::spec {comparator shares margin_deg} 85]
    lmap variant [list $spec [comparator_test::reversed $spec]] {
        catch {kuslope::sizing::size_stabiliser $variant $comparator_test::sized} message
        lindex [regexp -inline {meets margin_deg at (\w+);} $message] 1
    }
} -result {ss_cold_low ss_cold_low}

# GARBLED INPUT

test comparator-4.0 {a sizing input without a comparator section fails} -body {
    kuslope::sizing::size_comparator [dict remove [comparator_test::spec] comparator]
} -returnCodes error -result "sizing: the sizing input has no dict comparator"

test comparator-4.1 {a missing delay_fit is named} -body {
    set spec [comparator_test::spec]
    dict unset spec comparator delay_fit
    kuslope::sizing::size_comparator $spec
} -returnCodes error -result "sizing: the sizing input has no entry comparator delay_fit"

test comparator-4.2 {a garbled bias current is named} -body {
    kuslope::sizing::size_comparator [comparator_test::spec {comparator bias_ua} 0.5u]
} -returnCodes error -result "sizing: comparator bias_ua is '0.5u', not a number"

test comparator-4.3 {a point at an unknown process fails} -body {
    kuslope::sizing::size_comparator [comparator_test::spec {comparator points ss_cold_low process} nokit]
} -returnCodes error -result "sizing: comparator point ss_cold_low has the unknown process nokit"

test comparator-4.4 {a point at an unknown res corner fails} -body {
    kuslope::sizing::size_comparator [comparator_test::spec {comparator points tt res} nominal]
} -returnCodes error -result "sizing: comparator point tt has the unknown res corner nominal"

test comparator-4.5 {an out_of_reach entry that names no share fails} -body {
    kuslope::sizing::size_comparator [comparator_test::spec {comparator out_of_reach speed_pct} "test case"]
} -returnCodes error -result "sizing: comparator out_of_reach names speed_pct, which is no share"

test comparator-4.6 {an empty candidate list fails, for the comparator and for the loop} -body {
    lmap key {tail_units ratio store} {
        set spec [comparator_test::spec [list comparator $key] {}]
        catch {kuslope::sizing::size_stabiliser $spec $comparator_test::sized} message
        set message
    }
} -result {{sizing: comparator tail_units lists no candidate} {sizing: comparator ratio lists no candidate} {sizing: comparator store lists no candidate}}

test comparator-4.7 {a candidate count that is no whole number fails} -body {
    kuslope::sizing::size_comparator [comparator_test::spec {comparator tail_units} {8 2.5}]
} -returnCodes error -result "sizing: comparator candidate count '2.5' is not a whole number from 1 to 32"

# HAND CALCULATIONS

test comparator-5.0 {the level divider half at 25 C and res typical: body on the effective length and width, and two heads} -body {
    set half [kuslope::sizing::divider_half [comparator_test::spec] {w 1.41 l 400} typical 25]
    set weff [expr {1.41 - 0.056}]
    set hand [expr {2000.0 * (400 - 0.0592) / $weff + 2 * 188.2 / ($weff + 1.41)}]
    expr {abs($half / $hand - 1) < 1e-3}
} -result 1

test comparator-5.1 {the coarse divider half at 0.35 um takes the narrowed width} -body {
    set half [kuslope::sizing::divider_half [comparator_test::spec] {w 0.35 l 100} typical 25]
    set weff [expr {0.35 - 0.056 - 0.0672 * (0.69 - 0.35)}]
    set narrowed [expr {2000.0 * (100 - 0.0592) / $weff + 2 * 188.2 / ($weff + 1.41)}]
    list [expr {abs($half / $narrowed - 1) < 1e-3}] [expr {abs($half / (2000.0 * 100 / 0.35) - 1) > 0.05}]
} -result {1 1}

test comparator-5.2 {at 125 C and res high the body scales with the sheet and the kit's sheet-dependent tc1} -body {
    set spec [comparator_test::spec]
    set hot [kuslope::sizing::divider_half $spec {w 1.41 l 400} high 125]
    set weff [expr {1.41 - 0.056}]
    set tc1 [expr {-1.47e-3 - 5e-7 * 2300}]
    set body [expr {2300.0 * (400 - 0.0592) / $weff * (1 + $tc1 * 100 + 2.7e-6 * 100 * 100)}]
    set heads [expr {2 * 188.2 / ($weff + 1.41) * (1 - 4.3e-4 * 100 - 1.3e-5 * 100 * 100)}]
    expr {abs($hot / ($body + $heads) - 1) < 1e-3}
} -result 1

test comparator-5.3 {a divider half against the kit's res_xhigh_po body and head equations at tt} -body {
    # The kit's effective length and width, and its head resistance, are read from the model itself
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_resistors.spice]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regexp {leff = \{l-([0-9.]+)\}} $text -> length_loss
    regexp {weff = \{w-([0-9.]+)\+2\*sw_polycd\}} $text -> width_loss
    regexp {rhead0 = \{([0-9.]+)/\(weff-0\.0672} $text -> head
    set spec [comparator_test::spec]
    lmap sizes {{w 1.41 l 400} {w 0.35 l 100}} {
        dict with sizes {}
        set weff [expr {$w - $width_loss - 0.0672 * max(0.69 - $w, 0)}]
        set kit [expr {2000.0 * ($l - $length_loss) / $weff + 2 * $head / ($weff + 1.41)}]
        expr {abs([kuslope::sizing::divider_half $spec $sizes typical 25] / $kit - 1) < 0.01}
    }
} -result {1 1}

test comparator-5.4 {the loop's unity-gain frequency at tt is ratio gm over 2 pi of the store and o1} -body {
    set spec [comparator_test::spec]
    set section [dict get $spec comparator]
    set sizes {tail_units 8 ratio 2}
    set point [dict get $section points tt]
    set loop [kuslope::sizing::loop_point $spec $sizes 10 [dict get $section feedback] $point]
    set op [kuslope::sizing::balance $section $sizes tt 27 1.80]
    set nodes [kuslope::sizing::comparator_nodes $section 2]
    set capacitance [expr {([kuslope::design::mim_fF 10 10] + [dict get $nodes o1]) * 1e-15}]
    set hand [expr {2 * [dict get $op gm] / (2 * acos(-1) * $capacitance) / 1e6}]
    list [expr {abs([dict get $loop ugf_mhz] / $hand - 1) < 0.01}] [expr {[dict get $nodes o1] < 0.1 * [kuslope::design::mim_fF 10 10]}]
} -result {1 1}

test comparator-5.5 {a late trip is a positive share of Tref less the level's offset, and a step below the level} -body {
    set spec [comparator_test::spec]
    set offset [expr {[dict get $spec comparator level_offset_pct] / 100.0}]
    lmap name {tt ss_cold_low} {
        set point [dict get $spec comparator points $name]
        set figures [dict get $comparator_test::sized figures $name]
        set delay [expr {[dict get $figures delay_ns] * 1e-9}]
        set vdd [dict get $point vdd]
        set rate [expr {$vdd / 2.0 / 100e-9}]
        set above [expr {1e3 * $offset * $vdd / 2.0}]
        list [expr {abs([dict get $figures trip_pct] - 100.0 * ($delay / 100e-9 - $offset)) < 1e-6}] \
            [expr {abs([dict get $figures trip_mv] - ($above - 1e3 * $rate * $delay)) < 1e-6}] \
            [expr {[dict get $figures trip_pct] + 100.0 * $offset > 0 && [dict get $figures trip_mv] - $above < 0}]
    }
} -result {{1 1 1} {1 1 1}}

test comparator-5.6 {the NOR threshold sits where its pull-down and lvt pull-up carry the same current} -body {
    kuslope::tables::use $comparator_test::excerpt
    set threshold [kuslope::sizing::nor_threshold tt 27 1.80]
    set down [kuslope::sizing::id [kuslope::sizing::device nfet_01v8_lvt tt 27 {w 0.42 l 0.15} vgs $threshold vds 0.9]]
    set up [kuslope::sizing::id [kuslope::sizing::device pfet_01v8_lvt tt 27 {w 0.84 l 0.35} vgs [expr {1.80 - $threshold}] vds 0.9]]
    list [expr {$threshold > 0.3 && $threshold < 1.5}] [expr {abs($down / $up - 1) < 0.01}]
} -result {1 1}

test comparator-5.7 {o1 falls later on a larger node, and a node far too large stops the step} -body {
    set spec [comparator_test::spec]
    set section [dict get $spec comparator]
    set op [kuslope::sizing::balance $section {tail_units 8 ratio 2} tt 27 1.80]
    set rate [expr {0.9 / 100e-9}]
    set threshold [kuslope::sizing::nor_threshold tt 27 1.80]
    set small [kuslope::sizing::output_fall $op 2 20e-15 $rate 1.80 $threshold]
    set large [kuslope::sizing::output_fall $op 2 40e-15 $rate 1.80 $threshold]
    catch {kuslope::sizing::output_fall $op 2 10e-12 $rate 1.80 $threshold} message
    list [expr {$small > 0 && $large > $small}] $message
} -result {1 {sizing: o1 does not fall to the NOR threshold within 100 ns of the crossing}}

test comparator-5.8 {the zeroed offset is the level divider's kit mismatch with the output offset over the loop gain} -body {
    set spec [comparator_test::spec]
    set section [dict get $spec comparator]
    set sizes {tail_units 8 ratio 2}
    set sigma [kuslope::sizing::comparator_sigma $spec $sizes]
    set level [expr {0.9 * sqrt(2.0) * 0.0464 / sqrt(1.41 * 800) / 2.0}]
    set op [kuslope::sizing::balance $section $sizes tt 27 1.80]
    set output [expr {[kuslope::sizing::sigma_vt 0.84 0.35] * [dict get $op gds] / (2 * [dict get $op gm])}]
    list [expr {abs($sigma / sqrt($level * $level + $output * $output) - 1) < 0.01}] \
        [expr {abs([dict get $comparator_test::worst mismatch_pct] / (300.0 * $sigma / 0.9) - 1) < 1e-6}]
} -result {1 1}

# STUDY NETLIST

test comparator-6.0 {the design's block has both comparators, its tail units, its mirror ratio and a 1.41 um zeroing level at the design's offset for each} -body {
    set design [comparator_test::design]
    set lines [split [kuslope::comparator::netlist $design] \n]
    set first [lsearch $lines ".subckt zeroed *"]
    set zeroed [lrange $lines $first [lsearch -start $first $lines .ends]]
    set level [lsearch -all -inline -regexp $lines {^XR[1256] }]
    list [llength [lsearch -all -regexp $lines {^XCM }]] [llength [lsearch -all -regexp $lines {^XCS }]] \
        [llength [lsearch -all -regexp $zeroed {^XT\d+ }]] [dict get $design comparator tail units] \
        [llength [lsearch -all -regexp $zeroed {^XM6_\d+ }]] [llength [lsearch -all -regexp $zeroed {^XM8_\d+ }]] \
        [dict get $design comparator ratio] [llength [lsearch -all $level "* sky130_fd_pr__res_xhigh_po_1p41 l=$top"]] \
        [llength [lsearch -all $level "* sky130_fd_pr__res_xhigh_po_1p41 l=$bottom"]]
} -setup {
    # Halves of 2 x 800 um by hand: 800 (1 - offset) above the level and 800 (1 + offset) below it
    set offset [expr {[dict get [comparator_test::design] stabiliser level_offset_pct] / 100.0}]
    set top [format %.1f [expr {800.0 * (1.0 - $offset)}]]
    set bottom [format %.1f [expr {800.0 * (1.0 + $offset)}]]
} -result {1 1 8 8 2 2 2 2 2}

test comparator-6.1 {a level divider 1.0 um wide has no kit model} -body {
    set design [comparator_test::design]
    dict set design stabiliser level_divider w 1.0
    kuslope::comparator::netlist $design
} -returnCodes error -result "comparator: no res_xhigh_po of width 1.0 um (the kit has 0.35 0.69 1.41 2.85 5.73)"

test comparator-6.2 {a design without a stabiliser store fails} -body {
    set design [comparator_test::design]
    dict unset design stabiliser store
    kuslope::comparator::netlist $design
} -returnCodes error -result "comparator: the design has no stabiliser store"

# STUDY FIGURES

test comparator-7.0 {a missing figures file fails} -body {
    kuslope::comparator::read_study [file join [temporaryDirectory] no_such_figures.csv] design
} -returnCodes error -match glob -result "comparator: cannot read the study's figures *no_such_figures.csv"

test comparator-7.1 {a file with another header fails} -setup {
    set path [makeFile "attempt,point,value\ndesign,tt,2.33" header_figures.csv]
} -body {
    kuslope::comparator::read_study $path design
} -cleanup {
    removeFile header_figures.csv
} -returnCodes error -match glob -result "comparator: *header_figures.csv does not start with the study's header"

test comparator-7.2 {a row without its four fields fails} -setup {
    set path [makeFile "attempt,point,figure,value\ndesign,tt,delay_slave_ns,2.33\ndesign,tt 2.0" row_figures.csv]
} -body {
    kuslope::comparator::read_study $path design
} -cleanup {
    removeFile row_figures.csv
} -returnCodes error -match glob -result "comparator: *row_figures.csv has the unreadable row 'design,tt 2.0'"

test comparator-7.3 {a value that is no number fails, nan among them} -setup {
    set path [makeFile "attempt,point,figure,value\ndesign,tt,delay_slave_ns,2.3x" word_figures.csv]
    set other [makeFile "attempt,point,figure,value\ndesign,tt,pm_deg,nan" nan_figures.csv]
} -body {
    lmap file [list $path $other] {
        catch {kuslope::comparator::read_study $file design} message
        regsub {^.*figures\.csv } $message {}
    }
} -cleanup {
    removeFile word_figures.csv
    removeFile nan_figures.csv
} -result {{gives delay_slave_ns at tt as '2.3x'} {gives pm_deg at tt as 'nan'}}

test comparator-7.4 {error rows come back apart, and rows of other attempts are skipped} -setup {
    set rows {
attempt,point,figure,value
attempt7,tt,delay_slave_ns,2.90
attempt7,tt,pm_deg,word
design,tt,delay_slave_ns,2.33311
design,tt,current_ua,14.6677
design,ss_cold_low,ramp_error,"ngspice failed, see ss_cold_low/run.log"
design,ss_cold_low,pm_deg,71.5}
    set path [makeFile [string trimleft $rows \n] mixed_figures.csv]
} -body {
    kuslope::comparator::read_study $path design
} -cleanup {
    removeFile mixed_figures.csv
} -result {figures {tt {delay_slave_ns 2.33311 current_ua 14.6677} ss_cold_low {pm_deg 71.5}} errors {ss_cold_low {{ngspice failed, see ss_cold_low/run.log}}}}

# PREDICTION AGAINST THE STUDY

test comparator-8.0 {a prediction equal to the study passes} -body {
    lassign [kuslope::comparator::check_text [comparator_test::compared [comparator_test::predicted] [comparator_test::study]]] code text
    list $code [lindex [split $text \n] end]
} -result {0 {check-comparator: 2 points, 0 misses, all listed}}

test comparator-8.1 {a delay 14.9 % off either way passes, 15.1 % off is a miss} -body {
    comparator_test::judged ss_cold_low delay_ns {0.149 -0.149 0.151 -0.151} relative
} -result {{0 0} {0 0} {1 1} {1 1}}

test comparator-8.2 {a current 14.9 % off either way passes, 15.1 % off is a miss} -body {
    comparator_test::judged tt current_ua {0.149 -0.149 0.151 -0.151} relative
} -result {{0 0} {0 0} {1 1} {1 1}}

test comparator-8.3 {a phase margin 9.9 degrees off either way passes, 10.1 degrees off is a miss} -body {
    comparator_test::judged tt pm_deg {9.9 -9.9 10.1 -10.1} absolute
} -result {{0 0} {0 0} {1 1} {1 1}}

test comparator-8.4 {a miss passes when the pending list holds it and fails when it does not} -body {
    set predicted [comparator_test::predicted {tt delay_ns} 2.5]
    set listed [comparator_test::compared $predicted [comparator_test::study] {sizing:comparator:tt:delay_ns "trip late at tt"}]
    set unlisted [comparator_test::compared $predicted [comparator_test::study]]
    list [lindex [kuslope::comparator::check_text $listed] 0] [dict get $listed failures] \
        [lindex [kuslope::comparator::check_text $unlisted] 0] [dict get $unlisted failures]
} -result {0 {} 1 {{sizing:comparator:tt:delay_ns is a miss that signoff/pending does not list}}}

test comparator-8.5 {a pending row whose figure is met must be dropped} -body {
    set result [comparator_test::compared [comparator_test::predicted] [comparator_test::study] {sizing:comparator:ss_cold_low:pm_deg "margin short"}]
    list [lindex [kuslope::comparator::check_text $result] 0] [dict get $result failures]
} -result {1 {{sizing:comparator:ss_cold_low:pm_deg is listed but met: drop it}}}

test comparator-8.6 {a pending row at an unknown point fails} -body {
    set result [comparator_test::compared [comparator_test::predicted] [comparator_test::study] {sizing:comparator:ff_hot_low:delay_ns "trip late"}]
    list [lindex [kuslope::comparator::check_text $result] 0] [dict get $result failures]
} -result {1 {{sizing:comparator:ff_hot_low:delay_ns in signoff/pending names no point and figure of the comparator check}}}

test comparator-8.7 {a study error at a point fails and is quoted} -body {
    set study [comparator_test::study {errors tt} {{ngspice failed, see tt/run.log}}]
    set result [comparator_test::compared [comparator_test::predicted] $study]
    lassign [kuslope::comparator::check_text $result] code text
    list $code [dict get $result failures] [string match "*check-comparator: failed, 1 problem" $text]
} -result {1 {{tt: the study run failed: ngspice failed, see tt/run.log}} 1}

test comparator-8.8 {a figure missing from the study fails} -body {
    set study [comparator_test::study]
    dict unset study figures ss_cold_low pm_deg
    set result [comparator_test::compared [comparator_test::predicted] $study]
    list [lindex [kuslope::comparator::check_text $result] 0] [dict get $result failures]
} -result {1 {{ss_cold_low: the study gives no pm_deg}}}

test comparator-8.9 {a simulated current of 0 fails} -body {
    set result [comparator_test::compared [comparator_test::predicted] [comparator_test::study {figures tt current_ua} 0]]
    list [lindex [kuslope::comparator::check_text $result] 0] [lindex [dict get $result failures] 0]
} -result {1 {tt: the simulated current_ua is 0}}

# SET_S WIDTH

# At ss_cold_low the input gate (pair 1.0/0.5 and three switch drains) holds
# the level 2.5 % above 0.81 V and joins 11 by 11 um of MIM at its high corner (281.98 fF)
# with 8 % of wiring, and the two input switches (0.84/0.35) give half their channel
# charge at 8.33 fF/um2 and 1.62 - 0.45 V
test comparator-9.0 {the register's kick at the end of the slave's zeroing against the hand calculation} -body {
    set regs {cap_unit {w 11.0 l 11.0} pre_slave {w 0.6 l 0.25}}
    set result [kuslope::sizing::set_width [comparator_test::spec] $regs]
    set gate [expr {2.0 / 3.0 * 8.33 * 1.0 * 0.5 + 2 * 0.245 * 1.0 + 0.55 * (0.84 + 0.42 + 0.42)}]
    set channel [expr {8.33 * 0.84 * 0.35 * (1.62 - 0.45)}]
    set hand [expr {1000.0 * ((1.62 - 0.81 * 1.025) * $gate + $channel) / (281.98 * 1.08 + $gate)}]
    set kick [dict get $result figures ss_cold_low kick_mv]
    list [expr {abs($kick / $hand - 1) < 0.01}] [format %.1f $hand] [dict get $result zeroing_ns]
} -result {1 20.0 60}

test comparator-9.1 {a weaker precharge device needs a longer SET_S, rounded up to 5 ns} -body {
    set strong [kuslope::sizing::set_width [comparator_test::spec] {cap_unit {w 11.0 l 11.0} pre_slave {w 0.6 l 0.25}}]
    set weak [kuslope::sizing::set_width [comparator_test::spec] {cap_unit {w 11.0 l 11.0} pre_slave {w 0.42 l 0.5}}]
    list [dict get $strong set_min_ns] [expr {[dict get $weak set_min_ns] > [dict get $strong set_min_ns]}] \
        [expr {[dict get $weak set_min_ns] % 5}]
} -result {75 1 0}

test comparator-9.2 {a sizing input without the zeroing's start after SET_S fails} -body {
    set spec [comparator_test::spec]
    dict unset spec comparator start_ns
    kuslope::sizing::set_width $spec {cap_unit {w 11.0 l 11.0} pre_slave {w 0.6 l 0.25}}
} -returnCodes error -result {sizing: the sizing input has no entry comparator start_ns}

# TRIP SIGMA AGAINST THE MISMATCH SAMPLES
# The planted values file gives the samples' three-sigma bounds at 3.5 and 15.5 mV, a
# sigma of 2 mV

namespace eval comparator_test {
    variable values [file join $cases check_sizing values.csv]
}

proc comparator_test::read {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

proc comparator_test::sigma_result {predicted values {pending {}}} {
    kuslope::comparator::compare_sigma [compared [comparator_test::predicted] [study] $pending] $predicted $values $pending
}

proc comparator_test::sigma_judged {predicted {path ""} {pending {}}} {
    variable values
    set result [sigma_result $predicted [expr {$path eq "" ? $values : $path}] $pending]
    list [lindex [kuslope::comparator::check_text $result] 0] [dict get $result misses]
}

# Each sample as its own row, alternately above and below the mean, so that the sample
# sigma is exactly the given one
proc comparator_test::sample_rows {name count sigma} {
    set step [expr {$sigma * sqrt(($count - 1) / double($count))}]
    set rows [list row,where,value,unit,netlist trip,tt,9.32008,mV,layout]
    for {set sample 1} {$sample <= $count} {incr sample} {
        lappend rows [format "trip_mc,tt sample %d,%.9f,mV,layout" $sample [expr {9.0 + ($sample % 2 ? $step : -$step)}]]
    }
    makeFile [join $rows \n] $name
}

test comparator-10.0 {the three-sigma bounds of the planted run give a sigma of 2 mV over 40 samples} -body {
    lassign [kuslope::comparator::read_trip_sigma $comparator_test::values] sigma count
    list [format %.6f $sigma] $count
} -result {2.000000 40}

test comparator-10.1 {per-sample rows give their sample sigma} -setup {
    set path [comparator_test::sample_rows sample_values.csv 40 2.0]
} -body {
    lassign [kuslope::comparator::read_trip_sigma $path] sigma count
    list [format %.6f $sigma] $count
} -cleanup {
    removeFile sample_values.csv
} -result {2.000000 40}

test comparator-10.2 {a prediction 1.49 times the sample sigma either way passes, 1.51 times is a listed miss} -body {
    set listed {sizing:comparator:tt:trip_sigma_mv "stand-in"}
    list [comparator_test::sigma_judged 2.98] [comparator_test::sigma_judged [expr {2.0 / 1.49}]] \
        [comparator_test::sigma_judged 3.02 "" $listed] [comparator_test::sigma_judged [expr {2.0 / 1.51}] "" $listed]
} -result {{0 0} {0 0} {0 1} {0 1}}

test comparator-10.3 {an unlisted miss fails in either direction and prints both figures} -body {
    set result [comparator_test::sigma_result 3.02 $comparator_test::values]
    lassign [kuslope::comparator::check_text $result] code text
    list $code [dict get $result failures] [comparator_test::sigma_judged 1.32] \
        [regexp -line {^sizing:comparator:tt:trip_sigma_mv  predicted 3.020 mV, 40 samples 2.000 mV$} $text] \
        [regexp -line {^trip sigma at tt: predicted 3.020 mV, 40 samples 2.000 mV, ratio 1.51$} $text]
} -result {1 {{sizing:comparator:tt:trip_sigma_mv is a miss that signoff/pending does not list}} {1 1} 1 1}

test comparator-10.4 {a met sigma passes unlisted, and a listed one must be dropped} -body {
    set listed [comparator_test::sigma_result 2.5 $comparator_test::values {sizing:comparator:tt:trip_sigma_mv "stand-in"}]
    list [comparator_test::sigma_judged 2.5] [lindex [kuslope::comparator::check_text $listed] 0] [dict get $listed failures]
} -result {{0 0} 1 {{sizing:comparator:tt:trip_sigma_mv is listed but met: drop it}}}

test comparator-10.5 {a missing values file fails the check} -body {
    set result [comparator_test::sigma_result 2.0 [file join [temporaryDirectory] no_such_values.csv]]
    lassign [kuslope::comparator::check_text $result] code text
    list $code [lindex [split $text \n] end-1]
} -match glob -result {1 {check-comparator: trip sigma: cannot read the signoff values *no_such_values.csv}}

test comparator-10.6 {39 samples fail the check, as bounds and as rows} -setup {
    set bounds [makeFile [string map {"of 40 samples" "of 39 samples"} [comparator_test::read $comparator_test::values]] bounds_39.csv]
    set rows [comparator_test::sample_rows rows_39.csv 39 2.0]
} -body {
    lmap path [list $bounds $rows] {
        set result [comparator_test::sigma_result 2.0 $path]
        list [lindex [kuslope::comparator::check_text $result] 0] [regsub {^.*\.csv } [lindex [dict get $result failures] 0] {}]
    }
} -cleanup {
    removeFile bounds_39.csv
    removeFile rows_39.csv
} -result {{1 {holds 39 trip samples at tt, where 40 are needed}} {1 {holds 39 trip samples at tt, where 40 are needed}}}

test comparator-10.7 {a run without samples, one bound alone and a garbled bound all fail} -setup {
    set text [comparator_test::read $comparator_test::values]
    set none [makeFile [regsub -all -line {^trip_mc,.*\n} $text {}] none.csv]
    set single [makeFile [string map {"trip_mc,\"tt, 3sigma of 40 samples\",3.5,mV,layout\n" ""} $text] single.csv]
    set garbled [makeFile [string map {",15.5," ",15.5x,"} $text] garbled.csv]
} -body {
    lmap path [list $none $single $garbled] {
        regsub {^.*\.csv } [lindex [dict get [comparator_test::sigma_result 2.0 $path] failures] 0] {}
    }
} -cleanup {
    foreach name {none.csv single.csv garbled.csv} {
        removeFile $name
    }
} -result {{holds no trip samples at tt} {gives 1 three-sigma bounds of the trip at tt, not 2} {gives trip_mc at tt, 3sigma of 40 samples as '15.5x'}}

cleanupTests
