package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach bench {loop cin} {
    source [file join $root benches $bench.tcl]
}
foreach module {tables sizing extracted} {
    source [file join $root tool $module.tcl]
}

namespace eval loop_test {
    variable root $::root
    variable case [file join $root tests cases loop_pair.spice]
    variable kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
        sky130A libs.tech combined sky130.lib.spice]
}

proc loop_test::read {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

proc loop_test::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc loop_test::folder {name} {
    set path [file join [temporaryDirectory] loop_test_$name]
    file delete -force $path
    makeDirectory loop_test_$name
}

# Lines that differ between two texts, as index, before and after
proc loop_test::changes {before after} {
    set old [split $before \n]
    set new [split $after \n]
    if {[llength $old] != [llength $new]} {
        return "[llength $old] lines became [llength $new]"
    }
    set changed {}
    foreach a $old b $new {
        if {$a ne $b} {
            lappend changed $a $b
        }
    }
    return $changed
}

# PLANTED RETURN RATIOS
# Written as the bench's wrdata writes them, 20 points a decade from 100 Hz to 10 GHz

proc loop_test::ratio {gain poles freq} {
    set re $gain
    set im 0.0
    foreach pole $poles {
        # multiply by 1 / (1 + j f/p)
        set x [expr {$freq / $pole}]
        set scale [expr {1.0 + $x * $x}]
        lassign [list [expr {($re + $im * $x) / $scale}] [expr {($im - $re * $x) / $scale}]] re im
    }
    list $re $im
}

proc loop_test::plant {folder name gain poles} {
    set lines [list " frequency        ratio_re         ratio_im"]
    for {set k 0} {$k <= 160} {incr k} {
        set freq [expr {100.0 * pow(10.0, $k / 20.0)}]
        lassign [ratio $gain $poles $freq] re im
        lappend lines [format " %.10e %.10e %.10e" $freq $re $im]
    }
    write [file join $folder $name ac.data] [join $lines \n]\n
}

proc loop_test::near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# BENCH RUNS

# One run of the bench as signoff starts it; returns the exit code, the figures and the output
proc loop_test::bench {folder netlist {header ""}} {
    variable root
    variable kit
    if {$header eq ""} {
        set header [write [file join $folder header.spice] ".lib $kit tt\n.temp 27\n.param vdd=1.8\n"]
    }
    set code [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist \
        SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 tclsh [file join $root benches loop.tcl] 2>@1} output]
    set figures {}
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    list $code $figures $output
}

# NETLIST REWRITE

test loop-1.0 {each pair device on a stored gate gets its own gate node and nothing else changes} -body {
    set before [loop_test::read $loop_test::case]
    set after [loop::open_gate [loop::open_gate $before m] s]
    loop_test::changes $before $after
} -result [list \
    {X12 t_m g2_m d2_m VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5} \
    {X12 t_m loop_in_m d2_m VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5} \
    {X21 d2_s g2_s t_s VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5} \
    {X21 d2_s loop_in_s t_s VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5}]

test loop-1.1 {a pair device whose parameters run on a continuation line is found} -body {
    set text "X5 d2_m g2_m t_m VSS\n+ sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5\nX6 g2_m VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10"
    loop_test::changes $text [loop::open_gate $text m]
} -result {{X5 d2_m g2_m t_m VSS} {X5 d2_m loop_in_m t_m VSS}}

test loop-1.2 {a netlist without the pair device fails and names the net} -body {
    set text [string map {"X21 d2_s g2_s t_s" "X21 d2_s g1_s t_s"} [loop_test::read $loop_test::case]]
    loop::open_gate $text s case.spice
} -returnCodes error -result {loop: case.spice has no nfet_01v8_lvt with its gate on g2_s and a diffusion on d2_s}

test loop-1.3 {a netlist with two pair devices on one stored gate fails and names the net} -body {
    set text [loop_test::read $loop_test::case]
    set line {X12 t_m g2_m d2_m VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5}
    set text [string map [list $line "$line\n[string map {X12 X13} $line]"] $text]
    loop::open_gate $text m case.spice
} -returnCodes error -match glob -result {loop: case.spice has 2 nfet_01v8_lvt devices with their gate on g2_m*X12, X13*}

