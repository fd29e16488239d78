# Which axis of the device tables makes each listed miss of tests/tables_sim.test.
# Each missed point is looked up again with one axis moved onto a grid node, and
# both are compared with a direct ngspice operating point.
# Usage: tclsh doc/studies/table_misses.tcl (after make tables)

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tool tables.tcl]
source [file join $root tool tables_check.tcl]
kuslope::tables::use [file join $root build tables]

set cases {
    pfet_01v8     ss -40 moderate
    pfet_01v8     ss -40 stacked
    pfet_01v8     ff -40 moderate
    pfet_01v8_lvt ss -40 moderate
    pfet_01v8_lvt ss 125 moderate
}

foreach {device corner temp name} $cases {
    set base [dict get $kuslope::tables_check::points $device $name]
    set table [kuslope::tables::load $device $corner]

    # The nearest lower node on each axis
    set variants [list off-grid $base]
    foreach axis {l w vgs vds} {
        set value [dict get $base $axis]
        set node [lindex [dict get $table $axis] 0]
        foreach candidate [dict get $table $axis] {
            if {$candidate <= $value} {
                set node $candidate
            }
        }
        lappend variants "$axis on $node" [dict replace $base $axis $node]
    }

    set direct [kuslope::tables_check::direct $device $corner $temp $variants \
        [file join $root build table_misses]]
    puts "$device at $corner, $temp C, point $name ($base)"
    foreach {label point} $variants {
        set where [dict merge $point [dict create device $device corner $corner temp $temp]]
        set line [format "  %-12s" $label]
        foreach quantity {id gm vth} {
            lassign [kuslope::tables_check::judge $quantity [kuslope::tables::lookup $where $quantity] \
                [dict get $direct $temp $label $quantity]] error
            append line [expr {$quantity eq "vth" ? [format "  vth %+5.1f mV" [expr {$error * 1000}]] \
                : [format "  %s %+6.2f %%" $quantity [expr {$error * 100}]]}]
        }
        puts $line
    }
}
