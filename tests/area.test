package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tool area.tcl]

namespace eval area_test {
    variable root $::root
    variable rc [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
        sky130A libs.tech magic sky130A.magicrc]
    variable magic [expr {[info exists ::env(MAGIC)] ? $::env(MAGIC) : "magic"}]
    variable attempt [file join $root doc studies comparator attempt13.spice]
}
testConstraint magic [expr {[auto_execok $area_test::magic] ne "" && [file exists $area_test::rc]}]

proc area_test::case {name} {
    variable root
    return [file join $root tests cases $name]
}

proc area_test::near {value expected tolerance} {
    expr {abs($value / $expected - 1) <= $tolerance}
}

proc area_test::counts {estimate} {
    lmap kind {transistor resistor mim} {dict get $estimate $kind count}
}

proc area_test::sums {estimate} {
    lmap kind {transistor resistor mim} {dict get $estimate $kind um2}
}

# Whether two lists of sums agree to 1e-9, the second scaled by factor
proc area_test::same {sums others {factor 1}} {
    expr {[llength $sums] == [llength $others] && [tcl::mathop::* {*}[lmap a $sums b $others {
        expr {abs($a - $factor * $b) < 1e-9}}]]}
}

# Draw each element with the kit's generator in one Magic run; returns name {x y} pairs
proc area_test::drawn {elements folder} {
    variable rc
    variable magic
    set lines [list "units microns" "snap internal" "cellname create area_top" "load area_top -silent"]
    set x 0
    foreach element $elements {
        set name [dict get $element name]
        set device [dict get $element model]
        set size [kuslope::area::cell $element]
        switch -- [dict get $element kind] {
            transistor {
                set params [list w [dict get $element w] l [dict get $element l] nf 1 m 1 guard 1]
            }
            resistor {
                set legs [dict get $size legs]
                set params [list w [dict get $element w] l [format %.3f [dict get $size leg]] \
                    nx $legs m 1 guard 1 snake [expr {$legs > 1}]]
            }
            mim {
                set params [list w [dict get $element w] l [dict get $element l] nx 1 ny 1]
            }
        }
        lappend lines "box values $x 0 $x 0" \
            "magic::gencell sky130::$device $name $params" \
            "load \[instance list celldef $name\] -silent" \
            "select top cell" \
            "lassign \[box values\] x1 y1 x2 y2" \
            "puts \"cell $name \[expr {\$x2 - \$x1}\] \[expr {\$y2 - \$y1}\]\"" \
            "load area_top -silent"
        incr x 1000
    }
    lappend lines "quit -noprompt"
    set script [file join $folder drawn.tcl]
    set channel [open $script w]
    puts $channel [join $lines \n]
    close $channel
    set output [exec $magic -dnull -noconsole -rcfile $rc $script </dev/null 2>@1]
    set found {}
    foreach {-> name x y} [regexp -all -inline -line {^cell (\S+) (\S+) (\S+)$} $output] {
        dict set found $name [list $x $y]
    }
    return $found
}

# ONE DIVIDER HALF
test area-1.0 {a 1.41 by 780 um divider half is the hand calculation within 1 %} -body {
    # 19 legs of at most 40 um, rounded up to 20 so that both heads sit at one end; each
    # turn counts one square
    set leg [expr {(780 - 19 * 1.41) / 20}]
    # Legs 0.48 apart, one head of 0.52 + 1.985 + 0.19 / 2 + 0.08, the psub ring 0.48 off
    # with its 0.17 tap and 0.18 of psub, and the 0.6 row gap
    set x [expr {20 * 1.41 + 19 * 0.48 + 2 * (0.48 + 0.17 + 0.18) + 0.6}]
    set y [expr {$leg + 0.52 + 1.985 + 0.095 + 0.08 + 2 * (0.48 + 0.17 + 0.18)}]
    set hand [expr {$x * $y}]
    set estimate [kuslope::area::estimate [kuslope::area::read_netlist [area_test::case area_cells.spice] half]]
    list [area_test::near [dict get $estimate resistor um2] $hand 0.01] [format %.0f $hand] \
        [format %.1f [dict get $estimate resistor body]]
} -result {1 1662 1099.8}

test area-1.1 {the smallest cells are the generator's numbers by hand} -body {
    set elements {
        {kind transistor polarity n w 0.42 l 0.15}
        {kind transistor polarity p w 0.84 l 0.15}
        {kind resistor w 1.41 l 20}
        {kind mim w 10 l 10}
    }
    set hand [list \
        [list [expr {0.15 + 2 * 0.29 + 2 * (0.28 + 0.06) + 2 * 0.17 + 2 * 0.18}] \
            [expr {0.42 + 2 * (0.275 + 0.085 + 0.08) + 2 * (0.20 + 0.06) + 2 * 0.17 + 2 * 0.18}]] \
        [list [expr {0.15 + 2 * 0.29 + 2 * (0.28 + 0.06) + 2 * 0.17 + 2 * 0.18}] \
            [expr {0.84 + 2 * (0.32 + 0.085 + 0.08) + 2 * (0.20 + 0.06) + 2 * 0.17 + 2 * 0.18}]] \
        [list [expr {1.41 + 2 * (0.48 + 0.17 + 0.18)}] \
            [expr {20 - 2 * 0.08 + 2 * (1.985 + 0.095 + 0.08) + 2 * (0.48 + 0.17 + 0.18)}]] \
        [list [expr {10 + 2 * 0.2 + 1.2 + 0.16 + 0.1}] [expr {10 + 2 * 0.2}]]]
    lmap element $elements size $hand {
        set cell [kuslope::area::cell $element]
        expr {abs([dict get $cell x] - [lindex $size 0]) < 1e-9 && abs([dict get $cell y] - [lindex $size 1]) < 1e-9}
    }
} -result {1 1 1 1}