test loop-1.4 {a netlist that already has the new node fails} -body {
    loop::open_gate "[loop_test::read $loop_test::case]\nCw99 loop_in_m VSS 1e-15" m case.spice
} -returnCodes error -result {loop: case.spice already has a net loop_in_m}

test loop-1.5 {the bench prints no figure and exits non-zero when the pair is missing} -body {
    set folder [loop_test::folder missing]
    set netlist [loop_test::write [file join $folder none.spice] \
        [string map {"X12 t_m g2_m" "X12 t_m g1_m"} [loop_test::read $loop_test::case]]]
    lassign [loop_test::bench $folder $netlist] code figures output
    list $code [dict size $figures] [string match "*no nfet_01v8_lvt with its gate on g2_m*" $output]
} -result {1 0 1}

# MARGIN FROM PLANTED RETURN RATIOS
# A single pole at 1 kHz under 60 dB crosses near 1 MHz with 90 degrees. A second pole
# at 1 MHz with the gain raised by sqrt(2) crosses exactly there with 45 degrees.

test loop-2.0 {one-pole and two-pole return ratios give 90 and 45 degrees} -body {
    set folder [loop_test::folder planted]
    loop_test::plant $folder master 1000.0 {1e3}
    loop_test::plant $folder slave [expr {sqrt(2.0) * hypot(1.0, 1e3)}] {1e3 1e6}
    lassign [loop::figures $folder] figures missing
    list [loop_test::near [dict get $figures pm_master_deg] 90.0 1.0] \
        [loop_test::near [dict get $figures pm_slave_deg] 45.0 1.0] \
        [loop_test::near [dict get $figures pm_deg] 45.0 1.0] \
        [loop_test::near [dict get $figures ugf_slave_mhz] 1.0 0.02] \
        [loop_test::near [dict get $figures loop_gain_master_db] 60.0 0.1] \
        [format %.1f [dict get $figures pm_master_deg]] [format %.1f [dict get $figures pm_slave_deg]] \
        [loop_test::near [dict get $figures loop_gain_db] [expr {20.0 * log10(1000.0)}] 0.1] $missing
} -result {1 1 1 1 1 90.1 45.1 1 {}}

test loop-2.4 {a return ratio below unity everywhere keeps its gain and gives no margin, naming the comparator} -body {
    set folder [loop_test::folder below_unity]
    loop_test::plant $folder master 1000.0 {1e3}
    loop_test::plant $folder slave 0.01 {1e3}
    lassign [loop::figures $folder] figures missing
    list [lsort [dict keys $figures]] [loop_test::near [dict get $figures loop_gain_db] -40.0 0.1] \
        [string match "slave: *not above 1 at the lowest frequency*" [lindex $missing 0]] [llength $missing]
} -result {{loop_gain_db loop_gain_master_db loop_gain_slave_db pm_master_deg ugf_master_mhz} 1 1 1}

test loop-2.1 {a garbled data file fails} -body {
    set folder [loop_test::folder garbled]
    loop_test::plant $folder master 1000.0 {1e3}
    loop_test::plant $folder slave 1000.0 {1e3}
    set path [file join $folder slave ac.data]
    loop_test::write $path [string map {"e+03 " "e+03 x"} [loop_test::read $path]]
    loop::figures $folder
} -returnCodes error -match glob -result {*slave/ac.data holds *}

test loop-2.2 {a short row fails} -body {
    set folder [loop_test::folder short]
    loop_test::plant $folder master 1000.0 {1e3}
    loop_test::plant $folder slave 1000.0 {1e3}
    set path [file join $folder master ac.data]
    loop_test::write $path "[loop_test::read $path] 1.0e10 0.5\n"
    loop::figures $folder
} -returnCodes error -match glob -result {*master/ac.data has a row of 2 values under 3 names}

