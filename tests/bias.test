package require tcltest 2
namespace import ::tcltest::*

namespace eval bias_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable excerpt [file join $root tests cases tables]
    variable cases [file join $root tests cases]
    variable kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] sky130A libs.tech combined]

    # A bias section on the nodes of the table excerpt (W 0.42 and 1 um, L 1, 8 and 16 um)
    variable section {
        target_ua     0.5
        headroom      0.05
        startup_share 0.02
        vgs           {w {1} l {1} units {4}}
        follower      {w 1 l 1}
        mirror        {w 1 l 8}
        output_units  1
        sense_up      {w 0.42 l 16}
        sense_down    {w 0.42 l 1}
        injector      {w 0.42 l 1}
        compensation  {w 5 l 5}
        resistor      {w 0.35 grid 0.1 l_max 1000}
    }
}
foreach module {design tables comparator sizing bias} {
    source [file join $bias_test::root tool $module.tcl]
}

# HELPERS

proc bias_test::spec {args} {
    variable cases
    variable excerpt
    variable section
    kuslope::tables::use $excerpt
    set spec [kuslope::sizing::load_spec [file join $cases sizing_spec.tcl]]
    dict set spec bias $section
    foreach {path value} $args {
        dict set spec {*}$path $value
    }
    return $spec
}

proc bias_test::sizes {spec l} {
    set section [dict get $spec bias]
    kuslope::sizing::bias_sizes $section {w 1 l 1 units 4} $l
}

