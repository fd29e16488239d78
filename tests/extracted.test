package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tool design.tcl]
source [file join $root tool extracted.tcl]
source [file join $root tool check_sizing.tcl]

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

# COMPARATOR TABLE

test extracted-3.0 {wiring sums each net's capacitors over both ends, in fF, and ignores other nets} -body {
    set path [write_netlist wiring_sum.spice ".subckt tr_comp a b\nX0 a b c VSS sky130_fd_pr__nfet_01v8 w=1 l=1\nCw0 d1_m VSS 1.5e-15\nCw1 o1_m d1_m 2.5e-16\nCw2 VDD o1_m\n+ 3e-15\n.ends"]
    set sums [kuslope::extracted::wiring $path {d1_m o1_m g1_m}]
    list [format %.3f [dict get $sums d1_m]] [format %.3f [dict get $sums o1_m]] [format %.3f [dict get $sums g1_m]]
} -result {1.750 3.250 0.000}

test extracted-3.1 {a capacitor line without a number, a netlist without wiring and a missing file fail} -body {
    set garbled [write_netlist wiring_garbled.spice "Cw0 d1_m VSS 1.5f"]
    set none [write_netlist wiring_none.spice "X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1"]
    list [catch {kuslope::extracted::wiring $garbled {d1_m}} message] $message \
        [catch {kuslope::extracted::wiring $none {d1_m}} message] [string match "*holds no wiring capacitor" $message] \
        [catch {kuslope::extracted::wiring [file join [temporaryDirectory] nowhere.spice] {d1_m}} message] \
        [string match "extracted: cannot read *nowhere.spice" $message]
} -match glob -result {1 {extracted: * cannot read the capacitor 'Cw0 d1_m VSS 1.5f'} 1 1 1 1}

# Every inner node on both sides, the master's larger on d1 and the slave's on o1
proc node_netlist {name {drop ""}} {
    set lines {}
    set value 1
    foreach node {d1 d2 d5 o1 g1 g2 t} {
        foreach side {m s} {
            set fF [expr {$node eq "d1" ? ($side eq "m" ? 12.0 : 9.0) : $node eq "o1" ? ($side eq "m" ? 11.0 : 14.0) : $value}]
            if {"${node}_$side" ne $drop} {
                lappend lines "Cw[incr index] ${node}_$side VSS ${fF}e-15"
            }
        }
        incr value
    }
    write_netlist $name [join $lines \n]
}

test extracted-3.2 {node wiring takes the larger side, the master's where it is larger and the slave's where it is} -body {
    set wiring [kuslope::extracted::node_wiring [node_netlist nodes.spice]]
    list [dict get $wiring d1] [dict get $wiring o1] [dict get $wiring t]
} -result {12.00 14.00 7.00}

test extracted-3.3 {a node without wiring on one side fails, naming it} -body {
    catch {kuslope::extracted::node_wiring [node_netlist nodes_missing.spice g2_s]} message
    set message
} -match glob -result {extracted: * has no wiring on g2_m or g2_s}

# What signoff sim prints for a bench, two corners
set sim_text "trip tt: trip_mv=1.36, delay_master_ns=2.77, delay_slave_ns=2.76, slave_pct=-0.151, cycles_slave=4
trip tt mismatch: trip_mv=-3.1..5.6(sigma 2.4)
trip ss_cold_low: trip_mv=-5.0, delay_master_ns=3.2, delay_slave_ns=3.1, slave_pct=0.62
row trip, met on the schematic: 1.363 mV at tt
Not a sign-off. Schematic of tr_comp; runs in build/signoff/kuslope.sim.trip/spec"

test extracted-3.4 {sim figures are read per corner, and the mismatch line is not taken for a corner} -body {
    set figures [kuslope::extracted::sim_figures $sim_text trip {tt ss_cold_low}]
    list [lsort [dict keys $figures]] [dict get $figures ss_cold_low slave_pct] [dict get $figures tt delay_slave_ns]
} -result {{ss_cold_low tt} 0.62 2.76}

