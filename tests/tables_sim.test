package require tcltest 2
namespace import ::tcltest::*

# These tests read the built tables under build/tables and run ngspice; a
# missing table or a failing run fails them.
namespace eval tables_sim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {ff ss}
    variable temps {-40 125}
    variable rows
}
source [file join $tables_sim::root tool tables.tcl]
source [file join $tables_sim::root tool tables_check.tcl]

# Every comparison row, computed once
proc tables_sim::rows {} {
    variable root
    variable corners
    variable temps
    variable rows
    if {![info exists rows]} {
        kuslope::tables::use [file join $root build tables]
        set rows [kuslope::tables_check::compare [dict keys $kuslope::tables::devices] $corners $temps \
            [file join [temporaryDirectory] tables_sim]]
    }
    return $rows
}

# Rows of one device, corner and temperature that miss their limit
proc tables_sim::misses {device corner temp} {
    set found 0
    set misses {}
    foreach row [rows] {
        lassign $row d c t name quantity table direct error limit pass
        if {$d ne $device || $c ne $corner || $t ne $temp} continue
        incr found
        if {!$pass} {
            lappend misses [format "%s %s %.4g against %.4g" $name $quantity $table $direct]
        }
    }
    if {$found != 12} {
        error "$found comparison rows for $device at $corner, $temp C, not 12"
    }
    return $misses
}

# LOOKUPS AGAINST DIRECT OPERATING POINTS
# ID within 2 %, gm within 5 %, VT within 5 mV, at four off-grid points each
foreach device [dict keys $kuslope::tables::devices] {
    foreach corner $tables_sim::corners {
        foreach temp $tables_sim::temps {
            test tables_sim-$device-$corner-$temp "lookups of $device at $corner, $temp C, against ngspice" -body {
                tables_sim::misses $device $corner $temp
            } -result {}
        }
    }
}

# A factor of 2 in W, a swapped W and L, and a pfet gate taken from ground
# instead of from its source at 1.8 V must each land far outside the limits
test tables_sim-1.0 {a wrong W, swapped W and L, or a gate taken from ground show in the comparison} -body {
    kuslope::tables::use [file join $tables_sim::root build tables]
    set point {device pfet_01v8 corner ss temp 125 l 3 w 2.5 vgs 1.405 vds 0.75 vsb 0}
    set direct [kuslope::tables_check::direct pfet_01v8 ss 125 [list saturation $point] \
        [file join [temporaryDirectory] tables_sim]]
    set id [dict get $direct 125 saturation id]
    set doubled [kuslope::tables::lookup [dict replace $point w 5] id]
    set swapped [kuslope::tables::lookup [dict replace $point w 3 l 2.5] id]
    set sense [kuslope::tables::lookup [dict replace $point vgs 0.395] id]
    lmap value [list $doubled $swapped $sense] {expr {abs($value / $id - 1) > 0.2}}
} -result {1 1 1}

# EXCERPT
test tables_sim-2.0 {the committed excerpt is what the tool writes from the built tables} -body {
    set out [file join [temporaryDirectory] tables_excerpt]
    file delete -force $out
    kuslope::tables::write_excerpt [file join $tables_sim::root build tables] $out
    set differ {}
    foreach path [lsort [glob -directory $out */*.tcl]] {
        set name [file join [file tail [file dirname $path]] [file tail $path]]
        set committed [file join $tables_sim::root tests cases tables $name]
        if {![file exists $committed] || [exec cat $path] ne [exec cat $committed]} {
            lappend differ $name
        }
    }
    list [llength [glob -directory $out */*.tcl]] $differ
} -result {20 {}}

file delete -force [file join [temporaryDirectory] tables_sim] [file join [temporaryDirectory] tables_excerpt]
kuslope::tables::use [file join $tables_sim::root build tables]
cleanupTests