proc bias_test::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# One ngspice operating point of the bias cell into a 1/2 um nfet diode, started from
# the zero-current state; returns the output current and the sense node
proc bias_test::simulate {name netlist point} {
    variable root
    variable kit
    dict with point {}
    set folder [makeDirectory bias_sim_$name]
    set rescap [expr {$res eq "typical" ? "nom" : $res}]
    set lines [list "* bias cell at $name" ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" \
        ".param corner_factor=1" ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach file [list parameters_fet_$process parameters_res_$rescap parameters_cap_$rescap \
            models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include $kit/continuous/$file.spice"
    }
    lappend lines ".include $kit/corners/$process.spice" ".include $kit/corners/$process/specialized_cells.spice" \
        ".include $kit/rescap/res_${res}__cap_${res}.spice" ".temp $temp" \
        ".include [file join $root doc studies comparator devices.spice]" $netlist \
        "VDD vdd 0 $vdd" "XBIAS vdd 0 nb bias" "VNB nb diode 0" "XD diode diode 0 0 nfet w=1 l=2" \
        ".nodeset v(xbias.follow)=0 v(xbias.vgs)=0 v(xbias.pgate)=$vdd v(nb)=0" \
        ".control" "op" "print i(vnb) v(xbias.sense)" ".endc" ".end"
    write [file join $folder deck.sp] [join $lines \n]
    write [file join $folder .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
    set log [exec sh -c "cd '$folder' && OMP_NUM_THREADS=1 ngspice -b deck.sp" 2>@1]
    if {![regexp -line {^i\(vnb\)\s*=\s*(\S+)} $log -> current] || ![regexp -line {^v\(xbias.sense\)\s*=\s*(\S+)} $log -> sense]} {
        error "no operating point in the ngspice log:\n$log"
    }
    list [expr {1e6 * $current}] $sense
}

# INPUT

test bias-1.0 {size_bias picks the one candidate and predicts at every comparator point} -body {
    set result [kuslope::sizing::size_bias [bias_test::spec]]
    list [dict get $result sizes vgs] [dict get $result sizes resistor model] [dict keys [dict get $result points]] \
        [expr {abs([dict get $result points tt current_ua] / 0.5 - 1) < 0.01}]
} -result {{w 1 l 1 units 4} sky130_fd_pr__res_xhigh_po_0p35 {tt ss_cold_low} 1}

test bias-1.1 {a missing bias section fails} -body {
    kuslope::sizing::size_bias [dict remove [bias_test::spec] bias]
} -returnCodes error -result "sizing: the sizing input has no dict bias"

test bias-1.2 {a missing bias entry is named} -body {
    kuslope::sizing::size_bias [bias_test::spec bias [dict remove $bias_test::section vgs]]
} -returnCodes error -result "sizing: the sizing input has no entry bias vgs w"

test bias-1.3 {a garbled bias number is named} -body {
    kuslope::sizing::size_bias [bias_test::spec {bias target_ua} 0.5u]
} -returnCodes error -result "sizing: bias target_ua is '0.5u', not a number"

test bias-1.4 {a resistor width that the kit does not draw fails} -body {
    kuslope::sizing::size_bias [bias_test::spec {bias resistor w} 0.4]
} -returnCodes error -match glob -result "sizing: bias resistor w: no res_xhigh_po of width 0.4 um *"

test bias-1.5 {a unit count that is no whole number is named} -body {
    kuslope::sizing::size_bias [bias_test::spec {bias vgs units} {4 two}]
} -returnCodes error -result "sizing: bias vgs units = 'two' is not a whole number from 1 to 16"

test bias-1.6 {a bias section that is no dict fails} -body {
    kuslope::sizing::size_bias [bias_test::spec bias {target_ua 0.5 headroom}]
} -returnCodes error -result "sizing: the sizing input has no dict bias"

# HAND CALCULATION
# At tt, 27 C the excerpt gives the 1/1 um nfet_01v8_lvt 37.77 nA at VGS 0.4 V and 364.2 nA
# at 0.5 V (VDS 0.9 V), and ln ID runs straight between the nodes. R is the kit's
# equation for a 0.35 by 100 um res_xhigh_po: 2000 ohm/sq on (100 - 0.0592) um over
# (0.35 - 0.056 - 0.0672 * 0.34) um, tc1 -0.00247 per K at 2 K above 25 C, and two heads
# of 188.2 / (0.271152 + 1.41) ohm. The 8 um mirror copies the resistor's current to the
# output within a few percent.

test bias-2.0 {predicted current at tt against VGS/R by hand, close enough to see a factor of 2} -body {
    set spec [bias_test::spec]
    set figures [kuslope::sizing::bias_point $spec [bias_test::sizes $spec 100] {process tt temp 27 vdd 1.80 res typical}]
    set resistance [expr {2000.0 * 99.9408 / 0.271152 * (1 - 0.00247 * 2 + 2.7e-6 * 4) + 2 * 188.2 / 1.681152}]
    set current 0.5e-6
    for {set k 0} {$k < 20} {incr k} {
        set vgs [expr {0.4 + 0.1 * log($current / 4 / 37.77e-9) / log(364.2 / 37.77)}]
        set current [expr {$vgs / $resistance}]
    }
    list [expr {abs([dict get $figures current_ua] / (1e6 * $current) - 1) < 0.10}] \
        [expr {abs([dict get $figures vgs_v] - $vgs) < 0.010}] [format %.2f [expr {1e6 * $current}]]
} -result {1 1 0.63}

test bias-2.1 {the resistor halved doubles the current and the rise of VGS on top} -body {
    set spec [bias_test::spec]
    set point {process tt temp 27 vdd 1.80 res typical}
    set long [kuslope::sizing::bias_point $spec [bias_test::sizes $spec 100] $point]
    set short [kuslope::sizing::bias_point $spec [bias_test::sizes $spec 50] $point]
    set ratio [expr {[dict get $short current_ua] / [dict get $long current_ua]}]
    set hand [expr {2.0 * [dict get $short vgs_v] / [dict get $long vgs_v]}]
    list [expr {$ratio > 2.0}] [expr {abs($ratio / $hand - 1) < 0.02}]
} -result {1 1}

test bias-2.2 {the untempered figure holds R at 25 C, the tempered one follows the kit's tc1} -body {
    set spec [bias_test::spec]
    set point {process ss temp -40 vdd 1.62 res high}
    set sizes [bias_test::sizes $spec 100]
    set tempered [kuslope::sizing::bias_point $spec $sizes $point]
    set flat [kuslope::sizing::bias_point $spec $sizes $point 0]
    # tc1 at 2300 ohm/sq is -0.00262 per K, so the body is 18 % higher at -40 C than at 25 C
    format %.2f [expr {[dict get $tempered r_kohm] / [dict get $flat r_kohm]}]
} -result 1.18

# NO SOLUTION

test bias-3.0 {a point with too little supply stops and is named with the constraint} -body {
    set spec [bias_test::spec]
    dict set spec comparator points starved {process ss temp -40 vdd 1.0 res high}
    kuslope::sizing::size_bias $spec
} -returnCodes error -match glob -result "sizing: size_bias finds no VGS device that works at every point; the first,\
    W/L = 1/1 x 4, fails follower at starved: the follower has * V across it, 0.050 V wanted"

test bias-3.1 {a resistor longer than allowed stops at the target point} -body {
    kuslope::sizing::size_bias [bias_test::spec {bias resistor l_max} 20]
} -returnCodes error -match glob -result "sizing: size_bias * fails resistor at the target point (tt, 27 C, 1.80 V, res typical):\
    the resistor needs * um, 20 um allowed"

# NETLIST

test bias-4.0 {the netlist repeats the units and draws no ideal element} -body {
    set spec [bias_test::spec]
    set text [kuslope::bias::netlist [bias_test::sizes $spec 100]]
    set lines [split $text \n]
    list [lindex $lines 0] [lindex $lines end] [llength [lsearch -all -regexp $lines {^XVGS\d follow vgs vss vss nlvt w=1 l=1$}]] \
        [lsearch -inline $lines XR*] [lsearch -all -regexp $lines {^[^X.]}] [regexp {m=} $text]
} -result {{.subckt bias vdd vss nb} .ends 4 {XR vgs vss vss sky130_fd_pr__res_xhigh_po_0p35 l=100} {} 0}

test bias-4.1 {a missing size is named} -body {
    kuslope::bias::netlist [dict remove [bias_test::sizes [bias_test::spec] 100] injector]
} -returnCodes error -result "bias: the sizes have no injector"

# SIMULATION
# The untempered prediction against ngspice, which holds the xhigh body at 25 C

test bias-5.0 {the operating point from the zero-current state is on and near the prediction} -body {
    set spec [bias_test::spec]
    set result [kuslope::sizing::size_bias $spec]
    set netlist [kuslope::bias::netlist [dict get $result sizes]]
    set outcome {}
    dict for {name point} [dict get $spec comparator points] {
        lassign [bias_test::simulate $name $netlist $point] current sense
        set predicted [dict get $result points $name flat_ua]
        lappend outcome $name [expr {abs($predicted / $current - 1) < 0.10}] [expr {$sense < 0.1}]
    }
    set outcome
} -result {tt 1 1 ss_cold_low 1 1}

cleanupTests