test loop-2.3 {a missing data file fails} -body {
    set folder [loop_test::folder missing_data]
    loop_test::plant $folder master 1000.0 {1e3}
    loop::figures $folder
} -returnCodes error -match glob -result {*cannot read*slave/ac.data}

# PREDICTION AGAINST THE EXTRACTED CELL
# signoff's extraction of the built layout; a missing build fails here

test loop-3.0 {the predicted margin at tt lies within 10 degrees of the AC bench on the extracted cell} -body {
    exec sh -c "cd $loop_test::root && signoff extract signoff/kuslope.toml tr_comp" 2>@1
    set netlist [file join $loop_test::root build extracted tr_comp.spice]
    lassign [loop_test::bench [loop_test::folder extracted] $netlist] code figures output
    if {$code || ![dict exists $figures pm_master_deg] || ![dict exists $figures pm_slave_deg]} {
        error "the bench failed:\n$output"
    }

    kuslope::tables::use [file join $loop_test::root build tables]
    set spec [kuslope::sizing::load_spec [file join $loop_test::root design spec.tcl]]
    set design [kuslope::design::load [file join $loop_test::root design tile.tcl]]
    set sizes [dict create tail_units [dict get $design comparator tail units] ratio [dict get $design comparator ratio]]
    set loop [kuslope::sizing::loop_point $spec $sizes [dict get $design stabiliser store w] \
        [dict get $design stabiliser feedback] [dict get $spec comparator points tt]]
    set predicted [dict get $loop pm_deg]
    set master [dict get $figures pm_master_deg]
    set slave [dict get $figures pm_slave_deg]
    list within [list [loop_test::near $master $predicted 10.0] [loop_test::near $slave $predicted 10.0]] \
        predicted [format %.1f $predicted] master [format %.1f $master] slave [format %.1f $slave]
} -match glob -result {within {1 1} *}

# INPUT CAPACITANCE OF THE EXTRACTED SLAVE

proc loop_test::prediction {} {
    variable root
    kuslope::tables::use [file join $root build tables]
    set spec [kuslope::sizing::load_spec [file join $root design spec.tcl]]
    set design [kuslope::design::load [file join $root design tile.tcl]]
    set sizes [dict create tail_units [dict get $design comparator tail units] ratio [dict get $design comparator ratio]]
    kuslope::sizing::comparator_point $spec $sizes [dict get $spec comparator points tt]
}

proc loop_test::factor {value reference} {
    expr {$value > 0 && $reference > 0 && $value / $reference <= 1.5 && $reference / $value <= 1.5}
}

test loop-4.0 {the predicted input capacitance at tt lies within a factor of 1.5 of the AC bench on the extracted slave at each level} -body {
    exec sh -c "cd $loop_test::root && signoff extract signoff/kuslope.toml tr_comp" 2>@1
    set netlist [file join $loop_test::root build extracted tr_comp.spice]
    set folder [loop_test::folder cin]
    set header [loop_test::write [file join $folder header.spice] ".lib $loop_test::kit tt\n.temp 27\n.param vdd=1.8\n"]
    set design [kuslope::design::load [file join $loop_test::root design tile.tcl]]
    set measured [cin::measure $header $netlist $design $folder]

    # The prediction holds the devices alone, so the drawn wiring on VCAP_S comes off the
    # measured figure first. Wiring on the slave's inner nets stays in.
    set wiring [dict get [kuslope::extracted::wiring $netlist VCAP_S] VCAP_S]
    set predicted [loop_test::prediction]
    set within {}
    set figures [list wiring [format %.2f $wiring]]
    foreach level {95 75 55} {
        set name cin_${level}_ff
        set devices [expr {[dict get $measured $name] - $wiring}]
        lappend within [loop_test::factor [dict get $predicted $name] $devices]
        lappend figures $name [format "predicted %.2f extracted %.2f" [dict get $predicted $name] $devices]
    }
    list within $within {*}$figures
} -match glob -result {within {1 1 1} *}

cleanupTests