# HIERARCHY
test area-2.0 {a subckt instantiated twice counts twice} -body {
    set path [area_test::case area_cells.spice]
    set once [kuslope::area::estimate [kuslope::area::read_netlist $path unit]]
    set twice [kuslope::area::estimate [kuslope::area::read_netlist $path twice]]
    list [area_test::counts $twice] [area_test::same [area_test::sums $twice] [area_test::sums $once] 2]
} -result {{2 2 2} 1}

test area-2.1 {each element is named by its instance path} -body {
    lmap element [kuslope::area::read_netlist [area_test::case area_cells.spice] twice] {dict get $element name}
} -result {XA.XM1 XA.XR1 XA.XC1 XB.XM1 XB.XR1 XB.XC1}

test area-2.2 {m=2 on an instance of a subckt fails, because ngspice can drop it} -body {
    set path [area_test::case area_cells.spice]
    kuslope::area::read_netlist $path multiplied
} -returnCodes error -match glob -result {area: *area_cells.spice line 20: XU has m= on the subckt unit; repeat the instance instead}

test area-2.3 {attempt 13 holds both comparators, their levels and the coarse level} -body {
    set estimate [kuslope::area::estimate [kuslope::area::read_netlist $area_test::attempt cmpblock]]
    list [area_test::counts $estimate] [format %.0f [dict get $estimate resistor body]]
} -result {{77 6 5} 4652}

# ERRORS
test area-3.0 {an unknown model fails} -body {
    kuslope::area::read_netlist [area_test::case area_errors.spice] unknown_model
} -returnCodes error -match glob -result "area: *line 4: XR1 has the unknown model sky130_fd_pr__res_xhigh_po_9p99"

test area-3.1 {a transistor with no l fails} -body {
    kuslope::area::read_netlist [area_test::case area_errors.spice] missing_l
} -returnCodes error -match glob -result "area: *line 8: XM1 (nlvt) has no l"

test area-3.2 {an undefined subckt fails} -body {
    kuslope::area::read_netlist [area_test::case area_errors.spice] undefined
} -returnCodes error -match glob -result "area: *line 12: XU calls nosuch, which is no model and no subckt in *"

test area-3.3 {a missing file fails} -body {
    kuslope::area::read_netlist [file join [temporaryDirectory] no_such.spice] cmpblock
} -returnCodes error -match glob -result "area: cannot read *no_such.spice"

test area-3.4 {a top that is not defined fails} -body {
    kuslope::area::read_netlist [area_test::case area_cells.spice] cmpblock
} -returnCodes error -match glob -result "area: *area_cells.spice has no subckt cmpblock"

test area-3.5 {a size that is not a number fails} -body {
    kuslope::area::read_netlist [area_test::case area_errors.spice] garbled
} -returnCodes error -match glob -result "area: *line 16: w = 'abc' is not a positive number in um"

test area-3.6 {a subckt that calls itself fails} -body {
    kuslope::area::read_netlist [area_test::case area_errors.spice] itself
} -returnCodes error -match glob -result "area: *: itself instantiates itself (itself > itself)"

test area-3.7 {an ideal element fails} -body {
    kuslope::area::read_netlist [area_test::case area_errors.spice] ideal
} -returnCodes error -match glob -result "area: *line 24: 'R1' is not a subckt or device instance; only X lines count"

# THE KIT'S GENERATOR
test area-4.0 {each distinct cell of attempt 13 is the size Magic's generator draws, within 0.02 um} -constraints magic -body {
    set elements {}
    set seen {}
    foreach element [kuslope::area::read_netlist $area_test::attempt cmpblock] {
        set key [dict filter $element key model w l]
        if {$key in $seen} continue
        lappend seen $key
        dict set element name cell[llength $seen]
        lappend elements $element
    }
    set folder [makeDirectory area_magic]
    set drawn [area_test::drawn $elements $folder]
    set misses {}
    foreach element $elements {
        set name [dict get $element name]
        set cell [kuslope::area::cell $element]
        if {![dict exists $drawn $name]} {
            lappend misses "$name not drawn"
            continue
        }
        lassign [dict get $drawn $name] x y
        if {abs($x - [dict get $cell x]) > 0.02 || abs($y - [dict get $cell y]) > 0.02} {
            lappend misses "$name ([dict get $element model] [dict get $element w]/[dict get $element l]):\
                drawn $x by $y, estimated [format %.3f [dict get $cell x]] by [format %.3f [dict get $cell y]]"
        }
    }
    list [llength $elements] $misses
} -result {16 {}}

cleanupTests