test extracted-3.5 {a corner that printed nothing, a missing figure and a garbled value fail} -body {
    list [catch {kuslope::extracted::sim_figures $sim_text trip {tt ff_hot_low}} message] $message \
        [catch {kuslope::extracted::sim_figures [string map {slave_pct=0.62 x=0.62} $sim_text] trip {ss_cold_low}} message] $message \
        [catch {kuslope::extracted::sim_figures [string map {slave_pct=0.62 slave_pct=0.6.2} $sim_text] trip {ss_cold_low}} message] $message
} -result {1 {extracted: the trip bench printed no figures at ff_hot_low} 1 {extracted: the trip bench printed no slave_pct at ss_cold_low} 1 {extracted: the trip bench printed slave_pct = '0.6.2' at ss_cold_low}}

test extracted-3.5.1 {a corner whose run failed, and a text that stops before signoff's last line, fail} -body {
    set failed [string map {"trip ss_cold_low: trip_mv=-5.0, delay_master_ns=3.2, delay_slave_ns=3.1, slave_pct=0.62" "trip ss_cold_low: the post of bench trip exited with 1"} $sim_text]
    list [catch {kuslope::extracted::sim_figures $failed trip {ss_cold_low}} message] $message \
        [catch {kuslope::extracted::sim_figures [string map {"Not a sign-off." ""} $sim_text] trip {tt}} message] \
        [string match "*ends before signoff's last line*" $message]
} -result {1 {extracted: the trip bench gave no figures at ss_cold_low: the post of bench trip exited with 1} 1 1}

# A table as the generator writes it
proc planted_table {name offset trips {wiring {d1 1 d2 2 d5 3 o1 4 g1 5 g2 6 t 7}}} {
    set schematic {}
    set extracted {}
    set corners {}
    set index 0
    foreach trip $trips {
        set corner c[incr index]
        lappend corners $corner
        dict set schematic $corner {delay_master_ns 2.8 delay_slave_ns 2.8 slave_pct 0.1}
        dict set extracted $corner [list delay_master_ns 9.0 delay_slave_ns 9.0 slave_pct $trip]
    }
    makeFile [kuslope::extracted::table_text $offset $schematic $extracted $wiring $corners] $name
}

test extracted-3.6 {the centred offset adds the middle of the extracted slave trips, whatever their order} -body {
    set up [kuslope::extracted::read_table [planted_table rising.tcl 2.80 {4.76 6.0 9.58}]]
    set down [kuslope::extracted::read_table [planted_table falling.tcl 2.80 {9.58 6.0 4.76}]]
    set hand [format %.2f [expr {2.80 + (4.76 + 9.58) / 2.0}]]
    list [kuslope::extracted::centred_offset $up] [kuslope::extracted::centred_offset $down] $hand
} -result {9.97 9.97 9.97}

test extracted-3.7 {a table without wiring on a node, with a garbled trip or with no points fails} -body {
    set table [kuslope::design::read_text [planted_table good.tcl 2.80 {1.0 2.0}]]
    set no_wire [makeFile [dict remove $table wiring_ff] no_wire.tcl]
    set wire [dict get $table wiring_ff]
    set short [makeFile [dict replace $table wiring_ff [dict remove $wire t]] short_wire.tcl]
    set garbled [makeFile [string map {{slave_pct 2.0} {slave_pct two}} [dict replace $table]] garbled_trip.tcl]
    set empty [makeFile [dict replace $table points {}] no_points.tcl]
    set results {}
    foreach path [list $no_wire $short $garbled $empty] {
        catch {kuslope::extracted::read_table $path} message
        lappend results [regsub {^extracted: \S+ } $message {}]
    }
    set results
} -result {{has no entry wiring_ff} {has no wiring on t} {has no number extracted slave_pct at c2} {lists no points}}

test extracted-3.8 {the committed design's levels sit at the offset that the committed table centres} -body {
    set table [kuslope::extracted::read_table [file join $root design tr_comp_extracted.tcl]]
    set design [kuslope::design::load [file join $root design tile.tcl]]
    list [expr {[dict get $design stabiliser level_offset_pct] == [kuslope::extracted::centred_offset $table]}] \
        [expr {[dict get $design stabiliser coarse_offset_pct] == [dict get $design stabiliser level_offset_pct]}]
} -result {1 1}
