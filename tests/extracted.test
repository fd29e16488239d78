package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tool design.tcl]
source [file join $root tool extracted.tcl]

proc write_netlist {name text} {
    set path [makeFile {} $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# EXTRACTED tr_regs
# signoff's extraction of the built layout; a missing build fails here
test extracted-1.0 {the extracted tr_regs holds four master units and one slave unit} -body {
    exec sh -c "cd $root && signoff extract signoff/kuslope.toml tr_regs" 2>@1
    set places {}
    foreach unit [kuslope::extracted::mim_units [file join $root build extracted tr_regs.spice]] {
        lassign $unit name top bottom
        dict lappend places [string toupper $top/$bottom] $name
    }
    list [llength [dict get $places VCAP_M/VSS]] [llength [dict get $places VCAP_S/VSS]] [dict size $places]
} -result {4 1 2}

test extracted-1.1 {each unit simulates within 5 % of the hand value from the kit coefficients} -body {
    set design [kuslope::design::load [file join $root design tile.tcl]]
    set hand [kuslope::design::mim_fF [dict get $design regs cap_unit w] [dict get $design regs cap_unit l]]
    set units [kuslope::extracted::mim_units [file join $root build extracted tr_regs.spice]]
    set worst 0
    foreach value [kuslope::extracted::simulate_mims $units [file join [temporaryDirectory] mims]] {
        set worst [expr {max($worst, abs($value / $hand - 1))}]
    }
    expr {$worst < 0.05 && $hand > 240 && $hand < 260}
} -cleanup {
    file delete -force [file join [temporaryDirectory] mims]
} -result 1

# PARSER
test extracted-2.0 {a unit twice the area simulates twice the capacitance of the hand value} -body {
    set values [kuslope::extracted::simulate_mims {{x1 a b 15.618 15.618}} [file join [temporaryDirectory] double]]
    format %.2f [expr {[lindex $values 0] / [kuslope::design::mim_fF 11 11]}]
} -cleanup {
    file delete -force [file join [temporaryDirectory] double]
} -result 2.00

test extracted-2.1 {a missing netlist fails} -body {
    kuslope::extracted::mim_units [file join [temporaryDirectory] none.spice]
} -returnCodes error -match glob -result "extracted: cannot read*"

test extracted-2.2 {a garbled size fails} -body {
    kuslope::extracted::mim_units [write_netlist garbled.spice "X2 VCAP_M VSS sky130_fd_pr__cap_mim_m3_1 l=11 w=abc"]
} -returnCodes error -match glob -result "*no number w in*"

test extracted-2.3 {a netlist with no MIM fails} -body {
    kuslope::extracted::mim_units [write_netlist none.spice "X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1"]
} -returnCodes error -match glob -result "*holds no cap_mim_m3_1"

test extracted-2.4 {a unit with too few nodes fails} -body {
    kuslope::extracted::mim_units [write_netlist short.spice "X2 VCAP_M sky130_fd_pr__cap_mim_m3_1 l=11 w=11"]
} -returnCodes error -match glob -result "*cannot read*"

cleanupTests
